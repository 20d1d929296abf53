# divider: TSPC programmable counter, N = 8..15

`xschem/divider.sch`, ports `vdd vss clk rst en n3 n2 n1 n0 out state3 state2 state1 state0`
(architecture.md, Blocks and ports; interfaces.md, Leaves). 138 devices.

## What it does

- `state` counts clk rises since out's last rising edge, 0 .. N-1 (binary, `state3` MSB); out rises on the
  clk rise that wraps the count to 0 and stays high for one clk period.
- `rst = 1` clears the count and out asynchronously and closes the clock gate, so nothing fights the
  clear even with clk running. After rst falls, out's first rise comes with the N-th clk rise (fixed
  latency), then every N rises. rst needs setup to the first clk rise it releases (notes).
- `en = 0` stops the count glitch-free: a latch, transparent while clk is low, holds `en and not rst`
  through clk's high phase, and `gclk = NOR(clkb, enlb)` can only open or close while clk is low (the gate
  closes in clk's low phase). While gated, every count node is held by a keeper, so `state` is static
  for as long as en stays low (F3). en = 1 resumes the count where it stopped.
- `n3` is not read: N = 8..15 has n3 = 1, and the terminal test below needs only n2..n0.

## How (sizes in the schematic's comments)

Next state `s' = (s + 1) and not tc`, with `tc = (s == N - 1)`. The terminal test is written as
"s + 1 covers n" (every bit set in n is set in s + 1): as the count rises from 0 it first holds at
s + 1 = n, so `tc = not(db3 + db2 n2 + db1 n1 + s0 n0)` with `db = not(s + 1)` from three complex gates
(the count stops at 14, so bit 3 of s + 1 is `s3 or s2 s1 s0`). Each state bit is a positive-edge TSPC
flop (Yuan-Svensson) whose first stage is the clocked gate `X = NOR(db_i, tc)`; a strong inverter gives
`sb_i` for the logic and, with a weak 1 um-long inverter back, the keeper. The out flop is a TSPC flop on
`not tc` whose stage-3 node holds `fo = tc` registered: low in N - 1 cycles of N, so TSPC's stage-3 dip
(stage 3 fires before stage 2 has pulled Y down, which only disturbs a node that stays high) never
reaches out. fo -> inverter (with the keeper) -> 2/1 um inverter -> out.

| Part | Devices |
|---|---|
| rst inverter, clk inverter, C2MOS latch, gclk NOR | 14 |
| next-state and terminal logic (db1, db2, db3, tc) | 42 |
| 4 state flops (TSPC with merged NOR, clear, sb inverter, keeper) | 4 x 16 |
| out flop (tc inverter, TSPC, clear, two inverters, keeper) | 18 |

## Figures

Bench `benches/divider.sp` (figures by `scripts/post_divider.py` from the waveforms each run writes into
its run folder), `python3 scripts/bench.py divider --corner C`, schematic netlist, 6 fF on out for the
TDC's stop pin. One run of the same deck and circuit a corner.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| div15_ok: N = 15 at 600 MHz, first out rise on the 15th clk rise after rst, then every 15 | 1 | 1 | 1 | 1 | 1 |
| div8_ok: the same for N = 8 | 1 | 1 | 1 | 1 | 1 |
| all_n_ok: N = 9..14 at 600 MHz, latency and period | 1 | 1 | 1 | 1 | 1 |
| state15_ok: en low for 24 periods, state = 38 mod 15 at +10 ns and at -2 ns, resumes | 1 | 1 | 1 | 1 | 1 |
| state8_ok: the same, en falls in clk's low phase, state = 22 mod 8 | 1 | 1 | 1 | 1 | 1 |
| period_ns_n15 / period_ns_n8 | 25.00 / 13.33 | 25.00 / 13.33 | 25.00 / 13.33 | 25.00 / 13.33 | 25.00 / 13.33 |
| f_max_ghz: fastest listed clk with N = 15 counting right (list 1.0, 1.3 .. 3.1) | 2.2 | 1.6 | >= 3.1 | 2.5 | 2.2 |
| clk_to_out_ps (clk pin to out, 50 %) | 313 | 445 | 232 | 322 | 319 |
| power_uw_600 (N = 15, one out period) | 75.9 | 66.2 | 86.6 | 75.4 | 75.8 |
| CPU-min of the run | 3.42 | 2.95 | 3.62 | 3.38 | 3.80 |

Met: N = 8..15 right at 600 MHz at every corner; counts to 2.2 GHz at tt (aim 1.2 GHz) and 1.6 GHz at
ss; state static and right while en is low (about 40 ns at ss, 125 C) and the count resumes; power
<= 87 uW (limit 150 uW). Not met: the device count, 138 against "near or under 100".

## Notes for the lead

- Device count 138: the four keepers and the out keeper (10) hold state for F3; the logic (42) and the
  clock gate (14) are as small as I found. Reading n3 would cost 2 more.
- rst needs setup before the first clk rise it releases: with rst falling 0.25 clk period before a rise
  the first count was lost above 1.3 GHz at tt (about 0.2 ns), so the DCO's first rising edge after run
  should come at least 0.3 ns (more at ss) after div_rst falls; the bench releases rst 0.45 period before.
- en is taken asynchronously by a plain latch: en changing within a few tens of ps of a clk rise can
  give a runt gclk pulse (no synchroniser inside, by the brief).
- out is high for one clk period (1.7 ns at 600 MHz, 3.1 ns at 320 MHz); only its rising edge is timed.
- Pin loads: clk about 6 fF (clk inverter and latch); out drives the TDC's stop pin (about 6 fF) through
  a 2/1 um inverter.
