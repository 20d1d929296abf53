# tdc: 32-stage inverter line, 32 pulse-clocked samplers

`xschem/tdc.sch`, ports `vdd vss start stop q31 .. q0` (architecture.md, Blocks and ports; interfaces.md,
Leaves). 270 devices: line 64, samplers 32 x 6, sampling-pulse generator 14.

## What it does

- start (ref) rising launches an edge down the line; stop (div) rising fires one sampling pulse that
  closes all 32 samplers at once. `q[i] = 1` where the edge had passed stage i (polarity corrected in the
  leaf: q = x on even bits, whose tap falls when passed; q = y on odd bits). The code is the ones-count
  of q.
- Even sampler k reads tap k; odd sampler k reads tap k - 2 (start itself for k = 1). An odd sampler
  pulls its x node down through N devices, an even one up through P devices, and the N path decides
  1.7 to 2.4 stage delays before the P path at every corner measured; fed from two stages back, the odd
  thresholds fall between the even ones. Tap 31 drives no sampler; stage 31 only loads tap 30.
- The samplers hold q from the pulse until start's next fall and beyond (their x node is dynamic; see
  Figures for the hold at tt and ss).
- Offset: the pulse closes about 300 ps after stop's rise (tt; 420 ps at ss), so the code with stop and
  start crossing together is about 15 to 16 (code_at_zero_delay), and the lock point (code 16) puts div's
  edge within about one tau of ref's. Codes run linearly from 0 (stop about 16 tau before start) to 32
  (stop about 16 tau after start) and saturate beyond. code_16tau below is the code with stop 16 tau
  after start, so it reads 31 or 32, not 16.

## Sizes and reasons (also beside each device in the schematic)

- Line: a balanced inverter line (FO1 with the sampler load) measured 27 ps a stage at tt and 40 ps at
  ss, beyond the 30 ps limit. Only start's rising edge is timed, so the stages are skewed: even stages
  (output falls) N 0.7 um / P 0.15 um, odd stages (output rises) P 1.4 um / N 0.15 um. The weak devices
  only return the line to rest after start falls (line_reset_ns).
- Sampler (6 devices): clocked inverter with the clock devices at the rails (P 0.3, N 0.15 um) and the
  data devices next to x (P 0.3, N 0.15 um), then an inverter P 0.3 / N 0.15 um. The inner nodes sit
  precharged during the pulse and kick x when the tap moves, which makes sampling fast and keeps the
  N-path/P-path difference near 2 stage delays at every corner. With the clock devices next to x, all at
  0.15 um, and every sampler on its own tap, the even/odd offset ran from -1.0 LSB (sf) to +1.9 LSB
  (fs): DNL 0.94 LSB at sf (doc/failures.md).
- Pulse: stop -> three inverters (the middle one 0.3 um long) -> NAND(stop, delayed stop) -> smp
  (1.2/2.4 um, drives 32 clock NMOS) -> smpb (1.2/2.4 um, drives 32 clock PMOS). About 200 ps wide at
  tt, so x settles fully at ss.
- Pin loads: start about 1 fF (one stage); stop about 6 fF (first chain inverter and the NAND).

## Figures

Bench `benches/tdc.sp` (figures by `scripts/post_tdc.py`), `python3 scripts/bench.py tdc --corner C`,
schematic netlist, no wire loads. Each corner is one run of the same deck and circuit.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tau_ps (linear fit, code against stop delay) | 17.66 | 25.05 | 12.71 | 18.15 | 17.69 |
| tau_line_ps (mean stage delay, taps 0..30) | 17.44 | 24.74 | 12.56 | 17.51 | 17.45 |
| dnl_max_lsb (all 31 code widths) | 0.04 | 0.15 | 0.05 | 0.40 | 0.25 |
| parity_offset_lsb (odd threshold 15 vs even 14, 16) | -0.02 | 0.13 | -0.02 | 0.37 | -0.24 |
| code_at_zero_delay (fit intercept) | 16.1 | 16.0 | 16.3 | 16.3 | 16.1 |
| code_16tau (stop 16 tau after start) | 32 | 32 | 32 | 32 | 32 |
| code_sat_low (stop 2 ns before start, read 14 ns later) | 0 | 0 | 0 | 0 | 0 |
| code_sat_high (stop 1.2 ns after start) | 32 | 32 | 32 | 32 | 32 |
| code_lock (stop between thresholds 15 and 16) | 16 | 16 | 16 | 16 | 16 |
| code_held_change (at start's fall vs 0.9 ns after start) | 0 | -1 | 0 | 0 | 0 |
| power_uw (one 40 MHz period at the lock point) | 16.9 | 15.1 | 24.7 | 17.0 | 16.8 |
| line_reset_ns (start falls to tap 31 back at rest) | 2.39 | 3.73 | 1.72 | 2.38 | 2.49 |
| CPU-min of the run | 2.62 | 2.98 | 2.44 | 2.93 | 2.52 |

DNL is computed from the taps' crossing times (run A) and the two sampling thresholds found by
bisection to 0.03 tau (flops 15 and 16, runs C): every even flop is taken to sample like flop 16 and
every odd flop like flop 15. It does not include device mismatch (no seeded run was made).

Met: tau 12..30 ps at all five corners (12.7 at ff, 25.1 at ss); saturation at 0 and 32; lock code 16;
power <= 0.1 mW (25 uW at most, ff). Not met: at ss (125 C) one sampler that closed on its threshold
moved the code by one before start's fall (code_held_change -1); see the notes.

## Notes for the lead and the logic

- The logic must decode the ones-count. With stop within about 1.5 LSB of a sampler's threshold the
  sampler closes on an intermediate level (there is no regeneration: at ss q14, q15, q16 read 0.84,
  0.58, 0.33 V of 1.14 V right after the pulse); leakage at 125 C can carry such a level across vdd/2
  before start's fall, so the captured code can differ by one from the code just after stop. Full-swing
  bits hold: code 0 held 14 ns and code 32 at every corner. A weak feedback inverter per sampler would
  regenerate them (+64 devices, over budget); the adc_bridge at the logic's input resolves the level.
- q1 samples start itself: it is 1 for any stop later than about 15 tau before start's rise and 0 while
  start is low. A stop within line_reset_ns after ref's fall sees a line part way back to rest (an
  inverted thermometer, q1 = 0), so a decoder that maps q1 = 0 to code 0 is safe and right.
- Lock at code 16 is stop and start crossing together at the pins (within 0.3 tau at every corner); the
  range is +-16 tau around it. F4's exit placement can take code_at_zero_delay = 16 as the zero.
- Pin loads: start about 1 fF plus one sampler (q1); stop about 6 fF. Even q pins are the samplers'
  dynamic x nodes (about 1 fF): the d_cosim bridges (no load) are fine, a wire load would slow the even
  samplers and hold the level longer. Odd q pins are inverter outputs.
- Cost in the loop: 270 devices (the brief's target was near 260).
