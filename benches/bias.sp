* ============================================================================
* bias.sp  bias sinks on their real and ideal loads
* ============================================================================
* Cost: 85 PSP devices x ~2,100 time points x 45 us = ~8 s CPU (3 to 4 s measured).
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supplies, 0 V to vdd in 100 ns
* ----------------------------------------------------------------------------
* vdd feeds the leaf under test alone, so its current is the leaf's power;
* vddi feeds the two copies on ideal loads.
vdd  vdd  0 pwl(0 0 100n {vdd})
vddi vddi 0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* leaf on replicas of the DCO's and the detector's diodes
* ----------------------------------------------------------------------------
xbias vdd 0 ndco ndet bias
vsdco pdco ndco 0
vsdet pdet ndet 0
XLDCO pdco pdco vdd vdd sg13_lv_pmos w=45u l=2u  ng=150 m=1
XLDET pdet pdet vdd vdd sg13_lv_pmos w=4u  l=0.5u ng=1  m=1

* ----------------------------------------------------------------------------
* copies on ideal loads
* ----------------------------------------------------------------------------
* ib_dco held at the diode's own voltage, copied from pdco
xfix  vddi 0 fdco fdet bias
efix  fdco 0 pdco 0 1
XFDET fdet fdet vddi vddi sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* ib_dco held at 0.6 V, ramped with the supply
xlow  vddi 0 ldco ldet bias
vlow  ldco 0 pwl(0 0 100n 0.6)
XLLDET ldet ldet vddi vddi sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
.options method=trap
.tran 1n 2u 0 1n

.meas tran i_dco_a     avg i(vsdco) from=1.5u to=2u
.meas tran i_det_a     avg i(vsdet) from=1.5u to=2u
.meas tran i_fix_a     avg i(efix)  from=1.5u to=2u
.meas tran i_low_a     avg i(vlow)  from=1.5u to=2u
.meas tran v_dco       avg v(pdco)  from=1.5u to=2u
.meas tran v_det       avg v(pdet)  from=1.5u to=2u
.meas tran i_vdd_a     avg i(vdd)   from=1.5u to=2u
.meas tran v_vdd       avg v(vdd)   from=1.5u to=2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata bias_start.dat i(vsdco) i(vsdet)
.endc
.end
