`timescale 1ns / 1ps

module logic_bench;

  localparam int ELEMENTS = 7;
  localparam int RESET_ELEMENTS = 4;
  localparam int SHORT_LOG2 = 3;
  localparam int PRODUCT_LOG2 = 17;
  localparam int RANDOM_CLOCKS = 60000;
  localparam int LONG_CLOCKS = 8 * (1 << PRODUCT_LOG2) + 5;
  localparam int SEED = 32'h2f6e_1d35;
  localparam int SHOWN_FAILURES = 20;

  logic                clk = 1'b1;
  logic                rst_n = 1'b1;
  logic                test_mode = 1'b0;
  logic [ELEMENTS-1:0] therm = '0;

  logic [2:0]          code_short, code_product;
  logic [ELEMENTS-1:0] sel_short, sel_product;

  nitdsm_logic #(.WINDOW_LOG2(SHORT_LOG2)) short_window (
    .clk, .rst_n, .test_mode, .therm, .code(code_short), .sel(sel_short)
  );

  nitdsm_logic product (
    .clk, .rst_n, .test_mode, .therm, .code(code_product), .sel(sel_product)
  );

  // reference, one state for each instance
  int window_log2 [2] = '{SHORT_LOG2, PRODUCT_LOG2};
  int reference_pointer [2];
  bit reference_testing [2];
  int reference_tested [2];

  int checked = 0;
  int failures = 0;
  int unsigned random_state = SEED;

  // coverage of the cases that the bench must reach
  int resets = 0;
  int resets_in_test = 0;
  int test_entries = 0;
  int test_exits = 0;
  int reentries = 0;
  int short_boundaries = 0;
  int short_wraps = 0;
  int product_boundaries = 0;
  int product_wraps = 0;
  int zeros_seen = 0;
  int ones_seen = 0;
  int bubbles_seen = 0;

  function automatic int unsigned random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int random_below(int limit);
    return int'(random_word() % limit);
  endfunction

  function automatic int ones(logic [ELEMENTS-1:0] bits);
    int total = 0;
    foreach (bits[i])
      if (bits[i])
        total++;
    return total;
  endfunction

  function automatic logic [ELEMENTS-1:0] elements(int first, int number);
    logic [ELEMENTS-1:0] mask = '0;
    for (int k = 0; k < number; k++)
      mask[(first + k) % ELEMENTS] = 1'b1;
    return mask;
  endfunction

  function automatic bit is_thermometer(logic [ELEMENTS-1:0] bits);
    return bits == elements(0, ones(bits));
  endfunction

  // thermometer codes: extremes, clean levels, single bubbles and random patterns
  function automatic logic [ELEMENTS-1:0] random_therm();
    logic [ELEMENTS-1:0] bits;
    case (random_below(6))
      0: bits = '0;
      1: bits = '1;
      2, 3: bits = elements(0, random_below(ELEMENTS + 1));
      4: begin
        logic [2:0] bubble = 3'(random_below(ELEMENTS));
        bits = elements(0, random_below(ELEMENTS + 1));
        bits[bubble] = !bits[bubble];
      end
      default: bits = ELEMENTS'(random_word());
    endcase
    return bits;
  endfunction

  function automatic void reference_reset();
    for (int unit = 0; unit < 2; unit++) begin
      reference_pointer[unit] = 0;
      reference_testing[unit] = 1'b0;
    end
  endfunction

  function automatic void compare(string what, int unit, int expected, int got);
    checked++;
    if (expected != got) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("mismatch at %t: %s of %s, therm %b, rst_n %b, test_mode %b, expected %b, got %b",
                 $time, what, unit == 0 ? "short_window" : "product", therm, rst_n, test_mode,
                 expected[ELEMENTS-1:0], got[ELEMENTS-1:0]);
    end
  endfunction

  // expected outputs of one falling edge, from the inputs it samples
  function automatic void falling_edge_check();
    int number = ones(therm);
    int got_code [2] = '{int'(code_short), int'(code_product)};
    int got_sel [2] = '{int'(sel_short), int'(sel_product)};

    if (therm == '0) zeros_seen++;
    if (therm == '1) ones_seen++;
    if (!is_thermometer(therm)) bubbles_seen++;

    for (int unit = 0; unit < 2; unit++) begin
      int first;
      int selected = number;
      int window = 1 << window_log2[unit];

      if (!rst_n) begin
        first = 0;
        selected = RESET_ELEMENTS;
        compare("code", unit, 0, got_code[unit]);
      end else if (test_mode) begin
        if (!reference_testing[unit]) begin
          reference_testing[unit] = 1'b1;
          reference_tested[unit] = 0;
        end
        first = (reference_tested[unit] / window) % ELEMENTS;
        reference_tested[unit]++;
        reference_pointer[unit] = (reference_tested[unit] / window) % ELEMENTS;
        if (reference_tested[unit] % window == 0) begin
          if (unit == 0) short_boundaries++; else product_boundaries++;
          if (reference_pointer[unit] == 0) begin
            if (unit == 0) short_wraps++; else product_wraps++;
          end
        end
        compare("code", unit, number, got_code[unit]);
      end else begin
        first = reference_pointer[unit];
        reference_testing[unit] = 1'b0;
        reference_pointer[unit] = (reference_pointer[unit] + number) % ELEMENTS;
        compare("code", unit, number, got_code[unit]);
      end

      compare("sel", unit, int'(elements(first, selected)), got_sel[unit]);
    end
  endfunction

  // returns whether rst_n fell
  function automatic bit set_reset(logic level);
    if (level == rst_n)
      return 1'b0;
    rst_n = level;
    if (level)
      return 1'b0;
    resets++;
    if (test_mode) resets_in_test++;
    reference_reset();
    return 1'b1;
  endfunction

  // code and sel take the reset at once, without a clock
  function automatic void reset_check();
    compare("code in reset", 0, 0, int'(code_short));
    compare("code in reset", 1, 0, int'(code_product));
    compare("sel in reset", 0, int'(elements(0, RESET_ELEMENTS)), int'(sel_short));
    compare("sel in reset", 1, int'(elements(0, RESET_ELEMENTS)), int'(sel_product));
  endfunction

  // One clock of 10 ns, rising edge at the start: inputs change 1 ns after the rising edge,
  // outputs are read 1 ns after the falling edge, and rst_n moves with the inputs or 2 ns
  // after the falling edge.
  task automatic run_clock(logic [ELEMENTS-1:0] next_therm, logic next_test, logic next_rst_n,
                           bit reset_late);
    bit fell = 1'b0;

    clk = 1'b1;
    #1;
    if (next_test && !test_mode) test_entries++;
    if (!next_test && test_mode) test_exits++;
    therm = next_therm;
    test_mode = next_test;
    if (!reset_late) fell = set_reset(next_rst_n);
    #1;
    if (fell) reset_check();
    #3;
    clk = 1'b0;
    #1;
    falling_edge_check();
    #1;
    if (reset_late) fell = set_reset(next_rst_n);
    #1;
    if (fell && reset_late) reset_check();
    #2;
  endtask

  function automatic int random_length(int window);
    case (random_below(8))
      0: return 1;
      1: return 2;
      2: return window - 1 + random_below(3);
      3: return ELEMENTS * window - 1 + random_below(3);
      4: return ELEMENTS * window + window - 1 + random_below(3);
      default: return 1 + random_below(4 * ELEMENTS * window);
    endcase
  endfunction

  initial begin
    int mode_left;
    int reset_left;
    bit reentry_gap;
    logic mode;
    bit reset_late;

    mode_left = 0;
    reset_left = 0;
    reentry_gap = 1'b0;
    mode = 1'b0;
    $timeformat(-9, 0, " ns", 0);
    reference_reset();

    // power-up reset, then random codes, modes and resets
    for (int clock = 0; clock < 4; clock++)
      run_clock(random_therm(), 1'b0, 1'b0, 1'b0);

    for (int clock = 0; clock < RANDOM_CLOCKS; clock++) begin
      if (mode_left == 0) begin
        if (mode && random_below(3) == 0) begin
          mode = 1'b0;
          mode_left = 1;
          reentry_gap = 1'b1;
        end else begin
          mode = reentry_gap ? 1'b1 : !mode;
          mode_left = random_length(1 << SHORT_LOG2);
          if (reentry_gap) reentries++;
          reentry_gap = 1'b0;
        end
      end
      mode_left--;

      if (reset_left > 0)
        reset_left--;
      else if (random_below(200) == 0)
        reset_left = 2 + random_below(5);

      reset_late = random_below(2) == 1;
      run_clock(random_therm(), mode, reset_left == 0, reset_late);
    end

    // the product's window: eight windows of 2^17 clocks, wrapping once
    for (int clock = 0; clock < 3; clock++)
      run_clock(random_therm(), 1'b0, 1'b0, 1'b0);
    for (int clock = 0; clock < LONG_CLOCKS; clock++)
      run_clock(random_therm(), 1'b1, 1'b1, 1'b0);
    for (int clock = 0; clock < 100; clock++)
      run_clock(random_therm(), 1'b0, 1'b1, 1'b0);

    // a case never reached is a failure of the bench
    if (resets == 0 || resets_in_test == 0 || test_entries == 0 || test_exits == 0
        || reentries == 0 || short_boundaries == 0 || short_wraps == 0
        || product_boundaries < 7 || product_wraps == 0
        || zeros_seen == 0 || ones_seen == 0 || bubbles_seen == 0) begin
      failures++;
      $display("a case was never reached: resets %0d (in test mode %0d), test entries %0d, exits %0d, re-entries %0d",
               resets, resets_in_test, test_entries, test_exits, reentries);
      $display("window boundaries %0d and wraps %0d at 2^%0d, %0d and %0d at 2^%0d, codes all zeros %0d, all ones %0d, bubbled %0d",
               short_boundaries, short_wraps, SHORT_LOG2, product_boundaries, product_wraps, PRODUCT_LOG2,
               zeros_seen, ones_seen, bubbles_seen);
    end

    $display("resets %0d, %0d of them in test mode; test mode entered %0d times, left %0d, re-entered after one clock %0d",
             resets, resets_in_test, test_entries, test_exits, reentries);
    $display("window boundaries at 2^%0d clocks %0d, back to element 0 %0d; at 2^%0d clocks %0d, back to element 0 %0d",
             SHORT_LOG2, short_boundaries, short_wraps, PRODUCT_LOG2, product_boundaries, product_wraps);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
