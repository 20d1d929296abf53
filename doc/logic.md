# Wardco logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file. It runs in the ref domain
(40 MHz, active-low asynchronous reset `rst_n`) except the div-rise counter. The loop filter drives the
DCO with an integer word `fine` and a one-unit `dith` bit from a first-order sigma-delta, both
registered on ref's rise, so the loop is linear below one LSB and its latency is two cycles for the
integer and the fraction alike. The bench is `tb/tb_wardco.sv` (Verilator), run by
`bash scripts/logic.sh [OUT [+case=k ...]]`; the d_cosim object is built by
`bash scripts/cosim_build.sh OUT`.

## 1. Modules

The modules are listed below.

| Module | Does |
|---|---|
| wardco_ctrl | top; ports as doc/interfaces.md plus `status[8:0]` |
| wardco_cosim | d_cosim wrapper: `input [53:0] din`, `output [39:0] dout`, order of doc/interfaces.md |
| wardco_regs | register port and map |
| wardco_seq | state machine, gears, CAL entry, exit allowance, band steps, standby, N writes, recount |
| wardco_search | count windows, band and fine search, recount window |
| wardco_arith | serial multiply and divide (slope and ACQUIRE preset of the search) |
| wardco_divcount | div-rise counter, clocked by `div` (the only second-domain logic) |
| wardco_tdc_decode | ones count of q, registered on ref's fall |
| wardco_loop_filter | PI filter, sigma-delta fine word, d = 2, gear shift, limits |
| wardco_cal | closed-loop loop-gain measurement, Kp for g_tgt |
| wardco_lock_detect | run lengths of \|e\| <= 2 and \|e\| >= 8 |
| wardco_dcc_trim | duty-cycle trim |

## 2. What the logic assumes of the leaves

- **dco**: `dith` steers one more unit source equal to fine0's, so the DCO sees fine + dith units
  (0..256). Codes reach the ring within a few ns of ref's rise.
- **divider** (doc/divider.md): `state` counts DCO rises 0..N-1 and `out` rises on the wrap. `rst` is
  retimed on one clk flop, so after rst falls out's first rise is the **(N+1)-th** clk rise. `en` = 0
  stops the count within 2 DCO cycles; the state is static one ref cycle later.
- **TDC** (doc/tdc.md): code = ones count, 16 at zero delay, 0 and 32 saturated. e = code - 16.
- **first edge after an aligned restart** (run 0 -> 1 with div_rst 1 -> 0 on one ref edge): it lands
  L + t_div **late** on the next ref edge, L being the ring's start latency and t_div the divider's
  clk -> out delay. With the leaves' figures (L 0.45..1.1 ns at tt, 0.53..1.27 at ss, 0.37..0.93 at ff;
  t_div 313, 445, 232 ps) that is 43..80 codes at tt, 39..68 at ss and 47..91 at ff, so every restart
  starts with saturated reads.
- **bias**: settled 0.14 µs after en (BIAS_WAIT is 8 cycles). The DCO's gate-line filter is bypassed
  while byp = 1; through the bypass I_ref settles with τ ≈ 0.2 µs, through the filter 5.7 µs.

## 3. Sequencer

The states, the outputs they drive and the conditions that end them are listed below (`st` is the
state number on the d_cosim vector).

