Wardco loop bench, third deck: rst_n low for 100 ns while locked at N = 15, then the next lock
* ============================================================================
* loop_reset.sp  a reset while locked: the clock gate stays shut to the next lock
* ============================================================================
* The whole PLL as in benches/loop.sp, run by scripts/loop_bench.py --reset. The start is the N-write
* deck's (vdd at its corner value from the DC point, rst_n released at trst, the warm-start writes,
* RESTART, TRACK, lock). Ten ref cycles after lock the script waits for a rise of clk_out and pulls
* rst_n low 0.1 ns after it, the worst phase for the ring's cut pulse. rst_n is held low for 100 ns,
* then released. The reset clears the registers, so the three warm-start writes are made again in
* BIAS_WAIT, at the same ref phase as after power-up: series sources on the register port (held.spice)
* step the bus from its last word to each write's. The logic then goes RESTART and TRACK at the held
* codes, and the run ends two ref cycles after the next lock, so the gate's reopening is in the record.
* A cold restart (SEARCH from band 8) would add about 4 us to the run.
* Time step at most 40 ps, as benches/loop_nwrite.sp: this deck counts clk_out's edges, not the code.
* Cost: about 900 PSP devices x ~130,000 time points (about 5 us at the 40-ps cap) x 45 us = about
* 90 CPU-min estimated; 53.6 to 57.1 measured at tt, ss and ff (102,126 to 116,284 points).
.include header.spice
* lock and clk_out: the corner's vdd/2, where scripts/loop_bench.py judges them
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
vsb  standby 0 0
* reg_we = the warm-start writes (vwe in held.spice, on node we1) plus the writes after the reset
vwe2 reg_we  we1 dc 0

* rst_n: the release at trst, plus a series source that the control script steps to -vdd for the reset
* while locked; 1 kohm and 200 um of wire give it an edge of about 50 ps
vrst  rst_a   0     pwl(0 0 {trst} 0 {trst + 0.1n} {vdd})
vrst2 rst_src rst_a dc 0
rrst  rst_src rst_n 1k
xw_rst rst_n 0 cparasitic c=20f

xpll vdd 0 ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 lock ready lol st3 st2 st1 st0 wardco
cspine clk_out 0 1p

.save v(clk_out) v(lock) v(lol) v(rst_n) v(xpll.gate_en) v(xpll.en) v(xpll.run) v(xpll.xana.dco_out)
+ v(xpll.xana.xout.gclk) v(st3) v(st2) v(st1) v(st0) i(vdd)

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* default reltol, as benches/loop.sp: the logic holds byp = 1 at the DC point (RESET)
.options method=trap
.control
* a failed DC point falls back to a pseudo-transient (benches/loop_nwrite.sp)
optran 1 1 1 1u 1m 0
set xtrtol=7
set filetype=binary

* first lock, from the warm start
stop when v(lock) gt $&vhalf
stop when time gt $&tlimit
tran 20p $&tend 0 40p
let now = time[length(time) - 1]
if now ge $&tlimit - 1n
  echo "locked = 0"
  echo "no lock within $&tlimit s"
  write loop.raw
  quit 0
end
let tlock = now
echo "t_lock = $&tlock"

* ten ref cycles on, a low level of clk_out and then its rise
let tarm = tlock + 10 * $&tref
delete all
stop when time gt $&tarm
resume
let vlow = 0.3 * $&vddv
let vhigh = 0.5 * $&vddv
delete all
stop when v(clk_out) lt $&vlow
resume
delete all
stop when v(clk_out) gt $&vhigh
resume
let k = length(time) - 1
let t1 = time[k]
let t0 = time[k - 1]
let v1 = v(clk_out)[k]
let v0 = v(clk_out)[k - 1]
let trise = t0 + (t1 - t0) * (vhalf - v0) / (v1 - v0)
echo "t_clk_rise = $&trise"

* rst_n low 0.1 ns after that rise, for 100 ns
let tfall = trise + 0.1n
delete all
stop when time gt $&tfall
resume
alter vrst2 dc = -$&vddv
let tstep = time[length(time) - 1]
echo "t_reset = $&tstep"
let trel = tstep + 100n
delete all
stop when time gt $&trel
resume
alter vrst2 dc = 0
let trel = time[length(time) - 1]
echo "t_release = $&trel"
write loop_fall.raw

* the warm-start writes again: the bus changes 12.5 ns before a ref rise, as after power-up
let kw = floor((trel + 20n - 10n) / $&tref) + 1
let tb = 10n + kw * $&tref
delete all
stop when time gt $&tb
resume
alter vwe2 dc = $&vddv
alter vxa3 dc = $&w1_a3
alter vxa2 dc = $&w1_a2
alter vxa1 dc = $&w1_a1
alter vxa0 dc = $&w1_a0
alter vxd7 dc = $&w1_d7
alter vxd6 dc = $&w1_d6
alter vxd5 dc = $&w1_d5
alter vxd4 dc = $&w1_d4
alter vxd3 dc = $&w1_d3
alter vxd2 dc = $&w1_d2
alter vxd1 dc = $&w1_d1
alter vxd0 dc = $&w1_d0
let tb = tb + $&tref
delete all
stop when time gt $&tb
resume
alter vxa3 dc = $&w2_a3
alter vxa2 dc = $&w2_a2
alter vxa1 dc = $&w2_a1
alter vxa0 dc = $&w2_a0
alter vxd7 dc = $&w2_d7
alter vxd6 dc = $&w2_d6
alter vxd5 dc = $&w2_d5
alter vxd4 dc = $&w2_d4
alter vxd3 dc = $&w2_d3
alter vxd2 dc = $&w2_d2
alter vxd1 dc = $&w2_d1
alter vxd0 dc = $&w2_d0
let tb = tb + $&tref
delete all
stop when time gt $&tb
resume
alter vxa3 dc = $&w3_a3
alter vxa2 dc = $&w3_a2
alter vxa1 dc = $&w3_a1
alter vxa0 dc = $&w3_a0
alter vxd7 dc = $&w3_d7
alter vxd6 dc = $&w3_d6
alter vxd5 dc = $&w3_d5
alter vxd4 dc = $&w3_d4
alter vxd3 dc = $&w3_d3
alter vxd2 dc = $&w3_d2
alter vxd1 dc = $&w3_d1
alter vxd0 dc = $&w3_d0
let tb = tb + $&tref
delete all
stop when time gt $&tb
resume
alter vwe2 dc = 0
echo "t_rewrite = $&tb"

* the next lock; the run ends 4 us after the release without one
let tlim2 = trel + 4u
delete all
stop when v(lock) gt $&vhalf
stop when time gt $&tlim2
resume
let now = time[length(time) - 1]
if now ge tlim2 - 1n
  echo "relocked = 0"
  echo "no lock within 4 us of the release"
else
  echo "t_relock = $&now"
  let tend2 = now + 2 * $&tref
  delete all
  stop when time gt $&tend2
  resume
end
let npts = length(time)
echo "time_points = $&npts"
write loop.raw
rusage time
.endc
.end
