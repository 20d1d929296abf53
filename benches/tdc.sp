* ============================================================================
* tdc.sp  TDC code against delay, outputs loaded by kit flops
* ============================================================================
* Cost at 45 us a device-point: the unloaded copy (370 devices) runs 28 short
* transients at 2 ps steps and one 26 ns period at 10 ps steps at most; the
* loaded deck (366 + 32 x 34 flop devices, about 1,470) runs 15 ns at 10 ps
* steps at most. Budgeted 6 CPU-min; measured 3.6 to 3.9 CPU-min a corner.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
* start (ref), stop (div) and the flops' clock (ref inverted) each come through
* two inverters on their own supply (vbuf), so that only the TDC draws from vdd.
* dly = stop - start at the sources; the deck measures it again at the pins.
.param dly=1.2n t0=0.6n thi=12.5n tper=25n tstp=1.667n
vdd    vdd 0  {vdd}
vbuf   vb  0  {vdd}
vst    sa  0  pulse(0 {vdd} {t0} 30p 30p {thi} {tper})
vsp    sb  0  pulse(0 {vdd} {t0+dly} 30p 30p {tstp} {tper})
vck    sc  0  pulse({vdd} 0 {t0} 30p 30p {thi} {tper})
xds    vb  sa start drv
xdp    vb  sb stop  drv
xdc    vb  sc clk   drv

.subckt drv vb a y
xp1 m a vb vb sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn1 m a 0  0  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp2 y m vb vb sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn2 y m 0  0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

* ----------------------------------------------------------------------------
* device under test, each q loaded as the logic loads it
* ----------------------------------------------------------------------------
xtdc vdd 0 start stop q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* 15 fF of wire and one kit flop on every q; the flops capture on ref's fall
xw0   q0   0    cparasitic C=15f
xw1   q1   0    cparasitic C=15f
xw2   q2   0    cparasitic C=15f
xw3   q3   0    cparasitic C=15f
xw4   q4   0    cparasitic C=15f
xw5   q5   0    cparasitic C=15f
xw6   q6   0    cparasitic C=15f
xw7   q7   0    cparasitic C=15f
xw8   q8   0    cparasitic C=15f
xw9   q9   0    cparasitic C=15f
xw10  q10  0    cparasitic C=15f
xw11  q11  0    cparasitic C=15f
xw12  q12  0    cparasitic C=15f
xw13  q13  0    cparasitic C=15f
xw14  q14  0    cparasitic C=15f
xw15  q15  0    cparasitic C=15f
xw16  q16  0    cparasitic C=15f
xw17  q17  0    cparasitic C=15f
xw18  q18  0    cparasitic C=15f
xw19  q19  0    cparasitic C=15f
xw20  q20  0    cparasitic C=15f
xw21  q21  0    cparasitic C=15f
xw22  q22  0    cparasitic C=15f
xw23  q23  0    cparasitic C=15f
xw24  q24  0    cparasitic C=15f
xw25  q25  0    cparasitic C=15f
xw26  q26  0    cparasitic C=15f
xw27  q27  0    cparasitic C=15f
xw28  q28  0    cparasitic C=15f
xw29  q29  0    cparasitic C=15f
xw30  q30  0    cparasitic C=15f
xw31  q31  0    cparasitic C=15f
xf0   qf0   qn0   clk q0   vb vb 0 sg13g2_dfrbp_1
xf1   qf1   qn1   clk q1   vb vb 0 sg13g2_dfrbp_1
xf2   qf2   qn2   clk q2   vb vb 0 sg13g2_dfrbp_1
xf3   qf3   qn3   clk q3   vb vb 0 sg13g2_dfrbp_1
xf4   qf4   qn4   clk q4   vb vb 0 sg13g2_dfrbp_1
xf5   qf5   qn5   clk q5   vb vb 0 sg13g2_dfrbp_1
xf6   qf6   qn6   clk q6   vb vb 0 sg13g2_dfrbp_1
xf7   qf7   qn7   clk q7   vb vb 0 sg13g2_dfrbp_1
xf8   qf8   qn8   clk q8   vb vb 0 sg13g2_dfrbp_1
xf9   qf9   qn9   clk q9   vb vb 0 sg13g2_dfrbp_1
xf10  qf10  qn10  clk q10  vb vb 0 sg13g2_dfrbp_1
xf11  qf11  qn11  clk q11  vb vb 0 sg13g2_dfrbp_1
xf12  qf12  qn12  clk q12  vb vb 0 sg13g2_dfrbp_1
xf13  qf13  qn13  clk q13  vb vb 0 sg13g2_dfrbp_1
xf14  qf14  qn14  clk q14  vb vb 0 sg13g2_dfrbp_1
xf15  qf15  qn15  clk q15  vb vb 0 sg13g2_dfrbp_1
xf16  qf16  qn16  clk q16  vb vb 0 sg13g2_dfrbp_1
xf17  qf17  qn17  clk q17  vb vb 0 sg13g2_dfrbp_1
xf18  qf18  qn18  clk q18  vb vb 0 sg13g2_dfrbp_1
xf19  qf19  qn19  clk q19  vb vb 0 sg13g2_dfrbp_1
xf20  qf20  qn20  clk q20  vb vb 0 sg13g2_dfrbp_1
xf21  qf21  qn21  clk q21  vb vb 0 sg13g2_dfrbp_1
xf22  qf22  qn22  clk q22  vb vb 0 sg13g2_dfrbp_1
xf23  qf23  qn23  clk q23  vb vb 0 sg13g2_dfrbp_1
xf24  qf24  qn24  clk q24  vb vb 0 sg13g2_dfrbp_1
xf25  qf25  qn25  clk q25  vb vb 0 sg13g2_dfrbp_1
xf26  qf26  qn26  clk q26  vb vb 0 sg13g2_dfrbp_1
xf27  qf27  qn27  clk q27  vb vb 0 sg13g2_dfrbp_1
xf28  qf28  qn28  clk q28  vb vb 0 sg13g2_dfrbp_1
xf29  qf29  qn29  clk q29  vb vb 0 sg13g2_dfrbp_1
xf30  qf30  qn30  clk q30  vb vb 0 sg13g2_dfrbp_1
xf31  qf31  qn31  clk q31  vb vb 0 sg13g2_dfrbp_1

