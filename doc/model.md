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
| 1 | `benches/model_dco.sp` with `scripts/post_model_dco.py`: the DCO leaf fed by the bias leaf (`xbias vdd 0 ib ibdet bias`, ib_det into a PMOS diode), dith = 0, iout into the DCC's input diode, byp = 0, one run a band, fine 255, 128, 0; band 7 again with byp = 1; two ac runs | steady f at fine 0, 128, 255 of every band, effective start latency, I_ref, the code step's settling, the gate line's bypassed offset and both time constants |
| 2 | `benches/tdc.sp` (the TDC leaf's bench) | `tau_ps`, `code_at_zero_delay`, the 32 flops' thresholds (INL) |
| 3 | `benches/divider.sp` (the divider leaf's bench) | `t_div_ps` (clk to out), `first_rise_count_n8`, `first_rise_count_n15` |
| 3a | `benches/dith.sp` (the dither bench) | the kick of an isolated dith pair at the 600 MHz code (`dith_kick_64_lsb_600`) |
| 4 | `scripts/cosim_build.sh`, `openvaf model/*.va` | the logic's `.so` and the three OSDI models |
| 5 | `benches/model_loop.sp`, one run folder a run (table below) | lock and relock times, locked codes, the probe's codes |
| 6 | `model/loop.py` | Kp from the probe, g, bandwidth and peaking |

The DCO bench's 17th run repeats band 7 with byp = 1, and the gate line's offset ε is the mean of
f(byp = 1)/f(byp = 0) − 1 over its three codes. Two ac runs with a 1 nA probe on `ib` give the pole of
v(ngf)/v(nb) with byp = 1 and with byp = 0, and each time constant is 1/(2π f_pole). Note that byp is
a parameter set with `alterparam`, because the `reset` before each transient undoes an `alter`. The
code step's settling t_s comes from the rising edges after the step from fine 255 to 128: the phase
they lag a sudden step by, taken over the edges later than 8 ns and divided by the step, is t_s for a
first-order approach. The leaf's frequency is within 3 % of the step after one period and then
undershoots by 1 to 1.6 %, so a fit of the slope finds nothing to fit, while the phase lag is what
the TDC sees. The time to settle within 0.5 % of the step is printed beside it (`settle_ns_max`). The
TDC's INL is read from the TDC bench's log (its 32 tap crossings and two sampling thresholds), and the
kick is the dith bench's figure at the 600 MHz code.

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

- `model/dco.va` is a phase integrator (phi in cycles). Per band b it uses the parabola f_p through the
  measured f(b, 0), f(b, 128) and f(b, 255) at byp = 0, at x = fine + dith, so dith adds the local fine
  step k_d. The frequency f follows f_p (1 + y) through a first-order lag t_s, the code step's
  settling. y is the gate line's offset from the byp = 0 point: it goes to ε while byp = 1 with the
  bypassed time constant t_b, and back to 0 with the filtered one t_f (R1·C1) once byp falls, because
  MNF's gate leakage crosses R1 only while byp = 0. `dphi/dt = f g + f (1 − g) tanh(dl/0.02) + k g`,
  with g = en·run_d, run_d the run input through a lag td and dl the phase still to go to the stopped
  phase phis_b (out low). Edges come at `td ln2 + (1 − phis_b + k)/f` after run, and td and phis_b are
  set so that the 12th edge on falls where the leaf's does. k is the kick: each dith edge adds half the
  dith bench's kick times the phase of one dith step held 25 ns, k_d · 25 ns, spread over t_s.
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
  and q[i] = [s + code0 > i + 1 + inl_i]. inl_i is flop i's threshold against the least-squares line
  through all 32, in LSB, from the TDC bench's tap crossings and its two sampling apertures (flop k
  samples tap k when even, tap k − 2 when odd), so the odd and even flops' parity offset is in it.
- Logic: `rtl/` as it stands when the run builds it (wardco_cosim, din[53:0], dout[39:0] with dith
  after fine0).
- Not modelled: noise of any kind, the DCO's first ~8 periods (up to 3 % off the steady period,
  absorbed in the effective latency), the bias leaf's own settling at power-up (the model's bias is
  settled from the start), the DCC (a behavioural duty detector, `duty = 51.5 % + 0.4 % (fall − rise)`,
  lets the trim converge), and temperature drift of held codes.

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

