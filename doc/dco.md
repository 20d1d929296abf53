# DCO leaf (xschem/dco.sch)

## 1. Design

The DCO is a type-2 current-starved three-stage ring (Maymandi-Nejad and Sachdev, "A Monotonic Digitally
Controlled Delay Element", Sections II, III, V). The reference current I_ref = I0 + band·I_B +
(fine + dith)·I_F is summed in the NMOS diode MND on node `vs`. The NMOS starvers sit directly on `vs`,
and MNC copies I_ref into the PMOS diode MPD (node `vp`), which drives the PMOS starvers. The ring's nodes
therefore see the same capacitance at every code. Every DAC source runs at every code and is steered by
PMOS switches either into `vs` or into a dump node `vd`, which a small amplifier holds at the voltage of
`vs`, so a source's drain does not move when its bit toggles.

The DAC's gate line `pg` is set by a mirror from the bias leaf's `ib`. Its RC filter sits on the gate of
one NMOS (MNF), which feeds the diode on `pg`, so the sources' gate leakage flows into a low-impedance
diode and not across the filter's resistor. en and run reach the ring through latches that are
transparent while out is low.

The sizes are set by the jitter row (at most 15 ps rms, 10 kHz to 20 MHz, at 600 MHz and every corner;
Wardco: specification, The check). White relative noise of the path goes as gm/Id over I, so the branch,
the DAC, the starvers and the ring are four times (m = 4) the first sizing, with the path's devices near
gm/Id 8. I_ref at the 600 MHz code is 0.91 mA at tt and 0.87 (ss) to 1.01 mA (ff) (section 5.7). The band, I0 and pg-diode fingers are
0.6/4 µm and the fine and dith fingers 0.3/14 µm, long against flicker. The gate line's filter capacitor
C1 is sized for the drift after byp's fall and takes 0.058 mm² of cap_cmim. The leaf contains 150 MOS,
1 rppd, 2 cap_cmim and 3 `cparasitic` wire loads (8 fF on each ring node, until drawn).

## 2. Ports

The port list is fixed in Wardco: interfaces between the blocks (Leaves) and matches the subcircuit line
of spice/dco.spice. The table gives each port's function.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| ib | in | PMOS diode MPB; the bias leaf sinks about 10 µA from it |
| en | in | 1 powers the copy of I_ref to the ring and iout; a rise passes at once, a fall is taken in the sample after x1 rises |
| run | in | 0 stops the ring after the pulse in progress with out = 0, 1 starts it at once; a fall is taken in the sample after x1 rises |
| byp | in | 1 shorts the gate-line filter (power-up to the aligned restart after SEARCH) |
| band3..band0 | in | band word, I_B per LSB |
| fine7..fine0 | in | fine word, I_F per LSB |
| dith | in | one more I_F, driven by the sigma-delta on the fine fraction at 40 MHz |
| out | out | full-swing clock, rated for about 20 fF |
| iout | out | NMOS drain sinking I_ref / 37.6 from the DCC's PMOS diode |

## 3. Circuit

### 3.1 Gate line and bypass

`ib` is the PMOS diode MPB (12 fingers of 0.3/2 µm). MPM (192 of the same fingers) mirrors 16·ib
into the NMOS diode MNB (8 x 4/2 µm, node `nb`), eight units of MNF at 2·ib each. The 16·ib let C1
follow `nb` within about 1 µs of en at power-up. R1 (rppd 0.5/1800 µm, about 0.93 MΩ) and C1
(cap_cmim 240 x 240 µm, 86 pF, to vss) filter `nb` into `ngf`, with R1·C1 about 80 µs and a pole near
2 kHz. `ngf` drives only MNF (16 x 4/2 µm, so 32·ib, about 320 µA at tt), which feeds the pg diode MPG
(8 x 48 fingers of 0.6/4 µm). MCG (48 x 10/10 µm, 4,800 µm² of PMOS capacitor to vdd) and the DAC's
gates put the pole of `pg` near 1.4 MHz.

Only MNF's 128 µm² of gate leaks through R1, so the settled `ngf` sits close to `nb` (design review
K2, K11). The DAC's own leakage, about ten times larger, is supplied by MPG. Right after byp's fall
`ngf` drifts at MNF's gate leakage over C1, whatever R1 is, so C1 is sized for that drift. At 86 pF it
stays below the 0.005 %/µs budget at the seven points of section 5.2, where 43 pF left 0.0055 %/µs at ff and -40 °C
(Design failures, "The gate line on the larger driver: drift and settling"). R1 at 0.93 MΩ puts the
pole near 2 kHz with this C1, and the static offset R1·I_leak is half that of the first sizing's
1.9 MΩ. MNF runs at 32·ib because the driver's relative noise on `pg` falls with its current. The gate
line has no cascode, because one biased from a separate node put MNF in triode and added that node's
noise to `pg`.

