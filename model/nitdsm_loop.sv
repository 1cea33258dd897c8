// every quantity is differential (p side minus m side), in SI units
module nitdsm_loop #(
  parameter int ELEMENTS = 7,
  parameter int COMPARATORS = 7
) (
  input  logic                   clk,
  input  logic [ELEMENTS-1:0]    sel,
  input  real                    dc,
  input  real                    amplitude,
  input  real                    frequency,
  input  int                     substeps,
  input  longint unsigned        seed,
  output logic [COMPARATORS-1:0] therm,
  output real                    y_sample
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int VG1 = 0;
  localparam int A1 = 1;
  localparam int X1 = 2;
  localparam int Z1 = 3;
  localparam int VG2 = 4;
  localparam int A2 = 5;
  localparam int X2 = 6;
  localparam int Z2 = 7;
  localparam int VS = 8;
  localparam int A3 = 9;
  localparam int X3 = 10;
  localparam int Z3 = 11;
  localparam int DAC = 12;
  localparam int STATES = DAC + ELEMENTS;
  localparam int STAGES = 3;
  localparam real PI = 3.14159265358979323846;

  // loop values
  real period, reference, driver_delay, line_delay, noise_density;
  real rin, c1, cg1, r2, c2, cvg, cg2, rff1, rff2, rf, cx, cg3;
  real ru [ELEMENTS];
  real threshold [COMPARATORS];
  real gain [STAGES];
  real tau [STAGES];
  real lead [STAGES];
  real lag [STAGES];
  real delay [STAGES];
  real limit [STAGES];

  real state [STATES];
  real drive [ELEMENTS];
  real noise;
  real noise_rms;
  real start;
  longint clocks;
  bit started = 0;

  function automatic bit finite(real x);
    return x == x && x - x == 0.0;
  endfunction

  function automatic void require(bit condition, string text);
    if (!condition) $fatal(1, "parameter file: %s", text);
  endfunction

  function automatic void load();
    string stage [STAGES] = '{"int1", "int2", "summer"};
    period = nitdsm_values::get("period");
    reference = nitdsm_values::get("reference");
    driver_delay = nitdsm_values::get("driver_delay");
    line_delay = nitdsm_values::get("line_delay");
    noise_density = nitdsm_values::get("noise_density");
    rin = nitdsm_values::get("rin");
    c1 = nitdsm_values::get("c1");
    cg1 = nitdsm_values::get("cg1");
    r2 = nitdsm_values::get("r2");
    c2 = nitdsm_values::get("c2");
    cvg = nitdsm_values::get("cvg");
    cg2 = nitdsm_values::get("cg2");
    rff1 = nitdsm_values::get("rff1");
    rff2 = nitdsm_values::get("rff2");
    rf = nitdsm_values::get("rf");
    cx = nitdsm_values::get("cx");
    cg3 = nitdsm_values::get("cg3");
    for (int i = 0; i < ELEMENTS; i++) ru[i] = nitdsm_values::get($sformatf("ru%0d", i + 1));
    for (int k = 0; k < COMPARATORS; k++) threshold[k] = nitdsm_values::get($sformatf("threshold%0d", k + 1));
    for (int j = 0; j < STAGES; j++) begin
      gain[j] = 10.0 ** (nitdsm_values::get({stage[j], "_gain_db"}) / 20.0);
      tau[j] = gain[j] / (2.0 * PI * nitdsm_values::get({stage[j], "_gbw"}));
      lead[j] = nitdsm_values::get({stage[j], "_lead"});
      lag[j] = nitdsm_values::get({stage[j], "_lag"});
      delay[j] = nitdsm_values::get({stage[j], "_delay"});
      limit[j] = nitdsm_values::get({stage[j], "_limit"});
    end

    require(period > 0.0 && reference > 0.0, "period and reference must be positive");
    require(rin > 0.0 && r2 > 0.0 && rff1 > 0.0 && rff2 > 0.0 && rf > 0.0, "every resistor must be positive");
    foreach (ru[i]) require(ru[i] > 0.0, "every resistor must be positive");
    require(c1 > 0.0 && c2 > 0.0 && cx > 0.0, "c1, c2 and cx must be positive");
    require(cg1 >= 0.0 && cg2 >= 0.0 && cg3 >= 0.0 && cvg >= 0.0, "cg1, cg2, cg3 and cvg must not be negative");
    require(driver_delay >= 0.0 && driver_delay < period / 2.0, "driver_delay must lie inside half a clock");
    require(line_delay >= 0.0 && noise_density >= 0.0, "line_delay and noise_density must not be negative");
    for (int k = 1; k < COMPARATORS; k++) require(threshold[k] > threshold[k - 1], "the thresholds must ascend");
    for (int j = 0; j < STAGES; j++) begin
      require(finite(gain[j]) && gain[j] > 0.0 && finite(tau[j]) && tau[j] > 0.0,
              $sformatf("%s needs a finite gain and a positive gbw", stage[j]));
      require(lead[j] >= 0.0 && lag[j] >= 0.0 && lead[j] < tau[j],
              $sformatf("%s lead and lag must not be negative, and lead must be below tau", stage[j]));
      require(lag[j] > 0.0 || lead[j] == 0.0,
              $sformatf("%s has a lead without a lag, so its output would follow its input's slope", stage[j]));
      require(delay[j] >= 0.0 && delay[j] < period / 2.0,
              $sformatf("%s delay must not be negative and must lie inside half a clock", stage[j]));
      require(limit[j] > 0.0, $sformatf("%s limit must be positive", stage[j]));
    end
    if (substeps < 32) $fatal(1, "+substeps=%0d: at least 32 a clock are needed", substeps);
  endfunction

  // random numbers: xorshift64* seeded through splitmix64, Gaussian by Box-Muller
  longint unsigned random_state;
  real spare;
  bit spare_ready = 0;

  function automatic void seed_generator(longint unsigned value);
    longint unsigned z = value + 64'h9e37_79b9_7f4a_7c15;
    z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
    random_state = z ^ (z >> 31);
    if (random_state == 0) random_state = 64'h2545_f491_4f6c_dd1d;
    spare_ready = 0;
  endfunction

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  function automatic real input_at(real t);
    return dc + amplitude * $sin(2.0 * PI * frequency * t) + noise;
  endfunction

  function automatic void opamp(int j, real vin, real a, real x, real z, output real da, output real dx,
                                output real dz, output real out, output real dout);
    nitdsm_opamp::slope(gain[j], tau[j], lead[j], lag[j], delay[j], limit[j], vin, a, x, z, da, dx, dz, out, dout);
  endfunction

  function automatic real y_of(real s [STATES]);
    return nitdsm_opamp::output_of(delay[2], limit[2], s[X3], s[Z3]);
  endfunction

  function automatic void slope(input real s [STATES], input real u, output real ds [STATES]);
    real current, x1, dx1, x2, dx2, y, dy;
    opamp(0, s[VG1], s[A1], s[X1], s[Z1], ds[A1], ds[X1], ds[Z1], x1, dx1);
    opamp(1, s[VG2], s[A2], s[X2], s[Z2], ds[A2], ds[X2], ds[Z2], x2, dx2);
    opamp(2, s[VS], s[A3], s[X3], s[Z3], ds[A3], ds[X3], ds[Z3], y, dy);

    // INT1: rin crossed from the input, the DAC elements onto the other side
    current = -(u + s[VG1]) / rin;
    for (int i = 0; i < ELEMENTS; i++) current += (s[DAC + i] - s[VG1]) / ru[i];
    ds[VG1] = (current - c1 * dx1) / (c1 + cg1);

    // INT2: r2 crossed from x1
    ds[VG2] = (-c2 * dx2 - (x1 + s[VG2]) / r2) / (c2 + 2.0 * cvg + cg2);

    // summer: rff1 and cx crossed from x1, rff2 straight from x2, rf from y
    ds[VS] = (-cx * dx1 - (x1 + s[VS]) / rff1 + (x2 - s[VS]) / rff2 - (y + s[VS]) / rf) / (cx + cg3);

    // the current of each DAC resistor lags its far end by the line's RC
    for (int i = 0; i < ELEMENTS; i++)
      ds[DAC + i] = line_delay > 0.0 ? (drive[i] - s[DAC + i]) / line_delay : 0.0;
  endfunction

  function automatic void rk4(real t, real h);
    real k1 [STATES], k2 [STATES], k3 [STATES], k4 [STATES], trial [STATES];
    slope(state, input_at(t), k1);
    for (int i = 0; i < STATES; i++) trial[i] = state[i] + h / 2.0 * k1[i];
    slope(trial, input_at(t + h / 2.0), k2);
    for (int i = 0; i < STATES; i++) trial[i] = state[i] + h / 2.0 * k2[i];
    slope(trial, input_at(t + h / 2.0), k3);
    for (int i = 0; i < STATES; i++) trial[i] = state[i] + h * k3[i];
    slope(trial, input_at(t + h), k4);
    for (int i = 0; i < STATES; i++) state[i] += h / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);

    // a step that ends past a limit is brought back to it, so the clipped state stays bounded
    foreach (limit[j]) state[A1 + 4 * j] = nitdsm_opamp::bounded(limit[j], state[A1 + 4 * j]);
  endfunction

  function automatic void apply(logic [ELEMENTS-1:0] selection);
    for (int i = 0; i < ELEMENTS; i++) begin
      drive[i] = selection[i] ? reference : -reference;
      if (line_delay == 0.0) state[DAC + i] = drive[i];
    end
  endfunction

  // One clock from the rising edge at t. The selection registered at the falling edge
  // reaches the DAC resistors driver_delay later, and the substep that holds that
  // instant is split there so that RK4 never steps across the switch.
  function automatic void advance(real t, logic [ELEMENTS-1:0] selection);
    real h = period / substeps;
    real switch_at = period / 2.0 + driver_delay;
    bit switched = 0;
    for (int k = 0; k < substeps; k++) begin
      real from = k * h;
      real to = (k + 1) * h;
      noise = noise_rms > 0.0 ? noise_rms * gaussian() : 0.0;
      if (!switched && switch_at < to) begin
        if (switch_at > from) rk4(t + from, switch_at - from);
        apply(selection);
        switched = 1;
        if (switch_at > from) from = switch_at;
      end
      rk4(t + from, to - from);
    end
  endfunction

  always @(posedge clk) begin
    if (!started) begin
      load();
      seed_generator(seed);
      // white noise held over a substep: its density spread over the Nyquist band of the substeps
      noise_rms = noise_density * $sqrt(substeps / (2.0 * period));
      noise = 0.0;
      start = $realtime * 1e-9;
      clocks = 0;
      foreach (state[i]) state[i] = 0.0;
      apply(sel);
      for (int i = 0; i < ELEMENTS; i++) state[DAC + i] = drive[i];
      started = 1;
    end else begin
      advance(start + clocks * period, sel);
      clocks++;
      foreach (state[i])
        if (!finite(state[i]))
          $fatal(1, "the loop state is not finite at clock %0d; more substeps are needed", clocks);
    end

    // comparators
    for (int k = 0; k < COMPARATORS; k++) therm[k] <= y_of(state) > threshold[k];
    y_sample <= y_of(state);
  end

endmodule