The present logic (the closed-loop CAL, and the warm start of 08235d9, which no run of the model
uses) was run on the DCO of c4e3b81 with `python3 scripts/model.py --corner C --folder DIR` by hand on
08235d9 at the five corners side by side (25 December 2026), each measuring its leaves and building
the d_cosim object. Every lock, relock, g, bandwidth and peaking figure equals that of the same runs
on 341d999; the CPU-minutes are this run's. The results
are listed below (lock and relock in µs over the three fractions at N = 8 and 15 and N = 9..14 once,
relock over every exit phase; g, bandwidth and peaking over N = 8..15).

| Corner | lock, N = 8 | lock, N = 15 | lock, N = 9..14 | relock, N = 8 | relock, N = 15 | g | bw_mhz | peaking_db | CPU-min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.73..6.89 | 6.37..6.54 | 6.37..6.57 | 1.41..1.48 | 1.35..1.37 | 0.150..0.163 | 1.77..1.95 | 2.17..2.28 | 34.9 |
| ss | 6.88..6.91 | 6.36..6.71 | 6.57..6.85 | 1.28..1.39 | 1.30..1.35 | 0.145..0.165 | 1.71..1.97 | 2.16..2.32 | 33.6 |
| ff | 6.35..7.01 | 6.37..6.48 | 6.27..6.39 | 1.43..1.51 | 1.36..1.40 | 0.147..0.162 | 1.73..1.93 | 2.18..2.31 | 35.3 |
| sf | 6.61..6.73 | 6.16..6.45 | 6.37..6.84 | 1.38..1.49 | 1.26..1.40 | 0.141..0.177 | 1.65..2.15 | 2.08..2.37 | 37.9 |
| fs | 6.73..6.89 | 6.40..6.56 | 6.34..6.74 | 1.45..1.48 | 1.33..1.36 | 0.149..0.160 | 1.76..1.91 | 2.20..2.29 | 34.6 |

Every figure meets its row. The detailed tables that follow are from the earlier runs on the logic of
af6b256, before the closed-loop CAL, and were not regenerated.

Runs (24 December 2026, 05:13 to 06:12 UTC, recorded in fcc68fa): `python3 scripts/model.py --corner C
--n 15 --folder DIR --leaves-from LEAVES`, then the same with `--n 8 9 10 11 12 13 14`, at every corner,
on the DCO of c4e3b81 and the logic of af6b256. LEAVES holds the model's DCO bench run at each corner
for this revision (`python3 scripts/bench.py model_dco --corner C`), the TDC and divider runs of
`scripts/model.py` on 23 December (recorded in a902cc0; the TDC, divider and bias netlists have not
changed since), and the dith bench at tt (`python3 scripts/bench.py dith --corner tt`, section 5).
Run times are wall minutes of one thread on a machine running six to eight jobs.

