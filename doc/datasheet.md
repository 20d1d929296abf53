# Wardco datasheet

## 1. The design

Wardco is an integer-N all-digital PLL for the fabric clock of a network switch chip on IHP SG13G2
(sg13_lv, 1.2 V ±5 %, -40 to 125 °C). It multiplies a 40 MHz reference by N = 8 to 15 to 320 to 600 MHz
and drives a 1 pF clock spine. The oscillator is a three-stage current-starved ring whose charge and
discharge currents are mirrored from one reference branch set by binary-weighted current sources (the
type-2 element of Maymandi-Nejad and Sachdev, "A Monotonic Digitally Controlled Delay Element",
Sections II and III): 4 band bits, 8 fine bits and one unit source (dith) driven by a first-order
sigma-delta on the fine word's fraction. A 32-stage TDC compares the reference with the divided clock,
and the SystemVerilog controller searches the band and fine code by counting DCO cycles, closes a PI loop
with a gear shift, calibrates its gain, detects lock and holds the codes through standby.

Every figure below names the run that made it. All transistor figures are from schematics with
estimated wire loads (cparasitic); the DCO is drawn, and out does not toggle on its extraction at any
code run. Model figures come from the behavioural loop, whose parameters are measured on the transistor
leaves at the same corner. What is not met or not built is listed in `signoff/pending` and in section 7.

## 2. Ports

The macro's ports are listed below; the leaves' ports and the logic's vectors are in doc/interfaces.md.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| ref_in | in | 40 MHz reference (Schmitt receiver, 344 mV hysteresis at tt) |
| clk_out | out | N × 40 MHz into the 1 pF spine, gated glitch-free until lock |
| rst_n | in | asynchronous reset, active low |
| standby | in | asynchronous; holds band, fine, residue and trim codes, stops the ring |
| reg_we, reg_a[3:0], reg_d[7:0] | in | register port, sampled on the reference's rising edge |
| lock, ready, lol | out | lock; lock and duty trimmed; loss of lock (sticky) |
| st[3:0] | out | sequencer state, for test |

## 3. Registers

The register map (N, gains, window lengths, forced and warm-start codes, DCC override, status) is given
in doc/logic.md, section 4. A write of N outside 8 to 15 is refused and sets the sticky flag n_err.

## 4. Results against the specification

The rows of the specification are judged by `signoff run signoff/wardco.toml`. The table gives the
worst figure over the corners that each row names. The relock_time, loop and logic rows are from runs
by hand on the DCO of c4e3b81 (output buffer re-centred for duty, logic with the exit allowance held
while the TDC stays saturated), named in each row; the others from the clean-clone CI run at 60cddd0
(DCO of 47f770f, the same ring).

