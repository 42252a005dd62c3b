// Kit scan flop, used as a flop with a second, selected data input.
// Synthesis places the kit cell itself, because mapping the same function gives
// a flop and a multiplexer, twice the cells. Icarus and Verilator use the model.
module scan_flop #(
    parameter bit HAS_RESET = 1'b1,
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clk,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic rst_n,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic d,
    input  logic select,
    input  logic select_d,
    output logic q
);

`ifdef SYNTHESIS
  if (!HAS_RESET) begin : plain
    sky130_fd_sc_hd__sdfxtp_1 cell (.CLK(clk), .D(d), .SCD(select_d), .SCE(select), .Q(q));
  end else if (RESET_VALUE) begin : set
    sky130_fd_sc_hd__sdfstp_1 cell (.CLK(clk), .D(d), .SCD(select_d), .SCE(select), .SET_B(rst_n), .Q(q));
  end else begin : reset
    sky130_fd_sc_hd__sdfrtp_1 cell (.CLK(clk), .D(d), .SCD(select_d), .SCE(select), .RESET_B(rst_n), .Q(q));
  end
`else
  if (!HAS_RESET) begin : plain
    always_ff @(posedge clk) q <= select ? select_d : d;
  end else begin : with_reset
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) q <= RESET_VALUE;
      else q <= select ? select_d : d;
  end
`endif

endmodule
