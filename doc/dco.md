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
the DAC, the starvers and the ring are four times (m = 4) the first sizing, about 0.8 mA in the branch
at 600 MHz, with the path's devices near gm/Id 8. The band, I0 and pg-diode fingers are 0.6/4 µm and the
fine and dith fingers 0.3/14 µm, long against flicker. The leaf contains 148 MOS, 1 rppd, 2 cap_cmim and
3 `cparasitic` wire loads (8 fF on each ring node, until drawn).

## 2. Ports

The port list is fixed in Wardco: interfaces between the blocks (Leaves) and matches the subcircuit line
of spice/dco.spice. The table gives each port's function.

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| ib | in | PMOS diode MPB; the bias leaf sinks about 10 µA from it |
| en | in | 1 powers the copy of I_ref to the ring and iout; taken while out is low |
| run | in | 0 stops the ring after the pulse in progress with out = 0, 1 starts it; taken while out is low |
| byp | in | 1 shorts the gate-line filter (power-up to the aligned restart after SEARCH) |
| band3..band0 | in | band word, I_B per LSB |
| fine7..fine0 | in | fine word, I_F per LSB |
| dith | in | one more I_F, driven by the sigma-delta on the fine fraction at 40 MHz |
| out | out | full-swing clock, rated for about 20 fF |
| iout | out | NMOS drain sinking I_ref / 37.6 from the DCC's PMOS diode |

## 3. Circuit

### 3.1 Gate line and bypass

`ib` is the PMOS diode MPB (12 fingers of 0.3/2 µm). MPM mirrors 2·ib into the NMOS diode MNB
(4/2 µm, node `nb`), which slews C1 within BIAS_WAIT at power-up. R1 (rppd 0.5/3600 µm, about 1.9 MΩ)
and C1 (cap_cmim 120 x 120 µm, 21.6 pF, to vss) filter `nb` into `ngf` with a pole near 4 kHz, which
holds the filter's noise within the 3 ps that Wardco architecture (Budgets) gives the gate line. `ngf`
drives only MNF (16 x 4/2 µm, so 32·ib, about 320 µA at tt), which feeds the pg diode MPG (8 x 48 fingers
of 0.6/4 µm). MCG (48 x 10/10 µm, 4,800 µm² of PMOS capacitor to vdd) and the DAC's gates put the pole
of `pg` near 1.4 MHz.

Only MNF's 128 µm² of gate leaks through R1, so the settled `ngf` sits close to `nb` and the drift after
byp's fall is small (design review K2, K11). The DAC's own leakage, about ten times larger, is supplied
by MPG. C1 at 21.6 pF halves the drift from MNF's leakage against 10.8 pF and halves the filter's kT/C.
MNF runs at 32·ib because the driver's relative noise on `pg` falls with its current. The gate line has
no cascode, because one biased from a separate node put MNF in triode and added that node's noise to
`pg`.

The bypass is a transmission gate across R1, on while byp = 1. It is led by the NMOS MBYN (2/0.13 µm),
because `ngf` sits near 0.46 V, where a PMOS alone opens at ss and -40 °C (K12). Its PMOS MBYP
(1/0.13 µm) is kept small, because its well leaks into `ngf` at 125 °C. The inverter MBIP/MBIN makes
`bypn`. The half-size dummies MBYND and MBYPD, with source and drain on `ngf` and gated opposite to
their switches, take back the channel charge released when byp falls.

### 3.2 DAC and steering

Every source is a PMOS on `pg` built from unit fingers, m = 4. I0 is 4 x 70 fingers of 0.6/4 µm and
is always on the sum. The band sources are 4 x 27 (band0) to 4 x 216 (band3) fingers of 0.6/4 µm. The
fine sources are 4 x 1 (fine0) to 4 x 128 (fine7) fingers of 0.3/14 µm, and the dith source is one
fine0 unit. From the branch currents of the noise run at tt (section 5.6), I_B is about 90 µA, I_F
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

gon = NAND(en, run) (MGP1, MGP2, MGN1, MGN2) and enn = NOT(en) (MEP, MENN) pass through the transmission
gates MTRN/MTRP and MTEN/MTEP into `gonl` and `ennl`. The gates are driven by ob2 and ob1 of the output
buffer and conduct while out is low. The inverters MRLP/MRLN and MELP/MELN make `runl` and `enl`, and
the weak keepers MKRP/MKRN and MKEP/MKEN (0.3/1 µm) close each latch, so no node floats at DC. A fall
of run or en while out is high waits for out to fall, so the pulse in progress completes and the ring
stops with out low (K13). The buffered ob1 and ob2 drive the gates because x1 swings only 0.1 to 0.9 V
at 600 MHz. MPF pulls `gonl` high while `enl` is 0, which forces `runl` low. Without it a power-up that
left out high held both latches opaque with the branch off (seen at ff and 125 °C).

