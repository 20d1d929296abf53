# Design review: the test or run for each finding

Findings F1..F11 are those of `design-review.md` (first review of the plan); R1..R4 are the four cases
of the second review (issue 4). Each row names what covers it in the project now, and what is still
missing and which row or part it waits for. "Logic bench" is `bash scripts/logic.sh` (tb/tb_wardco.sv
with a behavioural plant, Verilator); "model" is `python3 scripts/model.py --corner tt` (behavioural loop
with the logic through d_cosim); "reset bench" is `python3 scripts/bench.py reset` (the whole
transistor loop). A figure names the run that made it (doc/datasheet.md lists the runs).

| Finding | Covered now by | Still missing (waits for) |
|---|---|---|
| F1 latency d = 2, no gear above g = 0.35 | Logic bench: a single forced e changes fine on the next rise only; ACQUIRE Kp scaled by N; x2 gear shifted code-continuously; g after CAL 0.142..0.171, x2 gear <= 0.342. Model at tt: lock 6.42 us (N = 8), 5.57 us (N = 15). The saturation slew (e = +-40 on the proportional term at a saturated code) moves the phase at most 0.35 x 40 = 14 codes a cycle, so with d = 2 it cannot cross the +-16-code window. Note: the written L(z) with d = 2 is stable to g = 0.937 (model/loop.py); the review's 0.56 is the limit of z^-3. The limit g <= 0.35 is kept anyway. | model lock at every corner (model bench in signoff) |
| F2 target g = 0.16, bw and peaking per N | model/loop.py: g = 0.12, 0.16, 0.21 give 1.40, 1.90, 2.69 MHz, 2.60, 2.20, 1.89 dB; model at tt: bw 1.66..1.76 MHz, peaking 2.29..2.36 dB over N = 8..15 | rows bandwidth and peaking at every corner (model bench in signoff) |
| F3 search by DCO cycles, aligned restart | Logic bench: count = N x div rises + divider state read while stopped, against the plant's count; search 118 ref cycles. Divider leaf: state static while en = 0 (divider bench). Reset bench (transistors, tt, N = 8): the search settled on band 0, fine 145 in 118 ref cycles and the aligned restart left the loop 18 cycles from the TDC's range. | reset_lock (no lock yet: CAL never starts) |
| F4 standby exit phase, acc frozen | en first, then run and div_rst on one ref edge (RTL); logic bench: relock with the ring start latency at 0.33/0.39/0.45 ns, 1.31..1.39 us. The first edge lands 0.8-0.9 of a DCO period early with these leaves (not within +-8 codes of 16); the logic slews it in (saturation slew). Model at tt: relock 1.63..1.65 us (N = 8), 1.37..1.39 us (N = 15), four exit phases | the placement itself (own key first_edge); relock_time at every corner (model bench in signoff); model_relock (loop bench) |
| F5 held codes stale with temperature | Logic bench case R1: 1 % stale code relocks in 1.89 us, 10 % through SEARCH in 4.69 us | `make sweep-long` relock table; datasheet drift figure |
| F6 Kp clamp, acc limits, band steps on acc, N write | Logic bench: rails, band steps on acc at a limit, N write -> SEARCH, a refused N flagged; DCO bench prints f(15, 207) and f(0, 48) (968 and 259 MHz at tt) | f(15,207) >= 600 and f(0,48) <= 320 at every corner after extraction |
| F7 clock gate, no runt pulses | clkgate leaf bench: narrowest pulse 48.8..49.4 % of the period at every corner with en toggled asynchronously; logic bench: gate open only while locked | row clean_clock (loop bench) |
| F8 DCC range scales with the period, re-trim at each N | dcc_leaf bench: range about +-13 % (600 MHz) and +-10 % (320 MHz) around mid code, step <= 0.43 % at mid, on an ideal ib; logic bench: trim after each first lock at a new N. Open: the leaf raises duty with a higher rise code, the logic assumes the opposite (doc/dcc.md, doc/logic.md) | dcc bench (row duty); the trim polarity |
| F9 RC filter on the DAC gate line, bypass | dco bench: filter pole 27.7 kHz with byp = 0 (tt), 24.7..29.2 kHz over the corners run | jitter row (noise bench) |
| F10 K_fine 210..300 kHz at 600 MHz | dco bench: 272 kHz at tt; 187 kHz at ss, 351 kHz at ff (outside the window) | jitter row; K_fine at every corner |
| F11 simulation budget | CPU-minutes of every bench in doc/datasheet.md; the whole transistor loop costs about 25 ms of CPU a time point (660 PSP devices) | loop bench |
| R1 2 K of cooling in standby | Logic bench case 1: after an exit, 24 saturated reads or 4 unsaturated reads of |e| >= 8 -> one short count window corrects acc and restarts aligned, or SEARCH; 1 % stale code relocks in 2.81 us (over the 2 us row: listed under review_R1_R2), 10 % through SEARCH in 5.54 us | a temperature-shifted relock in the model; a faster recovery than 2.81 us |
| R2 band step while tracking | Logic bench case 2: acc moved by the measured band spacing on the step's edge, lock held with 12..14 LSB band gaps both ways; a spacing 40 LSB off loses lock and re-enters SEARCH | a temperature ramp in the model |
| R3 frequency gaps between bands | Logic bench case 3: acc held in 8..247, fine saturates at 0 and 255, 56 band boundaries checked | extracted DCO overlap at every corner |
| R4 N change while running | Logic bench: N write closes the gate, waits for its synchroniser, then changes N; reopens at the new lock | an N change in the clean_clock run (loop bench) |
