* ============================================================================
* dco_supply_step.sp  I_ref after a 10 mV supply step, gate line filtered
* ============================================================================
* Cost: ~160 PSP devices x ~3,000 points (adaptive, ring stopped) x 45 us = ~0.4 CPU-min.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
* vdd steps up 10 mV in 1 ns at 10 us, from the settled byp = 0 point
vdd   vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.001u {vdd+0.01})
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
viout pio iout 0
XLIO  pio pio vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls: locked state at band 0, fine 128, ring stopped
* ----------------------------------------------------------------------------
vbyp byp   0 0
ven  en    0 dc {vdd}
vrun run   0 0
vb3  band3 0 0
vb2  band2 0 0
vb1  band1 0 0
vb0  band0 0 0
vf7  fine7 0 dc {vdd}
vf6  fine6 0 0
vf5  fine5 0 0
vf4  fine4 0 0
vf3  fine3 0 0
vf2  fine2 0 0
vf1  fine1 0 0
vf0  fine0 0 0
vdi  dith  0 0

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
tran 2n 70u 0 20n
meas tran ibefore find i(viout) at=9.9u
meas tran imax max i(viout) from=10u to=70u
meas tran imin min i(viout) from=10u to=70u
let up = 100*(imax - ibefore)/ibefore
let down = 100*(imin - ibefore)/ibefore
echo "fig_step_max_pct = $&up"
echo "fig_step_min_pct = $&down"
let k = 0
compose tafter values 10.1u 11u 20u 40u 69.9u
while k < 5
  let tp = tafter[k]
  meas tran ik find i(viout) at=$&tp
  let dk = 100*(ik - ibefore)/ibefore
  echo "move_pct = $&dk"
  let k = k + 1
end
.endc
.end
