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
| 3 | `dco_noise.sp` | `.noise` (default solver) of the path with the ring stopped, read at a probe of the relative frequency deviation; `.op` values of MND, MPD, a copy of one NMOS starver on vs and the ring at its switching point |
| 4 | `tdc_line.sp` | τ from the tap crossings of the TDC leaf's line after a start edge, every q loaded by a kit flop and 15 fF |
| 5 | `refrx_edge.sp` | the receiver's edge from a 40 MHz source with 5 ns edges through 50 Ω of rppd, ref loaded by the TDC leaf, the logic's clock buffer and 20 fF; the input devices' values just before the switch |
| 6 | `model/loop.py` | L(z) at g = 0.12, 0.16 and 0.20, ρ = 1/16, d = 2 |

The NMOS starvers take their gate from the summing node vs, and MNC mirrors vs into the PMOS diode MPD
at vp, which drives the PMOS starvers. The probe of step 3 is therefore kn·v(vs) − kp·v(vp), with
kn ∝ a_n·(gm/Id) of an NMOS starver and kp ∝ a_p·(gm/Id)_MPD. The ISF splits the sensitivity into a_n
and a_p (NMOS and PMOS starvers), and one scale, set so that the probe's change between the two codes of
step 1 equals the measured change of ln f, fixes its size with the losses of MNC and MPD in it. Every
device's contribution to the probe is then its share of the DCO's fractional frequency noise S_y(f),
correlations through the mirror included. The sources are grouped as follows.

