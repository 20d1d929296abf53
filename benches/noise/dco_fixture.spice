* ============================================================================
* dco_fixture.spice  DCO on its bias leaf, loaded, byp = 0
* ============================================================================
* The code (b3..b0, f7..f0) and the run pin come from noise_run.spice, written by scripts/noise.py.

vdd vdd 0 dc {vdd} ac 1

* bias leaf; the detector's sink into a copy of its input diode
xbias vdd 0 ib ibdet bias
xpdet ibdet ibdet vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* loads: the DCC's input diode on iout; divider and DCC pins and 150 um of wire on out
xpiout iout iout vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
xwout  out  0    cparasitic c=20f

* controls: the locked state, gate line filtered
ven   en    0 dc {vdd}
vbyp  byp   0 dc 0
vdith dith  0 dc 0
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

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco
