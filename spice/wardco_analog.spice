* wardco_analog: the nine analog leaves of Wardco wired together (hand-written; architecture.md,
* "Block diagram"; ports and levels in doc/interfaces.md). The logic drives the control nets and reads
* q, div, state and duty_q; wardco.spice joins the two through d_cosim.
* Wire loads: cparasitic (follows the cap corner) on the nets that cross the macro, until the blocks are
* drawn and extracted. Values: about 0.1 fF/um of Metal2-3 over the estimated run of each net.

.subckt wardco_analog vdd vss ref_in ref clk_out
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_rst div_en n3 n2 n1 n0 gate_en rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0
+ div state3 state2 state1 state0 duty_q
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* Bias: beta multiplier, sinks 10 uA from the DCO and 5 uA from the duty detector.
xbias vdd vss ib_dco ib_det bias

* Reference receiver: Schmitt inverter and buffer.
xrefrx vdd vss ref_in ref refrx

* DCO: type-2 starved ring; out drives the divider and the DCC; iout feeds the DCC's DACs (F8).
xdco vdd vss ib_dco en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_out iout dco

* Divider: TSPC divide by N with glitch-free enable and readable state (F3).
xdiv vdd vss dco_out div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0 divider

* TDC: ref launches the line, div samples it.
xtdc vdd vss ref div
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* Output path: duty-cycle corrector, glitch-free gate (F7), driver into the 1 pF spine.
xdcc vdd vss iout dco_out rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 dcc_out dcc
xgate vdd vss dcc_out gate_en gclk clkgate
xout vdd vss gclk clk_out outdrv

* Duty detector on clk_out, clocked by div (locked to clk_out, so ripple is sampled at one phase).
xdet vdd vss ib_det clk_out div duty_q dutydet

* Wire loads of the long nets (estimated runs in the macro).
xw_dco dco_out vss cparasitic c=15f    $ 150 um: DCO to divider and DCC
xw_ref ref vss cparasitic c=20f        $ 200 um: receiver to the TDC line and the logic
xw_div div vss cparasitic c=20f        $ 200 um: divider to the TDC flops, logic and detector
xw_dcc dcc_out vss cparasitic c=10f    $ 100 um: DCC to the gate
xw_gck gclk vss cparasitic c=10f       $ 100 um: gate to the driver
.ends wardco_analog
