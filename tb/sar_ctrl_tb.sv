// Self-checking testbench of the SAR controller around a behavioural converter
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 8.33;
  // Falling edge to a settled decision: twice the slow decision at ss_cold
  // plus the SR latch, as the flow constrains the decision input.
  localparam real DECISION_DELAY = 1.62;
  localparam real RAIL = 288.0;
  localparam int RANDOM_CONVERSIONS = 400;
  localparam int CONVERSIONS_AFTER_RESET = 20;
  localparam int MESSAGES = 40;
  localparam real TOLERANCE = 1e-9;
  localparam logic [1:9] SAMPLE_STATE = 9'b1_0000_0000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic decision = 1'bx;
  logic [30:0] out;

  // device, through the d_cosim wrapper and its port order, write port idle
  sar_logic_cosim dut (
      .in ({clk, rst_n, decision, 1'b0, 4'd0, 13'd0}),
      .out(out)
  );

  wire       sample = out[30];
  wire       rstl = out[29];
  wire       cmpen = out[28];
  wire [1:9] trial = out[27:19];
  wire [1:9] data = out[18:10];
  wire       valid = out[9];
  wire [7:0] code = out[8:1];
  wire       word_valid = out[0];

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // nominal weights, and as the weight registers hold them
  real weight[1:9];
  real register_weight[1:9];
  real top_of_range;
  real redundancy_excess;

  task automatic read_weights;
    string path;
    reg [8*256:1] line;
    int file;
    int index;
    int found;
    real value;
    logic [1:9] seen;

    if (!$value$plusargs("weights=%s", path)) begin
      $fatal(1, "no +weights=FILE given");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %0s", path);
    end
    seen = '0;
    found = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "w%d %f", index, value) == 2) begin
        if (index < 1 || index > 9 || seen[index] || !(value > 0.0)) begin
          $fatal(1, "bad weight line in %0s: %0s", path, line);
        end
        weight[index] = value;
        register_weight[index] = $floor(value * 32.0 + 0.5) / 32.0;
        seen[index] = 1'b1;
        found++;
      end
    end
    $fclose(file);
    if (seen !== '1 || found != 9) begin
      $fatal(1, "%0s holds %0d of the nine weights", path, found);
    end
  endtask

  // Worst excess of a weight over the sum of the lower weights, never less than
  // w9. After nine decisions the residue lies in [0, excess], which bounds the
  // code error of an in-range input.
  task automatic derive_range;
    real lower;
    redundancy_excess = weight[9];
    for (int k = 8; k >= 1; k--) begin
      lower = 0.0;
      for (int j = k + 1; j <= 9; j++) lower += weight[j];
      if (weight[k] - lower > redundancy_excess) redundancy_excess = weight[k] - lower;
    end
    top_of_range = redundancy_excess;
    for (int j = 2; j <= 9; j++) top_of_range += weight[j];
  endtask

  // conversion arithmetic
  function automatic real dac_lsb(input logic [1:9] bits);
    real sum = -weight[1];
    for (int k = 1; k <= 9; k++) if (bits[k]) sum += weight[k];
    return sum;
  endfunction

  function automatic real estimate_lsb(input logic [1:9] bits);
    return dac_lsb(bits) + weight[9] / 2.0;
  endfunction

  function automatic int code8(input logic [1:9] bits);
    int code = $rtoi($floor(estimate_lsb(bits))) + 128;
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // the code that the correction gives from the register-format weights
  function automatic int register_code8(input logic [1:9] bits);
    real x = -register_weight[1] + register_weight[9] / 2.0;
    int code;
    for (int k = 1; k <= 9; k++) if (bits[k]) x += register_weight[k];
    code = $rtoi($floor(x)) + 128;
    if (code < 0) code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  function automatic logic [1:9] reference_decisions(input real level);
    logic [1:9] bits = '0;
    real threshold;
    for (int k = 1; k <= 9; k++) begin
      bits[k] = 1'b1;
      threshold = dac_lsb(bits);
      bits[k] = level > threshold;
    end
    return bits;
  endfunction

  // behavioural sampler and comparator
  real level = 0.0;
  real held = 0.0;
  logic [1:9] given;

  always @(negedge sample) held = level;

  int cycle = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 0;
    else cycle <= (cycle == 11) ? 0 : cycle + 1;

  always @(negedge clk) begin : comparator
    logic answer;
    if (cmpen === 1'b1) begin
      if ($isunknown(trial)) begin
        fail($sformatf("comparator fired on an unknown trial word %b", trial));
        answer = 1'bx;
      end else begin
        answer = held > dac_lsb(trial);
      end
      if (cycle >= 2 && cycle <= 10) given[cycle-1] = answer;
      decision <= #(DECISION_DELAY) answer;
    end
  end

  // schedule, register and output word, checked in every cycle
  logic [1:9] last_word = '0;
  logic [7:0] last_code = '0;
  logic code_due = 1'b0;
  int words = 0;
  int codes = 0;

  function automatic logic [1:9] expected_trial(input int c);
    logic [1:9] bits;
    if (c <= 2) return SAMPLE_STATE;
    for (int k = 1; k <= 9; k++) bits[k] = (k <= c - 2) ? given[k] : (k == c - 1);
    return bits;
  endfunction

  task automatic check_pin(input string name, input logic actual, input logic expected);
    if (actual !== expected)
      fail($sformatf("cycle %0d: %s is %b, expected %b", cycle, name, actual, expected));
  endtask

  task automatic check_word;
    logic [1:9] expected = reference_decisions(held);
    real error;
    words++;
    if (data !== expected)
      fail($sformatf("input %0.4f LSB: word %b, expected %b", held, data, expected));
    if (data !== trial)
      fail($sformatf("word %b differs from the register %b in cycle 11", data, trial));
    if (held >= -weight[1] && held <= top_of_range) begin
      error = estimate_lsb(data) - held;
      if (error < weight[9] / 2.0 - redundancy_excess - TOLERANCE || error > weight[9] / 2.0 + TOLERANCE)
        fail($sformatf("input %0.4f LSB: estimate off by %0.4f LSB", held, error));
    end
    if (held > top_of_range && code8(data) != 255)
      fail($sformatf("input %0.4f LSB over range: code %0d, expected 255", held, code8(data)));
    if (held < -weight[1] && code8(data) != 0)
      fail($sformatf("input %0.4f LSB under range: code %0d, expected 0", held, code8(data)));
  endtask

  // The IP's own code follows its word by one cycle, with word_valid.
  task automatic check_code;
    codes++;
    if (code !== 8'(register_code8(last_word)))
      fail($sformatf("word %b: code %0d, expected %0d", last_word, code, register_code8(last_word)));
    last_code = code;
  endtask

  always @(negedge clk) begin
    check_pin("sample", sample, cycle == 11 || cycle <= 1);
    check_pin("rstl", rstl, cycle == 0);
    check_pin("cmpen", cmpen, cycle >= 2 && cycle <= 10);
    check_pin("valid", valid, cycle == 11);
    check_pin("word_valid", word_valid, code_due);
    if (rst_n && code_due) check_code;
    else if (code !== last_code) fail($sformatf("cycle %0d: code changed to %0d without word_valid", cycle, code));
    code_due = rst_n && cycle == 11;
    if ($isunknown(trial) || trial !== expected_trial(cycle))
      fail($sformatf("cycle %0d: register %b, expected %b", cycle, trial, expected_trial(cycle)));
    if (rst_n && cycle == 11) begin
      check_word;
      last_word = data;
    end else if (data !== last_word) begin
      fail($sformatf("cycle %0d: word changed to %b outside cycle 11", cycle, data));
      last_word = data;
    end
  end

  // stimulus
  real levels[$];
  int seed = 7;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Each level is taken up at the sampling instant of the next conversion, and
  // the next level is applied once the word of the present one is out.
  task automatic convert_all;
    level = levels.pop_front();
    forever begin
      @(negedge clk);
      if (cycle == 11) begin
        if (levels.size() == 0) break;
        level = levels.pop_front();
      end
    end
  endtask

  int expected_words = 0;

  initial begin
    read_weights;
    derive_range;
    $display("weights %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f",
             weight[1], weight[2], weight[3], weight[4], weight[5], weight[6], weight[7],
             weight[8], weight[9]);
    $display("range %0.4f to %0.4f LSB, residue up to %0.4f LSB", -weight[1], top_of_range,
             redundancy_excess);

    // ends, rails and mid-scale
    levels = '{0.0, 1e-3, -1e-3, -weight[1] + 0.01, -weight[1] - 0.01, top_of_range - 0.01,
               top_of_range + 0.01, RAIL, -RAIL, RAIL, 100.0, -RAIL, -100.0};
    for (int n = 0; n < RANDOM_CONVERSIONS; n++)
      levels.push_back(uniform(-weight[1] - 4.0, top_of_range + 4.0));
    expected_words += levels.size();

    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    convert_all;

    // reset again in the middle of a conversion
    repeat (6) @(posedge clk);
    #1.0 rst_n = 1'b0;
    last_word = '0;
    last_code = '0;
    #1.0;
    check_pin("sample in reset", sample, 1'b1);
    check_pin("rstl in reset", rstl, 1'b1);
    check_pin("cmpen in reset", cmpen, 1'b0);
    check_pin("valid in reset", valid, 1'b0);
    check_pin("word_valid in reset", word_valid, 1'b0);
    if (trial !== SAMPLE_STATE || data !== '0 || code !== '0)
      fail($sformatf("reset left register %b, word %b and code %0d", trial, data, code));
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    levels = '{RAIL, -RAIL};
    for (int n = 0; n < CONVERSIONS_AFTER_RESET; n++)
      levels.push_back(uniform(-weight[1] - 4.0, top_of_range + 4.0));
    expected_words += levels.size();
    convert_all;
    @(negedge clk);
    #1.0;

    if (words != expected_words)
      fail($sformatf("%0d output words checked, expected %0d", words, expected_words));
    if (codes != expected_words)
      fail($sformatf("%0d codes checked, expected %0d", codes, expected_words));
    $display("checked %0d conversions and their codes", words);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
