// ============================================================================
// tdc.va  behavioural TDC, delay formed in the analog domain
// ============================================================================
//   code = clamp((t_stop - t_start)/tau + code0, 0, 32), 0 when stop rises while start is low
//   r    : tau*dr/dt = S*lim(r) - L*r*tau/trr,   S = clamp(start/vdd, 0, 1), L = [start < vdd/10]
//   z    = A*(r - ts/tau) - (1 - A)*100,       A = step(r/0.5), ts from the behavioural divider
//   m    : tm*dm/dt = [stop high, ts < tw1]*(z - m)     master, just after stop's rise
//   s    : tm*ds/dt = [stop high, ts > tw2]*(m - s)     slave, later in stop's high phase
//   q[i] = vdd * step(s + code0 - (i + 1))
// S is linear across a linear start edge, so r = (t - t_start)/tau exactly once the edge is over, and
// z is flat once the ramp runs: the code does not depend on the time step across either edge.
// An OSDI vector port connects index 0 first, so the vector is qv[0:31] with qv[k] = q(31 - k).
`include "disciplines.vams"

module wardco_tdc(vdd, vss, start, stop, ts, qv);
  inout vdd, vss, start, stop, ts;
  inout [0:31] qv;
  electrical vdd, vss, start, stop, ts;
  electrical [0:31] qv;
  electrical r, m, s;

  parameter real tau = 20e-12 from (0:inf);   // stage delay (measured on the leaf by benches/tdc.sp)
  parameter real code0 = 0.0;                 // code at zero delay (the leaf's offset)
  parameter real tm = 40e-12 from (0:inf);    // master/slave tracking time
  parameter real trr = 200e-12 from (0:inf);  // ramp reset time while start is low
  parameter real tw1 = 500e-12 from (0:inf);  // the master tracks while 0 < ts < tw1 (12 tm)
  parameter real tw2 = 600e-12 from (0:inf);  // the slave tracks while ts > tw2 (stop high)
  parameter real tw = 700e-12 from (0:inf);   // ts is clipped to +-tw
  parameter real vs = 0.01 from (0:inf);      // width of the logic thresholds (V)
  parameter real w = 0.02 from (0:inf);       // width of each comparator threshold (codes)

  real vdd_, sr, lo, pm, ps, tsc, pa, z;
  genvar k;

  analog function real sig;
    input x;
    real x;
    begin
      sig = 0.5 * (1.0 + tanh(0.5 * x));
    end
  endfunction

  analog function real softclamp;              // clamp(x, 0, 1) with rounded corners of width d
    input x, d;
    real x, d;
    begin
      softclamp = 0.5 * (sqrt(x * x + d * d) - sqrt((x - 1.0) * (x - 1.0) + d * d) + 1.0);
    end
  endfunction

  analog begin
    vdd_ = max(V(vdd, vss), 0.1);             // V(vdd) is 0 in the first Newton guess
    sr = softclamp(V(start, vss) / vdd_, 1e-3);
    lo = 1.0 - sig((V(start, vss) - 0.1 * vdd_) / vs);
    pm = sig((V(stop, vss) - 0.5 * vdd_) / vs) * sig((tw1 - 1e-9 * V(ts, vss)) / 5e-12);
    ps = sig((V(stop, vss) - 0.5 * vdd_) / vs) * sig((1e-9 * V(ts, vss) - tw2) / 5e-12);

    // ramp in codes, saturating softly at 100 (the top threshold is 32)
    I(r) <+ tau * ddt(V(r)) - sr * sig(20.0 * (100.0 - V(r))) + lo * V(r) * tau / trr;
    tsc = 2.0 * tw * softclamp(0.5 + 0.5e-9 * V(ts, vss) / tw, 0.01) - tw;   // ts clipped to +-tw
    pa = softclamp(2.0 * V(r), 0.05);                                 // A: the ramp has started
    z = pa * (V(r) - tsc / tau) - (1.0 - pa) * 100.0;
    // 1e-9 leaks keep the DC operating point regular; their drift over a ref period is < 1e-5 code
    I(m) <+ tm * ddt(V(m)) - pm * (z - V(m)) + 1e-9 * V(m);
    I(s) <+ tm * ddt(V(s)) - ps * (V(m) - V(s)) + 1e-9 * V(s);

    for (k = 0; k < 32; k = k + 1)
      V(qv[k], vss) <+ vdd_ * sig((V(s) + code0 - (32 - k)) / w);
  end
endmodule