| Row | Limit | Result | Form | Run |
|---|---|---|---|---|
| reset_lock | <= 8 µs | 6.80 µs (tt, N = 8, from power-up), closed-loop CAL succeeded (cal_ok 1, Kp 33/256, g 0.155), `make reset CORNER=tt` on be5eb60, recorded in 3ec2f5b, 24 Dec 2026 | transistors | `make reset CORNER=tt` |
| range_low | <= 320 MHz | 156.1 MHz (sf, 27 °C) | schematic | `make bench BLOCK=dco CORNER=c`, 5 corners × -40, 27, 125 °C |
| range_high | >= 600 MHz | 663.8 MHz (ss, -40 °C) | schematic | same |
| band_overlap | >= 20 % | 27.8 % (fs, 125 °C) | schematic | same |
| lock_time | <= 8 µs | 7.01 µs worst (ff, N = 8); 6.16..7.01 µs over 5 corners, N = 8 and 15 at three fractional codes and N = 9..14 (model with the gate line and the closed-loop CAL, runs of `python3 scripts/model.py --corner c` (make model) by hand on 08235d9, 25 Dec 2026, DCO of c4e3b81) | model | `make model CORNER=c`, 5 corners |
| relock_time | <= 2 µs | 1.51 µs worst (ff, N = 8); N = 8 1.28..1.51 µs, N = 15 1.26..1.40 µs at every corner (same runs); missed at N = 8 (2.29..2.55 µs) before the exit allowance held while the TDC stays saturated | model | same |
| bandwidth | 1.4 to 2.8 MHz | 1.65..2.15 MHz over 5 corners, N = 8..15, from the Kp that CAL set in each run (same runs) | model | same |
| peaking | <= 3 dB | 2.37 dB worst (sf, N = 11); 2.08..2.37 dB (same runs) | model | same |
| logic_failures, logic_checks | 0, >= 100 | 0, 2626 (base seed; `bash scripts/logic.sh` on 08235d9, 25 Dec 2026) | RTL | `make logic` |
| loop_locked | 1 | 1 at all five corners: tt whole deck; ss, ff, sf, fs two-run form (`make loop CORNER=c` by hand on the DCO of c4e3b81, recorded in 4473eb1, 24 Dec 2026; doc/loop_bench.md sections 5 and 6) | transistors; two-run form at four corners | `make loop CORNER=c`, 5 corners |
| spur | <= -35 dBc | -51.3 dBc worst (ff, two-run form, from the DCO's edges); -58.0 dBc at tt | transistors | same |
| model_relock | <= 20 % | 1.96 % at tt: 1.364 against 1.338 µs (CI run 8 of 00415db on a clean clone, 24 Dec 2026; held code 73 from the model with the gate line; 3.8 % in a hand run of `make loop CORNER=tt` recorded in 7bbf4e4, and 24.4 % before the gate line); no transistor relock in the two-run form | transistors against the model | same |
| model_code | <= 4 LSB | 0.07 LSB at tt (`make loop CORNER=tt` by hand, recorded in 7bbf4e4, 24 Dec 2026); 0.23 to 3.39 in the two-run form on the held tables before the gate line (not rerun) | transistors against the model | same |
| clean_clock | >= 40 % | 45.1 % at tt, no runt in 983 pulses; not measured in the two-run form | transistors | same |
| power | <= 25 mW (tt) | 6.69 mW at tt (analog part; the logic runs in d_cosim); standby 3.51 mW | transistors | same |
| power_goal (stretch) | <= 2.5 mW | 6.69 mW at tt; not measured at the other corners (two-run form) | transistors | same |
| jitter | <= 15 ps rms | 12.3 ps worst (fs), 9.9 to 12.3 ps over 5 corners at g = 0.12; an estimate from simulated sensitivities and device noise (doc/noise.md) | schematic | `make noise CORNER=c`, 5 corners |
| jitter_stretch (stretch) | <= 13 ps rms | 12.3 ps worst (fs), same run | schematic | same |

The rows fine_monotonic, fine_step, duty and the flow's rows are not built (section 7). The jitter row is
met by the DCO of 47f770f at every corner; the starvers (5.5 to 7.7 ps) and the gate driver (4.9 to
6.9 ps) lead, and the reference side (TDC 1.3 to 2.5 ps, receiver 0.14 to 0.28 ps, divider bound 0.14 ps)
is within its budget. The stretch row lock_time_stretch
(5 µs) is missed: lock from reset takes 6.16 to 7.01 µs in the model (the runs of 08235d9), of which the
search is 2.95 µs.

## 5. Figures by block

The leaves' own benches give the figures below at tt (1.2 V, 27 °C) unless a corner is named. Each run
is `make bench BLOCK=<leaf> CORNER=<c>` (or `python3 scripts/bench.py <leaf> --corner <c> --temp <T>`).

| Block | Figure | Value |
|---|---|---|
| bias | ib_dco, ib_det | 10.00, 5.00 µA; ib_dco 9.39 to 10.64 µA over 5 corners × -40, 27, 125 °C |
| bias | shift into the DCO's diode against an ideal load | <= 0.78 % |
| bias | start-up from a 0 V ramp, power | <= 0.192 µs, 39.3 µW (<= 43.7 µW) |
| dco | range, band 0 fine 0 to band 15 fine 255 (47f770f, `make bench BLOCK=dco CORNER=c`, recorded in 47f770f and 714c604, 23 Dec 2026) | 109.3 (ss, -40 °C) to 1,329 MHz (ff, 125 °C) |
| dco | f(15, 207), f(0, 48) (design targets >= 600, <= 320) | 656.2 MHz at ss, -40 °C; f(0, 48) at most 175.5 MHz at the six points run |
| dco | K_fine at 600 MHz (window 210 to 300) | 326 kHz at tt (noise bench); 168 (ss, -40 °C) to 577 kHz (ff, 125 °C), missed |
| dco | gate-line filter pole, bypass resistance | 1.6 to 2.4 kHz; 0.15 kΩ at ff, -40 °C, 0.96 kΩ at ss, -40 °C |
| dco | drift after byp's fall, 1 to 5 µs (budget about 0.005 %/µs); bypassed point against byp = 0 (0.05 %) | at most 0.0046 %/µs (ff, 125 °C); +0.08 to +0.32 % at tt and ff, missed (`python3 scripts/bench.py dco_powerup --corner C --temp T`, recorded in 714c604, 23 Dec 2026) |
| dco | dith kick of a toggle pair (limit 0.25 of a step) | 0.09 to 0.14 at tt, ss, ff (`make bench BLOCK=dith CORNER=c`, recorded in 714c604, 23 Dec 2026) |
| dco | 64-LSB code step to 90 % (target 5 ns) | 2.6 to 3.1 ns at the six points run |
| dco | power at 600 MHz (architecture share 1.5 mW) | 4.8 to 6.0 mW, missed |
| dco | MSB step over 40 seeds at ff (G9) | mean 0.975 LSB, sigma 0.072 LSB (`python3 scripts/msb_sigma.py --corner ff --seeds 40 --jobs 1`, recorded in 714c604, 23 Dec 2026) |
| tdc | tau, code at zero delay | 18.05 ps, 16.65; tau 13.35 (ff) to 25.49 ps (ss) |
| tdc | lock code under a kit flop and 15 fF on every q, held code | no shift, no change at any corner or crossing |
| tdc | DNL | 0.05 LSB; 0.77 LSB at sf |
| divider | first out rise after rst | clk rise N + 1 at every corner and crossing |
| divider | clk to out, top frequency, power at 600 MHz | 364 ps, 1.9 GHz (1.35 GHz at ss), 88 µW |
| logic | RTL bench on the leaves' plants, lock N = 8 / 15 | tt 6.54 / 6.56 µs, ss 7.04 / 6.84, ff 6.89 / 6.21 µs (`bash scripts/logic.sh`, base seed, on 08235d9, 25 Dec 2026; doc/logic.md section 13) |
| logic | size | 10.1k generic cells (yosys read_slang, doc/logic.md section 11, counted on 08235d9, 25 Dec 2026) |

The DCO's tuning curves at tt are in doc/dco_tuning.png (`make bench BLOCK=dco CORNER=tt`, on the bias
leaf before its temperature compensation), and the model's lock transient at tt, N = 15 in
doc/model_lock_n15.png (section 4 of doc/model.md).