The leaves measured at each corner are listed below. The offset is f(byp = 1)/f(byp = 0) − 1 in band 7,
t_s is the median over the bands (range in brackets), the settle time is the longest to 0.5 % of the
step, and the INL is the range over the 32 flops (the TDC bench's parity offset in brackets).

| Corner | DCO range (MHz) | bypassed offset (%) | ngf − nb at byp = 0 (µV) | t_b (ns) | t_f (µs) | t_s (ps) | settle to 0.5 % (ns) | INL (LSB) | CPU-min (model_dco) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 141.5..1008.3 | +0.112 | −161.5 | 23.4 | 80.4 | 622 (421..1348) | 8.2 | −0.03..+0.03 (+0.04) | 7.00 |
| ss | 148.2..884.4 | −0.003 | +9.1 | 57.1 | 99.1 | 741 (665..1733) | 18.3 | −0.10..+0.10 (−0.18) | 6.33 |
| ff | 144.2..1111.3 | +0.225 | −220.8 | 11.9 | 64.7 | 620 (379..1045) | 6.6 | −0.21..+0.21 (+0.38) | 7.30 |
| sf | 156.2..1022.3 | +0.070 | −105.9 | 31.6 | 80.4 | 616 (462..1253) | 17.3 | −0.42..+0.41 (+0.73) | 7.17 |
| fs | 131.4..991.7 | +0.177 | −244.9 | 18.2 | 80.5 | 546 (384..1427) | 17.0 | −0.26..+0.26 (−0.49) | 6.61 |

The kick at tt is +0.114 of a dith step held 25 ns (dith bench, band 7 fine 78, 601.0 MHz, 13.0
CPU-min). The bypassed offset at tt, ss and ff agrees with the power-up bench's I_ref figures
(+0.106, −0.005 and +0.175..+0.315 %, doc/dco.md section 5.2). In the loop's code it is about 2 LSB at
tt, 3.3 at ff, 1.2 at sf and 3.4 at fs, which is the gap the loop bench found between the held codes
and the transistors' own (doc/loop_bench.md).

Lock and relock at N = 8 and 15 are listed in the next table (the fraction is the mean of fine + dith
over 30 locked cycles).

| Corner | N | fraction, aimed / locked | band, code | f_ref (MHz) | lock_us | relock_us (exit phases) | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.06 / 0.23 | 2, 161.233 | 39.99239 | 6.54 | 1.450, 1.419, 1.438, 1.406 | 0.69 |
| tt | 8 | 0.5 / 0.60 | 2, 161.600 | 40.01324 | 6.28 | 1.421, 1.409 | 0.54 |
| tt | 8 | 0.94 / 0.10 | 2, 162.100 | 40.03410 | 6.31 | 1.464, 1.477 | 0.50 |
| tt | 15 | 0.06 / 0.27 | 7, 72.267 | 39.98159 | 5.92 | 1.351, 1.370, 1.363, 1.357 | 1.33 |
| tt | 15 | 0.5 / 0.60 | 7, 72.600 | 39.99115 | 6.08 | 1.372, 1.360 | 0.97 |
| tt | 15 | 0.94 / 0.07 | 7, 73.067 | 40.00071 | 6.09 | 1.366, 1.353 | 0.83 |
| ss | 8 | 0.06 / 0.03 | 2, 114.033 | 39.99044 | 6.57 | 1.375, 1.419, 1.413, 1.382 | 0.70 |
| ss | 8 | 0.5 / 0.47 | 2, 114.467 | 40.00996 | 6.48 | 1.396, 1.384 | 0.56 |
| ss | 8 | 0.94 / 0.97 | 2, 114.967 | 40.02949 | 6.66 | 1.389, 1.377 | 0.54 |
| ss | 15 | 0.06 / 0.13 | 7, 159.133 | 39.99752 | 6.29 | 1.300, 1.294, 1.288, 1.281 | 1.00 |
| ss | 15 | 0.5 / 0.53 | 7, 159.533 | 40.00457 | 6.28 | 1.322, 1.309 | 0.76 |
| ss | 15 | 0.94 / 0.00 | 7, 160.000 | 40.01163 | 5.91 | 1.315, 1.303 | 0.75 |
| ff | 8 | 0.06 / 0.47 | 3, 53.467 | 39.97379 | 5.97 | 1.451, 1.470, 1.464, 1.457 | 0.73 |
| ff | 8 | 0.5 / 0.83 | 3, 53.833 | 39.99452 | 6.23 | 1.547, 1.435 | 0.54 |
| ff | 8 | 0.94 / 0.27 | 3, 54.267 | 40.01526 | 6.31 | 1.490, 1.477 | 0.49 |
| ff | 15 | 0.06 / 0.30 | 7, 104.300 | 39.99657 | 5.92 | 1.375, 1.294, 1.363, 1.306 | 1.07 |
| ff | 15 | 0.5 / 0.50 | 7, 104.500 | 40.00844 | 6.11 | 1.397, 1.384 | 0.81 |
| ff | 15 | 0.94 / 0.97 | 7, 104.967 | 40.02031 | 5.98 | 1.390, 1.377 | 0.76 |
| sf | 8 | 0.06 / 0.50 | 2, 121.500 | 39.95924 | 6.33 | 1.452, 1.470, 1.439, 1.458 | 0.82 |
| sf | 8 | 0.5 / 0.97 | 2, 121.967 | 39.98035 | 6.23 | 1.423, 1.410 | 0.48 |
| sf | 8 | 0.94 / 0.37 | 2, 122.367 | 40.00145 | 6.26 | 1.441, 1.428 | 0.51 |
| sf | 15 | 0.06 / 0.00 | 7, 35.000 | 39.98636 | 6.10 | 1.351, 1.394, 1.363, 1.357 | 1.22 |
| sf | 15 | 0.5 / 0.33 | 7, 35.333 | 39.99620 | 5.93 | 1.272, 1.260 | 0.81 |
| sf | 15 | 0.94 / 0.77 | 7, 35.767 | 40.00604 | 5.84 | 1.315, 1.303 | 0.84 |
| fs | 8 | 0.06 / 0.73 | 2, 195.733 | 39.99700 | 6.49 | 1.450, 1.444, 1.438, 1.431 | 0.73 |
| fs | 8 | 0.5 / 0.13 | 2, 196.133 | 40.01757 | 6.33 | 1.496, 1.459 | 0.52 |
| fs | 8 | 0.94 / 0.53 | 2, 196.533 | 40.03815 | 6.38 | 1.439, 1.402 | 0.56 |
| fs | 15 | 0.06 / 0.17 | 7, 111.167 | 39.98454 | 5.95 | 1.351, 1.344, 1.338, 1.357 | 1.30 |
| fs | 15 | 0.5 / 0.43 | 7, 111.433 | 39.99380 | 6.01 | 1.272, 1.260 | 0.88 |
| fs | 15 | 0.94 / 0.90 | 7, 111.900 | 40.00305 | 6.11 | 1.341, 1.328 | 0.88 |

The fraction is aimed with the byp = 0 table, while the loop locks with the gate line's offset still
in, so the locked fraction lands up to 0.45 off the aim (ff, N = 8). The runs therefore do not all sit
at the edges of the dither's range as planned.

The gain read from each run and the resulting bandwidth and peaking are listed per corner below (N = 8
and 15: the range over the three runs; lock_us of every run in the last row).

| tt | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.092..0.103 | 0.111 | 0.123 | 0.142 | 0.153 | 0.163 | 0.182 | 0.202..0.203 |
| g | 0.151..0.169 | 0.162 | 0.161 | 0.165 | 0.159 | 0.152 | 0.152 | 0.152..0.153 |
| bw_mhz | 1.79..2.03 | 1.93 | 1.92 | 1.98 | 1.89 | 1.80 | 1.80 | 1.80..1.81 |
| peaking_db | 2.13..2.27 | 2.19 | 2.19 | 2.16 | 2.21 | 2.26 | 2.26 | 2.26 |
| lock_us | 6.54, 6.28, 6.31 | 6.19 | 6.04 | 6.19 | 6.04 | 6.12 | 5.92 | 5.92, 6.08, 6.09 |

| ss | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.143..0.152 | 0.168 | 0.194 | 0.219 | 0.245 | 0.315 | 0.328 | 0.390..0.468 |
| g | 0.156..0.166 | 0.156 | 0.156 | 0.151 | 0.145 | 0.163 | 0.148 | 0.153..0.184 |
| bw_mhz | 1.85..1.98 | 1.85 | 1.84 | 1.78 | 1.71 | 1.94 | 1.74 | 1.82..2.26 |
| peaking_db | 2.16..2.23 | 2.23 | 2.24 | 2.28 | 2.33 | 2.18 | 2.30 | 2.03..2.25 |
| lock_us | 6.57, 6.48, 6.66 | 6.45 | 6.47 | 6.12 | 6.37 | 6.12 | 6.29 | 6.29, 6.28, 5.91 |

| ff | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.058..0.075 | 0.075 | 0.080 | 0.100 | 0.095 | 0.101 | 0.117 | 0.117..0.123 |
| g | 0.128..0.167 | 0.152 | 0.148 | 0.172 | 0.150 | 0.149 | 0.159 | 0.148..0.156 |
| bw_mhz | 1.49..2.00 | 1.80 | 1.75 | 2.07 | 1.77 | 1.76 | 1.89 | 1.74..1.84 |
| peaking_db | 2.15..2.51 | 2.26 | 2.30 | 2.11 | 2.28 | 2.29 | 2.21 | 2.24..2.31 |
| lock_us | 5.97, 6.23, 6.31 | 6.09 | 6.00 | 6.02 | 5.92 | 5.94 | 6.02 | 5.92, 6.11, 5.98 |

| sf | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.096..0.105 | 0.109 | 0.115 | 0.133 | 0.145 | 0.166 | 0.199 | 0.191..0.204 |
| g | 0.153..0.168 | 0.156 | 0.147 | 0.152 | 0.149 | 0.154 | 0.165 | 0.143..0.152 |
| bw_mhz | 1.81..2.01 | 1.85 | 1.73 | 1.79 | 1.75 | 1.82 | 1.97 | 1.68..1.80 |
| peaking_db | 2.14..2.26 | 2.23 | 2.31 | 2.27 | 2.29 | 2.25 | 2.16 | 2.26..2.35 |
| lock_us | 6.33, 6.23, 6.26 | 6.12 | 6.12 | 5.92 | 6.39 | 6.02 | 5.92 | 6.10, 5.93, 5.84 |

| fs | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB/code) | 0.096..0.102 | 0.116 | 0.125 | 0.147 | 0.151 | 0.164 | 0.196 | 0.206..0.212 |
| g | 0.154..0.165 | 0.166 | 0.159 | 0.166 | 0.153 | 0.148 | 0.159 | 0.150..0.154 |
| bw_mhz | 1.83..1.97 | 1.99 | 1.89 | 1.99 | 1.81 | 1.75 | 1.89 | 1.77..1.82 |
| peaking_db | 2.16..2.25 | 2.15 | 2.21 | 2.15 | 2.26 | 2.30 | 2.21 | 2.25..2.28 |
| lock_us | 6.49, 6.33, 6.38 | 6.29 | 6.27 | 6.20 | 6.17 | 5.92 | 6.07 | 5.95, 6.01, 6.11 |

