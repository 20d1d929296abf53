Wardco reset bench: the whole transistor loop from power-up to lock, N = 8 (row reset_lock)
* ============================================================================
* reset.sp  power-up, search, acquisition, calibration and lock in transistors
* ============================================================================
* Every loop block is a transistor leaf (wardco_loop in spice/wardco.spice) and the logic runs through
* d_cosim. The output path (DCC, gate, driver, detector) is left out because no loop signal passes
* through it; its input stages stay as loads on dco_out, iout and ib_det. The loop bench keeps it.
*
* Stimulus: vdd ramped from 0 V in 100 ns; 40 MHz reference with 5 ns edges through 50 ohm; rst_n
* released at 300 ns; N = 8 written to address 0 on the ref edge at 347.5 ns (BIAS_WAIT: the write only
* sets N). The run stops at lock; lock_us is rst_n's release to lock.
*
* Time step at most 60 ps (52 points a 320 MHz cycle) with SPICE's default truncation tolerance
* (xtrtol, below): a 100 ps cap failed with "Timestep too small".
* Cost: about 560 PSP devices x 18,000 time points a simulated us x 45 us = 7.6 CPU-min a us; lock near
* 6 us is about 50 CPU-min.
.include header.spice
* lock and the logic's outputs: the corner's vdd/2, the threshold of the bridges into the logic
.csparam vhalf={vdd/2}
.include cells.spice
.include root/spice/wardco_analog.spice
.include root/spice/wardco.spice
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
vdd  vdd     0 pwl(0 0 100n {vdd})
vref ref_src 0 pulse(0 {vdd} 20n 5n 5n 7.5n 25n)
rref ref_src ref_in 50
vrst rst_n   0 pwl(0 0 300n 0 300.1n {vdd})
vstb standby 0 0
vwe  reg_we  0 pwl(0 0 335n 0 335.1n {vdd} 360n {vdd} 360.1n 0)
vlo  reg_lo  0 0
vhi  reg_hi  0 {vdd}

* N = 8 at address 0
xpll vdd 0 ref_in rst_n standby reg_we reg_lo reg_lo reg_lo reg_lo
+ reg_lo reg_lo reg_lo reg_lo reg_hi reg_lo reg_lo reg_lo lock ready lol st3 st2 st1 st0 wardco_loop

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* default reltol: the logic holds byp = 1 at the DC point (RESET), so the gate line's filter is shorted
* there; reltol 1e-4 is kept for the DCO benches that solve a DC point at byp = 0
.options method=trap
.tran 20p 8.5u 0 60p
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
* ngspice lowers trtol to 1 whenever XSPICE devices are present; that took more points than the cap
set xtrtol=7
stop when v(lock) gt $&vhalf
run
meas tran t_lock when v(lock)=vhalf rise=1
let lock_us = (t_lock - 300.05e-9) * 1e6
echo "lock_us = $&lock_us"

* I_ref's error at byp's fall: the filtered node ngf against the diode node nb that the bypass held it
* to; the filter then holds this offset. Converted with gm/Id = 7.3 /V of MNF, the NMOS that drives the
* pg diode from ngf (its .op at tt on the DCO leaf, band 7 fine 132).
* The offset is averaged over 20 to 45 ns after byp's vdd/2 crossing (a ref cycle), after the edge has
* settled. At the crossing nb carries the switch's charge: 7.0 to 9.3 mV on the DCO leaf with a 30 ps
* fall (tt, ss, ff at -40, 27 and 125 C), decaying to under 4 uV in 5 ns and under 3 uV in 10 ns.
meas tran t_byp when v(xpll.byp)=vhalf fall=1
let t_from = t_byp + 20n
let t_to = t_byp + 45n
let filter_gap = v(xpll.xcore.xdco.ngf) - v(xpll.xcore.xdco.nb)
meas tran gap_at avg filter_gap from=$&t_from to=$&t_to
let byp_us = (t_byp - 300.05e-9) * 1e6
let filter_offset_uv = gap_at * 1e6
let iref_err_pct = abs(gap_at) * 7.3 * 100
echo "byp_fall_us = $&byp_us"
echo "byp_filter_offset_uv = $&filter_offset_uv"
echo "byp_iref_err_pct = $&iref_err_pct"

* codes at lock
let last = length(time) - 1
let fine_code = (v(xpll.fine7)[last] gt vhalf)*128 + (v(xpll.fine6)[last] gt vhalf)*64 + (v(xpll.fine5)[last] gt vhalf)*32 + (v(xpll.fine4)[last] gt vhalf)*16 + (v(xpll.fine3)[last] gt vhalf)*8 + (v(xpll.fine2)[last] gt vhalf)*4 + (v(xpll.fine1)[last] gt vhalf)*2 + (v(xpll.fine0)[last] gt vhalf)
let band_code = (v(xpll.band3)[last] gt vhalf)*8 + (v(xpll.band2)[last] gt vhalf)*4 + (v(xpll.band1)[last] gt vhalf)*2 + (v(xpll.band0)[last] gt vhalf)
let npts = length(time)
echo "locked_fine = $&fine_code"
echo "locked_band = $&band_code"
echo "time_points = $&npts"
.endc
.end
