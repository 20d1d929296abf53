# Design failures

Each note: what failed, its cause, its fix, and the run that showed it. Newest last.

## outdrv: 20-80 % edge too slow at ss (first sizing)
- Seen: `python3 scripts/bench.py outdrv --corner ss` gave a 152 ps rise into 1 pF (row budget 150 ps at ss).
- Cause: the chain was sized at tt assuming ss 1.4x slower; it came out 1.45x, and the last stage's own
  drain load adds to the spine.
- Fix: last stage 64/32 um (was 48/24), third stage 24/12 um; ss now 118 ps rise, 105 ps fall (same bench).

## d_cosim: bits 32 and up of a wide vector alias (tool)
- Seen: in benches/cosim_smoke.sp, din[53] also set din[21].
- Cause: ngspice-45's verilator_shim.cpp shifts `1 << i` on an int.
- Fix: scripts/cosim_build.sh compiles a copy of the shim with `1ULL << i` in the build folder; the
  installed ngspice is untouched. vlnggen also names the object `.so` for a .sv source; the script renames it.

## d_cosim: a run folder with a capital letter compiles the installed shim (tool)
- Seen: in a run folder whose path held a capital letter the logic never left RESET and the run
  reported no lock; the build had passed.
- Cause: ngspice's `set` lowercases `sourcepath`, so vlnggen missed the copy and compiled the installed
  shim (bits >= 32 alias); the script checked only its own copy.
- Fix: `setcs sourcepath`, and the build stops unless `_obj_dir/verilator_shim.d` names the copy
  (pytest case in tests/test_commands.py builds in such a folder).

## Logic (all seen in `bash scripts/logic.sh`, the RTL bench with its behavioural plant)
- Search sign: unsigned/signed mixing in the search's division gave fine 231 against a target of 161.
  Fix: `$signed`.
- Window count after an N write: the divider's state could be >= the new N, so the count was wrong.
  Fix: div_rst held during the N change.
- CAL drift: holding round(acc) during calibration drifted into saturation. Fix: a sigma-delta hold,
  entry only when the phase is still, acc set to the mean of the last 8 fine codes, one retry.
- CAL bias: about 6 % gain error from the code's 3 ns latency. Fix: a zero cycle after each probe segment.
- High gear over g = 0.35 (F1): one calibration swing left the x2 gear at 0.35-0.38. Fix: two swings,
  target g 0.156 (inside 0.16 +-25 %).
- Drift nudge: driven by 1-code quantisation it doubled the error as often as it halved it. Fix: apply
  it only at errors of 2 codes or more.
- ACQUIRE limit cycle at the slow plant: absorbing the whole quantised proportional term cycled.
  Fix: absorb half.
- Band-step correction (review case R2) corrected on 1-code noise and lost lock in about 25 % of seeds.
  Fix: a dead zone and the x2 gear after the step.
- Size and timing: dividers on half-cycle paths and 12.6k generic cells. Fix: products registered on
  ref's fall, CAL pipelined, one shared narrow divider (10.6k cells, yosys generic synthesis).
- Bench errors (the test, not the design): the standby check took its codes before entry; the loss-of-lock
  check was one edge early; the band-gap case assumed band 7.

## DCO (all seen in `python3 scripts/bench.py dco` at the corner named)
- NMOS bit switches stopped conducting at ss: at ss/125 C and ss/-40 C the summing node reached
  0.58-0.64 V, the switches fell below threshold and the DAC current collapsed at the top codes (f_high
  712 then 658 MHz, overlap -52 %, no band holding 600 MHz at ss/-40 C). Fix: sum into a separate
  low-overdrive diode (vs <= 0.48 V) and give the starvers their own diodes.
- Cutting DAC sources kicked the gate line: a source switched off goes into triode, and its channel
  charge moved the filtered gate line by 25 mV at an en step, recovering over 0.2-5 us through the
  filter. Fix: every source steers to the sum or to vss, and the DAC stays on in standby.
- Long dump switches injected charge: 2 um dump switches put their channel charge into the summing
  node, and a code step settled in about 7 ns. Fix: 0.13 um dump fingers and small fine switches.
- Range and K_fine compressed at ss: 0.5 um fine switches lost about 33 % of the fine span at the top
  codes (ss/125 C: band 15's fine span 1.08 uA against 2.4 uA at band 0, 11 % overlap). Fix: wider
  switches for the fine MSBs, then the summing-diode fix above.

## DCC and duty detector (seen in `python3 scripts/bench.py dcc_leaf` and `dutydet`)
- DCC range +-1 % instead of +-8 %: large starving devices on the rail side of the switches shared
  charge with the starved node, which jumped 1.2 V to 0.33 V in 30 ps, so little of the delay depended
  on the current. Fix: small starving devices next to the node, switches at the rails.
- DCC code response compressed (1:1.6 instead of 1:2.9 over codes 0..31): a 0.5 um rail switch dropped
  54 mV and degenerated the starving device. Fix: rail switches sized per unit and a replica switch in
  series with each summing diode.
- DCC range at 320 MHz 15-25 % short of the 600 MHz range as a share of the period: the starved node's
  swing kicked the starving gate lines through Cgd. Fix: 150 fF cmim on each gate line.
- DCC mismatch: mid-code duty 43.9-59.8 % over three seeds; the summing diodes were one 0.1 um^2 unit.
  Fix: L 0.2 -> 0.35 um, 2-unit diodes, a 4 um^2 NMOS re-mirror; now 48.8-52.5 % over seeds 1-5 at tt.
- DCC mirror ratio 1.15 instead of 6 (the 600 MHz output stopped): summing diode and starving device of
  different L. Fix: diodes built of the same unit with m=.
- DCC NMOS rise DAC on a 2.9 uA branch: its 1.5 pF gate line settled with 19 ns, so bit 0 read with the
  wrong sign at 25 ns. Fix: back to the PMOS DAC on ib with a 1:2 re-mirror.
- DCC mid step 0.52 % at ss, 600 MHz (limit 0.5 %). Fix: DAC unit ib/56 -> ib/52.

## Whole-loop deck: the logic silently absent (bench runner)
- Seen: the first two whole-loop runs (build/lead/reset1, an hour of CPU, and reset2) logged
  "Cannot open shared library ./wardco_cosim.so ... d_cosim failed to load", and ngspice went on
  simulating the analog part with no logic at all.
- Cause: scripts/bench.py linked the d_cosim library by a relative path from a relative run folder,
  so the link pointed nowhere; and its error filter did not know that message.
- Fix: the run folder is resolved to an absolute path; "Cannot open shared library" and XSPICE
  "Message: ... failed to" lines now fail the run.

## d_cosim trace output crashed ngspice (tool)
- Seen: a progress trace written with $fopen/$fdisplay from rtl/wardco_cosim.sv aborted ngspice
  ("double free detected"), and $fdisplay to stderr aborted it with std::system_error.
- Fix: the trace uses $display (stdout); scripts/bench.py runs ngspice under `stdbuf -oL` so the lines
  reach the run log as the simulation goes.

## TDC and divider (seen in `python3 scripts/bench.py tdc` / `divider` at the corner named)
- Plain inverter line too slow: a balanced line with the sampler load gave 27 ps a stage at tt and
  about 40 ps at ss (limit 30 ps). Fix: each stage skewed toward the one timed edge (even N 0.7 /
  P 0.15 um, odd P 1.4 / N 0.15 um): 17.4 ps tt, 24.7 ps ss.
- Sampling pulse too narrow and weak: the clock-PMOS line reached only 0.48 V, so odd samplers never
  wrote (a 1 um NAND driving 32 gates, an 80 ps pulse). Fix: 2 um NAND, separate 1.2/2.4 um drivers for
  the two clock lines, a three-inverter delay for a ~200 ps pulse.
- Even and odd samplers decided at different times (even taps through P devices, odd through N): the
  offset ran -1.0 LSB (sf) to +1.9 LSB (fs), DNL 0.94 at sf. Fix: data devices at the storage node,
  clock devices at the rails, smaller P data/clock and output inverter, odd samplers fed from two
  stages back; residual offset within +-0.4 LSB, DNL <= 0.40.
- False divider out pulse at sf on the first clock after reset: the out flop's last TSPC stage dipped
  whenever its output had to stay high. Fix: hold fo = tc registered and buffer it through two inverters.
- Slow gated divider clock (~100 ps rise, clk->out 360 ps): the NOR's enable PMOS sat next to the
  output and kicked the dynamic latch node. Fix: that PMOS moved to vdd, both widened to 6 um.
- Still open: the TDC code held at ss moved by one code before start's fall (a sampler closing on its
  threshold holds an in-between level, and leakage at 125 C carried it across within 12 ns).

## Behavioural model (seen in `python3 scripts/model.py --corner tt` and its unit decks)
- TDC model master/slave race: overlapping thresholds let the slave catch the master's jump at div's
  fall. Fix: non-overlapping gates.
- TDC model sample depended on the time step (about 0.5 code at 60 ps steps). Fix: sample a quantity
  flat across div's edge (the ramp minus div's time since its edge), tracked for 500 ps after the edge.
- TDC model read its offset instead of 0 when div came well before ref, so CAL saw no phase change.
  Fix: that quantity reads -100 until the ramp has started.
- Divider model read ddt(V(phi)) inside an expression: trap rang, 4-10 ps steps, 30 iterations a point.
  Fix: the DCO outputs its phase rate and the divider integrates it.
- DCO model's pull to its stopped phase had a double root: an overshoot restarted the ring and the run
  hung. Fix: a signed pull, continuous through the stop.
- Divider model gate could freeze the count inside an edge, or deadlock with reset released while the
  gate was shut. Fix: the gate latches only in the clock's low phase and realigns the count to the phase.
- A per-band start lag chosen by `case` made a unit deck 14 times slower (3.7 to 50 s). Fix: one lag
  for all bands plus a per-band stopped phase.
- The dco bench's frequencies read about 0.5 % high for the model (it averages rises 3..9 after start,
  while the first ~8 periods run up to 3 % off). Fix: benches/model_dco.sp measures steady windows.
- The model's lock and relock miss their rows at tt: after each aligned restart the first div edge
  comes about a DCO period early (the divider leaf's first rise is at the N-th clock rise; the logic
  expects the (N+1)-th; the TDC leaf reads 16 at zero delay), so the TDC saturates for 10-30 cycles.
  Open; see signoff/pending.

