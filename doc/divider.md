# Divider

The divider counts DCO clock rises in a four-bit synchronous counter of TSPC flops and divides by
N = n = 8..15. Its clock passes a glitch-free gate, so the count (`state`) can be stopped and read by
the logic, and its reset is retimed on the clock, so the first output edge after an aligned restart
lands a fixed latency after the next reference edge. The leaf is `xschem/divider.sch` (157 devices),
netlisted into `spice/divider.spice`.

## 1. Ports

The ports are those of the architecture, Blocks and ports, and of the interfaces, Leaves.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5 % |
| clk | in | DCO output, up to 1.2 x the DCO's top frequency at each corner |
| rst | in | 1 clears the count and out at once; the release is taken on the next clk rise |
| en | in | 0 stops the count with `state` static; 1 resumes it where it stopped |
| n3..n0 | in | N = n, 8..15; n3 is not read |
| out | out | rises on the clk rise that wraps the count to 0, high for one clk period |
| state3..state0 | out | clk rises counted since out's last rise, 0..N-1, binary, state3 the MSB |

## 2. Operation

### 2.1 Counting

Every counted clk rise steps `state` by one. The rise that would take it to N wraps it to 0 and
raises out for one clk period, so out rises once every N clk rises. Only out's rising edge is timed
(t_div, clk to out, section 4).

### 2.2 Reset and the first edge

A high rst clears the count and out at once and closes the clock gate, whether clk runs or not. Its
release is retimed: a TSPC flop on the ungated clk takes rst's fall on the first clk rise after it,
and the gate opens only in the low phase that follows. That first rise is therefore never counted,
the count starts on the second, and out's first rise comes with the (N+1)-th clk rise after rst falls.

In an aligned restart the logic releases the ring's run and the divider's rst on one reference edge.
The ring's first rise comes its start latency L later (0.37..1.3 ns over codes and corners), so at lock,
where the reference period is N DCO periods, out's first rise lands L + t_div after the next reference
edge. It is never early.

The flop must see rst low for its set-up time before the first clk rise. Section 4 gives the set-up
measured at each corner, at most about 90 ps against the 0.3 ns the testbench leaves between rst's fall
and clk's first rise at the pins. A later fall moves the start by exactly one rise and does not disturb
the count, because the flop's output reaches the gate latch only in the next low phase.

### 2.3 Gating with en

en passes a master latch, transparent while clk is high, into the gate latch, transparent while clk
is low. Together they form a flop on clk's fall, and `gclk = NOR(clkb, enlb)` can then only open or
close in clk's low phase with a settled enlb, whatever en's phase against clk. A clk rise is counted
when en was high at the clk fall before it, so en takes effect 0.5 to 1.5 clk periods after it moves.
While the gate is closed every count node is held by a keeper, so `state` stays static for as long as
en is low (F3), and en = 1 resumes the count where it stopped.

## 3. Circuit

The next state is `s' = (s + 1) and not tc`, with `tc = (s == N - 1)`. The terminal test is written as
"s + 1 covers n" (every bit set in n is set in s + 1). As the count rises from 0 it first holds at
s + 1 = n, so `tc = not(db3 + db2 n2 + db1 n1 + s0 n0)` with `db = not(s + 1)` from three complex
gates. The count stops at 14, so bit 3 of s + 1 is `s3 or s2 s1 s0`. Each state bit is a positive-edge
TSPC flop whose first stage is the clocked gate `X = NOR(db_i, tc)`; a strong inverter gives `sb_i`
and, with a weak 1 um long inverter back, the keeper. The out flop is a TSPC flop on `not tc` whose last
stage holds `fo = tc`. fo is low in N - 1 cycles of N, so the dip of a TSPC last stage (it fires before
the second stage has pulled its gate down, which only disturbs a node that stays high) never reaches
out. fo drives out through an inverter with a keeper and a 2/1 um inverter.

The retiming flop is a TSPC flop on rstb with its output `rsti` at the last stage. rsti is low while
the divider runs, so the same dip never reaches it. rst sets rsti at once through a PMOS and
discharges the flop's second stage beside the data input, so the set never fights the last stage,
and rsti is defined even when the ring has stopped with clk low.

The devices are counted by part in the table below; their sizes and reasons stand beside them in the
schematic.

| Part | Devices |
|---|---|
| rst inverter, clk inverter | 4 |
| retiming flop (TSPC, set by rst) and its output inverter | 13 |
| en inverter and master latch | 6 |
| gate latch and gclk NOR | 10 |
| next-state and terminal logic (db1, db2, db3, tc) | 42 |
| 4 state flops (TSPC with merged NOR, clear, sb inverter, keeper) | 4 x 16 |
| out flop (tc inverter, TSPC, clear, two inverters, keeper) | 18 |

## 4. Measured

The testbench `benches/divider.sp` feeds clk from a source through two inverters on their own supply,
as the DCO's out stage, and holds it low until the ring's start in the restart runs. rst and en come
from kit buffers (sg13g2_buf_1) with 10 fF of wire. out carries the gates on the TDC's stop pin (its
first chain inverter and pulse NAND, 4.45 um) and 20 fF of wire (cparasitic); each state bit carries a kit flop's D input (0.42/0.13 um NMOS and PMOS gates) and
10 fF of wire. All supplies ramp from 0 V with rst high. `scripts/post_divider.py` turns the written
waveforms into the figures. Each column is one run of
`python3 scripts/bench.py divider --corner C [--temp T] --folder build/div_work/NAME`.

