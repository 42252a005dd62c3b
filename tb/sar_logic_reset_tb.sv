// Reset test of the controller and correction: no output may be unknown once reset is applied
`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 8.33;
  localparam int MESSAGES = 40;
  localparam int BARE_BITS = 41;
  localparam int WRAPPED_BITS = 31;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'b1;
  logic        decision = 1'bx;
  logic        weight_write = 1'b0;
  logic [3:0]  weight_address = '0;
  logic [12:0] weight_data = '0;
  int seed = 11;

  // Flops start unknown in Icarus. The first pair gets a reset edge, the
  // second pair has reset low from time zero, with no edge at all.
  logic       sample, rstl, cmpen, valid, word_valid;
  logic [1:9] trial, data;
  logic [9:0] word;
  logic [7:0] code;
  logic [WRAPPED_BITS-1:0] out;

  sar_logic bare (
      .clk           (clk),
      .rst_n         (rst_n),
      .decision      (decision),
      .weight_write  (weight_write),
      .weight_address(weight_address),
      .weight_data   (weight_data),
      .sample        (sample),
      .rstl          (rstl),
      .cmpen         (cmpen),
      .trial         (trial),
      .data          (data),
      .valid         (valid),
      .word          (word),
      .code          (code),
      .word_valid    (word_valid)
  );

  sar_logic_cosim wrapped (
      .in ({clk, rst_n, decision, weight_write, weight_address, weight_data}),
      .out(out)
  );

  logic       power_up_rst_n = 1'b0;
  logic       power_up_sample, power_up_rstl, power_up_cmpen, power_up_valid, power_up_word_valid;
  logic [1:9] power_up_trial, power_up_data;
  logic [9:0] power_up_word;
  logic [7:0] power_up_code;
  logic [WRAPPED_BITS-1:0] power_up_out;

  sar_logic bare_from_power_up (
      .clk           (clk),
      .rst_n         (power_up_rst_n),
      .decision      (decision),
      .weight_write  (weight_write),
      .weight_address(weight_address),
      .weight_data   (weight_data),
      .sample        (power_up_sample),
      .rstl          (power_up_rstl),
      .cmpen         (power_up_cmpen),
      .trial         (power_up_trial),
      .data          (power_up_data),
      .valid         (power_up_valid),
      .word          (power_up_word),
      .code          (power_up_code),
      .word_valid    (power_up_word_valid)
  );

  sar_logic_cosim wrapped_from_power_up (
      .in ({clk, power_up_rst_n, decision, weight_write, weight_address, weight_data}),
      .out(power_up_out)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // Random decisions once the comparator fires, unknown until then
  always @(negedge clk) if (cmpen === 1'b1) decision <= #1.62 $random(seed);

  // A write now and then, on the falling edge as the host makes it
  always @(negedge clk) begin
    weight_write <= ($random(seed) % 8 == 0);
    weight_address <= 4'($random(seed));
    weight_data <= 13'($random(seed));
  end

  // unknown output bits
  int unknown_outputs = 0;
  int checks = 0;
  int messages = 0;

  task automatic count_unknown(input string when, input logic [BARE_BITS+WRAPPED_BITS-1:0] bits);
    int unknown = 0;
    for (int i = 0; i < BARE_BITS + WRAPPED_BITS; i++) if ($isunknown(bits[i])) unknown++;
    checks++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      if (messages < MESSAGES)
        $display("UNKNOWN at %0.3f ns, %0s: %b", $realtime, when, bits);
      messages++;
    end
  endtask

  task automatic check_edge_reset(input string when);
    count_unknown(when, {sample, rstl, cmpen, trial, data, valid, word, code, word_valid, out});
  endtask

  task automatic check_power_up_reset(input string when);
    count_unknown(when, {power_up_sample, power_up_rstl, power_up_cmpen, power_up_trial, power_up_data,
                         power_up_valid, power_up_word, power_up_code, power_up_word_valid, power_up_out});
  endtask

  task automatic check_cycles(input int cycles, input string when);
    repeat (cycles) begin
      @(negedge clk);
      check_edge_reset(when);
      check_power_up_reset(when);
    end
  endtask

  initial begin
    // reset edge before the clock runs
    #2.0 rst_n = 1'b0;
    #1.0 check_edge_reset("reset edge, clock stopped");

    // An always block sees no reset edge from time zero, so the second pair
    // is reset by the first rising edge.
    #2.0 clock_on = 1'b1;
    check_cycles(3, "reset held, decision unknown");

    // two conversions and a half, so that a word comes out
    rst_n = 1'b1;
    check_cycles(30, "running after reset");

    // reset again in the middle of a conversion, then run on
    #1.0 rst_n = 1'b0;
    #1.0 check_edge_reset("reset mid-conversion");
    check_cycles(2, "reset held mid-conversion");
    rst_n = 1'b1;
    check_cycles(24, "running after the second reset");

    $display("checked outputs %0d times", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
