// Kit clock gate held open. The flops behind it get a clock tree of their own,
// which CTS hangs below the gate. Icarus and Verilator use the model.
module clock_branch (
    input  logic clk,
    output logic branch
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clk), .GATE(1'b1), .GCLK(branch));
`else
  assign branch = clk;
`endif

endmodule
