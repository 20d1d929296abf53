* ============================================================================
* loop_blocks.spice  the behavioural loop: Verilog-A DCO, divider and TDC, the logic through d_cosim
* ============================================================================
* Hand-written. Included by the behavioural decks (benches/model_loop.sp, benches/loop_model.sp), which
* define vdd, ref, rst_n, standby, the register port (reg_we, reg_a3..0, reg_d7..0), the models dcom,
* tdcm and divm (the blocks measured at the corner) and wardco_cosim.so in the run folder.
* Monitors: fcode (fine), xcode (fine + dith), bcode (band), stcode (state), tcode (TDC code).

* ---------------------------------------------------------------- behavioural leaves
ndco vdd 0 en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith dco_out phi fmon dcom
ndiv vdd 0 phi fmon div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0 ts divm
ntdc vdd 0 ref div ts q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdcm
* duty detector (no DCC in this model): duty = 50 % + 1.5 % + 0.4 % x (rise - fall); q = duty > 50 %,
* smooth (0.05 % wide) so that its adc_bridge never sees a jump
bduty duty_q 0 v = {vdd/2} * (1 + tanh((1.5 + 0.4 * ((v(rise4)*16 + v(rise3)*8 + v(rise2)*4 + v(rise1)*2
+ + v(rise0)) - (v(fall4)*16 + v(fall3)*8 + v(fall2)*4 + v(fall1)*2 + v(fall0))) / {vdd}) / 0.05))

* ---------------------------------------------------------------- the logic through d_cosim
* Into the logic: adc_bridge at vdd/2, 1 ps (XSPICE defaults to 1 ns). An event is placed at the first
* time point past the crossing, so it jitters by up to a step: only the logic's own clocking sees that;
* the TDC forms the measured phase in the analog domain.
ain [ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0]
+ [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_a3 d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] a2d
* din[53:0] and dout[39:0], MSB first (doc/interfaces.md); the logic's outputs leave 10 ps after the
* input event that caused them
alogic [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_a3 d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0] wardco_logic
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p
* Out of the logic: dac_bridge 0 / vdd with 20 ps edges
aout [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0
+ d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0
+ d_st3 d_st2 d_st1 d_st0]
+ [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0] d2a
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ---------------------------------------------------------------- monitors (the only saved vectors)
bfcode fcode 0 v = (v(fine7)*128 + v(fine6)*64 + v(fine5)*32 + v(fine4)*16 + v(fine3)*8 + v(fine2)*4
+ + v(fine1)*2 + v(fine0)) / {vdd}
bxcode xcode 0 v = v(fcode) + v(dith) / {vdd}
bbcode bcode 0 v = (v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0)) / {vdd}
bstate stcode 0 v = (v(st3)*8 + v(st2)*4 + v(st1)*2 + v(st0)) / {vdd}
btcode tcode 0 v = (v(q31) + v(q30) + v(q29) + v(q28) + v(q27) + v(q26) + v(q25) + v(q24) + v(q23)
+ + v(q22) + v(q21) + v(q20) + v(q19) + v(q18) + v(q17) + v(q16) + v(q15) + v(q14) + v(q13) + v(q12)
+ + v(q11) + v(q10) + v(q9) + v(q8) + v(q7) + v(q6) + v(q5) + v(q4) + v(q3) + v(q2) + v(q1) + v(q0)) / {vdd}
