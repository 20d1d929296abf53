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

Schematic, not extracted, fed from the bias leaf.

### 5.1 Range

The table lists `python3 scripts/bench.py dco --corner C --temp T` on the final bias leaf (with its
temperature compensation), run at 05:04 to 05:40 UTC into build/main/dco_C_T; these 15 points are the
ones signoff judges.

| Figure | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C | sf -40 C | sf 27 C | sf 125 C | fs -40 C | fs 27 C | fs 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f_low_mhz | 196.0 | 199.6 | 190.5 | 162.0 | 186.4 | 207.5 | 188.5 | 183.6 | 175.9 | 196.4 | 199.5 | 192.2 | 195.9 | 200.9 | 191.5 |
| f_high_mhz | 892.0 | 965.1 | 1054.8 | 657.3 | 717.1 | 811.5 | 1128.3 | 1185.1 | 1264.3 | 914.9 | 987.5 | 1075.8 | 866.4 | 936.2 | 1024.3 |
| overlap_min_pct | 31.9 | 30.3 | 28.6 | 30.9 | 29.2 | 27.9 | 31.7 | 30.3 | 28.3 | 32.1 | 30.4 | 28.7 | 31.6 | 30.0 | 28.6 |
| f_15_207_mhz | 884.1 | 957.1 | 1046.5 | 651.3 | 711.2 | 805.8 | 1116.6 | 1172.4 | 1252.0 | 906.6 | 979.2 | 1067.2 | 858.8 | 928.6 | 1016.5 |
| f_0_48_mhz | 215.1 | 219.6 | 209.9 | 175.6 | 201.9 | 226.4 | 207.8 | 201.9 | 192.6 | 215.9 | 219.6 | 211.5 | 214.5 | 220.7 | 211.0 |
| kfine_khz_600 | 234.1 | 274.2 | 336.0 | 134.7 | 145.7 | 179.6 | 363.9 | 379.7 | 410.4 | 248.1 | 287.8 | 347.7 | 219.7 | 254.9 | 315.8 |
| band_600 | 7 | 6 | 5 | 13 | 11 | 8 | 5 | 5 | 5 | 7 | 6 | 5 | 7 | 6 | 5 |
| iout_ua_600 | 21.7 | 20.8 | 20.7 | 25.2 | 23.3 | 20.6 | 23.5 | 24.0 | 24.9 | 22.0 | 21.2 | 21.3 | 21.6 | 20.5 | 20.2 |
| power_mw_600 | 0.286 | 0.288 | 0.305 | 0.277 | 0.269 | 0.262 | 0.339 | 0.355 | 0.390 | 0.291 | 0.296 | 0.313 | 0.280 | 0.282 | 0.296 |
| run_latency_ps_min | 471.6 | 453.3 | 428.1 | 612.1 | 587.8 | 546.8 | 369.8 | 361.0 | 346.8 | 450.9 | 433.0 | 407.2 | 494.8 | 477.9 | 453.9 |
| run_latency_ps_max | 1339.4 | 1230.2 | 1094.2 | 1894.2 | 1696.3 | 1431.5 | 1006.6 | 954.0 | 880.5 | 1277.9 | 1168.2 | 1026.4 | 1416.2 | 1312.1 | 1180.7 |
| step_reach_ns | 5.37 | 7.25 | 7.64 | 5.15 | 6.92 | 8.87 | 5.53 | 7.39 | 7.82 | 5.36 | 7.20 | 7.51 | 5.41 | 7.29 | 9.46 |
| filter_pole_khz | 26.4 | 27.3 | 28.1 | 24.4 | 25.3 | 26.0 | 28.6 | 29.6 | 30.4 | 25.9 | 26.7 | 27.5 | 26.9 | 27.8 | 28.7 |
| CPU-min | 2.29 | 2.39 | 2.21 | 2.86 | 2.44 | 2.08 | 2.29 | 2.21 | 1.96 | 2.38 | 2.19 | 2.00 | 2.29 | 2.16 | 2.04 |

f_low is at most 207.5 MHz (ss, 125 C), f_high at least 657.3 MHz (ss, -40 C), and the least
overlap 27.9 %, so range_low, range_high and band_overlap hold at every point on the schematic.
f(15, 207) and f(0, 48) meet the design targets everywhere. K_fine at 600 MHz is 274 kHz at tt (limit
210 to 300) and spans 135 to 410 kHz over the points. `doc/dco_tuning.png` shows fine 0 to 255 of every
band from a tt run on the bias leaf before its temperature compensation (10.07 uA against 10.00 now).
The power-up and dither figures below were measured on that earlier bias leaf as well.

