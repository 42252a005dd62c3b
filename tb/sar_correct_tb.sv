// Self-checking testbench of the radix correction against a reference model
`timescale 1ns / 1ps

module sar_correct_tb;

  localparam real PERIOD = 8.33;
  localparam real DECISION_DELAY = 1.62;
  localparam int LAST_CYCLE = 11;
  localparam int USE_CYCLE = 3;
  localparam int RESET_CYCLE = 6;
  localparam int LARGEST = 8191;
  localparam int MESSAGES = 40;
  localparam int MINIMUM_TIES = 512;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        decision = 1'bx;
  logic        weight_write = 1'b0;
  logic [3:0]  weight_address = '0;
  logic [12:0] weight_data = '0;
  logic        sample, rstl, cmpen, valid, word_valid;
  logic [1:9]  trial, data;
  logic [9:0]  word;
  logic [7:0]  code;

  sar_logic dut (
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

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // nominal table, rounded half up to the register format
  int nominal[1:9];

  task automatic read_weights;
    string path;
    reg [8*256:1] line;
    int file;
    int index;
    int found;
    real value;
    logic [1:9] seen;

    if (!$value$plusargs("weights=%s", path)) $fatal(1, "no +weights=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    seen = '0;
    found = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "w%d %f", index, value) == 2) begin
        if (index < 1 || index > 9 || seen[index] || !(value > 0.0))
          $fatal(1, "bad weight line in %0s: %0s", path, line);
        nominal[index] = $rtoi($floor(value * 32.0 + 0.5));
        if (nominal[index] > LARGEST) $fatal(1, "w%0d = %f does not fit its register", index, value);
        seen[index] = 1'b1;
        found++;
      end
    end
    $fclose(file);
    if (seen !== '1 || found != 9) $fatal(1, "%0s holds %0d of the nine weights", path, found);
  endtask

  // reference model
  // x = sum ck wk with c1 = d1 - 1, ck = dk, c9 = d9 + 1/2, in real arithmetic,
  // which holds every sum of the register format exactly
  int registers[1:9];
  int used[1:9];
  int ties = 0;

  function automatic real estimate(input logic [1:9] bits);
    real x = 0.0;
    real factor;
    for (int k = 1; k <= 9; k++) begin
      factor = bits[k];
      if (k == 1) factor -= 1.0;
      if (k == 9) factor += 0.5;
      x += factor * used[k] / 32.0;
    end
    return x;
  endfunction

  function automatic int clip(input real value, input int top);
    int whole = $rtoi($floor(value));
    if (whole < 0) return 0;
    if (whole > top) return top;
    return whole;
  endfunction

  // conversion plan: decisions, and writes as (conversion, cycle its edge starts, address, value)
  logic [1:9] planned[$];
  int write_conversion[$];
  int write_cycle[$];
  int write_address[$];
  int write_value[$];
  int seed = 5;
  int sets[1:9];

  function automatic int random_below(input int top);
    return $unsigned($random(seed)) % top;
  endfunction

  function automatic logic [1:9] random_bits;
    return 9'($random(seed));
  endfunction

  task automatic plan_write(input int conversion, input int edge_cycle, input int address, input int value);
    write_conversion.push_back(conversion);
    write_cycle.push_back(edge_cycle);
    write_address.push_back(address);
    write_value.push_back(value);
  endtask

  task automatic fill_sets(input int value);
    for (int k = 1; k <= 9; k++) sets[k] = value;
  endtask

  // Two conversions that load the register set held in sets. Its nine writes
  // fall on the edges from cycle 4 of the first to cycle 0 of the second, so
  // the first still uses the old set and the second uses the new one.
  task automatic plan_set(input logic [1:9] bits = random_bits());
    int conversion = planned.size();
    for (int k = 1; k <= 9; k++) plan_write(conversion + (k == 9), (k + 3) % 12, k, sets[k]);
    planned.push_back(random_bits());
    planned.push_back(bits);
  endtask

  // Both ends of the range in steps of 1/64 LSB, where clipping starts. With
  // all decisions 0, x = -w1 + w9 / 2; with all 1 and only w2 and w9 set,
  // x = w2 + 3 w9 / 2.
  task automatic plan_ends;
    for (int sixtyfourths = 8150; sixtyfourths <= 8210; sixtyfourths++) begin
      fill_sets(0);
      sets[1] = (sixtyfourths + 1) / 2;
      sets[9] = 2 * sets[1] - sixtyfourths;
      plan_set('0);
      fill_sets(0);
      sets[9] = sixtyfourths % 2;
      sets[2] = (sixtyfourths - 3 * sets[9]) / 2;
      plan_set('1);
    end
  endtask

  task automatic plan_every_word;
    for (int bits = 0; bits < 512; bits++) planned.push_back(9'(bits));
  endtask

  task automatic plan_random(input int count);
    repeat (count) planned.push_back(random_bits());
  endtask

  // one register written at the edge that starts one cycle, with decisions
  // that make its weight count
  int rule_writes = 0;

  task automatic plan_rule_check(input int register, input int edge_cycle);
    logic [1:9] bits = random_bits();
    bits[register] = (register != 1);
    plan_write(planned.size(), edge_cycle, register, random_below(LARGEST + 1));
    planned.push_back(bits);
    rule_writes++;
  endtask

  // model of the conversions
  int cycle = 0;
  int number = 0;
  int finished = 0;
  bit converting = 1'b0;
  bit word_due = 1'b0;
  bit write_in_reset = 1'b0;
  logic [9:0] expected_word;
  logic [7:0] expected_code;
  logic [9:0] held_word = '0;
  logic [7:0] held_code = '0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= 0;
    else cycle <= (cycle == LAST_CYCLE) ? 0 : cycle + 1;

  task automatic reset_model;
    for (int k = 1; k <= 9; k++) registers[k] = nominal[k];
    word_due = 1'b0;
    held_word = '0;
    held_code = '0;
  endtask

  // The model keeps the rule of sar_correct: a conversion uses the registers
  // as they stand just before the edge that starts its cycle 3.
  always @(posedge clk) begin : model
    int next;
    real x;
    if (rst_n) begin
      next = (cycle == LAST_CYCLE) ? 0 : cycle + 1;
      if (next == USE_CYCLE)
        for (int k = 1; k <= 9; k++) used[k] = registers[k];
      if (weight_write === 1'b1 && weight_address >= 1 && weight_address <= 9)
        registers[weight_address] = weight_data;
      word_due = 1'b0;
      if (next == 0 && converting) begin
        x = estimate(planned[number]);
        expected_word = 10'(clip(4.0 * x + 0.5 + 512.0, 1023));
        expected_code = 8'(clip(x + 128.0, 255));
        if (4.0 * x + 0.5 == $floor(4.0 * x + 0.5)) ties++;
        word_due = 1'b1;
        finished++;
        number++;
      end
      if (next == 0) converting = number < planned.size();
    end
  end

  // comparator and write port, both driven from the falling edge
  always @(negedge clk) begin : stimulus
    int next;
    int target;
    logic [1:9] bits;
    next = (cycle == LAST_CYCLE) ? 0 : cycle + 1;
    target = (next == 0) ? number + 1 : number;
    if (cmpen === 1'b1 && converting && cycle >= 2 && cycle <= 10) begin
      bits = planned[number];
      decision <= #(DECISION_DELAY) bits[cycle-1];
    end
    weight_write <= 1'b0;
    weight_address <= 4'(random_below(16));
    weight_data <= 13'($random(seed));
    if (!rst_n && write_in_reset) begin
      weight_write <= 1'b1;
      weight_address <= 4'd2;
    end else if (rst_n && write_conversion.size() > 0 && write_conversion[0] == target
                 && write_cycle[0] == next) begin
      weight_write <= 1'b1;
      weight_address <= 4'(write_address.pop_front());
      weight_data <= 13'(write_value.pop_front());
      target = write_conversion.pop_front();
      target = write_cycle.pop_front();
    end
  end

  // outputs, checked in every cycle
  int words = 0;

  always @(negedge clk) begin : check
    if ($isunknown(word) || $isunknown(code) || $isunknown(word_valid)) begin
      fail($sformatf("cycle %0d: unknown output, word %b, code %b, word_valid %b", cycle, word, code,
                     word_valid));
    end else if (!rst_n) begin
      if (word_valid !== 1'b0 || word !== '0 || code !== '0)
        fail($sformatf("in reset: word %0d, code %0d, word_valid %b", word, code, word_valid));
    end else if (word_due) begin
      words++;
      if (word_valid !== 1'b1) fail($sformatf("conversion %0d: word_valid low in cycle 0", number - 1));
      if (word !== expected_word || code !== expected_code)
        fail($sformatf("conversion %0d, decisions %b: word %0d and code %0d, expected %0d and %0d",
                       number - 1, planned[number-1], word, code, expected_word, expected_code));
      held_word = word;
      held_code = code;
    end else begin
      if (word_valid !== 1'b0) fail($sformatf("cycle %0d: word_valid high", cycle));
      if (word !== held_word || code !== held_code)
        fail($sformatf("cycle %0d: word or code changed without word_valid", cycle));
    end
    if (rst_n && cycle == LAST_CYCLE && converting && data !== planned[number])
      fail($sformatf("conversion %0d: decisions %b, planned %b", number, data, planned[number]));
  end

  task automatic release_reset;
    @(negedge clk);
    reset_model();
    rst_n = 1'b1;
    converting = number < planned.size();
  endtask

  int picks[5] = '{1, 2, 5, 8, 9};
  int unused[7] = '{0, 10, 11, 12, 13, 14, 15};
  int cut;
  int expected_words;

  initial begin
    read_weights;
    $display("nominal registers %0d %0d %0d %0d %0d %0d %0d %0d %0d", nominal[1], nominal[2], nominal[3],
             nominal[4], nominal[5], nominal[6], nominal[7], nominal[8], nominal[9]);
    reset_model();

    // nominal table after reset: every decision word, both ends of the range included
    plan_every_word();
    plan_random(100);

    // every register 0
    fill_sets(0);
    plan_set();
    plan_random(64);

    // every register at its largest, so the sum reaches its top
    fill_sets(LARGEST);
    plan_set();
    plan_every_word();

    // both ends of the range, finely
    plan_ends();

    // w1 at 0 and the others largest, then the reverse
    sets[1] = 0;
    plan_set();
    plan_every_word();
    fill_sets(0);
    sets[1] = LARGEST;
    plan_set();
    plan_random(64);

    // Binary weights in quarters of an LSB with w9 a quarter: every word
    // lies on a tie of floor(4x + 1/2).
    for (int k = 1; k <= 8; k++) sets[k] = 8 << (8 - k);
    sets[9] = 8;
    plan_set();
    plan_every_word();

    // w9 even, but not a multiple of 4: ties and every other residue
    sets = '{2000, 1000, 500, 250, 125, 62, 31, 15, 6};
    plan_set();
    plan_every_word();

    // random registers, w9 even in the first two sets
    for (int set = 0; set < 4; set++) begin
      for (int k = 1; k <= 9; k++) sets[k] = random_below(LARGEST + 1);
      if (set < 2) sets[9] &= ~1;
      plan_set();
      plan_random(128);
    end

    // a write at every edge of a conversion, to the first, middle and last weights
    for (int edge_cycle = 0; edge_cycle <= LAST_CYCLE; edge_cycle++)
      for (int i = 0; i < 5; i++) plan_rule_check(picks[i], edge_cycle);

    // writes to all nine registers at consecutive edges, from each edge on
    for (int start = 0; start <= LAST_CYCLE; start++) begin
      for (int k = 1; k <= 9; k++)
        plan_write(planned.size() + (start + k - 1) / 12, (start + k - 1) % 12, k, random_below(LARGEST + 1));
      plan_random(2);
    end

    // writes to addresses outside 1 to 9 change nothing
    for (int i = 0; i < 7; i++) begin
      plan_write(planned.size(), 5, unused[i], random_below(LARGEST + 1));
      plan_random(1);
    end

    // new registers, then a reset in cycle 6 of the conversion after them,
    // with a write during the reset, and the nominal table again
    for (int k = 1; k <= 9; k++) sets[k] = random_below(LARGEST + 1);
    plan_set();
    cut = planned.size();
    plan_random(1);
    plan_every_word();
    expected_words = planned.size() - 1;

    repeat (3) @(posedge clk);
    release_reset();
    while (!(number == cut && cycle == RESET_CYCLE)) @(negedge clk);
    #1.0 rst_n = 1'b0;
    number++;
    converting = 1'b0;
    write_in_reset = 1'b1;
    repeat (2) @(posedge clk);
    write_in_reset = 1'b0;
    release_reset();

    while (finished < expected_words) @(negedge clk);
    @(negedge clk);

    if (write_conversion.size() != 0) fail($sformatf("%0d planned writes never made", write_conversion.size()));
    if (words != expected_words) fail($sformatf("%0d words checked, expected %0d", words, expected_words));
    if (ties < MINIMUM_TIES) fail($sformatf("only %0d words on a tie of floor(4x + 1/2) checked", ties));
    $display("checked %0d words, %0d of them on a tie, %0d single writes against the rule", words, ties,
             rule_writes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
