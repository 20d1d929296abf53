# DCO leaf (xschem/dco.sch)

## 1. Design

The DCO is a type-2 current-starved three-stage ring (Maymandi-Nejad and Sachdev, "A Monotonic Digitally
Controlled Delay Element", Sections II, III, V). The reference current I_ref = I0 + band*I_B +
(fine + dith)*I_F is summed in one diode and mirrored to every starver, so the ring's nodes see the same
capacitance at every code. Every DAC source runs at every code. A bit steers its source either into the
sum `vs` or into a dump node `vd`, and `vd` is held at the voltage of `vs` by a small amplifier, so a
source's drain does not move when its bit toggles. The leaf contains 132 MOS, 1 rppd, 2 cmim and 3
cparasitic wire loads (8 fF a ring node, until drawn).

## 2. Ports

The port list is fixed in doc/interfaces.md and is given here for reference.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| ib | in | PMOS diode; the bias leaf sinks about 10 uA from it |
| en | in | 1 powers the copy of I_ref to the ring and iout |
| run | in | 0 holds the ring stopped with out = 0, 1 starts it |
| byp | in | 1 shorts the gate-line filter (power-up to the aligned restart after SEARCH) |
| band3..band0 | in | band word, I_B each |
| fine7..fine0 | in | fine word, I_F each |
| dith | in | one more I_F, driven by the sigma-delta on the fine fraction at 40 MHz |
| out | out | full-swing clock, about 20 fF of load |
| iout | out | NMOS drain sinking I_ref from the DCC's PMOS diode |

## 3. Circuit

### 3.1 Bias input and gate-line filter

`ib` is a PMOS diode (MPB, 150 fingers of 0.3/2 um). R1 (rppd 0.5/1200 um) and C1 (cmim 20x20 um) with
the DAC gates (about 10 pF) filter the gate line `pg`, with a pole of 25 to 29 kHz. The bypass MBYP is a
PMOS (2/0.13 um) across R1, on while byp = 1 with its gate pulled to vss by its own inverter
(MBIP/MBIN), so it sees Vsg = V(pg), about 0.7 to 0.9 V. The former NMOS bypass sat in subthreshold at
pg = 0.8 V and left I_ref tens of percent short at the end of SEARCH. MBYPD, a half-size PMOS dummy gated
by byp, takes back part of the channel charge that MBYP releases onto `pg` when byp falls.

### 3.2 DAC and steering

Every source is a PMOS finger 0.3 um wide on `pg`, because length ratios hold within 2 % over corners
where width ratios move 10 to 20 %. Band and I0 fingers are 0.3/2 um (about 66 nA), fine and dith fingers
0.3/14 um (I_F about 9.5 nA). I_B is 27 fingers, about 72 % of the fine span (about 30 % overlap), and
I0 is 70 fingers, so that f(0, 48) stays below 320 MHz at ff and 125 C, where the bias leaf sinks
16 uA. The dith source is one fine0 unit.

Each bit has its own cell of seven devices (for bit fine0: MFINE0, MSFINE0, ..., on nets dfine0 and
fine0_n):

| Device | Connection | Purpose |
|---|---|---|
| M<bit> | pg -> d<bit> | unit source |
| MS<bit> | d<bit> -> vs, gate bit | steers to the sum at 1 |
| MD<bit> | d<bit> -> vd, gate bit_n | steers to the dump at 0, same size as MS |
| MX<bit> | source and drain on d<bit>, gate bit | drain-side dummy, the size of MD |
| MY<bit> | source and drain on vs, gate bit_n | half-size dummy on the sum |
| MIP/MIN<bit> | bit -> bit_n | complement for MD and MY |

The complement lags the bit by one inverter, so the sum switch is on before the dump switch opens at a
rising bit, and the drain floats for one inverter delay at a falling bit. MY cancels the sum switch's
own gate charge edge by edge but leaves a net charge per toggle pair. At a rising bit MD opens while the
drain is already joined to the sum and puts its drain-side charge there. At a falling bit it closes
while the drain is isolated and takes the same charge from the dump. MX returns this charge to the sum
at the rising bit. Without MX a 0 -> 1 -> 0 pair of dith ran 0.69 LSB x T_ref behind its static effect
(section 5.3).

The dump node `vd` is held at `vs` by a five-transistor amplifier (PMOS pair MO1/MO2 on vd and vs,
mirror MO3/MO4 of 1/4 um, tail MOT of 16 band fingers, about 1 uA) driving MSK, a copy of the summing
diode's size whose gate is driven instead of its drain. CC (cmim 14x14 um) from MSK's gate to `vd` sets
a dominant pole of a few MHz. MBL bleeds one I_B into `vd`, so MSK keeps its transconductance at the top
code, where nothing else is dumped. In `.op` at band 0 fine 0 and at band 15 fine 255, `vd` sits 2 to
3 mV from `vs` at tt and ss (against about 100 mV between the former PMOS dump and the sum).

### 3.3 Summing branch, en and iout

MND (4 x 1.8/0.5 um) runs at low Vov, so `vs` stays below 0.5 V at every corner and the NMOS switches
conduct. MNC copies I_ref into the PMOS diode MPD (4.5/0.5 um), and the PMOS starvers are 4 x MPD.
MPX/MNX set the NMOS starvers' gate `vn`, and the NMOS starvers are 4 x MNX, so I_s = 4 I_ref on both
sides. No filter is placed on this branch, because a code change must reach the ring within a few ns.
en = 0 opens MEN under MNC and MNIO and parks `vp` at vdd (MPOFF). The DAC, the dump amplifier and MND
stay on, so `pg` is never kicked by en. MNIO mirrors MNX: iout = I_ref, about 21 uA at 600 MHz (F8).

### 3.4 Ring and output

The inverters are N 4/0.13 and P 10/0.13 um (minimum L, because the range top at ss needs it), and the
starvers have L = 0.5 um. Stage 1 is a NAND with run. run = 0 holds x1 high through an unstarved PMOS
(MPR), the ring stops with x2 = 0 and x3 = 1, and out, three inverters from x1, is 0. run = 1 starts the
ring at a fixed, code-dependent latency.

## 4. Benches

Every bench feeds the leaf from the bias leaf (`xbias vdd 0 ib ibdet bias`, ib_det into a PMOS diode as
the detector presents it), loads iout with the DCC's PMOS diode (52 x 1/2 um) and out with 20 fF of
`cparasitic`. The figures are formed by scripts/post_dco.py, scripts/post_dco_powerup.py and
scripts/post_dith.py, which stop with an error when a measure is missing.

| Bench | Content | Cost a corner |
|---|---|---|
| benches/dco.sp | fine 0 and 255 of every band, (15, 207), (0, 48); K_fine, iout, power and a 64-LSB step near 600 MHz; the filter pole (ac, byp = 0) | 1.8 to 2.9 CPU-min |
| benches/dco_powerup.sp | vdd from 0 V in 100 ns, byp = 1 until 3.2 us, en at 0.5 us, band 0 fine 128; I_ref read as iout | 0.05 CPU-min |
| benches/dith.sp | band 0 near 320 MHz and the band holding 600 MHz, byp = 0; dith and fine0 from kit buffers | 6.7 to 7.0 CPU-min |

In benches/dco.sp the first code runs 70 ns and each later one until 7.5 periods after 3 ns, judged from
an earlier code's frequency, and the frequency is taken over the 3rd to the 7th rising edge of out. The final I_ref of the power-up
bench is an `.op` of the same circuit with byp = 1. That bench uses Gear integration, because trap left
a 1 % drift in the diode current with 5 ns steps.

benches/dith.sp runs each code twice, once with dith = fine0 = 0 and once with the pattern, and takes
the phase of the second run ahead of the first from the rising edges of out. The pattern is an isolated
pair (dith high for one reference period, 40 to 65 ns), four pairs at 1/2 (120 to 320 ns), dith held 1
(370 to 520 ns, the static step) and fine0 held 1 (520 to 670 ns). A pair of the 1/64 pattern is taken
as the isolated pair, read 54 ns after it, because the ring's response to a step has settled within
9 ns and the rest of the 1.6 us period adds only the static phase. The kick is the phase of a pair less
its static effect, in units of one dith step held one reference period (25 ns).

## 5. Measured

Schematic, not extracted. Bias leaf as in spice/bias.spice with the cascoded sinks.

### 5.1 Range

The table lists `python3 scripts/bench.py dco --corner C [--temp T]`.

| Figure | tt 27 C | ss 125 C | ff -40 C | tt -40 C | tt 125 C | ss -40 C | ss 27 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| f_low_mhz | 201.0 | 238.2 | 176.4 | 160.8 | 256.2 | 118.9 | 165.5 | 210.7 | 264.2 |
| f_high_mhz | 968.9 | 874.5 | 1074.7 | 781.9 | 1227.1 | 515.9 | 659.4 | 1305.7 | 1624.8 |
| overlap_min_pct | 30.3 | 27.4 | 32.5 | 32.7 | 27.9 | 32.1 | 29.6 | 30.3 | 27.2 |
| f_15_207_mhz | 960.9 | 868.8 | 1063.5 | 774.7 | 1218.9 | 510.9 | 653.8 | 1293.7 | 1612.5 |
| f_0_48_mhz | 221.1 | 259.2 | 194.5 | 176.8 | 282.7 | 129.5 | 179.7 | 231.9 | 290.8 |
| kfine_khz_600 | 276.1 | 208.8 | 341.2 | 190.6 | 449.0 | 103.3 | 126.4 | 439.2 | 628.0 |
| band_600 (the band holding 600 MHz) | 6 | 6 | 6 | 9 | 3 | 15 | 13 | 4 | 2 |
| iout_ua_600 | 20.8 | 20.7 | 23.5 | 21.7 | 20.8 | 21.1 | 23.3 | 24.0 | 24.8 |
| power_mw_600 | 0.288 | 0.271 | 0.335 | 0.275 | 0.326 | 0.226 | 0.262 | 0.365 | 0.425 |
| run_latency_ps_min | 451.8 | 511.1 | 383.3 | 525.6 | 377.8 | 750.0 | 631.7 | 337.9 | 289.1 |
| run_latency_ps_max | 1225.8 | 1322.6 | 1045.0 | 1509.0 | 944.1 | 2374.4 | 1838.9 | 885.1 | 713.6 |
| step_reach_ns | 7.26 | 7.20 | 5.49 | 7.00 | 7.72 | 4.02 | 5.23 | 5.75 | 8.12 |
| filter_pole_khz | 27.3 | 25.3 | 28.9 | 27.3 | 26.6 | 26.0 | 25.9 | 28.9 | 28.2 |
| CPU-min | 2.60 | 2.50 | 2.54 | 2.72 | 1.83 | 3.13 | 2.94 | 2.13 | 1.86 |

At ss and -40 C no band reaches 600 MHz, so the figures named _600 there are taken at band 15, fine 255
(the bench prints no_band_holds_600 = 1).

The least overlap is 27.2 % (ff, 125 C). f_low and f(0, 48) are below 320 MHz everywhere. f_high and
f(15, 207) are above 600 MHz everywhere except at ss and -40 C (section 6). K_fine at tt is 276 kHz
(limit 210 to 300). `doc/dco_tuning.png` shows fine 0 to 255 of every band from the tt run.

### 5.2 Power-up and bypass

The table lists `python3 scripts/bench.py dco_powerup --corner C [--temp T]`. The error is
|I_ref(t) - I_ref final| / I_ref final, with t from the start of the supply ramp.

| Corner | I_ref final, uA | MBYP, kohm | error at 1 us, % | at 1.5 us, % | at 3 us, % | step at byp's fall, % | CPU-min |
|---|---|---|---|---|---|---|---|
| tt 27 C | 10.28 | 2.56 | 0.0091 | 0.0004 | 0.0004 | -0.014 | 0.03 |
| ss 125 C | 10.07 | 4.29 | 0.0535 | 0.0009 | 0.0005 | -0.012 | 0.03 |
| ff -40 C | 11.51 | 1.39 | 0.0005 | 0.0003 | 0.0003 | -0.015 | 0.03 |
| ss -40 C | 5.71 | 11.36 | 1.3762 | 0.0654 | 0.0000 | -0.011 | 0.04 |
| ff 125 C | 17.39 | 1.30 | 0.0005 | 0.0003 | 0.0003 | -0.022 | 0.03 |

I_ref is within 0.001 % of its final value 3 us after the start of the ramp at every corner (limit
0.05 %). The slowest case is ss at -40 C, where the bias leaf sinks 6.5 uA and MBYP is 11.4 kohm, and
it is within 0.003 % by 2 us. The bypass resistance is the channel conductance of MBYP in `.op`, 1.39
kohm at ff and -40 C (limit 10 kohm). The charge that MBYP releases when byp falls moves I_ref by -0.011
to -0.022 % (about 0.2 LSB at this code), which then decays with the filter's time constant.

### 5.3 Dither

The table lists `python3 scripts/bench.py dith --corner C`. The limit on either kick is 0.25.

| Corner | code (band, fine) | f, MHz | dith step, kHz | dith / fine0 step | kick, 1/64 | kick, 1/2 | CPU-min |
|---|---|---|---|---|---|---|---|
| tt 27 C | 0, 254 | 300.5 | 383.0 | 1.0008 | -0.108 | -0.117 | 6.87 |
| tt 27 C | 6, 100 | 592.4 | 270.0 | 0.9957 | +0.066 | +0.065 | 6.87 |
| ss 125 C | 0, 206 | 317.4 | 369.0 | 1.0011 | -0.050 | -0.047 | 6.97 |
| ss 125 C | 6, 142 | 593.8 | 205.8 | 1.0016 | +0.183 | +0.202 | 6.97 |
| ff -40 C | 0, 254 | 269.7 | 366.2 | 1.0009 | -0.380 | -0.364 | 6.74 |
| ff -40 C | 6, 146 | 591.2 | 331.5 | 0.9994 | -0.162 | -0.167 | 6.74 |

The kick is within 0.25 at tt and ss and near 600 MHz at ff, and is -0.38 at the top of band 0 at ff
and -40 C (not met). Band 0 tops out at 300 MHz at tt and 270 MHz at ff, so the 320 MHz case runs at
fine 254 there. The CPU-minutes cover both codes of a corner.

The shift of `pg` after a pair is below 0.11 uV, so the filtered gate line adds nothing to the kick.
The following cases were run with the isolated pair alone (the deck cut to 125 ns, variants of the
netlist in the run folder). The tt cases ran before I0 was cut to 70 fingers, the ff cases on this
revision.

| Case | Kick, 1/64 |
|---|---|
| tt, band 0 fine 202, without MX | -0.69 |
| same, without MX and MY | -0.68 |
| same, without MX, MD doubled | -1.50 |
| same, without MX, dump switch on `vs` instead of `vd` | 0.00 |
| same, MX as MD (this revision) | -0.09 |
| ff -40 C, band 0 fine 254, this revision | -0.36 |
| same, MS, MD and MX at 0.15 um | -0.33 |
| same, without MX | -0.93 |
| same, dump switch on `vs` | -0.03 |
| same, 50 fF added on the dith source's drain | +2.31 |

The sum dummy MY changes the net kick by 0.02 only, as expected of a charge that enters and leaves the
sum on the two edges. The residual at ff changes little when the switches are halved but strongly with
the capacitance on the source's drain. Its cause is not yet found.

## 6. Not met or not yet shown

- The dither kick at ff and -40 C, band 0 fine 254 is -0.38 (1/64) and -0.36 (1/2), against 0.25. Over
  the six cases it spans -0.38 to +0.20, wider than the window, so MX's size alone cannot center it.
- At ss and -40 C the range tops out at 516 MHz (f_high and f(15, 207) below 600 MHz). The bias
  leaf sinks 6.45 uA there against 10.07 uA at tt and 16.3 uA at ff and 125 C (its own bench), a spread
  of -36 % to +63 %, and the ring's frequency follows the current. I0 was cut from 85 to 70 fingers so
  that f_low and f(0, 48) stay below 320 MHz at ff and 125 C (they were 320.4 and 348.0 MHz). Raising the
  top by the 15 % that ss and -40 C needs would take I_B and I_F up with it, and K_fine at tt is already
  276 of the 300 kHz allowed.
- Code step: a 64-LSB step reaches 90 % of its period change 4.0 to 8.1 ns after the code changes over
  the nine range runs (tt 7.3 ns), against a 5 ns target. The previous revision reached 90 % in the first cycle (2.0 ns at tt)
  because the switching bit's drain charge kicked the sum, and then took 7 to 9 ns to settle within 10 %.
  With that charge gone, the step follows the vs -> vp -> vn mirror chain, whose time constant is about
  2.4 ns at tt.
- K_fine at 600 MHz spans 209 to 341 kHz over tt, ss and ff at their own temperatures and 103 to
  628 kHz over all nine runs (tt 276 is inside 210 to 300). The bias leaf's spread adds to the ring's
  own +-25 % in df/dI, and CAL must absorb both.
- The leaf holds 132 MOS, above the 100 devices aimed at. Each of the 13 steered bits needs seven devices
  (source, two switches, two dummies, an inverter), and the dump amplifier adds seven and CC.
- sf and fs, mismatch (fine DNL), noise and extraction were not run on this revision. The 1/64 pattern
  was not simulated over its full 1.6 us period (section 4).
- The power-up bench keeps run = 0. The ring's own kick on `vs` while SEARCH runs it is not in
  iref_err_pct.

## 7. Changes in this revision

| Change | Reason |
|---|---|
| Port `dith`, one fine0 unit with its own steering cell | the fine word's fraction is carried by a sigma-delta on one unit source (G1) |
| Each source steers between `vs` and `vd`, `vd` held at `vs` by an amplifier and a copy of MND | a toggle of bit 0 with the PMOS dump to vss ran 0.61 LSB above its static mean, because the dumped drain sat near 0.41 V against 0.31 V on the sum (G16) |
| NMOS dump switches, complement inverters, sum dummies MY and drain dummies MX | the dump now sits at 0.3 to 0.45 V, where a PMOS switch gated to 0 V does not conduct; the dummies null the switch charge per toggle pair |
| PMOS bypass MBYP with its inverter and dummy MBYPD | the NMOS bypass did not conduct at pg = 0.8 V (G2, G17) |
| Benches on the bias leaf; benches/dco_powerup.sp and benches/dith.sp | G2, G6, G16 |
