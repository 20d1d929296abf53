* ============================================================================
* dco_stop.sp  run or en falling at every phase of one period
* ============================================================================
* Cost: ~230 PSP devices x ~2,600 points (5 ps) x 45 us = ~27 s a case, ~35 cases a sweep and two
* sweeps; measured about 8 s a case, 9 to 10 CPU-min a corner.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XLIO  iout  iout  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* band 7 fine 166, 600.5 MHz at tt (the dith bench's code); byp = 0
* run rises at 1 ns; run falls at tr, en at te (both far away unless set)
.param tr=1 te=1
vbyp byp   0 0
vb3  band3 0 0
vb2  band2 0 {vdd}
vb1  band1 0 {vdd}
vb0  band0 0 {vdd}
vf7  fine7 0 {vdd}
vf6  fine6 0 0
vf5  fine5 0 {vdd}
vf4  fine4 0 0
vf3  fine3 0 0
vf2  fine2 0 {vdd}
vf1  fine1 0 {vdd}
vf0  fine0 0 0
vdi  dith  0 0

* run and en from kit buffers, as the logic drives them
vpr  prun 0 pwl(0 0 1n 0 1.05n {vdd} {tr} {vdd} {tr+50p} 0)
vpe  pen  0 pwl(0 {vdd} {te} {vdd} {te+50p} 0)
xbr  run  prun vdd 0 sg13g2_buf_1
xbe  en   pen  vdd 0 sg13g2_buf_1
XCR  run  0 cparasitic C=5f
XCE  en   0 cparasitic C=5f

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0

* free-running: the period, and the 3rd rise of out as the origin of the sweep
tran 5p 9n 0 5p
let vh = v(vdd)[0]/2
meas tran tedge when v(out)=$&vh rise=3
meas tran tper trig v(out) val=$&vh rise=2 targ v(out) val=$&vh rise=4
let period = tper/2
let pns = period*1e9
echo "period_ns = $&pns"

* phases in equal steps of at most 45 ps over one period; each case runs 2.5 periods past its fall
let cases = ceil(period/45p)
let step = period/cases
echo "phase_step_ps = $&step"
set origin = $&tedge
set stepv = $&step
set periodv = $&period
set casesv = $&cases
set appendwrite

* run falls, en held
set k = 0
repeat $casesv
  let ts = $origin + $k*$stepv
  let te = ts + 2.5*$periodv
  set tsv = $&ts
  set tev = $&te
  alterparam tr = $tsv
  reset
  tran 5p $tev 0 5p
  wrdata stop_run.txt v(out)
  echo "stop_run_at = $tsv"
  let kn = $k + 1
  set k = $&kn
end

* en falls, run held
alterparam tr = 1
set k = 0
repeat $casesv
  let ts = $origin + $k*$stepv
  let te = ts + 2.5*$periodv
  set tsv = $&ts
  set tev = $&te
  alterparam te = $tsv
  reset
  tran 5p $tev 0 5p
  wrdata stop_en.txt v(out)
  echo "stop_en_at = $tsv"
  let kn = $k + 1
  set k = $&kn
end
.endc
.end
