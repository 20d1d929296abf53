# Small leaves: bias, refrx, outdrv, clkgate

Four leaves of the transistor loop (Wardco architecture, Blocks and ports). Each is an xschem schematic in
`xschem/`, netlisted by `scripts/netlist.sh` into `spice/`, with a bench in `benches/` run by
`python3 scripts/bench.py LEAF --corner C`. Every figure below was printed by that command on the
schematics as committed; CPU time is ngspice's, one thread. Nothing here is extracted, and no mismatch
seed was run.

| Leaf | Devices in the loop deck | Bench CPU (one corner) |
|---|---|---|
| bias | 25 PSP + 2 rppd | 0.05-0.06 min |
| refrx | 8 PSP | 0.06 min |
| outdrv | 8 PSP (wide devices as `m=`) | 0.02 min |
| clkgate | 88 PSP (kit cells: 2 x sg13g2_dfrbp_1, sg13g2_lgcp_1) | 0.6 min |

## bias (vdd vss ib_dco ib_det)

The leaf adds two currents on rppd whose temperature slopes cancel. A beta multiplier in weak
inversion (MN1 4u/1u against MN2, four of the same, a 1:1 PMOS mirror MP1/MP2 2u/2u, R1 0.5u x 78.5u)
carries a PTAT current n Vt ln(4) / R1, 1.5 uA at tt. A second loop puts the Vgs of MNA (2u/2u) across R2
(0.5u x 207u) through the follower MNB, and its mirror MPA/MPB (6u/2u) returns that current to MNA. This
CTAT current Vgs / R2 is 3.4 uA at tt. MPP copies the PTAT current and MPC the CTAT one into the diode MNM
(4u/1u), so MNM carries 4.9 uA. The ratio 1.5 : 3.4 cancels the slopes (from -40 C to 125 C at tt the PTAT
current alone goes from 80 % to 135 % of its 27 C value and the CTAT one from 108 % to 85 %, in an
exploratory DC sweep of the two loops alone). Both currents share rppd's spread, and the slow
corners raise Vgs while they lower n Vt / R, so the sum also spreads less over process than either part.

MN3 (two units) sinks ib_dco and MN4 (one unit) sinks ib_det from MNM's gate, each through a cascode of
the same unit size (MN3C, MN4C). MP3 and MP3B feed half of each share (2.5 uA) into MNC stacked on MNY,
both half a unit, so the cascode gate nc sits one cascode Vgs above MNM's Vgs and the sinks' drains sit
near MNM's Vds. The sinks then copy MNM whatever voltage the load holds. The cascodes are there
because bare sinks moved with the load's voltage through DIBL (4.9 % to 14.2 % into the DCO's diode in
the revision before them).

Each loop has its own start-up, so neither can be left at zero current by the other. MPS (0.15u/20u,
always on) holds st high until MNS1, a copy of MN1, sees current, and while st is high MNS2 drives
current from pb into nb. MPS2, MNS3 (a half copy of MNA) and MNS4 do the same for the CTAT loop, from pc
into gc. MPA, MPB and MPC are 6u wide because at ss and -40 C (1.14 V) the CTAT loop stacks a PMOS Vsg,
MNB's Vgs and MNA's Vgs, and narrower devices left MNB 23 mV of Vds.

The previous revision was the beta multiplier alone (5 uA a branch on 26u of rppd, the sinks mirrored
from MN1). Its current followed n Vt / R, 6.45 uA at ss and -40 C and 16.34 uA at ff and 125 C, and the
DCO on it reached only 516 MHz at ss and -40 C.

Bench `benches/bias.sp` ramps the supply from 0 V in 100 ns. The leaf under test drives replicas of the
DCO's diode (sg13_lv_pmos 45u/2u, ng=150) and of the detector's (4u/0.5u). Two more copies of the leaf,
on a supply of their own, sink ib_dco from ideal loads: a voltage source that follows the DCO replica's
node (i_dco_fixed_ua) and one at 0.6 V (i_dco_06_ua). load_shift_pct is the larger difference between
i_dco_ua and either ideal-load current, relative to the latter. t_start_us runs from the start of the
ramp until both sinks stay within +-2 % of their final value. power_uw is the leaf's own supply, the
15 uA through the loads included. Currents and voltages are means over 1.5-2 us.