* samplers start from code 0 (even x low, odd x high) rather than a DC guess
.ic v(xtdc.x0)=0 v(xtdc.x1)=1.2 v(xtdc.x2)=0 v(xtdc.x3)=1.2 v(xtdc.x4)=0 v(xtdc.x5)=1.2 v(xtdc.x6)=0 v(xtdc.x7)=1.2
+ v(xtdc.x8)=0 v(xtdc.x9)=1.2 v(xtdc.x10)=0 v(xtdc.x11)=1.2 v(xtdc.x12)=0 v(xtdc.x13)=1.2 v(xtdc.x14)=0 v(xtdc.x15)=1.2
+ v(xtdc.x16)=0 v(xtdc.x17)=1.2 v(xtdc.x18)=0 v(xtdc.x19)=1.2 v(xtdc.x20)=0 v(xtdc.x21)=1.2 v(xtdc.x22)=0 v(xtdc.x23)=1.2
+ v(xtdc.x24)=0 v(xtdc.x25)=1.2 v(xtdc.x26)=0 v(xtdc.x27)=1.2 v(xtdc.x28)=0 v(xtdc.x29)=1.2 v(xtdc.x30)=0 v(xtdc.x31)=1.2
.options method=trap

.control
set noaskquit

* ----------------------------------------------------------------------------
* unloaded copy: becomes circuit 1, the loaded deck circuit 2
* ----------------------------------------------------------------------------
circbyline tdc bench, unloaded copy
circbyline .include header.spice
circbyline .include cells.spice
circbyline .param dly=1.2n t0=0.6n thi=12.5n tper=25n tstp=1.667n
circbyline vdd  vdd 0 {vdd}
circbyline vbuf vb  0 {vdd}
circbyline vst  sa  0 pulse(0 {vdd} {t0} 30p 30p {thi} {tper})
circbyline vsp  sb  0 pulse(0 {vdd} {t0+dly} 30p 30p {tstp} {tper})
circbyline xds  vb  sa start drv
circbyline xdp  vb  sb stop  drv
circbyline .subckt drv vb a y
circbyline xp1 m a vb vb sg13_lv_pmos w=2u l=0.13u ng=1 m=1
circbyline xn1 m a 0  0  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
circbyline xp2 y m vb vb sg13_lv_pmos w=4u l=0.13u ng=1 m=1
circbyline xn2 y m 0  0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
circbyline .ends
circbyline xtdc vdd 0 start stop q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
circbyline + q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc
circbyline .ic v(xtdc.x0)=0 v(xtdc.x1)=1.2 v(xtdc.x2)=0 v(xtdc.x3)=1.2 v(xtdc.x4)=0 v(xtdc.x5)=1.2 v(xtdc.x6)=0 v(xtdc.x7)=1.2
circbyline + v(xtdc.x8)=0 v(xtdc.x9)=1.2 v(xtdc.x10)=0 v(xtdc.x11)=1.2 v(xtdc.x12)=0 v(xtdc.x13)=1.2 v(xtdc.x14)=0 v(xtdc.x15)=1.2
circbyline + v(xtdc.x16)=0 v(xtdc.x17)=1.2 v(xtdc.x18)=0 v(xtdc.x19)=1.2 v(xtdc.x20)=0 v(xtdc.x21)=1.2 v(xtdc.x22)=0 v(xtdc.x23)=1.2
circbyline + v(xtdc.x24)=0 v(xtdc.x25)=1.2 v(xtdc.x26)=0 v(xtdc.x27)=1.2 v(xtdc.x28)=0 v(xtdc.x29)=1.2 v(xtdc.x30)=0 v(xtdc.x31)=1.2
circbyline .options method=trap
circbyline .end

