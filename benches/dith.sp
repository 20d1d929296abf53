* ============================================================================
* dith.sp  dither toggle kick against its static step
* ============================================================================
* Cost: ~140 PSP devices x 2 x 34,000 points (670 ns at 20 ps) x 45 us = ~7.2 CPU-min a code, two
* codes, plus ~10 short runs of 130 ns that find the codes (~2.8 CPU-min; 130 ns holds eight periods
* at 100 MHz, band 0 at ss, -40 C): ~17 CPU-min a corner; measured 5.8-7.0 with 70-ns short runs.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0    {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XLIO  iout  iout  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* locked state: byp = 0, the filter in; run rises at 1 ns
.param b3=0 b2=0 b1=0 b0=0 f7=0 f6=0 f5=0 f4=0 f3=0 f2=0 f1=0 pd=0 pf=0
ven  en    0 {vdd}
vbyp byp   0 0
vrun run   0 pwl(0 0 1n 0 1.05n {vdd})
vb3  band3 0 {vdd*b3}
vb2  band2 0 {vdd*b2}
vb1  band1 0 {vdd*b1}
vb0  band0 0 {vdd*b0}
vf7  fine7 0 {vdd*f7}
vf6  fine6 0 {vdd*f6}
vf5  fine5 0 {vdd*f5}
vf4  fine4 0 {vdd*f4}
vf3  fine3 0 {vdd*f3}
vf2  fine2 0 {vdd*f2}
vf1  fine1 0 {vdd*f1}

* dith and fine0 from kit buffers, as registered on ref's rise (40 MHz)
* dith: one isolated pair (40-65 ns), four pairs at 1/2 (120-320 ns), held 1 (370-520 ns)
* fine0: held 1 from 520 ns, the static step that dith is compared with
* The isolated pair stands for one 1.6 us period of the 1/64 pattern: it is read 54 ns after its end,
* and the ring settles from a code step within 9 ns.
vpd  pdith 0 pwl(0 0 40n 0 40.1n {vdd*pd} 65n {vdd*pd} 65.1n 0
+ 120n 0 120.1n {vdd*pd} 145n {vdd*pd} 145.1n 0 170n 0 170.1n {vdd*pd} 195n {vdd*pd} 195.1n 0
+ 220n 0 220.1n {vdd*pd} 245n {vdd*pd} 245.1n 0 270n 0 270.1n {vdd*pd} 295n {vdd*pd} 295.1n 0
+ 370n 0 370.1n {vdd*pd} 520n {vdd*pd} 520.1n 0)
vpf  pfine 0 pwl(0 0 520n 0 520.1n {vdd*pf})
xbd  dith  pdith vdd 0 sg13g2_buf_1
xbf  fine0 pfine vdd 0 sg13g2_buf_1
XCD  dith  0 cparasitic C=5f
XCF  fine0 0 cparasitic C=5f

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
* targets: near 320 MHz in band 0, near 600 MHz in the band found for it
* every vector is made here, in the const plot, so that destroy all keeps it
compose target values 320 600
compose ends values 0 254
let fend = vector(2)
let t = 0
let ftarget = 0
let blo = 0
let bhi = 0
let bmid = 0
let fmid = 0
let band = 0
let code = 0
let k = 0
let rest = 0
let bit = 0
let e = 0
let r = 0
while t < 2
  let ftarget = target[t]

  * band: the last whose fine 0 runs at or below the target (bisection; band 0 for 320 MHz)
  let blo = 0
  let bhi = 16
  if ftarget > 400
    while bhi - blo > 0
      let bmid = floor((blo + bhi)/2)
      destroy all
      setplot const
      let k = 0
      let rest = bmid
      while k < 4
        let bit = rest - 2*floor(rest/2)
        let rest = floor(rest/2)
        alterparam b$&k = $&bit
        let k = k + 1
      end
      alterparam f7 = 0
      alterparam f6 = 0
      alterparam f5 = 0
      alterparam f4 = 0
      alterparam f3 = 0
      alterparam f2 = 0
      alterparam f1 = 0
      alterparam pd = 0
      alterparam pf = 0
      reset
      tran 20p 130n 0 20p
      meas tran ta when v(out)=$&vh rise=3
      meas tran tb when v(out)=$&vh rise=7
      let fmid = 4/(tb - ta)/1e6
      if fmid > ftarget
        let bhi = bmid
      else
        let blo = bmid + 1
      end
    end
    let blo = max(blo - 1, 0)
  end
  let band = blo
  let k = 0
  let rest = band
  while k < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$&k = $&bit
    let k = k + 1
  end

  * fine: interpolated between fine 0 and fine 254 of the band, rounded to an even code (fine0 = 0)
  let e = 0
  while e < 2
    destroy all
    setplot const
    let k = 1
    let rest = floor(ends[e]/2)
    while k < 8
      let bit = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      alterparam f$&k = $&bit
      let k = k + 1
    end
    reset
    tran 20p 130n 0 20p
    meas tran ta when v(out)=$&vh rise=3
    meas tran tb when v(out)=$&vh rise=8
    let fend[e] = 5/(tb - ta)/1e6
    let e = e + 1
  end
  let code = 2*floor(127*(ftarget - fend[0])/(fend[1] - fend[0]) + 0.5)
  let code = min(max(code, 0), 254)
  echo "dith_band = $&band"
  echo "dith_fine = $&code"

  * reference run (dith = fine0 = 0) and pattern run, edges of out written for post_dith.py
  let r = 0
  while r < 2
    destroy all
    setplot const
    let k = 1
    let rest = floor(code/2)
    while k < 8
      let bit = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      alterparam f$&k = $&bit
      let k = k + 1
    end
    alterparam pd = $&r
    alterparam pf = $&r
    reset
    tran 20p 670n 0 20p
    meas tran fcheck when v(out)=$&vh rise=20
    set wr_singlescale
    wrdata dith$&t$&r v(out) v(xdco.pg)
    let r = r + 1
  end
  let t = t + 1
end
.endc
.end
