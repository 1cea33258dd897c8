module nitdsm_opamp_response;

  localparam real PI = 3.14159265358979323846;
  localparam int STEPS = 256;
  localparam int PERIODS = 4;
  localparam real SETTLING = 25.0;
  // the margin is read on the linear opamp, whose output is never clipped
  localparam real UNLIMITED = 1.0e30;

  real gain, tau, lead, lag, delay, frequency, omega, h, longest;
  real a, x, z;
  real in_phase, quadrature, out;
  longint settle_steps;

  function automatic void derivative(input real t, input real sa, input real sx, input real sz,
                                     output real da, output real dx, output real dz);
    real out, dout;
    nitdsm_opamp::slope(gain, tau, lead, lag, delay, UNLIMITED, $sin(omega * t), sa, sx, sz, da, dx, dz, out, dout);
  endfunction

  function automatic void rk4(real t);
    real a1, x1, z1, a2, x2, z2, a3, x3, z3, a4, x4, z4;
    derivative(t, a, x, z, a1, x1, z1);
    derivative(t + h / 2.0, a + h / 2.0 * a1, x + h / 2.0 * x1, z + h / 2.0 * z1, a2, x2, z2);
    derivative(t + h / 2.0, a + h / 2.0 * a2, x + h / 2.0 * x2, z + h / 2.0 * z2, a3, x3, z3);
    derivative(t + h, a + h * a3, x + h * x3, z + h * z3, a4, x4, z4);
    a += h / 6.0 * (a1 + 2.0 * a2 + 2.0 * a3 + a4);
    x += h / 6.0 * (x1 + 2.0 * x2 + 2.0 * x3 + x4);
    z += h / 6.0 * (z1 + 2.0 * z2 + 2.0 * z3 + z4);
  endfunction

  initial begin
    string output_path;
    int file;

    output_path = nitdsm_values::path_setting("output");
    gain = 10.0 ** (nitdsm_values::setting("gain_db", 0.0) / 20.0);
    tau = gain / (2.0 * PI * nitdsm_values::setting("gbw", 0.0));
    lead = nitdsm_values::setting("lead", 0.0);
    lag = nitdsm_values::setting("lag", 0.0);
    delay = nitdsm_values::setting("delay", 0.0);
    frequency = nitdsm_values::setting("frequency", 0.0);
    if (!(tau > 0.0) || tau != tau || tau - tau != 0.0) $fatal(1, "+gain_db= and +gbw= must give a positive time constant");
    if (lead < 0.0 || lag < 0.0 || delay < 0.0 || (lead > 0.0 && lag == 0.0))
      $fatal(1, "+lead=, +lag= and +delay= must not be negative, and a lead needs a lag");
    if (!(frequency > 0.0)) $fatal(1, "+frequency= must be positive");

    // the sine runs until the slowest state has settled, and the output is then
    // correlated with it over whole periods
    omega = 2.0 * PI * frequency;
    h = 1.0 / (frequency * STEPS);
    longest = tau > lag ? tau : lag;
    longest = longest > delay ? longest : delay;
    settle_steps = longint'($ceil(SETTLING * longest * frequency)) * STEPS;
    a = 0.0;
    x = 0.0;
    z = 0.0;
    for (longint k = 0; k < settle_steps; k++) rk4(k * h);
    in_phase = 0.0;
    quadrature = 0.0;
    for (longint k = settle_steps; k < settle_steps + PERIODS * STEPS; k++) begin
      out = nitdsm_opamp::output_of(delay, UNLIMITED, x, z);
      in_phase += out * $sin(omega * k * h);
      quadrature += out * $cos(omega * k * h);
      rk4(k * h);
    end

    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", output_path);
    $fwrite(file, "%.12e %.12e\n", 2.0 * in_phase / (PERIODS * STEPS), 2.0 * quadrature / (PERIODS * STEPS));
    $fclose(file);
    $finish;
  end

endmodule
