* ============================================================================
* wardco_analog.spice  Wardco's analog leaves wired together
* ============================================================================
* Hand-written. The logic drives the control nets and reads q, div, state and duty_q; wardco.spice joins
* the two through d_cosim. Wire loads are cparasitic (follows the cap corner) on the nets that cross the
* macro, about 0.1 fF/um of Metal2-3 over the estimated run, until the blocks are drawn and extracted.

* ----------------------------------------------------------------------------
* wardco_core  the loop's own leaves: bias, receiver, DCO, divider, TDC
* ----------------------------------------------------------------------------
.subckt wardco_core vdd vss ref_in ref
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ dco_out iout ib_det

* bias: 10 uA for the DCO, 5 uA for the detector
xbias vdd vss ib_dco ib_det bias

* reference receiver
xrefrx vdd vss ref_in ref refrx

* DCO; iout feeds the DCC's DACs (F8)
xdco vdd vss ib_dco en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith dco_out iout dco

* divider with glitch-free enable and readable state (F3)
xdiv vdd vss dco_out div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0 divider

* TDC: ref launches the line, div samples it
xtdc vdd vss ref div
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* wire loads
xw_dco dco_out vss cparasitic c=15f    $ 150 um: DCO to divider and DCC
xw_ref ref     vss cparasitic c=20f    $ 200 um: receiver to the TDC line and the logic
xw_div div     vss cparasitic c=20f    $ 200 um: divider to the TDC, logic and detector
.ends wardco_core

* ----------------------------------------------------------------------------
* wardco_outpath  duty corrector, clock gate, driver, duty detector
* ----------------------------------------------------------------------------
.subckt wardco_outpath vdd vss dco_out iout ib_det div gate_en rst_n
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 clk_out duty_q
xdcc  vdd vss iout dco_out rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 dcc_out dcc
* rst_n clears the gate's flops, so the gate is shut from reset to the next lock
xgate vdd vss dcc_out gate_en rst_n gclk clkgate
xout  vdd vss gclk clk_out outdrv

* detector clocked by div, locked to clk_out, so its ripple is sampled at one phase
xdet  vdd vss ib_det clk_out div duty_q dutydet

xw_dcc dcc_out vss cparasitic c=10f    $ 100 um: DCC to the gate
xw_gck gclk    vss cparasitic c=10f    $ 100 um: gate to the driver
.ends wardco_outpath

* ----------------------------------------------------------------------------
* wardco_outpath_load  the output path's input stages alone
* ----------------------------------------------------------------------------
* Decks that stop at lock (the reset bench) leave the output path out, since no loop signal passes
* through it; its input stages stay as the loads that the DCO and the bias see: the DCC's input
* inverter on dco_out, the DCC's current diode on iout, the detector's diode on ib_det.
.subckt wardco_outpath_load vdd vss dco_out iout ib_det
XMPI dcc_a dco_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNI dcc_a dco_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPD iout   iout   vdd vdd sg13_lv_pmos w=1u l=2u    ng=1 m=52
XMPB ib_det ib_det vdd vdd sg13_lv_pmos w=4u l=0.5u  ng=1 m=1
.ends wardco_outpath_load

* ----------------------------------------------------------------------------
* wardco_analog  every analog leaf
* ----------------------------------------------------------------------------
.subckt wardco_analog vdd vss ref_in ref clk_out rst_n
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ div_rst div_en n3 n2 n1 n0 gate_en rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0
+ div state3 state2 state1 state0 duty_q
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
xcore vdd vss ref_in ref
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ dco_out iout ib_det wardco_core
xout vdd vss dco_out iout ib_det div gate_en rst_n
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 clk_out duty_q wardco_outpath
.ends wardco_analog