The figures below were printed by `python3 scripts/bench.py bias --corner C`, with `--temp T` for the
other temperatures (0.05-0.06 CPU-min each). i_dco_fixed_ua equals i_dco_ua to four digits in every run
and is not listed.

| Corner | i_dco_ua | i_dco_06_ua | load_shift_pct | v_dco_v | i_det_ua | v_det_v | t_start_us | power_uw |
|---|---|---|---|---|---|---|---|---|
| tt | 10.00 | 9.96 | 0.46 | 0.787 | 5.00 | 0.730 | 0.171 | 39.3 |
| ss (125 C) | 9.58 | 9.54 | 0.34 | 0.730 | 4.78 | 0.679 | 0.170 | 35.5 |
| ff (-40 C) | 10.40 | 10.33 | 0.62 | 0.882 | 5.19 | 0.812 | 0.144 | 43.3 |
| sf | 10.54 | 10.48 | 0.52 | 0.816 | 5.26 | 0.751 | 0.173 | 41.4 |
| fs | 9.48 | 9.44 | 0.40 | 0.762 | 4.74 | 0.710 | 0.168 | 37.2 |
| tt, -40 C | 9.88 | 9.84 | 0.40 | 0.761 | 4.94 | 0.708 | 0.160 | 39.0 |
| tt, 125 C | 10.04 | 9.98 | 0.57 | 0.845 | 5.01 | 0.783 | 0.140 | 39.2 |
| ss, -40 C | 9.45 | 9.44 | 0.13 | 0.648 | 4.72 | 0.605 | 0.176 | 35.3 |
| ss, 27 C | 9.55 | 9.53 | 0.20 | 0.673 | 4.77 | 0.626 | 0.192 | 35.5 |
| ff, 27 C | 10.55 | 10.48 | 0.67 | 0.908 | 5.27 | 0.835 | 0.140 | 43.7 |
| ff, 125 C | 10.60 | 10.52 | 0.78 | 0.966 | 5.29 | 0.889 | 0.108 | 43.6 |
| sf, -40 C | 10.38 | 10.34 | 0.46 | 0.790 | 5.19 | 0.728 | 0.158 | 41.0 |
| sf, 125 C | 10.64 | 10.57 | 0.63 | 0.873 | 5.31 | 0.803 | 0.141 | 41.6 |
| fs, -40 C | 9.39 | 9.36 | 0.34 | 0.736 | 4.69 | 0.688 | 0.162 | 37.1 |
| fs, 125 C | 9.45 | 9.40 | 0.52 | 0.820 | 4.72 | 0.764 | 0.141 | 36.9 |

Over -40...125 C at tt ib_dco stays within -1.2 % and +0.4 % of 10 uA. Over every corner and
temperature run it spans 9.39 to 10.64 uA (-6.1 % ... +6.4 %). Budget: load shift <= 2 % (met, 0.78 % at
most), start-up <= 0.5 us (met, 0.192 us at most), <= 60 uW (met, 43.7 uW at most), spread +-30 % (met).

The start-up was also run with both loops forced to zero (every internal node at its zero-current
value by `.ic`, supply already up, `uic`) at tt, ss and ff. ib_dco reached its final value in every
case, at tt within 98 % after 38 ns. With MNS4 removed the CTAT loop still left zero through leakage at
tt, but took 223 ns, so the kick is kept. These decks were run by hand in the work folder and are not
kept as benches.

The DCO's range bench on this leaf (`python3 scripts/bench.py dco --corner C --temp T`) printed the
figures below.

| Corner | f_low_mhz | f_high_mhz | overlap_min_pct | f_15_207_mhz | f_0_48_mhz | CPU-min |
|---|---|---|---|---|---|---|
| tt | 199.6 | 965.1 | 30.3 | 957.1 | 219.6 | 2.05 |
| ss, -40 C | 162.0 | 657.3 | 30.9 | 651.3 | 175.6 | 2.57 |
| ff, 125 C | 175.9 | 1264.3 | 28.3 | 1252.0 | 192.6 | 2.07 |
| ss (125 C) | 207.5 | 811.5 | 27.9 | 805.8 | 226.4 | 2.12 |
| ff (-40 C) | 188.5 | 1128.3 | 31.7 | 1116.6 | 207.8 | 2.21 |
| fs, -40 C | 195.9 | 866.4 | 31.6 | 858.8 | 214.5 | 2.23 |
| sf, 125 C | 192.2 | 1075.8 | 28.7 | 1067.2 | 211.5 | 1.98 |

