// d_cosim wrapper: one input vector, one output vector.
// d_cosim lists vector bits MSB first, so an instance names the nets in the
// order written here: [clk rst_n decision] and [sample rstl cmpen b1..b9 d1..d9 valid].
module sar_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [21:0] out
);

  logic       sample;
  logic       rstl;
  logic       cmpen;
  logic [1:9] trial;
  logic [1:9] data;
  logic       valid;

  sar_ctrl controller (
      .clk     (in[2]),
      .rst_n   (in[1]),
      .decision(in[0]),
      .sample  (sample),
      .rstl    (rstl),
      .cmpen   (cmpen),
      .trial   (trial),
      .data    (data),
      .valid   (valid)
  );

  assign out = {sample, rstl, cmpen, trial, data, valid};

endmodule
