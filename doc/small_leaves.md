# Small leaves: bias, refrx, outdrv, clkgate

Four leaves of the transistor loop (architecture.md, Blocks and ports). Each is an xschem schematic in
`xschem/`, netlisted by `scripts/netlist.sh` into `spice/`, with a bench in `benches/` run by
`python3 scripts/bench.py LEAF --corner C`. Every figure below was printed by that command on the
schematics as committed; CPU time is ngspice's, one thread. Nothing here is extracted, and no mismatch
seed was run.

| Leaf | Devices in the loop deck | Bench CPU (one corner) |
|---|---|---|
| bias | 15 PSP + 1 rppd | 0.04 min |
| refrx | 8 PSP | 0.06 min |
| outdrv | 8 PSP (wide devices as `m=`) | 0.02 min |
| clkgate | 88 PSP (kit cells: 2 x sg13g2_dfrbp_1, sg13g2_lgcp_1) | 0.5-0.6 min |

## bias (vdd vss ib_dco ib_det)

The leaf is a beta multiplier in weak inversion: MN1 (4u/1u) against MN2 (four of the same), a 1:1 PMOS
mirror MP1/MP2 (2u/2u) and rppd R1 (0.5u x 26u, about 13.8 kohm). A branch carries I = n Vt ln(4) / R,
5 uA at tt. MN3 (two units) sinks ib_dco and MN4 (one unit) sinks ib_det, each through a cascode of the
same unit size (MN3C, MN4C). MP3 feeds half a branch current into MNC stacked on MNY (both half a unit),
so the cascode gate nc sits one cascode Vgs above MN1's Vgs. The cascodes run at MNC's current density
and hold the sinks' drains near MN1's Vds (0.33 against 0.31 V at tt), so the sinks copy MN1 whatever
voltage the load holds. Start-up: MPS (0.15u/20u, always on) holds st high until MNS1 sees current on nb, and while
st is high MNS2 drives current from pb into nb.

The cascodes were added because the bare sinks (4u/1u on nb) sat at the load's voltage against MN1's
0.3 V, and DIBL moved them with it. Into the DCO's diode (0.72 to 0.88 V) they sank 11.03, 11.61 and
11.34 uA at tt, ss and ff, 8.7 %, 4.9 % and 14.2 % above the same sinks held at 0.6 V. The present bench
reproduces these figures on the previous netlist.

The weak-inversion form was chosen because an unrefined strong-inversion sizing (MN1 1u/4u,
I ~ 1/(mu R^2)) spread the sink over 18-48 uA across the five corners (exploratory `.op` runs, not
kept). The start-up is kept although the ring of currents starts alone from a supply ramp: forced into
the zero-current state at ff, the circuit without MNS2 was still at 0.1 uA after 0.2 us (exploratory
run), and with MNS2 it is at its final value at once.

Bench `benches/bias.sp` ramps the supply from 0 V in 100 ns. The leaf under test drives replicas of the
DCO's diode (sg13_lv_pmos 45u/2u, ng=150) and of the detector's (4u/0.5u). Two more copies of the leaf,
on a supply of their own, sink ib_dco from ideal loads: a voltage source that follows the DCO replica's
node (i_dco_fixed_ua) and one at 0.6 V (i_dco_06_ua). load_shift_pct is the larger difference between
i_dco_ua and either ideal-load current, relative to the latter. t_start_us runs from the start of the
ramp until both sinks stay within +-2 % of their final value. power_uw is the leaf's own supply, the
15 uA through the loads included. Currents and voltages are means over 1.5-2 us.

The figures below were printed by `python3 scripts/bench.py bias --corner C`, with `--temp -40` and
`--temp 125` for the crossings. i_dco_fixed_ua equals i_dco_ua to four digits in every run and is not
listed.

