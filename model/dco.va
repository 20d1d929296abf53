// ============================================================================
// dco.va  behavioural DCO, a phase integrator
// ============================================================================
// Per band b, the parabola through the leaf's frequencies at fine 0, 128 and 255 (byp = 0):
//   fp   = flo*(x-128)(x-255)/32640 - fmid*x(x-255)/16256 + fhi*x(x-128)/32385,   x = fine + dith
//   fs   : ts*dfs/dt = fp*(1 + y) - fs                        DAC settling
//   y    : tf*dy/dt  = -(y - eps*bp)*(1 + (tf/tb - 1)*bp)     gate line, bp = byp
//   kr   = kick*kd*25 ns/2 * |dd - ds|/ts,   ts*dds/dt = dd - ds,   dd = dith bit
//   dphi/dt = fs*g + fs*(1 - g)*tanh(dl/0.02) + kr*g,   g = en * run_d,   run_d = run through a lag td
//   out  = vdd/2 * (1 + tanh(a*sin(2*pi*phi))),   fmon = dphi/dt in GHz
// dl is the phase still to go to the stopped phase phis_b (out low), so edges come at
// td*ln2 + (1 - phis_b + k)/f after run. scripts/model.py sets td and phis_b so that the 12th edge
// on falls where the leaf's does. dith adds the local fine step kd.
// y is the frequency's offset from the byp = 0 point: eps while bypassed (MNF's gate leakage then
// skips R1), reached with tb, and back to 0 with R1*C1 (tf) once byp falls. Each dith edge adds
// kick/2 of the phase of one dith step held 25 ns, so an isolated pair gains kick times its static
// phase, as the dith bench defines it.
// OpenVAF is continuous-time only (cross, timer, transition and absdelay compile and are wrong), so
// every state is a charge. One td serves every band because a charge whose coefficient follows the
// band slowed the simulator tenfold.
`include "constants.vams"
`include "disciplines.vams"

