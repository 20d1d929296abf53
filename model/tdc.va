// ============================================================================
// tdc.va  behavioural TDC, delay formed in the analog domain
// ============================================================================
//   code = clamp((t_stop - t_start)/tau + code0, 0, 32), 0 when stop rises while start is low
//   r    : tau*dr/dt = S*lim(r) - L*r*tau/trr,   S = clamp(start/vdd, 0, 1), L = [start < vdd/10]
//   z    = A*(r - ts/tau) - (1 - A)*100,       A = step(r/0.5), ts from the behavioural divider
//   m    : tm*dm/dt = [stop high, ts < tw1]*(z - m)     master, just after stop's rise
//   s    : tm*ds/dt = [stop high, ts > tw2]*(m - s)     slave, later in stop's high phase
//   q[i] = vdd * step(s + code0 - (i + 1) - inl_i)
// S is linear across a linear start edge, so r = (t - t_start)/tau exactly once the edge is over, and
// z is flat once the ramp runs: the code does not depend on the time step across either edge.
// inl_i is flop i's threshold against the straight line through all 32 (LSB), from the leaf's tap
// crossings and sampling apertures at the corner; it carries the odd and even flops' parity offset.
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
  // threshold of flop i against the line (LSB)
  parameter real inl0 = 0.0;
  parameter real inl1 = 0.0;
  parameter real inl2 = 0.0;
  parameter real inl3 = 0.0;
  parameter real inl4 = 0.0;
  parameter real inl5 = 0.0;
  parameter real inl6 = 0.0;
  parameter real inl7 = 0.0;
  parameter real inl8 = 0.0;
  parameter real inl9 = 0.0;
  parameter real inl10 = 0.0;
  parameter real inl11 = 0.0;
  parameter real inl12 = 0.0;
  parameter real inl13 = 0.0;
  parameter real inl14 = 0.0;
  parameter real inl15 = 0.0;
  parameter real inl16 = 0.0;
  parameter real inl17 = 0.0;
  parameter real inl18 = 0.0;
  parameter real inl19 = 0.0;
  parameter real inl20 = 0.0;
  parameter real inl21 = 0.0;
  parameter real inl22 = 0.0;
  parameter real inl23 = 0.0;
  parameter real inl24 = 0.0;
  parameter real inl25 = 0.0;
  parameter real inl26 = 0.0;
  parameter real inl27 = 0.0;
  parameter real inl28 = 0.0;
  parameter real inl29 = 0.0;
  parameter real inl30 = 0.0;
  parameter real inl31 = 0.0;

  real vdd_, sr, lo, pm, ps, tsc, pa, z;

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

    V(qv[31], vss) <+ vdd_ * sig((V(s) + code0 - 1.0 - inl0) / w);
    V(qv[30], vss) <+ vdd_ * sig((V(s) + code0 - 2.0 - inl1) / w);
    V(qv[29], vss) <+ vdd_ * sig((V(s) + code0 - 3.0 - inl2) / w);
    V(qv[28], vss) <+ vdd_ * sig((V(s) + code0 - 4.0 - inl3) / w);
    V(qv[27], vss) <+ vdd_ * sig((V(s) + code0 - 5.0 - inl4) / w);
    V(qv[26], vss) <+ vdd_ * sig((V(s) + code0 - 6.0 - inl5) / w);
    V(qv[25], vss) <+ vdd_ * sig((V(s) + code0 - 7.0 - inl6) / w);
    V(qv[24], vss) <+ vdd_ * sig((V(s) + code0 - 8.0 - inl7) / w);
    V(qv[23], vss) <+ vdd_ * sig((V(s) + code0 - 9.0 - inl8) / w);
    V(qv[22], vss) <+ vdd_ * sig((V(s) + code0 - 10.0 - inl9) / w);
    V(qv[21], vss) <+ vdd_ * sig((V(s) + code0 - 11.0 - inl10) / w);
    V(qv[20], vss) <+ vdd_ * sig((V(s) + code0 - 12.0 - inl11) / w);
    V(qv[19], vss) <+ vdd_ * sig((V(s) + code0 - 13.0 - inl12) / w);
    V(qv[18], vss) <+ vdd_ * sig((V(s) + code0 - 14.0 - inl13) / w);
    V(qv[17], vss) <+ vdd_ * sig((V(s) + code0 - 15.0 - inl14) / w);
    V(qv[16], vss) <+ vdd_ * sig((V(s) + code0 - 16.0 - inl15) / w);
    V(qv[15], vss) <+ vdd_ * sig((V(s) + code0 - 17.0 - inl16) / w);
    V(qv[14], vss) <+ vdd_ * sig((V(s) + code0 - 18.0 - inl17) / w);
    V(qv[13], vss) <+ vdd_ * sig((V(s) + code0 - 19.0 - inl18) / w);
    V(qv[12], vss) <+ vdd_ * sig((V(s) + code0 - 20.0 - inl19) / w);
    V(qv[11], vss) <+ vdd_ * sig((V(s) + code0 - 21.0 - inl20) / w);
    V(qv[10], vss) <+ vdd_ * sig((V(s) + code0 - 22.0 - inl21) / w);
    V(qv[9], vss) <+ vdd_ * sig((V(s) + code0 - 23.0 - inl22) / w);
    V(qv[8], vss) <+ vdd_ * sig((V(s) + code0 - 24.0 - inl23) / w);
    V(qv[7], vss) <+ vdd_ * sig((V(s) + code0 - 25.0 - inl24) / w);
    V(qv[6], vss) <+ vdd_ * sig((V(s) + code0 - 26.0 - inl25) / w);
    V(qv[5], vss) <+ vdd_ * sig((V(s) + code0 - 27.0 - inl26) / w);
    V(qv[4], vss) <+ vdd_ * sig((V(s) + code0 - 28.0 - inl27) / w);
    V(qv[3], vss) <+ vdd_ * sig((V(s) + code0 - 29.0 - inl28) / w);
    V(qv[2], vss) <+ vdd_ * sig((V(s) + code0 - 30.0 - inl29) / w);
    V(qv[1], vss) <+ vdd_ * sig((V(s) + code0 - 31.0 - inl30) / w);
    V(qv[0], vss) <+ vdd_ * sig((V(s) + code0 - 32.0 - inl31) / w);
  end
endmodule
