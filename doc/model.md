# Behavioural loop (`make model CORNER=C`)

The behavioural loop is the logic of `rtl/`, run through ngspice's d_cosim with Verilator, closed
around Verilog-A models of the DCO, the divider and the TDC whose parameters are measured on the
transistor leaves at the same corner. `python3 scripts/model.py --corner C [--folder DIR] [--plot DIR]`
runs it from reset to lock and over standby exits, reads the proportional gain that the logic's
calibration set in each run with a phase probe, and prints `lock_us` (each run), `relock_us` (each
exit), `bw_mhz` and `peaking_db` (each N). Details go to stderr. A failed simulation, a missing figure
or a DCO netlist without the port dith exits non-zero. Under `signoff run` every run folder lies in
`$SIGNOFF_DIR` and the decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

## 1. Flow

The script runs the steps below, in this order, in one run folder a step.

| Step | Deck | What it gives the model |
|---|---|---|
| 1 | `benches/model_dco.sp` with `scripts/post_model_dco.py`: the DCO leaf fed by the bias leaf (`xbias vdd 0 ib ibdet bias`, ib_det into a PMOS diode), dith = 0, iout into the DCC's input diode, one run a band, fine 255, 128, 0 | steady f at fine 0, 128, 255 of every band, effective start latency, I_ref |
| 2 | `benches/tdc.sp` (the TDC leaf's bench) | `tau_ps`, `code_at_zero_delay` |
| 3 | `benches/divider.sp` (the divider leaf's bench) | `t_div_ps` (clk to out), `first_rise_count_n8`, `first_rise_count_n15` |
| 4 | `scripts/cosim_build.sh`, `openvaf model/*.va` | the logic's `.so` and the three OSDI models |
| 5 | `benches/model_loop.sp`, one run folder a run (table below) | lock and relock times, locked codes, the probe's codes |
| 6 | `model/loop.py` | Kp from the probe, g, bandwidth and peaking |

Each loop run releases rst_n after 100 ns plus a start phase, waits for lock, enters standby after
30 + 3k locked cycles for 0.3 µs plus an exit phase, relocks, holds 30 locked cycles, and ends with the
phase probe. The runs are listed in the next table.

| N | Fraction of the locked code | Start phase (ref periods) | Exit phases (ref periods) |
|---|---|---|---|
| 8, 15 | 0.06 | 0.25 | 0, 0.25, 0.5, 0.75 |
| 8, 15 | 0.5 | 0.75 | 0.125, 0.625 |
| 8, 15 | 0.94 | 0.5 | 0.375, 0.875 |
| 9 .. 14 | 0.5 | 0.25 | none |

The fraction is placed by the reference period: f_ref = f(b, ⌊x0⌋ + fraction)/N, with x0 the model's
code for N·40 MHz in the band b that the search is expected to pick (within 0.1 % of 40 MHz). Where
two bands overlap near the target, the search, which resolves about 1.6 % at W = 8, can pick the other
one. The run then locks at another fraction, and the script repeats it once in the band it locked in
(folder suffix `b`). Both runs print their figures. Each run logs the fraction it locked at, the mean of
fine + dith over 30 locked cycles.

## 2. Models

- `model/dco.va` is a phase integrator (phi in cycles). Per band b it uses the parabola through the
  measured f(b, 0), f(b, 128) and f(b, 255), at x = fine + dith, so dith adds the local fine step.
  `dphi/dt = f g + f (1 − g) tanh(dl/0.02)`, with g = en·run_d, run_d the run input through a lag td
  and dl the phase still to go to the stopped phase phis_b (out low). Edges come at
  `td ln2 + (1 − phis_b + k)/f` after run, and td and phis_b are set so that the 12th edge on falls
  where the leaf's does. The DAC's code-step kick is not modelled.
- `model/divider.va` counts `dc/dt = e·fmon`, the same rate and integration rule as phi, so c stays in
  step with phi exactly. While rst is high, c follows frac(phi) − 1, so the first out rise is the
  (N+1)-th clk rise, as the leaf's retimed reset makes it (the script takes the count from the divider
  bench and stops if N = 8 and 15 disagree). The state reads 0 until that first rise has been taken. out rises where c − t_div·f crosses kN, with t_div the
  leaf's clk-to-out delay, and falls ⌊N/2⌋ counts later. e is a latch that follows en only in the
  clock's low phase. ts, the time since out's rise, lets the TDC form the delay without time-step error.
- `model/tdc.va` ramps r = (t − t_ref)/tau from ref's rise and holds
  `z = A (r − ts/tau) − (1 − A) 100`, which is flat and equal to (t_div − t_ref)/tau once the ramp
  runs. A master follows z for 500 ps after div's rise, a slave copies it later in div's high phase,
  and q[i] = [s + code0 > i + 1].
- Logic: `rtl/` as it stands when the run builds it (wardco_cosim, din[53:0], dout[39:0] with dith
  after fine0).
- Not modelled: noise of any kind, the DAC's code-step kick, the DCO's first ~8 periods (up to 3 % off
  the steady period, absorbed in the effective latency), TDC DNL, the DCC (a behavioural duty detector,
  `duty = 51.5 % + 0.4 % (fall − rise)`, lets the trim converge), and temperature drift of held codes.

## 3. Loop gain read from the run

The loop is `L(z) = g (1 + ρ/(1 − z⁻¹)) z⁻² / (1 − z⁻¹)` with ρ = 1/16 and `H = L/(1 + L)`. The
bandwidth is the first frequency where |H| falls to −3 dB, and the peaking is the largest |H|. The gain
is `g = Kp K_fine T_ref / (f_out tau)`, with Kp in LSB a code, K_fine in Hz an LSB, T_ref in s, f_out in
Hz and tau in s a code, so g is in codes a code. `python3 model/loop.py` checks the equations:
g = 0.12, 0.16 and 0.21 give 1.40, 1.90 and 2.69 MHz and 2.60, 2.20 and 1.89 dB, and the loop is stable
up to g = 0.937.

Kp is the one the logic's calibration set in the run, read with a phase probe after the last lock.
The reference moves 5 tau later for 16 cycles, back for 16, and again, while the deck samples the
logic's TDC code (before ref's fall) and fine + dith (after ref's rise) every cycle. The filter makes
x[k+1] = acc + Kp e[k] with acc += Kp/16 e[k], and the first-order dither keeps the running sum of
fine + dith within one LSB of that of x. Kp is therefore the least-squares fit of
`Σx = a + b k + Kp (E + EE/16)`, with E the running sum of e and EE the running sum of E, over 80
cycles. The residue is 0.25..0.31 LSB in every run so far. K_fine is df/dx of the model's parabola at
the locked band and code, and tau comes from the TDC bench at the corner. For N = 8 and 15 the printed
bandwidth is the run's value nearest a limit, and the printed peaking is the largest of the three runs.

## 4. Results

Runs (UTC, 22 December): the leaves were measured by `python3 scripts/model.py --corner C --folder
build/model_work/C` (tt 03:58, ss 03:46, ff 03:37, the leaves as they stood then, with dith on the DCO
and the retimed divider reset). Its loop runs read the divider's state as N − 1 instead of 0 during
reset (section 5), so the loop was rerun on those leaf figures with the corrected divider model, by
`python3 scripts/model.py --corner C --folder build/model_work/C --leaves-from build/model_work/C_leaves`
(tt and ss 04:22, ff 04:29), with the logic of `rtl/` as committed in "Logic: fractional fine word
with a sigma-delta dith at the reference rate".

Leaves measured at each corner (model_dco, tdc and divider benches, the first run of the corner):

| Corner | DCO range (MHz) | I_ref (µA) | effective start latency (ps) | tau (ps) | code at zero delay | t_div (ps) | CPU-min (model_dco, tdc, divider) |
|---|---|---|---|---|---|---|---|
| tt | 204.8..954.1 | 10.07 | 334..407 | 18.05 | 16.65 | 364 | 2.81, 3.30, 5.14 |
| ss | 243.2..865.8 | 11.20 | 430..660 | 25.47 | 16.74 | 510 | 2.92, 4.25, 5.62 |
| ff | 178.8..1050.3 | 9.69 | 85..224 | 28.28 | 4.50 | 260 | 3.27, 3.96, 5.72 |

Lock and relock at N = 8 and 15 (the fraction is the mean of fine + dith over 30 locked cycles):

| Corner | N | fraction, aimed / locked | band, code | f_ref (MHz) | lock_us | relock_us (exit phases) | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.06 / 0.07 | 1, 123.07 | 39.98837 | 6.02 | 1.23, 1.22, 1.24, 1.21 | 0.58 |
| tt | 8 | 0.5 / 0.50 | 1, 123.50 | 40.00831 | 6.03 | 1.25, 1.21 | 0.46 |
| tt | 8 | 0.94 / 0.93 | 1, 123.93 | 40.02825 | 6.21 | 1.22, 1.23 | 0.41 |
| tt | 15 | 0.06 / 0.03 | 6, 121.03 | 39.99519 | 5.89 | 1.23, 1.24, 1.24, 1.23 | 0.93 |
| tt | 15 | 0.5 / 0.50 | 6, 121.50 | 40.00304 | 5.96 | 1.25, 1.23 | 0.62 |
| tt | 15 | 0.94 / 0.93 | 6, 121.93 | 40.01088 | 6.01 | 1.24, 1.23 | 0.63 |
| ss | 8 | 0.06 / 0.07 | 0, 208.07 | 39.97917 | 6.07 | 1.23, 1.25, 1.24, 1.23 | 0.59 |
| ss | 8 | 0.5 / 0.50 | 0, 208.50 | 39.99822 | 6.26 | 1.15, 1.16 | 0.47 |
| ss | 8 | 0.94 / 0.93 | 0, 208.93 | 40.01728 | 6.11 | 1.22, 1.20 | 0.42 |
| ss | 15 | 0.06 / 0.03 | 6, 165.03 | 39.98993 | 6.17 | 1.20, 1.22, 1.21, 1.21 | 0.92 |
| ss | 15 | 0.5 / 0.50 | 6, 165.50 | 39.99588 | 5.91 | 1.22, 1.21 | 0.66 |
| ss | 15 | 0.94 / 0.93 | 6, 165.93 | 40.00182 | 6.14 | 1.22, 1.20 | 0.64 |
| ff | 8 | 0.06 / 0.07 | 2, 46.07 | 39.96043 | 6.08 | 1.10, 1.12, 1.11, 1.11 | 0.50 |
| ff | 8 | 0.5 / 0.50 | 2, 46.50 | 39.98055 | 5.93 | 1.15, 1.14 | 0.37 |
| ff | 8 | 0.94 / 0.93 | 2, 46.93 | 40.00067 | 6.54 | 1.12, 1.10 | 0.38 |
| ff | 15 | 0.06 / 0.07 | 6, 167.07 | 39.99547 | 5.92 | 1.07, 1.09, 1.09, 1.08 | 0.86 |
| ff | 15 | 0.5 / 0.50 | 6, 167.50 | 40.00516 | 6.00 | 1.12, 1.08 | 0.65 |
| ff | 15 | 0.94 / 0.93 | 6, 167.93 | 40.01486 | 6.18 | 1.09, 1.08 | 0.65 |

Gain read from each run and the resulting bandwidth and peaking (N = 8 and 15: the run nearest a limit; lock_us of the single runs at N = 9..14 in the last row):

| tt | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.101..0.105 | 0.117 | 0.148 | 0.148 | 0.186 | 0.179 | 0.225 | 0.250..0.263 |
| g | 0.158..0.165 | 0.165 | 0.176 | 0.152 | 0.170 | 0.142 | 0.157 | 0.154..0.162 |
| bw_mhz | 1.88 | 1.97 | 2.14 | 1.80 | 2.05 | 1.66 | 1.86 | 1.83 |
| peaking_db | 2.21 | 2.16 | 2.08 | 2.26 | 2.12 | 2.36 | 2.23 | 2.25 |
| lock_us | 6.02, 6.03, 6.21 | 5.72 | 5.82 | 5.94 | 5.72 | 5.89 | 6.02 | 5.89, 5.96, 6.01 |

| ss | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.143..0.146 | 0.171 | 0.206 | 0.251 | 0.295 | 0.341 | 0.413 | 0.454..0.471 |
| g | 0.152..0.155 | 0.151 | 0.156 | 0.157 | 0.153 | 0.151 | 0.159 | 0.150..0.156 |
| bw_mhz | 1.80 | 1.78 | 1.84 | 1.87 | 1.81 | 1.79 | 1.89 | 1.77 |
| peaking_db | 2.26 | 2.27 | 2.23 | 2.22 | 2.25 | 2.27 | 2.21 | 2.28 |
| lock_us | 6.07, 6.26, 6.11 | 5.92 | 5.95 | 6.42 | 5.95 | 6.17 | 6.04 | 6.17, 5.91, 6.14 |

| ff | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.146..0.154 | 0.171 | 0.190 | 0.226 | 0.253 | 0.253 | 0.284 | 0.323..0.326 |
| g | 0.147..0.156 | 0.150 | 0.149 | 0.160 | 0.162 | 0.148 | 0.152 | 0.157..0.159 |
| bw_mhz | 1.73 | 1.77 | 1.76 | 1.91 | 1.94 | 1.74 | 1.79 | 1.87 |
| peaking_db | 2.31 | 2.28 | 2.29 | 2.20 | 2.18 | 2.30 | 2.27 | 2.22 |
| lock_us | 6.08, 5.93, 6.54 | 6.19 | 6.04 | 6.02 | 5.99 | 5.94 | 6.09 | 5.92, 6.00, 6.18 |

Every lock, relock, bandwidth and peaking figure meets its row (lock ≤ 8 µs, relock ≤ 2 µs,
bandwidth 1.4..2.8 MHz, peaking ≤ 3 dB). Relock at ff, N = 8, which took 2.48..2.50 µs with the restart
kick and the N-th first edge, now takes about 1.1 µs. The fraction the runs locked at is within
0.04 of the aimed one. The leaves cost 11.2 (tt), 12.8 (ss) and 12.9 (ff) CPU-minutes and
the logic build and loop runs 5.9, 6.1 and 5.6, so a full `make model` takes about 18..20
CPU-minutes a corner against the 9 of the budget, because the divider bench (5..6) and the runs at
N = 9..14 (0.3..0.4 each) were added.

The lock plots (`--plot DIR`) show the frequency error, fine + dith and band, the TDC code, lock
and standby of the N = 8 and 15 runs at fraction 0.06.

## 5. Known limits

- The DAC's code-step kick (the design review, G8 and G16) is not in the DCO model. The dith bench
  measures it on the leaf.
- The divider model must hold its state at 0 through reset. When it read N − 1 there, the search's
  first window counted N − 1 cycles too few, the first band trial at N = 15 fell below the target,
  the search ended in band 7 at fine 8, and the sequencer searched again, so lock took 10.9..11.7 µs
  at tt, ss and ff.
- The TDC's code at zero delay is 4.5 at ff against 16.7 at tt and ss. The model takes it as measured.

## 6. d_cosim mechanics

These facts were checked in this deck and hold for the transistor loop as well.

- Build: `bash scripts/cosim_build.sh OUT` runs `ngspice vlnggen` in OUT. ngspice-45's
  `verilator_shim.cpp` moves bits with `1 << i` on an int, so in a port wider than 32 bits bit 31
  sign-extends and bits 32 and up land on bit − 32. cosim_build.sh compiles a copy with `1ULL`, and
  all 54 input and 40 output bits then map right.
- Instance: `alogic [din53 .. din0] [dout39 .. dout0] wardco_logic` (MSB first) with
  `.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p`. A path without `/` is looked
  up as a system library, so keep `./`. `delay` (default 1 ns, least 1 ps) is the time from the input
  event to the outputs it causes. Verilator without `--timing` evaluates only when an input changes.
- Bridges: `adc_bridge in_low=in_high=vdd/2 rise_delay=fall_delay=1p` places the event at the first
  accepted time point past the crossing, up to a step late. `dac_bridge out_low=0 out_high=vdd
  t_rise=t_fall=20p`. Only the outputs the deck uses need a dac_bridge.
- Every model output that feeds an adc_bridge is smooth (the divider's state bits are blended across
  the count's edge, the duty detector is a tanh), because a jump makes the simulator halve its step down
  to the minimum.
- Stimulus after an event: `.control` with `stop when v(lock) > 0.6`, then `alter vstb dc = ...` and
  `resume` continue the same run without a restart. The phase probe switches between two pulse
  sources (`vsel`) the same way, while both are low.
- Save only the monitors and `write` a binary raw. A 20 µs run at 600 MHz has about 700k points.
- OSDI and OpenVAF traps: an algebraic `ddt(V(node))` inside an expression rings under trap (4..10 ps
  steps and 30 iterations a point); a charge whose coefficient is selected by a `case` on node voltages
  took a unit deck from 3.7 to 50 s; the first Newton guess is all zeros, so divisions by V(vdd) and
  fmon are guarded; `analysis("static")` does not act in the transient's operating point here, so the
  loop deck runs `uic`.
- Cost: about 140 µs of CPU a time point (three OSDI models, 57 bridges, the logic) at 50 points a DCO
  cycle. A lock-only run with the probe takes 0.3..0.5 CPU-min, one with four exits 0.6..1.3.