## Logic: slow acquisition after an aligned restart (seen in the model at tt)
- Seen: `python3 scripts/model.py --corner tt` gave lock from reset 8.42 us at N = 8 and relock
  2.3-3.6 us: after each aligned restart the first div edge lands 0.8-0.9 of a DCO period early
  (70-230 TDC codes; the divider's first rise is the N-th clock rise, the TDC reads 16 at zero delay),
  and at the preset gain the phase crept in at tens of ps a cycle.
- Fix: a saturation slew (on a code of 0 or 32 the proportional term uses e = +-40, still clamped to
  32 LSB; at g <= 0.35 that is at most 14 codes a cycle, so with d = 2 the phase cannot cross the
  +-16-code window), a restart kick into ACQUIRE (fine = acc - 32 for a measured number of cycles,
  removing (64 - N)/64 of a DCO period), and an exit rule that ignores saturated reads for up to 24
  cycles. Model at tt: lock 6.42 us (N = 8), 5.57 us (N = 15); relock 1.63-1.65 and 1.37-1.39 us.
- Tried and not kept: holding the integrator while saturated (a 5-LSB search error then kept the TDC
  saturated for 52 cycles, bench lock 7.06 us); a kick after standby exits too (relock 2.1-3.0 us at
  N = 8: the frozen integrator let the kick's leftover creep in); a sigma-delta on fine in RUN (three
  seeded misses in the RTL bench).
- The recount window ran at fine = acc + p, so with the slew its count correction missed by p. Fix:
  the window runs at round(acc).

## Whole transistor loop: no lock from reset within 8 us (attempt 1)
- Seen: the reset bench in the clean-clone CI run (signoff run, 22:07 UTC; build/signoff/wardco/spec/
  reset/tt/run.log there): search to band 0, fine 145 by ref cycle 132; after the aligned restart the
  TDC read 0 (div early) and the saturation slew and restart kick brought it into range by cycle 150;
  then ACQUIRE never ended: fine toggled 141..143 and the TDC wandered 12..17.
- Cause: at N = 8 one fine LSB moves the phase about 1.6 TDC codes a cycle, and with the transistor
  TDC and DCO the loop settles into a limit cycle of about +-2.5 codes; CAL's entry test (phase moved at
  most 1 code over 8 cycles) never passes, so there is no CAL, no TRACK and no lock. The behavioural
  model, with an ideal TDC, met the test and locked in 6.42 us.
- Fix: not made yet. Candidates: an entry test on the mean of 8 codes rather than their spread, a
  sigma-delta on the fine LSB in ACQUIRE, or a CAL that tolerates a dithering phase.

## Bias: the sinks followed their load (G6)
- Seen: `python3 scripts/bench.py bias --corner C` with a replica of the DCO's diode: 11.03 / 11.61 /
  11.34 uA (tt / ss / ff) against 10.17 / 10.64 / 10.50 uA into the old bench's 4/1 um diode, 8.7 / 4.9 /
  14.2 % above the same sinks held at 0.6 V.
- Cause: the 4/1 um sinks sat at the load's 0.72..0.88 V against MN1's 0.3 V, and DIBL moved them with it.
- Fix: a cascode on each sink, biased so the sinks' drains sit at MN1's Vds; R1 shortened to 26 um to
  keep 10 uA. The shift is now at most 0.63 % (same bench, five corners and the crossings).

## DCO: dither kick and range on the bias leaf
- Drain dummy: with only a sum-side dummy, a dith 0-1-0 pair ran 0.69 of its static step behind
  (`python3 scripts/bench.py dith --corner tt`, band 0). The dump switch releases its channel charge into
  the sum when the bit rises and takes it from the dump when it falls. Fix: a dummy on each source's
  drain, the size of the dump switch and gated by the bit: -0.09 at the same point.
- Open: at ff (-40 C), band 0, the kick is -0.38 (limit 0.25); over six cases it spans -0.38..+0.20, so
  one dummy size cannot centre it (own key dith_kick in signoff/pending).
- Range at ff 125 C on the bias leaf: f_low 320.4 MHz and f(0, 48) 348.0 MHz, because the leaf sinks
  16.3 uA there. Fix: I0 cut from 85 to 70 fingers.
- Range at ss -40 C on the bias leaf: f_high 515.9 MHz, because the beta multiplier's current falls to
  6.45 uA there (7.95 uA at tt -40 C). Fix: a flatter bias (next note).
