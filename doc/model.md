# Behavioural loop (`make model CORNER=C`)

`scripts/model.py --corner C` measures the leaves it needs at the corner in transistors, runs the
behavioural loop (Verilog-A DCO, divider and TDC; the logic of `rtl/` through d_cosim/Verilator) and
prints `lock_us` (each run), `relock_us` (each standby exit), `bw_mhz` and `peaking_db` (each N = 8..15).
Details go to stderr; any failed simulation or missing figure exits non-zero. Under `signoff run` every
run folder lies in `$SIGNOFF_DIR` and the decks include `$SIGNOFF_HEADER` / `$SIGNOFF_NETLIST`.

| Step | Deck | What it gives the model |
|---|---|---|
| 1 | `benches/model_dco.sp` (+ `scripts/post_model_dco.py`): DCO leaf, one run a band, fine 255 → 128 → 0 | steady f at fine 0, 128, 255 of every band; effective start latency |
| 2 | `benches/tdc.sp` (the TDC leaf's own bench) | `tau_ps`, `code_at_zero_delay` |
| 3 | `scripts/cosim_build.sh`, `openvaf model/*.va` | the logic `.so`, the three OSDI models (built once in the run folder) |
| 4 | `benches/model_loop.sp`, N = 8 and 15, rst_n released at 0.25 and 0.75 of a ref period after 100 ns; the first run of each N has 4 standby exits (after 30 + 3k locked cycles, 0.3 µs + k/4 ref period of standby) | lock and relock times, locked codes |
| 5 | `model/loop.py` | bw and peaking for every N |

## Models and their equations

- `model/dco.va` (phase integrator, phi in cycles): per band b the parabola through the measured
  f(b, 0), f(b, 128), f(b, 255); `dphi/dt = f g + f (1 - g) tanh(dl/0.02)`, g = en·run_d, run_d = run
  through a lag td, dl the phase still to go to the stopped phase phis_b (out low; F4). Edges come at
  `td ln2 + (1 - phis_b + k)/f` after run. out = vdd/2 (1 + tanh(6 sin 2πphi)); fmon = dphi/dt (GHz).
- `model/divider.va`: count `dc/dt = e·fmon` (the same rate, the same integration rule as phi, so c
  stays in step with phi exactly); c → frac(phi) while rst; e a latch that follows en only while the
  clock is low (frac phi in 0.52..0.92); out rises at c = kN (k ≥ 1), falls floor(N/2) counts later;
  state = floor(c) mod N, every bit blended across the count's edge; ts = N sin(2πu/N)/(2πf), the time
  since out's rise near it.
- `model/tdc.va` (the leaf's ports plus ts): ramp r = (t − t_ref)/tau from ref's rise (linear across
  the PULSE edge, so exact), `z = A (r − ts/tau) − (1 − A) 100`, which is flat and equal to
  (t_div − t_ref)/tau once the ramp runs; a master tracks z for 500 ps after div's rise, a slave copies
  it later in div's high phase; q[i] = [s + code0 > i + 1]. Checked on a sweep of 127 delays
  (−0.9..+0.9 ns, 62 ps steps, code0 0 and 15.5): every code equals floor(Δ/tau + code0) clamped to
  0..32, except within 1 ps of a threshold (unit decks in build/, not committed).
- Logic: `rtl/` as it stands when the run builds it (wardco_cosim, din[53:0], dout[38:0]).
- Not modelled: noise of any kind; the DCO's first ~8 periods (they run up to 3 % off the steady
  period: the start latency is taken as the effective latency of the 12th edge, L = t12 − t_run − 11 T);
  TDC DNL; the DCC (a behavioural duty detector, `duty = 51.5 % + 0.4 % (fall − rise)`, lets the trim
  converge); temperature drift of held codes (F5).

## Loop equations (`model/loop.py`)

`L(z) = g (1 + ρ/(1 − z⁻¹)) z⁻² / (1 − z⁻¹)`, ρ = 1/16, `H = L/(1 + L)`; bandwidth = first |H| = −3 dB,
peaking = max |H|. Check: g = 0.12, 0.16, 0.21 give 1.40, 1.90, 2.69 MHz and 2.60, 2.20, 1.89 dB
(`python3 model/loop.py`). This L(z) is stable up to g = 0.937; the 0.56 of design-review F1 is the
limit with z⁻³ (d = 3), which would also make g = 0.16 give 2.38 MHz / 2.84 dB, not 1.9 / 2.2.

`g = Kp G`, `G = K_fine T_ref / (f_out tau)`. For each N: band and fine code the search picks (largest band
whose fine 32 is below N·40 MHz, moved one band off a rail), K_fine = df/dfine of the DCO model there,
tau from the TDC bench. Kp is what CAL (rtl/wardco_cal.sv) sets: `g_tgt/G` in Q2.8 (g_tgt = 41/256);
CAL reads A = p0 − 2p1 + 2p2 − p3 ≈ 4GP from four floored TDC codes, so A ± 3 codes is carried as a
range of g (P from CAL's own step-1 sizing). Printed per N: the bw at the end of that range nearer a
limit, the largest peaking. Kp is not read from the logic (no port shows it): assumed, not measured.

## d_cosim mechanics (also for the transistor loop)

- Build: `bash scripts/cosim_build.sh OUT` (the logic helper's) runs `ngspice vlnggen` in OUT. ngspice-45's
  `verilator_shim.cpp` moves bits with `1 << i` on an int: in a port wider than 32 bits bit 31 sign-
  extends and bits ≥ 32 land on bit − 32 (checked here with a 54/39-bit echo module). cosim_build.sh
  compiles a copy with `1ULL` (through `sourcepath`); checked: all 54 in / 39 out bits then map right.
  Without it: ports of ≤ 32 bits each; Verilator lists ports by width class (8, 16, 32, 64 bits), then
  in declaration order, which sets the node order.
- Instance: `alogic [din53 .. din0] [dout38 .. dout0] wardco_logic` (MSB first, checked) with
  `.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p`. A path without `/` is looked up
  as a system library, so keep `./`. `delay` (default 1 ns, least 1 ps) is the time from the input event
  to the outputs it causes; Verilator without `--timing` evaluates only when an input changes.
- Bridges: `adc_bridge in_low=in_high=vdd/2 rise_delay=fall_delay=1p`; the event is placed at the first
  accepted time point past the crossing (up to a step late). `dac_bridge out_low=0 out_high=vdd
  t_rise=t_fall=20p`. Only the outputs the deck uses need a dac_bridge.
- Every model output that feeds an adc_bridge is smooth (the divider's state bits are blended across
  the count's edge, the duty detector is a tanh): a precaution, not measured alone.
- Stimulus after an event (standby after lock): `.control` with `stop when v(lock) > 0.6`, `tran ...`,
  then `alter vstb dc = ...` and `resume` continue the same run (checked: no restart).
- `.save` only the monitors and `write` a binary raw (a 20 µs run at 600 MHz has ~700k points).
- OSDI/OpenVAF traps met: an algebraic `ddt(V(node))` inside an expression rings under trap (the
  divider once read ddt(V(phi)): 4..10 ps steps and 30 iterations a point with the DCO stopped); a
  charge whose coefficient is selected by a `case` on node voltages (a per-band lag) took a unit deck
  from 3.7 to 50 s (20 iterations a point); the first Newton guess is all zeros (guard divisions by V(vdd),
  fmon); `analysis("static")` does not act in the transient's operating point here, so the loop deck
  runs `uic`.
- Cost measured: about 140 µs of CPU a time point (3 OSDI models, 55 bridges, the logic), 50 points a
  DCO cycle: 1.6 CPU-min for N = 15 with 4 exits (663,000 points).

## Results, tt, with the logic's saturation slew and restart kick (latest)

Run: `python3 scripts/model.py --corner tt` at about 22:05 UTC (8.8 CPU-min), rtl/ as committed in
"Logic: saturation slew and restart kick" (doc/logic.md, run 4 of its table):

| N | lock_us (two start phases) | relock_us (exit phases 0, 0.25, 0.5, 0.75) |
|---|---|---|
| 8 | 6.42, 6.41 | 1.65, 1.64, 1.64, 1.63 |
| 15 | 5.57, 5.56 | 1.38, 1.37, 1.39, 1.38 |

bw and peaking as below (unchanged). The other corners run in `signoff run` (model bench).

## Earlier results, tt (run of 2026-12-21 20:50 UTC, rtl/ and leaves as they stood then)

Run: `python3 scripts/model.py --corner tt --plot build/model/plots` (9.1 CPU-min: model_dco 2.0,
tdc 3.0, build 0.3, loops 3.7). Leaves then: DCO 239.3..965.7 MHz, effective start latency 332..408 ps;
TDC tau 17.66 ps, code at zero delay 16.12 (code0 = 16.62).

| N | lock_us (start 0.25, 0.75) | relock_us (exit phases 0, 0.25, 0.5, 0.75) | locked band, fine |
|---|---|---|---|
| 8 | 8.42, 8.41 | 2.75, 3.62, 3.61, 3.61 | 1, 35.8 |
| 15 | 6.59, 6.58 | 2.28, 2.27, 2.26, 2.26 | 6, 43.6 |

Both rows fail at this point (lock ≤ 8 µs at N = 8, relock ≤ 2 µs). Cause seen in the traces: after every
aligned restart (end of SEARCH, RECOUNT, standby exit) the first div edge comes about 1/f − L before
ref's rise (L the DCO's effective start latency, 0.33..0.41 ns; 1.3 ns early at N = 15, 2.7 ns at
N = 8), so the TDC reads 0 for 10..30 cycles; after a standby exit that takes TRACK → RECOUNT →
RESTART → ACQUIRE. F4's placement of the first edge within ±8 codes of 16 is not there: the leaves
and the logic disagree on it. The divider leaf (doc/divider.md) rises first at the N-th clk rise after
rst, the logic (doc/logic.md) assumes N DCO periods after the ring's first edge (the (N+1)-th rise),
and the TDC leaf reads 16 at about zero delay (code0 16.1 at tt) where the logic assumes 16 τ.

What-if flags (not the leaves; never for sign-off): `--whatif-div-extra 1` makes the divider's first rise
one clk rise later, `--whatif-code0 X` sets the TDC's code at zero delay. Runs with those settings (a
one-off script calling model.py's functions on the same tt measurements; start phase 0.25; one exit
unless four are listed):

| divider first rise | TDC code at 0 delay | N = 8 lock / relock (µs) | N = 15 lock / relock (µs) |
|---|---|---|---|
| N-th (leaf) | 0 | 8.77 / 3.83 | 6.52 / 2.40 |
| (N+1)-th | 16.1 (leaf) | 7.44 / 2.30 | 6.14 / 2.05 |
| (N+1)-th | 0 | 9.72 / 2.46, 2.47, 2.46, 2.46 | 5.92 / 1.20, 1.19, 1.21, 1.21 |

With (N+1) and code 0, the first code after a restart is about 30 at N = 8 (e = +14): the DCO's start
latency (0.33..0.41 ns) plus the bridge path (~0.05 ns) exceeds 16 τ (0.28 ns), most at the low bands.

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| K_fine (kHz) | 371 | 362 | 353 | 331 | 320 | 306 | 296 | 282 |
| G (code/LSB) | 1.64 | 1.42 | 1.25 | 1.06 | 0.95 | 0.83 | 0.75 | 0.67 |
| g (CAL range) | 0.147..0.173 | 0.144..0.178 | 0.146..0.176 | 0.141..0.183 | 0.148..0.177 | 0.143..0.182 | 0.149..0.175 | 0.143..0.179 |
| bw MHz at g_nom (range) | 1.91 (1.73..2.09) | 1.92 (1.70..2.16) | 1.92 (1.72..2.13) | 1.93 (1.66..2.24) | 1.89 (1.74..2.15) | 1.89 (1.68..2.23) | 1.91 (1.76..2.12) | 1.92 (1.68..2.18) |
| peaking dB max | 2.31 | 2.33 | 2.32 | 2.36 | 2.30 | 2.35 | 2.29 | 2.35 |

`doc/model_lock_n15.png`: that run at N = 15 (frequency error, codes, TDC code, lock, standby).
Other corners: not run.
