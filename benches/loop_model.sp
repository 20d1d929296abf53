Wardco loop bench, behavioural twin: the model loop with the loop bench's stimulus
* ============================================================================
* loop_model.sp  the behavioural loop through the same standby exit as benches/loop.sp
* ============================================================================
* scripts/loop_bench.py runs this deck beside benches/loop.sp, in a folder of its own, with the same held.spice
* (warm-start writes, texit, tlimit) and model_table.spice (the .model lines of dcom, tdcm and divm that
* scripts/model.py measured at the corner, copied from model/held/CORNER.spice). Its relock time and
* mean locked code are the model's side of the rows model_relock and model_code.
* ref has the receiver's sharp edges (50 ps) at the loop bench's mid-edge times (22.5 + 25k ns).
* Cost: no PSP devices; about 140 us of CPU a time point at 50 points a DCO cycle, about 1 CPU-min.
.include header.spice
* lock: the corner's vdd/2, where scripts/loop_bench.py judges it
.csparam vhalf={vdd/2}
.include model_table.spice
.include held.spice

vdd  vdd     0 {vdd}
vref ref     0 pulse(0 {vdd} 22.475n 50p 50p 12.45n 25n)
vrst rst_n   0 pwl(0 0 {trst} 0 {trst + 0.1n} {vdd})
vsb1 standby sbm pwl(0 0 {tsbon} 0 {tsbon + 0.1n} {vdd} {texit} {vdd} {texit + 0.1n} 0)
vsb2 sbm     0   dc 0

* ---------------------------------------------------------------- behavioural leaves, logic, monitors
.include root/model/loop_blocks.spice

.save v(lock) v(lol) v(standby) v(xcode) v(bcode) v(stcode) v(tcode) v(fmon)

.options method=trap
.control
set filetype=binary
* uic: the models start from zero and settle in the first ns (model_loop.sp)
stop when v(lock) gt $&vhalf
stop when time gt $&tlimit
tran 33p $&tlimit 0 33p uic
let now = time[length(time) - 1]
if now ge $&tlimit - 1n
  echo "locked = 0"
  echo "no lock within $&tlimit s"
  write loop.raw
  quit 0
end
let tlock = now
echo "t_lock = $&tlock"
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
