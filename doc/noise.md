# Noise bench (`make noise CORNER=C`)

The noise bench estimates the PLL's integrated jitter at 600 MHz, 10 kHz to 20 MHz, by source.
jitter_ps is an estimate from simulated sensitivities and device noise, and so is every figure in
this document: ngspice has no periodic noise analysis and its devices are silent in transient.
`python3 scripts/noise.py --corner C [--folder DIR] [--plot PNG]` prints `jitter_ps` and the figures
by source as `name = number` and exits non-zero when a run fails, a measure is missing or an output
file is missing or garbled. Under `signoff run` it works in `$SIGNOFF_DIR` and its decks include
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

## 1. Method

The script runs the decks of `benches/noise/` at the corner, each in a run folder of its own. The DCO
decks share `benches/noise/dco_fixture.spice`: the DCO leaf fed by the bias leaf, byp = 0 (the gate
line filtered, the operating point the loop runs at), dith = 0, iout into the DCC's input diode and
20 fF of wire and pins on out.

| Step | Deck | What it gives |
|---|---|---|
| 1 | `dco_freq.sp`, 7 runs of 26 ns | the code the logic's search picks for 600 MHz (band by bisection on fine 32, fine by interpolation), K_fine and dlnf/dlnI from two codes 16 LSB either side of it, I_ref from `.op` |
| 2 | `dco_isf.sp`, one transient at 200 steps a period | the ISF of each ring node from 36 kicks of 1 fC (12 a node, three periods apart), and the node's direction of motion at each kick |
| 3 | `dco_noise.sp` | `.noise` (default solver) of the path with the ring stopped, read at a probe of the relative frequency deviation; `.op` values of the mirror diodes and of the ring at its switching point |
| 4 | `tdc_line.sp` | τ from the tap crossings of the TDC leaf's line after a start edge, every q loaded by a kit flop and 15 fF |
| 5 | `refrx_edge.sp` | the receiver's edge from a 40 MHz source with 5 ns edges through 50 Ω of rppd, ref loaded by the TDC leaf, the logic's clock buffer and 20 fF; the input devices' values just before the switch |
| 6 | `model/loop.py` | L(z) at g = 0.12, 0.16 and 0.20, ρ = 1/16, d = 2 |

The probe of step 3 is kn·v(vn) − kp·v(vp), with kn ∝ a_n·(gm/Id)_MNX and kp ∝ a_p·(gm/Id)_MPD. The
ISF splits the sensitivity into a_n and a_p (NMOS and PMOS starvers), and one scale, set so that the
probe's change between the two codes of step 1 equals the measured change of ln f, fixes its size with
the mirrors' losses in it. Every device's contribution to the probe is then its share of the DCO's
fractional frequency noise S_y(f), correlations through the mirrors included. The sources are grouped as follows.