### 5.2 Power-up and bypass

The table lists `python3 scripts/bench.py dco_powerup --corner C --temp T`, run on this revision of the
leaf and its bias leaf (23 Dec 2026, folders /work/scratch/main_pu/C_T, 0.06 to 0.13 CPU-min each). The
reference point is the `.op` with byp = 0, the point the loop settles to, so every figure includes the
offset that the DAC's gate leakage leaves across R1. The drift is (I_ref(t) - I_ref(byp = 0)) /
I_ref(byp = 0) at 1, 2 and 5 us after byp's fall at 3.2 us. The bypass resistance is that of the
switch alone, from a 1 Hz ac probe on `pg` with and without byp, R1's share taken out.

| Corner, temperature | I_ref, uA | pg - ib, uV | bypassed against byp = 0, % | drift 1 us, % | 2 us, % | 5 us, % | bypass, kohm |
|---|---|---|---|---|---|---|---|
| tt 27 C | 10.20 | 215 | +0.246 | +0.205 | +0.173 | +0.103 | 2.55 |
| tt -40 C | 9.66 | 181 | +0.257 | +0.215 | +0.182 | +0.111 | 2.98 |
| tt 125 C | 11.02 | 304 | +0.267 | +0.222 | +0.186 | +0.110 | 2.01 |
| ss 125 C | 9.05 | 236 | +0.213 | +0.180 | +0.153 | +0.094 | 4.03 |
| ss -40 C, 1.14 V | 7.56 | 136 | +0.200 | +0.170 | +0.145 | +0.091 | 15.0 |
| ff -40 C | 12.04 | 177 | +0.240 | +0.197 | +0.165 | +0.096 | 1.40 |
| ff 125 C | 13.19 | 264 | +0.224 | +0.183 | +0.151 | +0.085 | 1.22 |

The bypassed line settles within 0.01 % of its own point by 1.5 us after the start of the ramp at
every corner but ss at -40 C, where it is 0.13 % off at 1.5 us and within 0.01 % at 2.5 us. It then sits 0.20 to 0.27 % above the byp = 0 point, because the
gate leakage of the sources (about 0.35 nA at tt) flows through R1 only while byp = 0. After byp's fall
I_ref drifts down towards that point at about 0.03 %/us between 1 and 2 us, six times the
0.005 %/us that the architecture allows from lock on, and is still 0.09 to 0.11 % high 5 us after the
fall (design-review K2). The PMOS bypass measures 15.0 kohm at ss, -40 C, 1.14 V, over the 10 kohm
limit (K12). Both stand in `signoff/pending` (gate_line_drift, byp_error).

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
- On the bias leaf before its temperature compensation the range topped out at 516 MHz at ss and
  -40 C, because that leaf sank 6.45 uA there. The compensated leaf holds 9.39 to 10.64 uA everywhere,
  and the DCO now reaches 657 MHz there (section 5.1). I0 was cut from 85 to 70 fingers so that f_low and
  f(0, 48) stay below 320 MHz at ff and 125 C on the earlier leaf (they were 320.4 and 348.0 MHz).
- Code step: a 64-LSB step reaches 90 % of its period change 5.2 to 9.5 ns after the code changes over
  the 15 range runs of section 5.1 (tt 7.3 ns), against a 5 ns target. The previous revision reached 90 % in the first cycle (2.0 ns at tt)
  because the switching bit's drain charge kicked the sum, and then took 7 to 9 ns to settle within 10 %.
  With that charge gone, the step follows the vs -> vp -> vn mirror chain, whose time constant is about
  2.4 ns at tt.
- K_fine at 600 MHz spans 180 to 364 kHz over tt, ss and ff at their own temperatures and 135 to
  410 kHz over the 15 runs (tt 274 is inside 210 to 300). CAL must absorb the ring's own spread in df/dI.
- The leaf holds 132 MOS, above the 100 devices aimed at. Each of the 13 steered bits needs seven devices
  (source, two switches, two dummies, an inverter), and the dump amplifier adds seven and CC.
- Mismatch (fine DNL), noise and extraction were not run on this revision. The 1/64 pattern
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
