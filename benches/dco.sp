* ============================================================================
* dco.sp  DCO range, design-target codes and fine step on the bias leaf
* ============================================================================
* Cost: ~140 PSP devices x ~53,000 points (20 ps; each run stops ~7 periods after its third edge)
* x 45 us = ~5.6 CPU-min; measured in doc/datasheet.md.
* scripts/bench.py runs section 1 as four concurrent parts, then sections 2 and 3 once (part.spice).
.include header.spice
.include cells.spice
.include part.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* iout into the DCC's PMOS diode, read through a 0 V source
viout pio iout 0
XLIO  pio pio vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
* out: divider clock input and DCC, about 20 fF
XCOUT out 0 cparasitic C=20f
* ac probe for the filter run only
iprobe ib 0 dc 0 ac 1n

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* en = 1, byp = 0 (the operating point the loop runs at); run rises at tr so each run starts the ring from its stopped state
.param bp=0 tr=1n ts=1 b3=0 b2=0 b1=0 b0=0
.param f7=0 f6=0 f5=0 f4=0 f3=0 f2=0 f1=0 f0=0
.param g7=0 g6=0 g5=0 g4=0 g3=0 g2=0 g1=0 g0=0
ven en 0 dc {vdd}
vbyp byp 0 dc {vdd*bp}
vrun run 0 pwl(0 0 {tr} 0 {tr+50p} {vdd})
vb3 band3 0 dc {vdd*b3}
vb2 band2 0 dc {vdd*b2}
vb1 band1 0 dc {vdd*b1}
vb0 band0 0 dc {vdd*b0}
* fine bit k holds fk until ts, then steps to gk within 50 ps (gk = fk except in the step run)
vf7 fine7 0 pwl(0 {vdd*f7} {ts} {vdd*f7} {ts+50p} {vdd*g7})
vf6 fine6 0 pwl(0 {vdd*f6} {ts} {vdd*f6} {ts+50p} {vdd*g6})
vf5 fine5 0 pwl(0 {vdd*f5} {ts} {vdd*f5} {ts+50p} {vdd*g5})
vf4 fine4 0 pwl(0 {vdd*f4} {ts} {vdd*f4} {ts+50p} {vdd*g4})
vf3 fine3 0 pwl(0 {vdd*f3} {ts} {vdd*f3} {ts+50p} {vdd*g3})
vf2 fine2 0 pwl(0 {vdd*f2} {ts} {vdd*f2} {ts+50p} {vdd*g2})
vf1 fine1 0 pwl(0 {vdd*f1} {ts} {vdd*f1} {ts+50p} {vdd*g1})
vf0 fine0 0 pwl(0 {vdd*f0} {ts} {vdd*f0} {ts+50p} {vdd*g0})

* the DCO's own supply current, read through a 0 V source
vdco  vdco vdd 0
vdith dith 0 0
xdco vdco 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco
* the stopped ring (run = 0 at DC) as the DC solve's first guess: from the default guess the gmin
* stepping passed a singular matrix at sf, 27 C, band 2 (same solution either way)
.nodeset v(xdco.x1)={vdd} v(xdco.x2)=0 v(xdco.x3)={vdd} v(xdco.ob1)=0 v(xdco.ob2)={vdd} v(xdco.ob2t)={vdd}
+ v(out)=0 v(xdco.runl)=0 v(xdco.gonl)={vdd}

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4