- Power-up bench: with trap and 5 ns steps, iout drifted 1.4 % while every node voltage stood still
  (trap's undamped capacitor current). Fix: Gear integration in that bench.

## DCO: reference path redesigned for noise (K1, K10, K13)
Each attempt below was run on the DCO leaf fed by the bias leaf at byp = 0, by
`python3 scripts/bench.py dco --corner C --temp T` (run folders build/bench/dco/C_T_<attempt>) or by `.op`
decks of the same two leaves.
- NMOS bit switches under a gm/Id-8 summing diode: with vs at 0.50 to 0.56 V at ss, -40 C, 1.14 V the
  switches sat in subthreshold (body effect), and at band 15 fine 255 every fine source's drain rose to
  1.0 to 1.1 V, out of saturation (`.op`, attempt a). Fix: PMOS switches, whose Vsg is the drain voltage
  of the source (0.6 to 0.8 V), and no dummies on the band cells, which do not toggle while locked.
- Dump amplifier out of range at ff, 125 C: with an NMOS pair, the output cannot fall below the pair's
  tail (0.31 V), and a full-size copy of MND under one I_B of bleed needed less, so vd sat 80 mV below
  vs at band 15 fine 255 (`.op`). Fix: the sink at half of MND, three I_B of bleed, pair devices
  1/1 um.
- Operating point lost at ss, -40 C, code 0: gmin and source stepping failed, because the stop latch
  left a floating node at DC (attempt a, f(0, 0) not measured). Fix: weak keepers on both latch nodes.
- Starvers at twice the mirrors' length for flicker (NMOS 36/1.5 um, PMOS 60/0.75 um): the ring ran
  950 MHz at the 600 MHz code at tt with x1 swinging 0.33 to 0.83 V (attempt c). The starvers' channel
  capacitance held the starved nodes sp and sn as stiff rails, so the stage delay stopped following the
  starver current. Halving the starvers (1:2 mirror) made it 1.8 GHz. Fix: starvers and mirrors at
  L = 1 um (NMOS) and 0.5 um (PMOS), 1:1.
- Latch gated by x1: at 600 MHz x1 swings 0.1 to 0.9 V, so its transmission gate lost against the
  keeper and run = 0 never reached the ring (`python3 scripts/bench.py dco_stop`, attempt c). Fix: the
  gate driven by the buffered ob1 and ob2.
- Ring held at its DC point: with run = 0 the operating point could still hold the latch in its run
  state, with the ring at its metastable point (x1 = x2 = x3 = 0.52 V at tt) and out high, so the
  latch stayed opaque and the ring never started (attempt e, f(0, 0) not measured at tt and ff). Fix:
  the first output inverter's threshold moved below that point (N 1.5 um, P 0.5 um), so at DC the latch
  sees x1 high and run = 0 has one solution, the stopped ring.
- Range top at ss, -40 C with the ring sized for 200 uA: f_high 606 MHz, band 15 holding 600 MHz
  (attempt e), too little margin for extraction. Inverters 15 % smaller (attempt f) gave 729 MHz there
  but K_fine 314 kHz at tt (limit 300).
- Ring settled at its DC point: at ff (125 C, band 0 fine 255) the oscillation decayed within 15 ns to
  x1 = x2 = x3 = 0.62 V with the PMOS starver in triode, so out stopped (attempt f, with NMOS starvers
  at L = 1 um). NMOS starvers at 0.5 um but MND's W/L carried 0.59 to 0.67 of MND's current (attempt g);
  widened to match it, the ring decayed again at ff, -40 C, code 0 whenever the inverters carried more
  than about 5 uA per um of width (attempts i, j: 9/22 um and 6/14.5 um inverters). NMOS starvers
  8 x 2/0.5 um (about 0.6 I_ref), PMOS starvers 5/8 of MPD and 7.5/18 um inverters (attempt k) held
  at the lowest codes but decayed at ff, 125 C above band 5 (fine 255 of band 5 ran, band 6 did not),
  and K_fine at tt was 372 kHz. Fix: 8.5/20.5 um inverters, which kept oscillating at ff 125 C band 6
  and band 15 in a 40 ns deck of the leaf on its bias leaf.

- Stop latch deadlocked at power-up: at ff, 125 C the vdd ramp left runl high, enl low and out high, so
  both latches stayed opaque, the branch never came on and I_ref stayed at 17 nA (power-up bench,
  `python3 scripts/bench.py dco_powerup --corner ff --temp 125`). Fix: MPF pulls gonl high while enl is
  low, so runl = 0 holds out low and both latches take en and run; a stop still waits for out low.

## TDC: keeper-regenerated samplers (G3)
- Slow y reversed the writes: with a 0.15/8 um keeper NMOS, code 32 read 16 (tt). Its 1.2 um2 gate
  slowed y, so the keeper pulled x back after the pulse. Fix: a thick-oxide keeper NMOS with a small gate,
  and a separate q inverter so y stays unloaded.
- Keepers on switched shared rails tied every x to the floating rail's capacitance and slowed every
  write. Dropped.
- `.nodeset` did not set the bistable keeper loops, so odd samplers started "passed" and the parity
  offset read -8 LSB. Fix: `.ic` at code 0 in the bench.
- 20 ps and 50 ps step caps read the lock code 1 and 2 low, loaded and unloaded alike, while 1..10 ps
  agreed. Fix: a 10 ps cap in the bench's period runs.
- Open: the even/odd offset at sf / fs widened to +0.73 / -0.49 LSB (DNL 0.77 at sf); no row limits it.

## Divider: first edge and en (G4)
- The first out rise came with the N-th clk rise, a DCO period early, because rst was released
  asynchronously into the gate latch. Fix: rst retimed on one clk flop; the first rise is the (N+1)-th at
  every corner (`python3 scripts/bench.py divider --corner C`).
- Slow gate latch at ss: en falling 0.47 ns before a clk rise left the latch between the rails and the
  count half-written (state 6 for 5). Fix: latch devices 1 um wide.
- en 133..183 ps before a clk rise (tt) gave a runt on the gated clock and a wrong count. Fix: a master
  latch, so en is taken on clk's fall.
- The bench's operating point failed at ss -40 C on the floating dynamic nodes. Fix: supplies ramp from
  0 V and runs start from zero.

## Logic: the fractional loop (seen in `make logic`, plants at tt, ss and ff)
- An 11-read exit allowance at a 1.1 ns start latency (80..91 codes) sent every exit to a recount, with
  relock 2.3..2.6 us. Fix: a 96-code maximum, the x2 gear after an exit, 12 reads.
- A fixed N-scaled ACQUIRE preset that keeps g <= 0.35 at G = 2.7 gave g = 0.04..0.08 at G = 0.3, so CAL
  never entered. Fix: the preset from the search's measured slope.
- CAL started up to 1.8 LSB from the mean code and its second step saturated on the drift. Fix: acc
  nudged by the entry windows' phase slope (clamped to 1 LSB) and one centring probe before step 2.
- The x2 gear reached g = 0.36..0.38 at ff, N = 8 (one Kp LSB is 7 % of g there). Fix: capped at
  g = 0.30 with CAL's own G.
- Integrating the saturated reads after a restart overshot the phase to -14 codes. Fix: the integrator
  holds on saturated reads during the allowance.
- After an exit at ff, N = 8 the slew's overshoot wound acc 0.1 LSB off and restarted the lock count
  (relock 2.0..2.4 us). Fix: acc held until the phase first lands, at most 4 reads past the allowance.

## Bias: current rose with temperature
- Seen: the beta multiplier's n Vt / R current was 6.45 uA at ss -40 C and 16.34 uA at ff 125 C
  (`python3 scripts/bench.py bias --corner C --temp T`), so the DCO on it reached only 516 MHz at
  ss -40 C (`python3 scripts/bench.py dco --corner ss --temp -40`), below range_high's 600 MHz.
- Fix: a Vgs / R2 current on rppd, falling with temperature, added to the PTAT one in the ratio
  1.5 : 3.4. ib_dco is now 9.39..10.64 uA at every corner and temperature, and f_high is 657 MHz at
  ss -40 C (same benches).
- Scaling the PTAT core down to 1.5 uA left its start-up sense device (1u/1u) sinking more than the
  always-on PMOS gives, so the kick stayed on. Fix: the sense device a full copy of MN1.
- The new loop's follower had 23 mV of Vds at ss -40 C and 1.14 V. Fix: its PMOS mirror 6 um wide and
  the follower four units.

## Model: the divider's state during reset
- Seen: with the first rise moved to the (N+1)-th clock rise, the divider model's state read N - 1
  while rst was high, so the search's first window counted N - 1 cycles short; at N = 15 the search
  ended in the wrong band and ran again, and lock took 10.9..11.7 us (`python3 scripts/model.py` at tt,
  ss and ff). Fix: the state is held at 0 until the retiming flop has taken its rise.
- Near 320 MHz the bands overlap and the search picked band 1 where the fractional position was planned
  in band 0, so a run meant to lock at 0.5 of an LSB locked at 0.93. Fix: the script repeats the run
  once in the band it locked in.

## Model: the divider's gate latch held a half-open value
- Seen: `python3 scripts/model.py --corner fs`, loop_n15_r1 (f_ref 39.99899 MHz, start phase 0.75):
  the search ended at band 6, fine 167, 20 LSB below the target, and the phase slipped cycles in
  ACQUIRE; the same run at sf locked only after 11.1 us. The search windows read 220 and 256 against
  about 234 and 241: one lost a div rise (-N) and the next gained it (+N), so dC64 read 36 instead of
  about 6, and both the search's last step and ACQUIRE's preset Kp were six times off.
- Cause: when div_en fell late in clk's low phase, the model's gate latch held a half-open value for a
  clk period and the count stopped between a wrap of state and out's rise. The transistor gate is a
  flop on clk's fall with a full-swing gated clock and cannot do this. The model also took the retiming
  flop's first rise only while the gate was open, so a window opened after rst fell with en = 0 read one
  count short.
- Fix: the closed latch regenerates to 0 or 1, and the count runs ungated from rst's fall to its first
  rise. The run now locks in 5.71 us with the search at fine 187.

## Whole transistor loop: lock from power-up (attempts 2 and 3)
- Attempt 2 (`make reset CORNER=tt`, build/main/reset_a2 and reset_a3, after the repairs G1..G6, G13,
  G14, G16, G17): the search and the restart worked (band 1, first edge slewed in within 6 reads) and
  the fractional loop held the phase within +-2 codes, but CAL failed twice on an open-loop drift of
  about 0.4 codes a cycle (the phase reached code 32), and each failure sent the loop back to ACQUIRE;
  TRACK started at ref cycle 295 and lock would have come at about 8.1 us, past the row.
- Fix: a failed CAL goes straight to TRACK on the preset gain with cal_fail, as G5 plans.
- Attempt 3 (build/main/reset_a4, the final leaves and logic): lock 6.45 us after rst_n's release.
  CAL still fails in transistors (own key cal_transistor in signoff/pending); the model's CAL succeeds
  at every corner, so the drift comes from something the model lacks (the DAC's code-step kick, the
  dither's kick or the filter's charge injection at byp's fall are the candidates).

## Duty trim searched in the wrong sense
- The logic's trim was written for a duty that falls as the rise code rises, but the dcc leaf raises
  the duty with the rise code (38.6 % at x = 0, 64.3 % at x = 31, 0.38 % a code near the middle at tt,
  600 MHz; `python3 scripts/bench.py dcc_leaf --corner tt`). On the leaf the trim would have run to the
  end of its range (the RTL bench with the leaf's sense: 10 failures, duty 35.2 %).
- Cause: the trim and the bench's duty plant were both built from the assumed sense.
- Fix: a trial bit is kept while the duty is below 50 %, and tracking is reversed; the RTL bench's
  plant now has the leaf's sense and step. With the leaf's 0.38 % a code, moving both edges a step
  (rise = x, fall = 31 - x) left 0.42 % after the search at N = 10, over the bench's 0.4 %, so the trim
  code now steps one edge at a time (0.34 and 0.04 % left; 0 failures in 1015 checks).

## Crossings: dither kick and DCC span
- The net kick of a dith toggle pair reached +1.09 LSB at ss, -40 C near 600 MHz and -0.60 at ff,
  125 C, 1.14 V, band 0, against 0.25 (`python3 scripts/bench.py dith --corner ss_cold`, and
  `--corner ff_hot_lowv`). Cause: the charge left on the dith source's drain, already -0.38 at ff,
  -40 C, grows at the low supply and the temperature ends, with opposite signs. Fix: none yet.
- The dcc leaf's span at 600 MHz at ss, -40 C was -7.6/+4.1 % around 54.2 % against 8 %
  (`--corner ss_cold`). Its bench feeds an ideal 20 uA, below the 25.2 uA of iout there, so the cause is
  not established. Fix: none yet; rerun with iout as the bias.

## Relock after a 2 K temperature step in standby
- The behavioural loop held its codes at T and left standby with the DCO measured at T ± 2 K
  (`python3 scripts/standby_step.py --corner C`, build/step/C): relock 1.79..2.51 µs at the points that
  moved the DCO by 0.17 to 0.27 %; five of ten points over the 2 µs of relock_time (tt +2 K 2.19 µs,
  ss −2 K 2.26, ss +2 K 2.06, sf −2 K 2.51, fs +2 K 2.24). ff moves 0.03..0.04 % and relocks in 1.46 µs.
- Cause (trace at tt, +2 K): after EXIT the integrator is frozen while |e| >= 8; a held code 4 LSB off
  is not pulled in by the proportional path alone, four bad reads send the sequencer to RECOUNT
  (19 cycles), RESTART, ACQUIRE and TRACK.
- Rerun on the model with the gate line at tt and ss (`python3 scripts/standby_step.py --corner tt` and `--corner ss`, recorded in 8c24bbd, 24 Dec 2026): the DCO
  now moves 0.36 to 0.41 % for 2 K at the held code, and all four points miss (tt: no relock within
  2.5 µs either way; ss: 2.41 and 2.46 µs), each through the same RECOUNT path.
- Fix: none yet. A candidate is to let the integrator run at the x2 gear once the slew has brought |e|
  under the TDC's range, instead of freezing it; it changes the logic and needs the RTL bench, the model
  and the reset bench again.

## Clock gate passes edges at power-up and after a reset while locked
- In the N-write deck at tt (build/loop/tt/nwrite), clk_out passed two full pulses (0.78..0.89 ns) at
  about 625 ns, just after the warm start's first TRACK cycle, while gate_en was low. In the review's
  behavioural run at tt, N = 15 (rst_n low 100 ns while locked), and in the loop deck at tt with the
  same reset, two whole pulses of the restarted search clock reached clk_out about 351 ns after the
  release, while gate_en was low.
- Cause: the gate's synchroniser flops (kit sg13g2_dfrbp_1) had their reset tied off. They power up in
  an unknown state, and a reset stops the ring inside its cycle, so the flops keep the enable of the
  locked loop and never clock in gate_en = 0 until the ring runs again.
- Fix: RESET_B of both flops on rst_n (xschem/clkgate.sch, rst_n on the gate's ports and through
  wardco_analog). The clkgate bench (power-up from the DC point and resets at seven phases) and the
  reset-while-locked deck at tt, ss and ff (`make loop-reset CORNER=c`, doc/loop_bench.md section 8;
  both recorded in 8b0e546, 24 Dec 2026) show the gate shut from rst_n's fall to
  the next lock, with no runt.

## Loop bench: the held code ran slow after standby
- Attempt 1 of the loop bench (`make loop`, five corners, stopped after 16 CPU-min each, logs kept in
  build/diag): after the standby exit the TDC read 32 (saturated) at every corner, four bad reads sent
  the sequencer to RECOUNT, and RECOUNT moved the fine word up by 11 (ff) to 53 (ss) LSB: the DCO ran
  slow on its held code. The twin relocked in 1.24 µs from the same codes.
- Cause 1 (bench): the deck released rst_n at 300 ns, so the warm start's TRACK let byp fall 0.62 µs
  after vdd began to rise, with I_ref still 1.4 % off; the gate line's 24-kHz filter then held the error
  (dco_powerup deck with byp falling at 0.62 µs, build/diag/pu_sb: 0.91 % at 0.64 µs, 0.86 % at 1.1 µs,
  0.69 % at 3 µs; with byp high the error is 0.011 % at 1 µs). A chip that has run for a while does not
  leave standby on an unsettled bias.
- Attempt 2 held byp at 1 through STANDBY and EXIT in the logic: the loops relocked only through
  RECOUNT (tt 2.34 µs) and locked 7 to 12 LSB above the held codes. The change was withdrawn: in TRACK the
  gate line sits 218 µV above ib (gate leakage of the DAC's PMOS sources through R1; an .op with byp = 0
  at tt, band 6, fine 133: I_ref -0.25 %), and a held code is taken in that state, so the gate line has
  to keep it through standby, as byp = 0 does.
- Cause 2 (numerics): the deck's 40 ps maximum step. The DCO alone on its bias leaf at band 6, fine 133,
  tt (build/diag/fseq) runs at 598.35 MHz with a 40 ps step, 599.01 at 30 ps, 599.58 at 20 ps (the step
  of benches/model_dco.sp, which measured the twin's DCO) and 599.93 at 10 ps: -0.21 % against the
  model's table, 4.5 LSB of code gap from the step alone.
- Fix: the loop deck releases rst_n at 1 µs (the bias settled), and runs with a 20 ps maximum step.
  The RTL is unchanged. The N-write deck, which measures the gate and not the code, keeps 40 ps.
- Not mended: the model's DCO is measured with byp = 1, so it lacks the -0.25 % that the leakage
  through R1 sets once a loop has tracked for several 6-µs time constants; the loop bench's gate line
  starts at the bypassed value and carries only part of that drop by the end of its run.

## Warm start right after power-up does not lock at fs
- The N-write deck with rst_n released at 300 ns (build/diag/nwrite_a1, 40 ps step) locked at tt, ss,
  ff and sf, but at fs it went RECOUNT, RESTART and ACQUIRE, reached TRACK at ref cycle 84 and held the
  TDC at 13..14 (e = -2..-3) to the end of the run (5.0 µs) without lock, the fine word falling from 222
  to 211 as it went.
- Cause: BIAS_WAIT at its default length (bias_cyc, 9 ref cycles) lets byp fall about 0.62 µs after vdd
  rises, on a bias still 1.4 % off; the gate line then relaxes over microseconds, a frequency ramp that
  the type-2 loop follows with a constant phase error just outside the +-2-code lock window.
- Fix: none in the logic yet (a longer default bias_cyc, about 40 cycles, would put byp's fall on a
  settled bias, at 0.75 µs more lock time from reset where SEARCH keeps byp high anyway). The N-write
  deck now releases rst_n at 1 µs, as the loop deck does.

## Transistor relock slower than the model's
- Loop bench at five corners (build/loop/C, 20 ps step, rst_n at 1 µs): every loop locks, but relock
  takes 20.3 % (tt), 26.4 % (ss), 46.3 % (ff) and 57.8 % (sf) longer than the twin's (row model_relock,
  20 %); fs 4.2 %. The code gap is 4.63 LSB at ss (row model_code, 4 LSB).
- Cause: after byp's fall the gate line drifts toward the leakage drop across R1 (218 µV above ib at
  tt, I_ref -0.25 %) with the filter's 6-µs time constant; the DCO slows by about 0.055 % a µs at first
  (build/diag/fseq), and the type-2 loop follows the ramp with a phase error of ramp / Ki, 1.9 codes at
  tt and more where Kp is small (ff), at the edge of the lock detector's |e| <= 2.
- Fix: none yet. Candidates: a smaller leakage drop (R1 lower with more capacitance, within the pole of
  F9, or less PMOS gate area on the line), or a lock window that allows a steady offset under a ramp.

## Today's DCO misses the jitter row (noise bench)
- Seen in `python3 scripts/noise.py --corner C` on the first DCO (spice/dco.spice at 1bd2d89), run on
  23 December 2026, 05:57 to 06:06 UTC. jitter_ps, an estimate from simulated sensitivities and device
  noise, at the worst gain g = 0.12 (row 15 ps, stretch 13 ps):

  | Source (ps rms) | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|
  | jitter_ps | 82.5 | 65.7 | 95.6 | 81.5 | 85.2 |
  | DCO path | 82.5 | 65.6 | 95.6 | 81.4 | 85.2 |
  | branch | 45.9 | 35.4 | 55.8 | 46.8 | 44.2 |
  | gate line | 15.0 | 11.4 | 19.0 | 14.9 | 14.9 |
  | mirrors | 63.4 | 50.8 | 71.8 | 61.1 | 67.2 |
  | starvers | 18.0 | 14.7 | 20.9 | 18.8 | 20.8 |
  | ring | 11.6 | 11.2 | 8.3 | 11.8 | 11.5 |
  | TDC | 1.75 | 2.47 | 1.27 | 1.75 | 1.76 |
  | refrx | 0.19 | 0.28 | 0.14 | 0.20 | 0.17 |
  | divider (bound) | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 |
  | dither (deterministic, apart) | 4.14 | 2.72 | 5.47 | 4.35 | 3.86 |

- Cause: the DCO path's relative current noise, as design-review K1 and K10 predicted. The branch alone
  is 39.7 ps at tt and g = 0.16 (K1: about 40 ps), and the mirrors add more than the branch: MPD
  and MNC lead at 1 MHz, then MND, MPX and MNX, single 0.5-µm devices near 20 µA whose flicker the ring
  takes at dlnf/dlnI = 0.76 to 1.16 of the starvers' current.
- Fix: none in this DCO. The redesign the architecture asks for (about 200…250 µA in the branch, every
  path device near gm/Id 8, fewer mirror stages, more area against flicker) is to be judged by this
  bench; the reference side (TDC, receiver, divider) is within its budget at every corner.
- A first version of the bench scaled the probe by dlnf/dlnI against I_ref and applied it to the
  starvers' gate voltages, which left out the mirrors' gm/(gm + gds) losses and read the path about
  22 % low (branch 35.7 ps at tt and g = 0.12 in the run of 05:46 UTC, 45.9 ps now). The probe is now
  calibrated end to end on the two codes' change of ln f.

## Gate line, first attempt on the new DAC: a plain RC still carries the leakage
- Seen on a SPICE stand-in of the redesigned DAC (1,409 µm² of sg13_lv PMOS gate on pg at Vsg 0.665 V,
  gm/Id 6 at tt, fed by a 3.6/2 µm diode from the bias leaf) with R1 rppd 0.5/2400 µm (1.22 MΩ), C1
  cap_cmim 84 x 84 µm to vdd and a transmission-gate bypass, vdd ramped from 0 V, byp falling at
  3.2 µs (scratch runs of 23 December 2026, about 2.5 CPU-min in all). The line sits 1.9 to 10.7 mV off
  the diode (about 3.5 nA of leakage at tt) and I_ref drifts at 0.063 to 0.21 %/µs 1 µs after byp's fall
  at tt and ff (budget 0.005 %/µs). The filter path's noise is 2.5 to 2.9 ps (limit 3) and the bypass
  0.9 to 1.9 kΩ (limit 10), so only the drift misses.
- Cause: moving the sources to gm/Id 6 raised their oxide voltage from about 0.41 to 0.67 V, and the
  leakage tenfold, while the filter needs R in the megaohms for its noise. The drift rate right after
  the fall is (gm/Id)·I_leak/C whatever R is.
- Tried and not built: an NMOS gate on pg as a leakage sink tracks the sources' leakage only within
  0.27 to 10 times over corners; a PMOS replica needs a current conveyor that is either too slow
  (about 120 µs, estimated) or passes its own noise around the filter. sg13_hv sources show no gate
  current but gave 14.6 to 15.7 ps through that filter (cause not isolated).
- Fix: the filter must sit on a node of small gate area, with the DAC's line driven from a low
  impedance; two such topologies are being measured.

## DCO: the gate line
The first attempt is the plain RC above. Two more were measured on the first DCO and none is kept.
- Mirror driver in sg13_hv: MPB mirrored 2x into an NMOS diode, R1 rppd 2400 µm to a node ngf with C1 to
  vss whose only load is one sg13_hv NMOS (12 x 20/8 µm) driving a PMOS diode on pg with about 91 pF of
  MOS capacitor. Drift at most 0.0007 %/µs, bypass 1.24 and 1.62 kΩ, settling 2.0 to 2.85 µs and filter
  noise 1.7 to 2.2 ps, but the NMOS and its diode added 4.7 to 5.1 ps to the path and 0.15 to 0.19 mW,
  and the product allows sg13_lv devices only.
- Matched NMOS source followers around R1: drift at most 0.0041 %/µs and noise at most 2.27 ps, but a
  10 mV supply step moved I_ref 1.2 to 1.5 % for more than 300 µs (body effect), with 15 devices.

### Mirror driver in sg13_lv, first build
MPM (2 ib) feeds the NMOS diode MNB, R1 rppd 0.5/1200 µm and C1 cap_cmim 85 x 85 µm to vss filter nb
into ngf, and MNF (2 x 4/2 µm, so 4 ib) drives the pg diode MPG (48 band fingers) with MCG, 2,500 µm² of
PMOS capacitor, on pg. An NMOS-led bypass shorts R1 while byp is high. Power-up bench and supply-step bench
runs by hand on the variant, recorded in 0190920, 23 Dec 2026. Its power-up figures by corner were as
follows.

| Corner | I_ref (µA) | ngf offset (µV) | bypassed (%) | bypass (kΩ) | error at 1.5 µs (%) | drift 1 µs (%) | drift 1 to 5 µs (%/µs) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 8.824 | -8.3 | 0.0068 | 1.52 | 0.235 | 0.0047 | -0.0005 |
| tt 27 C | 8.978 | -13.2 | 0.0085 | 1.35 | 0.514 | 0.0062 | -0.0007 |
| tt 125 C | 9.141 | 66.2 | -0.0317 | 1.27 | 1.096 | -0.0297 | 0.0032 |
| ss -40 C, 1.14 V | 7.502 | -3.6 | 0.0030 | 6.26 | 0.837 | 0.0024 | -0.0002 |
| ss 125 C | 8.031 | 72.1 | -0.0352 | 3.17 | 2.400 | -0.0326 | 0.0031 |
| ff -40 C | 10.235 | -16.7 | 0.0134 | 0.72 | 0.091 | 0.0072 | -0.0009 |
| ff 125 C | 10.330 | 35.2 | -0.0160 | 0.76 | 0.552 | -0.0175 | 0.0023 |

- Met: drift, bypassed point and bypass resistance at every corner run.
- Missed: I_ref is not within 0.5 % at 1.5 µs (1 µs after en) at tt 27 C, tt 125 C, ss and ff 125 C. The
  node voltages at ss 125 C (power-up bench, recorded in 96d361b, 23 Dec 2026) show pg near 1.1 V at 0.3 µs, slewing 0.67
  V on about 40 pF (MCG 29 pF, DAC gates 10.5 pF) with MNF's 40 µA. At 1.5 µs pg is still 5 mV high
  while ngf is within 0.1 mV.
- Missed: the 10 mV supply step at tt moves I_ref +0.72 % after 60 µs against +0.54 % for the plain RC
  line (peak 1.29 % against 1.20 %). pg follows vdd and MNF's drain with it (gds 8.8 µS at 40 µA).
- Missed: MNF's drain sits at pg while MNB's sits at nb, so the current into MPG is 1.5 to 6.3 % off 4
  ib over corners (table below). L 4 µm halved it at ff but tripled the gate area on R1 and the drift.
- The ff 125 C row comes from a power-up bench run after the stop-latch fix (recorded in 96d361b, 23 Dec 2026).

### Mirror driver with cascodes and a smaller MCG (built)
MNBC and MNFC, 4/0.5 µm per unit, cascode MNB and MNF from a common gate vc. vc is an NMOS diode of
0.3/3.5 µm (MNCB) fed with ib/4 by MPCB, which puts MNB's drain nd and MNF's drain fd at 0.16 to 0.29 V,
3 to 15 mV apart. MCG is cut to 1,200 µm², which leaves about 25 pF on pg and a pg pole of 1.5 MHz at tt
and 1.2 MHz at ss 125 C (gm of MPG over C_pg). Power-up bench, supply-step bench and dc
points by hand on the variant, recorded in 96d361b, 23 Dec 2026.

The power-up figures by corner are as follows (ss at 1.14 V, ff at 1.26 V).

| Corner | I_ref (µA) | ngf offset (µV) | bypassed (%) | bypass (kΩ) | error at 1.5 µs (%) | drift 1 µs (%) | drift 1 to 5 µs (%/µs) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 8.687 | -10.2 | 0.0075 | 1.66 | 0.001 | 0.0056 | -0.0006 |
| tt 27 C | 8.876 | -15.6 | 0.0093 | 1.45 | 0.014 | 0.0071 | -0.0008 |
| tt 125 C | 9.061 | 61.5 | -0.0273 | 1.33 | 0.107 | -0.0254 | 0.0028 |
| ss -40 C | 7.589 | -4.2 | 0.0032 | 7.72 | 0.206 | 0.0026 | -0.0003 |
| ss 125 C | 8.091 | 69.6 | -0.0309 | 3.44 | 0.373 | -0.0284 | 0.0027 |
| ff -40 C | 9.856 | -22.2 | 0.0155 | 0.76 | 0.014 | 0.0101 | -0.0013 |
| ff 125 C | 10.089 | 23.1 | -0.0104 | 0.78 | 0.036 | -0.0119 | 0.0014 |

The current into MPG against 4 ib (the bias diode MPB's current) at the dc point is given below for the
first build and for the cascoded line (dc points, recorded in 96d361b, 23 Dec 2026).

| Corner | first build (%) | cascoded (%) | pg - ib, cascoded (mV) |
|---|---|---|---|
| tt -40 C | +2.31 | +0.51 | -0.7 |
| tt 27 C | +1.68 | +0.35 | -0.6 |
| tt 125 C | +1.48 | +0.44 | -0.9 |
| ss -40 C | -1.80 | -0.53 | +0.8 |
| ss 125 C | -1.63 | -0.79 | +1.6 |
| ff -40 C | +6.29 | +1.73 | -2.5 |
| ff 125 C | +4.29 | +1.42 | -2.9 |

- Met: settling within 0.5 % at 1.5 µs at every corner (worst 0.37 % at ss 125 C), drift, bypassed point
  and bypass resistance. The bypass at ss -40 C rose from 6.26 to 7.72 kΩ because nb sits 12 mV higher
  behind the cascode, which leaves 2.3 kΩ to the 10 kΩ limit.
- Supply step at tt: +0.586 % after 60 µs and a peak of 1.28 %, against +0.54 % and 1.20 % for the plain
  RC line. The likely remainder is MPM's drain, which moves with vdd while MPB's does not (not
  isolated).
- I_ref against the plain RC line (power-up bench, recorded in 96d361b, 23 Dec 2026) is +1.5 % at tt, +0.1 % at ss -40 C
  and +2.6 % at ff -40 C. The mirror error in the table accounts for part of it. The rest, 0.7 to 1.2 %,
  is of the size of the plain line's own leakage offset, which held pg 1.9 to 10.7 mV above the diode
  and so I_ref low (note above).
- Tried and not kept: MCG at 1,600 and 1,800 µm² (power-up bench, recorded in 96d361b, 23 Dec 2026) missed
  at ss 125 C (0.56 and 0.81 %). MNF and MPG at 8 ib settled as well but doubled MNF's gate area on ngf,
  and with it the filter offset and the drift at ff -40 C (0.021 % at 1 µs, power-up
  bench). A cascode bias diode of 0.3/6 µm left MNFC 72 mV at ss 125 C, too little to
  hold fd at nd (36 mV apart, dc points; both recorded in 96d361b, 23 Dec 2026).
- Not measured: the noise bench, which stops on the present DCO because dco_freq.sp reads v(xdco.vn), a
  node the NMOS starvers on the summing diode removed. The cascodes and MNCB add their own noise through
  vc, and the pg pole has moved from about 0.95 to 1.5 MHz at tt.

## Noise bench stopped on the redesigned DCO
- Seen in `python3 scripts/noise.py --corner tt` on spice/dco.spice at 19e992c. dco_freq.sp read
  v(xdco.vn), the script read XMNX's size and `.op` values, and its scaling check required the NMOS
  starvers to have the length of their diode, which MND (1 µm against 0.5 µm) does not.
- Cause: the bench was written for the first DCO, whose NMOS starvers sat on the MPX/MNX mirror at vn.
- Fix: the probe is kn·v(vs) − kp·v(vp), still calibrated on two codes' change of ln f. The NMOS
  starvers' on-state values come from a copy of one starver on vs with its drain held at vs, and only
  the PMOS starvers, a true mirror of MPD, are scaled by width.

## The redesigned DCO misses the jitter row (noise bench)
- Seen in `python3 scripts/noise.py --corner C --folder DIR` (recorded in 4da4a80, 23 Dec 2026) on spice/dco.spice at
  19e992c, run on 23 December 2026, 06:59 to 07:07 UTC. jitter_ps, an estimate from simulated
  sensitivities and device noise, at the worst gain g = 0.12 (row 15 ps, stretch 13 ps):

  | Source (ps rms) | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|
  | jitter_ps | 25.8 | 21.1 | 29.8 | 25.7 | 26.8 |
  | DCO path without the gate line (budget 11) | 24.4 | 20.3 | 27.2 | 24.4 | 25.4 |
  | gate line (budget 3) | 8.2 | 5.0 | 12.0 | 7.9 | 8.4 |
  | gate driver | 15.5 | 12.0 | 18.0 | 15.0 | 15.8 |
  | branch | 11.1 | 9.0 | 12.4 | 10.8 | 11.2 |
  | starvers | 11.9 | 10.7 | 14.2 | 12.8 | 13.9 |

- Cause: the gate driver. MNF and MPG carry 40 µA at tt against 230 µA in MND, and every DAC source
  copies their relative current noise from pg. They lead the contributions at every corner (11.8 and
  10.1 ps at tt), ahead of MND (8.5 ps). In the gate line R1's thermal noise leads (6.1 ps at tt,
  9.4 ps at ff). The branch and the starvers are each near the whole path's budget on their own.
- Fix: none in this DCO. The figures point at a gate driver run at a larger share of I_ref and a
  lower-noise filter, and the branch and starvers need about a factor of two in noise power as well.

## The cascoded gate line adds its bias noise to pg
- Seen in `python3 scripts/noise.py --corner tt --folder DIR` (recorded in 68724cb, 23 Dec 2026) on spice/dco.spice at
  96d361b (the mirror driver with the cascodes MNBC and MNFC). jitter_ps 32.8 ps against 25.8 ps without
  the cascodes, and the gate line 20.3 ps against 8.2 ps. MPCB, the bias leaf's devices and MNCB led the
  gate line.
- Cause: the cascodes left MNF in triode. Its drain fd sat at 0.21 V with MNF's gm/Id at 7.3, so MNF's
  current followed vc, and vc is the unfiltered diode MNCB fed from ib through MPCB. Neither the bias
  leaf's noise on ib nor MPCB's own reaches MNF through R1 and C1 on that path. A PMOS capacitor of 300 µm²
  on vc (run u0_tt) left 16.3 ps, and with rppd 0.5/200 µm before it (104 kΩ, a pole near 640 kHz, run
  w0_tt) 13.3 ps, because a pole below the loop's bandwidth needs a resistance that rppd cannot give.
- Fix: the cascodes are removed. MNF's drain sits on pg again and the mirror error they corrected (1.5 to
  6.3 % of I_ref over corners, table above) is taken as an offset of I_ref, which SEARCH and the band
  overlap absorb.

## DCO sized for the jitter row
- Seen in `python3 scripts/noise.py --corner C` on copies of spice/dco.spice with the sizes below, run on
  23 December 2026 between 07:20 and 07:39 UTC (recorded in 68724cb, 23 Dec 2026). Every variant keeps
  the mirror-driven gate line without cascodes. "core" multiplies m of the DAC, its switches, the dump's
  sink and bleed, MND, MNC, MPD, MEN, the starvers and the ring's devices; "driver" multiplies MNF and
  MPG. jitter_ps is at g = 0.12, the worst gain, at tt unless named.

  | Run | core | driver | MCG (µm²) | R1, C1 | Finger of band, I0, MPG | jitter_ps (ps) | starvers, driver, branch, gate line (ps) |
  |---|---|---|---|---|---|---|---|
  | 19e992c as built | 1 | 1 | 2,500 | 0.6 MΩ, 10.8 pF | 0.3/2 µm | 25.8 | 11.9, 15.5, 11.1, 8.2 |
  | x1 | 2 | 4 | 10,000 | 1.2 MΩ, 21.6 pF | 0.3/2 µm | 17.6 | 11.3, 8.2, 8.2, 2.7 |
  | x2 | 3 | 6 | 15,000 | 1.2 MΩ, 21.6 pF | 0.3/2 µm | 13.9 (ff 14.6) | 7.9, 6.7, 6.8, 2.7 |
  | y1 | 4 | 8 | 4,800 | 1.2 MΩ, 21.6 pF | 0.3/2 µm | 13.3 (ff 14.2) | 7.9, 7.0, 6.0, 2.8 |
  | z1 | 4 | 8 | 4,800 | 1.9 MΩ, 21.6 pF | 0.6/4 µm | 12.5 (ff 13.1, ss 10.7) | 7.7, 6.1, 5.6, 2.2 |

- Cause: flicker noise leads every source from 10 kHz to about 600 kHz, and white noise near the loop's
  bandwidth (about 0.8 MHz at g = 0.12). The gate driver's and the band sources' noise fell with their
  area (z1 against y1) and the starvers', branch's and ring's with their current. NMOS starvers of
  4/1 µm (the summing diode's own finger, runs x3_tt and x4_tt) moved the 600 MHz code to band 4 with
  dlnf/dlnI 0.82 and raised the ring to 10.1 ps, so they were not kept.
- Fix: z1 is built (commit ea516a9), with MRLP and MRLN, which drive the four times larger MNR, also at
  m = 4. The DCO then draws about 0.8 mA of I_ref at 600 MHz, and its power rises from about 1.2 to about
  4 mW (power row 25 mW). The architecture's 1.5 mW share for the DCO is not met.

## The gate line on the larger driver: drift and settling
- Seen in `python3 scripts/bench.py dco_powerup --corner C --temp T` on the DCO of ea516a9 (R1 1.9 MΩ,
  C1 21.6 pF, MPM at 2 ib, and three copies of it, recorded in 42de7a2, 23 Dec 2026). MNF, now
  128 µm² of gate, holds ngf 0.17 to 0.35 mV below nb, so I_ref drifts by 0.17 to 0.22 % towards the
  byp = 0 point after byp's fall, at 0.0039 to 0.0049 %/µs from 1 to 5 µs (budget about 0.005 %/µs).
- Cause: the drift right after the fall goes as MNF's gate leakage over C1, whatever R1 is.
  - C1 at 43 pF with R1 0.93 MΩ and MPM at 8 ib (copy g2) left 0.0055 %/µs at ff, -40 °C.
  - C1 at 86 pF with MPM at 16 ib (copy g3) met the drift (0.0029 %/µs at ff, -40 °C), but at ss, 125 °C
    I_ref was 5.1 % off 1 µs after en, because the 2/0.13 µm NMOS bypass (3.2 kΩ) left ngf 20 mV behind nb
    while C1 charged.
- Fix: C1 is 86 pF (cap_cmim 240 × 240 µm), R1 0.93 MΩ, MPM 16 ib into MNB (8 units of MNF), and the
  NMOS bypass 8/0.13 µm with a 4/0.13 µm dummy (copy g4, built). The power-up bench then gives a drift of
  at most 0.0026 %/µs from 1 to 5 µs and I_ref within 0.18 % of the byp = 0 point 1 µs after en, at tt,
  ss and ff (tables in doc/dco.md).

## The ring settles at its DC point at ff, 125 °C, 1.14 V
- Seen in `python3 scripts/bench.py dith --corner ff_hot_lowv` on the DCO of 68724cb: the ring's swing
  decayed to its DC point at band 4, fine 42, and the bench's frequency search failed. The same stop
  showed in short transients of the DCO on the bias leaf at band 4 (late-window frequency, scratch
  copies of spice/dco.spice, recorded in 47f770f, 23 Dec 2026); band 15 ran at 1,460 MHz.
- Cause: the ring's inverters at L 0.13 µm (82 µm of PMOS, 34 to 68 µm of NMOS a stage) leak at ff and
  125 °C as much as a low band's starving current supplies, and the stage gain at the DC point falls
  below the loop's need for oscillation.
- Tried (band 4 and band 15 at ff_hot_lowv):

  | Inverters | band 4 (MHz) | band 15 (MHz) |
  |---|---|---|
  | L 0.13 µm, m = 4 (as built) | stops | 1,460 |
  | m = 5 | 361 | 1,099 |
  | m = 6 | 271 | 862 |
  | L 0.15 µm, m = 4 | 480 | 1,243 |
  | L 0.18 µm, m = 4 | 388 | 1,027 |

- Fix: L 0.15 µm in the three inverters, the least loss at the top of the range. The dco bench at
  ff_hot_lowv then gives 137 to 1,243 MHz with every band running (`python3 scripts/bench.py dco --corner ff_hot_lowv`, recorded in 47f770f, 23 Dec 2026).
  The dith bench's code search at ss_cold had also failed on this DCO, for a reason of its own: its
  70-ns probe windows hold fewer than eight periods at band 0 (about 100 MHz); they are 130 ns now.

## The model's DCO bench ran out of periods at band 0
- Seen in `python3 scripts/model.py --corner C --n 15` on 47f770f at tt, ff and fs (recorded in 714c604, 23 Dec 2026): benches/model_dco.sp stopped with a division by zero at band 0, fine 0.
- Cause: the inverters at L 0.15 µm moved band 0, fine 0 to about 140 MHz at tt, a period of 7.1 ns, so
  the deck's 13.5-ns window held one period and its count of whole periods came out as one.
- Fix: the fine-0 segment runs to 101 ns with a 20-ns window, and every window counts at least two
  rising edges.

## CI ran past its 7,200 s
- Seen in the clean-clone `.ci/run` on edc9d4c (its log): after 83 minutes of the sign-off the reset
  bench was at ref cycle 253 (6.3 µs, not yet locked) and the loop bench at tt at ref cycle 111 of
  about 155; the run was stopped at 7,200 s.
- Cause: five whole transistor loop decks (about 195,000 time points each) ran beside the reset bench
  and the 15 dco, 5 model and 5 noise runs, about 650 CPU-minutes on 8 cores, and every run slowed
  under that load. In the loop deck the 20-ps cap binds in the quiet start as well (ramp, BIAS_WAIT
  and standby, the ring stopped): its 1.7 µs cost about 87,000 of the points.
- Fix: at ss, ff, sf and fs the loop rows take the specification's two-run form (the twin's settling
  run and twelve TRACK cycles on transistors, benches/loop_lock10.sp); tt keeps the whole deck. The
  loop decks start from the DC point at the corner's vdd with rst_n at 200 ns, 32 ref cycles earlier
  than after the ramp from 0 V, which the reset bench keeps.

## Two-run form, first short deck: the phase still saturated after ten cycles
- Seen in `python3 scripts/loop_bench.py --corner C` at ss, ff, sf and fs (recorded in 60cddd0, 23 Dec 2026,
  short deck started 4 LSB below the held fine code, 12.4 ref cycles after TRACK began, 12.3 to 13.1
  CPU-min): every TRACK cycle held 15 DCO edges, but the TDC read 32 (saturated) in every cycle at ff,
  sf and fs, and 24 only in the last at ss, so no correction could be shown; first judged on the
  frequency, the sign came out wrong at ss (the loop drove the DCO 27 LSB fast to pull the phase in).
- Cause: the restart's first div edge lands 1.65 ns (ff) and 2.29 ns (ss) after ref, about three times
  the 0.58 to 0.81 ns that the divider bench gives for F4, and the saturated slew (Kp x 40) moves the
  phase 0.1 to 0.2 ns a cycle; the 4-LSB step cancelled a third to four fifths of that slew. A type-2
  loop pulling in a phase error runs its frequency away from N f_ref, so the frequency cannot judge the
  sign.
- Fix: the short deck starts at the held codes and runs 24 TRACK cycles; the sign is judged from the
  logic's TDC reads (the code moves with e's sign and |e| falls), with known-answer cases of a swapped
  sign and of an error that does not fall.

