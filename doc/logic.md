# Wardco logic

Synthesisable SystemVerilog in `rtl/`, one module a file, all in the ref domain (40 MHz, active-low
asynchronous reset `rst_n`) except the div-rise counter. Bench: `tb/tb_wardco.sv` (Verilator), run by
`bash scripts/logic.sh`. d_cosim object: `bash scripts/cosim_build.sh OUT`.

| Module | Does |
|---|---|
| wardco_ctrl | top; ports as doc/interfaces.md plus `status[7:0]` |
| wardco_cosim | d_cosim wrapper: `input [53:0] din`, `output [38:0] dout`, order of doc/interfaces.md |
| wardco_regs | register port and map (below) |
| wardco_seq | state machine, gears, band steps, standby, N writes, recount |
| wardco_search | count windows, band and fine search, recount window |
| wardco_divcount | div-rise counter, clocked by `div` (the only second-domain logic) |
| wardco_tdc_decode | ones count of q, registered on ref's fall |
| wardco_loop_filter | PI filter, d = 2, gear shift, limits |
| wardco_cal | loop-gain measurement, Kp for g_tgt |
| wardco_lock_detect | run lengths of \|e\| <= 2 and \|e\| >= 8 |
| wardco_dcc_trim | duty-cycle trim |

## What the logic assumes of the leaves

