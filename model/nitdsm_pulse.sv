module nitdsm_pulse;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real FULL_SCALE = 0.6;

  logic       clk = 0;
  logic [6:0] therm;
  logic [6:0] sel;
  real        y_sample;

  real             dc;
  real             amplitude = 0.0;
  real             frequency = 0.0;
  int              substeps;
  longint unsigned seed;

  nitdsm_loop loop (
    .clk, .sel, .dc, .amplitude, .frequency, .substeps, .seed, .therm, .y_sample
  );

  initial begin
    string  output_path;
    longint clocks, settle, pulse, count;
    logic [6:0] base, extra;
    real    half;
    int     file;

    // run settings
    nitdsm_values::read(nitdsm_values::path_setting("parameters"));
    output_path = nitdsm_values::path_setting("output");
    clocks = nitdsm_values::count_setting("clocks", 64, 1);
    settle = nitdsm_values::count_setting("settle_clocks", 4, 0);
    pulse = nitdsm_values::count_setting("pulse", 0, -1);
    count = nitdsm_values::count_setting("count", 4, 0);
    substeps = int'(nitdsm_values::count_setting("substeps", 256, 32));
    seed = longint'(nitdsm_values::count_setting("seed", 1, 0));
    dc = nitdsm_values::setting("dc", 0.0) * FULL_SCALE;
    if (count > 6) $fatal(1, "+count must leave an element to pulse");

    half = nitdsm_values::get("period") / 2.0 * 1e9;
    base = 7'((1 << count) - 1);
    extra = 7'(1 << count);

    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", output_path);

    // the decision at the rising edge of clock settle + pulse selects the extra element
    sel = base;
    for (longint n = 0; n < settle + clocks; n++) begin
      clk = 1;
      #(half);
      if (n >= settle) $fwrite(file, "%.12e\n", y_sample);
      sel = (pulse >= 0 && n == settle + pulse) ? base | extra : base;
      clk = 0;
      #(half);
    end
    $fclose(file);
    $finish;
  end

endmodule
