// d_cosim wrapper: one input vector, one output vector.
// d_cosim lists vector bits MSB first, so an instance names the nets in the
// order written here: [clk rst_n decision weight_write a3..a0 w12..w0] and
// [sample rstl cmpen b1..b9 d1..d9 valid c7..c0 word_valid], with a the
// weight address, w the weight data and c the code.
// The library that vlnggen builds reads an output bit through a shifted int, so
// bits above 31 come out wrong. The output vector therefore stops at 31 bits and
// leaves the 10-bit word out; the testbenches check it on sar_logic itself.
module sar_logic_cosim (
    input  logic [20:0] in,
    output logic [30:0] out
);

  logic       sample;
  logic       rstl;
  logic       cmpen;
  logic [1:9] trial;
  logic [1:9] data;
  logic       valid;
  logic [7:0] code;
  logic       word_valid;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0] word;
  /* verilator lint_on UNUSEDSIGNAL */

  sar_logic logic_core (
      .clk           (in[20]),
      .rst_n         (in[19]),
      .decision      (in[18]),
      .weight_write  (in[17]),
      .weight_address(in[16:13]),
      .weight_data   (in[12:0]),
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

  assign out = {sample, rstl, cmpen, trial, data, valid, code, word_valid};

endmodule