Every lock, relock, bandwidth and peaking figure meets its row (lock <= 8 µs, relock <= 2 µs,
bandwidth 1.4..2.8 MHz, peaking <= 3 dB): lock 5.84..6.66 µs (worst ss), relock 1.26..1.55 µs (worst
ff, N = 8), bandwidth 1.49..2.26 MHz, peaking 2.03..2.51 dB (worst ff, N = 8). The INL moves the Kp
that CAL sets: at sf, N = 15 it is 0.191..0.204 and at ss, N = 15 0.390..0.468 over the three runs,
against a spread of about 0.01 at tt. The loop runs took 7.5 to 8.2 CPU-min a corner (2.7..3.4 at
N = 15, 4.5..4.8 at N = 8..14), the model's DCO bench 6.3 to 7.3.

The lock transient at tt, N = 15 (lock from reset, then standby exits at four phases) is
`doc/model_lock_n15.png`, from the model of 22 December, before the gate line, drawn by `python3 scripts/model.py --corner tt --folder build/main/model_tt_plot
--plot build/main/plots` (06:13 UTC, same leaves and logic).

![Lock transient, tt, N = 15](model_lock_n15.png)

## 4a. The blocks shared with the loop bench, and a temperature step in standby

The behavioural leaves, the duty detector's B-source, the logic's d_cosim instance with its bridges and
the code monitors live in `model/loop_blocks.spice`, which `benches/model_loop.sp` and the loop bench's
twin `benches/loop_model.sp` both include, so the model and the twin cannot drift apart. The DCO's
byp input is wired from the logic there, so the twin carries the gate line too.

