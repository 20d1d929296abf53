* ============================================================================
* tdc_line.sp  TDC delay line: tap crossings after start
* ============================================================================
* start comes through two inverters on their own supply, as in the TDC bench; stop stays low.
* Cost: ~1,500 PSP devices (the leaf and 32 kit flops) x ~650 points (2.6 ns at 4 ps) x 45 us = ~45 s.
.include header.spice
.include cells.spice

vdd  vdd 0 {vdd}
vbuf vb  0 {vdd}
vst  sa  0 pulse(0 {vdd} 0.3n 30p 30p 5n 10n)
vsp  sb  0 dc 0
vck  sc  0 dc {vdd}
xds  vb  sa start drv
xdp  vb  sb stop  drv
xdc  vb  sc clk   drv

.subckt drv vb a y
xp1 m a vb vb sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn1 m a 0  0  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp2 y m vb vb sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xn2 y m 0  0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

xtdc vdd 0 start stop q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* 15 fF of wire and one kit flop on every q, as the logic loads them
xw0   q0   0 cparasitic C=15f
xw1   q1   0 cparasitic C=15f
xw2   q2   0 cparasitic C=15f
xw3   q3   0 cparasitic C=15f
xw4   q4   0 cparasitic C=15f
xw5   q5   0 cparasitic C=15f
xw6   q6   0 cparasitic C=15f
xw7   q7   0 cparasitic C=15f
xw8   q8   0 cparasitic C=15f
xw9   q9   0 cparasitic C=15f
xw10  q10  0 cparasitic C=15f
xw11  q11  0 cparasitic C=15f
xw12  q12  0 cparasitic C=15f
xw13  q13  0 cparasitic C=15f
xw14  q14  0 cparasitic C=15f
xw15  q15  0 cparasitic C=15f
xw16  q16  0 cparasitic C=15f
xw17  q17  0 cparasitic C=15f
xw18  q18  0 cparasitic C=15f
xw19  q19  0 cparasitic C=15f
xw20  q20  0 cparasitic C=15f
xw21  q21  0 cparasitic C=15f
xw22  q22  0 cparasitic C=15f
xw23  q23  0 cparasitic C=15f
xw24  q24  0 cparasitic C=15f
xw25  q25  0 cparasitic C=15f
xw26  q26  0 cparasitic C=15f
xw27  q27  0 cparasitic C=15f
xw28  q28  0 cparasitic C=15f
xw29  q29  0 cparasitic C=15f
xw30  q30  0 cparasitic C=15f
xw31  q31  0 cparasitic C=15f
xf0   qf0   qn0   clk q0   vb vb 0 sg13g2_dfrbp_1
xf1   qf1   qn1   clk q1   vb vb 0 sg13g2_dfrbp_1
xf2   qf2   qn2   clk q2   vb vb 0 sg13g2_dfrbp_1
xf3   qf3   qn3   clk q3   vb vb 0 sg13g2_dfrbp_1
xf4   qf4   qn4   clk q4   vb vb 0 sg13g2_dfrbp_1
xf5   qf5   qn5   clk q5   vb vb 0 sg13g2_dfrbp_1
xf6   qf6   qn6   clk q6   vb vb 0 sg13g2_dfrbp_1
xf7   qf7   qn7   clk q7   vb vb 0 sg13g2_dfrbp_1
xf8   qf8   qn8   clk q8   vb vb 0 sg13g2_dfrbp_1
xf9   qf9   qn9   clk q9   vb vb 0 sg13g2_dfrbp_1
xf10  qf10  qn10  clk q10  vb vb 0 sg13g2_dfrbp_1
xf11  qf11  qn11  clk q11  vb vb 0 sg13g2_dfrbp_1
xf12  qf12  qn12  clk q12  vb vb 0 sg13g2_dfrbp_1
xf13  qf13  qn13  clk q13  vb vb 0 sg13g2_dfrbp_1
xf14  qf14  qn14  clk q14  vb vb 0 sg13g2_dfrbp_1
xf15  qf15  qn15  clk q15  vb vb 0 sg13g2_dfrbp_1
xf16  qf16  qn16  clk q16  vb vb 0 sg13g2_dfrbp_1
xf17  qf17  qn17  clk q17  vb vb 0 sg13g2_dfrbp_1
xf18  qf18  qn18  clk q18  vb vb 0 sg13g2_dfrbp_1
xf19  qf19  qn19  clk q19  vb vb 0 sg13g2_dfrbp_1
xf20  qf20  qn20  clk q20  vb vb 0 sg13g2_dfrbp_1
xf21  qf21  qn21  clk q21  vb vb 0 sg13g2_dfrbp_1
xf22  qf22  qn22  clk q22  vb vb 0 sg13g2_dfrbp_1
xf23  qf23  qn23  clk q23  vb vb 0 sg13g2_dfrbp_1
xf24  qf24  qn24  clk q24  vb vb 0 sg13g2_dfrbp_1
xf25  qf25  qn25  clk q25  vb vb 0 sg13g2_dfrbp_1
xf26  qf26  qn26  clk q26  vb vb 0 sg13g2_dfrbp_1
xf27  qf27  qn27  clk q27  vb vb 0 sg13g2_dfrbp_1
xf28  qf28  qn28  clk q28  vb vb 0 sg13g2_dfrbp_1
xf29  qf29  qn29  clk q29  vb vb 0 sg13g2_dfrbp_1
xf30  qf30  qn30  clk q30  vb vb 0 sg13g2_dfrbp_1
xf31  qf31  qn31  clk q31  vb vb 0 sg13g2_dfrbp_1

.options method=trap
.control
tran 4p 2.6n 0 4p
set wr_singlescale
wrdata tdc_line.dat v(start) v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20) v(xtdc.tap21) v(xtdc.tap22) v(xtdc.tap23) v(xtdc.tap24) v(xtdc.tap25) v(xtdc.tap26) v(xtdc.tap27) v(xtdc.tap28) v(xtdc.tap29) v(xtdc.tap30) v(xtdc.tap31)
.endc
.end