## Loop bench: a late lock cut the locked window short
- Seen in `python3 scripts/loop_bench.py --corner tt` on the DCO of 47f770f (recorded in 60cddd0, 23 Dec 2026,
  54.1 CPU-min, 173,921 points): the loop locked 2.31 µs after the exit, and
  the bench stopped with "only 109 clk_out rises in the locked window".
- Cause: the deck's transient ended at tlimit (the exit + 2.5 µs), the no-lock limit, so a lock later
  than tlimit less 33 ref cycles could not run its 30 locked cycles and the standby entry.
- Fix: the transient runs to tlimit + 34 ref cycles, and a stop at tlimit ends a run that has not
  locked (benches/loop.sp and benches/loop_nwrite.sp). The relock itself misses the row model_relock
  (signoff/pending).

## clean_clock missed at tt on the DCO of 47f770f
- Seen in the CI run of `signoff run` at 60cddd0 (loop bench at tt, whole deck): narrowest clk_out
  pulse 35.9 % of the period, no runt in 983 pulses; the row asks 40 %.
- Cause: the clock gate opens at lock with clk_out high for 36.3 % of the period (the earlier DCO gave
  about 47 %, 43.9 % narrowest); the DCC trim that starts at the first lock moves it to 41.9 % about
  0.4 µs later, still short of 48 %. The ring at L 0.15 µm and m = 4 changed the DCO's output duty,
  and the DCC leaf was not re-centred for it.
