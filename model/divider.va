// ============================================================================
// divider.va  behavioural divider, counting the DCO's phase
// ============================================================================
// The count c follows the DCO's phase at the same rate and by the same integration rule, so it stays
// in step with phi exactly:
//   dc/dt = e * fmon                       e = clock gate, a latch open while frac(phi) is in 0.52..0.92,
//                                          regenerating to 0 or 1 while closed
//   c -> frac(phi) - extra while rst       extra = 1: rst is retimed on one clk flop, so the first out
//                                          rise is the (N+1)-th clk rise
//   dc/dt = fmon from rst's fall to c = 0.4, gated or not: the retiming flop runs on the ungated clk
//   out  rises where c - tdel*f crosses k*N (k >= 1), falls floor(N/2) counts later
//   state = floor(c) mod N, 0 while c < 0, each bit blended across the count's edge
//   ts   = N sin(2 pi u/N) / (2 pi f), u = count since out's rise less tdel*f, the time since it
// tdel is the leaf's clk->out delay at the corner. A restarted count is pulled back into step with
// phi (ta). Every output is smooth because an adc_bridge that sees a jump halves the step down to the
// minimum. Reading ddt(V(phi)) here instead of fmon would be an algebraic derivative, which rings
// under trap.
`include "constants.vams"
`include "disciplines.vams"

module wardco_divider(vdd, vss, phi, fmon, rst, en, n3, n2, n1, n0, out, state3, state2, state1, state0, ts);
  inout vdd, vss, phi, fmon, rst, en, n3, n2, n1, n0, out, state3, state2, state1, state0, ts;
  electrical vdd, vss, phi, fmon, rst, en, n3, n2, n1, n0, out, state3, state2, state1, state0, ts;
  electrical c;                               // the count, in DCO cycles
  electrical eg;                              // the clock gate (latch)

  parameter real tr = 100e-12 from (0:inf);   // reset relaxation time
  parameter real tg = 50e-12 from (0:inf);    // clock-gate latch time constant
  parameter real ta = 200e-12 from (0:inf);   // time constant that brings a restarted count into step
  parameter real extra = 1 from [0:2];        // clk rises taken by rst's retiming flop
  parameter real tdel = 300e-12 from [0:1e-9];  // clk->out delay of the leaf (s)
  parameter real vs = 0.01 from (0:inf);      // width of the logic threshold on control inputs (V)
  parameter real a = 40.0 from (0:inf);       // out's edge sharpness (per count)

  real vh, r, ein, e, dp, nn, cd, u, h, fr, win, x, lam;
  integer k0, k1;

  analog function real sig;
    input z;
    real z;
    begin
      sig = 0.5 * (1.0 + tanh(0.5 * z));
    end
  endfunction

  analog begin
    vh = 0.5 * V(vdd, vss);
    r = sig((V(rst, vss) - vh) / vs);
    nn = floor(8.0 * sig((V(n3, vss) - vh) / vs) + 4.0 * sig((V(n2, vss) - vh) / vs)
             + 2.0 * sig((V(n1, vss) - vh) / vs) + sig((V(n0, vss) - vh) / vs) + 0.5);
    if (nn < 2.0)
      nn = 2.0;
    fr = V(phi) - floor(V(phi)) - extra;

    // clock gate: transparent in the low phase of the DCO's clock (or in reset), else holding
    win = sig(100.0 * (fr + extra - 0.52)) * sig(100.0 * (0.92 - fr - extra));
    win = win + r - win * r;
    // A closed latch regenerates to 0 or 1, as the transistor gate does: an en edge late in the low
    // phase would otherwise leave the gate half open for a whole clk period, and the count would stop
    // between a wrap of state and out's rise (one div rise lost to the search).
    ein = sig((V(en, vss) - vh) / vs);
    if (analysis("static"))
      I(eg) <+ V(eg) - ein;
    else
      I(eg) <+ tg * ddt(V(eg)) - win * (ein - V(eg)) - (1.0 - win) * (sig(16.0 * (V(eg) - 0.5)) - V(eg));
    e = sig(30.0 * (V(eg) - 0.5)) * (1.0 - r);
    dp = (V(phi) - V(c)) - floor(V(phi) - V(c) + 0.5);     // phi - c, less its whole cycles

    if (analysis("static"))
      I(c) <+ V(c) - fr;
    else
      I(c) <+ 1e-9 * ddt(V(c)) - (e + (1.0 - e) * (1.0 - r) * sig(a * (0.4 - V(c)))) * V(fmon, vss)
               - 1e-9 * e * dp / ta + 1e-9 * r * (V(c) - fr) / tr;

    // u: count within the period less the delay, wrapped half a count before each rise (out low)
    cd = V(c) - tdel * 1e9 * V(fmon, vss);
    u = cd - nn * floor((cd + 0.5) / nn);
    h = floor(nn / 2.0);
    V(out, vss) <+ 2.0 * vh * (sig(a * u) - sig(a * (u - h))) * sig(a * (cd - nn + 0.5)) * (1.0 - r);
    // (fmon is 0 in the first Newton guess)
    V(ts, vss) <+ nn * sin(2.0 * `M_PI * u / nn) / (2.0 * `M_PI * max(V(fmon, vss), 0.01));

    // state: count k0 = floor(c - 0.5) mod N until the edge at c = n + 1, then k1 = k0 + 1 mod N,
    // blended by lam (about 0 and 1 where the floor turns over, at c = n + 0.5)
    x = floor(V(c) - 0.5);
    lam = sig(a * (V(c) - x - 1.0));
    // the count is held at 0 until the retiming flop has taken its clk rise (c < 0)
    k0 = (x < 0.0) ? 0 : x - nn * floor(x / nn);
    k1 = (x + 1.0 < 0.0) ? 0 : (x + 1.0) - nn * floor((x + 1.0) / nn);
    V(state3, vss) <+ 2.0 * vh * (((k0 >> 3) & 1) + (((k1 >> 3) & 1) - ((k0 >> 3) & 1)) * lam);
    V(state2, vss) <+ 2.0 * vh * (((k0 >> 2) & 1) + (((k1 >> 2) & 1) - ((k0 >> 2) & 1)) * lam);
    V(state1, vss) <+ 2.0 * vh * (((k0 >> 1) & 1) + (((k1 >> 1) & 1) - ((k0 >> 1) & 1)) * lam);
    V(state0, vss) <+ 2.0 * vh * ((k0 & 1) + ((k1 & 1) - (k0 & 1)) * lam);
  end
endmodule
