* ============================================================================
* inject.sp  DCO frequency modulation from a known injected current
* ============================================================================
* The code, the injected sources (a 1 MHz sine and a tone near f0 + 5 MHz beside one device, or into
* vs) and the step come from noise_run.spice, written by scripts/noise_inject.py. Run by hand only.
* Cost: ~170 PSP devices x ~77,000 points (64 a period, 2.05 us) x 3.5 ms = ~4.5 CPU-min.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

vrun run 0 pwl(0 0 0.2n 0 0.25n {vdd})

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps
optran 1 1 1 1u 1m 0
save v(out)
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
wrdata inject.dat v(out)
let points = length(time)
echo "time_points = $&points"
.endc
.end
