package nitdsm_opamp;

  // tau da/dt = A0 vin - a, then lag dx/dt = a + lead da/dt - x, then the delay's
  // first-order all-pass (delay/2) dz/dt = x - z, whose output is 2 z - x, and the
  // output stage holds a and the output inside +-limit
  function automatic void slope(input real gain, input real tau, input real lead, input real lag, input real delay,
                                input real limit, input real vin, input real a, input real x, input real z,
                                output real da, output real dx, output real dz, output real out, output real dout);
    da = (gain * vin - a) / tau;

    // An output stage at its rail stops the dominant node, so the opamp does not wind up
    // behind the clip and leaves it as soon as its input turns.
    if ((a >= limit && da > 0.0) || (a <= -limit && da < 0.0)) da = 0.0;

    dx = lag > 0.0 ? (a + lead * da - x) / lag : da;
    if (delay > 0.0) begin
      dz = 2.0 * (x - z) / delay;
      out = 2.0 * z - x;
      dout = 2.0 * dz - dx;
    end else begin
      dz = 0.0;
      out = x;
      dout = dx;
    end
    if (out > limit || out < -limit) begin
      out = bounded(limit, out);
      dout = 0.0;
    end
  endfunction

  function automatic real bounded(real limit, real value);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  function automatic real output_of(real delay, real limit, real x, real z);
    return bounded(limit, delay > 0.0 ? 2.0 * z - x : x);
  endfunction

endpackage
