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
  bench and stops if N = 8 and 15 disagree). From rst's fall to that first rise the count runs whether
  the gate is open or not, because the leaf's retiming flop sits on the ungated clock, and the state
  reads 0 until the rise has been taken. out rises where c − t_div·f crosses kN, with t_div the leaf's
  clk-to-out delay, and falls ⌊N/2⌋ counts later. The gate e is a latch that follows en only in the
  clock's low phase and regenerates to 0 or 1 once closed, as the leaf's flop on clk's fall does, so the
  count never stops between a wrap and out's rise. ts, the time since out's rise, lets the TDC form the
  delay without time-step error.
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

Runs (UTC, 22 December, 05:22 to 05:45): `python3 scripts/model.py --corner C --folder build/main/model_C`
at every corner, on the leaves and the logic as committed in "Model: the divider's closed gate latch
regenerates and its count runs ungated after reset" (the bias leaf with its temperature compensation, the
keeper-regenerated TDC, the retimed divider, the DCO with dith, and the logic whose failed CAL goes to
TRACK). Run times are wall minutes of one thread on a machine running eight jobs.

Leaves measured at each corner (model_dco, tdc and divider benches):

| Corner | DCO range (MHz) | I_ref (µA) | effective start latency (ps) | tau (ps) | code at zero delay | t_div (ps) | CPU-min (model_dco, tdc, divider) | CPU-min of the run |
|---|---|---|---|---|---|---|---|---|
| tt | 202.7..950.3 | 10.00 | 335..407 | 18.05 | 17.15 | 364 | 2.61, 3.53, 5.06 | 18.32 |
| ss | 212.6..802.5 | 9.58 | 448..676 | 25.49 | 17.22 | 512 | 2.43, 3.95, 5.01 | 18.62 |
| ff | 191.5..1102.8 | 10.40 | 93..224 | 13.35 | 17.28 | 261 | 2.82, 3.36, 5.26 | 18.70 |
| sf | 202.6..973.0 | 10.54 | 317..373 | 18.72 | 17.28 | 364 | 2.62, 6.48, 5.55 | 21.43 |
| fs | 204.1..921.4 | 9.48 | 355..489 | 18.13 | 17.12 | 366 | 2.55, 3.55, 4.97 | 18.04 |

Lock and relock at N = 8 and 15 (the fraction is the mean of fine + dith over 30 locked cycles):