* --- run A: stop 1.2 ns after start, past the line's end: every tap's crossing, the pulse, code 32
alterparam dly=1.2n
reset
tran 2p 3n
meas tran vsup find v(vdd) at=0.3n
let vhv = 0.5 * vsup
set vh = "$&vhv"
set vs = "$&vsup"
meas tran t_start when v(start)=$vh rise=1
meas tran t_stop when v(stop)=$vh rise=1
meas tran t_close when v(xtdc.smp)=$vh fall=1
let close_ps = (t_close - t_stop) * 1e12
print close_ps
let k = 0
while k < 32
  meas tran t_tap when v(xtdc.tap$&k)=$vh cross=1
  let tap_ps = (t_tap - t_start) * 1e12
  print tap_ps
  let k = k + 1
end
let tau0 = (t_tap - t_start) / 32
set tau0 = "$&tau0"
let off = (t_close - t_stop) / tau0
set off = "$&off"
let pin = (t_stop - t_start) - 1.2n
set pin = "$&pin"
let last = length(time) - 1
let code = 0
let k = 0
while k < 32
  let qv = v(q$&k)
  let code = code + (qv[$&last] gt $vh)
  let k = k + 1
end
let code_late = code
let dly_late_ps = (t_stop - t_start) * 1e12
print code_late dly_late_ps

* --- runs B: stop delays over the whole line for the linear fit (m ~ the code expected); they also
* bracket the sampling thresholds of flops 15 and 16 (q[j] = 0 below, 1 above) for runs C
set lo15 = -1n
set hi15 = 1n
set f15 = 0
set lo16 = -1n
set hi16 = 1n
set f16 = 0
foreach m 0 4 8 12 16 20 24 28 34 40
  let d = ($m + 3 - $off) * $tau0
  set dv = "$&d"
  alterparam dly=$&d
  reset
  let tend = 1.1n + d + $off * $tau0
  tran 2p $&tend
  meas tran t_start when v(start)=$vh rise=1
  meas tran t_stop when v(stop)=$vh rise=1
  let last = length(time) - 1
  let code = 0
  let k = 0
  while k < 32
    let qv = v(q$&k)
    let code = code + (qv[$&last] gt $vh)
    let k = k + 1
  end
  let dly_ps = (t_stop - t_start) * 1e12
  print dly_ps code
  let qa = v(q15)
  if qa[$&last] lt $vh
    set lo15 = "$dv"
  else
    if $f15 = 0
      set hi15 = "$dv"
      set f15 = 1
    end
  end
  let qb = v(q16)
  if qb[$&last] lt $vh
    set lo16 = "$dv"
  else
    if $f16 = 0
      set hi16 = "$dv"
      set f16 = 1
    end
  end
end

* --- runs C: the sampling threshold of flop 15 (odd: fed from tap 13, which rises when passed) and of
* flop 16 (even: tap 16, falls), as the stop delay at the pins where q[j] turns 1
* flop 15: bracket from runs B, then 7 halvings (0.03 tau left of a 4 tau bracket)
set lo = "$lo15"
set hi = "$hi15"
let it = 0
set it = 0
while it < 7
  let mid = 0.5 * ($lo + $hi)
  set mv = "$&mid"
  alterparam dly=$&mid
  reset
  let tend = 1.1n + mid + $off * $tau0
  tran 2p $&tend
  let last = length(time) - 1
  let qv = v(q15)
  if qv[$&last] gt $vh
    set hi = "$mv"
  else
    set lo = "$mv"
  end
  let it = $it + 1
  set it = "$&it"
