module nitdsm_model;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real FULL_SCALE = 0.6;

  logic       clk = 0;
  logic       rst_n = 0;
  logic       test_mode = 0;
  logic [6:0] therm;
  logic [6:0] sel;
  logic [2:0] code;
  real        y_sample;

  real             dc, amplitude, frequency;
  int              substeps;
  longint unsigned seed;

  nitdsm_loop loop (
    .clk, .sel, .dc, .amplitude, .frequency, .substeps, .seed, .therm, .y_sample
  );

  nitdsm_logic logic_block (
    .clk, .rst_n, .test_mode, .therm, .code, .sel
  );

  initial begin
    string  output_path;
    longint clocks, reset_clocks, test_mode_setting, test_mode_clock, cycles;
    bit     write_y;
    real    input_dc, input_amplitude, half, y_held;
    int     file;

    // run settings
    nitdsm_values::read(nitdsm_values::path_setting("parameters"));
    output_path = nitdsm_values::path_setting("output");
    clocks = nitdsm_values::count_setting("clocks", 16384, 1);
    reset_clocks = nitdsm_values::count_setting("reset_clocks", 4, 1);
    substeps = int'(nitdsm_values::count_setting("substeps", 256, 32));
    seed = longint'(nitdsm_values::count_setting("seed", 1, 0));
    test_mode_setting = nitdsm_values::count_setting("test_mode", 0, 0);
    test_mode_clock = nitdsm_values::count_setting("test_mode_clock", 0, 0);
    write_y = nitdsm_values::count_setting("y", 0, 0) != 0;
    cycles = nitdsm_values::count_setting("cycles", 0, 0);
    input_dc = nitdsm_values::setting("dc", 0.0);
    input_amplitude = nitdsm_values::setting("amplitude", 0.0);
    if (test_mode_setting > 1) $fatal(1, "+test_mode must be 0 or 1");
    if (input_amplitude < 0.0 || (input_dc < 0.0 ? -input_dc : input_dc) + input_amplitude > 1.0)
      $fatal(1, "+dc=%g and +amplitude=%g must stay within full scale", input_dc, input_amplitude);
    if (input_amplitude > 0.0 && cycles == 0) $fatal(1, "a sine needs +cycles= in the record");

    // the tone is coherent with the record of clocks codes
    half = nitdsm_values::get("period") / 2.0 * 1e9;
    dc = input_dc * FULL_SCALE;
    amplitude = input_amplitude * FULL_SCALE;
    frequency = real'(cycles) / (real'(clocks) * nitdsm_values::get("period"));

    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", output_path);

    // Each line is written at the rising edge after the code's decision, with the y
    // that the comparators saw at that decision, held from the falling edge between.
    y_held = 0.0;
    for (longint n = 0; n <= reset_clocks + clocks; n++) begin
      if (n == reset_clocks) rst_n = 1;
      test_mode = test_mode_setting == 1 && n >= test_mode_clock;
      clk = 1;
      if (n > reset_clocks) begin
        if (write_y) $fwrite(file, "%0d %.9e\n", code, y_held);
        else $fwrite(file, "%0d\n", code);
      end
      #(half);
      y_held = y_sample;
      clk = 0;
      #(half);
    end
    $fclose(file);
    $finish;
  end

endmodule
