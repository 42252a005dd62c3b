// Radix correction: turns the nine decisions into the corrected word and the 8-bit code.
// Decision k is captured at the edge that starts cycle k + 2, as the controller takes
// it, and its term (d1 - 1) w1, dk wk or (d9 + 1/2) w9 is added in that cycle to a
// 19-bit two's-complement sum in 1/64 LSB, which no register contents can wrap. The
// sum starts at 1/8 LSB, so the word is a plain slice of it, and word and code change
// at the edge that starts the next cycle 0, with word_valid high for that cycle.
// A write reaches its register at once, but each conversion works from a copy taken
// at the edge that starts its cycle 3. A write at an earlier edge is used by that
// conversion, and a write at that edge or later from the next conversion on.
module sar_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        weight_write,
    input  logic [3:0]  weight_address,
    input  logic [12:0] weight_data,
    input  logic        decision,
    output logic [9:0]  word,
    output logic [7:0]  code,
    output logic        word_valid
);

  `include "nominal_weights.svh"

  // These flops hang below a clock gate of their own, so their clock tree
  // does not add to the controller's clock-to-output, which the ladder sees.
  logic clock;

  clock_branch gate (.clk(clk), .branch(clock));

  localparam logic [3:0] COPY_CYCLE = 4'd2;
  localparam logic [3:0] LAST_CYCLE = 4'd11;

  // cycle count, in step with sar_ctrl from the same reset, and strobes for
  // cycles 2, 3 and 11, each decoded a cycle ahead
  logic [3:0] cycle;
  logic copy;
  logic first;
  logic last;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) cycle <= 4'd0;
    else cycle <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

  // The strobes go without reset, because a flop without one is faster from
  // clock to output. The count sits at 0 in reset, which clears them at the
  // next edge, and until then they steer only the copy and the sum.
  always_ff @(posedge clock) begin
    copy  <= (cycle == COPY_CYCLE - 4'd1);
    first <= (cycle == COPY_CYCLE);
    last  <= (cycle == LAST_CYCLE - 4'd1);
  end

  // The decision that the controller has just taken, captured again here so
  // that the comparator's input drives one more D pin and no logic. In cycle
  // k + 2 it is dk.
  logic decided;

  always_ff @(posedge clock) decided <= decision;

  // weight registers, 1/32 LSB, written through the scan input
  wire [1:9][12:0] weight;

  for (genvar k = 1; k <= 9; k++) begin : registers
    wire write = weight_write && weight_address == 4'(k);
    for (genvar b = 0; b < 13; b++) begin : bits
      scan_flop #(.RESET_VALUE(NOMINAL_WEIGHTS[(9 - k) * 13 + b])) flop (
          .clk     (clock),
          .rst_n   (rst_n),
          .d       (weight[k][b]),
          .select  (write),
          .select_d(weight_data[b]),
          .q       (weight[k][b])
      );
    end
  end

  // The conversion's copy, loaded at the edge that starts cycle 3 and shifted
  // by one weight at every edge after it, so that held[1] is always the weight
  // of the decision in hand. w1 goes in inverted, ready to be subtracted.
  wire [1:10][12:0] held;
  wire [1:9][12:0] loaded = {~weight[1], weight[2:9]};

  assign held[10] = 13'd0;

  for (genvar k = 1; k <= 9; k++) begin : copies
    for (genvar b = 0; b < 13; b++) begin : bits
      scan_flop #(.HAS_RESET(1'b0)) flop (
          .clk     (clock),
          .rst_n   (rst_n),
          .d       (held[k+1][b]),
          .select  (copy),
          .select_d(loaded[k][b]),
          .q       (held[k][b])
      );
    end
  end

  // 3 w9 / 2 in 1/64 LSB for the last term, taken with the copy
  logic [14:0] triple;

  always_ff @(posedge clock)
    if (copy) triple <= {2'b0, weight[9]} + {1'b0, weight[9], 1'b0};

  // Accumulator in 1/64 LSB. The term is picked between two values that the
  // strobes settle early, so the decision only drives the last multiplexer.
  // In cycle 3 the held w1 is inverted, so -2 w1 is its ones' complement with
  // a carry in.
  logic signed [18:0] sum;
  logic signed [18:0] when_one;
  logic signed [18:0] when_zero;
  logic signed [18:0] total;
  logic carry;

  assign when_one = first ? 19'sd0 : last ? $signed({4'b0, triple}) : $signed({5'b0, held[1], 1'b0});
  assign when_zero = first ? $signed({5'b11111, held[1], 1'b1}) : last ? $signed({6'b0, held[1]}) : 19'sd0;
  assign carry = first && !decided;
  assign total = sum + (decided ? when_one : when_zero) + 19'(carry);

  // The sum starts at the edge that starts cycle 3, from its register's input,
  // which keeps the start out of the path to the word and code.
  always_ff @(posedge clock) sum <= copy ? 19'sd8 : total;

  // The sum is 64 x + 8, so the word is floor(4x + 1/2) + 512 straight from its
  // bits while it lies within -128 to +128 LSB, and the code is floor(x) + 128,
  // one less where the 8 carried into bit 6.
  logic high;
  logic low;
  logic [13:3] offset;
  logic [7:0] units;
  logic [9:0] word_next;
  logic [7:0] code_next;

  assign high = !total[18] && (|total[17:13]);
  assign low = total[18] && !(&total[17:13]);
  assign offset = {~total[13], total[12:3]};
  assign units = offset[13:6] - 8'(offset[5:3] == 3'b000);
  assign word_next = high ? 10'd1023 : low ? 10'd0 : offset[13:4];
  assign code_next = high ? 8'd255 : (low || offset[13:3] == 11'd0) ? 8'd0 : units;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      word       <= 10'd0;
      code       <= 8'd0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= last;
      if (last) begin
        word <= word_next;
        code <= code_next;
      end
    end

endmodule