f_high and f(15, 207) stay above 600 MHz and f_low and f(0, 48) below 320 MHz in these seven runs.
The other corners and temperatures were not run on this leaf.

Not run: mismatch, noise. The mirror devices run in weak inversion, where a device's current noise
relative to its current is largest, and the DCO's RC filter on its DAC gate line (F9) is what removes
it. The CTAT loop adds its own devices' noise to the sum.

## refrx (vdd vss ref_in ref)

Six-device Schmitt inverter (MP1/MP2 4u, MN1/MN2 2u, feedback MP3 3.2u and MN3 1.6u, all L = 0.13u)
and one inverter (4u/2u), so ref is in phase with ref_in. The feedback ratios MN1/MN3 and MP1/MP3 set
the thresholds; the input devices are wide for gm and node capacitance, against noise on 5 ns edges.

Bench `benches/refrx.sp`: 0-400 ns a triangle 0 -> vdd -> 0 (6 mV/ns), thresholds read as ref_in at
ref's 50 % crossing; 400-500 ns four 40 MHz cycles with 5 ns (0-100 %) edges, the third measured;
ref loaded with 20 fF. delay is ref_in's 50 % to ref's 50 % (it includes the time the 5 ns edge takes
from mid-supply to the threshold, about 0.7 ns); edges_per_cycle = 1 means exactly one crossing of
30 % and of 70 % vdd a cycle.

| Corner | vth_rise_mv | vth_fall_mv | hyst_mv | delay_ps (rise / fall) | edge_ps 20-80 % (rise / fall) | edges_per_cycle |
|---|---|---|---|---|---|---|
| tt | 774 | 430 | 344 | 1211 / 1239 | 69 / 66 | 1 |
| ss | 736 | 410 | 326 | 1325 / 1355 | 82 / 82 | 1 |
| ff | 807 | 459 | 349 | 1093 / 1086 | 60 / 62 | 1 |
| sf | 794 | 451 | 343 | 1279 / 1153 | 71 / 60 | 1 |
| fs | 755 | 407 | 347 | 1151 / 1326 | 68 / 70 | 1 |

Budget: hysteresis >= 100 mV (met), clean on 5 ns edges (met). Not measured: the added jitter
(budget 1 ps rms); it needs `.noise` at the switching point (a later run).

## outdrv (vdd vss in out)

Four inverters (even, so out is in phase), PMOS:NMOS = 2:1: 2u/1u, 6u/3u, 24u/12u, 64u/32u
(wide ones as 4u fingers with `m=`). The last stage is sized by the 20-80 % edge into 1 pF, not by
delay; the first presents about one kit 1x input to clkgate's output.

Bench `benches/outdrv.sp`: 600 MHz input with 50 ps edges, 1 pF on out, cycles 6-10 measured.

| Corner | rise_ps | fall_ps | delay_ps | power_uw_600 |
|---|---|---|---|---|
| tt | 83.7 | 72.4 | 239 | 1269 |
| ss | 118.4 | 105.4 | 331 | 1137 |
| ff | 58.4 | 53.9 | 177 | 1413 |
| sf | 75.2 | 77.6 | 236 | 1270 |
| fs | 91.9 | 68.6 | 242 | 1268 |

Budget: edge <= 150 ps at ss (met, 118 ps). Power: the architecture's 0.86 mW line is the spine's
C V^2 f alone; the driver's own gate and drain capacitance and crowbar current add about 0.4 mW at tt
(1.27 mW measured).

## clkgate (vdd vss clk en rst_n out)

en (ref domain, asynchronous) -> sg13g2_dfrbp_1 -> sg13g2_dfrbp_1, both on clk's rise and both cleared
by rst_n on RESET_B -> sg13g2_lgcp_1 (latch transparent while clk is low, AND with clk). The
synchronised enable changes just after a clk rise, while the latch is closed, so the gate opens and
closes only in a low phase: every pulse at out is whole (F7). Kit cells (static), so a stopped clk
holds their state. The smallest kit flop with a symbol is dfrbp_1 (dfrbpq_1 has no xschem symbol in
this kit).