`python3 scripts/standby_step.py --corner C` runs the second review's case 1: the loop holds its codes
of T (model/held/C.spice), the DCO leaf is measured again on its bias leaf at T ± 2 K (the model's DCO
bench, with its own gate line and settling; the kick of T), and the twin runs the standby exit with
that DCO and the TDC and divider of T. The script stops at the first point that does not relock
within 2.5 µs. Results at N = 15 on the model with the gate line (relock from standby's fall; with no
step the twin relocks in 1.338 µs at tt and 1.313 µs at ss; by hand, recorded in 8c24bbd, 24 Dec 2026):

| Corner | −2 K: f step, relock | +2 K: f step, relock | Run, CPU-min |
|---|---|---|---|
| tt | −0.406 %, no relock within 2.5 µs | +0.403 %, no relock within 2.5 µs | `python3 scripts/standby_step.py --corner tt`, 12 and 6.8 |
| ss | −0.356 %, 2.413 µs (missed) | +0.357 %, 2.463 µs (missed) | `python3 scripts/standby_step.py --corner ss`, 11.9 |

ff, sf and fs were not rerun. Every point run misses relock_time (2 µs), and each takes the same path
in the logic: after EXIT the TDC reads 32 while the slew raises the code, the integrator stays frozen
while |e| >= 8, the proportional path alone does not pull the 5 to 8 LSB offset in, and the sequencer
goes to RECOUNT (tt −2 K at ref cycle 69, +2 K at 64; ss at 65 and 62), then RESTART, ACQUIRE and TRACK
(ref cycle 116 and 120 at tt). The DCO leaf now moves 0.36 to 0.41 % for 2 K at the held code, against
0.17 to 0.27 % in the earlier runs of this table (build/step/C), so the offsets are larger than
before. The cause lies in the logic, which is not changed here; `signoff/pending` lists it
(review_R1_R2) and doc/failures.md holds the note.