| Corner | N | fraction, aimed / locked | band, code | f_ref (MHz) | lock_us | relock_us (exit phases) | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.06 / 0.07 | 1, 129.07 | 39.98433 | 5.90 | 1.151, 1.169, 1.163, 1.157 | 0.60 |
| tt | 8 | 0.5 / 0.50 | 1, 129.50 | 40.00428 | 5.98 | 1.272, 1.234 | 0.51 |
| tt | 8 | 0.94 / 0.93 | 1, 129.93 | 40.02424 | 6.03 | 1.215, 1.202 | 0.46 |
| tt | 15 | 0.06 / 0.03 | 6, 133.03 | 39.99854 | 5.72 | 1.225, 1.219, 1.213, 1.206 | 1.05 |
| tt | 15 | 0.5 / 0.50 | 6, 133.50 | 40.00634 | 5.71 | 1.247, 1.234 | 0.90 |
| tt | 15 | 0.94 / 0.93 | 6, 133.93 | 40.01414 | 5.91 | 1.240, 1.228 | 0.74 |
| ss | 8 | 0.06 / 0.07 | 1, 132.07 | 39.98846 | 5.77 | 1.250, 1.269, 1.263, 1.257 | 0.63 |
| ss | 8 | 0.5 / 0.50 | 1, 132.50 | 40.00531 | 5.73 | 1.172, 1.159 | 0.54 |
| ss | 8 | 0.94 / 0.90 | 1, 132.90 | 40.02215 | 6.41 | 1.165, 1.152 | 0.47 |
| ss | 15 | 0.06 / 0.03 | 8, 93.03 | 39.99685 | 6.24 | 1.175, 1.169, 1.163, 1.156 | 1.06 |
| ss | 15 | 0.5 / 0.53 | 8, 93.53 | 40.00199 | 6.21 | 1.172, 1.159 | 0.94 |
| ss | 15 | 0.94 / 0.97 | 8, 93.97 | 40.00713 | 6.51 | 1.165, 1.153 | 0.80 |
| ff | 8 | 0.06 / 0.07 | 1, 163.07 | 39.98285 | 5.82 | 1.176, 1.219, 1.213, 1.182 | 0.65 |
| ff | 8 | 0.5 / 0.50 | 1, 163.50 | 40.00429 | 5.96 | 1.222, 1.234 | 0.45 |
| ff | 8 | 0.94 / 0.93 | 1, 163.93 | 40.02572 | 5.71 | 1.165, 1.252 | 0.47 |
| ff | 15 | 0.06 / 0.10 | 6, 57.10 | 39.99526 | 5.77 | 1.125, 1.144, 1.138, 1.131 | 1.08 |
| ff | 15 | 0.5 / 0.50 | 6, 57.50 | 40.00560 | 5.80 | 1.122, 1.184 | 0.78 |
| ff | 15 | 0.94 / 0.93 | 6, 57.93 | 40.01594 | 5.76 | 1.115, 1.103 | 0.84 |
| sf | 8 | 0.06 / 0.07 | 1, 124.07 | 40.00100 | 6.34 | 1.250, 1.244, 1.238, 1.231 | 0.66 |
| sf | 8 | 0.5 / 0.50 | 1, 124.50 | 40.02138 | 5.90 | 1.246, 1.234 | 0.44 |
| sf | 8 | 0.94 / 0.93 | 1, 124.93 | 40.04175 | 5.91 | 1.239, 1.227 | 0.42 |
| sf | 15 | 0.06 / 0.07 | 6, 95.07 | 39.98493 | 5.72 | 1.226, 1.244, 1.238, 1.232 | 1.05 |
| sf | 15 | 0.5 / 0.50 | 6, 95.50 | 39.99317 | 5.71 | 1.247, 1.235 | 0.69 |
| sf | 15 | 0.94 / 0.93 | 6, 95.93 | 40.00141 | 5.76 | 1.241, 1.228 | 0.78 |
| fs | 8 | 0.06 / 0.07 | 1, 134.07 | 39.98469 | 6.30 | 1.226, 1.244, 1.163, 1.207 | 0.63 |
| fs | 8 | 0.5 / 0.53 | 1, 134.53 | 40.00404 | 5.78 | 1.247, 1.234 | 0.54 |
| fs | 8 | 0.94 / 0.97 | 1, 134.97 | 40.02338 | 5.71 | 1.290, 1.227 | 0.48 |
| fs | 15 | 0.06 / 0.07 | 6, 186.07 | 39.99172 | 5.77 | 1.200, 1.244, 1.213, 1.207 | 1.00 |
| fs | 15 | 0.5 / 0.50 | 6, 186.50 | 39.99899 | 5.71 | 1.247, 1.209 | 0.79 |
| fs | 15 | 0.94 / 0.97 | 6, 186.97 | 40.00626 | 5.71 | 1.215, 1.228 | 0.75 |

Gain read from each run and the resulting bandwidth and peaking (N = 8 and 15: the range over the three runs; lock_us of every run in the last row):

| tt | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.093..0.102 | 0.116 | 0.129 | 0.152 | 0.175 | 0.217 | 0.212 | 0.237..0.254 |
| g | 0.146..0.160 | 0.157 | 0.152 | 0.157 | 0.159 | 0.171 | 0.147 | 0.145..0.156 |
| bw_mhz | 1.72..1.90 | 1.86 | 1.79 | 1.86 | 1.89 | 2.06 | 1.73 | 1.71..1.85 |
| peaking_db | 2.20..2.32 | 2.23 | 2.27 | 2.23 | 2.21 | 2.12 | 2.31 | 2.23..2.33 |
| lock_us | 5.90, 5.98, 6.03 | 5.97 | 5.72 | 5.97 | 5.92 | 5.72 | 5.97 | 5.72, 5.71, 5.91 |

| ss | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.154..0.165 | 0.207 | 0.233 | 0.270 | 0.356 | 0.392 | 0.449 | 0.534..0.543 |
| g | 0.145..0.155 | 0.159 | 0.151 | 0.146 | 0.159 | 0.154 | 0.149 | 0.153..0.156 |
| bw_mhz | 1.70..1.83 | 1.89 | 1.78 | 1.72 | 1.89 | 1.83 | 1.76 | 1.81..1.84 |
| peaking_db | 2.24..2.33 | 2.21 | 2.28 | 2.32 | 2.21 | 2.25 | 2.29 | 2.24..2.26 |
| lock_us | 5.77, 5.73, 6.41 | 5.97 | 6.14 | 6.02 | 6.19 | 6.22 | 6.02 | 6.24, 6.21, 6.51 |

| ff | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.057..0.075 | 0.081 | 0.082..0.093 | 0.102 | 0.102 | 0.117 | 0.139 | 0.138..0.141 |
| g | 0.130..0.171 | 0.163 | 0.146..0.165 | 0.165 | 0.149 | 0.155 | 0.168 | 0.152..0.155 |
| bw_mhz | 1.51..2.05 | 1.94 | 1.71..1.97 | 1.97 | 1.76 | 1.83 | 2.01 | 1.79..1.83 |
| peaking_db | 2.12..2.49 | 2.18 | 2.16..2.32 | 2.16 | 2.29 | 2.24 | 2.14 | 2.24..2.27 |
| lock_us | 5.82, 5.96, 5.71 | 5.79 | 5.72, 5.72 | 5.77 | 5.72 | 5.74 | 5.72 | 5.77, 5.80, 5.76 |