end
let thr15_ps = (0.5 * ($lo + $hi) + $pin) * 1e12
print thr15_ps
set thr15 = "$&thr15_ps"
* flop 16: bracket from runs B, then 7 halvings (0.03 tau left of a 4 tau bracket)
set lo = "$lo16"
set hi = "$hi16"
let it = 0
set it = 0
while it < 7
  let mid = 0.5 * ($lo + $hi)
  set mv = "$&mid"
  alterparam dly=$&mid
  reset
  let tend = 1.1n + mid + $off * $tau0
  tran 2p $&tend
  let last = length(time) - 1
  let qv = v(q16)
  if qv[$&last] gt $vh
    set hi = "$mv"
  else
    set lo = "$mv"
  end
  let it = $it + 1
  set it = "$&it"
end
let thr16_ps = (0.5 * ($lo + $hi) + $pin) * 1e12
print thr16_ps
set thr16 = "$&thr16_ps"

* --- run D: stop 16 tau (tau of run A) after start
let d = 16 * $tau0 - $pin
alterparam dly=$&d
reset
let tend = 1.1n + d + $off * $tau0
tran 2p $&tend
meas tran t_start when v(start)=$vh rise=1
meas tran t_stop when v(stop)=$vh rise=1
let last = length(time) - 1
let code = 0
let k = 0
while k < 32
  let qv = v(q$&k)
  let code = code + (qv[$&last] gt $vh)
  let k = k + 1
end
let code16 = code
let dly16_ps = (t_stop - t_start) * 1e12
print code16 dly16_ps

* --- run E: stop 2 ns before start (saturation low); read just before start falls, 14 ns after stop
alterparam t0=2.4n
alterparam dly=-2n
reset
tran 2p 14.8n 0 50p
let last = length(time) - 1
let code = 0
let k = 0
while k < 32
  let qv = v(q$&k)
  let code = code + (qv[$&last] gt $vh)
  let k = k + 1
end
let code_early = code
print code_early

* --- run F: the code at the lock point (stop between the thresholds of flops 15 and 16)
alterparam t0=0.6n
let d = 0.5e-12 * ($thr15 + $thr16) - $pin
set dlock = "$&d"
alterparam dly=$&d
reset
let tend = 1.1n + d + $off * $tau0
tran 2p $&tend
let last = length(time) - 1
let code = 0
let k = 0
while k < 32
  let qv = v(q$&k)
  let code = code + (qv[$&last] gt $vh)
  let k = k + 1
end
let code_lock = code
print code_lock

* --- run G: one 40 MHz period at the lock point, unloaded: power and the line's reset (10 ps steps at
* most: steps of 20 ps and more moved the sampled code by up to two)
alterparam dly=$dlock
reset
tran 2p 26n 0 10p
meas tran t_start when v(start)=$vh rise=1
meas tran t_fall when v(start)=$vh fall=1
meas tran t_reset when v(xtdc.tap31)=$vh cross=2
let line_reset_ns = (t_reset - t_fall) * 1e9
let t1 = t_start - 0.2n
let t2 = t1 + 25n
meas tran q_tdc integ i(vdd) from=$&t1 to=$&t2
let power_uw = -q_tdc / 25n * $vs * 1e6
print line_reset_ns power_uw

* ----------------------------------------------------------------------------
* loaded deck: the lock point to ref's fall and the flops' capture
* ----------------------------------------------------------------------------
setcirc 2
alterparam dly=$dlock
reset
tran 2p 15n 0 10p
meas tran t_start when v(start)=$vh rise=1
meas tran t_stop when v(stop)=$vh rise=1
meas tran t_fall when v(start)=$vh fall=1
let tread = t_stop + 2n
let k = 0
let code_after = 0
while k < 32
  meas tran qk find v(q$&k) at=$&tread
  let code_after = code_after + (qk gt $vh)
  let k = k + 1
end
let tread = t_fall - 20p
let k = 0
let code_held = 0
let q_worst_v = 0
while k < 32
  meas tran qk find v(q$&k) at=$&tread
  let code_held = code_held + (qk gt $vh)
  let qoff = (qk lt $vh) * qk + (qk ge $vh) * ($vs - qk)
  if qoff gt q_worst_v
    let q_worst_v = qoff
  end
  let k = k + 1
end
let tread = t_fall + 1.5n
let k = 0
let code_captured = 0
while k < 32
  meas tran qk find v(qf$&k) at=$&tread
  let code_captured = code_captured + (qk gt $vh)
  let k = k + 1
end
print code_after code_held code_captured q_worst_v
.endc
.end