Figures marked * were measured on the bias leaf's revision before its temperature compensation, which
gave 10.07 µA at tt against 10.00 now; they were not rerun on the final leaf.

## 6. CPU-minutes of each bench

Each run uses one ngspice thread. The table gives the CPU-minutes measured in the runs named in
sections 4 and 5 (wall time of one thread on a loaded machine). The dco bench runs its first section as four
ngspice runs side by side, each one thread at a lower priority, so they spread over the cores that
other runs leave idle.

| Bench | CPU-min a run | Runs in `signoff run` |
|---|---|---|
| reset | about 40 (2,455 s of wall time with the logic's build; 118,025 time points, about 760 PSP devices, to lock at 6.65 µs of simulated time; `make reset CORNER=tt` by hand beside six other runs, recorded in 60cddd0, 23 Dec 2026); 59.5 in the CI run of 60cddd0, beside seven others | 1 (tt) |
| loop (transistor deck, whole form) | 61.2 alone for `make loop CORNER=tt` by hand (recorded in 4473eb1, 24 Dec 2026; 173,802 time points, 20 ps step, about 900 PSP devices, DC start, relock without RECOUNT; four short decks beside it for 19 minutes); 90.2 in the CI run of 60cddd0 (206,765 points, relock through RECOUNT, beside seven other runs); 57.1 to 68.3 on the earlier DCO | 1 (tt) |
| loop short deck, two-run form (benches/loop_lock10.sp, 24 TRACK cycles from the DC point) | 18.5 to 18.7 (56,019 to 56,042 time points; `make loop CORNER=c` by hand beside four to eight other runs, recorded in 4473eb1, 24 Dec 2026); 15.9 to 18.0 in the runs recorded in 60cddd0, 23 Dec 2026; 26.0 to 27.8 in the CI run of 60cddd0 | 4 (ss, ff, sf, fs) |
| loop (behavioural twin) | 0.17 to 0.24 (`make loop CORNER=c`, recorded in 60cddd0, 23 Dec 2026) | 5 |
| loop N-write deck (by hand) | 28.3 to 38.6 (80,480 to 105,422 time points, 40 ps step) | 0 |
| model at N = 15 for the held tables (scripts/held_table.py) | 18.0 to 22.2 with the leaves measured (`make model CORNER=c` on the DCO of c4e3b81 beside eight other runs, recorded in a902cc0, 23 Dec 2026); 12.2 to 14.6 before | 0 |
| model at N = 8 on measured leaves (--leaves-from, by hand) | 1.9 to 2.1 (`python3 scripts/model.py --corner C --n 8 --leaves-from DIR`, recorded in a902cc0, 23 Dec 2026) | 0 |
| model with the gate line, by hand (--leaves-from) | model_dco bench 6.3 to 7.3, dith bench 13.0 (tt), loop runs 7.5 to 8.2 a corner (`python3 scripts/model.py --corner C --leaves-from DIR` and its leaf benches, recorded in 2bc7e3b, 24 Dec 2026) | 0 |
| standby step (scripts/standby_step.py, by hand) | about 3 a shifted point | 0 |
| model | 33.6 to 37.9 (model_dco 5.1 to 6.3, tdc 3.3 to 7.3, divider 5.8 to 6.6, dith 10.6 to 12.4, the 12 loop runs 6.6 to 7.2; `python3 scripts/model.py --corner c` by hand on 08235d9, five corners side by side on 8 cores, 25 Dec 2026) | 5 |
| dco | 3.56 in 1.37 minutes of wall time at tt, 27 °C: section 1 of the deck in four parts side by side, then the 600-MHz runs and the filter's ac (`python3 scripts/bench.py dco --corner tt` by hand on 579b16b, 25 Dec 2026; figures and dco_codes.csv equal to those of the single run on aec861d, which took 4.38 minutes the same day); 5.8 to 8.3 as a single run at reltol 1e-4 (`make bench BLOCK=dco CORNER=c` at three temperatures, recorded in 47f770f and 714c604, 23 Dec 2026, wall time of one thread on a loaded machine) | 15 (5 corners × 3 temperatures) |
| logic | 0.9 (Verilator build and run) | 1 |
| tdc | 3.5 to 3.8 | 0 (leaf bench) |
| divider | 4.9 to 5.2 | 0 |
| dith | 20.5 to 23 (`make bench BLOCK=dith CORNER=c`, recorded in 714c604, 23 Dec 2026, 130-ns code search, reltol 1e-4) | 0 |
| noise | 3.10 to 3.93 in the CI run of 60cddd0 (ngspice; 7 DCO frequency runs, one ISF transient, one `.noise`, TDC line, receiver edge); 4.33 to 5.07 in the runs of `make noise CORNER=c` recorded in 714c604, 23 Dec 2026 | 5 |
| dco_powerup, bias, refrx, outdrv | 0.02 to 1.5 | 0 |
| dco_stop, dco_supply_step, dco_msb (40 seeds) | about 1 each; dco_msb a few CPU-seconds a seed | 0 |
| duty_path (by hand: 600 and 320 MHz, eight DCC codes) | 3.3 at tt alone; 4.2 to 5.6 at ss, ff, sf, fs beside eight other runs (`make bench BLOCK=duty_path CORNER=c`, recorded in a902cc0, 23 Dec 2026) | 0 |

The whole clean-clone `bash .ci/run` at commit 60cddd0 (empty HOME, started 17:37 UTC, 23 Dec) took
6,412 s (107 minutes) of wall time on 8 cores: 5,449 s for the rows (14 of 23 items met) and 948 s for
the faults (2 of 2 caught). Its verdict was SIGNOFF FAIL because relock_time, missed at N = 8 on this
DCO, was not yet on the pending list. The next clean-clone run, at ce87c2b (started 19:24 UTC, its
first five minutes beside the end of the run before), took 5,672 s (94.5 minutes): 4,608 s for the
rows (14 of 23 met, every other on the pending list) and 1,045 s for the faults (2 of 2 caught),
verdict SIGNOFF OPEN. In it the loop's whole deck at tt took 76.2 minutes, the reset bench 44.1, the
short loop decks 20.4 to 22.4, the noise bench 3.1 to 3.3 a corner. The rows' time is set by the loop
bench's whole deck at tt (90.2 minutes beside seven other runs); the reset bench took 59.5. At 786c235,
with the earlier DCO and the whole deck at five corners, the run took 4,596 s (77 minutes). The clean-clone
run at aec861d (started 13:55 UTC, 25 Dec) took 7,140 s (119 minutes): 4,851 s for the rows, set by the
loop's whole deck at tt (80.2 minutes), and 2,262 s for the faults, set by band0_weight, whose copy runs
the dco bench at its 15 points two at a time (37.6 minutes). CI's own run of that commit did not finish
within 120 minutes. From 579b16b the dco bench runs its first section in four parts side by side. The
clean-clone run at bccdcc8 (empty HOME, started 18:32 UTC, 25 Dec) took 5,563 s (93 minutes), verdict
SIGNOFF OPEN: 4,644 s for the rows (15 of 23 met, every figure equal to the run at aec861d), set by the
loop's whole deck at tt (76.8 CPU-minutes), and 888 s for the faults (3 of 3 caught). In it the dco
bench took 3.7 to 6.5 minutes a point beside the other runs and 1.5 to 2.4 minutes in band0_weight's
copy; the reset bench took 59.7.

## 7. Not met, not built and not characterised

The items below stand in `signoff/pending` with their reasons.

- model_relock and clean_clock have no figure at ss, ff, sf and fs in the two-run form, which was not
  rerun on the held tables of the model with the gate line (doc/loop_bench.md section 5). At tt
  model_relock is 1.96 % (CI run 8 of 00415db, 24 Dec 2026).
- A 2 K temperature step in standby relocks in over 2 µs at five of ten points (model; doc/model.md).
- A warm start within 1 µs of power-up drops byp on an unsettled bias: at ss I_ref is 3.7 to 4.6 %
  off 1 µs after the ramp starts (doc/dco.md section 5.2). The
  reset-while-locked deck restarts warm; its cold restart and the ring-phase case were not run
  (doc/loop_bench.md section 8).
- The DCO's budgets of Wardco architecture that are not rows: K_fine 168 to 577 kHz against 210 to 300,
  4.8 to 6.0 mW against 1.5 mW, the path's noise share over 11 ps at four corners, byp_error.
- Fine bench (fine_monotonic, fine_step), dcc bench (duty), the logic's flow
  (pnr rows) and sweep-long. Of the four faults, three are in the configuration (integrator_sign,
  cal_probe_sign, band0_weight); the second circuit fault waits for the fine bench, and the layout
  fault is not built.
- The drawn DCO: out does not toggle on its extraction at any code run, the bottom and middle codes
  included, so every row stays on the schematic (doc/layout.md section 5).
- The RTL bench at seeds other than CI's: relock after standby misses 2 µs at ff, N = 8 after about
  1 % of the exits, those after a warm start without a Kp included (doc/logic.md section 13; pending
  logic_seeds).
- CAL with the loop closed (K3) is run in transistors at tt only (reset bench); the other corners
  rest on the RTL bench's behavioural plant.
- The dith kick at ff, band 0; the DCO's code step; the loop's device count (about 760 against 750).
- Area is reported for the drawn DCO alone (488,325 µm², `signoff run layout/dco.toml --only
  drc,lvs,pex` on the DCO of 00415db, 24 Dec 2026); the logic's is not, because its flow is not built.
