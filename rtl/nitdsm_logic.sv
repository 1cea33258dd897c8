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

  logic [2:0]             count;
  logic [2:0]             pointer;
  logic [2:0]             pointer_next;
  logic [ELEMENTS-1:0]    selection;
  logic [WINDOW_LOG2-1:0] window;
  logic                   test_mode_seen;

  // ones count, so a bubble in the thermometer code costs one level at most
  always_comb begin
    count = '0;
    for (int i = 0; i < ELEMENTS; i++)
      count = count + 3'(therm[i]);
  end

  // count elements from the pointer, wrapping at the last element
  always_comb begin
    selection = '0;
    for (int i = 0; i < ELEMENTS; i++) begin
      int unsigned offset;
      offset = (i >= int'(pointer)) ? i - int'(pointer) : i + ELEMENTS - int'(pointer);
      selection[i] = offset < int'(count);
    end
  end

  always_comb begin
    pointer_next = pointer;
    if (!test_mode)
      pointer_next = 3'((int'(pointer) + int'(count)) % ELEMENTS);
    else if (!test_mode_seen)
      pointer_next = '0;
    else if (&window)
      pointer_next = (int'(pointer) == ELEMENTS - 1) ? '0 : pointer + 3'd1;
  end

  // Registered on the falling edge: the comparators resolve in the first half clock,
  // and the DAC update half a clock after the sample is the loop's designed delay.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer        <= '0;
      window         <= '0;
      test_mode_seen <= 1'b0;
    end else begin
      pointer        <= pointer_next;
      test_mode_seen <= test_mode;
      window         <= (test_mode && test_mode_seen) ? window + 1'b1 : '0;
    end
  end

  // the DAC keeps following the quantizer in reset, so the loop never opens
  always_ff @(negedge clk) begin
    code <= count;
    sel  <= selection;
  end

endmodule