- Not mended then: the dcc bench (duty row) is not built; signoff/pending held the row with these figures.
  Mended by the output buffer (note "Output path: the DCO's out is high for 38 % of the period"): 45.1 %
  with no runt in 983 pulses at tt (`make loop CORNER=tt`, recorded in 4473eb1, 24 Dec 2026).

## relock_time missed at N = 8 on the DCO of 47f770f
- Seen in the same CI run (model bench, five corners): relock 2.29 to 2.55 µs at N = 8 (worst tt),
  1.23 to 1.42 µs at N = 15; on the earlier DCO 1.10 to 1.29 µs.
- Cause, as far as read from the trace at tt, N = 8 (model run loop_n8_r1): after each exit the TDC
  reads 32 for 12 reads while the slew raises the code 7 LSB, the 13th read is 26 (e = +10), and with
  the allowance of 12 reads spent and |e| >= 8 the logic goes RECOUNT, RESTART, ACQUIRE and TRACK. The
  allowance was sized for a first-edge offset of at most 96 codes and a slew of 9.6 codes a read; this
  DCO's offset at band 2 was not measured. The transistor loop at tt, N = 15 takes the same RECOUNT
  path for another reason (the held code 2 LSB above its own with the integrator frozen), 2.31 µs.
- Not mended then: signoff/pending held relock_time and model_relock with these figures. Mended in the
  logic (note "relock_time at N = 8: loss of lock counted the allowance's own reads").

