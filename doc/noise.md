# Noise bench (`make noise CORNER=C`)

The noise bench estimates the PLL's integrated jitter at 600 MHz, 10 kHz to 20 MHz, by source.
jitter_ps is the rss of the random jitter and the ΣΔ dither's in-band jitter, and both parts are
printed apart as random_ps and dither_ps. Every figure in this document is an estimate from simulated
sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. `python3 scripts/noise.py --corner C [--folder DIR] [--plot PNG]` prints the
figures as `name = number` and exits non-zero when a run fails, a measure is missing or an output
file is missing or garbled. Under `signoff run` it works in `$SIGNOFF_DIR` and its decks include
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

## 1. Method

The script runs the decks of `benches/noise/` at the corner, each in a run folder of its own. The DCO
decks share `benches/noise/dco_fixture.spice`: the DCO leaf fed by the bias leaf, byp = 0 (the gate
line filtered, the operating point the loop runs at), dith = 0, iout into the DCC's input diode and
20 fF of wire and pins on out. The ring's devices, their nodes and the DCO copy of step 3 are read from
the netlist, so a DCO with other values (R1, C1 or any size) runs unchanged.

| Step | Deck | What it gives |
|---|---|---|
| 1 | `dco_freq.sp`, 7 runs of 26 ns | the code the logic's search picks for 600 MHz (band by bisection on fine 32, fine by interpolation), K_fine and dlnf/dlnI from two codes 16 LSB either side of it, I_ref, vs and vp from `.op` |
| 2 | `dco_isf.sp`, one transient at 200 steps a period | the ISF of every drain and source node of the ring's devices (x1..x3, sn1..sn3, sp1..sp3, sr1) from 120 kicks, 12 phases of the period at each node, one kick every two periods |
| 3 | `dco_gate.sp`, one transient of 0.19 µs at 10 ps | a copy of the DCO with a source in series with every ring gate and a current source on every ISF node, each stepped in a segment of its own: the gate sensitivities dln f/dV and the ISF's means; from the free segments, sid, sfl and gm of every ring device across the cycle |
| 4 | `dco_noise.sp` | `.noise` (default solver) of the path with the ring stopped, read at a probe of the relative frequency deviation; `.op` of MND, MNC and MPD |
| 5 | `tdc_line.sp` | τ from the tap crossings of the TDC leaf's line after a start edge, every q loaded by a kit flop and 15 fF |
| 6 | `refrx_edge.sp` | the receiver's edge from a 40 MHz source with 5 ns edges through 50 Ω of rppd, ref loaded by the TDC leaf, the logic's clock buffer and 20 fF; the input devices' values just before the switch |
| 7 | `model/loop.py` | L(z) at g = 0.12, 0.16 and 0.20, ρ = 1/16, d = 2 |

Each source reaches the DCO's fractional frequency noise S_y(f) by one of three conversions.

- **Drain-current noise of a ring device** (starvers MPS1..3 and MNS1..3, inverters MPI1..3 and
  MNI1..3, MNR and MPR). A current from drain to source delays the ring at the rate
  h(t) = h_source(t) − h_drain(t), the two nodes' ISFs (a rail counts zero). The device is
  cyclostationary, so its white density sid(t) is taken at every instant of the running ring's cycle
  and S_y = ⟨h² · sid⟩ over the cycle, every harmonic of the ISF included. No crowbar or switching point
  is used.
- **Gate-referred (flicker) noise of a ring device.** Its density sfl/gm², weighted by gm² over the
  cycle (⟨sfl⟩/⟨gm²⟩), moves the ring through the gate's sensitivity, measured by stepping that gate
  alone by 5 mV (starvers) or 20 mV (the others).
- **The path** (branch, gate line, gate driver, mirrors). `.noise` with the ring stopped reads the probe
  kn·v(vs) − kp·v(vp), where kn is the sum of the three NMOS starvers' measured gate sensitivities and
  kp minus the PMOS starvers'. vs and vp are diode nodes that the ring does not move at low frequency.
  Between the two codes of step 1 the probe's change is 0.989 to 1.000 of the measured change of ln f
  (probe_closure).

