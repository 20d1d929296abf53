* ============================================================================
* dco_powerup.sp  I_ref settling from power-up through the bypass
* ============================================================================
* Cost: ~160 PSP devices x ~8,000 points (adaptive, ring stopped) x 45 us = ~1 CPU-min; measured 0.07.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
* vdd ramps from 0 V in 100 ns; its dc value serves the settled operating point
vdd   vdd 0 dc {vdd} pwl(0 0 100n {vdd})
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* iout into the DCC's PMOS diode, read through a 0 V source
viout pio iout 0
XLIO  pio pio vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls, as the logic drives them
* ----------------------------------------------------------------------------
* byp follows vdd from power-up and falls at 3.2 us; en rises after reset (0.3 us) and BIAS_WAIT (0.2 us)
* code: band 0, fine 128, the middle of SEARCH's first step; the ring stays stopped (run = 0)
* byp's dc value is 0, so the operating point is the unbypassed one the loop settles to
vbyp byp   0 dc 0 pwl(0 0 100n {vdd} 3.2u {vdd} 3.2001u 0)
ven  en    0 dc {vdd} pwl(0 0 0.5u 0 0.5001u {vdd})
vrun run   0 0
vb3  band3 0 0
vb2  band2 0 0
vb1  band1 0 0
vb0  band0 0 0
vf7  fine7 0 dc {vdd} pwl(0 0 100n {vdd})
vf6  fine6 0 0
vf5  fine5 0 0
vf4  fine4 0 0
vf3  fine3 0 0
vf2  fine2 0 0
vf1  fine1 0 0
vf0  fine0 0 0
vdi  dith  0 0

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco

* ac probe of the filtered node, no dc current; it reaches the leaf's own net ngf by its flattened name
iprobe 0 xdco.ngf dc 0 ac 1

* Gear, not trap: with 5 ns steps trap's undamped capacitor currents read as a 1 % drift of i(viout)
* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
* ----------------------------------------------------------------------------
* settled point with byp = 0, and the bypassed one
* ----------------------------------------------------------------------------
op
let ifinal = i(viout)
let iua = ifinal*1e6
let offset = 1e6*(v(xdco.ngf) - v(xdco.nb))
let vsupply = v(vdd)
echo "iref_final_ua = $&iua"
echo "filter_offset_uv = $&offset"
set ifs = "$&ifinal"
set vsup = "$&vsupply"
ac lin 1 1 1
let zopen = real(v(xdco.ngf) - v(xdco.nb))
set zo = "$&zopen"

alter vbyp dc = $vsup
op
let ibyp = i(viout)
let shift = 100*(ibyp - $ifs)/$ifs
echo "iref_bypassed_pct = $&shift"
ac lin 1 1 1
let zshut = real(v(xdco.ngf) - v(xdco.nb))
* the bypass alone, with R's own conductance taken out
let rk = 1e-3/(1/zshut - 1/$zo)
echo "bypass_kohm = $&rk"
alter vbyp dc = 0

* ----------------------------------------------------------------------------
* power-up, then the drift after byp's fall
* ----------------------------------------------------------------------------
tran 1n 8.2u 0 5n
let ifinal = $ifs
meas tran i3 find i(viout) at=3u
let err3 = 100*abs(i3 - ifinal)/ifinal
echo "iref_err_pct = $&err3"
let k = 0
compose tprint values 1u 1.5u 2u 2.5u
while k < 4
  let tp = tprint[k]
  meas tran ik find i(viout) at=$&tp
  let ek = 100*abs(ik - ifinal)/ifinal
  echo "iref_err_t_pct = $&ek"
  let k = k + 1
end
* drift against the byp = 0 point, 1, 2 and 5 us after byp's fall
let k = 0
compose tdrift values 4.2u 5.2u 8.2u
while k < 3
  let tp = tdrift[k]
  meas tran id find i(viout) at=$&tp
  let dk = 100*(id - ifinal)/ifinal
  echo "iref_drift_pct = $&dk"
  let k = k + 1
end
.endc
.end