The bypass is a transmission gate across R1, on while byp = 1. It is led by the NMOS MBYN (8/0.13 µm),
because `ngf` sits near 0.46 V, where a PMOS alone opens at ss and -40 °C (K12). MBYN is 8 µm wide so
that C1 follows `nb` while it charges. At 2 µm (3.2 kΩ) `ngf` lagged `nb` by 20 mV at ss and 125 °C,
and I_ref was 5.1 % off 1 µs after en. The PMOS MBYP (1/0.13 µm) is kept small, because its well leaks
into `ngf` at 125 °C. The inverter MBIP/MBIN makes `bypn`. The half-size dummies MBYND (4/0.13 µm) and
MBYPD (0.5/0.13 µm), with source and drain on `ngf` and gated opposite to their switches, take back the
channel charge released when byp falls.

### 3.2 DAC and steering

Every source is a PMOS on `pg` built from unit fingers, m = 4. I0 is 4 x 70 fingers of 0.6/4 µm and
is always on the sum. The band sources are 4 x 27 (band0) to 4 x 216 (band3) fingers of 0.6/4 µm. The
fine sources are 4 x 1 (fine0) to 4 x 128 (fine7) fingers of 0.3/14 µm, and the dith source is one
fine0 unit. From the branch currents of the noise run at tt (section 5.7), I_B is about 90 µA, I_F
about 0.52 µA and I0 about 235 µA, so I_B is about 68 % of the fine span.

Each fine and dith bit has its own cell of seven devices (for bit fine0: MFINE0, MSFINE0, ..., on nets
dfine0 and fine0_n). A band cell has no dummies MX and MY, because the band does not change while
locked. The devices of a cell are listed below.

| Device | Connection | Purpose |
|---|---|---|
| M<bit> | pg -> d<bit> | unit source |
| MS<bit> | d<bit> -> vs, gate <bit>_n | PMOS switch to the sum, on at 1 |
| MD<bit> | d<bit> -> vd, gate <bit> | PMOS switch to the dump, on at 0, the size of MS |
| MX<bit> | source and drain on d<bit>, gate <bit> | drain-side dummy, the size of MD |
| MY<bit> | source and drain on vs, gate <bit> | half-size dummy on the sum, gated opposite to MS |
| MIP<bit>, MIN<bit> | <bit> -> <bit>_n | complement |

The switches are PMOS because their Vsg is the source's drain voltage (0.6 to 0.8 V). With `vs` near
0.5 V an NMOS switch sat in subthreshold at ss and -40 °C from the body effect. The complement lags the
bit by one inverter, so at a rising bit the drain is isolated for one inverter delay, and at a falling
bit both switches conduct for that time.

The dump node `vd` is held at `vs` by an NMOS pair MO1 (input `vd`) and MO2 (input `vs`), 4 x 1/1 µm in
weak inversion, with the tail MOT (4 x 1/4 µm, a small copy of MND on `vs`) and the mirror load MO3/MO4
(4 x 1/2 µm). Its output `g` drives the sink MSK (16 x 4/1 µm, half of MND), so `g` stays above the
pair's tail at the top code. CC (cap_cmim 28 x 28 µm) from `g` to `vd` sets the dominant pole. MBL
bleeds 3·I_B (4 x 81 fingers) into `vd`, so MSK keeps its transconductance at the top code, where
nothing else is dumped.

### 3.3 Summing branch, en and iout

MND (32 x 4/1 µm) runs near gm/Id 8, with L = 1 µm against flicker. The NMOS starvers (32 x 2/0.5 µm a
stage) take their gate from `vs` and carry about 0.6·I_ref. At L = 0.5 µm their channel does not hold
the starved node as a rail. MNC (32 x 4/1 µm, 1:1 with MND) copies I_ref into MPD (32 x 6.5/0.5 µm,
gm/Id about 7.5), and the PMOS starvers (20 x 6.5/0.5 µm a stage, 5/8 of MPD) balance the NMOS side.
One mirror stage thus lies between the sum and the ring. No filter is placed on this branch, because a
code change must reach the ring within 5 ns.