Twelve kicks a period resolve the ISF's shape but miss its mean by up to about 10 % where it is sharp,
and a device's h is the difference of two nodes' ISFs. The mean is the slow current sensitivity, so each
node's kick samples are shifted so that their mean equals the one measured with a 10 µA DC current in
step 3. The sources are grouped as follows.

| Source | Devices |
|---|---|
| branch | DAC sources and their switches, MI0, the summing diode MND, the dump sink MSK, MBL and the dump amplifier |
| gate_line | bias leaf, MPB, MPM, MNB, R1, C1 and the bypass (MBYN, MBYP, their dummies and inverter) |
| gate_driver | MNF, the pg diode MPG and its capacitor MCG |
| mirrors | MNC, MPD, MNIO, MEN, MPOFF |
| starvers | MPS1..3, MNS1..3 |
| ring | MPI1..3, MNI1..3, MNR, MPR |
| other | anything else in the deck (the stop latch, the output buffer, the bench's own diodes) |

DCO noise reaches the output through |1 − H|², reference-side noise (receiver, TDC, divider) through
|H|². The TDC's quantisation is τ²/12, one sample a reference period. The ΣΔ dither is the first-order
modulator on the fraction at the reference rate with one unit source of the measured K_fine, through
|1 − H|², worst over 63 fractions. At each gain the random part and the dither are added in rss, and
jitter_ps is the worst gain's total.

## 2. Conversion check

The conversion was checked by transients of the bench's own fixture with a known current injected.
`python3 scripts/noise_inject.py --bench DIR` runs `benches/noise/inject.sp` once for each group, after
`python3 scripts/noise.py --corner tt --folder DIR` has written the code, the ISF and the probe. Each
run carries two sines at once: 1 MHz, and a tone 5 MHz above the bench's f0 (605.029 MHz at tt; the
ring runs at 599.79 MHz at the deck's step, so the beat lies at 5.24 MHz). The deck runs 2.05 µs
at 64 steps a period, and the deviation is fitted to the instantaneous frequency of out's rises after
50 ns (about 1,200 periods). `benches/noise/inject_ac.sp` gives the bench's own transfer from a current
at vs to its probe. Each amplitude is set for a deviation of 10⁻³ by the bench's prediction. The
prediction is the ISF's mean for the slow tone and half its first harmonic near the carrier. The
injection runner is run by hand, not in CI.

The transients below were run from commit a269c75 on 24 December 2026 between 17:33 and 17:47 UTC at
tt (band 7, fine 75), 25.7 CPU-minutes for the four (6.2 to 6.6 each, two at a time beside other
runs). The table lists the deviation per µA, measured and predicted.

| Group | Injected | Tone | Measured (10⁻⁶/µA) | Predicted (10⁻⁶/µA) | Ratio |
|---|---|---|---|---|---|
| vs | 0.97 µA into vs | 1 MHz | 1,040 | 1,036 | 1.004 |
| vs | 0.97 µA into vs | f0 + 5 MHz | 27.3 | none | not converted |
| NMOS starver MNS2 | 1.79 µA beside it, sn2 to ground | 1 MHz | 556.3 | 557.3 | 0.998 |
| NMOS starver MNS2 | 1.21 µA beside it | f0 + 5 MHz | 851.1 | 829.3 | 1.026 |
| PMOS starver MPS2 | 8.00 µA beside it, vdd to sp2 | 1 MHz | 131.3 | 125.0 | 1.050 |
| PMOS starver MPS2 | 1.58 µA beside it | f0 + 5 MHz | 668.0 | 632.0 | 1.057 |
| ring inverter MNI2 | 7.98 µA beside it, x2 to sn2 | 1 MHz | −118.3 | −125.4 | 0.943 |
| ring inverter MNI2 | 1.90 µA beside it | f0 + 5 MHz | 595.8 | 527.5 | 1.130 |

Every ratio lies within 0.94 to 1.13, and the slow ones are in phase with the prediction within 0.7°.
Near-carrier figures are amplitudes, divided by J0(β), because the slow tone modulates the ring's phase
by β = 0.57 to 0.63 rad and moves that share of the beat's line to sidebands 1 MHz away. An earlier set
of the same four transients, run before the ISF means were taken from DC currents and so with slow
tones 0.93 to 1.36 times as large, gave the same corrected near-carrier figures within 0.2 %. The
largest gap, 1.13 for MNI2 near the carrier, comes from the 12 kick phases, which resolve the sharp
difference of the x2 and sn2 ISFs only coarsely. If the whole ring group were read 13 % low, its 3.96 ps
at tt would be 4.48 ps and random_ps 0.17 ps higher.

The bench has no conversion of a current at vs near the carrier, because with the ring stopped vs
moves the ring only at low frequency. Measured, that conversion is 2.6 % of the slow one in amplitude,
0.07 % in power, so its omission is below the figures' resolution.

The transients were read again for the J0 correction with `python3 scripts/noise_inject.py --bench DIR
--folder DIR --analyse`, which reruns nothing and refuses a folder whose injection differs from the one
the bench's run asks for.

## 3. Results

The figures below were printed by `python3 scripts/noise.py --corner C --folder DIR`, one folder a
corner, on the DCO of 47f770f: tt, ss, ff and sf on commit a269c75, fs on 201a1d0, whose only change
to the figures' path is the probe's check (section 4). They ran on 24 December 2026 between 17:21 and
18:03 UTC beside other runs, one ngspice thread each. The worst gain is g = 0.12 at every corner, and
the sources are given there.

| Figure (ps rms unless given) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps, total (g = 0.12) | 13.36 | 11.63 | 14.33 | 13.06 | 13.98 |
| random_ps | 12.52 | 11.11 | 13.10 | 12.14 | 13.23 |
| dither_ps | 4.67 | 3.43 | 5.79 | 4.80 | 4.51 |
| total at g = 0.16 | 11.90 | 10.42 | 12.78 | 11.67 | 12.38 |
| total at g = 0.20 | 11.09 | 9.77 | 11.92 | 10.91 | 11.48 |
| DCO path, every source | 12.40 | 10.82 | 13.04 | 12.02 | 13.11 |
| DCO path without the gate line | 12.37 | 10.81 | 12.97 | 11.99 | 13.08 |
| branch | 5.32 | 4.36 | 5.88 | 5.21 | 5.39 |
| gate_line | 0.87 | 0.52 | 1.30 | 0.84 | 0.90 |
| gate_driver | 6.07 | 4.81 | 6.90 | 5.87 | 6.25 |
| mirrors | 0.13 | 0.22 | 1.15 | 1.39 | 1.24 |
| starvers | 8.49 | 7.40 | 8.47 | 8.13 | 9.09 |
| ring | 3.96 | 4.46 | 3.63 | 3.74 | 4.33 |
| other | 0.002 | 0.004 | 0.009 | 0.017 | 0.013 |
| TDC | 1.75 | 2.47 | 1.27 | 1.75 | 1.76 |
| refrx | 0.19 | 0.28 | 0.14 | 0.20 | 0.17 |
| divider (bound) | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 |
| code (band, fine) | 7, 75 | 7, 159 | 7, 107 | 7, 37 | 7, 115 |
| K_fine (kHz) | 326 | 240 | 405 | 336 | 315 |
| τ (ps) | 17.9 | 25.2 | 12.9 | 17.8 | 18.0 |
| dlnf/dlnI to I_ref | 0.94 | 0.76 | 1.12 | 0.93 | 0.95 |
| kn / kp (1/V) | 8.53 / 0.13 | 5.16 / 0.18 | 10.78 / 1.35 | 7.03 / 1.40 | 10.10 / -1.23 |
| probe_closure | 0.994 | 0.989 | 1.000 | 1.000 | 0.990 |
| L(1 MHz), whole path (dBc/Hz) | -93.8 | -95.0 | -93.4 | -94.1 | -93.4 |
| CPU-minutes of ngspice | 5.21 | 5.15 | 5.55 | 5.82 | 5.33 |

The row (15 ps) is met at every corner. The stretch row (13 ps) is missed at tt, ff, sf and fs, with
14.33 ps at ff the worst (random 13.10, dither 5.79). The DCO path without its gate line gives 10.8 to
13.1 ps against its 11 ps share (Wardco architecture, Budgets), over it at every corner but ss. The starvers lead at every corner, followed by the gate driver and the branch.
The starvers' white drain noise now reaches the ring through their own nodes' ISF, each of the six
about 11 to 13 × 10⁻⁹/√Hz of relative frequency noise at tt, and their flicker through their gates (5.3
to 8.6 × 10⁻⁹/√Hz at 1 MHz for the NMOS starvers, at most 1.2 for the PMOS ones). The inverter devices'
flicker, read through their own gates, is small (at most 2.7 × 10⁻⁹/√Hz at 1 MHz); at tt
a 20 mV step on an inverter gate moves the ring by 0.03 to 0.36 /V against 2.0 to 3.3 /V on an NMOS
starver. The mirrors fall from 1.54 to 0.13 ps at tt because the PMOS starvers' gates, measured one by
one, move the ring less than the earlier ISF split assumed (kp 0.13 /V against kn 8.5 /V).

The phase noise by source at tt is plotted in `doc/noise_by_source.png` (the run named on the plot).

### 3.1 Earlier figures

The first DCO gave 65.7 to 95.6 ps, and the redesign of 19e992c 21.1 to 29.8 ps (doc/failures.md,
"Today's DCO misses the jitter row" and "The redesigned DCO misses the jitter row"). The sizing of
ea516a9 gave 10.7 to 14.7 ps with the gate line at 2.2 ps. On the DCO of 47f770f the bench of 00415db
gave 9.94 to 12.3 ps of random jitter, with the starvers' drain noise scaled by the squared code fit and
the inverter devices read at the DC switching point; its dither (3.71 to 6.26 ps) stood apart
(doc/failures.md, "The noise bench converted the starvers' current noise by a gate-voltage scale").

## 4. Approximations

- The branch, gate line and mirrors are taken with the ring stopped (run = 0). vs and vp are diode
  nodes, so the ring does not move their bias at low frequency, and `.noise` there is their noise
  through the cycle. Their noise near the carrier's harmonics is not converted (section 2).
- A ring device's white noise is the kit model's density at its instantaneous bias, sampled over three
  free periods on a grid of 400 phases; the ISF between the 12 kick phases is interpolated linearly.
  The near-carrier ratios of section 2 show what that costs in the harmonics.
- Flicker is taken as a gate-referred source of density ⟨sfl⟩/⟨gm²⟩ over the cycle. The measured gate
  sensitivity is a DC one, applied from 10 kHz to 20 MHz, far below the ring's frequency.
- The PMOS starvers' gate sensitivities differ between stages and corners in size and sign: MPS3 is
  positive at tt and ss (+0.25 /V at tt), all three are positive at fs (kp −1.23 /V), where more
  pull-up current slows the ring. They are used as measured. The bench stops when the probe's
  closure on the code change is more than 5 % off or kn is not positive; it is 0.989 to 1.000.
- The receiver's white noise is every device's drain noise on the Schmitt node x, undegenerated,
  integrated over x's 20–80 % fall against MN1's current; its flicker moves the threshold through
  gm(MN1) + gm(MN3) and is divided by the input's slew at the switch (0.26 V/ns at tt).
- The divider is bounded, not simulated: four nodes on its clk→out path, each at most (1 + γ)kT/C with
  γ = 1 on 2 fF at 125 °C, read at an edge of 0.6 vdd in 60 ps (the divider's own edge rates were not
  measured here). It gives 0.14 ps at the output against its 0.5 ps budget.
- The output buffer's own noise on out (three inverters after the ring) is not estimated here.
- Supply noise is in no row (Wardco design review, K7) and is not included.
