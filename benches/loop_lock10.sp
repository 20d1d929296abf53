Wardco loop bench, short form: ten reference cycles of the transistor PLL at N = 15, started at the held codes
* ============================================================================
* loop_lock10.sp  warm start at the held codes, then 24 TRACK cycles in transistors
* ============================================================================
* The specification's two-run form of the loop rows, for the corners where the whole transistor deck
* (benches/loop.sp, about an hour of CPU) would not fit CI's time: the settling run is the behavioural
* twin (benches/loop_model.sp, the model fitted at this corner), and this deck is the ten reference
* cycles on transistors alone, started at the held codes, that show the right count (the divider passes one edge
* for N = 15 DCO cycles) and a correction of the right sign. scripts/loop_bench.py picks the form and
* computes the figures from loop.raw and the logic's per-cycle lines.
* The same netlist as benches/loop.sp: every analog leaf in transistors, output path included (DCC,
* clock gate, driver into the 1 pF spine, duty detector), the logic through d_cosim.
*
* Stimulus (held.spice, written by scripts/loop_bench.py from model/held/CORNER.spice):
*   vdd at its corner value from the DC point, as in benches/loop.sp (the logic in RESET, the bias leaf
*   solved settled); 40 MHz reference with 5 ns edges through 50 ohm (rises 20 + 25k ns); rst_n released
*   at trst (200 ns); during BIAS_WAIT three writes load the warm start
*   (address 7: warm_en and band, 8: fine, 9: CAL's Kp); standby stays low, so the logic goes RESTART and
*   TRACK at the held band and fine code (in lock in frequency); the restart's first div edge lands
*   1.6 to 2.3 ns late, so TRACK starts with a phase error for the loop to take in (its sign is judged
*   from the logic's per-cycle TDC reads); the run ends at tstop, 24 ref cycles
*   after TRACK begins (ref cycle 20 at every corner: the logic's timers are fixed counts of ref).
* Time step at most 20 ps, trap: the step of benches/loop.sp and benches/model_dco.sp.
* Cost: about 900 PSP devices x ~55,000 time points (1,107.5 ns at the 20-ps cap, which binds in
* BIAS_WAIT too) x 45 us = about 37 CPU-min estimated; measured in doc/datasheet.md.
.include header.spice
.include cells.spice
.include root/spice/wardco_analog.spice
.include root/spice/wardco.spice
.include held.spice
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p

* ----------------------------------------------------------------------------
* supply and stimulus
* ----------------------------------------------------------------------------
vdd  vdd     0 {vdd}
vref ref_src 0 pulse(0 {vdd} 20n 5n 5n 7.5n 25n)
rref ref_src ref_in 50
vrst rst_n   0 pwl(0 0 {trst} 0 {trst + 0.1n} {vdd})
vsb  standby 0 0

xpll vdd 0 ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 lock ready lol st3 st2 st1 st0 wardco

* the clock spine the driver feeds
cspine clk_out 0 1p

.save v(clk_out) v(lock) v(lol) i(vdd) v(xpll.gate_en) v(xpll.ref) v(xpll.div) v(xpll.xana.dco_out)
+ v(xpll.fine7) v(xpll.fine6) v(xpll.fine5) v(xpll.fine4) v(xpll.fine3) v(xpll.fine2) v(xpll.fine1)
+ v(xpll.fine0) v(xpll.dith) v(xpll.band3) v(xpll.band2) v(xpll.band1) v(xpll.band0)

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* default reltol, as benches/loop.sp: the logic holds byp = 1 at the DC point (RESET)
.options method=trap
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (benches/loop.sp)
optran 1 1 1 1u 1m 0
* ngspice lowers trtol to 1 whenever XSPICE devices are present; reset.sp found 7 holds the step
set xtrtol=7
set filetype=binary
tran 20p $&tstop 0 20p
let npts = length(time)
echo "time_points = $&npts"
write loop.raw
rusage time
.endc
.end