| st | State | en run byp div_rst div_en gate | Leaves when |
|---|---|---|---|
| 0 | RESET | 0 0 1 1 0 0 | next cycle |
| 1 | BIAS_WAIT | 1 0 1 1 0 0 | bias_cyc cycles; warm start with a Kp in register 9 -> RESTART -> TRACK; without a Kp -> SEARCH (the fine trials alone) |
| 2 | SEARCH | 1 1 1 0 (windows) 0 | search done -> RESTART |
| 3 | RESTART | 1 0 held 1 1 0 | 2 cycles, then run = 1 and div_rst = 0 on one edge |
| 4 | ACQUIRE | 1 1 0 0 1 0 | settled frequency -> CAL; 64 reads without it -> TRACK on the best estimate (cal_fail) |
| 5 | CAL | 1 1 0 0 1 0 | done -> TRACK (a failed CAL: TRACK on the best estimate, cal_fail); upset -> ACQUIRE, twice at most |
| 6 | TRACK | 1 1 0 0 1 at lock | standby, N write, loss of lock, band at its end |
| 7 | SB_GATE | 1 1 0 0 1 0 | 1 cycle (the gate's 2-flop synchroniser) |
| 8 | STANDBY | 0 0 0 1 1 0 | standby = 0 |
| 9 | EXIT | 1 0 0 1 1 0 | exit_wait (4) cycles, then run = 1, div_rst = 0 on one edge -> TRACK |
| 10 | RECOUNT | 1 1 0 0 (window) 0 | count read: acc corrected -> RESTART -> ACQUIRE, or SEARCH |
| 11 | N_GATE | 1 1 held 1 1 0 | 1 cycle, then N changes -> SEARCH |

byp is 1 from reset through SEARCH and falls on the edge of the aligned restart that ends SEARCH, with
run's rise, 3.26 µs after reset; RESTART and N_GATE hold it. There is no byp pulse at band steps: the
filtered line is a constant bias that a code change does not move (every source steers into a dump at
the sum's voltage), and each fall of byp would inject about 0.2 LSB.

`lock` is set after 32 consecutive |e| <= 2 in TRACK and opens the gate on the same edge. `ready` is lock
and trimmed. Standby is entered only from TRACK, so after CAL or a warm start with a Kp. `lol` is sticky until a status write.

## 4. Register map

The registers, their reset values and meanings are listed below.

| Addr | Bits | Reset | Meaning |
|---|---|---|---|
| 0 | [3:0] | 15 | N. A write outside 8..15 is refused and sets n_err (sticky). Before SEARCH it only sets N; after that: gate closed, 1 cycle, N changes, SEARCH |
| 1 | | | not used: a write changes nothing |
| 2 | [7:0] | 40 | g_tgt, CAL's target loop gain, Q.8 (0.156) |
| 3 | [2:0], [5:4] | 2, 0 | settle cycles before a window; windows × 2^wshift |
| 4 | [7:0] | 8 | BIAS_WAIT cycles |
| 5 | [7] [6] [3:0] | 0 | force band, force fine (dith 0), forced band |
| 6 | [7:0] | 0 | forced fine |
| 7 | [7] [3:0] | 0 | warm start enable, warm band |
| 8 | [7:0] | 128 | warm fine (without a Kp: the code of the first fine trial) |
| 9 | [7:0] | 0 | warm Kp (Q.8; 0: the fine trials and CAL run before the first lock) |
| 10 | [7] [4:0] | 0, 16 | DCC override, override code x (rise = x, fall = 31 - x) |
| 11 | [7:0] | 16 | ref cycles a duty decision (at least 5 RC of the detector; min 4) |
| 12 | [7:0] | 190 | band spacing in fine LSB until one is measured |
| 13 | [3:0] | 4 | cycles of en before run at standby exit |
| 14 | w1c | | bit 0 clears lol, bit 1 clears n_err |
| 15 | [7:0] | 32 | fine code of the band search |

The status word is an output of wardco_ctrl (the d_cosim vector has no room for it):

| Bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| status | cal_fail | cal_ok | spacing_ok | trimmed | ready | lock | after_step | n_err | lol |

cal_fail is set when TRACK runs on a fallback gain because CAL found no settled frequency, measured G
outside 0.2..4 or was upset three times; it clears at the next successful CAL.

**Warm start.** With register 7 bit 7 set there is no band search. With a Kp in register 9 (as CAL
set it) BIAS_WAIT loads the band and fine code of registers 7 and 8, goes to an aligned restart and
enters TRACK at ×2 that Kp; the held codes are guarded as after an exit (case 1, section 9). With
register 9 at 0 the loop's gain is not known, so BIAS_WAIT starts the search's fine trials alone at
the warm band, the first at the warm fine code (section 5). They measure the slope, from which the
ACQUIRE preset is formed, and the code to about ±5 LSB; RESTART, ACQUIRE, CAL and TRACK follow as
after a whole search, and byp falls at that restart, 2.1 µs after reset. The warm band must hold the
target (the band of a lock at the same N; within 16 LSB of a rail the fine trials run once more in the
next band). The fine code only places the first trial, so it may have moved since that lock; section
13 gives the bench's starts from codes 3 to 20 LSB off.

## 5. Search

A window: div_en = 0, the divider's state s0 and the div-rise count r0 read while static; div_en = 1
for W ref cycles exactly; div_en = 0; one cycle later s1, r1 read. DCO cycles C = N(r1 - r0) + s1 - s0,
to one cycle; the target is T = N·W. A trial is settle + W + 1 cycles.

1. Band, binary, W = 8, fine = 32: the largest band whose code 32 is not above the target.
2. Fine: W = 16 at 128 and at 64 or 192; their count step dC64 is the slope (inv_dc = 64/dC64);
   W = 32 at the interpolated code; its count gives the final code (±1 count = ±5 LSB).
3. Within 16 LSB of a rail the fine search runs once more in the next band, which also measures the
   band spacing (±10 LSB).
4. Aligned restart.

The search takes 118 ref cycles (2.95 µs) without the rerun, at every N in the bench.

A warm start without a Kp runs steps 2 to 4 alone at the warm band, the first trial at the warm code
f1 and the second at f1 ± 64, towards the target unless that leaves 0..255; the interpolation starts
from the count nearer the target, as in step 2. The search's own step 2 is this with f1 = 128. The
fine trials take 74 ref cycles (1.85 µs) without the rerun, in the bench.

The slope inv_dc = 16384/dC64 and the ACQUIRE preset (section 7) are formed by wardco_arith, a serial
unit of one bit a cycle, while trial 3 counts. It starts on the read of trial 2 and takes 16 cycles
for the quotient and 16 for the product, so both are registered 34 cycles after that read. The
search's done is registered no earlier than that (settle 0 or 1, W = 32), and ACQUIRE reads the
preset 4 cycles after done. The divisions of trials 2 and 3 are combinational, because their
results set the next trial's code and the final code on the edge of the read. Their quotients are
kept to 9 bits and saturate at 511, which leaves both clamped results (fine_e within 0..255, the
last step within ±24) unchanged.

## 6. Loop filter

e = q - 16; p = clamp(Kp·e, ±32 LSB); acc += Ki·e with Ki = Kp/16 (ρ = 1/16), acc held in 8..247;
x = acc + p. Kp is Q2.8 and acc Q10.12. The products Kp·e are registered on ref's fall with the TDC
word; the rise adds and registers the outputs, so d = 2.

**Fine word.** fine = ⌊x⌋ and dith is the carry of a first-order sigma-delta on x's 12 fractional
bits; both come from the same x on the same rise. The mean of fine + dith is x to 1/4096 LSB, and the
phase wanders by at most G codes peak to peak. For x ≥ 256 the word is fine = 255 with dith = 1 (256
units); for x < 0 it is 0 with dith = 0; in both the residue is held. Modes:

| Mode | acc | x |
|---|---|---|
| RUN | integrates (unless frozen) | acc + p + probe |
| HOLD (CAL's held words, restarts, band-step cycles) | shift and absorb only | acc + probe |
| LOAD | load_val + load_fr/16 | acc |
| STILL (STANDBY, EXIT) | held | fine, dith and the residue held |

**Gear shift.** A Kp change while running is code-continuous: acc += p_old - p_new on that edge.

**Saturation slew.** A code of 0 or 32 drives the proportional path with e = ±40; the integrator keeps
±16. The phase then comes in at g·40 codes a read, at most 14 at g = 0.35, and with d = 2 two kicks in
flight land it no further than -16 + 28 = +12 from the far side. The slew alone takes the restart's
late first edge in: there is no restart kick.

## 7. Gains

- **ACQUIRE preset.** After a search, Kp = 149·N·inv_dc/2^16 (Q.8). inv_dc gives K_fine/f_out, so
  only τ is assumed, at its fastest corner (12.7 ps): g = 0.28 there, under 0.35 with a 20 % slope
  error, and about 0.14 at τ = 25 ps. A fixed N-scaled preset, held to g = 0.35 at G = 2.7, gave
  g = 0.04..0.08 at G = 0.3 and ACQUIRE missed CAL's entry. A warm start without a Kp measures the
  slope with the fine trials first, so ACQUIRE without a calibrated gain always runs on this preset.
- **CAL**: Kp for g_tgt = 0.156 from the measured G (section 8).
- **TRACK**: ×2 the calibrated Kp, held to g = 0.30 by CAL's own G (at G = 2.7 one Kp LSB is 7 % of
  g), shifted code-continuously to ×1 after 16 reads of |e| <= 2; also ×2 after an exit, a band step,
  and on ACQUIRE re-entry after loss of lock.
- **Fallback** (a failed CAL): Kp for g_tgt from CAL's first step, at least g = 0.121 by that G;
  without a first step, the ACQUIRE preset itself (g = 0.14..0.28), with 1/G = Kp/0.16. Neither has
  the ×2 gear, because step 1 reads G to about 20 % and twice its Kp could pass g = 0.35.
- **Warm start with a Kp**: register 9 as kp_c, 1/G = Kp/0.16, ×2 in TRACK without the g = 0.30 cap.

## 8. CAL

CAL measures G = K_fine·T_ref/(f_out·τ), the TDC codes one fine LSB moves the phase in one ref cycle,
and sets Kp = g_tgt/G. Nothing about K_fine, τ or f_out is assumed separately. The loop stays closed
at the ACQUIRE preset: a probe of ±P is added to the word, and G comes from the phase the probe
moves, correlated with it. The logic knows the word it applies exactly (fine + dith, the loop's own
correction included), so with W_i the sum of the words of segment i, φ_i the phase at its start and
a_i its sign,

    Σ a_i (φ_i+1 - φ_i) = -G Σ a_i W_i + G Σ a_i C_i

where C_i is the share of a drift or offset that the probe does not cause. The signs a_i follow the
Thue-Morse sequence (+ - - + - + + -), which is orthogonal to a constant and a ramp over four
segments and to a parabola over eight, so the drift term drops out and G = -num/den with num = Σ b_i φ_i
(b_i = a_i-1 - a_i, the phase read only where the sign turns) and den = Σ a_i W_i.

**Segments.** A segment is two words: the probe word (RUN, acc + p ± P) and a held word (HOLD, acc
alone, no proportional term). A code reaches the ring several ns after ref's rise, so part of each
word falls into the next cycle; with the held word on each side of every boundary that part is plain
acc, which the sums cancel. The word before a step is held too.

**Steps.** The step sizes and their results are listed below.

| Step | Segments | P | Phase swing | Gives |
|---|---|---|---|---|
| 1 | 4 (+ - - +) | Kp_acq/16 (1..15) | 16·g_acq codes at most | G1, sizing; the estimate kept if step 2 fails |
| 2 | 8 (+ - - + - + + -) | 7·den1/\|num1\| (1..31) | about 7 codes | G, 1/G = den/\|num\| |

1/G is divided to Q.8 (11 bits, one bit a cycle) and Kp = g_tgt/G formed two bits of g_tgt a cycle.
A result inside G = 0.2..4 sets Kp and cal_ok; outside it, 1/G from step 1 is taken if it is inside
the range. CAL takes 54 cycles (1.35 µs) at every corner of the bench.

**Entry.** In ACQUIRE, after the allowance (section 9), the reads are summed in windows of 8. CAL
starts when two successive sums of fine + dith agree within 8 (1 LSB of mean) and |mean e| <= 2 in both
windows (sum of e within ±16; the two e sums within 16 of each other). A quantised loop never holds a
still phase, so none is asked for. acc is loaded with the mean of the 16 words (to 1/16 LSB). An
absorb (ACQUIRE's step of acc by half of p when the phase stands still) restarts the windows, because
its step is in the mean but not yet in the phase. Without entry for 64 reads, TRACK runs on the best
estimate and cal_fail is set.

**Upsets and failure.** A read at |e| >= 15 during a step marks it upset: a step in frequency, not a
gain. The sequencer then returns to ACQUIRE and enters CAL again when the frequency has settled, twice
at most; a third upset, a G outside 0.2..4 or no entry within 64 reads puts TRACK on the best
estimate (section 7) with cal_fail. A failed CAL runs once more after the next loss of lock. An N write
ends CAL (N_GATE, SEARCH and CAL at the new N). Loss of lock is not counted during CAL, where the
probe swings the phase (|e| <= 12 in every undisturbed case of the bench, base seed). 1/G is kept for band steps.

In the whole transistor loop at tt, N = 8 (reset bench, `make reset CORNER=tt` on
be5eb60, recorded in 3ec2f5b, 24 Dec 2026, 55 CPU-min) CAL entered at ref cycle 196, ended at cycle 250 with G = 1.20 and Kp = 33/256
(g = 0.155, cal_ok 1), and the loop locked 6.80 µs after reset. CAL is not run in transistors at the
other corners.

CAL assumes that the phase is linear in the code over ±16 LSB around acc and that a drift is smooth
over 8 or 16 cycles. A step in frequency inside a step is caught only when it saturates a read; every
0.3 % step of the bench does.

## 9. Restarts, standby and relock

**Allowance.** After every aligned restart and standby exit the first reads are saturated by the
late first edge (section 2). Loss of lock and the saturated-start rule are armed only after
ALLOW = 2 + ⌈(OFS_MAX - 8)/(g_min·E_SAT)⌉ = 12 reads, with OFS_MAX = 96 codes (the longest latency at
ff is 91), g_min = 0.24 (the ×2 gear of the lowest calibrated g) and E_SAT = 40. In ACQUIRE the
integrator is also held on saturated reads during the allowance: the offset is the restart's own, not
a frequency error, and integrating it overshot the phase to -14 codes at G = 0.6. The run of
|e| >= 8 that loss of lock counts starts only when the allowance ends.

**Extension.** The present ring's start latency is a share of the DCO period, and the model
puts the first edge after an exit at N = 8 136 codes late at tt and about 215 at ff (16 saturated
reads); in the transistor loop a restart's first edge lands 1.65 (ff) to 2.29 ns (ss) late at N = 15.
After an exit and after the restart of a warm start with a Kp the allowance therefore holds at 4
reads left while the TDC stays saturated, and ends 4 reads after the first unsaturated read. The hold
lasts at most ext(N) reads, sized for ⌈256·8/N⌉ codes at the lowest g of the gain in use:

| Restart | Gain | ext(N) | N = 8 | N = 15 |
|---|---|---|---|---|
| exit, warm start with a Kp | ×2 calibrated, g_min = 0.24 | ⌈(⌈256·8/N⌉ - 96)/(g_min·E_SAT)⌉ | 17 | 5 |
| after a search (a warm start without a Kp included) | the search's preset | 0 | 0 | 0 |

An offset within OFS_MAX sees the allowance unchanged, and a right warm code slews in within the hold.
A stale code that keeps the TDC saturated pays the whole extension before RECOUNT. After a search the integrator takes what the
allowance leaves of the offset, and CAL waits for a settled frequency.

**Standby.** The gate closes, then after one cycle en = run = 0; codes, dith, the sigma-delta residue
and the trim are held. Exit: en = 1, after 4 cycles run = 1 and div_rst = 0 on one edge, TRACK at ×2.
Until the first lock acc is frozen while |e| >= 8, and until the phase first lands in |e| <= 2, for
at most 4 reads after the allowance. Integrating the slew's overshoot had wound acc 0.1 LSB off at ff,
N = 8 (relock 2.04 µs); a stale code may never land, and holding acc 16 reads after the allowance made
a 2.9-LSB stale code relock in 2.04 µs against 1.71 with 4.

**Case 1 (stale code).** After an exit or a warm start with a Kp, 4 consecutive |e| >= 8 once the
allowance is over start one W = 16 window at round(acc), acc += (T - C)·64/dC64, an aligned restart
and ACQUIRE; if acc would leave 8..247, SEARCH.

**Band steps (case 2).** acc at 8 or 247 for 8 cycles in TRACK moves the band by one and acc by the
spacing on the same edge. The step measures its own error: one cycle held, E = Δφ/G (|Δφ| <= 1 is
taken as 0), then acc += E and, for one cycle, x += 2E (dead-beat); ×2 gear after the step. The
measured spacing is kept. If lock is lost before it is confirmed again: SEARCH.

**N writes (case 4).** In any running state: gate closed, one ref cycle with div_rst = 1, then N,
band, run; SEARCH and CAL; the gate reopens at lock.

## 10. DCC trim

x (0..31), rise = x, fall = 31 - x: the mean edge delay stays, the duty moves. A binary search on x
runs at the first lock after each new N, one decision per 16 ref cycles (register 11), then ±1 LSB
tracking at the same pace while locked; codes are held through standby. duty_q is synchronised by two
flops.

The trim code is y = rise - fall + 31 (0 to 62), so each step moves one edge by one code (rise =
(y + 1)/2, fall = 31 - y/2, rounded down). The duty rises with y, because a higher rise code moves the
rising edge earlier and a lower fall code moves the falling edge later. A trial bit is kept while
duty_q = 0 (duty below 50 %), so the search ends on the highest code below 50 %, within one leaf step
(about 0.38 % at 600 MHz) of it. Tracking steps y down while duty_q = 1 and up while duty_q = 0.

## 11. Timing, clock domains and size

- `div` is a second clock (≤ 100 MHz) for wardco_divcount only. Its count is read only while the
  divider is stopped: make div asynchronous to ref (false paths into ref flops).
- Fall-edge flops (tdc_decode, the loop filter's products) give half-cycle paths (12.5 ns): q -> ones
  count -> multiply -> fall flops, and fall flops -> adds -> fine and dith on the rise. `q`, `state`,
  `duty_q` and `standby` are asynchronous inputs (q and state are static when read).
- fine and dith come from one flop bank on ref's rise; nothing of the fine word crosses a clock domain.
- The RTL elaborates in Verilator, Icarus (`iverilog -g2012 -s wardco_ctrl rtl/wardco_*.sv`) and yosys
  `read_slang`.

**Size.** The generic cells of each module M are counted with

    yosys -p "read_slang rtl/wardco_*.sv --top M; synth -flatten -top M; stat"

(yosys 0.69, no liberty), with M = wardco_ctrl for the whole logic. Each module is synthesised on its
own, so the modules do not add up exactly to the whole. The counts at af6b256, with the shared
arithmetic, with the shared arithmetic and the closed-loop CAL together, and with the warm start's fine
trials (register 1 gone) are listed below (the first two recorded in 6bb4bdc, the third in 53c25d6,
both 24 Dec 2026; the fourth counted on 08235d9, 25 Dec 2026).

| Module | af6b256 | Shared arithmetic | With closed-loop CAL | Warm fine trials |
|---|---:|---:|---:|---:|
| wardco_ctrl (whole logic) | 12,518 | 11,194 | 10,337 | 10,124 |
| wardco_seq | 4,647 | 3,305 | 3,540 | 3,308 |
| wardco_cal | 2,745 | 2,745 | 1,698 | 1,698 |
| wardco_loop_filter | 2,456 | 2,132 | 2,155 | 2,155 |
| wardco_search (with wardco_arith) | 2,158 | 2,412 | 2,412 | 2,468 |
| wardco_arith (alone) | | 377 | 377 | 377 |
| regs, dcc_trim, lock_detect, tdc_decode, divcount | 591 | 591 | 591 | 584 |

The changes are these:

- The search's slope and the ACQUIRE preset 149·N·inv_dc/2^16 come from wardco_arith (section 5)
  and are registered, so the sequencer's two multipliers for the preset are gone.
- The band step's E = Δφ/G and the recount's (T - C)·64/dC64 share one multiplier. A step's cycles
  (stp ≠ 0) and a recount never overlap, and each product is used on the edge it is formed.
- Ki·e is the proportional product Kp·e, except on a slewing saturated read, where it is Kp·(±16), a
  shift (the ones count is at most 32).
- The products by 15, 25 and 77 are written as shifts and adds.

No result arrives later where it is used, so the search (118 cycles), the relock and the exit
allowance are unchanged. With the shared arithmetic alone (before the closed-loop CAL) the logic bench
printed the same lines, lock and relock times included, at the base seed and at seeds 1..20 as the
logic of af6b256 (`bash scripts/logic.sh` and the seeds, recorded in 6bb4bdc, 24 Dec 2026).

About 5k cells is not reached. The closed-loop CAL divides and multiplies serially inside wardco_cal
(1,698 cells), not yet in wardco_arith. The search's trial divisions (about 570 cells), the step and recount multiplier (about
1,000) and the loop filter's Kp_old·e for the gear shift (about 390) stay combinational because their
results are used on the edge they are formed. Made serial at one bit a cycle, the trial divisions
would add about 15 cycles to the search (133 cycles, 3.33 µs against 3.1 µs), and the step and
recount products would delay the band step's kick and the recount's restart by 8 cycles.

## 12. The d_cosim object

`bash scripts/cosim_build.sh build/cosim` runs `ngspice vlnggen` on rtl/*.sv (top wardco_cosim) in the
given folder and leaves `wardco_cosim.so` there. ngspice-45's `verilator_shim.cpp` moves port bits with
an int `1 << i`, so bits ≥ 32 of a wider vector alias onto bit i - 32 (din[53] also set din[21]); the
script compiles a copy with `1ULL << i` (found first through `sourcepath` in the folder's
`.spiceinit`) and checks that the vectors are din[53:0] and dout[39:0]. The path is set with `setcs`,
because `set` lowercases it and a folder with a capital letter then falls back to the installed shim.
The script stops unless the compiler's dependency file names the copy as the shim's source. A deck:

    .model wardco_logic d_cosim simulation="build/cosim/wardco_cosim.so" delay=10p
    alogic [ref rst_n standby div duty_q st3 st2 st1 st0 q31 ... q0 reg_we a3 a2 a1 a0 d7 ... d0]
    + [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0 band3 band2 band1 band0
    +  fine7 ... fine0 dith rise4 ... rise0 fall4 ... fall0 st3 st2 st1 st0] wardco_logic

`st3..st0` in the input list are the divider's state bits; give `delay` explicitly (its default is
1 ns). The wrapper prints a `wardco-state` line at each state change and a `wardco-code` line (TDC code,
band, fine, dith) every ref cycle after the search.

## 13. The bench

The plant is behavioural: DCO f = (F0 + K(band·S + fine + dith + gap))(1 + drift) with 0.3 ps rms
jitter a half period, codes and dith reaching the ring 3 ns after ref's rise and the ring starting
T_START after run; the divider as the leaf (first rise at the (N+1)-th clk rise, clk -> out T_DIV); a
32-stage TDC of step τ reading CODE0 at zero delay; a duty detector with a 0.2 µs RC.

The leaves' corners are run from the figures below, K_fine at 320 MHz being taken from the phase step of
one LSB at N = 8 (ss scaled as tt) and K_fine linear in f between 320 and 600 MHz. The target is placed
at band 3, code 120 plus a fraction (0.06, 0.5, 0.94 of an LSB), S = 185.

| Corner | K_fine 600 / 320 MHz, kHz | G at N = 8 / 15 | τ, ps | L, ns | t_div, ps | CODE0 |
|---|---|---|---|---|---|---|
| tt | 272 / 362 | 1.60 / 0.64 | 17.66 | 0.45..1.1 | 313 | 16.1 |
| ss | 187 / 249 | 0.78 / 0.31 | 25.05 | 0.53..1.27 | 445 | 16.0 |
| ff | 351 / 439 | 2.70 / 1.15 | 12.71 | 0.37..0.93 | 232 | 16.0 |

At each corner and N = 8 and 15 the reset case runs at the three fractions with the start latency at its
low, middle and high value, once more with K_fine proportional to f (G 0.31..1.15), and the middle
fraction is followed by two standby exits at the low and high latency. Each reset case checks lock
within 8 µs, one search, the frequency within 1 LSB, cal_ok with g in 0.12..0.20, no gear above g =
0.35, the mean of fine + dith over 64 locked cycles within 0.1 LSB of the plant's code, and lock 100
cycles later. The remaining cases: nine plants from reset (K 210/250/300 kHz, τ
12/20/30 ps, N = 8, 11, 15) and again over four seeds, register refusals, N writes while running and
during SEARCH, standby entry during SEARCH, standby and exit, case 1 (1 %, 0.12 % and 10 % stale codes),
case 2 (steps down and up, band gaps, a spacing register 60 LSB off, which saturates the step's phase
read), case 3 (every band boundary at S = 150 and 205), loss of lock, d = 2, warm start, forced codes,
DCC override and a unit test of the loop filter (clamp, limits, Ki = Kp/16, gear shift, sigma-delta mean
and saturation at 256 units, STILL, saturation slew). Two cases cannot calibrate: a plant with G = 0.14
(CAL's result refused) and a frequency ramp of 0.15 LSB a cycle through ACQUIRE (no entry); each checks
cal_fail and lock on the preset gain, and the second then loses lock on a 0.4 % step and checks that
CAL runs again and succeeds.

The warm start without a Kp (case 39) runs on the leaves' plants at tt, ss and ff, N = 15 and 8, with
the start latency at its low and high value, and at ss and ff also with the first edge of the
transistor loop (2.29 and 1.65 ns after the restart, t_div included). Each start locks from reset, is
reset for 100 ns, and is started warm at that lock's band with register 9 at 0 and the fine code at
the lock's integer code or k LSB off it: k = 0, ±3 and ±10 at N = 15, and 0, ±10 and ±20 at N = 8
(a 2 K step in standby moves the DCO by 10 to 13 LSB at ss); 80 starts. It checks lock within 8 µs
of rst_n with the fine trials alone (no band trial, one search) and no recount, the frequency within
1 LSB, cal_ok with g in 0.12..0.20, and after 40 locked cycles a standby and exit with relock within
2 µs and no recount.

CAL under drift runs on the leaves' plants at tt, ss and ff, N = 8 and 15, with the middle fraction
and start latency. The first DCO's gate-line drift is added to the plant: the frequency stands
0.25 % high while byp = 1 and decays with τ = 5.7 µs from byp's fall, which is harder than the present
budget. A frequency step of 0.3 % is also applied 6 cycles into CAL at N = 8 (in step 1, upwards) and
22 cycles into it at N = 15 (in step 2, downwards). Each case checks cal_ok with CAL's G within ±10 % of
the plant's, g in 0.12..0.20, no gear above g = 0.35, one search, lock (within 8 µs of reset under the
drift) and lock 100 cycles later. An N write 10 cycles into CAL checks that CAL ends and that the loop
locks at the new N after a new search and CAL. Monitors in every case: run only with en, gate open only while
locked, acc in 8..247, byp 1 through SEARCH and falling only with run at a restart, fine and dith
changing only on ref's rise, every window count equal to the DCO cycles counted and within 1.5 of
f·W·T_ref.

Results of `bash scripts/logic.sh` (base seed; about 55 s wall, nearly all of it the Verilator build)
and of `obj/tb_wardco +seed=k`, k = 1..20 (about 3 s each), both on the logic and bench of 08235d9
(25 Dec 2026), are listed below. Every line outside case 39 equals the line of the logic of 1bc8863
run with this bench, at the base seed and at each seed; those lines were the same on the bench of
d8bff3a, and on that bench every line outside case 39 equalled the logic of 3ec2f5b.

| Figure | Base seed | Seeds 1..20 |
|---|---|---|
| failures / checks | 0 / 2626 | 0 in 15 runs; 1, 1, 1, 2 and 1 in seeds 4, 9, 10, 11 and 19 (below) |
| lock from reset, tt, N = 8 / 15, µs | 6.54 / 6.56 | 6.54..6.89 / 6.41..6.61 |
| lock from reset, ss, N = 8 / 15, µs | 7.04 / 6.84 | 6.81..7.21 / 6.59..7.06 |
| lock from reset, ff, N = 8 / 15, µs | 6.89 / 6.21 | 6.64..7.56 / 6.21..6.41 |
| relock after standby, tt / ss / ff, µs | 1.36 / 1.34 / 1.36 | ≤ 1.49 / ≤ 1.34 / ≤ 2.04 |
| relock with a 2.9-LSB (0.12 %) stale code, µs | 1.69 | |
| relock with a 1 % stale code (recount), µs | 2.74 | |
| relock at N = 8, first edge 2.4 / 4.0 ns late, µs | 1.49 / 1.61 | |
| CAL g over every corner and plant case (case 39 below) | 0.147..0.169 | 0.143..0.171 |
| ×2 gear, highest g | 0.320 | 0.326 |
| CAL's G against the plant's, drift and step cases | -6.8..+3.7 % | -6.8..+6.5 %, cal_ok in 240 of 240 |
| lock from reset under the gate-line drift, µs | 6.19..7.11 | 6.19..7.86 |
| lock after a 0.3 % step during CAL, µs | 3.27..3.77 | 3.10..4.02 |
| lock from reset, nine plants, µs | 6.19..6.84 | ≤ 7.34 |
| cal_fail cases: lock after TRACK, µs | 0.82 (G = 0.14), 1.12 (ramp) | |
| CAL again after a loss of lock: lock, µs | 3.15 | |
| warm start with CAL's Kp / relock after lol, µs | 1.41 / 1.77 | |
| warm start without a Kp (case 39): lock after rst_n, µs | 5.09..5.89 (k = 0: 5.09..5.76) | 5.09..7.31 |
| warm start without a Kp: CAL g | 0.148..0.165, cal_ok in 80 of 80 | 0.137..0.175, cal_ok in 1600 of 1600 |
| warm start without a Kp: relock after its exit, µs | 1.26..1.54 | 1.24..2.29 |

Seed 4 misses one check, a relock after standby of 2.04 µs at ff, N = 8, L 370 ps; the logic
before the closed-loop CAL missed the same exit at other seeds (recorded in a902cc0, 23 Dec 2026).
Case 39 misses five checks in seeds 9, 10, 11 and 19, all at ff, N = 8: the relock after the exit
takes 2.01..2.29 µs (seed 9, k = -10, L 930 ps; seed 10, k = 0, L 1418 ps; seed 11, k = 0, L 1418 ps
and k = -20, L 930 ps), and in seed 19 the lock from reset before a start (L 1418 ps) ends with
cal_ok 0. These exits are the reset case's: one read of |e| = 3 late in the 32-read count restarts it
(below). Over seeds 1..500 of case 39 (`obj/tb_wardco +case=39 +seed=k` on 08235d9, 40,000 starts)
no warm lock took over 8 µs (at most 7.54 µs); relock missed 2 µs after 67 exits, 61 of them at ff,
N = 8 (over every k and latency) and 6 at ss, N = 15, L 1845 ps, k = +10, each after a CAL that
failed and through a recount; and the lock from reset before a start ended with cal_ok 0 twice. After a start at the lock's
own code the exits missed 18 of 8,000, all at ff, N = 8, where the logic of 1bc8863 missed 15 of
8,000 (6 at ff, N = 8 and 9 at ss, N = 15). They are listed in `signoff/pending` (logic_seeds). The
open-loop CAL's misses at these seeds (a g of 0.126 to 0.130 with cal_ok 0 at ff seven times, and a g
of 0.145 in one sweep plant) do not recur. CI runs the base seed.

The lock times printed as lock_us_n8_C and lock_us_n15_C are the worst of the three fractions at
corner C, relock_us_C the worst exit, and lock_us_warm and relock_us_warm the worst of case 39. From
reset at N = 8 on the mid plant: bias 0.23, search 2.95, restart 0.08, ACQUIRE 1.38, CAL 1.35, lock
count 0.80 µs. At G = 2.7 the sigma-delta and the TDC's quantisation span
four of the five codes of the lock window, so one read of |e| = 3 while the integrator still centres
the phase restarts the 32-read count; that is what the hold of acc after an exit is for.

## 14. Reset test in Icarus

`bash scripts/icarus_reset.sh` (run by `make logic` and by pytest) builds tb/tb_reset_icarus.sv with
rtl/ in Icarus, where every variable starts unknown, asserts rst_n, and checks every output of
wardco_ctrl for an unknown bit 1 ns into reset, 51 ns into it and on each of the 40 reference cycles
after its release, with every input driven. It fails on any unknown bit. Result: 42 passed, 0 failed.

Two planted faults are applied by signoff to a copy of the project. On
tests/cases/faults/integrator_sign.patch (the integrator's error with the wrong sign) the logic bench
reported 217 failed checks of 985. On tests/cases/faults/cal_probe_sign.patch (CAL's word sum with each
segment's sign the wrong way round, so G comes out negative and every CAL fails) it reported 89 of
1186, 17 of them in the drift and step cases (applied with `git apply` to a clone of be5eb60,
recorded in 3ec2f5b, 24 Dec 2026).

## 15. Repairs, where

The findings of the design reviews and where the logic answers them:

| Finding | In the logic |
|---|---|
| F1 | d = 2 by construction for fine and dith; ACQUIRE preset g ≤ 0.35; ×2 gear held to g = 0.30, shifted code-continuously; lol re-enters at ×2 |
| F2 | CAL measures G with the TDC and sets Kp for g_tgt = 0.156 |
| K3 | CAL with the loop closed, a Thue-Morse probe correlated with the phase it moves; the best estimate kept on failure; retried after a loss of lock |
| F3 | DCO-cycle counts with the divider's state, read while stopped; aligned restart |
| F4 | run and div_rst on one ref edge at every restart and exit; en 4 cycles earlier; the late first edge taken by the slew; acc frozen after an exit |
| F5 | case 1: a stale code after exit is recounted, or searched |
| F6 | \|Kp e\| ≤ 32; band steps and lol on acc at a limit; N write re-enters SEARCH; refused N flagged |
| F7 | gate closed one ref cycle before en/run fall and before any N/band/run change, opened at lock |
| F8 | trim after the first lock at each N, then ±1 tracking; held in standby |
| G1, G13 | fine = ⌊x⌋ and a first-order sigma-delta on dith, registered together on ref's rise |
| G4, G14 | no restart kick; first edge (N+1)-th clk rise in the bench plant; 12-read allowance; residue held in standby |
| G5 | CAL entry on a settled frequency; 64-read fallback; G outside 0.2..4 refused; upsets measured again; cal_fail |
| G17 | byp 1 until the aligned restart after SEARCH |
| case 2 | band step with the spacing measured at the step; SEARCH if lock is lost |
| case 3 | acc 8..247; band chosen so the target sits in 8..247 |
| case 4 | N_GATE state |
