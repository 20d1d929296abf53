* ============================================================================
* dco_stop.sp  run or en falling 0.1 ns after a rise of out
* ============================================================================
* Cost: ~160 PSP devices x 3 runs x ~5,000 points (5 ps) x 45 us = ~1.8 CPU-min.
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
let vh = @vdd[dc]/2

* free-running: the 8th rise of out sets the stop time
tran 5p 16n 0 5p
meas tran tedge when v(out)=$&vh rise=8
meas tran tper trig v(out) val=$&vh rise=6 targ v(out) val=$&vh rise=7
let tstop = tedge + 0.1n
let tend = tedge + 8n
let pns = tper*1e9
echo "period_ns = $&pns"
* kept as strings: the next tran starts a new plot
set tsv = $&tstop
set tev = $&tend

* run falls 0.1 ns after the rise, en held
alterparam tr = $tsv
reset
tran 5p $tev 0 5p
wrdata stop_run.txt v(out)
echo "stop_run_at = $tsv"

* en falls 0.1 ns after the rise, run held
alterparam tr = 1
alterparam te = $tsv
reset
tran 5p $tev 0 5p
wrdata stop_en.txt v(out)
echo "stop_en_at = $tsv"
.endc
.end
