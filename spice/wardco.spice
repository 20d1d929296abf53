* wardco: the whole PLL, the analog leaves (wardco_analog) and the logic (rtl/, top wardco_cosim) in one
* subcircuit (hand-written). The logic runs in ngspice through d_cosim with Verilator; the deck that
* instantiates wardco defines the model wardco_logic (d_cosim, simulation = the .so that
* scripts/cosim_build.sh made in its run folder) and the parameter vdd.
* Bridges: an adc_bridge at vdd/2 for every net into the logic, a dac_bridge (0 or vdd, 30 ps edges)
* for every net out of it, both with explicit 1 ps delays (known.md: XSPICE defaults to 1 ns).
* The TDC forms its time difference in transistors (ref against div), so the bridges' time-step
* quantisation reaches only the logic's own edges, never the measured phase.
* Node lists are MSB first, in the order of doc/interfaces.md.

.subckt wardco vdd vss ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0 lock ready lol st3 st2 st1 st0

xana vdd vss ref_in ref clk_out
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_rst div_en n3 n2 n1 n0 gate_en rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0
+ div state3 state2 state1 state0 duty_q
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 wardco_analog

* Into the logic.
ain [ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0]
+ [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_reg_a3 d_reg_a2 d_reg_a1 d_reg_a0
+ d_reg_d7 d_reg_d6 d_reg_d5 d_reg_d4 d_reg_d3 d_reg_d2 d_reg_d1 d_reg_d0] wardco_a2d

* The logic: din[53:0] and dout[38:0] (doc/interfaces.md).
alogic [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_reg_a3 d_reg_a2 d_reg_a1 d_reg_a0
+ d_reg_d7 d_reg_d6 d_reg_d5 d_reg_d4 d_reg_d3 d_reg_d2 d_reg_d1 d_reg_d0]
+ [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0] wardco_logic

* Out of the logic.
aout [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0]
+ [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0] wardco_d2a

.model wardco_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model wardco_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.ends wardco
