* ============================================================================
* model_loop.sp  behavioural loop with the logic through d_cosim
* ============================================================================
* scripts/model.py writes model_run.spice (the blocks measured at the corner, N, tref, phases), puts
* the OSDI models in .spiceinit and builds wardco_cosim.so into the run folder.
* Cost: no PSP devices; about 140 us of CPU a time point (three OSDI models, 57 bridges, the logic)
* at 50 points a DCO cycle. Measured at tt: 0.45..0.6 CPU-min for lock and the probe,
* 1.2..1.5 CPU-min with four exits.
.include header.spice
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
vlo reg_lo 0 0
vd3 reg_d3 0 {vdd*nb3}
vd2 reg_d2 0 {vdd*nb2}
vd1 reg_d1 0 {vdd*nb1}
vd0 reg_d0 0 {vdd*nb0}

* ---------------------------------------------------------------- behavioural leaves
ndco vdd 0 en run band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith dco_out phi fmon dcom
ndiv vdd 0 phi fmon div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0 ts divm
ntdc vdd 0 ref div ts q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdcm
* duty detector (no DCC in this model): duty = 50 % + 1.5 % + 0.4 % x (rise - fall); q = duty > 50 %,
* smooth (0.05 % wide) so that its adc_bridge never sees a jump
bduty duty_q 0 v = {vdd/2} * (1 + tanh((1.5 + 0.4 * ((v(rise4)*16 + v(rise3)*8 + v(rise2)*4 + v(rise1)*2
+ + v(rise0)) - (v(fall4)*16 + v(fall3)*8 + v(fall2)*4 + v(fall1)*2 + v(fall0))) / {vdd}) / 0.05))

* ---------------------------------------------------------------- the logic through d_cosim
* Into the logic: adc_bridge at vdd/2, 1 ps (XSPICE defaults to 1 ns). An event is placed at the first
* time point past the crossing, so it jitters by up to a step: only the logic's own clocking sees that;
* the TDC forms the measured phase in the analog domain.
ain [ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_lo reg_d3 reg_d2 reg_d1 reg_d0]
+ [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_a3 d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] a2d
* din[53:0] and dout[39:0], MSB first (doc/interfaces.md); the logic's outputs leave 10 ps after the
* input event that caused them
alogic [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_a3 d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0] wardco_logic
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p
* Out of the logic: dac_bridge 0 / vdd with 20 ps edges
aout [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0]
+ [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0] d2a
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ---------------------------------------------------------------- monitors (the only saved vectors)
bfcode fcode 0 v = (v(fine7)*128 + v(fine6)*64 + v(fine5)*32 + v(fine4)*16 + v(fine3)*8 + v(fine2)*4
+ + v(fine1)*2 + v(fine0)) / {vdd}
bxcode xcode 0 v = v(fcode) + v(dith) / {vdd}
bbcode bcode 0 v = (v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0)) / {vdd}
bstate stcode 0 v = (v(st3)*8 + v(st2)*4 + v(st1)*2 + v(st0)) / {vdd}
btcode tcode 0 v = (v(q31) + v(q30) + v(q29) + v(q28) + v(q27) + v(q26) + v(q25) + v(q24) + v(q23)
+ + v(q22) + v(q21) + v(q20) + v(q19) + v(q18) + v(q17) + v(q16) + v(q15) + v(q14) + v(q13) + v(q12)
+ + v(q11) + v(q10) + v(q9) + v(q8) + v(q7) + v(q6) + v(q5) + v(q4) + v(q3) + v(q2) + v(q1) + v(q0)) / {vdd}
.save v(lock) v(standby) v(fcode) v(xcode) v(bcode) v(stcode) v(tcode) v(fmon) v(lol) v(sel)

.options method=trap
.control
* --- lock from reset: run until lock rises (or tstop). uic: the models start from zero and settle in
* the first ns (the DCO to its stopped phase); their integrators have no DC operating point
stop when v(lock) > 0.6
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
  stop when v(lock) > 0.6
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