| sf | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.103..0.104 | 0.117 | 0.125 | 0.139 | 0.168 | 0.189 | 0.225 | 0.238..0.251 |
| g | 0.160..0.161 | 0.162 | 0.147 | 0.145 | 0.153 | 0.149 | 0.158 | 0.149..0.157 |
| bw_mhz | 1.90..1.92 | 1.93 | 1.74 | 1.70 | 1.81 | 1.76 | 1.88 | 1.76..1.86 |
| peaking_db | 2.19..2.20 | 2.19 | 2.31 | 2.33 | 2.26 | 2.29 | 2.21 | 2.22..2.29 |
| lock_us | 6.34, 5.90, 5.91 | 6.12 | 5.82 | 5.87 | 5.94 | 5.79 | 5.72 | 5.72, 5.71, 5.76 |

| fs | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.108..0.118 | 0.130 | 0.138 | 0.160 | 0.181 | 0.211 | 0.234 | 0.274..0.279 |
| g | 0.163..0.180 | 0.169 | 0.156 | 0.156 | 0.154 | 0.157 | 0.149 | 0.156..0.159 |
| bw_mhz | 1.95..2.19 | 2.03 | 1.85 | 1.85 | 1.82 | 1.86 | 1.76 | 1.85..1.89 |
| peaking_db | 2.06..2.17 | 2.13 | 2.23 | 2.23 | 2.25 | 2.23 | 2.29 | 2.21..2.23 |
| lock_us | 6.30, 5.78, 5.71 | 5.74 | 6.29 | 5.72 | 6.00 | 5.97 | 5.72 | 5.77, 5.71, 5.71 |

Every lock, relock, bandwidth and peaking figure meets its row (lock <= 8 µs, relock <= 2 µs,
bandwidth 1.4..2.8 MHz, peaking <= 3 dB): lock 5.71..6.51 µs (worst ss), relock 1.10..1.29 µs (worst
fs), bandwidth 1.51..2.06 MHz, peaking 2.12..2.49 dB (worst ff). CAL succeeded in every model run. A full
`make model` takes 18..21 CPU-minutes a corner against the 9 of the budget, because the divider bench
(about 5) and the runs at N = 9..14 (0.3..0.4 each) were added.

The lock transient at tt, N = 15 (lock from reset, then standby exits at four phases) is
`doc/model_lock_n15.png`, drawn by `python3 scripts/model.py --corner tt --folder build/main/model_tt_plot
--plot build/main/plots` (06:13 UTC, same leaves and logic).

![Lock transient, tt, N = 15](model_lock_n15.png)

## 4a. The blocks shared with the loop bench, and a temperature step in standby

The behavioural leaves, the duty detector's B-source, the logic's d_cosim instance with its bridges and
the code monitors live in `model/loop_blocks.spice`, which `benches/model_loop.sp` and the loop bench's
twin `benches/loop_model.sp` both include, so the model and the twin cannot drift apart. Model runs at
five corners (N = 15 only) after the move gave relock 1.10..1.25 µs, the figures of section 4.

`python3 scripts/standby_step.py --corner C` runs the second review's case 1: the loop holds its codes
of T (model/held/C.spice), the DCO leaf is measured again on its bias leaf at T ± 2 K, and the twin runs
the standby exit with that DCO and the TDC and divider of T. Results at N = 15 (relock from standby's
fall; with no step the twin relocks in 1.14..1.24 µs; about 3 CPU-min a shifted point, build/step/C):

| Corner | −2 K: f step, relock | +2 K: f step, relock |
|---|---|---|
| tt | −0.174 %, 1.788 µs | +0.184 %, 2.188 µs (missed) |
| ss | −0.269 %, 2.263 µs (missed) | +0.268 %, 2.063 µs (missed) |
| ff | −0.033 %, 1.463 µs | +0.044 %, 1.238 µs |
| sf | −0.168 %, 2.513 µs (missed) | +0.165 %, 1.788 µs |
| fs | −0.125 %, 1.613 µs | +0.194 %, 2.238 µs (missed) |

Five of ten points miss relock_time (2 µs). At tt, +2 K the trace shows why: after EXIT the integrator
is frozen while |e| >= 8, the proportional path alone does not pull the 4-LSB offset in, four bad reads
send the sequencer to RECOUNT (19 cycles), then RESTART, ACQUIRE and TRACK. The logic is not changed
yet; `signoff/pending` lists it (review_R1_R2) and doc/failures.md holds the note.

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
