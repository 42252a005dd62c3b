// SAR controller for the C-2C converter.
// Every conversion takes twelve clock cycles. The register sits in the sample
// state (1 0000 0000) while the samplers track in cycles 11, 0 and 1, and the
// comparator then fires on the falling edges of cycles 2 to 10. At each rising
// edge from cycle 3 to 11 we keep or clear the bit that was just tried, set the
// next trial bit, and in cycle 11 present the nine decisions as the output word.
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       sample,
    output logic       rstl,
    output logic       cmpen,
    output logic [1:9] trial,
    output logic [1:9] data,
    output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [1:9] SAMPLE_STATE = 9'b1_0000_0000;

  logic [3:0] cycle;
  logic [3:0] next_cycle;

  assign next_cycle = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

  // Reset parks the converter in cycle 0: tracking, internal nodes reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= 4'd0;
      sample <= 1'b1;
      rstl   <= 1'b1;
      cmpen  <= 1'b0;
      trial  <= SAMPLE_STATE;
      data   <= '0;
      valid  <= 1'b0;
    end else begin
      cycle  <= next_cycle;
      sample <= (next_cycle <= 4'd1) || (next_cycle == LAST_CYCLE);
      rstl   <= (next_cycle == 4'd0);
      cmpen  <= (next_cycle >= 4'd2) && (next_cycle <= 4'd10);
      valid  <= (next_cycle == LAST_CYCLE);

      if (next_cycle == 4'd0)
        trial <= SAMPLE_STATE;

      for (int k = 1; k <= 9; k++) begin
        if (next_cycle == 4'(k + 2))
          trial[k] <= decision;
        if (k >= 2 && next_cycle == 4'(k + 1))
          trial[k] <= 1'b1;
      end

      // The sampler is already on in cycle 11, so the code stays on the
      // ladder until cycle 0 and the input source absorbs the return.
      if (next_cycle == LAST_CYCLE)
        data <= {trial[1:8], decision};
    end
  end

endmodule
