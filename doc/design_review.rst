=====================================
Wardco design review: findings table
=====================================

1. Scope
========

The plan was reviewed five times before and during design: the first plan (findings F1 to F11), four
cases of a second reading (R1 to R4), the first transistor loop with its amended plan (G1 to G17), the
loop at every corner with its amended plan (K1 to K14), and the redesigned DCO with the closed-loop CAL
(K15 to K22). Faults found later in testing are in section 7 (T1 onwards).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it now. Severity is *high* where the case stops lock or misses a binding row, *medium* where it
costs margin on a row, and *low* where it costs simulation time or documentation only. "Logic bench" is
``make logic`` (tb/tb_wardco.sv, Verilator, plants at tt, ss and ff), "model" is ``make model
CORNER=<c>``, "reset bench" is ``make reset`` (the whole transistor loop from power-up) and a leaf bench
is ``make bench BLOCK=<leaf> CORNER=<c>``. Figures are in the datasheet with the run that made them.
Where the test named is not built yet, the row says so and ``signoff/pending`` lists it.

2. First plan (F1 to F11)
=========================

The table below covers the first plan's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Latency of three reference cycles at ff, N = 8 puts the ACQUIRE gain near instability.
     - high
     - d = 2 by construction (TDC on ref's fall, fine and dith on the next rise); no gear above g = 0.35.
     - Logic bench (latency monitor, highest gear g = 0.337); rows lock_time, bandwidth, peaking (model).
   * - F2
     - No stated target gain, so bandwidth and peaking were unbounded over corners.
     - high
     - CAL sets g = 0.16 +-25 %; bandwidth and peaking are computed for each N from measured gains.
     - Rows bandwidth and peaking (model, every corner).
   * - F3
     - A search by div rises resolves only 1/W, and the TDC carries no frequency sign outside its range.
     - high
     - Count DCO cycles (N x div rises + divider state read while stopped); aligned restart after SEARCH.
     - Logic bench (count against the plant); reset bench (search to lock in transistors).
   * - F4
     - A standby exit with div_rst released asynchronously lands the first edge anywhere in a DCO period.
     - high
     - en first, then run and div_rst on one ref edge from a stopped ring; acc frozen while abs(e) >= 8.
     - Row relock_time (model: 1.28..1.52 us at N = 8 and 1.23..1.39 us at N = 15, every corner,
       ``make model CORNER=<c>`` on the DCO of c4e3b81, recorded in a902cc0, 23 Dec 2026, after the exit allowance was held while the
       TDC stays saturated); logic bench standby cases, with first edges 2.4 and 4.0 ns late at N = 8;
       loop bench (row model_relock at tt; two-run form at ss, ff, sf, fs).
   * - F5
     - Held codes go stale when the die warms or cools in standby.
     - medium
     - Recount after a saturated or badly missed exit; datasheet states the drift within 2 us.
     - Logic bench stale-code cases; ``make sweep-long`` drift table (not built).
   * - F6
     - Band steps and loss of lock keyed on fine follow the proportional kick.
     - high
     - abs(Kp e) <= 32 LSB; band steps and loss of lock on acc at a limit; an N write re-enters SEARCH.
     - Logic bench (rails, band steps, N write); dco bench prints f(15, 207) and f(0, 48).
   * - F7
     - Nothing gates clk_out, so runts reach the fabric at standby and trim steps.
     - high
     - Glitch-free clkgate leaf closed in a low phase before the ring stops; opened at lock.
     - clkgate bench; row clean_clock (loop bench at tt, ``make loop CORNER=tt`` on the DCO of c4e3b81, recorded in 4473eb1, 24 Dec 2026:
       no runt in 983 pulses, narrowest 45.1 %; not measured in the two-run form, listed); N-write deck.
   * - F8
     - A DCC range fixed in picoseconds fails at 320 MHz, and one trim does not follow N.
     - high
     - DCC DACs fed from iout, so range and step scale with the period; re-trim at each new N.
     - dcc_leaf bench; output-path bench duty_path (bias, DCO, DCC, gate, driver into 1 pF: untrimmed
       duty 48.4..53.8 % at 600 MHz and 45.0..47.3 % at 320 MHz, 48..52 % inside the trim's ends at
       five corners, ``make bench BLOCK=duty_path CORNER=<c>``, recorded in a902cc0, 23 Dec 2026); the RTL bench's
       duty plant with the leaf's sense; row duty (dcc bench with the search in the deck, not built).
   * - F9
     - Bias noise reaches all six starvers at once (about 14 ps).
     - high
     - RC filter (pole <= 50 kHz) on the DAC's unit-source gate line, bypassed at start-up.
     - dco bench (filter pole); row jitter (noise bench, not built). The filter's leakage drop (218 uV at tt) and its
       drift after byp's fall are found by the loop bench and listed (gate_line_drift).
   * - F10
     - The fine step window contradicted the range rows.
     - medium
     - K_fine 210 to 300 kHz at 600 MHz.
     - dco bench (K_fine at 600 MHz); row jitter (not built).
   * - F11
     - The simulation budget was several times too small.
     - low
     - Budget by devices x time points; longest run first; spur window only at 200 steps a cycle.
     - CPU-minutes of every bench in the datasheet.

3. Second reading (R1 to R4)
============================

The four cases of the second reading are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - 2 K of cooling in standby leaves the held code about 1 % off.
     - medium
     - Recount window after an exit that stays saturated, then an aligned restart.
     - Logic bench (1 % stale code relocks in 2.46 us, over the 2 us row); ``scripts/standby_step.py`` at 5 corners, +-2 K, on the
       behavioural loop: 5 of 10 points relock in 2.06..2.51 us, over the row; on the model with the gate
       line at tt and ss (recorded in 8c24bbd, 24 Dec 2026) every point misses, through RECOUNT
       (listed, review_R1_R2).
   * - R2
     - A band step while tracking moves the frequency by the band spacing's error.
     - medium
     - acc moved by the spacing measured at the step; SEARCH if lock is lost before it is confirmed.
     - Logic bench (band gaps both ways, a 60-LSB spacing error); temperature ramp in the model not built.
   * - R3
     - Frequency gaps between bands strand the loop at a rail.
     - medium
     - acc held in 8 to 247, fine saturates, band chosen with the count error.
     - Logic bench (56 band boundaries); row band_overlap (dco bench).
   * - R4
     - An N change while running passes runts.
     - medium
     - The gate closes and its synchroniser is waited for before N, band or run change.
     - Logic bench (N write); N-write deck ``benches/loop_nwrite.sp`` (gate closed with no runt at 5 corners,
       doc/loop_bench.md).

4. First transistor loop (G1 to G17)
====================================

The findings of the first transistor loop and the amended plan are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - An integer fine word makes the loop a relay that limit-cycles at +-2.5 codes at N = 8.
     - high
     - fine = floor(x) and a first-order sigma-delta on the fraction drives a unit dith source.
     - Reset bench (lock in 6.45 us at tt); logic bench (locked abs(e) <= 2); dith bench (kick -0.38 at ff,
       band 0, listed as dith_kick).
   * - G2
     - The NMOS filter bypass sits in subthreshold at pg = 0.8 V (0.35 to 1.3 Mohm).
     - high
     - Transmission-gate bypass of <= 10 kohm at ff, -40 C.
     - dco_powerup bench (I_ref error <= 0.0005 % 3 us after power-up, tt, ss, ff); reset bench (0.086 %
       estimated at byp's fall, listed as byp_error).
   * - G3
     - The TDC's q pins are floating storage nodes and lose the code under a flop's load.
     - high
     - Every q a static, regenerated level from div's rise to ref's fall.
     - tdc bench with a kit flop and 15 fF on each q (tt, ss, ff); reset bench loads q the same way.
   * - G4
     - The first div edge after a restart lands a DCO period early.
     - high
     - rst retimed on one clk flop, so the first out rise is the (N+1)-th clk rise; the restart kick goes.
     - divider bench (first_rise_count); row relock_time (model); logic bench standby cases.
   * - G5
     - CAL waits for a still phase that a quantised loop never has.
     - high
     - Entry on a settled frequency (two 8-cycle sums within 1 LSB, abs(mean e) <= 2); 64-cycle fallback
       to TRACK on the preset gain with cal_fail.
     - Logic bench (entry with dither, two cal-fail cases); reset bench (CAL fails in transistors and the
       loop locks on the preset gain in 6.45 us; listed as cal_transistor).
   * - G6
     - The bias sinks more current into the DCO's diode than into its bench load (+8.7 % at tt).
     - high
     - Cascoded sinks; the dco, model and dutydet benches fed from the bias leaf.
     - bias bench (load_shift_pct <= 0.63 %); dco bench and model on the bias leaf.
   * - G7
     - The RTL does not elaborate outside Verilator, and is about 11.5k generic cells.
     - medium
     - Declaration order fixed: the RTL elaborates in Verilator, Icarus and yosys read_slang.
       A shared serial multiply and divide serves the search's slope and the ACQUIRE preset (10,337
       generic cells with the closed-loop CAL, K8).
     - Logic bench; the Icarus reset test (tb/tb_reset_icarus.sv, no unknown output after reset, in
       ``make logic`` and pytest); rows pnr_* (not built).
   * - G8
     - The model computed bandwidth from a replica of an older CAL and had no divider delay or code kick.
     - high
     - Bandwidth and peaking from the Kp that CAL set in the model's own run; the leaf's divider delay.
     - Rows bandwidth and peaking (model); rows model_relock (missed at tt, listed) and model_code (met, 3.37
       LSB worst) in the loop bench, CI run of 60cddd0.
   * - G9
     - The fine DAC's MSB step has sigma 0.35 LSB at ff (worst 1.75).
     - medium
     - Fine units of 0.3/14 um at m = 4, four times the first sizing's area against mismatch.
     - benches/dco_msb.sp over 40 seeds at ff (``python3 scripts/msb_sigma.py --corner ff``, 47f770f, recorded in 714c604, 23 Dec 2026):
       mean 0.975 LSB, sigma 0.072 LSB; rows fine_monotonic and fine_step (fine bench, not built).
   * - G10
     - No planted fault exists, so a pass could stand with none.
     - medium
     - Four faults, each with the part it tests.
     - ``[[fault]]`` integrator_sign in signoff/wardco.toml (the logic bench reports 217 failed checks on
       it); ``[[fault]]`` band0_weight (band0's source at band1's size: band_overlap -34.5 % at tt 27 C on
       the patched copy of the DCO of 47f770f, ``make bench BLOCK=dco CORNER=tt`` on the copy, recorded in 60cddd0, 23 Dec 2026; -35.7 % on the first DCO; its
       model run at tt, N = 8 is in K9); the fault
       caught by the fine or dcc bench and the layout fault are not built (listed).
   * - G11
     - The reset run stood near the end of CI and would end past 120 minutes.
     - medium
     - Locked rows longest run first.
     - Whole run's wall time in the datasheet.
   * - G12
     - Measurement code has no known-answer tests.
     - medium
     - pytest cases with known answers, both orders of a worst, garbled input failing.
     - tests/test_known_answers.py, tests/test_known_posts.py (71 pass; 5 xfail on bugs found, listed).
   * - G13
     - A fraction taken by a DCO-derived clock reaches the DCO a cycle after the integer.
     - high
     - Sigma-delta at the reference rate; fine and dith registered together on ref's rise.
     - Logic bench (fine and dith change only on ref's rise); reset bench.
   * - G14
     - The exit slew cannot finish in 4 reads, so loss of lock fires on every standby exit.
     - high
     - Loss of lock and the saturated-start rule armed after a 12-read allowance; residue held in standby.
     - Logic bench standby exits at the leaves' latencies; row relock_time (model).
   * - G15
     - One loop deck of exit, lock, N write and standby costs 130 CPU-min a corner.
     - medium
     - The N write in a short deck of its own; the loop deck <= 55 CPU-min.
     - Loop bench: 57..68 CPU-min a corner at a 20 ps step (over the 55 planned); N-write deck 28..39.
   * - G16
     - A toggle of the binary DAC's bit 0 kicks 0.61 LSB above its static mean.
     - high
     - Every DAC source dumps into a node held at the sum's voltage; a separate unit dith source.
     - dith bench (kick of a toggle pair, patterns 1/2 and 1/64, tt, ss, ff).
   * - G17
     - Through the bypass I_ref cannot settle to 0.05 % in 0.3 us.
     - high
     - byp stays 1 until the aligned restart after SEARCH, and through STANDBY and EXIT, falling with run.
     - Logic bench (byp monitor); reset bench (I_ref error at byp's fall); dco_powerup bench; loop bench (standby exit).

5. Loop at every corner (K1 to K14)
===================================

The findings of the review of the loop at every corner are covered as follows. Rows whose fix is not
built name the pending key that carries them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The DCO's reference branch alone gives about 40 ps through the loop at tt, 600 MHz.
     - high
     - Branch current raised towards 200 to 250 uA with path devices near gm/Id 8, fewer mirror stages.
     - Noise bench, five corners (``make noise CORNER=<c>``, commit 47f770f, recorded in 714c604, 23 Dec 2026): jitter 9.9 to 12.3 ps,
       branch 4.4 to 5.9 ps at g = 0.12; rows jitter and jitter_stretch (doc/noise.md section 2).
   * - K2
     - Gate leakage through R1 offsets the filtered gate line by 136 to 361 uV, settling over about 20 us.
     - high
     - Filter capacitance on cap_cmim and the leakage kept out of R (gate-line redesign).
     - dco_powerup bench at tt, ss and ff x -40/125 C (``python3 scripts/bench.py dco_powerup --corner <c> --temp <t>``, 47f770f, recorded in 714c604, 23 Dec 2026): drift 1 to 5 us
       after byp's fall at most 0.0046 %/us (ff, 125 C); the bypassed point +0.08..+0.32 % off the byp = 0
       point stays open (pending key byp_error); the reset bench reads ngf - nb 20 to 45 ns after byp's fall (K22).
   * - K3
     - CAL measures in open loop and fails on the gate line's drift; its fallback gain misses bandwidth.
     - high
     - CAL with the loop closed, correlated with a known probe.
     - Built (be5eb60, doc/logic.md section 8). RTL bench case 38 (gate-line drift of 0.25 %, τ 5.7 µs,
       and a 0.3 % step during CAL, tt/ss/ff, N = 8 and 15): cal_ok in every case, G within -6.8..+6.5 %
       of the plant's over seeds 0..20 (recorded in 3ec2f5b, 24 Dec 2026). Reset bench at tt: cal_ok 1,
       g 0.155, lock 6.80 µs (``make reset CORNER=tt``, recorded in 3ec2f5b). Other corners in transistors
       pending (cal_transistor).
   * - K4
     - The model lacks the gate line, the code step's settling and the TDC's INL.
     - high
     - Gate line (byp, bypassed offset, both time constants), the code step's settling, the kick and
       the per-flop INL in the Verilog-A blocks, measured by scripts/model.py at the corner; held
       tables from the code the model's run locked at.
     - Model at five corners (``make model CORNER=<c>`` by hand, recorded in 2bc7e3b, 24 Dec 2026): offset -0.003..+0.225 %, t_f 65..99 us,
       t_s 0.38..1.73 ns, INL up to 0.42 LSB (sf); every model row met. The model's 600 MHz code lies
       within 0.35 LSB of the transistors' at every corner (2.5..3.4 LSB at ff and fs before). Loop bench
       at tt (``make loop CORNER=tt`` by hand, recorded in 7bbf4e4, 24 Dec 2026): model_relock 3.8 %
       (24.4 % before), model_code 0.07 LSB; CI run 8 of 00415db on a clean clone (24 Dec 2026):
       model_relock 1.96 %;
       ss, ff, sf, fs not rerun (pending model_relock); kick at tt only (pending model_kick).
   * - K5
     - A reset while locked passes two pulses of the search clock to clk_out.
     - high
     - The clock gate's flops cleared by rst_n; the ring stops low through the DCO's stop latch.
     - Reset-while-locked deck (``make loop-reset``) at tt, ss and ff (recorded in 8b0e546, 24 Dec 2026):
       no clk_out edge from rst_n's fall to the next lock past the pulse in progress, no runt, none
       from the DC point to the first lock; the restart after the reset is warm, and the cold restart
       through SEARCH was not run to lock (pending key loop_reset). clkgate bench at five corners
       (recorded in 8b0e546): power-up and seven resets, no edge and no runt.
   * - K6
     - A run folder with a capital letter builds the logic with the installed shim.
     - medium
     - ``setcs`` for the shim's path; the build fails unless the fixed shim is in the library.
     - pytest case test_logic_builds_from_the_fixed_shim_in_a_folder_with_capitals (tests/test_commands.py):
       the build in a folder with capitals compiles the copy; with ``set`` in place of ``setcs`` the build stops.
   * - K7
     - Supply noise moves the reference edge and the ring; no row covers it.
     - medium
     - A supply step in standby among sweep-long's relock cases; no limit is added.
     - ``make sweep-long`` (not built; pending key sweep_long).
   * - K8
     - The logic is 12.5k generic cells, 60 % arithmetic run once an event.
     - medium
     - A serial multiply and divide (wardco_arith) forms the search's slope and the ACQUIRE preset;
       the band step and the recount share one multiplier; the integrator takes the proportional
       product or a shift of Kp. The closed-loop CAL divides and multiplies serially in its own module.
     - yosys read_slang per module (doc/logic.md section 11): 12,518 to 11,194 cells with the shared
       arithmetic (recorded in 6bb4bdc, 24 Dec 2026; logic bench unchanged line for line at the base seed
       and seeds 1..20), 10,337 with the closed-loop CAL as well (recorded in 53c25d6, 24 Dec 2026); about 5k not reached (pending key logic_size).
   * - K9
     - The model-row effect of band0_weight was claimed but not run.
     - low
     - One recorded model run of the patched copy at tt, N = 8.
     - Model at tt, N = 8 on the band0_weight copy (``python3 scripts/model.py --corner tt --n 8`` on the
       copy, recorded in 7bbf4e4, 24 Dec 2026, named in the fault's comment): it locks, since 320 MHz lies in band 2, which the patch leaves alone; the gaps lie at
       226..258, 355..389 and 484..515 MHz, and at N = 9 (``--n 9``, the same commit) it does not lock.
   * - K10
     - The DCO's noise share counted the branch and not its mirrors (at least 53 ps for the path).
     - high
     - The DCO's share (11 ps) set on the whole path: branch, mirrors, starvers and ring.
     - Noise bench by source (``make noise CORNER=<c>``, recorded in 714c604): DCO path without the gate line 9.6 to 12.1 ps
       against its 11 ps share (pending key dco_noise_share); row power (loop bench).
   * - K11
     - At gm/Id 8 the sources leak about five times more, and capacitance alone cannot outweigh it.
     - high
     - Leakage kept out of the filter resistor; capacitance sized for the path's noise alone.
     - dco_powerup bench at tt, ss and ff x -40/125 C (recorded in 714c604, 23 Dec 2026); noise bench gate-line
       path 0.53 to 1.29 ps (recorded in 714c604); C1 86 pF on cap_cmim.
   * - K12
     - At ss, -40 C the lower gate line opens the PMOS bypass again (4.3 Mohm).
     - high
     - A transmission-gate bypass of <= 10 kohm at ff and ss, -40 C; the dump amplifier re-biased.
     - dco_powerup bench: bypass 0.15 kohm at ff -40 C and 0.96 kohm at ss -40 C 1.14 V (``python3
       scripts/bench.py dco_powerup --corner <c> --temp -40``, recorded in 714c604, 23 Dec 2026); dith bench
       kick 0.09 to 0.14 at tt, ss and ff (``make bench BLOCK=dith CORNER=<c>``, recorded in 714c604); not rerun at the crossings (pending key crossings).
   * - K13
     - A gate that holds the pulse in progress still passes the ring's cut pulse.
     - high
     - en and run reach the ring through a latch transparent while out is low.
     - dco_stop bench at tt, ss and ff on the DCO of c4e3b81 (``make bench BLOCK=dco_stop
       CORNER=<c>``, recorded in a902cc0, 23 Dec 2026): out ends low with no runt, one edge after run's fall at tt and ff,
       three at ss (pending key dco_stop_ss). Reset-while-locked deck at tt, ss and ff (recorded
       in 8b0e546), rst_n 0.13 ns after a clk_out rise: the pulse in progress reaches
       clk_out whole (44.0 to 54.0 % of the period), and the ring's one extra pulse after run's fall at
       tt (34 % high) and ss is held back by the cleared gate; the fall 0.1 ns after a rise of the
       DCO's out was not run in the loop (pending key loop_reset).
   * - K14
     - Standby power cannot stay at 0.1 mW with the DAC on.
     - low
     - The standby budget stated at the chosen I_ref (about 0.7 mW); no limit bears on it.
     - Loop bench figure standby_power_mw at tt, the corner that runs the whole deck (signoff run; no
       limit); the two-run form at ss, ff, sf and fs has no standby and reports track_power_mw.

6. Redesigned DCO and closed-loop CAL (K15 to K22)
==================================================

The findings of the review held on 00415db are covered as follows. K20, K21 and K22 are built and
run. K15 and K16 were built and withdrawn for the gate line's noise, K18 for a fault copy that no
longer simulates. K17 and K19 are not built (pending
key review_K15_K21).

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K15
     - At ss, N = 15 the search starts on a bias that has not settled: BIAS_WAIT ends about 0.5 us after
       the ramp while the 86 pF gate line still charges (I_ref 3.7 to 4.6 % off 1 us after the ramp),
       the first band trial counts 77 against a settled 122 and keeps band 8, and lock comes 8.40 us
       after the release, over the 8 us row.
     - high
     - Tried in 50947e4: boosters charge C1 and pg while RESET holds en low (I_ref within 0.63 % at the
       first band trial and 0.012 % at the first fine trial at nine power-up points). Withdrawn with K16's
       R1, on which the boosters' balance depends (doc/failures.md, "R1 at 50 kOhm lets the bias noise
       through"). Open.
     - Power-up bench of ae57b0f at tt, ss, ff x -40/27/125 C on 50947e4; the reset bench at ss, N = 15
       by hand on 50947e4 (lock 6.65 us, band 7, cal_ok 1, 50.7 CPU-min). Pending on the present leaf.
   * - K16
     - A long standby soon after lock returns with a stale code: the bypassed gate line sits 0.11 to
       0.32 % above the filtered one and relaxes with R1 C1 of 65 to 99 us; relock 2.89 us at ff on the
       model.
     - high
     - Tried in 50947e4: R1 at 50 kOhm (R1 C1 4.3 us); bypassed against filtered +0.0003 to +0.012 % at
       nine points. Withdrawn: the noise bench then gave 18.9 ps at ff, the gate line 12.4 ps against
       1.3 ps, because the pole moved from 2 to 37 kHz. The offset must go without moving the pole. The
       dead-beat exit (logic) is not built.
     - ``python3 scripts/noise.py --corner ff`` on d84cfeb (24 Dec 2026); power-up bench on 50947e4.
       Pending: the model's long-standby case and a held-code offset sweep at five corners.
   * - K17
     - Lock is detected on a noiseless model: at ff, N = 8 the DCO's jitter is about 0.8 TDC code rms
       beside the sigma-delta's wander of about 1.1 to 1.35 codes, so relock would take about 2.5 to 3 us
       and lock from reset near 8 us (estimated).
     - high
     - Planned: the model's DCO carries the noise bench's phase noise at the corner as a seeded input,
       and the lock and relock rows run with it; K_fine into its window where ff misses.
     - pending: the model rows with noise at five corners (not built).
   * - K18
     - The stop latch still captures a fall of en or run in the last ~0.4 ns before out rises, and the
       ring then cuts a pulse of about 12 to 24 % of the period (estimated from the netlist).
     - high
     - Falls of en and run are taken only in a sample pulse just after x1 rises (at ss x1 starts its
       next fall about when out falls, so a sample after out's fall would cut the next pulse); rises pass
       at once; keepers off during the sample; an idle detector keeps the stopped ring the only DC
       solution (4354c2f). Withdrawn: on its band0_weight copy the dco bench stopped at ss, -40 C
       (clean-clone .ci/run at 2bb8d12), so the fault went uncaught. Open.
     - ``python3 scripts/bench.py dco_stop --corner tt|ss`` on 4354c2f, run and en swept over a whole
       period in steps of at most 50 ps: narrowest pulse 50.2 % (tt) and 53.3 % (ss), out low in every
       case, at most 3 edges after the fall.
   * - K19
     - An exit with a pending N write goes straight to SEARCH and skips the bias wait; the status keeps
       the old N's cal_ok and Kp through the new search.
     - medium
     - Planned: every entry into SEARCH after the branch was off passes BIAS_WAIT; the status follows the
       N write.
     - pending: an RTL bench case and the model's N-write-in-standby case (not built).
   * - K20
     - The sigma-delta's in-band jitter (3.71 to 6.26 ps) is reported apart from the row's figure; in
       rss it gives 13.8 ps at ff and 13.2 ps at fs, over the 13 ps stretch.
     - medium
     - jitter_ps is the rss of random and dither at each gain, the worst gain taken; random_ps,
       dither_ps and every source printed apart (a269c75). The half-step dither is not built.
     - Noise bench at five corners (``python3 scripts/noise.py --corner C``, a269c75 and 201a1d0,
       24 Dec 2026): 11.63 to 14.33 ps; known-answer cases in tests/test_known_noise.py.
   * - K21
     - The noise bench weights the starvers' current noise by a gate-voltage scale squared (1.2 to 1.7
       times low in amplitude); about 13.4 ps at tt against the bench's 11.5, and 15.1 to 15.6 ps at ff
       and fs with the dither in rss.
     - high
     - Drain noise through each device's own drain and source ISFs at its bias across the running
       cycle; flicker through each gate's measured sensitivity; ISF means from DC currents; the probe
       checked against the code change (a269c75, 201a1d0). The path current is not raised.
     - Injection check at tt (``python3 scripts/noise_inject.py``, benches/noise/inject.sp, a269c75,
       re-read at 201a1d0): 0.943 to 1.050 of the prediction at 1 MHz, 1.026 to 1.130 near the carrier,
       vs 1.004 (doc/noise.md section 2); noise bench at five corners.
   * - K22
     - Pending rows and decks that the files did not bear out: byp_error's 9.68 mV (I_ref 7.07 %) was
       read at byp's 0.6 V crossing, mid-edge; warm_start_powerup quoted the earlier gate line's 1.4 %;
       the faults row omitted cal_probe_sign; the DCO document counts 148 MOS against 150 in
       spice/dco.spice; the loop decks stopped on lock at 0.6 V while the scripts judge at vdd/2; runs
       were named by a folder of the machine.
     - low
     - The reset deck averages ngf - nb over 20 to 45 ns after byp's vdd/2 crossing, and the 9.68 mV is
       withdrawn; every loop deck (loop, loop_model, loop_nwrite, loop_reset, model_loop, reset) stops on
       lock at the corner's vdd/2 (``.csparam vhalf={vdd/2}`` from the header) and lock_held judges from
       that stop; the pending rows corrected (model_relock from CI run 8 of 00415db, 1.96 %); runs named
       by command, commit and date. The DCO document's count is corrected; the leaf holds 174 MOS with the sampled stop latch.
     - tests/test_known_posts.py runs the reset deck's read on known waves (an offset of either sign,
       the switch's charge alone, no fall); tests/test_known_loop.py holds lock_held at 1.14, 1.2 and
       1.26 V and refuses a lock between 0.6 V and vdd/2. On the DCO leaf (a copy of
       benches/dco_powerup.sp started bypassed, byp falling in 30 ps, tt, ss, ff x -40/27/125 C, by hand
       on 00415db, 24 Dec 2026) ngf - nb is 7.0 to 9.3 mV at the crossing and under 3 uV 10 ns later.
       The twin at ff (``python3 scripts/loop_bench.py --corner ff --model-only``, decks of d07b975,
       24 Dec 2026, 0.2 CPU-min) stopped at 0.63 V. The reset bench was not rerun (pending byp_error).

7. Found in testing (T1 onwards)
================================

The faults found in testing after the reviews are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Warm start without a Kp: g = 0.034 at ss outlasts the allowance, a right code recounts, no CAL,
       exit relock over 4 us.
     - high
     - CAL before the first lock, after the fine trials of T3.
     - Logic bench, warm-start case.
   * - T2
     - Documents said the extracted DCO failed only at its top code, and that no block was drawn.
     - low
     - Words corrected: out toggles at no code run on the extraction; remedy withdrawn.
     - signoff/pending dco_extracted, dco_range_high_drawn.
   * - T3
     - Warm start without a Kp, code 3 to 20 LSB off: CAL fails; relock 3.8 us (ss); lock after 8 us
       (N = 8).
     - high
     - Fine trials at the warm band before ACQUIRE.
     - Logic bench, case 39.