## Output path: the DCO's out is high for 38 % of the period
- Seen in the output-path bench at tt (`benches/duty_path.sp`, recorded in a4915a3, 23 Dec 2026: bias, DCO at
  band 7 fine 75 and band 2 fine 162, DCC, clock gate, outdrv into 1 pF, the detector and the divider's
  clock input). At DCC code y = 31 the duty is 37.7 % at dco_out, 37.6 % at dcc_out and 36.0 % at clk_out
  at 600 MHz, and 38.8, 38.5 and 37.6 % at 320 MHz. Over y = 0 to 62 clk_out spans 25.1 to 47.9 % at
  600 MHz and 30.3 to 46.2 % at 320 MHz, so no code reaches 48 %.
- Cause: the redesigned ring's out stage leaves dco_out high for 38 % of the period, a nearly fixed
  fraction at both frequencies. The DCC at mid code passes it on (-0.1 to -0.3 %), and the clock gate
  and outdrv take off another 0.9 to 1.6 %. The DCC's span at clk_out (-10.9/+11.9 % at 600 MHz, -7.3/+8.6 %
  at 320 MHz in this bench) is centred on no offset, so it cannot reach 48 %.
- Tried first in the DCC: unequal base currents give +13 % only with steps near the 0.5 % limit (the
  leaf's delay fitted as K/I), and a starved pull-up on y (24 DAC units, recorded in a4915a3, 23 Dec 2026)
  stopped dcc_out, since y never rose above 0.16 V within x's short low phase.
- Fix: in the DCO's output buffer. ob1 rises slowly through MPO1 (0.5 µm, kept so that x1's load and
  the DC rule of the stop latch stay as they were), so the second inverter's threshold sets when out
  rises. MPO2/MNO2 went from 3.5/1.5 to 0.6/4.4 µm (output-path bench runs at tt, recorded in c4e3b81, 23 Dec 2026, tried 2.5/2.5,
  1.5/3.5, 1/4 and two with a stronger MPO3). ob2 then rose so slowly that the stop latch, whose
  NMOS gates it drove, passed three edges after run's fall at tt instead of one (dco_stop,
  recorded in a902cc0, 23 Dec 2026); a copy of ob2 at the usual threshold (ob2t, 1/0.5 µm) now drives them, and
  one edge passes (`make bench BLOCK=dco_stop CORNER=tt`, recorded in a902cc0, 23 Dec 2026). At y = 31 clk_out is high for 50.2 % at 600 MHz
  and 45.7 % at 320 MHz at tt (`make bench BLOCK=duty_path CORNER=tt`, recorded in a902cc0, 23 Dec 2026), 48.4 to 53.8 % and 45.0 to 47.3 %
  over the five corners (the same bench at every corner, recorded in a902cc0, 23 Dec 2026). At every corner y = 0 gives at most 44.9 % and
  y = 62 at least 58.3 % at 600 MHz (40.2 and 53.0 % at 320 MHz), so 48 to 52 % lies inside the
  trim at both. The DCO's frequency at tt moved from 599.947 to 600.078 MHz at the held code
  (0.4 LSB).

