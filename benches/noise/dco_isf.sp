* ============================================================================
* dco_isf.sp  DCO impulse sensitivity from charge kicks
* ============================================================================
* The kicks (10-ps triangles, one source a node: the ring nodes x1..x3 and the starvers' and the run
* switch's nodes sn, sp and sr1) and the stop time come from noise_run.spice. A kick's delay is read two
* rises of x1 after the rise before it, and the next kick follows; the kick-free periods before the first
* kick give the unperturbed period.
* Cost: ~170 PSP devices x ~53,000 points (200 a period, ~265 periods) x 3.5 ms measured = ~3.1 CPU-min.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

vrun run 0 pwl(0 0 0.2n 0 0.25n {vdd})

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
wrdata dco_isf.dat v(xdco.x1)
let points = length(time)
echo "time_points = $&points"
.endc
.end
