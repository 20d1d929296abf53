* ============================================================================
* dco_powerup.sp  I_ref settling from power-up through the bypass
* ============================================================================
* Cost: ~190 PSP devices x ~8,000 points (adaptive, ring stopped) x 45 us = ~1 CPU-min; measured 0.11 to 0.23.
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
* byp follows vdd from power-up and falls at 3.2 us; en rises on the first reference edge after rst_n
* (300 ns in the reset bench), 322.5 ns, when the logic enters BIAS_WAIT; that edge also ends boot
* code: band 0, fine 128, the middle of SEARCH's first step; the ring stays stopped (run = 0)
* byp's dc value is 0, so the operating point is the unbypassed one the loop settles to
vbyp byp   0 dc 0 pwl(0 0 100n {vdd} 3.2u {vdd} 3.2001u 0)
ven  en    0 dc {vdd} pwl(0 0 322.5n 0 322.6n {vdd})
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
* reltol 1e-4: at 1e-3 the filtered gate node, then fed through about a MOhm of rppd, stopped its DC point 6 mV short (4 % of I_ref)
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps, as in the other DCO decks
optran 1 1 1 1u 1m 0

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
* I_ref at the first band trial and the first fine trial of SEARCH, counted from en (BIAS_WAIT's first
* cycle, 8 cycles): the band trial's window opens 11 reference cycles after en and counts 8 (597.5 to
* 797.5 ns), the fine trial's opens 51 cycles after en and counts 16 (1597.5 to 1997.5 ns); the error
* at each opening, then its mean over the window, which is what the count sees
compose topen values 597.5n 1597.5n
compose tclose values 797.5n 1997.5n
let k = 0
while k < 2
  let ta = topen[k]
  let tb = tclose[k]
  meas tran ia find i(viout) at=$&ta
  meas tran im avg i(viout) from=$&ta to=$&tb
  let ea = 100*(ia - ifinal)/ifinal
  let em = 100*(im - ifinal)/ifinal
  echo "iref_trial_pct = $&ea"
  echo "iref_trial_pct = $&em"
  let k = k + 1
end
* ngf - nb once byp's edge has settled: 0.2 us after the fall, short against R1 C1
meas tran vnga find v(xdco.ngf) at=3.4u
meas tran vnba find v(xdco.nb) at=3.4u
let after = 1e6*(vnga - vnba)
echo "byp_settled_offset_uv = $&after"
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