## relock_time at N = 8: loss of lock counted the allowance's own reads
- Seen in the model runs of the note above, and reproduced in the RTL bench (case "standby N=8 long
  start": a ring start 2.4 ns late at N = 8 relocked in 2.39 µs through RECOUNT).
- Cause: the lock detector counted |e| >= 8 through the allowance, so its count stood at 7 when the
  allowance ended, and the first read after it (e = +10, still slewing in) was taken as loss of lock.
  The allowance itself was sized for first edges up to 96 codes late. At ff, N = 8 the model's first
  edge lands about 215 codes late, and the TDC stays saturated for 16 reads (model run
  `python3 scripts/model.py --corner ff --n 8`, recorded in c4e3b81, 23 Dec 2026, relock 2.60 and 3.24 µs with the first fix alone).
- Fix: the count of |e| >= 8 reads is armed when the allowance ends, and after an exit the allowance
  holds at 4 reads left while the TDC stays saturated, for at most ext(N) reads (17 at N = 8, 5 at
  N = 15; doc/logic.md section 9). RTL bench: 0 failures of 1030 checks (`make logic`, recorded in c4e3b81, 23 Dec 2026;
  a 4.0 ns start at N = 8 relocks in 1.64 µs, a 1 % stale code in 2.71 µs against 2.56 before). Model
  at N = 8 and 15 on the leaves of the CI run of ce87c2b (`python3 scripts/model.py --corner C --n 8 15 --leaves-from DIR`, recorded in c4e3b81, 23 Dec 2026): relock 1.35 to
  1.55 µs at N = 8 (worst ff) and 1.23 to 1.40 µs at N = 15, every corner.

## dco bench: a singular matrix in the DC solve at sf, 27 °C
- Seen in the clean-clone CI run at 4473eb1: the dco bench at sf, 27 °C stopped on "Warning: singular
  matrix: check nodes n.xdco.xmnr.nsg13_lv_nmos#GP and vdco#branch" during the dynamic gmin stepping
  of band 2, fine 0. The stepping completed, but the bench takes the line as an error, so range_low,
  range_high and band_overlap had no value there, and band0_weight could not be judged.
- Cause: the DC solve starts from the default guess, fails Newton and steps gmin at every code; with
  the output buffer of c4e3b81 one step at that point passed a singular matrix.
- Fix: a .nodeset of the stopped ring (run = 0 at DC) in benches/dco.sp. The five first codes at sf,
  27 °C then solve with no singular matrix and give the same latency and period to the printed digit
  (`python3 scripts/bench.py dco --corner sf --temp 27`, recorded in deacc38, 24 Dec 2026).

## Closed-loop CAL: the first step's probe saturated the TDC at ff, N = 8
- Seen in the RTL bench's new drift cases (`bash scripts/logic.sh OUT +case=38`): at ff, N = 8
  (G = 2.7) CAL's first step read |e| = 16 twice, CAL failed and TRACK ran on its fallback (CAL's G
  1.41 against the plant's 2.70). With the probe sized from the preset instead, at Kp/8, a sweep plant
  at seed 2 still swung to 13.5 codes in step 1, and step 2, sized from that noisy first reading, hit
  |e| = 15 and CAL ran twice (lock 9.29 µs).
- Cause: a fixed first probe of 2 LSB for 2 cycles swings the phase by 4G codes, 10.8 at G = 2.7,
  and with the entry's own offset and the loop's correction in the returning segments that reached the
  TDC's end. At Kp/8 the swing is 32·g_acq codes, up to 9.8 at ff.
- Fix: the first step's probe is Kp_acq/16 (a swing of at most 16·g_acq, 5.6 codes at g = 0.35) and
  one probe word with one held word a segment, and step 2 is sized for a swing of 7 codes. RTL bench
  0 failures of 1186 at the base seed (`bash scripts/logic.sh`, recorded in 3ec2f5b, 24 Dec 2026), CAL's G within -6.8..+3.7 % of
  the plant's in the drift and step cases.

## The model's held code sat 1.9 LSB above the transistors' own
- Seen in the loop bench at tt (`make loop CORNER=tt`, recorded in 4473eb1, 24 Dec 2026): the transistor loop relocked 1.664 µs after
  the exit against the twin's 1.338 µs (model_relock 24.4 %). The held code 74 lay 1.9 LSB above the
  transistors' mean locked code of 72.97, so the phase sat at e = -2 to -3 while the integrator took
  the offset in.
- Cause: the model's DCO was measured at byp = 0 and had no gate line, while a loop runs near the
  bypassed point for tens of µs after byp falls. MNF's gate leakage crosses R1 only while byp = 0, so
  the bypassed line makes the ring 0.112 % faster at tt (about 2 LSB at 600 MHz), and it returns to the
  byp = 0 point with R1·C1 (80 µs). The held table took the code at which the byp = 0 table makes
  600 MHz (74.908).
- Fix: model/dco.va carries byp and the gate line, with the offset and both time constants measured
  by the model's DCO bench at the corner, and scripts/held_table.py takes the code the model's own run
  locked at, moved to a 40 MHz reference by the model's fine step. At tt the model now makes 600 MHz at
  73.007 and holds fine 73 (`make model CORNER=tt`, recorded in fcc68fa, 24 Dec 2026).

## Model's DCO bench: the bypassed run repeated byp = 0
- Seen in the first run of the bench with the bypassed band (tt, recorded in fcc68fa, 24 Dec 2026, 7.0
  CPU-min): ngf - nb read -161.5 µV in the bypassed run as in the others, and the ac run found no
  bypassed pole.
- Cause: byp was set with `alter`, and the `reset` before each transient restores the deck's values.
- Fix: byp comes from a parameter set with `alterparam`, which `reset` applies.

## Model's DCO bench: the settling fit found no period to fit
- Seen in a first run of the bench at tt, stopped after band 10 (recorded in cd92aab, 24 Dec 2026): a log-slope
  fit over the periods lying between 3 and 70 % of the step from fine 255 to 128 held in no band.
- Cause: the leaf's frequency is within 3 % of the step after its first period. It then undershoots by
  1 to 1.6 % and is within 0.5 % after 6.6 to 18.3 ns (worst band of each corner), so no two
  periods lie on the first-order slope.
- Fix: the time constant is the phase the edges after 8 ns lag a sudden step by, over the step's size,
  which is what the TDC sees of it. The time to settle within 0.5 % is reported beside it.

## Loop bench: the twin's lock read on its own rising edge at ff
- Seen in the two-run form at ff (CI run of 8b4ddeb, build/signoff/wardco/spec/loop/ff): loop_locked 0
  with count_ok 1 and sign_ok 1, because twin_locked was 0 although the twin locked at ref cycle 94 and
  held lock to standby entry.
- Cause: the decks stop on lock above 0.6 V, and the window began at that stop. At ff (1.26 V) the
  first sample sat on lock's 20 ps edge at 0.573 V, below the vdd/2 that the window demanded.
- Fix: `lock_held` in scripts/loop_bench.py starts the test where lock has crossed vdd/2, within 1 ns of
  the stop, for the whole deck and the twin alike; known-answer cases in tests/test_known_loop.py. The
  same folders posted again give locked 1 at all five corners.

## Stop latch: the sample did not flip the latch at ss
- Seen in hand runs of the dco_stop fixture and in `python3 scripts/bench.py dco_stop --corner ss` on
  9c67768 (24 December 2026): a run fall that reached the latch well before the sample left out's next
  pulse at 24 % of the period (8 % for en). Earlier hand runs at tt had shown the same latch with a
  110-ps sample pulse and its keeper on runl never taking the stop at all.
- Cause: the sample pulse from a NAND of 0.6 µm devices into 5 µm of switch gate was too soft at ss to
  charge `gonl` past its trip point, and the keepers (0.3/1 µm, then 0.15/0.13 µm) were too weak to
  resolve it, so `gonl` sat near its trip point for about 0.5 ns and runl fell while x1 was falling.
  At ss x1 stays high only about 0.45 ns after it rises.
- Fix: three tapered stages from `gonl` to runl, keepers of 0.5/0.13 µm with the pull-down keeper off
  inside the sample (MKRS, MKES), and the NAND's NMOS at 2 µm (4354c2f). Hand sweeps across the capture
  boundary in 13-ps steps then showed no pulse under 50.3 % at tt and 53.2 % at ss.

## DCO gate line: boosters for the power-up (K15) and the smaller R1 (K16)
- Booster mirrored from `ib`: a PMOS of 3·MPM on `ib` with its own diode on the line loaded the bias
  leaf's 9 µA output with four times its capacitance, and `ib` settled at 0.47 µs in place of 0.25 µs
  (power-up bench deck by hand, ss, -40 °C). Fix: the boosters copy `nb`, which follows `ib` within a
  few ns while the bypass is open.
- Booster's offset: MNX and MPY run with their drains about 60 mV below those of MNB and MPX, so at
  8·MPX the boosted `ngf` sat 2 to 7 mV low and I_ref was 1.04 % short at the first band trial at ss,
  125 °C. Fix: MPY at 8·MPX plus 2 % (0.63 % at ss, 125 °C). A gate switch of 1 µm on the shared booster
  gate node lagged 4 pF of gate and slowed the charge. Fix: 4 µm.
- Switch leak into `ngf`: MNBB's gate switch on `ngf`, a 4/0.13 µm NMOS at zero Vgs while off, leaked
  19 nA at ff, 125 °C, and the bypassed point sat 0.40 % above the filtered one across 50 kΩ; with
  `bx` floating the series switch leaked 0.2 µA (4.3 %). Fix: the gate switch sits between `bx` and
  MNBB's gate, and `bx` is held at vdd while off, so MBXN, the only booster switch on `ngf`, is off
  with Vgs -0.43 V (0.012 % at ff, 125 °C).
- pg kicked at the end of boot: MPGB's gate pulled up through 1 µm lagged MNFB's turn-off, and `pg`
  jumped 0.2 V at en's rise. Fix: MPGU 4 µm. A booster that set its equilibrium with switches carrying
  DC current, or left nodes with only off devices on them, also failed Newton's DC point and the
  pseudo-transient fell back to the all-zero state; every booster node now has a defined off level.
- Charge at byp's fall: with MBYN at 24 µm the half-size dummy left -55 µV on `ngf` at ff, -40 °C
  (drift 0.0052 %/µs). Fix: MBYND 14 µm (within ±30 µV, drift below 0.0025 %/µs).

## The noise bench converted the starvers' current noise by a gate-voltage scale
- Seen in the review's injection transients of the bench's fixture at tt on 00415db: a current beside an
  NMOS starver moved the ring 1.20 to 1.27 times the bench's prediction, beside a PMOS starver 0.73,
  near the carrier 1.66 to 1.74; a slow sine on an inverter's gate 0.008. The bench gave 11.5 ps of
  random jitter at tt and kept the dither (5.04 ps) out of jitter_ps.
- Cause: one scale, fitted to code changes (gate voltages, so it holds the starvers' in-circuit gm loss),
  was applied squared to the starvers' drain-current noise, which counts that loss twice. The inverter
  devices were read at the DC switching point, where the starvers crowbar, and degenerated there.
- Fix: each ring device's white drain noise goes through the ISF of its own drain and source nodes at
  its bias across the running cycle, its flicker through its gate's measured sensitivity, and the ISF
  means come from DC currents (commit a269c75). The injection check now gives 0.94 to 1.13 (Noise bench,
  section 2). jitter_ps is the rss of random and dither: 13.4 ps at tt and 14.3 ps at ff,
  over the 13 ps stretch row at four corners.

## Noise bench: the PMOS starvers' gates assumed to slow the ring when raised
- Seen in `python3 scripts/noise.py --corner fs` on 6369c93: the bench stopped with kp −1.23 /V, the
  sum of the PMOS starvers' measured gate sensitivities being positive (MPS1 +0.41, MPS2 +0.004, MPS3
  +0.82 /V), against kn 10.1 /V.
- Cause: the bench required kp > 0, carried over from the ISF split it replaced. At fs, with fast PMOS
  and slow NMOS, more pull-up current slows this ring (the ISF means of sp1 and sp3 are positive too),
  so kp is negative there, and it is small beside kn at every corner.
- Fix: the probe is checked by its closure on the code change (within 5 %, kn > 0) instead of kp's sign
  (commit 201a1d0), with known-answer cases.

## DCO layout: nb shorted to ngf through R1's leads
- Seen: the first LVS of `make layout` (`signoff run signoff/dco.toml --only lvs`) found no rppd and one
  net holding nb and ngf.
- Cause: R1 was drawn in 18 segments, an even count, so both of its ends lay at the bottom, and both
  Metal4 leads to the spines ran at the same height.
- Fix: with an even count the far end drops 2.2 µm below the heads before its via stack; LVS matches.

## DCO layout: first DRC errors (MIM.g, LU.a, M2.e, M3.c1, M4.b, M4.d)
- Seen: the first `signoff run signoff/dco.toml --only drc`.
- Cause and fix: C1 as one 240 x 240 µm cap_cmim is over MIM.g's 5,625 µm², so it is 16 parallel units
  of 60 x 60 µm under one TopMetal1 plate. Runs of fine fingers up to 190 µm long stood between two ties
  (LU.a), so no unit is wider than 18 µm and ties stand at most 34 µm apart. A 0.29-µm track counts as
  wide for M2.e, so the track pitch went from 0.52 to 0.54 µm. Spine ends now pass their last via by
  0.3 µm, and the capacitors' Via4 arrays sit under one Metal4 pad. DRC has been clean since.

## DCO layout: out does not toggle at the top of the range on the extracted leaf
- Seen: `signoff sim signoff/dco.toml dco --corner tt --at temp=27` (bench dco_high, band 15, fine 255)
  failed its measure: out rose once in 30 ns while the ring's x1 toggled every 0.63 ns.
- Cause: the extracted ring runs at 1.6 GHz (1.0 GHz at out on the schematic), and the buffer's first
  stage (MPO1 0.5 µm) lifts ob1 to 0.54 V with the 39 fF of wiring of the first placement.
- Fix, partial: the buffer, its latch taps and the runl driver moved into the ring's rows, their single
  devices facing each other, and the tracks beside the ring 0.70 µm apart; ob1 carries 17 fF and
  reaches 0.66 V, still short of a full swing. The leaf's buffer is not changed; range_high_drawn is not
  met.

## R1 at 50 kΩ lets the bias noise through
- Seen in `python3 scripts/noise.py --corner ff` on the merge of the sampled stop latch and the gate
  line of 50947e4 (d84cfeb, 24 December 2026, 7.4 CPU-min): jitter_ps 18.89 (random 17.98, dither 5.81),
  with the gate line at 12.37 ps against 1.30 ps on the leaf with R1 at 0.93 MΩ (noise bench of
  201a1d0). The 15 ps row was met at every corner before.
- Cause: R1·C1 fell from about 80 µs to 4.3 µs, so the pole moved from 2 kHz to 37 kHz. Above the pole
  the noise of the bias leaf, MPM, MNB and R1 on `nb` is divided by f/f_pole, now about 18 times less
  than before, and at 1 to 20 MHz the loop no longer removes it. A small R1 alone cannot hold both the
  K16 offset (0.02 % of I_ref) and the gate line's 2 ps share with C1 at 86 pF.
- Fix: the revision was withdrawn (revert of d84cfeb) and the leaf keeps R1 at 0.93 MΩ. K15 and K16
  stay open: the offset has to be removed without moving the pole (a second filter section on a node
  without gate leakage, or the leakage supplied to `ngf`), and the boost of 50947e4 reused with it.

## Fine bench: knot frequencies scattered by the time-step control
- Seen in the first runs of benches/fine.sp at tt (24 Dec, hand runs on 00415db): left-out code 136
  of band 7 missed the interpolation by 0.155 nominal steps (limit 0.1), and leaving out one knot at a
  time moved it up to 0.2 steps in band 7 and 0.33 in band 15. Twenty adjacent codes of band 7 showed
  a frequency scatter of about 30 ppm from code to code, against a fine step of 520 ppm there.
- Cause: numerical, not the DCO. At reltol 1e-4 the trap rule's step control makes different step
  choices from one code to the next, and each run's steady frequency moves with them. A step size set
  from the previous code's frequency added up to 100 ppm, because the phase error (about 0.2 % at 50
  steps a cycle) changes with the step over the period. With the step control off (trtol 1000) band 7
  was clean, but the lowest and the top band showed a slow error pattern as the step count per period
  drifted through whole numbers.
