module nitdsm_logic #(
  parameter int unsigned ELEMENTS = 7,
  parameter int unsigned WINDOW_LOG2 = 17
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                test_mode,
  input  logic [ELEMENTS-1:0] therm,
  output logic [2:0]          code,
  output logic [ELEMENTS-1:0] sel
);

  // elements 0 to 3: four of seven, which balances the DAC within one unit
  localparam logic [ELEMENTS-1:0] BALANCED = ELEMENTS'((1 << ((ELEMENTS + 1) / 2)) - 1);

  logic [2:0]             count;
  logic [2:0]             pointer;
  logic [2:0]             start;
  logic [3:0]             advanced;
  logic [2:0]             pointer_next;
  logic [ELEMENTS-1:0]    selection;
  logic [WINDOW_LOG2-1:0] window;
  logic                   testing;

  // ones count, so a bubble in the thermometer code costs one level at most
  always_comb begin
    count = '0;
    for (int i = 0; i < ELEMENTS; i++)
      count = count + 3'(therm[i]);
  end

  // The clock that first sees test_mode high already starts at element 0, so the first
  // window is as long as the others.
  assign start = (test_mode && !testing) ? '0 : pointer;

  // Count elements from the start, wrapping at the last element. The arithmetic stays in
  // four-state vectors: a cast to int would turn an unknown pointer into 0 in simulation.
  always_comb begin
    selection = '0;
    for (int i = 0; i < ELEMENTS; i++) begin
      logic [3:0] offset;
      offset = (3'(i) >= start) ? 4'(i) - 4'(start) : 4'(i + ELEMENTS) - 4'(start);
      selection[i] = offset < 4'(count);
    end
  end

  // rotation, or one element a window in test mode
  always_comb begin
    advanced = 4'(start) + 4'(count);
    if (!test_mode)
      pointer_next = (advanced >= 4'(ELEMENTS)) ? 3'(advanced - 4'(ELEMENTS)) : 3'(advanced);
    else if (&window)
      pointer_next = (start == 3'(ELEMENTS - 1)) ? '0 : start + 3'd1;
    else
      pointer_next = start;
  end

  // Registered on the falling edge: the comparators resolve in the first half clock,
  // and the DAC update half a clock after the sample is the loop's designed delay.
  // window counts the test-mode clocks already spent in the present window, and is
  // cleared outside test mode, so it is zero on the clock that starts a test.
  // sel takes the balanced selection at the fall of rst_n, so the DAC switches are
  // driven even with the clock stopped; the loop is open until rst_n rises.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      window  <= '0;
      testing <= 1'b0;
      code    <= '0;
      sel     <= BALANCED;
    end else begin
      pointer <= pointer_next;
      window  <= test_mode ? window + 1'b1 : '0;
      testing <= test_mode;
      code    <= count;
      sel     <= selection;
    end
  end

endmodule
