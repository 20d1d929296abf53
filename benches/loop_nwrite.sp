Wardco loop bench, second deck: an N write while locked at N = 15
* ============================================================================
* loop_nwrite.sp  warm start, lock at 600 MHz, then N = 14 written: the clock gate closes with no runt
* ============================================================================
* The second review's case 4 (scripts/loop_bench.py --nwrite). The whole PLL as in benches/loop.sp.
* Stimulus (held.spice, written by scripts/loop_bench.py): vdd at its corner value from the DC point
* (as benches/loop.sp); 40 MHz ref with 5 ns edges through 50 ohm; rst_n released at trst (200 ns); the warm-start writes of loop.sp during
* BIAS_WAIT, after which the register port's address and data rest at address 0, data 14. No standby:
* the logic goes RESTART, TRACK and locks. Five ref cycles after lock reg_we is high over one ref rise
* (a write of N = 14 while locked); the logic closes the gate (N_GATE) and searches. The run ends four
* ref cycles after the write; clk_out's pulses from the gate's opening to the end are measured.
* Time step at most 40 ps: this deck measures the gate's closing and clk_out's pulses, not the code, so it
* keeps the step at which the ring runs 0.21 % slow (benches/loop.sp uses 20 ps to compare codes).
* Cost: about 900 PSP devices x ~85,000 time points x 45 us = about 57 CPU-min estimated; 27..33 measured with the
* earlier ramp from 0 V and rst_n at 1 us (20,000 points more).
.include header.spice
* lock: the corner's vdd/2, where scripts/loop_bench.py judges it
.csparam vhalf={vdd/2}
.include cells.spice
.include root/spice/wardco_analog.spice
.include root/spice/wardco.spice
.include held.spice
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p

vdd  vdd     0 {vdd}
vref ref_src 0 pulse(0 {vdd} 20n 5n 5n 7.5n 25n)
rref ref_src ref_in 50
vrst rst_n   0 pwl(0 0 {trst} 0 {trst + 0.1n} {vdd})
vsb  standby 0 0
* reg_we = the warm-start writes (vwe in held.spice, on node we1) plus the N write's pulse (vwe2)
vwe2 reg_we  we1 dc 0

xpll vdd 0 ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 lock ready lol st3 st2 st1 st0 wardco
cspine clk_out 0 1p

.save v(clk_out) v(lock) v(lol) v(reg_we) v(xpll.gate_en) i(vdd) v(xpll.n3) v(xpll.n2) v(xpll.n1) v(xpll.n0)
+ v(xpll.fine7) v(xpll.fine6) v(xpll.fine5) v(xpll.fine4) v(xpll.fine3) v(xpll.fine2) v(xpll.fine1)
+ v(xpll.fine0) v(xpll.dith)

* default reltol: the logic holds byp = 1 at the DC point (RESET), so the gate line's filter is shorted
* there; reltol 1e-4 is kept for the DCO benches that solve a DC point at byp = 0
.options method=trap
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
set xtrtol=7
set filetype=binary
stop when v(lock) gt $&vhalf
stop when time gt $&tlimit
* the transient runs to trun (tlimit + 34 ref cycles) so that a lock near tlimit still gets the cycles
* after it; the stop at tlimit ends a run that has not locked
tran 20p $&trun 0 40p
let now = time[length(time) - 1]
if now ge $&tlimit - 1n
  echo "locked = 0"
  echo "no lock within $&tlimit s"
  write loop.raw
  quit 0
end
let tlock = now
echo "t_lock = $&tlock"
* reg_we high from 10 ns before the fifth ref rise (mid-edge 22.5 + 25k ns) after lock to 10 ns after it
let kw = floor((tlock - 22.5e-9) / $&tref) + 5
let twon = 22.5e-9 + kw * $&tref - 10e-9
let twoff = twon + 20e-9
delete all
stop when time gt $&twon
resume
alter vwe2 dc = $&vddv
delete all
stop when time gt $&twoff
resume
alter vwe2 dc = 0
let twr = twon + 10e-9
echo "t_write = $&twr"
let tend = twr + 4 * $&tref
delete all
stop when time gt $&tend
resume
let npts = length(time)
echo "time_points = $&npts"
write loop.raw
rusage time
.endc
.end