A latched en = 0 (`enl`) opens MEN (4 x 24/0.13 µm) under MNC and MNIO and parks `vp` at vdd through
MPOFF. The DAC, the dump amplifier and MND stay on, so `pg` and `vs` are not kicked by a standby exit.
MNIO (3.4/1 µm) on `vs` sinks iout = I_ref / 37.6.

### 3.4 Stop latch

en and run reach the ring through two latches. Their rises pass at once, and their falls are taken
only in a sample pulse `smpn` (active low), once a cycle, just after x1 rises. At that point the ring
has committed out's fall, and x1 stays high for about 0.45 ns at ss (0.75 ns at tt) before it falls
again, which is the time the latch has to bring runl down. The pin itself falls 0.35 ns (tt) to about
0.5 ns (ss) after x1 rises, because ob2 rises slowly (section 3.5). At ss x1 starts its next fall about
when out falls at the pin, so a sample taken after the pin's fall would cut the next pulse. A fall that
misses the sample waits for the next one, so the ring then passes one more whole pulse.

`smpn` is NAND(ob2t, d3), where d1 to d3 are three inverters of L 0.15 µm after ob2t, the latch's copy
of ob2 at the usual threshold (MPT/MNT). The NAND's 2 µm NMOS give a sharp fall into the switches.

In the run latch (node `gonl`, high when stopped), MGN1/MGN2 pull `gonl` low as soon as en and run are
both high. MGP1/MGP2 charge `kr` when either is low, and MSRP passes `kr` to `gonl` only inside the
sample. The switch sits on the `gonl` side, so the charge of `kr` never reaches `gonl` between samples.
`gonl` drives three stages to runl (MRB1P/MRB1N to `fb`, MRB2P/MRB2N to `rb`, MRLP/MRLN to runl, which
carries 0.15 pF of MNR and MPR gate), so `gonl` stays light. The keepers MKRP/MKRN (0.5/0.13 µm) close
the loop from `fb`. MKRS turns the pull-down keeper off inside the sample, so a fall caught late in the
sample resolves within tens of ps instead of fighting the keeper.

The en latch (node `ennl`) is built the same way. MENN pulls `ennl` low when en rises, and MEP, MSEP
charge it in the sample. MSER also opens it while `fb` is low, that is while runl holds the ring, so an
en fall after a stop passes at once. MPF pulls `gonl` high while `efb` is low. en falls reach `efb` only
in a sample or with the ring held, so MPF never cuts a pulse; it covers a fall of en that the en latch
takes and the run latch misses.

A stopped clock would leave a sampling latch opaque, and the DC solution with run = 0 would then also
hold a running ring at its DC point. The idle detector prevents this. MIC (0.15/10 µm) charges `idle`
(MIK, a 4/2 µm MOS capacitor) slowly, and MID, gated by d1, discharges it every cycle. `idlen` opens
both latches (MSRI, MSEI) when the ring has not run for some tens of ns, and at DC, so run = 0 has one
DC solution, the stopped ring (x1 high, x2 = 0, x3 = 1, out 0). The charge time is far beyond the
slowest ring period, about 9 ns in band 0. A run pulse shorter than one period just after a long stop
could still be cut, because `idle` is high while the first pulse starts. The logic holds run for many
reference cycles.

### 3.5 Ring and output