.control
* when Newton, gmin and source stepping all fail, the DC point comes from a pseudo-transient; it runs
* 1 ms in 1-us steps (default 10 us in 100 ns), since R1 C1 of the gate line is about 80 us and a 10-us
* run left ngf at 0.05 V in place of 0.50 V (band 3 and 4 at ss, -40 C)
optran 1 1 1 1u 1m 0
let vh = @vdd[dc]/2
* ---- 1: fine 0 and 255 of every band, then the design-target codes (15, 207) and (0, 48); this part
* runs the codes first to last - 1
compose bandv values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15 15 0
compose finev values 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 0 255 207 48
* each run stops 7.5 periods past 3 ns at 3/4 of an earlier code's frequency (fine 0 of band 0 for
* (0, 48)), or at 70 ns where this part has not run that code; too short a run fails its measure
compose prior values 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0
let ncode = length(bandv)
let fv = vector(ncode)*0
let i = first
while i < last
  destroy all
  setplot const
  let bnd = bandv[i]
  let fin = finev[i]
  let k = 0
  let rest = bnd
  while k < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$&k = $&bit
    let k = k + 1
  end
  let k = 0
  let rest = fin
  while k < 8
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam f$&k = $&bit
    alterparam g$&k = $&bit
    let k = k + 1
  end
  let tstop = 70n
  if fv[prior[i]] > 0
    let tstop = 3n + 7.5/(0.75*fv[prior[i]]*1e6)
  end
  reset
  tran 20p $&tstop 0 20p
  meas tran tlat trig v(run) val=$&vh rise=1 targ v(out) val=$&vh rise=1
  meas tran ta when v(out)=$&vh rise=3
  meas tran tb when v(out)=$&vh rise=7
  meas tran isup avg i(vdco) from=ta to=tb
  meas tran iiout avg i(viout) from=ta to=tb
  let fmhz = 4/(tb - ta)/1e6
  let fv[i] = fmhz
  let pmw = -isup*@vdd[dc]*1e3
  let iua = iiout*1e6
  let latps = tlat*1e12
  echo "code_band = $&bnd"
  echo "code_fine = $&fin"
  echo "code_f_mhz = $&fmhz"
  echo "code_p_mw = $&pmw"
  echo "code_iout_ua = $&iua"
  echo "code_lat_ps = $&latps"
  let i = i + 1
end

* ---- 2: at the band holding 600 MHz (600 nearest its middle) and the fine code c600 there, both
* chosen by scripts/pre_dco.py from section 1's frequencies
if tail > 0
destroy all
setplot const
if nohold > 0
  echo "no_band_holds_600 = 1"
end
let b600 = band600
let c600 = fine600
let cm = max(c600 - 32, 0)
let cp = min(c600 + 32, 255)
let cl = max(c600 - 16, 0)
let ch = min(c600 + 16, 255)
echo "b600 = $&b600"
echo "c600 = $&c600"
* runs: c600 (power, iout), c600 -16 and +16 (local K_fine), and a step from c600-32 to c600+32 at 25 ns
compose finea values $&c600 $&cl $&ch $&cm
compose fineb values $&c600 $&cl $&ch $&cp
let i = 0
while i < 4
  destroy all
  setplot const
  let k = 0
  let rest = b600
  while k < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$&k = $&bit
    let k = k + 1
  end
  let k = 0
  let resta = finea[i]
  let restb = fineb[i]
  while k < 8
    let bit = resta - 2*floor(resta/2)
    let resta = floor(resta/2)
    alterparam f$&k = $&bit
    let bit = restb - 2*floor(restb/2)
    let restb = floor(restb/2)
    alterparam g$&k = $&bit
    let k = k + 1
  end
  if i < 3
    alterparam ts = 1
    reset
    tran 20p 30n 0 20p
    meas tran ta when v(out)=$&vh rise=3
    meas tran tb when v(out)=$&vh rise=13
    meas tran isup avg i(vdco) from=ta to=tb
    meas tran iiout avg i(viout) from=ta to=tb
    let fmhz = 10/(tb - ta)/1e6
    let pmw = -isup*@vdd[dc]*1e3
    let iua = iiout*1e6
    let fcode = finea[i]
    echo "near_fine = $&fcode"
    echo "near_f_mhz = $&fmhz"
    echo "near_p_mw = $&pmw"
    echo "near_iout_ua = $&iua"
  else
    alterparam ts = 25n
    reset
    tran 20p 60n 0 20p
    echo "step_from = $&cm"
    echo "step_to = $&cp"
    echo "step_ts_ns = 25"
    let k = 1
    while k <= 20
      meas tran te when v(out)=$&vh rise=$&k td=15n
      let tens = te*1e9
      echo "step_edge_ns = $&tens"
      let k = k + 1
    end
  end
  let i = i + 1
end

* ---- 3: the gate-line filter with byp = 0: pole of v(ngf)/v(nb), R1 into C1
destroy all
setplot const
alterparam bp = 0
reset
ac dec 20 1k 10meg
let hpg = db(v(xdco.ngf)/v(xdco.nb))
meas ac fpole when hpg=-3 fall=1
let fpk = fpole/1e3
echo "filter_pole_khz = $&fpk"
end
.endc
.end