The runs of the deck are the following.

| Run | Stimulus | Figures |
|---|---|---|
| 1 | N = 15, 600 MHz, aligned restart (clk starts about 0.3 ns after rst falls), en low 24 periods | div15_ok, state15_ok, first_rise_count_n15, first_late_ps_n15, rst_to_clk_ps, t_div_ps, power_uw_600 |
| 2 | N = 8, the same, en falls in clk's low phase | div8_ok, state8_ok, first_rise_count_n8, first_late_ps_n8 |
| 3 | N = 9..14, the same restart | all_n_ok |
| 4 | N = 15, clk 1.0 to 2.5 GHz, the same restart | f_max_ghz |
| 5 | N = 8, 600 MHz, clk running, rst falling 0.4 ns before to 0.1 ns after a clk rise (15 runs) | rst_sweep_ok, setup_taken_ps, setup_missed_ps |
| 6 | N = 8, 600 MHz, en falling and rising six periods later, 0.95 ns to 0 ns before a clk rise at the source, 20 ps steps across the clk fall (14 runs) | en_sweep_ok |
| 1, 2, 5, 6 | every count sampled before each clk rise | count_legal_ok, gclk_runts |

The figures at each corner are listed below.

| Figure | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C | sf 27 C | fs 27 C |
|---|---|---|---|---|---|---|---|
| div15_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div8_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| all_n_ok (N = 9..14) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| state15_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| state8_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| first_rise_count_n15 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| first_rise_count_n8 | 9 | 9 | 9 | 9 | 9 | 9 | 9 |
| rst_to_clk_ps (rst fall to clk's first rise, pins) | 312 | 298 | 319 | 300 | 318 | 312 | 311 |
| first_late_ps_n8 (L + t_div) | 675 | 808 | 580 | 799 | 603 | 676 | 676 |
| first_late_ps_n15 | 675 | 809 | 580 | 800 | 603 | 676 | 676 |
| t_div_ps (clk rise to out rise, 50 %) | 364 | 512 | 261 | 501 | 286 | 364 | 366 |
| setup_taken_ps | 43 | 88 | 29 | 90 | 28 | 43 | 43 |
| setup_missed_ps | 23 | 49 | 19 | 50 | 19 | 22 | 23 |
| rst_sweep_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| en_sweep_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| count_legal_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| gclk_runts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| f_max_ghz (N = 15, steady count) | 1.90 | 1.35 | >= 2.5 | 1.20 | >= 2.5 | 1.90 | 1.90 |
| period_ns_n15 | 25.00 | 25.00 | 25.00 | 25.00 | 25.00 | 25.00 | 25.00 |
| period_ns_n8 | 13.33 | 13.33 | 13.33 | 13.33 | 13.33 | 13.33 | 13.33 |
| power_uw_600 (N = 15, one out period) | 88.0 | 78.7 | 100.0 | 78.9 | 102.3 | 87.8 | 88.3 |
| CPU-min of the run | 5.04 | 5.05 | 5.03 | 4.91 | 5.20 | 5.18 | 5.09 |
| Run (`--corner`, `--temp`) | tt | ss | ff | ss, -40 | ff, 125 | sf | fs |

A figure named `_ok` is 1 when the check passed: out's first rise on the (N+1)-th clk rise and every
later one N counted rises on, state equal to the count while en is low, and in every run the count
sampled before each clk rise at the rails, stepping by one or holding, with out rising exactly on the
wrap. first_late_ps is out's first rise after rst's fall less N periods, which is L + t_div with the
testbench's L (rst_to_clk_ps). setup_taken_ps is the shortest interval from rst's fall to the next clk
rise that was taken on that rise, and setup_missed_ps the longest that was taken one rise later.
f_max_ghz is the fastest clk of 1.0, 1.1, 1.2, 1.35, 1.6, 1.9, 2.2 and 2.5 GHz that the circuit
divides right, so 2.5 is the top of the list. power_uw_600 is the mean power from vdd over one out
period while counting.

## 5. Limits and notes

The counting speed required is 1.2 x the DCO's top frequency at each corner (doc/dco.md, f_high):
1.17 GHz at tt, 1.01 GHz at ss, 1.34 GHz at ff -40 C and 0.83 GHz at ss -40 C. The DCO has no figure
at ff 125 C, so 1.34 GHz stands there too. Every corner meets it, ss 125 C with the least margin
(1.35 GHz counted right, 1.6 GHz not).

- Device count. The count is 157, against 138 before the retimed reset. The retiming flop and its
  output inverter add 13 devices and the en master latch 6.
- en near clk's fall. The master latch holds en from clk's fall with no regenerative stage, so an en
  edge within a few picoseconds of that fall can in principle leave enm between the rails. The sweep
  (20 ps steps across the fall at each corner) found no runt and no illegal count.
- rst set-up. In the testbench rst reaches the pin about 0.1 ns after its source (kit buffer and wire),
  so only about 0.3 ns separate rst's fall from clk's first rise, less than the ring's shortest start
  latency. The set-up measured is at most about 90 ps.
- Pin loads. clk carries 8.5 um of gate (clk inverter, both latches and the retiming flop), about
  12 fF. rst carries 2.6 um (about 4 fF) and en 0.45 um. out drives the TDC's stop pin and its wire
  through a 2/1 um inverter, and out is high for one clk period (1.7 ns at 600 MHz, 3.1 ns at
  320 MHz).