- Fix: the step of each run is 1/50 of the period that iout predicts, a smooth function of the summing
  node, and the two upper bands run at reltol 3e-6; the lowest band, whose step is 1,800 ppm, stays at
  1e-4. At reltol 1e-5 the ss run still failed (code 8 of the top band 0.129 steps off, a scatter of
  19 ppm over twenty adjacent codes); at 3e-6 the same codes scatter by 4.7 ppm, for 1.46 times the
  time points. Measuring more periods helps less: five periods at 1e-5 gave 8 ppm.

## Fine bench: DC points at reltol 3e-6 fall to the pseudo-transient at ff and sf (open)
- Seen in the hand runs of a81e539 at ff and sf (24 Dec): each transient's own DC point in the top band
  (sf) and the 600 MHz band's first DC sweep point (ff) failed Newton, gmin and source stepping and went
  to the 1-ms pseudo-transient; neither run finished within 12 minutes, against 4 CPU-min at tt and ss.
- Cause: the tight reltol that the upper bands' transients need also applies to each transient's DC
  point and to the state the next sweep starts from.
- Fix: not made yet.

## The sampled stop latch made the band0_weight fault uncatchable
- Seen in the clean-clone run of `bash .ci/run` at 2bb8d12 (24 December 2026, 6,871 s): on the copy
  with band0_weight planted, the dco bench at ss, -40 °C stopped with "Transient op failed, timestep too
  small", so no item of band_overlap went from pass to fail and the verdict was SIGNOFF FAIL. The
  unpatched leaf with the same latch passed the dco bench at all 15 points of that run.
- Cause: not found. The latch of 4354c2f added 24 devices (sample pulse, tapered stages, idle
  detector); which of them stalls the time step at that code and corner was not examined.
- Fix: the leaf is back at the DCO of 00415db (schematic and netlist), keeping the phase-sweep
  dco_stop bench, which shows K18 on it. The latch returns once the patched copy runs at ss, -40 °C.

## A warm start without a Kp recounted a right code and never calibrated
- Seen in the RTL bench's warm-start case (case 39 of 9935e7c, 25 Dec 2026) on the ss plant: started
  warm at the code of its own lock with register 9 at 0, the loop entered RECOUNT and locked 3.4 to
  4.7 µs after reset, and the standby exit that followed did not relock within 4 µs at N = 15 (L 1270
  and 1845 ps). The transistor loop warm started the same way at tt, ss and ff had entered RECOUNT and
  had not locked 2.1 to 2.5 µs after rst_n.
- Cause: without a Kp the warm start set Kp to 15/32 of register 1's preset and marked CAL done, so TRACK
  ran at g = 0.034 (0.07 in the ×2 gear) at ss, N = 15. The restart's late first edge then slewed in at
  about 3 codes a read, the 12-read allowance (sized for g = 0.24) ended with the TDC saturated, and
  case 1 recounted a right code. CAL never ran, so every later exit repeated the slow slew.
- Fix (341d999): a warm start without a Kp goes through ACQUIRE on register 1's preset and CAL before
  its first lock, and a restart before any search holds its allowance while the TDC stays saturated, for
  up to 79 (N = 8) and 36 (N = 15) reads, sized at g = 0.07. A warm start with a Kp holds it as an
  exit does. The case now locks warm in 3.24 to 4.66 µs with CAL's g 0.150 to 0.169 and relocks after
  its exit in 1.24 to 1.61 µs over the base seed and seeds 1..20. A stale warm code is not mended
  (pending warm_stale).

## A warm start without a Kp from a code a few LSB off failed CAL and relock
- Seen in the RTL bench's case 39 with the warm code k LSB off the lock's (ac0c303, 25 Dec 2026, base
  seed, 67 failed checks of 1440): CAL failed at every plant; after it, the exits at ss, N = 15
  relocked in 3.81 to 3.99 µs (from k = +3 and ±10); at N = 8 lock came 8.01 to 12.06 µs after rst_n
  or not within 12 µs (from k = ±10 and ±20 at tt, ss and ff). The logic before 341d999 had locked the
  N = 8 starts at ±10 and ±20 through a recount, without CAL.
- Cause: the start entered ACQUIRE on register 1's fixed N-scaled preset (g 0.074 at ss, N = 15, 0.10
  at ss, N = 8) with its code uncorrected. From a code a few LSB off, ACQUIRE at that g ran out of its
  64 reads or CAL failed, TRACK ran on the preset without a ×2 gear, and the exit allowance, sized for
  g = 0.24, ended with the TDC saturated, so case 1 recounted a right code. Two recount rules in
  ACQUIRE (when the hold ran out; on 7 reads of |e| >= 8) had made k = ±3 worse and were withdrawn.
- Fix (08235d9): the start runs the search's fine trials alone at the warm band, the first at the warm
  code, which measure the slope (so ACQUIRE runs on the search's preset, g 0.14 to 0.28) and the code
  to about ±5 LSB; RESTART, ACQUIRE, CAL and TRACK follow as after a whole search. Register 1 and the
  warm allowance extension are gone. Case 39 (80 starts, k up to ±20) passes at the base seed; lock
  5.09 to 5.89 µs after rst_n, relock 1.26 to 1.54 µs. At other seeds its exits at ff, N = 8 share the
  reset case's 2 µs misses (pending logic_seeds).

## Documents narrowed the extracted DCO's failure to the top code
- Seen in README, doc/datasheet.md, doc/layout.md section 5 and signoff/pending: they said the
  extraction did not yet run at the top code and that no block was drawn, and named a stronger buffer
  as the remedy, while out does not toggle on the extraction at band 0, fine 0 and band 8, fine 128
  either.
- Cause: the only extracted bench, benches/dco_high.sp, runs band 15, fine 255 alone, and the
  documents generalised from it.
- Fix: the documents say that out does not toggle on the extraction at any code run, the datasheet
  names the drawn DCO and its area, and the buffer is no longer named as the remedy; the cause stays
  not found.

## CI ran past its 120 minutes
- Seen in the clean-clone `bash .ci/run` at aec861d (25 Dec 2026): 7,140 s, and CI's own run of that
  commit stopped at 7,200 s. CI's own run at 1bc8863, with the same benches, had taken 5,681 s.
- Cause: two long single-thread stages in series. The rows end with the loop's whole deck at tt (80.2
  minutes), and the faults then end with band0_weight, whose copy of the project runs the dco bench at
  15 points with two cores (37.6 minutes), while six cores stay idle.
- Fix (579b16b): the dco bench runs the 34 transients of its first section as four ngspice runs side
  by side, at a lower priority so that they take only the cores other runs leave idle, and then its
  600-MHz runs and ac once. At tt, 27 °C it took 1.37 minutes against 4.38, with equal figures. The
  clean-clone run at bccdcc8 took 5,563 s, its faults 888 s. The loop's whole deck at tt still sets
  the rows' time.
