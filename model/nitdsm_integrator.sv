// the first integrator's equations around one model opamp, driven by a held input that turns
module nitdsm_integrator;

  localparam real PI = 3.14159265358979323846;

  real gain, tau, lead, lag, delay, limit, r, c, cg, level, turn, stop, h;
  real vg, a, x, z;

  function automatic real input_at(real t);
    return t < turn ? level : -level;
  endfunction

  function automatic void derivative(input real t, input real sg, input real sa, input real sx, input real sz,
                                     output real dg, output real da, output real dx, output real dz);
    real out, dout;
    nitdsm_opamp::slope(gain, tau, lead, lag, delay, limit, sg, sa, sx, sz, da, dx, dz, out, dout);
    dg = (-(input_at(t) + sg) / r - c * dout) / (c + cg);
  endfunction

  function automatic void rk4(real t);
    real g1, a1, x1, z1, g2, a2, x2, z2, g3, a3, x3, z3, g4, a4, x4, z4;
    derivative(t, vg, a, x, z, g1, a1, x1, z1);
    derivative(t + h / 2.0, vg + h / 2.0 * g1, a + h / 2.0 * a1, x + h / 2.0 * x1, z + h / 2.0 * z1, g2, a2, x2, z2);
    derivative(t + h / 2.0, vg + h / 2.0 * g2, a + h / 2.0 * a2, x + h / 2.0 * x2, z + h / 2.0 * z2, g3, a3, x3, z3);
    derivative(t + h, vg + h * g3, a + h * a3, x + h * x3, z + h * z3, g4, a4, x4, z4);
    vg += h / 6.0 * (g1 + 2.0 * g2 + 2.0 * g3 + g4);
    a = nitdsm_opamp::bounded(limit, a + h / 6.0 * (a1 + 2.0 * a2 + 2.0 * a3 + a4));
    x += h / 6.0 * (x1 + 2.0 * x2 + 2.0 * x3 + x4);
    z += h / 6.0 * (z1 + 2.0 * z2 + 2.0 * z3 + z4);
  endfunction

  initial begin
    string output_path;
    longint steps;
    int file;

    output_path = nitdsm_values::path_setting("output");
    gain = 10.0 ** (nitdsm_values::setting("gain_db", 0.0) / 20.0);
    tau = gain / (2.0 * PI * nitdsm_values::setting("gbw", 0.0));
    lead = nitdsm_values::setting("lead", 0.0);
    lag = nitdsm_values::setting("lag", 0.0);
    delay = nitdsm_values::setting("delay", 0.0);
    limit = nitdsm_values::setting("limit", 0.0);
    r = nitdsm_values::setting("r", 0.0);
    c = nitdsm_values::setting("c", 0.0);
    cg = nitdsm_values::setting("cg", 0.0);
    level = nitdsm_values::setting("level", 0.0);
    turn = nitdsm_values::setting("turn", 0.0);
    stop = nitdsm_values::setting("stop", 0.0);
    h = nitdsm_values::setting("step", 0.0);
    if (!(tau > 0.0) || tau != tau || tau - tau != 0.0) $fatal(1, "+gain_db= and +gbw= must give a positive time constant");
    if (lead < 0.0 || lag < 0.0 || delay < 0.0 || (lead > 0.0 && lag == 0.0))
      $fatal(1, "+lead=, +lag= and +delay= must not be negative, and a lead needs a lag");
    if (!(limit > 0.0 && r > 0.0 && c > 0.0 && cg >= 0.0 && h > 0.0 && turn > 0.0 && stop > turn))
      $fatal(1, "+limit=, +r=, +c= and +step= must be positive, +cg= not negative, and +stop= after +turn=");

    // one line a step: time, output, and the dominant state behind it
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", output_path);
    vg = 0.0;
    a = 0.0;
    x = 0.0;
    z = 0.0;
    steps = longint'($ceil(stop / h));
    for (longint k = 0; k < steps; k++) begin
      rk4(k * h);
      $fwrite(file, "%.9e %.12e %.12e\n", (k + 1) * h, nitdsm_opamp::output_of(delay, limit, x, z), a);
    end
    $fclose(file);
    $finish;
  end

endmodule
