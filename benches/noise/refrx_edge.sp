* ============================================================================
* refrx_edge.sp  reference receiver: edge, then noise before the switch
* ============================================================================
* A 40 MHz source with 5 ns edges through 50 ohm of rppd; ref drives the TDC leaf's start, the logic's
* clock buffer and 20 fF of wire. After the transient a slow sweep finds the static
* rising threshold, where the input devices' noise is read from their operating points.
* Cost: ~420 PSP devices x ~2,000 points (10 ns at 5 ps) x 45 us = ~40 s.
.include header.spice
.include cells.spice

vdd  vdd 0 {vdd}
vsrc src 0 pwl(0 0 2n 0 7n {vdd} 20n {vdd})
vofs src2 src dc 0
xrs  src2 ref_in 0 rppd w=4e-6 l=0.78e-6 m=1 b=0
xrx  vdd 0 ref_in ref refrx

* loads: the TDC's start, the logic's clock buffer, wire
xtdc vdd 0 ref 0 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc
xbuf clkl ref vdd 0 sg13g2_buf_1
xwr  ref  0 cparasitic C=20f


.options method=trap
.control
tran 5p 10n 0 5p
set wr_singlescale
wrdata refrx_edge.dat v(ref_in) v(xrx.x) v(ref)
let vh = @vdd[dc] / 2
let vtop = @vdd[dc]
set vhv = "$&vh"
set vtopv = "$&vtop"
meas tran vin_at find v(ref_in) when v(ref)=vh rise=1
echo "vin_threshold = $&vin_at"
* static rising threshold from a slow sweep, and the input devices' operating points there
dc vofs 0 $vtopv 0.001
meas dc vtrip when v(xrx.x)=$vhv fall=1
echo "vin_static_threshold = $&vtrip"
* A fresh operating point lands on the branch with x low; a sweep that stops 5 mV short of the
* threshold leaves the devices on the branch the rising input leaves, and their values are read there.
let vstop = vtrip - 0.005
set stopv = "$&vstop"
dc vofs 0 $stopv 0.001
let vx_op = v(xrx.x)[length(v(xrx.x)) - 1]
echo "vx_op = $&vx_op"
foreach dev mn1 mn2 mn3
  foreach par ids gm sid sfl
    let val = @n.xrx.x{$dev}.nsg13_lv_nmos[{$par}]
    echo "rx_{$dev}_{$par} = $&val"
  end
end
foreach dev mp1 mp2 mp3
  foreach par ids gm sid sfl
    let val = @n.xrx.x{$dev}.nsg13_lv_pmos[{$par}]
    echo "rx_{$dev}_{$par} = $&val"
  end
end
.endc
.end
