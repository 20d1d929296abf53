* ============================================================================
* model_loop.sp  behavioural loop with the logic through d_cosim
* ============================================================================
* scripts/model.py writes model_run.spice (the blocks measured at the corner, N, tref, phases), puts
* the OSDI models in .spiceinit and builds wardco_cosim.so into the run folder.
* Cost: no PSP devices; about 140 us of CPU a time point (three OSDI models, 57 bridges, the logic)
* at 50 points a DCO cycle. Measured at tt: 0.45..0.6 CPU-min for lock and the probe,
* 1.2..1.5 CPU-min with four exits.
.include header.spice
* lock: the corner's vdd/2, the threshold of the bridges into the logic
.csparam vhalf={vdd/2}
.include model_run.spice

vdd vdd 0 {vdd}

* ---------------------------------------------------------------- stimulus
* ref near 40 MHz (period tref, set per run to place the locked code's fraction) with 50 ps edges
* (refrx's output); rises at k tref (mid-edge k tref + 25 ps). The phase probe after the last lock
* blends to a copy tprobe later, switched while both are low.
vrefa refa 0 pulse(0 {vdd} 0 50p 50p {tref/2 - 50p} {tref})
vrefb refb 0 pulse(0 {vdd} {tprobe} 50p 50p {tref/2 - 50p} {tref})
vsel sel 0 dc 0
bref ref 0 v = v(refa) + (v(refb) - v(refa)) * v(sel)
* rst_n released at trst (0.1 us plus the start phase)
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
* standby: stepped by the .control script (alter), after lock and at the exits
vstb standby 0 dc 0
* register port: one write of N to address 0 on the ref rise at 225 ns (BIAS_WAIT: it only sets N;
* trst is at most 125 ns)
vwe reg_we 0 pwl(0 0 210n 0 210.05n {vdd} 235n {vdd} 235.05n 0)
vd3 reg_d3 0 {vdd*nb3}
vd2 reg_d2 0 {vdd*nb2}
vd1 reg_d1 0 {vdd*nb1}
vd0 reg_d0 0 {vdd*nb0}
vd7 reg_d7 0 0
vd6 reg_d6 0 0
vd5 reg_d5 0 0
vd4 reg_d4 0 0
va3 reg_a3 0 0
va2 reg_a2 0 0
va1 reg_a1 0 0
va0 reg_a0 0 0

* ---------------------------------------------------------------- behavioural leaves, logic, monitors
.include root/model/loop_blocks.spice

.save v(lock) v(standby) v(fcode) v(xcode) v(bcode) v(stcode) v(tcode) v(fmon) v(lol) v(sel)

.options method=trap
.control
* --- lock from reset: run until lock rises (or tstop). uic: the models start from zero and settle in
* the first ns (the DCO to its stopped phase); their integrators have no DC operating point
stop when v(lock) > $&vhalf
tran $&tmax $&tstop 0 $&tmax uic
let now = time[length(time)-1]
if now >= $&tstop - 1e-9
  echo "Error: no lock from reset within $&tstop s"
  quit 1
end
let tlock = now
let lock_us = (tlock - trst - 25e-12) * 1e6
echo "lock_us = $&lock_us"
let fine_at_lock = fcode[length(time)-1]
let band_at_lock = bcode[length(time)-1]
echo "lock_fine = $&fine_at_lock"
echo "lock_band = $&band_at_lock"
* --- standby entries and exits: entry after 30 + 3k locked cycles; standby lasts tsb + (exoff + k/nexit)
* of a ref period, so the exits fall at nexit phases of the ref period and the held codes differ
let k = 0
while k < $&nexit
  let tent = now + (30 + 3 * k) * $&tref
  delete all
  stop when time > $&tent
  resume
  let now = time[length(time)-1]
  let hf = fcode[length(time)-1]
  let hb = bcode[length(time)-1]
  echo "hold_fine = $&hf"
  echo "hold_band = $&hb"
  alter vstb dc = $&vddv
  let tex = now + $&tsb + $&tref * ($&exoff + k / $&nexit)
  delete all
  stop when time > $&tex
  resume
  let now = time[length(time)-1]
  alter vstb dc = 0
  let texit = now
  let tmaxr = now + $&trelock_max
  delete all
  stop when v(lock) > $&vhalf
  stop when time > $&tmaxr
  resume
  let now = time[length(time)-1]
  if now >= tmaxr
    echo "Error: no relock within $&trelock_max s of exit $&k"
    quit 1
  end
  let relock_us = (now - texit) * 1e6
  let phase = $&exoff + k / $&nexit
  echo "exit_phase = $&phase"
  echo "relock_us = $&relock_us"
  let rf = fcode[length(time)-1]
  let rb = bcode[length(time)-1]
  echo "relock_fine = $&rf"
  echo "relock_band = $&rb"
  let k = k + 1
end

* --- 30 locked cycles after the last lock: the locked codes
let tend = now + 30 * $&tref
delete all
stop when time > $&tend
resume
meas tran locked_fine avg v(fcode) from=$&now to=$&tend
meas tran locked_x avg v(xcode) from=$&now to=$&tend
meas tran locked_band avg v(bcode) from=$&now to=$&tend
meas tran lol_max max v(lol) from=$&now to=$&tend

* --- phase probe: ref steps tprobe later and back, twice, 16 cycles each; every cycle the TDC code
* (before ref's fall, where the logic takes it) and fine + dith (after ref's rise, where they change)
let tp0 = $&tref * (floor(tend / $&tref) + 1)
let j = 0
while j < 4
  let tsw = tp0 + (16 * j + 0.75) * $&tref
  delete all
  stop when time > $&tsw
  resume
  let sv = 1 - j + 2 * floor(j / 2)
  alter vsel dc = $&sv
  let j = j + 1
end
let tp1 = tp0 + 72 * $&tref
delete all
stop when time > $&tp1
resume
let j = -8
while j < 72
  let ta = tp0 + j * $&tref + 0.45 * $&tref
  let tb = tp0 + j * $&tref + 0.2 * $&tref
  meas tran pe find v(tcode) at=$&ta
  meas tran px find v(xcode) at=$&tb
  echo "probe_code = $&pe"
  echo "probe_x = $&px"
  let j = j + 1
end
let npts = length(time)
echo "time_points = $&npts"
write loop_trace.raw v(fcode) v(xcode) v(bcode) v(stcode) v(tcode) v(fmon) v(lock) v(standby) v(sel)
rusage time
.endc
.end
