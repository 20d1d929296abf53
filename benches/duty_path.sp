* ============================================================================
* duty_path.sp  output-path duty against DCC code, real neighbours
* ============================================================================
* Cost: about 340 PSP devices (DCO 148, clock gate 88, DCC 39, dutydet 23, bias 25, divider clock
* input 12, outdrv 8) x about 12,000 points a frequency (180 ns, steps of at most 20 ps) x 45 us
* = 3 CPU-min a frequency, 6 CPU-min a run (measured 3.4 CPU-min a run at tt).
* The bias leaf feeds the DCO (en = run = 1, byp = 0, dith = 0) at a fixed band and fine code for 600 and
* then 320 MHz (codes.spice, written by scripts/pre_duty_path.py from model/held/CORNER.spice). The DCO's
* out drives the DCC, the divider's clock input and their wire; iout feeds the DCC's DACs. The DCC drives
* the clock gate (enabled), the gate drives outdrv, and clk_out carries the 1 pF spine and the detector.
* The DCC code y (rise = (y+1)>>1, fall = 31 - (y>>1), as dcc_trim sets it) steps in eight segments:
*   s0 y=31 (0-35 ns, the ring starts at 1 ns)   s1 y=0   s2 y=62   s3 y=16   s4 y=46   s5 y=24
*   s6 y=38   s7 y=31 (20 ns each from 35 ns)
* Duty is read at dco_out, dcc_out and clk_out over three whole cycles from 10 ns into each segment
* (25 ns into s0), from the vdd/2 crossings.
.include header.spice
.include cells.spice
.include codes.spice

* ----------------------------------------------------------------------------
* supply and bias
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ib_det bias

* ----------------------------------------------------------------------------
* DCO
* ----------------------------------------------------------------------------
.param b3=0 b2=1 b1=1 b0=1 f7=0 f6=1 f5=0 f4=0 f3=1 f2=0 f1=1 f0=1
ven   en    0 dc {vdd}
vbyp  byp   0 dc 0
vdith dith  0 dc 0
vrun  run   0 pwl(0 0 1n 0 1.05n {vdd})
vb3   band3 0 dc {vdd*b3}
vb2   band2 0 dc {vdd*b2}
vb1   band1 0 dc {vdd*b1}
vb0   band0 0 dc {vdd*b0}
vf7   fine7 0 dc {vdd*f7}
vf6   fine6 0 dc {vdd*f6}
vf5   fine5 0 dc {vdd*f5}
vf4   fine4 0 dc {vdd*f4}
vf3   fine3 0 dc {vdd*f3}
vf2   fine2 0 dc {vdd*f2}
vf1   fine1 0 dc {vdd*f1}
vf0   fine0 0 dc {vdd*f0}
xdco  vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith dco_out iout dco

* divider's clock input: its input inverter, and the gates it drives on clk and clkb
.subckt divider_clock_load vdd vss clk
XMPK clkb clk  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 m=1
XMNK clkb clk  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XCP1 vdd  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XCP2 vdd  clk  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
XCN1 vss  clk  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=3
XCP3 vdd  clkb vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=1 m=1
XCP4 vdd  clkb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XCN2 vss  clkb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=2
.ends
xdiv  vdd 0 dco_out divider_clock_load
xw_dco dco_out 0 cparasitic c=15f