| Corner | i_dco_ua | i_dco_06_ua | load_shift_pct | v_dco_v | i_det_ua | v_det_v | t_start_us | power_uw |
|---|---|---|---|---|---|---|---|---|
| tt | 10.07 | 10.03 | 0.45 | 0.787 | 5.03 | 0.729 | 0.140 | 33.4 |
| ss | 11.20 | 11.16 | 0.29 | 0.718 | 5.59 | 0.664 | 0.149 | 35.1 |
| ff | 9.69 | 9.63 | 0.63 | 0.885 | 4.84 | 0.817 | 0.115 | 34.0 |
| sf | 10.13 | 10.08 | 0.53 | 0.818 | 5.06 | 0.753 | 0.139 | 33.6 |
| fs | 10.00 | 9.96 | 0.38 | 0.759 | 4.99 | 0.706 | 0.141 | 33.1 |
| ss, -40 C | 6.45 | 6.44 | 0.19 | 0.665 | 3.22 | 0.627 | 0.134 | 20.4 |
| ff, 125 C | 16.34 | 16.24 | 0.61 | 0.931 | 8.16 | 0.847 | 0.096 | 56.7 |
| tt, -40 C | 7.95 | 7.91 | 0.44 | 0.772 | 3.97 | 0.721 | 0.128 | 26.5 |
| tt, 125 C | 13.54 | 13.48 | 0.47 | 0.821 | 6.76 | 0.755 | 0.119 | 44.7 |

Budget: load shift <= 2 % (met, 0.63 % at most), <= 0.5 us (met), <= 60 uW (met, 56.7 uW at ff,
125 C). The spread of +-30 % is met over the five corners (-3.8 % ... +11.1 % of tt) and not met at
the crossings (-35.9 % at ss, -40 C and +62.2 % at ff, 125 C). The current is PTAT (n Vt / R, -21 % and
+34 % from 27 C to -40 C and 125 C at tt). The corners place ss hot and ff cold, where temperature
offsets the process, and the crossings add the two. The previous netlist missed them by as much (6.72
and 17.93 uA). A resistor whose temperature coefficient matches Vt would flatten the current: rsil
(+3100 ppm/K, 0.5u x 985u) held it within 2.5 % over -40...125 C at tt in an exploratory `.op`, but
spread it over -21 % ... +32 % of tt across corners and crossings, and lowered ss at 125 C to 8.3 uA,
where the DCO is slowest. That choice belongs with the DCO's range and was not made here.

The cascodes hold their current down to 0.6 V at the pin (the ideal-load copy), and both loads sit
above 0.62 V in every run. Not run: mismatch, noise. The mirror devices run in weak inversion, where
a device's current noise relative to its current is largest, and the DCO's RC filter on its DAC gate
line (F9) is what removes it.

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

## clkgate (vdd vss clk en out)

en (ref domain, asynchronous) -> sg13g2_dfrbp_1 -> sg13g2_dfrbp_1, both on clk's rise, RESET_B tied
high -> sg13g2_lgcp_1 (latch transparent while clk is low, AND with clk). The synchronised enable
changes just after a clk rise, while the latch is closed, so the gate opens and closes only in a low
phase: every pulse at out is whole (F7). Kit cells (static), so a stopped clk holds their state.
The smallest kit flop with a symbol is dfrbp_1 (dfrbpq_1 has no xschem symbol in this kit).

Bench `benches/clkgate.sp`: 600 MHz clk (50 ps edges), en toggled six times at phases spread over
the cycle, one of them 10 ps before a clk rise; 5 fF on out. scripts/post_clkgate.py finds out's
pulses: min_pulse_pct is the narrowest high or low pulse while out runs (a low gap over 1.5 periods is
out stopped); latency_on_cycles counts clk rises from en's rise to out's first pulse, inclusive;
latency_off_cycles counts the pulses that still pass after en falls; both the largest over the toggles.

| Corner | min_pulse_pct | latency_on_cycles | latency_off_cycles | out_pulses |
|---|---|---|---|---|
| tt | 49.2 | 3 | 3 | 21 |
| ss | 48.8 | 3 | 3 | 21 |
| ff | 49.3 | 3 | 3 | 23 |
| sf | 49.1 | 3 | 3 | 21 |
| fs | 49.4 | 3 | 3 | 21 |

Latency off is 2 pulses, 3 when en falls inside the flop's setup window (the 10 ps case). At ff the
flops' power-up state (from the operating point) let 2 whole pulses through in the first 2 cycles,
before the en = 0 had been clocked in: after power-up, up to two whole pulses can pass when the ring
first runs, in SEARCH, long before ready. An asynchronous clear from en would remove them but would let
the latch's input change just before a clk rise, which is a runt; it was not done.

Benches that instance clkgate must include the kit cells once:
`.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (ngspice expands
$PDK_ROOT there; an uninstanced clkgate in cells.spice needs nothing).