| Source | Devices |
|---|---|
| branch | DAC sources and their switches, I0, the summing diode MND, the dump replica amplifier |
| gate_line | bias leaf, MPB, R1, C1 and the bypass gate |
| mirrors | MNC, MPD, MPX, MNX, MNIO, MEN, MPOFF |
| starvers | MPS1..3, MNS1..3 |
| ring | MPI1..3, MNI1..3, MNR, MPR, the output buffer |
| other | anything else in the deck (the bench's own diodes) |

The ring's own devices are cyclostationary. A device of stage k conducts while node k moves its way
(NMOS on falls, PMOS on rises), so its noise current i moves the ring's timing at the rate h_k(t)·i(t)
inside that window. Slow noise (flicker) passes with the window's mean of h, and white noise near the
carrier's harmonics with the window's mean square less the mean's square. The starvers' on-state noise
is that of the mirror diode on the same gate (same length and gate voltage) scaled by width. The
inverter devices and MNR are taken at the ring's switching point, where they sit above the starver and
see it as a degeneration gds_s/(gds_s + gm + gmb + gds).

DCO noise reaches the output through |1 − H|², reference-side noise (receiver, TDC, divider) through
|H|². The TDC's quantisation is τ²/12, one sample a reference period. The worst of the three gains is
jitter_ps. The ΣΔ dither is deterministic and is reported apart as `dither_deterministic_ps`: the
first-order modulator on the fraction at the reference rate, one unit source of the measured K_fine,
worst over 63 fractions and the three gains.

## 2. Results

The figures below were printed by `python3 scripts/noise.py --corner C` on spice/dco.spice as committed
in 1bd2d89 (the first DCO), run on 23 December 2026 between 05:57 and 06:06 UTC, two corners at a time.
Sources are at the worst gain, g = 0.12, at every corner.

| Figure (ps rms unless given) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps (g = 0.12) | 82.5 | 65.7 | 95.6 | 81.5 | 85.2 |
| jitter at g = 0.16 | 69.4 | 55.4 | 80.3 | 68.6 | 71.7 |
| jitter at g = 0.20 | 61.4 | 49.0 | 71.0 | 60.8 | 63.3 |
| DCO path | 82.5 | 65.6 | 95.6 | 81.4 | 85.2 |
| branch | 45.9 | 35.4 | 55.8 | 46.8 | 44.2 |
| gate_line | 15.0 | 11.4 | 19.0 | 14.9 | 14.9 |
| mirrors | 63.4 | 50.8 | 71.8 | 61.1 | 67.2 |
| starvers | 18.0 | 14.7 | 20.9 | 18.8 | 20.8 |
| ring | 11.6 | 11.2 | 8.3 | 11.8 | 11.5 |
| TDC | 1.75 | 2.47 | 1.27 | 1.75 | 1.76 |
| refrx | 0.19 | 0.28 | 0.14 | 0.20 | 0.17 |
| divider (bound) | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 |
| dither, deterministic, apart | 4.14 | 2.72 | 5.47 | 4.35 | 3.86 |
| code (band, fine) | 6, 139 | 8, 100 | 6, 63 | 6, 103 | 6, 190 |
| K_fine (kHz) | 268 | 176 | 354 | 281 | 249 |
| τ (ps) | 17.9 | 25.2 | 12.9 | 17.8 | 18.0 |
| dlnf/dlnI, to I_ref / to the starvers | 0.73 / 0.94 | 0.59 / 0.76 | 0.90 / 1.16 | 0.75 / 0.96 | 0.71 / 0.92 |
| L(1 MHz), whole path (dBc/Hz) | -77.8 | -79.8 | -76.6 | -77.9 | -77.5 |
| CPU-minutes of ngspice | 2.59 | 2.55 | 2.36 | 2.39 | 2.45 |

The first DCO misses the row (15 ps) at every corner, by 4.4 (ss) to 6.4 times (ff), and the worst
gain is always the lowest, where the loop leaves most of the DCO's noise in the band. The mirrors are the largest
source: MPD and MNC lead the contributions at 1 MHz at every corner, then MND, MPX and MNX, all
single devices of 0.5 µm length near 20 µA. The reference branch alone gives what design-review K1 found. Read
K1's way (the branch's noise at vs, 14.08 nV/√Hz at 1 MHz at tt, times gm/Id(MND) and dlnf/dlnI,
through the loop at g = 0.16) it is 39.3 ps, with L(1 MHz) = -82.9 dBc/Hz, against K1's 14.1 nV/√Hz,
−82.7 dBc/Hz and about 40 ps. The small gap in L is dlnf/dlnI, 0.733 here against K1's 0.75. Taken
through the mirrors to the starvers' gates, as the probe takes it, the branch gives 39.7 ps at
g = 0.16, so the two readings agree. K_fine lies outside its 210…300 kHz window at ss and ff.

The script's own arithmetic adds a few CPU-seconds to the ngspice CPU-minutes in the table (the first
run at tt took 135 s of user time in all, 133 s of it in ngspice). The phase noise by source at tt is plotted in `doc/noise_by_source.png` (run named on the plot).

## 3. Approximations

- The branch, gate line and mirrors are taken with the ring stopped (run = 0). vp and vn are diode
  nodes, so the ring does not move their bias at low frequency, and `.noise` there is their noise
  through the cycle.
- The ISF times the starvers' saturated currents gives dlnf/dlnI = 1.50 at tt, where two codes give
  0.94 referred to the starvers' currents (0.73 referred to I_ref): the inverter devices share the
  limiting of the current. The ISF therefore only splits the sensitivity between NMOS and PMOS. The
  probe is scaled so that its change between the two codes equals the measured change of ln f, which
  carries the mirrors' losses, and the starvers' own noise takes the same scale.
- The starvers' cyclostationary noise is their on-state noise inside their node's transition, outside
  it zero. The ISF is small where the node rests, so the edges of the window matter little.
- The ring's inverter devices are read at the ring's DC switching point, where the starvers crowbar;
  their degeneration there is an estimate, not a bound.
- The receiver's white noise is every device's drain noise on the Schmitt node x, undegenerated,
  integrated over x's 20–80 % fall against MN1's current; its flicker moves the threshold through
  gm(MN1) + gm(MN3) and is divided by the input's slew at the switch (0.26 V/ns at tt).
- The divider is bounded, not simulated: four nodes on its clk→out path, each at most (1 + γ)kT/C with
  γ = 1 on 2 fF at 125 °C, read at an edge of 0.6 vdd in 60 ps (the divider's own edge rates were not
  measured here). It gives 0.14 ps at the output against its 0.5 ps budget.
- The output buffer's own noise on out (three inverters after the ring) is not estimated here.
- Supply noise is in no row (design-review K7) and is not included.
