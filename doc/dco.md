# DCO leaf (xschem/dco.sch)

Type-2 current-starved three-stage ring (Maymandi-Nejad and Sachdev, "A Monotonic Digitally Controlled
Delay Element", Sections II, III, V): I_ref = I0 + band*I_B + fine*I_F is summed in one branch and
mirrored to every starver, so the ring's nodes see the same capacitance at every code.
Ports: `vdd vss ib en run byp band3..band0 fine7..fine0 out iout` (doc/interfaces.md). 67 MOS, 1 rppd,
1 cmim, 3 cparasitic wire loads (8 fF a ring node, until drawn).

## Topology and the reasons for the sizes

- **Bias and filter (F9).** `ib` is a PMOS diode (MPB, 150 fingers 0.3/2 um); the bias sinks 10 uA. R1
  (rppd 0.5/1200 um) to the gate line `pg`; C1 (cmim 20x20 um) plus the DAC gates (~10 pF) give a
  25-29 kHz pole (bench, byp = 0). MBYP shorts R1 while byp = 1.
- **DAC.** Every source is a PMOS finger 0.3 um wide on `pg`: the same width everywhere, because the
  finger width moves the ratio by 10-20 % over corners while length ratios hold within 2 %. Band and I0
  fingers are 0.3/2 um (~66 nA), fine fingers 0.3/14 um (I_F ~ 9.5 nA). I_B = 27 fingers, ~72 % of the
  fine span (~30 % overlap); I0 = 85 fingers. Fine area 255 x 4.2 um2 for sigma(DNL) ~ 0.25 LSB
  (A_vt 2.2 mV um, gm/Id ~ 12): estimate, not yet simulated with seeds.
- **Steering, not switching.** Each bit steers its source to the summing node (NMOS, on at 1) or to vss
  (PMOS, on at 0), both gated by the bit, so no source ever leaves saturation and the DAC draws a constant
  ~35 uA (estimate from the finger counts) at every code and in standby. Cutting sources moved `pg` by 25 mV at each en step (doc/failures.md).
- **Summing branch (no filter).** MND (4 x 1.8/0.5 um) at low Vov keeps `vs` <= 0.48 V even at ss/-40 C
  top code, so the NMOS bit switches conduct. MNC copies I_ref into the PMOS diode MPD (4.5/0.5); the
  PMOS starvers are 4 x MPD. MPX/MNX make the NMOS starvers' gate `vn` at the starvers' density; NMOS
  starvers 4 x MNX. So I_s = 4 I_ref on both sides.
- **en.** en = 0 opens MEN under MNC and MNIO and parks `vp` at vdd (MPOFF): ring bias and iout off.
  The DAC and MND stay on: 45.6 uA from vdd at tt with en = run = 0, the 10 uA of ib included (55 uW,
  one .op), so `pg` is never kicked; vp and iout settled within 0.1 us of en in an earlier revision.
- **Ring.** Inverters N 4/0.13, P 10/0.13 um (minimum L: the range top at ss needs it), starvers L = 0.5
  um. Stage 1 is a NAND with run: run = 0 holds x1 high through an unstarved PMOS (MPR), the ring stops
  with x2 = 0, x3 = 1, and out (three inverters from x1) = 0. run = 1 starts it at a fixed, code-dependent
  latency.
- **iout.** MNIO mirrors MNX: iout = I_ref, ~20 uA at 600 MHz (F8), an NMOS drain.

## Measured (benches/dco.sp, `python3 scripts/bench.py dco --corner C`)

Ideal 10 uA on ib, iout held at vdd - 0.6 V, 20 fF on out, byp = en = run = 1. Schematic with 8 fF wire
loads; not extracted.

| figure | tt 27 | ss 125 | ff -40 | ss -40 (--temp) |
|---|---|---|---|---|
| f_low_mhz (0, 0) | 239.2 | 254.7 | 217.9 | 196.9 |
| f_high_mhz (15, 255) | 976.1 | 838.1 | 1112.4 | 691.8 |
| overlap_min_pct | 30.3 | 27.8 | 32.6 | 30.9 |
| f_15_207_mhz | 968.3 | 832.5 | 1101.4 | 685.7 |
| f_0_48_mhz | 258.6 | 272.8 | 236.4 | 210.0 |
| kfine_khz_600 (local, +-16 codes) | 272.3 | 186.9 | 351.1 | 141.7 |
| iout_ua_600 | 20.0 | 19.9 | 22.4 | 24.7 |
| power_mw_600 | 0.287 | 0.262 | 0.336 | 0.276 |
| run latency, ps (min..max over codes) | 447..1111 | 528..1267 | 373..929 | 584..1632 |
| fine step 64 LSB: first cycle moved >= 90 %, ns | 2.0 | 3.7 | 1.9 | 3.4 |
| fine step: every later cycle within 10 %, ns | 8.6 | 8.7 | 6.9 | 8.4 |
| filter pole, kHz (byp = 0) | 27.7 | 26.2 | 29.2 | 24.7 |

CPU: 3.3-3.6 min a run (one thread). sf, fs, ff/125 C and tt/125 C were run on an earlier revision only
(before the summing-branch change); they are not in this table. The step figure is from one code step
(one fine bit, 64 LSB, at the code nearest 600 MHz); `build/bench/dco/C/dco_codes.csv` holds every code.
Tuning curve at tt: `doc/dco_tuning.png`.

## Not met or not yet shown

- K_fine at 600 MHz spans 142..351 kHz over corners with an ideal bias (tt 272 is inside 210..300).
  A ring's df/dI moves ~+-25 % with process and temperature at fixed current; CAL must absorb it.
- Code step: the ring moves within 2-4 ns, but the charge of the switching bit (unit drain and switch
  gate) overshoots through the vs -> vp -> vn chain and the last 10 % takes 7-9 ns (target 5 ns).
- ss at -40 C tops out at 692 MHz: above 600 but with little room for extraction.
- Mismatch (fine DNL), noise and extraction not run.