- **divider** (doc/divider.md): `state` counts DCO rises 0..N-1 and `out` rises on the wrap N-1 -> 0
  (the count formula below depends on it). `rst` = 1 forces state 0 at once; after rst falls, out's first
  rise is the **N-th** clk rise (the ring's first rise counts). `en` = 0 stops the count within 2 DCO
  cycles (latch-type gate); the state is static one ref cycle later.
- **TDC** (doc/tdc.md): code = ones count, **16 at zero delay** (div's rise with ref's; 16.1 at tt), 0 with
  div 16 τ or more early, 32 with div 16 τ or more late. e = code - 16; the loop locks div onto ref.
- **first edge after an aligned restart** (run 0 -> 1 with div_rst 1 -> 0 on one ref edge): at
  L + (N-1)·T_dco + t_div after that edge, i.e. **T_dco - L - t_div early** on the next ref edge, L the
  DCO's start latency (0.33..0.45 ns). That is 0.8 to 0.9 of a DCO period: 2.7 ns at N = 8, 1.3 ns at
  N = 15, 70 to 230 codes, so the TDC reads 0 at every restart (end of SEARCH, RECOUNT, standby exit).
  The logic can only choose the ref edge (25 ns steps); it takes the offset in with the restart kick
  and the saturation slew (Loop filter, below). F4's ±8-code placement is not what the leaves give.
- **duty detector**: duty_q = 1 when the duty is above 50 %; a later rising edge (larger `rise`)
  lowers the duty.
- **codes**: a code change reaches the ring within a few ns (CAL's gap cycles make it immune to that
  delay; the bench plant uses 3 ns).
- **bias**: settled 0.14 µs after en at every corner (doc/small_leaves.md): BIAS_WAIT is 8 cycles.

## Sequencer (`st`)

| st | State | en run byp div_rst div_en gate | Leaves when |
|---|---|---|---|
| 0 | RESET | 0 0 1 1 0 0 | next cycle |
| 1 | BIAS_WAIT | 1 0 1 1 0 0 | bias_cyc cycles (8 = 0.2 µs; the bias settles in 0.14 µs); warm start -> RESTART |
| 2 | SEARCH | 1 1 1 0 (windows) 0 | search done -> RESTART |
| 3 | RESTART | 1 0 0 1 1 0 | 2 cycles, then run = 1 and div_rst = 0 on one edge |
| 4 | ACQUIRE | 1 1 0 0 1 0 | restart kick, then phase still -> CAL (or TRACK when calibrated) |
| 5 | CAL | 1 1 0 0 1 0 | done -> TRACK (a failed CAL goes back to ACQUIRE once) |
| 6 | TRACK | 1 1 0 0 1 at lock | standby, N write, loss of lock, band at its end |
| 7 | SB_GATE | 1 1 0 0 1 0 | 1 cycle (the gate's 2-flop synchroniser) |
| 8 | STANDBY | 0 0 0 1 1 0 | standby = 0 |
| 9 | EXIT | 1 0 0 1 1 0 | exit_wait (4) cycles, then run = 1, div_rst = 0 on one edge -> TRACK |
| 10 | RECOUNT | 1 1 0 0 (window) 0 | count read: acc corrected -> RESTART -> ACQUIRE, or SEARCH |
| 11 | N_GATE | 1 1 0 1 1 0 | 1 cycle, then N changes -> SEARCH |

`lock` after 32 consecutive |e| <= 2 in TRACK; the gate opens on the same edge. `ready` = lock and
trimmed. Standby is entered only from TRACK (so after CAL). `lol` is sticky (status write clears it).

## Register map (address, reset value)

| Addr | Bits | Reset | Meaning |
|---|---|---|---|
| 0 | [3:0] | 15 | N. A write outside 8..15 is refused and sets status bit n_err (sticky). Before SEARCH has begun it only sets N; after that: gate closed, 1 cycle, N changes, SEARCH (F6) |
| 1 | [7:0] | 91 | ACQUIRE Kp at N = 16, Q.8; used as kp_acq·N/16 (g ≤ 0.35 at K 300 kHz, τ 12 ps, F1) |
| 2 | [7:0] | 40 | g_tgt, CAL's target loop gain, Q.8 (0.156) |
| 3 | [2:0], [5:4] | 2, 0 | settle cycles before a window; windows × 2^wshift |
| 4 | [7:0] | 8 | BIAS_WAIT cycles (the bias leaf settles in 0.14 µs at every corner, doc/small_leaves.md; the DCO's filter is bypassed while byp = 1) |
| 5 | [7] [6] [3:0] | 0 | force band, force fine, forced band |
| 6 | [7:0] | 0 | forced fine |
| 7 | [7] [3:0] | 0 | warm start enable, warm band |
| 8 | [7:0] | 128 | warm fine |
| 9 | [7:0] | 0 | warm Kp (Q.8; 0: preset-derived) |
| 10 | [7] [4:0] | 0, 16 | DCC override, override code x (rise = x, fall = 31 - x) |
| 11 | [7:0] | 16 | ref cycles a duty decision (≥ 5 RC of the detector; min 4) |
| 12 | [7:0] | 190 | band spacing in fine LSB until one is measured (the DCO's I_B/I_F) |
| 13 | [3:0] | 4 | cycles of en before run at standby exit |
| 14 | w1c | | bit 0 clears lol, bit 1 clears n_err |
| 15 | [7:0] | 32 | fine code of the band search |

`status` = {cal_ok, spacing_ok, trimmed, ready, lock, after_step, n_err, lol} (an output of
wardco_ctrl; the d_cosim vector has no room for it).

## Search (F3)

A window: div_en = 0, the divider's state s0 and the div-rise count r0 read while static; div_en = 1
for W ref cycles exactly; div_en = 0; one cycle later s1, r1 read. DCO cycles C = N(r1 - r0) + s1 - s0,
to one cycle; target T = N·W (the DCO makes N·W cycles per W ref cycles at lock). A trial is settle +
W + 1 cycles.
1. Band, binary, W = 8, fine = 32: the largest band whose code 32 is not above the target.
2. Fine: W = 16 at 128 and at 64 or 192; dC64 (their count step) is the slope; fine_e from the nearer
   count. W = 32 at fine_e; its count read as a number gives the final code (±1 count = ±5 LSB).
3. Within 16 LSB of a rail: the fine search runs once more in the next band (the two results also
   give a count-based spacing, ±10 LSB).
4. Aligned restart.

Search length **118 ref cycles (2.95 µs)** without the rerun (bench, every N).

## Loop filter (F1, F6, case 3)

e = q - 16; p = clamp(Kp·e, ±32 LSB); acc += Ki·e with Ki = Kp/16; fine = sat(round(acc + p), 0, 255);
acc held in 8..247. Kp is Q2.8, acc Q10.12 (so Kp·e read as Q.12 is Ki·e). The TDC word is captured on
ref's fall; the products Kp·e are registered on that same fall from the ones count; the rise adds and
registers fine: **d = 2** (bench: a single forced e = 8 changes fine on the next rise only, by exactly
acc + Ki e + Kp e). A Kp change while running is code-continuous: acc += p_old - p_new on that edge.
HOLD (open loop) drives fine = round(acc), or, in CAL, acc through a first-order ΣΔ of its fraction.

**Saturation slew.** A code of 0 or 32 says only that the phase is 16 codes or more off. The
proportional path then takes e = ±40 (p = clamp(Kp·40, ±32 LSB)); the integrator keeps e = ±16. The
phase comes in at g·40 codes a cycle, **≤ 14 at the highest gain g = 0.35** (F1). Why it cannot cross
the ±16-code window: with d = 2, two saturated kicks are still in flight when the phase enters the
range, so from below -16 it reaches at most -16 + 2·14 = +12 on the next read (4 codes of margin for a
frequency error in the slew's direction); the kicks that follow are the linear Kp·e. (±48 would give
16.8 a cycle and +17.6.) Holding the integrator while saturated was tried: a search error opposing the
slew (5 LSB at N = 8 mid, 4.9 codes a cycle against 7) then kept the bench's N = 8 mid 52 cycles
saturated, lock 7.06 µs; with the integrator kept, 6.26 µs.

**Restart kick.** The early first edge is a known fraction of a DCO period, 1 - (L + t_div)·f; with
L + t_div taken as 0.39 ns = 1/(64·40 MHz) that is (64 - N)/64. Losing one DCO cycle takes 16·inv_dc
LSB·cycles (inv_dc = 64/dC64, fine LSB per count at W = 16, from the search; no kick before a search
has measured it, i.e. after a warm start), so
after each aligned restart into ACQUIRE (after SEARCH or RECOUNT) the loop is held open with
fine = round(acc) - 32 (the F6 bound) until inv_dc·(64 - N)/4 LSB·cycles are spent (at most 9 cycles),
then one gap cycle (the TDC then reads a phase that has seen every kick), then closed. What is left
(inv_dc ±15 % from counts, L ±0.06 ns, and what fine's floor at 0 cuts off when acc < 32) the slew
takes in. Bench N = 8 mid: 5 kick cycles, first read e = -12, then e = 4. The kick assumes the
leaves' divider; with the earlier one (`+rst_sync`) it overshoots by a period. A standby exit has no
kick: in TRACK acc is frozen while |e| ≥ 8 and Kp is small, so the kick's rest (+9..+16 codes at N = 8
in the tt model) crept in at 0.25 code a cycle (model relock 2.1..3.0 µs against 1.6 µs with the
slew alone).

Gears: ACQUIRE at kp_acq·N/16 (or x2 calibrated on re-entry); TRACK at x2 calibrated, shifted to x1
after 16 cycles of |e| <= 2. ACQUIRE absorbs half the proportional term into acc when the phase has
stood still at 3 <= |e| <= 14 for 2 cycles, and then holds the integrator while the phase returns
(ρ = 1/16 alone takes many 16-cycle time constants to remove a frequency error).

## CAL (F2): what is measured, what is assumed

Measured: G = K_fine·T_ref/(f_out·τ), the TDC codes one fine LSB moves the phase in one ref cycle, with
the loop open. Kp = g_tgt/G. Nothing about K_fine, τ or f_out is assumed separately. CAL starts when
the phase has moved by at most 1 code over 8 cycles and holds acc at the mean of those 8 fine codes.
Step 1: +2 LSB for 2 cycles, -2 for 2, each segment followed by a zero cycle (a code reaches the ring a
few ns after the TDC has read that rise): D1 = 8G sizes step 2 and a drift of ≥ 2 codes nudges acc.
Step 2: +D, -D, +D, -D, +D for m, 2m, 2m, 2m, m cycles (m ≤ 2, D ≤ 15), sized for a ±10-code swing:
A = p0 - 2p1 + 2p2 - 2p3 + 2p4 - p5 = 8·G·m·D, so 1/G = 8mD/A; drift cancels. A saturated read voids
step 2 (retried once at half size); a failed CAL returns to ACQUIRE once; only then the preset is used
(Kp = kp_acq·N/16·15/32, 1/G = Kp/0.16). Length ≤ 35 cycles. 1/G is kept for band steps.
Assumed: the phase is linear in the code over ±15 LSB and the drift over a step is linear.

## Band steps (case 2), standby (F4, F5, case 1), N writes (case 4)

- acc at 8 or 247 for 8 cycles in TRACK: band ∓ 1 and acc ± spacing on the same edge. The spacing is
  then measured by the step itself: one cycle held, E = Δφ·(1/G) (|Δφ| ≤ 1 is taken as 0), then acc += E
  and, for one cycle, fine += 2E, which returns the phase (dead-beat); x2 gear after the step. |e| is
  large for two cycles at most, inside the 4 that lose lock. The measured spacing is kept. If lock is
  lost before it is confirmed again: SEARCH. A step whose phase read saturates falls back to the x2
  gear alone (bench: a 40-LSB spacing error loses lock and goes to SEARCH).
- Standby: gate closed, one cycle, en = run = 0; codes and trim held. Exit: en = 1, after 4 cycles
  run = 1 and div_rst = 0 on one edge; TRACK at x2 with acc frozen while |e| ≥ 8 until the first lock
  (the first reads are saturated; the slew brings the phase in).
- Case 1: after an exit, 4 consecutive unsaturated |e| ≥ 8, or 24 consecutive saturated codes (the
  exit's own offset saturates the TDC for about 11 cycles at N = 8 and is not a stale code; 4
  consecutive |e| ≥ 8 of any kind, as before, recounted at every exit: model relock 2.3..3.6 µs). Then one W = 16 window at the held codes, acc += (T - C)·64/dC64,
  aligned restart, ACQUIRE; if acc would leave 8..247, SEARCH. The window runs at round(acc), the
  code the correction is added to (it ran at fine = acc + p, which the slew makes 12 LSB off: the
  correction then missed by that much).
- Case 4: an N write in any running state: gate closed (gate_en = 0), one ref cycle with div_rst = 1
  (the divider's state below the new N), then N, band, run; SEARCH, CAL; the gate reopens at lock.

## DCC trim (F8)

x (0..31), rise = x, fall = 31 - x: the mean edge delay stays, the duty moves. Binary search on x at
the first lock after each new N, one decision per 16 ref cycles (register 11), then ±1 LSB tracking at
the same pace while locked; codes held through standby. duty_q is synchronised by two flops.

## Timing and clock domains (for the flow)

- `div` is a second clock (≤ 100 MHz): only wardco_divcount. Its count is read only while the divider
  is stopped: make div asynchronous to ref (false paths into ref flops).
- Fall-edge flops (tdc_decode, the loop filter's products) give half-cycle paths (12.5 ns): q → ones
  count → multiply → fall flops, and fall flops → adds → fine on the rise. `q`, `state`, `duty_q`,
  `standby` are asynchronous inputs (q and state are static when read).
- Size: yosys `synth -flatten` (generic cells, no liberty): 10.6k cells before the slew and the kick
  (not re-run: they add two small multipliers and a 9-bit counter); the dividers and
  multipliers of the search, CAL and the sequencer are most of it.

## The d_cosim object

`bash scripts/cosim_build.sh build/cosim` runs `ngspice vlnggen` on rtl/*.sv (top wardco_cosim) in the
given folder and leaves `wardco_cosim.so` there. ngspice-45's `verilator_shim.cpp` moves port bits with
an int `1 << i`, so bits ≥ 32 of a wider vector alias onto bit i - 32 (seen: din[53] also set din[21]);
the script compiles a copy with `1ULL << i` (found first through `sourcepath` in the folder's
`.spiceinit`); the installed tool is not touched. A deck:

    .model wardco_logic d_cosim simulation="build/cosim/wardco_cosim.so" delay=10p
    alogic [ref rst_n standby div duty_q st3 st2 st1 st0 q31 ... q0 reg_we a3 a2 a1 a0 d7 ... d0]
    + [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0 band3 band2 band1 band0
    +  fine7 ... fine0 rise4 ... rise0 fall4 ... fall0 st3 st2 st1 st0] wardco_logic

(`st3..st0` in the input list are the divider's state bits; give `delay` explicitly, its default is
1 ns.) benches/cosim_smoke.sp clocks it at 40 MHz and writes N = 9 through the register port:
en rises 0.03 ns after the first ref edge after reset, run at 625 ns, n reads 1001 (run at tt,
0.02 CPU-min).

## The bench

`tb/tb_wardco.sv` with a behavioural plant: DCO f = (F0 + K(band·S + fine + gap))(1 + drift) with
0.3 ps rms jitter a half period, codes arriving 3 ns late and a start latency of 0.39 ns (0.33 and
0.45 in the standby cases); the divider as the leaf (first rise at the N-th clk rise after rst,
clk->out 50 ps); a 32-stage TDC of step τ reading 16 at zero delay, saturating at 0 and 32; a duty
detector with a 0.2 µs RC. So every aligned restart reads a saturated TDC, as the leaves do.
`+rst_sync` gives the earlier divider (first edge N periods after the ring's first), not the leaves: the
restart kick then overshoots by a period; 2 misses (case 1 acc moved at |e| ≥ 8; one seeded N = 8 lock
8.11 µs), lock 6.81 / 6.41 µs. Plants: K 210/250/300 kHz,
S 150/170/190/205 LSB (overlap 41 to 20 %), τ 12/20/30 ps, N = 8, 11, 15; a band gap of ±12 and 14 LSB;
temperature ramps and steps. Cases: lock from reset (9 plants, and again over 4 more seeds), register
refusals (the first before BIAS_WAIT ends, the rest after), N writes while running and during SEARCH,
standby entry during SEARCH, standby/exit at ring start 0.33/0.39/0.45 ns, case 1 (1 % and 10 % stale
codes), case 2 (steps down and up, band gaps, a spacing register 40 LSB off), case 3 (30 + 26 band
boundaries at S = 150 and 205), loss of lock, d = 2, a unit test of the loop filter (clamp, limits,
Ki = Kp/16, gear shift, ΣΔ, saturation slew), warm start, forced codes, DCC override. Monitors in every
case: run only with en, gate open only while locked, acc in 8..247, every window count equal to the
DCO cycles the divider counted and within 1.5 of f·W·T_ref. Each case has its own fixed seed
(`+seed=k` moves them all); `+case=k` runs one; `+trace` prints states.

Figures (scripts/logic.sh, 45 s wall, 42 s user, nearly all of it Verilator's build): failures = 0,
checks = 488; lock from reset **6.26 µs at N = 8, 6.09 µs at N = 15** (mid plant: K 250 kHz, τ 20 ps,
S 190), 5.74 to 6.71 µs over the 9 plants, worst of the 36 seeded resets 6.81 µs; relock after standby
1.36 µs (ring start 0.39 ns), 1.39 / 1.31 µs (0.33 / 0.45 ns), no recount; case 1 relock 2.81 µs (1 %
stale, through the recount), 5.54 µs through SEARCH (10 %); warm start 1.49 µs; relock after lol
1.95 µs. N = 8 mid from reset: bias 0.23, search 2.95, restart 0.08, ACQUIRE 1.25 (5 kick cycles, then
a 5-LSB search error pulled in), CAL 0.90, lock count 0.80 µs. Over base seeds 1..5 (`+seed=k`):
failures 0, 1, 0, 0, 0 (case 1 relock 2.54 to 2.81 µs); the one miss is seed 2, sweep 3 N = 15 K 210 kHz τ 30 ps: lock in 8.36 µs
(CAL's step 2 saturated on drift, CAL failed once and ran again: 1.5 + 1.3 µs); lock from reset
otherwise ≤ 7.11 µs; CAL g 0.146 to 0.168, x2 gear ≤ 0.336.
Before this change (divider and TDC as the logic then assumed, BIAS_WAIT 20): 5.86 / 6.01 µs; with the
leaves' divider (`+rst_async` then) 7.71 / 6.89 µs and standby relock 2.31..2.76 µs.
Behavioural loop with the leaves at tt (`python3 scripts/model.py --corner tt`, 2026-12-21):

| rtl/ state | N = 8 lock (start 0.25, 0.75) | N = 8 relock ×4 | N = 15 lock | N = 15 relock ×4 | CPU-min |
|---|---|---|---|---|---|
| before (model helper's run) | 8.42, 8.41 | 2.75, 3.62, 3.61, 3.61 | 6.59, 6.58 | 2.28, 2.27, 2.26, 2.26 | 9.1 |
| run 1: slew, BIAS_WAIT 8, exit rule as now, no kick | 7.64, 7.63 | 1.65, 1.64, 1.64, 1.63 | 6.07, 6.06 | 1.45, 1.39, 1.39, 1.36 | 7.7 |
| run 2: + kick at every restart, recount at round(acc), exit rule 8 sat / 4 unsat | 6.42, 6.41 | 2.98, 2.19, 2.09, 2.13 | 5.57, 5.56 | 1.33, 1.32, 1.34, 1.31 | 7.4 |
| run 3: as run 2, exit rule 8 sat / 16 any | 6.42, 6.41 | 2.98, 2.97, 2.96, 2.08 | 5.57, 5.56 | 1.33, 1.32, 1.34, 1.31 | 7.4 |

| run 4: final rtl/ (kick into ACQUIRE only, exit as run 1) | **6.42, 6.41** | **1.65, 1.64, 1.64, 1.63** | **5.57, 5.56** | **1.38, 1.37, 1.39, 1.38** | 8.8 |

In the model at N = 8 (G = 1.64 codes a fine
LSB) the calibrated Kp leaves a dead zone (|Kp e| < 0.5 LSB for |e| < 5): fine toggles 35/36, the phase
wanders ±3 codes and the lock count (32 cycles of |e| ≤ 2) restarts, about 1.1 µs of TRACK in run 1.

## Repairs, where

| Finding | In the logic |
|---|---|
| F1 | d = 2 by construction (fall capture, rise update); ACQUIRE Kp scaled by N, g ≤ 0.35 at the fastest plant; x2 gear of calibrated Kp, shifted code-continuously; lol re-enters at x2 calibrated |
| F2 | CAL measures G with the TDC and sets Kp for g_tgt = 0.156; bench 0.142..0.171 |
| F3 | DCO-cycle counts with the divider's state, read while stopped; fine to a few LSB; aligned restart |
| F4 | run and div_rst on one ref edge at every restart and exit; en 4 cycles earlier; the leaves' early first edge taken by the restart kick and the saturation slew; acc frozen at \|e\| ≥ 8 after exit |
| F5 | case 1: a stale code after exit is recounted, or searched |
| F6 | \|Kp e\| ≤ 32; band steps and lol on acc at a limit, never on fine; N write re-enters SEARCH; refused N flagged |
| F7 | gate closed one ref cycle before en/run fall, before any N/band/run change, opened at lock |
| F8 | trim after the first lock at each N, then ±1 tracking; held in standby |
| case 2 | band step with the spacing measured at the step (dead-beat); SEARCH if lock is lost |
| case 3 | acc 8..247, fine saturates; band chosen so the target sits in 8..247; every boundary in the bench |
| case 4 | N_GATE state |