The inverters are 4 x 8.5/0.15 µm (NMOS) and 4 x 20.5/0.15 µm (PMOS). At L 0.13 µm their off-state
leakage at ff, 125 °C and 1.14 V took as much current as a low band's starvers supply, and the ring
settled at its DC point in band 4. Of the fixes tried (m = 5 or 6, L 0.15 or 0.18 µm), L 0.15 µm loses
the least at the top of the range (Design failures, "The ring settles at its DC point at ff, 125 °C,
1.14 V"), and the range still reaches 600 MHz at ss and -40 °C (section 5.1). Stage 1 is a NAND with
`runl`: MNI1 (4 x 17/0.15 µm) and MNR (4 x 17/0.13 µm) in series over the NMOS starver, and MPR
(4 x 0.5/0.13 µm), which holds x1 high while `runl` = 0. The ring then stops with x2 = 0 and x3 = 1, and out is 0. The output buffer is
three inverters from x1 (ob1, ob2, out). The first (N 1.5 µm, P 0.5 µm) has its threshold below the
ring's DC point, so at DC the latch sees x1 high and run = 0 has one solution, the stopped ring. ob1
therefore rises slowly, and the second inverter's threshold sets when out rises: at N 4.4 µm, P 0.6 µm
it is low, and out is high for 50.2 % of the period at 600 MHz at tt (48.4 to 53.8 % over the five
corners at the DCC's mid code, output-path bench `benches/duty_path.sp`, `python3 scripts/bench.py duty_path
--corner C` recorded in a902cc0, 23 Dec 2026). With the earlier 1.5/3.5 µm it was 37.7 %, out of the DCC's reach.

## 4. Benches

Every bench feeds the leaf from the bias leaf (`xbias vdd 0 ib ibdet bias`, ib_det into a PMOS diode),
loads iout with the DCC's PMOS diode (52 x 1/2 µm) and out with 20 fF of `cparasitic`, and runs at
byp = 0, the point the loop settles to, unless stated. Each is run by `python3 scripts/bench.py BLOCK
--corner C [--temp T] --folder DIR`, which stops with an error when a measure or figure is missing. The
benches are listed below.

| Bench | Content |
|---|---|
| benches/dco.sp | fine 0 and 255 of every band, (15, 207) and (0, 48), in four parts run side by side (scripts/pre_dco.py); in the band holding 600 MHz, f, iout and power at the 600 MHz code, K_fine from ±16 LSB and a 64-LSB step at 25 ns; the pole of v(ngf)/v(nb) by ac; figures by scripts/post_dco.py |
| benches/dco_powerup.sp | vdd from 0 V in 100 ns, byp = 1 until 3.2 µs, en at 322.5 ns (BIAS_WAIT's first edge after rst_n at 300 ns), band 0 fine 128, ring stopped; `.op` at byp = 0 and 1, the offset ngf - nb, the bypass by a 1 Hz probe on `ngf`; I_ref at the opening of the first band trial's window (597.5 ns) and the first fine trial's (1597.5 ns) and its mean over each window; ngf - nb 0.2 µs after byp's fall; the drift 1, 2 and 5 µs after the fall and its rate (Gear) |
| benches/dco_stop.sp | band 7 fine 166; run, then en, falls at every phase of one period after the 3rd rise of out, in equal steps of at most 45 ps, one transient a phase, each to 2.5 periods past the fall; narrowest pulse of out over every case in % of the period, the most and fewest edges after the fall, the highest final level (scripts/post_dco_stop.py) |
| benches/dco_supply_step.sp | locked state at band 0 fine 128, ring stopped; vdd steps up 10 mV in 1 ns at 10 µs; I_ref's peak moves (printed) and its move 0.1, 1, 10, 30 and 59.9 µs after the step (in run.log) |
| benches/dith.sp | band 0 at the even fine code nearest 320 MHz, and near 600 MHz in the last band whose fine 0 lies below it; dith and fine0 from kit buffers; kick of a toggle pair against its static step; figures by scripts/post_dith.py |
| benches/fine.sp | every fine code of the lowest band, the band holding 600 MHz and the top band: `vs` by a DC sweep, frequency against `vs` by transients at 17 knots and 3 left-out codes a band; step ratios by scripts/post_fine.py (rows fine_monotonic and fine_step) |
| benches/dco_msb.sp | `.op` of fine 0, 127, 128 and 255 in band 7 at one mismatch seed; the LSB current and the 127 -> 128 step in mean LSBs; scripts/msb_sigma.py runs it over 40 seeds (design review G9) |
| benches/noise/*, scripts/noise.py | jitter at 600 MHz by source (below) |

Every bench that holds the leaf at byp = 0 solves at reltol 1e-4, because at 1e-3 the DC point of
`ngf`, fed through R1, stopped up to 6 mV short (4 % of I_ref). When Newton, gmin and source stepping
all fail, the DC point comes from a pseudo-transient (`optran 1 1 1 1u 1m 0`) of 1 ms in 1-µs steps.
The default of 10 µs is far shorter than R1·C1 and left `ngf` at 0.05 V in place of 0.50 V (bands 3
and 4 at ss, -40 °C). Every deck of the table carries this line.

benches/dith.sp finds its codes with short runs of 130 ns, which hold eight periods of band 0 at ss and
-40 °C (about 110 MHz). Band 0 now ends below 320 MHz at every point run, so its lower code runs at
fine 254, the top of band 0. The bench runs each code twice, once with dith = fine0 = 0 and once with the pattern, and takes
the phase of the second run ahead of the first from the rising edges of out. The pattern is an isolated
pair (dith high for one reference period, 40 to 65 ns), four pairs at 1/2 (120 to 320 ns), dith held 1
(370 to 520 ns, the static step) and fine0 held 1 (520 to 670 ns). The isolated pair stands for one
period of the 1/64 pattern and is read 54 ns after it, because the ring settles from a code step within
9 ns. The kick is the phase of a pair less its static effect, in units of one dith step held one
reference period (25 ns). Its limit is 0.25 (Wardco architecture, dco row).

The fine bench rests on the type-2 property: the ring sees the code only through I_ref, so its
frequency is a function of the summing node `vs` alone (the PMOS starvers follow through MNC and MPD).
Each band's 256 fine codes are solved in one warm-started DC sweep, with the bits split from a code
voltage by B sources. The lowest band (0) and the top band (15) run first. The band holding 600 MHz is
predicted from their four band ends (a cubic of ln f against ln I_ref), the predicted band and its
neighbours are probed at fine 128, and the one nearest 600 MHz is taken. Each band then gets
transients at 17 knots (0, 16, ..., 240, 255) and at fine 8, 136 and 248, which are left out of the
interpolation. Every transient starts the ring from its stopped state and takes the frequency from
the second to the fourth rise of out. A not-a-knot cubic spline of frequency against `vs` through the
knots gives every code's frequency. The step ratio is each step over the band's nominal step
(f(255) - f(0))/255, and step_min_ratio and step_max_ratio are the worst of the three bands. A
left-out code more than 0.1 nominal step off the spline fails the bench. The time step of a run is
1/50 of the period that iout predicts, so the trap rule's phase error stays a smooth function of `vs`.
The two upper bands run at reltol 3e-6, because the step control scattered the frequency by 19 ppm from
code to code at 1e-5 (Design failures, "Fine bench: knot frequencies scattered by the time-step
control"). The lowest band, whose fine step is about 1,800 ppm, runs at 1e-4. The `.nodeset` on the
dump amplifier and the stopped ring only speeds up each transient's DC point.

`python3 scripts/noise.py --corner C --folder DIR` runs the decks of benches/noise on the fixture
dco_fixture.spice (the leaf on its bias leaf, byp = 0). dco_freq.sp finds the code for 600 MHz, K_fine
and dlnf/dlnI. dco_isf.sp takes the ISF from 1 fC charge kicks. dco_noise.sp runs `.noise` of the path
with the ring stopped at the probe kn·v(vs) - kp·v(vp). tdc_line.sp and refrx_edge.sp give the TDC's τ
and the receiver's edge. The loop transfer comes from model/loop.py at g = 0.12, 0.16 and 0.20, and
jitter_ps is the worst gain. The method and its approximations are in Noise bench (sections 1 and 3).
Every noise figure is an estimate from simulated sensitivities and device noise.

## 5. Measured

Every figure below is from the schematic with wire loads, not extracted, on the bias leaf, at the sizing
of commit 47f770f, run on 23 December 2026 with one ngspice thread a run and recorded in 714c604. Most ran on 47f770f
from 08:51 UTC. Two sets of dco bench runs (08:31 and 08:42) ran on the same netlists just before that
commit, the first with a dco deck that lacked the optran line.

### 5.1 Range and fine step

The `signoff run` of the dco bench at the 15 signoff points (tt, ss, ff, sf, fs at -40, 27 and 125 °C)
was not in when this revision was written (no build/signoff/wardco at 10:30 UTC), so none of those
points is shown here. The table lists `python3 scripts/bench.py dco --corner C [--temp T]` at the six
points that were run.

| Figure | ss -40 °C, 1.14 V | ss_fastpass 27 °C | ff 125 °C, 1.26 V | ff_hot_lowv 125 °C, 1.14 V | ff_slowpass 27 °C | Limit |
|---|---|---|---|---|---|---|
| run folder | r3/dco_ss_m40 | f/dco_ss_fastpass | r2/dco_ff_125 | r2/dco_ff_hot_lowv | f/dco_ff_slowpass | |
| f_low_mhz | 109.3 | 159.1 | 122.8 | 137.3 | 110.0 | <= 320 |
| f_high_mhz | 663.8 | 876.6 | 1329.0 | 1243.1 | 1010.7 | >= 600 |
| overlap_min_pct | 30.7 | 30.2 | 30.6 | 30.8 | 33.5 | >= 20 |
| f_15_207_mhz | 656.2 | 868.4 | 1315.4 | 1232.3 | 996.4 | >= 600 |
| f_0_48_mhz | 120.2 | 175.5 | 137.2 | 154.4 | 120.7 | <= 320 |
| kfine_khz_600 | 167.8 | 236.3 | 577.0 | 522.0 | 374.9 | 210 to 300 |
| band_600 | 14 | 8 | 5 | 5 | 8 | |
| iout_ua_600 | 32.8 | 27.7 | 24.2 | 21.1 | 25.8 | |
| power_mw_600 | 4.83 | 5.17 | 5.96 | 4.89 | 5.24 | <= 1.5 |
| step_reach_ns | 2.63 | 2.75 | 3.08 | 3.08 | 2.77 | <= 5 |
| filter_pole_khz | 1.66 | 2.44 | 2.37 | 2.37 | 1.63 | |
| run_latency_ps_max | 5396 | 3569 | 2287 | 2328 | 3158 | |

r3/dco_ss_cold (ss_cold, the same ss, -40 °C, 1.14 V point) gave the same figures to every printed
digit. The range rows and the design targets hold at these points, and the 64-LSB step reaches 90 % in
the first cycles. K_fine is outside its window at four of the six points. The noise runs of section 5.7
give K_fine at 600 MHz of 326 kHz at tt, 240 kHz at ss (125 °C), 405 kHz at ff (-40 °C), 336 kHz at sf
and 315 kHz at fs.

### 5.2 Power-up and bypass

The table lists `python3 scripts/bench.py dco_powerup --corner C [--temp T]` (recorded in
714c604). Every figure is taken against the `.op` with byp = 0, the point the loop settles
to. The drift rate is (drift at 1 µs - drift at 5 µs) / 4 µs.

| Point | I_ref / 37.6 (µA) | ngf - nb (µV) | bypassed against byp = 0 (%) | error at 1.5 µs (%) | drift 1 µs (%) | drift 5 µs (%) | drift rate (%/µs) | bypass (kΩ) |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 9.064 | -161.5 | +0.106 | 0.104 | +0.104 | +0.099 | 0.0013 | 0.27 |
| tt -40 °C | 8.926 | -102.4 | +0.084 | 0.084 | +0.082 | +0.078 | 0.0010 | 0.29 |
| tt 125 °C | 9.210 | -170.6 | +0.082 | 0.070 | +0.080 | +0.077 | 0.0010 | 0.27 |
| ss 125 °C, 1.14 V | 8.066 | +9.2 | -0.005 | 0.183 | -0.005 | -0.005 | 0.0000 | 0.59 |
| ss -40 °C, 1.14 V | 7.549 | -42.9 | +0.037 | 0.099 | +0.036 | +0.035 | 0.0004 | 0.96 |
| ff -40 °C, 1.26 V | 10.426 | -220.8 | +0.175 | 0.175 | +0.170 | +0.160 | 0.0026 | 0.15 |
| ff 125 °C, 1.26 V | 10.445 | -673.7 | +0.315 | 0.314 | +0.309 | +0.291 | 0.0046 | 0.17 |

The drift stays below 0.005 %/µs at every point, closest at ff and 125 °C. The bypass is at most
0.96 kΩ (ss, -40 °C, 1.14 V) against 10 kΩ. The bypassed line sits up to 0.315 % above the byp = 0
point, because MNF's gate leakage flows through R1 only while byp = 0, so the 0.05 % asked at byp's
fall holds only at ss. At ss the error 1 µs after the start of the ramp (0.5 µs after en) is 3.7 to
4.6 %, and it is within 0.2 % at 1.5 µs.

The table was made with the bench of 714c604 (en at 0.5 µs). The bench now raises en on BIAS_WAIT's
first edge (322.5 ns) and prints I_ref at the first band and fine trials, ngf - nb 0.2 µs after byp's
fall and the drift rate (ae57b0f); it has not been run on this leaf in that form.

A gate line with R1 at 50 kΩ and boosters that charge C1 and `pg` while RESET holds en low (commit
50947e4) met K15 and K16 at the nine points (bypassed against filtered +0.0003 to +0.012 %, I_ref
within 0.63 % at the first band trial, lock 6.65 µs at ss, N = 15 in the reset bench by hand), but the
noise bench gave 18.9 ps at ff, of which the gate line 12.4 ps, because the filter's pole moved from
2 kHz to 37 kHz. That revision was withdrawn (Design failures, "R1 at 50 kΩ lets the bias noise
through").

### 5.3 Stop

The leaf is the DCO of 00415db. The sampled latch of 4354c2f that the figures below were run on is
withdrawn, because the band0_weight fault's copy of it stopped the dco bench at ss, -40 °C (Design
failures, "The sampled stop latch made the band0_weight fault uncatchable"). Its description in
section 3 is kept for the next revision.

The table lists `python3 scripts/bench.py dco_stop --corner C` on commit 4354c2f (24 December 2026),
at band 7 fine 166. Each sweep puts the fall at every phase of one period in steps of at most 50 ps,
one transient a phase. Edges after the fall count rising and falling edges of out.

| Corner | f (MHz) | cases a sweep | narrowest pulse, run (% of period) | narrowest pulse, en (%) | edges after the fall (fewest, most) | highest final level (V) | CPU-min |
|---|---|---|---|---|---|---|---|
| tt 27 °C | 627.3 | 36 | 50.2 | 50.2 | 1, 3 | 7e-8 | 9.40 |
| ss 125 °C | 600.5 | 38 | 53.3 | 53.3 | 1, 3 | 8e-7 | 9.91 |

The narrowest pulse equals the ring's own high time at every phase, so no cut pulse reaches out, and
out ends low in every case. A fall that misses the sample passes one more whole pulse (three edges).
The frequency is from the sweep's own early cycles. On the old single-phase deck the period at tt moved
from 1.58784 ns to 1.58772 ns (+0.008 % in frequency) with the new latch. After a stop, `idlen` falls
71 ns after the last edge at tt. ff and the crossings were not run.

### 5.4 Supply step

`python3 scripts/bench.py dco_supply_step --corner tt` (recorded in 714c604) gave a peak move
of I_ref of +1.33 % (no move down). I_ref then sits 0.50 % above its value before the step 0.1 µs after
it, 0.55 % at 1 µs, 0.57 % at 10 µs, 0.60 % at 30 µs and 0.64 % at 59.9 µs (move_pct in run.log).

### 5.5 Dither

The table lists `python3 scripts/bench.py dith --corner C` (recorded in 714c604). The limit on
either kick is 0.25.

| Corner | code (band, fine) | f (MHz) | dith step (kHz) | dith / fine0 step | kick, 1/64 | kick, 1/2 |
|---|---|---|---|---|---|---|
| tt 27 °C | 0, 254 | 225.7 | 359.1 | 1.0003 | +0.091 | +0.098 |
| tt 27 °C | 7, 78 | 600.8 | 326.6 | 0.9998 | +0.116 | +0.097 |
| ss 125 °C | 0, 254 | 239.1 | 370.9 | 1.0000 | +0.110 | +0.104 |
| ss 125 °C | 7, 164 | 600.9 | 241.3 | 1.0010 | +0.116 | +0.097 |
| ff -40 °C | 0, 254 | 218.7 | 325.4 | 1.0005 | +0.143 | +0.107 |
| ff -40 °C | 7, 108 | 600.1 | 406.4 | 0.9997 | +0.096 | +0.083 |

Every kick is within 0.25. The shift of `pg` after a pair is at most 0.23 µV. The crossings ss_cold,
ff_hot_lowv, ss_fastpass and ff_slowpass were not run on this revision.

### 5.6 Fine MSB step over mismatch

`python3 scripts/msb_sigma.py --corner ff --seeds 40 --jobs 1` (recorded in 714c604) gave a
127 -> 128 step of 0.975 LSB mean, σ 0.072 LSB, 0.830 to 1.103 LSB over the 40 seeds (limits 0 and 2,
design review G9).

### 5.7 Noise

The table lists jitter_ps and the DCO path from `python3 scripts/noise.py --corner C --folder
DIR` (recorded in 714c604). Both are estimates from simulated sensitivities and device noise. The worst gain
is g = 0.12 at every corner. The figures by source are in Noise bench, section 2.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| jitter_ps (ps rms, row 15) | 11.49 | 9.94 | 12.27 | 11.38 | 12.27 |
| DCO path, every source (ps rms) | 11.35 | 9.62 | 12.20 | 11.24 | 12.14 |
| code (band, fine) | 7, 76 | 7, 160 | 7, 108 | 7, 37 | 7, 116 |
| I_ref at the code (µA) | 906 | 865 | 1009 | 932 | 878 |

I_ref at the code is interpolated from the two `.op` points 16 LSB either side of it. The tt run
printed its figures and then exited with status 1, because matplotlib was missing for its `--plot`.

### 5.8 CPU time

The table gives the CPU-minutes of each bench, from the `# cpu_user` line of the run's .out file and
the bench's own `# bench ... CPU-min` line, which is the wall time of its ngspice run.

| Bench | Runs | cpu_user (min a run) | bench's own (min a run) |
|---|---|---|---|
| dco | 6 | 5.77 to 9.52 (r3 not timed) | 5.79 to 9.59 |
| dco_powerup | 7 | 0.17 to 0.28 | 0.17 to 0.28 |
| dco_stop (phase sweeps) | 2 | 9.36 to 9.87 | 9.40 to 9.91 |
| dco_supply_step | 1 | 0.28 | 0.28 |
| dith | 3 | 20.5 to 23.5 | 20.9 to 24.0 |
| dco_msb, 40 seeds | 1 | 4.84 in all | |
| fine | 2 | | 3.97 to 4.04 |
| noise | 5 | 4.36 to 5.10 | 4.33 to 5.07 (ngspice only) |

### 5.9 Fine steps

The table lists `python3 scripts/bench.py fine --corner C` without mismatch, run on 24 December 2026
on the DCO of 00415db with the bench of 389f785 (the DC sweep of the 600 MHz band then still solved at
reltol 3e-6, the same solution). Every figure is from the schematic with wire loads, not extracted.
ff, sf and fs and the mismatch seeds are not shown (section 6).

| Figure | tt | ss | Limit |
|---|---|---|---|
| step_min_ratio | 0.897 (band 0, fine 31) | 0.698 (band 15, fine 127) | >= 0 |
| step_max_ratio | 1.078 (band 0, fine 254) | 1.058 (band 7, fine 0) | <= 2 |
| msb_step_ratio_min | 0.930 | 0.698 | |
| left_out_miss_steps | 0.064 | 0.049 | <= 0.1 |
| band_600, K_fine there (kHz) | 7, 321.7 | 7, 245.3 | |
| CPU-minutes | 3.97 | 4.04 | |

The MSB step (fine 127 to 128) is the smallest step at ss, 0.70 of the nominal step in the top band.
With fine7 drawn one unit short (the fault fine7_unit) the tt run gives step_min_ratio -0.067.

## 6. Not met or not yet shown

- K_fine at 600 MHz lies outside 210 to 300 kHz at tt (326 kHz), ff (405), sf (336), fs (315),
  ss -40 °C (168), ff 125 °C (577), ff_hot_lowv (522) and ff_slowpass (375). It is inside at ss
  125 °C (240) and ss_fastpass (236).
- DCO power at the 600 MHz code is 4.83 to 5.96 mW against the architecture's 1.5 mW share. The jitter
  row needed about 0.9 mA in the branch.
- The DCO path is 11.35 ps at tt, 12.20 ps at ff, 11.24 ps at sf and 12.14 ps at fs against its 11 ps
  budget (9.62 ps at ss). jitter_ps meets the 15 ps row at every corner.
- byp_error: the bypassed line sits +0.08 to +0.32 % off the byp = 0 point at tt and ff, against
  0.05 % at byp's fall. It is within 0.05 % at ss only.
- dco_stop was run at tt and ss only, not at ff or the crossings.
- The 15 signoff points of the dco bench (range_low, range_high, band_overlap) are not shown in this
  revision, because the `signoff run` was not in. Neither are sf and fs in any DCO bench other than
  noise.
- The dith bench was not run at the crossings, and its lower code runs at 218 to 239 MHz, the top of
  band 0, not near 320 MHz.
- The fine bench ran at tt and ss only, without mismatch. At ff and sf its DC points at reltol 3e-6 fell
  to the pseudo-transient and the runs did not finish (Design failures, "Fine bench: DC points at
  reltol 3e-6"). fs and the five seeds of each corner were not run, and the fine rows are met on the
  schematic at tt and ss only.
- The power-up, stop, supply step and MSB benches were run at the points named only. Extraction was not
  run.

## 7. Changes in this revision

Against the first DCO, the branch, DAC, starvers and ring are four times the first sizing (m = 4), with
the band, I0 and pg-diode fingers at 0.6/4 µm, for the jitter row. The gate line carries the 32·ib
driver without a cascode, with R1 0.93 MΩ, C1 86 pF, MPM at 16·ib into eight MNB units and an NMOS
bypass of 8/0.13 µm, so the drift after byp's fall stays below 0.005 %/µs and C1 follows `nb` at
power-up. The ring's inverters are at L 0.15 µm, because at 0.13 µm the ring settled at its DC point at
ff, 125 °C, 1.14 V. The benches that hold the leaf at byp = 0 solve at reltol 1e-4 and fall back to a
1-ms pseudo-transient for their DC point, and the dith bench finds its codes with 130-ns runs.
