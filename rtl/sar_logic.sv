// SAR controller with its radix correction, as routed and as run in d_cosim
module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        weight_write,
    input  logic [3:0]  weight_address,
    input  logic [12:0] weight_data,
    output logic        sample,
    output logic        rstl,
    output logic        cmpen,
    output logic [1:9]  trial,
    output logic [1:9]  data,
    output logic        valid,
    output logic [9:0]  word,
    output logic [7:0]  code,
    output logic        word_valid
);

  sar_ctrl controller (
      .clk     (clk),
      .rst_n   (rst_n),
      .decision(decision),
      .sample  (sample),
      .rstl    (rstl),
      .cmpen   (cmpen),
      .trial   (trial),
      .data    (data),
      .valid   (valid)
  );

  sar_correct correction (
      .clk           (clk),
      .rst_n         (rst_n),
      .weight_write  (weight_write),
      .weight_address(weight_address),
      .weight_data   (weight_data),
      .decision      (decision),
      .word          (word),
      .code          (code),
      .word_valid    (word_valid)
  );

endmodule