### 3.5 Ring and output

The inverters are 4 x 8.5/0.13 µm (NMOS) and 4 x 20.5/0.13 µm (PMOS). Minimum length is needed for the
range top at ss, and these widths keep the ring from settling at its DC point at ff. Stage 1 is a NAND
with `runl`: MNI1 and MNR (4 x 17/0.13 µm each) in series over the NMOS starver, and MPR, which holds x1
high while `runl` = 0. The ring then stops with x2 = 0 and x3 = 1, and out is 0. The output buffer is
three inverters from x1 (ob1, ob2, out). The first (N 1.5 µm, P 0.5 µm) has its threshold below the
ring's DC point, so at DC the latch sees x1 high and run = 0 has one solution, the stopped ring.

## 4. Benches

Every bench feeds the leaf from the bias leaf (`xbias vdd 0 ib ibdet bias`, ib_det into a PMOS diode),
loads iout with the DCC's PMOS diode (52 x 1/2 µm) and out with 20 fF of `cparasitic`, and runs at
byp = 0, the point the loop settles to, unless stated. Each is run by `python3 scripts/bench.py BLOCK
--corner C [--temp T] --folder DIR`, which stops with an error when a measure or figure is missing. The
benches are listed below.

| Bench | Content |
|---|---|
| benches/dco.sp | fine 0 and 255 of every band, (15, 207) and (0, 48); in the band holding 600 MHz, f, iout and power at the 600 MHz code, K_fine from ±16 LSB and a 64-LSB step at 25 ns; the pole of v(ngf)/v(nb) by ac; figures by scripts/post_dco.py |
| benches/dco_powerup.sp | vdd from 0 V in 100 ns, byp = 1 until 3.2 µs, en at 0.5 µs, band 0 fine 128, ring stopped; `.op` at byp = 0 and 1, the offset ngf - nb, the bypass by a 1 Hz probe on `ngf`, I_ref at 1 to 3 µs and its drift 1, 2 and 5 µs after byp's fall (Gear) |
| benches/dco_stop.sp | band 7 fine 166; run, then en, falls 0.1 ns after the 8th rise of out; narrowest pulse in % of the period, pulses after the stop, final level |
| benches/dco_supply_step.sp | locked state at band 0 fine 128, ring stopped; vdd steps up 10 mV in 1 ns at 10 µs; I_ref's peak moves and its move 0.1 to 59.9 µs after the step |
| benches/dith.sp | band 0 near 320 MHz and the band holding 600 MHz; dith and fine0 from kit buffers; kick of a toggle pair against its static step |
| benches/dco_msb.sp | `.op` of fine 0, 127, 128 and 255 in band 7 at one mismatch seed; the LSB current and the 127 -> 128 step in mean LSBs; scripts/msb_sigma.py runs it over 40 seeds (design review G9) |
| benches/noise/*, scripts/noise.py | jitter at 600 MHz by source (below) |

benches/dith.sp runs each code twice, once with dith = fine0 = 0 and once with the pattern, and takes
the phase of the second run ahead of the first from the rising edges of out. The pattern is an isolated
pair (dith high for one reference period, 40 to 65 ns), four pairs at 1/2 (120 to 320 ns), dith held 1
(370 to 520 ns, the static step) and fine0 held 1 (520 to 670 ns). The isolated pair stands for one
period of the 1/64 pattern and is read 54 ns after it, because the ring settles from a code step within
9 ns. The kick is the phase of a pair less its static effect, in units of one dith step held one
reference period (25 ns). Its limit is 0.25 (Wardco architecture, dco row).

`python3 scripts/noise.py --corner C --folder DIR` runs the decks of benches/noise on the fixture
dco_fixture.spice (the leaf on its bias leaf, byp = 0). dco_freq.sp finds the code for 600 MHz, K_fine
and dlnf/dlnI. dco_isf.sp takes the ISF from 1 fC charge kicks. dco_noise.sp runs `.noise` of the path
with the ring stopped at the probe kn·v(vs) - kp·v(vp). tdc_line.sp and refrx_edge.sp give the TDC's τ
and the receiver's edge. The loop transfer comes from model/loop.py at g = 0.12, 0.16 and 0.20, and
jitter_ps is the worst gain. The method and its approximations are in Noise bench (sections 1 and 3).
Every noise figure is an estimate from simulated sensitivities and device noise.

## 5. Measured

Every figure below is from the schematic with wire loads, not extracted, on the bias leaf, commit
ea516a9, run on 23 December 2026 from 07:40 UTC into the run folders named, one ngspice thread a run.

RESULTS

## 6. Not met or not yet shown

NOTMET

## 7. Changes in this revision

CHANGES
