* ============================================================================
* dco_msb.sp  Fine DAC's MSB step against its mean LSB, one mismatch sample
* ============================================================================
* Cost: ~150 PSP devices x 4 operating points; a few CPU-seconds.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* iout into the DCC's PMOS diode, read through a 0 V source; it mirrors I_ref
viout pio iout 0
XLIO  pio pio vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* en = 1, byp = 0, ring stopped (run = 0): the DAC's sum is read as a current, code by code
* band 7 lies mid-range; the fine step does not depend on the band's own sources
.param f7=0 f6=0 f5=0 f4=0 f3=0 f2=0 f1=0 f0=0
ven  en    0 dc {vdd}
vbyp byp   0 0
vrun run   0 0
vb3  band3 0 0
vb2  band2 0 {vdd}
vb1  band1 0 {vdd}
vb0  band0 0 {vdd}
vf7  fine7 0 {vdd*f7}
vf6  fine6 0 {vdd*f6}
vf5  fine5 0 {vdd*f5}
vf4  fine4 0 {vdd*f4}
vf3  fine3 0 {vdd*f3}
vf2  fine2 0 {vdd*f2}
vf1  fine1 0 {vdd*f1}
vf0  fine0 0 {vdd*f0}
vdith dith 0 0
xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
* fine 0, 127, 128 and 255
compose codes values 0 127 128 255
let iv = vector(4)
let i = 0
while i < 4
  let rest = codes[i]
  let k = 0
  while k < 8
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam f$&k = $&bit
    let k = k + 1
  end
  reset
  op
  let iv[i] = i(viout)
  let i = i + 1
end
let lsb = (iv[3] - iv[0])/255
let step = (iv[2] - iv[1])/lsb
let lsbna = lsb*1e9
echo "fig_lsb_na = $&lsbna"
echo "fig_msb_step_lsb = $&step"
.endc
.end