module wardco_dco(vdd, vss, en, run, byp, band3, band2, band1, band0,
                  fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0, dith, out, phi, fmon);
  inout vdd, vss, en, run, byp, band3, band2, band1, band0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  inout dith, out, phi, fmon;
  electrical vdd, vss, en, run, byp, band3, band2, band1, band0, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical dith, out, phi, fmon;
  electrical rund;                            // run through the start-latency lag
  electrical fs, gl, ds;                      // settled frequency (GHz), gate-line offset, dith lag

  // frequency (Hz) of band b at fine = 0, 128, 255: measured on the leaf at the corner
  parameter real flo0 = 3e+08, fmid0 = 3.1e+08, fhi0 = 3.2e+08;
  parameter real flo1 = 3.2e+08, fmid1 = 3.3e+08, fhi1 = 3.4e+08;
  parameter real flo2 = 3.4e+08, fmid2 = 3.5e+08, fhi2 = 3.6e+08;
  parameter real flo3 = 3.6e+08, fmid3 = 3.7e+08, fhi3 = 3.8e+08;
  parameter real flo4 = 3.8e+08, fmid4 = 3.9e+08, fhi4 = 4e+08;
  parameter real flo5 = 4e+08, fmid5 = 4.1e+08, fhi5 = 4.2e+08;
  parameter real flo6 = 4.2e+08, fmid6 = 4.3e+08, fhi6 = 4.4e+08;
  parameter real flo7 = 4.4e+08, fmid7 = 4.5e+08, fhi7 = 4.6e+08;
  parameter real flo8 = 4.6e+08, fmid8 = 4.7e+08, fhi8 = 4.8e+08;
  parameter real flo9 = 4.8e+08, fmid9 = 4.9e+08, fhi9 = 5e+08;
  parameter real flo10 = 5e+08, fmid10 = 5.1e+08, fhi10 = 5.2e+08;
  parameter real flo11 = 5.2e+08, fmid11 = 5.3e+08, fhi11 = 5.4e+08;
  parameter real flo12 = 5.4e+08, fmid12 = 5.5e+08, fhi12 = 5.6e+08;
  parameter real flo13 = 5.6e+08, fmid13 = 5.7e+08, fhi13 = 5.8e+08;
  parameter real flo14 = 5.8e+08, fmid14 = 5.9e+08, fhi14 = 6e+08;
  parameter real flo15 = 6e+08, fmid15 = 6.1e+08, fhi15 = 6.2e+08;
  parameter real td = 0.43e-9 from [20e-12:inf);  // run lag (s): start latency td*ln2 + (1 - phis_b)/f
  // stopped phase of band b (cycles mod 1; out is low there), from the leaf's latency at the corner
  parameter real phis0 = 0.85 from [0.55:0.95];
  parameter real phis1 = 0.85 from [0.55:0.95];
  parameter real phis2 = 0.85 from [0.55:0.95];
  parameter real phis3 = 0.85 from [0.55:0.95];
  parameter real phis4 = 0.85 from [0.55:0.95];
  parameter real phis5 = 0.85 from [0.55:0.95];
  parameter real phis6 = 0.85 from [0.55:0.95];
  parameter real phis7 = 0.85 from [0.55:0.95];
  parameter real phis8 = 0.85 from [0.55:0.95];
  parameter real phis9 = 0.85 from [0.55:0.95];
  parameter real phis10 = 0.85 from [0.55:0.95];
  parameter real phis11 = 0.85 from [0.55:0.95];
  parameter real phis12 = 0.85 from [0.55:0.95];
  parameter real phis13 = 0.85 from [0.55:0.95];
  parameter real phis14 = 0.85 from [0.55:0.95];
  parameter real phis15 = 0.85 from [0.55:0.95];
  // gate line, DAC settling and kick, measured on the leaf at the corner
  parameter real eps = 0.0;                      // bypassed point against byp = 0 (relative)
  parameter real tb = 25e-9 from (0:inf);        // bypassed time constant (s)
  parameter real tf = 80e-6 from (0:inf);        // filtered time constant R1*C1 (s)
  parameter real ts = 1e-9 from (0:inf);         // code step's settling time constant (s)
  parameter real kick = 0.0;                     // phase of an isolated dith pair less its static phase
  parameter real vs = 0.01 from (0:inf);         // width of the logic threshold on control inputs (V)
  parameter real a = 6.0 from (0:inf);           // sharpness of out's edges

  real vh, bnd, x, fl, fm, fh, ps, f, kd, bp, dd, g, h, dl, rate;
  integer bi;

  analog function real sig;                   // smooth step, 0 below 0, 1 above
    input z;
    real z;
    begin
      sig = 0.5 * (1.0 + tanh(0.5 * z));
    end
  endfunction

  analog begin
    vh = 0.5 * V(vdd, vss);
    bnd = 8.0 * sig((V(band3, vss) - vh) / vs) + 4.0 * sig((V(band2, vss) - vh) / vs)
        + 2.0 * sig((V(band1, vss) - vh) / vs) + sig((V(band0, vss) - vh) / vs);
    x = 128.0 * sig((V(fine7, vss) - vh) / vs) + 64.0 * sig((V(fine6, vss) - vh) / vs)
      + 32.0 * sig((V(fine5, vss) - vh) / vs) + 16.0 * sig((V(fine4, vss) - vh) / vs)
      + 8.0 * sig((V(fine3, vss) - vh) / vs) + 4.0 * sig((V(fine2, vss) - vh) / vs)
      + 2.0 * sig((V(fine1, vss) - vh) / vs) + sig((V(fine0, vss) - vh) / vs)
      + sig((V(dith, vss) - vh) / vs);
    bi = floor(bnd + 0.5);
    case (bi)
      0: begin fl = flo0; fm = fmid0; fh = fhi0; ps = phis0; end
      1: begin fl = flo1; fm = fmid1; fh = fhi1; ps = phis1; end
      2: begin fl = flo2; fm = fmid2; fh = fhi2; ps = phis2; end
      3: begin fl = flo3; fm = fmid3; fh = fhi3; ps = phis3; end
      4: begin fl = flo4; fm = fmid4; fh = fhi4; ps = phis4; end
      5: begin fl = flo5; fm = fmid5; fh = fhi5; ps = phis5; end
      6: begin fl = flo6; fm = fmid6; fh = fhi6; ps = phis6; end
      7: begin fl = flo7; fm = fmid7; fh = fhi7; ps = phis7; end
      8: begin fl = flo8; fm = fmid8; fh = fhi8; ps = phis8; end
      9: begin fl = flo9; fm = fmid9; fh = fhi9; ps = phis9; end
      10: begin fl = flo10; fm = fmid10; fh = fhi10; ps = phis10; end
      11: begin fl = flo11; fm = fmid11; fh = fhi11; ps = phis11; end
      12: begin fl = flo12; fm = fmid12; fh = fhi12; ps = phis12; end
      13: begin fl = flo13; fm = fmid13; fh = fhi13; ps = phis13; end
      14: begin fl = flo14; fm = fmid14; fh = fhi14; ps = phis14; end
      15: begin fl = flo15; fm = fmid15; fh = fhi15; ps = phis15; end
      default: begin fl = flo0; fm = fmid0; fh = fhi0; ps = phis0; end
    endcase
    f = fl * (x - 128.0) * (x - 255.0) / 32640.0 - fm * x * (x - 255.0) / 16256.0
      + fh * x * (x - 128.0) / 32385.0;
    kd = fl * (2.0 * x - 383.0) / 32640.0 - fm * (2.0 * x - 255.0) / 16256.0 + fh * (2.0 * x - 128.0) / 32385.0;

    // gate line: a constant charge and a conductance that byp scales (a charge coefficient that
    // follows a node slows the simulator)
    bp = sig((V(byp, vss) - vh) / vs);
    I(gl) <+ tf * ddt(V(gl)) + (V(gl) - eps * bp) * (1.0 + (tf / tb - 1.0) * bp);

    // DAC settling of the frequency, and of the dith bit for the kick
    I(fs) <+ ts * ddt(V(fs)) + V(fs) - 1e-9 * f * (1.0 + V(gl));
    dd = sig((V(dith, vss) - vh) / vs);
    I(ds) <+ ts * ddt(V(ds)) + V(ds) - dd;

    // start latency: rund follows run with time constant td
    I(rund) <+ V(rund, vss) - V(run, vss) + td * ddt(V(rund, vss));
    g = sig((V(en, vss) - vh) / vs) * sig((V(rund, vss) - vh) / vs);

    // pull to the stopped phase: dl is the phase still to go to the next phis, wrapped at -0.25 so that
    // it is continuous through the stop; H = tanh(dl/0.02) runs the ring at full rate until 0.05 cycle
    // before the stop, then settles it there (time constant 0.02/f), and pulls back a numerical overshoot
    dl = (ps - V(phi)) - floor(ps - V(phi) + 0.25);
    h = tanh(dl / 0.02);

    // phase integrator (phi in cycles); an .op puts it at the stop (the loop deck starts with uic: phi
    // = 0 goes to the stop within a ns)
    rate = 1e9 * V(fs) * (g + (1.0 - g) * h)
         + g * 0.5 * kick * kd * 25e-9 * (sqrt((dd - V(ds)) * (dd - V(ds)) + 1e-6) - 1e-3) / ts;
    if (analysis("static"))
      I(phi) <+ V(phi) - ps;
    else
      I(phi) <+ 1e-9 * ddt(V(phi)) - 1e-9 * rate;

    V(out, vss) <+ vh * (1.0 + tanh(a * sin(2.0 * `M_PI * V(phi))));
    V(fmon, vss) <+ 1e-9 * rate;
  end
endmodule
