`timescale 1ns / 1ps

module logic_reset;

  localparam int ELEMENTS = 7;
  localparam int SHORT_LOG2 = 3;
  localparam int CLOCKS = 3000;
  localparam int SECOND_RESET = 1500;
  localparam int SEED = 32'h5a17_c0de;

  logic                clk;
  logic                rst_n;
  logic                test_mode;
  logic [ELEMENTS-1:0] therm;

  logic [2:0]          code_short, code_product;
  logic [ELEMENTS-1:0] sel_short, sel_product;

  nitdsm_logic #(.WINDOW_LOG2(SHORT_LOG2)) short_window (
    .clk, .rst_n, .test_mode, .therm, .code(code_short), .sel(sel_short)
  );

  nitdsm_logic product (
    .clk, .rst_n, .test_mode, .therm, .code(code_product), .sel(sel_product)
  );

  int unsigned random_state = SEED;
  int unknown_outputs = 0;
  int checks = 0;
  bit checking = 1'b0;

  function automatic int unsigned random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int unknown_bits(logic [ELEMENTS-1:0] bits);
    int total = 0;
    for (int i = 0; i < ELEMENTS; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        total++;
    return total;
  endfunction

  function automatic void check(string moment);
    int found;
    if (!checking)
      return;
    found = unknown_bits({4'b0, code_short}) + unknown_bits({4'b0, code_product})
            + unknown_bits(sel_short) + unknown_bits(sel_product);
    checks++;
    if (found > 0 && unknown_outputs < 20)
      $display("unknown output bits at %t (%s): code %b %b, sel %b %b",
               $realtime, moment, code_short, code_product, sel_short, sel_product);
    unknown_outputs += found;
  endfunction

  // One clock of 10 ns: the rising edge at the start, therm and test_mode 1 ns later, the
  // falling edge at 5 ns. Outputs are checked 1 ns after each edge.
  task automatic run_clock(logic next_test);
    clk = 1'b1;
    #1;
    check("after the rising edge");
    therm = ELEMENTS'(random_word());
    test_mode = next_test;
    #4;
    clk = 1'b0;
    #1;
    check("after the falling edge");
    #4;
  endtask

  // rst_n falls 3 ns into a clock and is held over the next three falling edges
  task automatic reset_pulse(logic next_test);
    clk = 1'b1;
    #1;
    therm = ELEMENTS'(random_word());
    test_mode = next_test;
    #2;
    rst_n = 1'b0;
    #0.5;
    check("at the reset");
    #1.5;
    clk = 1'b0;
    #1;
    check("first falling edge in reset");
    #4;
    run_clock(next_test);
    run_clock(next_test);
    clk = 1'b1;
    #3;
    rst_n = 1'b1;
    #2;
    clk = 1'b0;
    #1;
    check("first falling edge after the reset");
    #4;
  endtask

  initial begin
    logic mode;
    int mode_left;

    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b1;
    test_mode = 1'b0;
    therm = ELEMENTS'(random_word());

    // Clock running with every register unknown, then stopped low before rst_n falls: every
    // output must be known from the reset on, with no clock edge to help.
    for (int clock = 0; clock < 3; clock++)
      run_clock(1'b0);
    clk = 1'b0;
    #20;
    rst_n = 1'b0;
    checking = 1'b1;
    #0.5;
    check("at the reset, clock stopped");
    #1000;
    check("in reset, clock stopped");
    reset_pulse(1'b0);

    // random codes, test mode in stretches that cross the short window, and a reset in test mode
    mode = 1'b0;
    mode_left = 0;
    for (int clock = 0; clock < CLOCKS; clock++) begin
      if (mode_left == 0) begin
        mode = !mode;
        mode_left = 1 + int'(random_word() % 120);
      end
      mode_left--;
      if (clock == SECOND_RESET) begin
        mode = 1'b1;
        reset_pulse(mode);
      end else begin
        run_clock(mode);
      end
    end

    $display("outputs checked at %0d points", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
