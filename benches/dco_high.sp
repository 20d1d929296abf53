* ============================================================================
* dco_high.sp  DCO top of range, band 15 fine 255, on the bias leaf
* ============================================================================
* Cost: extracted DCO ~4,500 PSP devices x ~1,600 points (20 ps to 30 ns, and the DC point) x 45 us
* = ~5.4 CPU-min at most.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* iout into the DCC's PMOS diode
XLIO  iout iout vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
* out: divider clock input and DCC, about 20 fF
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls: en = 1, byp = 0, every band and fine bit high, run rises at 1 ns
* ----------------------------------------------------------------------------
vhi   hi 0 {vdd}
vlo   lo 0 0
vrun  run 0 pwl(0 0 1n 0 1.05n {vdd})
xdco vdd 0 ib hi run lo hi hi hi hi hi hi hi hi hi hi hi hi lo out iout dco
.nodeset v(xdco.x1)={vdd} v(xdco.x2)=0 v(xdco.x3)={vdd} v(out)=0

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* reltol 1e-4 and the 1-ms pseudo-transient fallback as in dco.sp: ngf sits behind about a MOhm of rppd
.options method=trap reltol=1e-4

.control
optran 1 1 1 1u 1m 0
let vh = @vdd[dc]/2
tran 20p 30n 0 20p
meas tran ta when v(out)=$&vh rise=3
meas tran tb when v(out)=$&vh rise=7
let fmhz = 4/(tb - ta)/1e6
echo "fig_f_high_mhz = $&fmhz"
.endc
.end