| Source | Devices |
|---|---|
| branch | DAC sources and their switches, MI0, the summing diode MND, the dump sink MSK, MBL and the dump amplifier |
| gate_line | bias leaf, MPB, MPM, MNB, R1, C1 and the bypass (MBYN, MBYP, their dummies and inverter) |
| gate_driver | MNF, the pg diode MPG and its capacitor MCG |
| mirrors | MNC, MPD, MNIO, MEN, MPOFF |
| starvers | MPS1..3, MNS1..3 |
| ring | MPI1..3, MNI1..3, MNR, MPR, the output buffer |
| other | anything else in the deck (the stop latch, the bench's own diodes and the starver copy) |

The ring's own devices are cyclostationary. A device of stage k conducts while node k moves its way
(NMOS on falls, PMOS on rises), so its noise current i moves the ring's timing at the rate h_k(t)·i(t)
inside that window. Slow noise (flicker) passes with the window's mean of h, and white noise near the
carrier's harmonics with the window's mean square less the mean's square. The PMOS starvers have MPD's
length and gate, so their on-state noise is MPD's scaled by width, and the script stops when the two
lengths differ. The NMOS starvers (0.5 µm) are shorter than MND (1 µm), so they are no width-scaled copy
of it. Their on-state values come from one starver copied on vs with its drain held at vs by an ideal
source, which adds nothing to the probe. The inverter devices and MNR are taken at the ring's
switching point, where they sit above the starver and see it as a degeneration
gds_s/(gds_s + gm + gmb + gds).

DCO noise reaches the output through |1 − H|², reference-side noise (receiver, TDC, divider) through
|H|². The TDC's quantisation is τ²/12, one sample a reference period. The worst of the three gains is
jitter_ps. The ΣΔ dither is deterministic and is reported apart as `dither_deterministic_ps`: the
first-order modulator on the fraction at the reference rate, one unit source of the measured K_fine,
worst over 63 fractions and the three gains.

## 2. Results

The figures below were printed by `python3 scripts/noise.py --corner C --folder DIR`
(recorded in 714c604) on the DCO of commit 47f770f (branch, DAC, starvers and ring at m = 4, the mirror-driven gate line with
C1 86 pF, ring inverters at L 0.15 µm), run on 23 December 2026 between 08:51 and 09:03 UTC beside
other runs, one ngspice thread each. The worst gain is g = 0.12 at every corner, and the sources are
given there.

| Figure (ps rms unless given) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps (g = 0.12) | 11.5 | 9.94 | 12.3 | 11.4 | 12.3 |
| jitter at g = 0.16 | 9.89 | 8.71 | 10.5 | 9.80 | 10.6 |
| jitter at g = 0.20 | 8.92 | 8.03 | 9.39 | 8.85 | 9.55 |
| DCO path, every source | 11.3 | 9.62 | 12.2 | 11.2 | 12.1 |
| DCO path without the gate line | 11.3 | 9.61 | 12.1 | 11.2 | 12.1 |
| branch | 5.34 | 4.41 | 5.87 | 5.21 | 5.44 |
| gate_line | 0.88 | 0.53 | 1.29 | 0.84 | 0.91 |
| gate_driver | 6.11 | 4.86 | 6.89 | 5.87 | 6.31 |
| mirrors | 1.54 | 1.46 | 2.02 | 2.20 | 0.44 |
| starvers | 6.57 | 5.54 | 7.34 | 6.63 | 7.65 |
| ring | 4.09 | 4.05 | 2.72 | 3.90 | 4.29 |
| other | 0.02 | 0.03 | 0.02 | 0.03 | 0.005 |
| TDC | 1.75 | 2.47 | 1.27 | 1.75 | 1.76 |
| refrx | 0.19 | 0.28 | 0.14 | 0.20 | 0.17 |
| divider (bound) | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 |
| dither, deterministic, apart | 5.04 | 3.71 | 6.26 | 5.19 | 4.87 |
| code (band, fine) | 7, 76 | 7, 160 | 7, 108 | 7, 37 | 7, 116 |
| K_fine (kHz) | 326 | 240 | 405 | 336 | 315 |
| τ (ps) | 17.9 | 25.2 | 12.9 | 17.8 | 18.0 |
| dlnf/dlnI, to I_ref / to the starvers | 0.94 / 0.88 | 0.76 / 0.73 | 1.12 / 1.06 | 0.93 / 0.88 | 0.95 / 0.87 |
| L(1 MHz), whole path (dBc/Hz) | -94.6 | -96.1 | -94.0 | -94.7 | -94.1 |
| CPU-minutes of ngspice | 4.65 | 4.33 | 4.53 | 4.97 | 5.07 |

The row (15 ps) and the stretch row (13 ps) are met at every corner, with 12.3 ps at ff and fs the
worst. The DCO path without its gate line is 9.6 to 12.1 ps against the 11 ps share of Wardco
architecture (Budgets), over it at tt, ff, sf and fs by up to 1.1 ps, and the gate line is 0.53 to
1.29 ps against its 3 ps. The starvers and the gate driver lead. At 1 MHz and tt the largest
contributions are MPG, MNF and MND (relative frequency noise 17.7, 17.1 and 15.9 × 10⁻⁹/√Hz), then the
band sources and I0. Read K1's way (2.31 nV/√Hz at vs at 1 MHz at tt, times gm/Id(MND) and dlnf/dlnI)
the branch gives 4.45 ps at g = 0.16, against 4.57 ps through the probe. K_fine lies above its 210…300 kHz window at tt, ff, sf and fs (doc/dco.md).

The script's own arithmetic adds a few CPU-seconds to the ngspice CPU-minutes in the table. The phase
noise by source at tt is plotted in `doc/noise_by_source.png` (`python3 scripts/noise.py --corner tt`, recorded in
714c604, 23 Dec 2026, named on the plot).

### 2.1 Earlier DCOs

The first DCO gave 65.7 to 95.6 ps, and the redesign of 19e992c 21.1 to 29.8 ps (doc/failures.md,
"Today's DCO misses the jitter row" and "The redesigned DCO misses the jitter row"). The sizing of
ea516a9 gave 10.7 to 14.7 ps with the gate line at 2.2 ps; the larger filter capacitor and the longer
ring inverters of 47f770f brought it to the figures above.

## 3. Approximations

- The branch, gate line and mirrors are taken with the ring stopped (run = 0). vs and vp are diode
  nodes, so the ring does not move their bias at low frequency, and `.noise` there is their noise
  through the cycle.
- The ISF times the starvers' saturated currents gives dlnf/dlnI = 1.55 at tt, where two codes give
  0.89 referred to the starvers' currents (0.93 referred to I_ref), because the inverter devices share
  the limiting of the current. The ISF therefore only splits the sensitivity between NMOS and PMOS. The
  probe is scaled so that its change between the two codes equals the measured change of ln f, which
  carries the mirror's losses, and the starvers' own noise takes the same scale.
- The NMOS starvers' on-state values are those of a copy with its drain at vs (saturated). In the
  ring a conducting starver's drain sits lower, so its current and noise there differ somewhat.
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