The gate is shut from rst_n's fall to the next lock, power-up included (K5). A fall of rst_n clears
both flops at once, with clk running or stopped. The ring stops inside its cycle at a reset, so flops
without a reset would never clock in the logic's gate_en = 0 and would pass the restarted search clock.
A clear that arrives while clk is high waits in the latch for clk's fall, so the pulse in progress
completes. A clear that arrives in a low phase closes the latch before the next rise. In the loop the
logic also stops the ring at rst_n's fall, and the DCO's stop latch leaves it low.

| Port | Direction | Function |
|---|---|---|
| clk | in | clock from the DCC |
| en | in | gate_en from the logic, asynchronous to clk |
| rst_n | in | asynchronous clear of both flops, low from power-up to the logic's release |
| out | out | gated clock to outdrv |

Bench `benches/clkgate.sp`: 600 MHz clk (50 ps edges from the source) through 2 kohm and 10 fF of
wire, about the DCC's output stage and the net of wardco_outpath; en toggled six times at phases spread
over the cycle, one of them 10 ps before a clk rise; 5 fF on out. rst_n is low from the DC point to
1 ns, then falls seven times for 3 to 10 ns while en is high: 0.1 ns after a clk rise at the gate, in a
low phase, and at five phases from 0.4 to 0.2 ns before the source's rise, so that the clear reaches
the latch near clk's rise. scripts/post_clkgate.py finds out's pulses.

| Figure | Meaning |
|---|---|
| min_pulse_pct | narrowest high or low pulse while out runs (a low gap over 1.5 periods is out stopped), % of the period |
| latency_on_cycles | clk rises from en's rise to out's first pulse, inclusive, largest over the toggles |
| latency_off_cycles | pulses that still pass after en falls, largest over the toggles |
| powerup_pulses | pulses at out before en first rises |
| reset_edges | edges at out from rst_n's fall to its rise, past the pulse that clk started before the clear reached the latch (node s2), largest over the resets |
| reset_runts | resets after which out swings above 20 % of vdd without an edge |
| reset_min_pulse_pct | narrowest pulse in progress at a fall, % of the period |
| reset_lag_ps | shortest time from a clk rise at the gate to rst_n's fall |
| reset_clear_ps | longest time from rst_n's fall to s2's fall |

The table lists `python3 scripts/bench.py clkgate --corner C --folder DIR` on the schematic of this
revision (0.58 to 0.65 CPU-min a corner; by hand, recorded in 8b0e546, 24 Dec 2026).

| Corner | min_pulse_pct | latency_on_cycles | latency_off_cycles | out_pulses | powerup_pulses | reset_edges | reset_runts | reset_min_pulse_pct | reset_clear_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 49.7 | 3 | 3 | 45 | 0 | 0 | 0 | 49.7 | 262 |
| ss | 49.3 | 3 | 3 | 47 | 0 | 0 | 0 | 49.3 | 368 |
| ff | 49.7 | 3 | 2 | 43 | 0 | 0 | 0 | 49.7 | 197 |
| sf | 49.2 | 3 | 2 | 44 | 0 | 0 | 0 | 49.2 | 266 |
| fs | 49.9 | 3 | 3 | 45 | 0 | 0 | 0 | 50.1 | 260 |

In the five resets near a rise, s2 fell from 193 ps before to 6 ps after clk's rise at the gate at tt
(about 190 ps before to 4 and 10 ps after at fs and sf, 92 ps before to 113 ps after at ss, 258 to
58 ps before at ff). A clear
before the rise stopped that pulse, and one after it let the pulse pass whole. No phase gave a runt,
but the latch's own setup window, a few tens of picoseconds wide, was not resolved finer. The power-up
case starts from the DC point with rst_n low, which clears the flops; a supply ramp was not run on
the gate.

Latency off is 2 pulses, 3 when en falls inside the flop's setup window (the 10 ps case). Before the
clear, the flops took their state from the operating point, and at ff 2 whole pulses passed in the
first 2 cycles before en = 0 had been clocked in.

Benches that instance clkgate must include the kit cells once:
`.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (ngspice expands
$PDK_ROOT there; an uninstanced clkgate in cells.spice needs nothing).