## 5. Known limits

- `scripts/model.py` runs the dith bench at every corner, but the runs of section 4 reuse the one at tt
  (13.0 CPU-min, `python3 scripts/bench.py dith --corner tt`, recorded in fcc68fa) at ss, ff, sf and fs (+0.114), because the bench at
  every corner would have cost about 50 CPU-minutes more. A kick of +0.114 moves the phase by 4·10⁻⁴ cycle a dith edge at
  600 MHz. `signoff/pending` lists it (model_kick).
- `model/loop.py` gives the bandwidth and peaking of the loop without the DCO's settling lag. With the
  lag as a factor `1 − (t_s/T)(1 − a)(1 − z⁻¹)/(1 − a z⁻¹)`, a = exp(−T/t_s), on L(z), the peaking at
  g = 0.35 is 1.68 dB with no lag, 1.72..1.85 dB at the measured t_s of 0.38..1.73 ns and 3.03 dB at
  9.5 ns; at g = 0.16 it is 2.20, 2.21..2.23 and 2.40 dB. The leaf's settle time to 0.5 % (up to
  18 ns) is not the lag the loop sees, because the leaf covers 97 % of a step within its first period.
- The bias leaf is settled from the start, so the model cannot show a search whose first band trial
  counts on a gate line still charging (the reset bench at ss, doc/design_review.rst K15). The reset
  bench's 9.68 mV of ngf above nb at tt was read at byp's crossing, mid-edge, and is withdrawn
  (signoff/pending, byp_error).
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
- Stimulus after an event: `.control` with `stop when v(lock) > $&vhalf` (the corner's vdd/2, from
  `.csparam vhalf={vdd/2}`), then `alter vstb dc = ...` and `resume` continue the same run without a
  restart. The phase probe switches between two pulse
  sources (`vsel`) the same way, while both are low.
- Save only the monitors and `write` a binary raw. A 20 µs run at 600 MHz has about 700k points.
- OSDI and OpenVAF traps: an algebraic `ddt(V(node))` inside an expression rings under trap (4..10 ps
  steps and 30 iterations a point); a charge whose coefficient is selected by a `case` on node voltages
  took a unit deck from 3.7 to 50 s; the first Newton guess is all zeros, so divisions by V(vdd) and
  fmon are guarded; `analysis("static")` does not act in the transient's operating point here, so the
  loop deck runs `uic`.
- Cost: about 140 µs of CPU a time point (three OSDI models, 57 bridges, the logic) at 50 points a DCO
  cycle. A lock-only run with the probe takes 0.3..0.5 CPU-min, one with four exits 0.6..1.3.