* ----------------------------------------------------------------------------
* output path, as wardco_outpath
* ----------------------------------------------------------------------------
vrise4 rise4 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0 135n 0 135.05n {vdd} 180n {vdd})
vrise3 rise3 0 pwl(0 0 55n 0 55.05n {vdd} 95n {vdd} 95.05n 0 115n 0 115.05n {vdd} 135n {vdd} 135.05n 0 180n 0)
vrise2 rise2 0 pwl(0 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0 95n 0 95.05n {vdd} 135n {vdd} 135.05n 0 180n 0)
vrise1 rise1 0 pwl(0 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0 135n 0 135.05n {vdd} 155n {vdd} 155.05n 0 180n 0)
vrise0 rise0 0 pwl(0 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0 135n 0 135.05n {vdd} 155n {vdd} 155.05n 0 180n 0)
vfall4 fall4 0 pwl(0 {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd} 95n {vdd} 95.05n 0 115n 0 115.05n {vdd} 135n {vdd} 135.05n 0 155n 0 155.05n {vdd} 180n {vdd})
vfall3 fall3 0 pwl(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0 135n 0 135.05n {vdd} 155n {vdd} 155.05n 0 180n 0)
vfall2 fall2 0 pwl(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd} 95n {vdd} 95.05n 0 135n 0 135.05n {vdd} 155n {vdd} 155.05n 0 180n 0)
vfall1 fall1 0 pwl(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd} 95n {vdd} 95.05n 0 115n 0 115.05n {vdd} 135n {vdd} 135.05n 0 180n 0)
vfall0 fall0 0 pwl(0 0 35n 0 35.05n {vdd} 55n {vdd} 55.05n 0 75n 0 75.05n {vdd} 95n {vdd} 95.05n 0 115n 0 115.05n {vdd} 135n {vdd} 135.05n 0 180n 0)
xdcc  vdd 0 iout dco_out rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 dcc_out dcc
xgate vdd 0 dcc_out vdd vdd gclk clkgate
xout  vdd 0 gclk clk_out outdrv
xw_dcc dcc_out 0 cparasitic c=10f
xw_gck gclk    0 cparasitic c=10f
cspine clk_out 0 1p

* detector on clk_out; div is held low, which leaves its latch reset and its RC on clk_out
xdet  vdd 0 ib_det clk_out 0 duty_q dutydet
xw_dq duty_q 0 cparasitic c=15f

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.csparam code_band_600={band_600}
.csparam code_fine_600={fine_600}
.csparam code_band_320={band_320}
.csparam code_fine_320={fine_320}
.options method=trap reltol=1e-4
.save v(dco_out) v(dcc_out) v(clk_out)

.control
* the DCO's gate line has an 80-us R1 C1: a failed DC point comes from a long pseudo-transient, as in dco.sp
optran 1 1 1 1u 1m 0
let vh = @vdd[dc]/2
compose mhzv  values 600 320
let bandv = vector(2)
let finev = vector(2)
let bandv[0] = code_band_600
let finev[0] = code_fine_600
let bandv[1] = code_band_320
let finev[1] = code_fine_320
compose yv    values 31 0 62 16 46 24 38 31
compose startv values 25n 45n 65n 85n 105n 125n 145n 165n
let i = 0
while i < 2
  destroy all
  setplot const
  let mhz = mhzv[i]
  let k = 0
  let rest = bandv[i]
  while k < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$&k = $&bit
    let k = k + 1
  end
  let k = 0
  let rest = finev[i]
  while k < 8
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam f$&k = $&bit
    let k = k + 1
  end
  reset
  tran 10p 180n 0 20p
  meas tran ta when v(dco_out)=$&vh rise=1 td=25n
  meas tran tb when v(dco_out)=$&vh rise=7 td=25n
  let fmhz = 6/(tb - ta)/1e6
  let bnd = bandv[i]
  let fin = finev[i]
  echo "fig_code_band_{$&mhz} = $&bnd"
  echo "fig_code_fine_{$&mhz} = $&fin"
  echo "fig_f_mhz_{$&mhz} = $&fmhz"
  let s = 0
  while s < 8
    let t0 = startv[s]
    let y = yv[s]
    foreach node dco_out dcc_out clk_out
      meas tran r1 when v($node)=$&vh rise=1 td=$&t0
      meas tran f1 when v($node)=$&vh fall=1 td=$&r1
      meas tran r2 when v($node)=$&vh rise=1 td=$&f1
      meas tran f2 when v($node)=$&vh fall=1 td=$&r2
      meas tran r3 when v($node)=$&vh rise=1 td=$&f2
      meas tran f3 when v($node)=$&vh fall=1 td=$&r3
      meas tran r4 when v($node)=$&vh rise=1 td=$&f3
      let duty = 100*(f1 - r1 + f2 - r2 + f3 - r3)/(r4 - r1)
      echo "fig_duty_{$&mhz}_s{$&s}_y{$&y}_$node = $&duty"
    end
    let s = s + 1
  end
  let i = i + 1
end
.endc
.end
