Wardco loop bench: the whole transistor PLL at N = 15 from standby exit with held codes
* ============================================================================
* loop.sp  standby exit, relock, 30 locked cycles and a standby entry at 600 MHz, in transistors
* ============================================================================
* Rows loop_locked, spur, model_relock, model_code, clean_clock, power (scripts/loop_bench.py runs this deck
* and its behavioural twin, benches/loop_model.sp, and computes the figures from loop.raw).
* The whole PLL (wardco in spice/wardco.spice): every analog leaf in transistors, output path included
* (DCC, clock gate, driver into the 1 pF spine, duty detector), the logic through d_cosim.
*
* Stimulus (held.spice, written by scripts/loop_bench.py from model/held/CORNER.spice):
*   vdd at its corner value from the DC point, where the logic holds RESET (byp = 1, the ring stopped) and
*   the bias leaf is solved settled (start-up from 0 V is the reset bench's); 40 MHz reference with 5 ns
*   edges through 50 ohm (rises 20 + 25k ns); rst_n released at trst (200 ns); during BIAS_WAIT three writes load the model's held codes as a warm start
*   (address 7: warm_en and band, 8: fine, 9: CAL's Kp), N stays at its reset value 15;
*   standby rises at tsbon (320 ns), so the logic goes RESTART (codes loaded, filter bypassed), TRACK for a
*   cycle, then SB_GATE and STANDBY with the codes held; standby falls at texit (a fixed phase of ref).
*   After lock: 30 locked ref cycles (the spur and power window), then standby rises again and the run
*   ends three ref cycles later, after the clock gate has closed.
* Time step at most 20 ps (83 points a 600 MHz cycle), trap, SPICE truncation tolerance: the step of
* benches/model_dco.sp, which measured the DCO the twin runs. At 40 ps the ring ran 0.21 % slower at tt
* (598.35 against 599.58 MHz at band 6, fine 133; 599.93 at 10 ps), 4.5 fine LSB of code gap by itself.
* Cost: about 900 PSP devices x ~140,000 time points x 45 us = about 95 CPU-min estimated; measured in
* doc/datasheet.md. The 20-ps cap binds over the whole run, BIAS_WAIT and standby included (the ring
* stopped), so each quiet microsecond costs 50,000 points: hence the DC start.
.include header.spice
* lock: the corner's vdd/2, where scripts/loop_bench.py judges it
.csparam vhalf={vdd/2}
.include cells.spice
.include root/spice/wardco_analog.spice
.include root/spice/wardco.spice
.include held.spice
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
vdd  vdd     0 {vdd}
vref ref_src 0 pulse(0 {vdd} 20n 5n 5n 7.5n 25n)
rref ref_src ref_in 50
vrst rst_n   0 pwl(0 0 {trst} 0 {trst + 0.1n} {vdd})
* standby = the exit's pwl (vsb1) plus the entry's step (vsb2, set by the control script)
vsb1 standby sbm pwl(0 0 {tsbon} 0 {tsbon + 0.1n} {vdd} {texit} {vdd} {texit + 0.1n} 0)
vsb2 sbm     0   dc 0

xpll vdd 0 ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 lock ready lol st3 st2 st1 st0 wardco

* the clock spine the driver feeds
cspine clk_out 0 1p

.save v(clk_out) v(lock) v(lol) v(standby) i(vdd) v(xpll.gate_en)
+ v(xpll.fine7) v(xpll.fine6) v(xpll.fine5) v(xpll.fine4) v(xpll.fine3) v(xpll.fine2) v(xpll.fine1)
+ v(xpll.fine0) v(xpll.dith) v(xpll.band3) v(xpll.band2) v(xpll.band1) v(xpll.band0)

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* default reltol: the logic holds byp = 1 at the DC point (RESET), so the gate line's filter is shorted
* there; reltol 1e-4 is kept for the DCO benches that solve a DC point at byp = 0
.options method=trap
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
* ngspice lowers trtol to 1 whenever XSPICE devices are present; reset.sp found 7 holds the step
set xtrtol=7
set filetype=binary
* --- standby exit to lock (or the time limit)
stop when v(lock) gt $&vhalf
stop when time gt $&tlimit
* the transient runs to trun (tlimit + 34 ref cycles) so that a lock near tlimit still gets the cycles
* after it; the stop at tlimit ends a run that has not locked
tran 20p $&trun 0 20p
let now = time[length(time) - 1]
if now ge $&tlimit - 1n
  echo "locked = 0"
  echo "no lock within $&tlimit s"
  write loop.raw
  quit 0
end
let tlock = now
echo "t_lock = $&tlock"
* --- 30 locked cycles, then standby entry; the run ends three ref cycles later
let tent = tlock + 30 * $&tref
delete all
stop when time gt $&tent
resume
alter vsb2 dc = $&vddv
let tent2 = time[length(time) - 1]
echo "t_entry = $&tent2"
let tend = tent2 + 3 * $&tref
delete all
stop when time gt $&tend
resume
let npts = length(time)
echo "time_points = $&npts"
write loop.raw
rusage time
.endc
.end
