# Small leaves: bias, refrx, outdrv, clkgate

Four leaves of the transistor loop (architecture.md, Blocks and ports). Each is an xschem schematic in
`xschem/`, netlisted by `scripts/netlist.sh` into `spice/`, with a bench in `benches/` run by
`python3 scripts/bench.py LEAF --corner C`. Every figure below was printed by that command on the
schematics as committed; CPU time is ngspice's, one thread. Nothing here is extracted, and no mismatch
seed was run.

| Leaf | Devices in the loop deck | Bench CPU (one corner) |
|---|---|---|
| bias | 10 PSP + 1 rppd | 0.03 min |
| refrx | 8 PSP | 0.06 min |
| outdrv | 8 PSP (wide devices as `m=`) | 0.02 min |
| clkgate | 88 PSP (kit cells: 2 x sg13g2_dfrbp_1, sg13g2_lgcp_1) | 0.5-0.6 min |

## bias (vdd vss ib_dco ib_det)

Beta multiplier in weak inversion: MN1 (4u/1u) against MN2 (4 x the same), 1:1 PMOS mirror MP1/MP2
(2u/2u), rppd R1 (0.5u x 30u, about 16 kohm). A branch carries I = n Vt ln(4) / R, 4.2 uA at tt
(64 mV across R1). MN3 (2 units) sinks ib_dco, MN4 (1 unit) sinks ib_det; they sit at about 0.6 V
against MN1's 0.3 V, and DIBL at L = 1u makes a unit sink 5.1 uA. The sink therefore moves a little
with the load's diode voltage: a DCO whose ib pin sits far from 0.6 V gets a few % more or less. Start-up: MPS (0.15u/20u, always on) holds st
high until MNS1 sees current on nb; while st is high MNS2 drives current from pb into nb.

Why weak inversion: an unrefined strong-inversion sizing (MN1 1u/4u, I ~ 1/(mu R^2)) spread the sink
over 18-48 uA across the five corners (exploratory `.op` runs, not kept); the weak-inversion form's
PTAT Vt against rppd's corner spread holds it within -0.5 % / +4.6 % of tt. Why a start-up although the ring of currents starts
alone from a supply ramp: forced into the zero-current state at ff, the circuit without MNS2 was still
at 0.1 uA after 0.2 us (exploratory run); with MNS2 it is at its final value at once.

Bench `benches/bias.sp`: supply 0 -> vdd in 100 ns from t = 0; each sink loaded by a diode-connected
PMOS (4u/1u and 2u/1u, like the DCO's and the detector's). t_start_us runs from the start of the ramp
until both sinks stay within +-2 % of their final value. power_uw is the whole supply, the 15 uA the
sinks draw through their loads included.

| Corner | i_dco_ua | i_det_ua | t_start_us | power_uw |
|---|---|---|---|---|
| tt | 10.17 | 5.10 | 0.138 | 28.7 |
| ss | 10.64 | 5.33 | 0.133 | 29.1 |
| ff | 10.50 | 5.27 | 0.108 | 30.6 |
| sf | 10.19 | 5.11 | 0.138 | 28.9 |
| fs | 10.12 | 5.07 | 0.135 | 28.6 |

Budget: +-30 % (met: -0.5 % ... +4.6 %), <= 0.5 us (met), <= 60 uW (met). Not run: mismatch, noise.
The mirror devices run in weak inversion, where a device's current noise relative to its current is
largest; the DCO's RC filter on its DAC gate line (F9) is what removes it.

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
