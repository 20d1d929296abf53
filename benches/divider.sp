* ============================================================================
* divider.sp  divider count, first edge after rst, gating, speed, power
* ============================================================================
* Cost: about 186 devices x 45 us a point. Runs 1-2 ~4,500 points each (~40 s); runs 3 six x ~1,300
* (~11 s each); runs 4 eight x ~2,000 (~16 s each); runs 5 and 6 twenty-nine x ~1,200 (~10 s each):
* about 8 CPU-min (measured 4.9 to 5.2).
* The deck writes waveforms into its run folder; scripts/post_divider.py counts the edges.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* Every supply ramps from 0 V in 0.5 ns and each run starts from zero (uic), so rst's clear at power-up
* is exercised and no operating point is needed for the dynamic nodes.
vdd    vdd 0   pwl(0 0 0.5n {vdd})
vbuf   vb  0   pwl(0 0 0.5n {vdd})
vlog   vlg 0   pwl(0 0 0.5n {vdd})

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* tck clk period; tst the source's first clk rise; trst rst's fall; ten, tenr en's fall and rise
.param tck=1.6667n tst=2.33n trst=2n ten=1 tenr=2 b3=1 b2=1 b1=1 b0=1

* clk: the DCO's three-inverter out stage, modelled by two inverters on their own supply. Before tst the
* source is low, as the stopped ring leaves out low.
.subckt drv vb a y
xp1 m a vb vb sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn1 m a 0  0  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp2 y m vb vb sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn2 y m 0  0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
vck    ck0 0   pulse(0 {vdd} {tst} 20p 20p {tck/2 - 20p} {tck})
xck    vb ck0 clk drv

* rst and en come from the logic's flops: a kit buffer and 10 fF of wire each
vrst   rs0 0   pwl(0 {vdd} {trst} {vdd} {trst + 20p} 0)
ven    en0 0   pwl(0 {vdd} {ten} {vdd} {ten + 20p} 0 {tenr} 0 {tenr + 20p} {vdd})
xbrst  rst rs0 vlg 0 sg13g2_buf_1
xben   en  en0 vlg 0 sg13g2_buf_1
xwrst  rst 0   cparasitic C=10f
xwen   en  0   cparasitic C=10f

vn3    n3  0   {b3*vdd}
vn2    n2  0   {b2*vdd}
vn1    n1  0   {b1*vdd}
vn0    n0  0   {b0*vdd}

* ----------------------------------------------------------------------------
* divider and its loads
* ----------------------------------------------------------------------------
xdiv vdd 0 clk rst en n3 n2 n1 n0 out state3 state2 state1 state0 divider

* out: the gates on the TDC's stop pin (first chain inverter and the pulse NAND) and 20 fF of wire
xlsp   vlg out vlg vlg sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
xlsn   0   out 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xlap   vlg out vlg vlg sg13_lv_pmos w=2u    l=0.13u ng=1 m=1
xlan   0   out 0   0   sg13_lv_nmos w=2u    l=0.13u ng=1 m=1
xwout  out 0   cparasitic C=20f

* state: the D input of a kit flop (dfrbp, 0.42/0.13 um each side) and 10 fF of wire on every bit
xln3 0 state3 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xlp3 vlg state3 vlg vlg sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xws3 state3 0 cparasitic C=10f
xln2 0 state2 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xlp2 vlg state2 vlg vlg sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xws2 state2 0 cparasitic C=10f
xln1 0 state1 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xlp1 vlg state1 vlg vlg sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xws1 state1 0 cparasitic C=10f
xln0 0 state0 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xlp0 vlg state0 vlg vlg sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xws0 state0 0 cparasitic C=10f

.options method=trap

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
set noaskquit
shell rm -f run_n15.txt run_n8.txt alln_* fmax_* sweep_* ensweep_*
set wr_singlescale
set wr_vecnames
option numdgt=7

* run 1: N = 15, 600 MHz, aligned restart
* The ring is stopped while rst is high. clk's source starts 0.33 ns after rst's, about 0.3 ns at the
* pins, inside the ring's shortest start latency (0.37 ns). en falls 0.3 period after counted rise 38
* and rises 24 periods later.
alterparam tck=1.6667n
alterparam trst=2n
alterparam tst=2.33n
let t1 = 2.33n + (38 + 0.3) * 1.6667n
let t2 = 2.33n + (62 + 0.6) * 1.6667n
alterparam ten=$&t1
alterparam tenr=$&t2
reset
tran 30p 120n uic
wrdata run_n15.txt v(clk) v(rst) v(en) v(out) v(state3) v(state2) v(state1) v(state0) v(xdiv.gclk) i(vdd)

* run 2: N = 8, the same restart; en falls in clk's low phase, 0.7 period after counted rise 21
alterparam b2=0
alterparam b1=0
alterparam b0=0
let t1 = 2.33n + (21 + 0.7) * 1.6667n
let t2 = 2.33n + (45 + 0.6) * 1.6667n
alterparam ten=$&t1
alterparam tenr=$&t2
reset
tran 30p 98n uic
wrdata run_n8.txt v(clk) v(rst) v(en) v(out) v(state3) v(state2) v(state1) v(state0) v(xdiv.gclk) i(vdd)

* runs 3: N = 9 .. 14, the same restart, no gating
alterparam ten=1
alterparam tenr=2
foreach n 9 10 11 12 13 14
  let bit2 = floor($n / 4) - 2 * floor($n / 8)
  let bit1 = floor($n / 2) - 2 * floor($n / 4)
  let bit0 = $n - 2 * floor($n / 2)
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  tran 40p 52n uic
  wrdata alln_$n v(clk) v(rst) v(out)
end

* runs 4: N = 15 at faster clocks, the same restart
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam trst=1.5n
alterparam tst=1.83n
foreach f 1.0 1.1 1.2 1.35 1.6 1.9 2.2 2.5
  let tck = 1e-9 / $f
  alterparam tck=$&tck
  reset
  let tend = 1.83n + 50 * tck
  let tstep = tck / 40
  tran $&tstep $&tend uic
  wrdata fmax_$f v(clk) v(rst) v(out)
end

* runs 5: N = 8, 600 MHz, clk running; rst falls near the source's sixth clk rise (offset in ps)
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam tck=1.6667n
alterparam tst=1.2n
foreach offset -400 -200 -120 -80 -60 -40 -30 -20 -10 0 10 20 30 50 100
  let trst = 1.2n + 5 * 1.6667n + $offset * 1p
  alterparam trst=$&trst
  reset
  tran 30p 40n uic
  wrdata sweep_$offset v(clk) v(rst) v(out) v(state3) v(state2) v(state1) v(state0) v(xdiv.gclk)
end

* runs 6: N = 8, 600 MHz, aligned restart; en falls at an offset (ps) from the source's twelfth clk
* rise and rises six periods later, at the same phase. The offsets close to -833 ps put en's edges on
* the clk fall, where the master latch takes en.
alterparam trst=2n
alterparam tst=2.33n
foreach offset -950 -900 -870 -850 -830 -810 -790 -760 -700 -600 -400 -200 -100 0
  let t1 = 2.33n + 11 * 1.6667n + $offset * 1p
  let t2 = t1 + 6 * 1.6667n
  alterparam ten=$&t1
  alterparam tenr=$&t2
  reset
  tran 30p 48n uic
  wrdata ensweep_$offset v(clk) v(rst) v(en) v(out) v(state3) v(state2) v(state1) v(state0) v(xdiv.gclk)
end
.endc
.end
