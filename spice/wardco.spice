* ============================================================================
* wardco.spice  Wardco: analog leaves and the logic through d_cosim
* ============================================================================
* Hand-written. The deck that instantiates wardco or wardco_loop defines the model wardco_logic
* (d_cosim, simulation = the .so that scripts/cosim_build.sh made in its run folder) and the parameter
* vdd. Node lists into and out of the logic are MSB first, in the order of doc/interfaces.md.

* ----------------------------------------------------------------------------
* logic_pin  one logic input as the analog side sees it
* ----------------------------------------------------------------------------
* The logic's flops read these nets: each carries a kit flop's D input (sg13g2_dfrbp_1 drives the gates
* of XN0 and XP1 from D, both 0.42/0.13 um) and 15 fF of wire, because the bridges load nothing.
.subckt logic_pin vdd vss d
XMN vss d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP vdd d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW  d   vss cparasitic c=15f
.ends logic_pin

* ----------------------------------------------------------------------------
* wardco_logic_io  the logic, its bridges and its input loads
* ----------------------------------------------------------------------------
* Bridges: an adc_bridge at vdd/2 into the logic, a dac_bridge (0 or vdd, 30 ps edges) out of it, both
* with explicit 1 ps delays (XSPICE defaults to 1 ns). The TDC forms its time difference in
* transistors, so the bridges' time-step quantisation reaches only the logic's own edges.
.subckt wardco_logic_io vdd vss ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0

* input loads
xp_ref     vdd vss ref     logic_pin
xp_div     vdd vss div     logic_pin
xp_state3  vdd vss state3  logic_pin
xp_state2  vdd vss state2  logic_pin
xp_state1  vdd vss state1  logic_pin
xp_state0  vdd vss state0  logic_pin
xp_q31     vdd vss q31     logic_pin
xp_q30     vdd vss q30     logic_pin
xp_q29     vdd vss q29     logic_pin
xp_q28     vdd vss q28     logic_pin
xp_q27     vdd vss q27     logic_pin
xp_q26     vdd vss q26     logic_pin
xp_q25     vdd vss q25     logic_pin
xp_q24     vdd vss q24     logic_pin
xp_q23     vdd vss q23     logic_pin
xp_q22     vdd vss q22     logic_pin
xp_q21     vdd vss q21     logic_pin
xp_q20     vdd vss q20     logic_pin
xp_q19     vdd vss q19     logic_pin
xp_q18     vdd vss q18     logic_pin
xp_q17     vdd vss q17     logic_pin
xp_q16     vdd vss q16     logic_pin
xp_q15     vdd vss q15     logic_pin
xp_q14     vdd vss q14     logic_pin
xp_q13     vdd vss q13     logic_pin
xp_q12     vdd vss q12     logic_pin
xp_q11     vdd vss q11     logic_pin
xp_q10     vdd vss q10     logic_pin
xp_q9      vdd vss q9      logic_pin
xp_q8      vdd vss q8      logic_pin
xp_q7      vdd vss q7      logic_pin
xp_q6      vdd vss q6      logic_pin
xp_q5      vdd vss q5      logic_pin
xp_q4      vdd vss q4      logic_pin
xp_q3      vdd vss q3      logic_pin
xp_q2      vdd vss q2      logic_pin
xp_q1      vdd vss q1      logic_pin
xp_q0      vdd vss q0      logic_pin

ain [ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0]
+ [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_reg_a3 d_reg_a2 d_reg_a1 d_reg_a0
+ d_reg_d7 d_reg_d6 d_reg_d5 d_reg_d4 d_reg_d3 d_reg_d2 d_reg_d1 d_reg_d0] wardco_a2d

* din[53:0], dout[39:0]
alogic [d_ref d_rst_n d_standby d_div d_duty_q d_state3 d_state2 d_state1 d_state0
+ d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_reg_we d_reg_a3 d_reg_a2 d_reg_a1 d_reg_a0
+ d_reg_d7 d_reg_d6 d_reg_d5 d_reg_d4 d_reg_d3 d_reg_d2 d_reg_d1 d_reg_d0]
+ [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0 d_st3 d_st2 d_st1 d_st0] wardco_logic

aout [d_en d_run d_byp d_div_rst d_div_en d_gate_en d_lock d_ready d_lol d_n3 d_n2 d_n1 d_n0 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dith d_rise4 d_rise3 d_rise2 d_rise1 d_rise0 d_fall4 d_fall3 d_fall2 d_fall1 d_fall0 d_st3 d_st2 d_st1 d_st0]
+ [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0] wardco_d2a

.model wardco_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model wardco_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.ends wardco_logic_io

* ----------------------------------------------------------------------------
* wardco  the whole PLL
* ----------------------------------------------------------------------------
.subckt wardco vdd vss ref_in clk_out rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ lock ready lol st3 st2 st1 st0
xana vdd vss ref_in ref clk_out rst_n
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ div_rst div_en n3 n2 n1 n0 gate_en rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0
+ div state3 state2 state1 state0 duty_q
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 wardco_analog
xlogic vdd vss ref rst_n standby div duty_q state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0 wardco_logic_io
.ends wardco

* ----------------------------------------------------------------------------
* wardco_loop  the loop alone, output path as its input loads
* ----------------------------------------------------------------------------
* For decks that end at lock: the detector's input to the logic is tied low, and the gate and trim
* codes drive nothing.
.subckt wardco_loop vdd vss ref_in rst_n standby reg_we reg_a3 reg_a2 reg_a1 reg_a0
+ reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ lock ready lol st3 st2 st1 st0
xcore vdd vss ref_in ref
+ en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ div_rst div_en n3 n2 n1 n0 div state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ dco_out iout ib_det wardco_core
xload vdd vss dco_out iout ib_det wardco_outpath_load
xlogic vdd vss ref rst_n standby div vss state3 state2 state1 state0
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ reg_we reg_a3 reg_a2 reg_a1 reg_a0 reg_d7 reg_d6 reg_d5 reg_d4 reg_d3 reg_d2 reg_d1 reg_d0
+ en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0
+ band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith
+ rise4 rise3 rise2 rise1 rise0 fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0 wardco_logic_io
.ends wardco_loop
