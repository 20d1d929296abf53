* ============================================================================
* dco_freq.sp  DCO frequency, branch current and gates at one code
* ============================================================================
* Cost: ~170 PSP devices x ~1,000 points (20 ns at 20 ps) x 45 us = ~8 s.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

* ring started from its stopped state after the operating point
vrun run 0 pwl(0 0 0.2n 0 0.25n {vdd})

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
op
let iref_ua = @n.xdco.xmnd.nsg13_lv_nmos[ids] * 1e6
echo "iref_ua = $&iref_ua"
let vs_v = v(xdco.vs)
let vp_v = v(xdco.vp)
echo "vs_v = $&vs_v"
echo "vp_v = $&vp_v"
tran 20p $&tstop 0 20p
set wr_singlescale
wrdata dco_freq.dat v(out)
.endc
.end
