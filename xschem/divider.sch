v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {divider: TSPC programmable counter, N = n = 8..15, latch clock gate on en, async reset} -600 -700 0 0 0.3 0.3 {}
T {138 devices. state = clk rises since out's last rise (0..N-1); out rises on the rise that wraps the count to 0,
high for one clk period. Next state s' = (s + 1) and not tc; tc = (s + 1 covers n) = (s == N - 1) as the count rises.
rst clears the count and out and closes the clock gate; en = 0 closes it in clk's low phase; keepers hold
state and out static while the clock is gated (F3). n3 is not read (N = 8..15).} -1800 -640 0 0 0.2 0.2 {}
C {iopin.sym} -600 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -620 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -580 0 0 {name=p4 lab=rst}
C {ipin.sym} -600 -560 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -540 0 0 {name=p6 lab=n3}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=n2}
C {ipin.sym} -600 -500 0 0 {name=p8 lab=n1}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=n0}
C {opin.sym} -600 -460 0 0 {name=p10 lab=out}
C {opin.sym} -600 -440 0 0 {name=p11 lab=state3}
C {opin.sym} -600 -420 0 0 {name=p12 lab=state2}
C {opin.sym} -600 -400 0 0 {name=p13 lab=state1}
C {opin.sym} -600 -380 0 0 {name=p14 lab=state0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=rstb}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {rstb: rst also closes the clock gate} 70 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=rstb}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=MPK l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -400 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 470 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 470 -370 0 1 {name=l11 lab=clkb}
C {lab_pin.sym} 470 -400 0 1 {name=l12 lab=vdd}
T {clkb: drives the gclk NOR (7 um) and the latch} 520 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -250 0 0 {name=MNK l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -250 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 470 -280 0 1 {name=l14 lab=clkb}
C {lab_pin.sym} 470 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 -250 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l17 lab=en}
C {lab_pin.sym} 920 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l19 lab=lp}
C {lab_pin.sym} 920 -400 0 1 {name=l20 lab=vdd}
T {latch: enlb = not(en and not rst) while clk is low, held while clk is high (gate closes in the low phase)} 970 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MPL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 920 -280 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 -220 0 1 {name=l23 lab=lp}
C {lab_pin.sym} 920 -250 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPLC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 920 -130 0 1 {name=l26 lab=lp}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=enlb}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MNLC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} 920 20 0 1 {name=l30 lab=enlb}
C {lab_pin.sym} 920 80 0 1 {name=l31 lab=ln1}
C {lab_pin.sym} 920 50 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l33 lab=en}
C {lab_pin.sym} 920 170 0 1 {name=l34 lab=ln1}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=ln2}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MNL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 350 0 0 {name=l37 lab=rstb}
C {lab_pin.sym} 920 320 0 1 {name=l38 lab=ln2}
C {lab_pin.sym} 920 380 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -400 0 0 {name=MPG2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -400 0 0 {name=l41 lab=enlb}
C {lab_pin.sym} 1370 -430 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1370 -370 0 1 {name=l43 lab=gp}
C {lab_pin.sym} 1370 -400 0 1 {name=l44 lab=vdd}
T {gclk = NOR(clkb, enlb): drives 20 clock gates of 0.6 um; 6 um series PMOS for a sharp TSPC clock. The enlb PMOS sits at vdd: its drain barely moves, so it does not kick the latch node} 1420 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -250 0 0 {name=MPG1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -250 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 1370 -280 0 1 {name=l46 lab=gp}
C {lab_pin.sym} 1370 -220 0 1 {name=l47 lab=gclk}
C {lab_pin.sym} 1370 -250 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -100 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -100 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 1370 -130 0 1 {name=l50 lab=gclk}
C {lab_pin.sym} 1370 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1370 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 50 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 50 0 0 {name=l53 lab=enlb}
C {lab_pin.sym} 1370 20 0 1 {name=l54 lab=gclk}
C {lab_pin.sym} 1370 80 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1370 50 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l57 lab=state1}
C {lab_pin.sym} 1820 -430 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l59 lab=a1}
C {lab_pin.sym} 1820 -400 0 1 {name=l60 lab=vdd}
T {db1 = not(s1 xor s0)} 1870 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l61 lab=sb0}
C {lab_pin.sym} 1820 -280 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1820 -220 0 1 {name=l63 lab=a1}
C {lab_pin.sym} 1820 -250 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l65 lab=sb1}
C {lab_pin.sym} 1820 -130 0 1 {name=l66 lab=a1}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 lab=db1}
C {lab_pin.sym} 1820 -100 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=MPA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 50 0 0 {name=l69 lab=state0}
C {lab_pin.sym} 1820 20 0 1 {name=l70 lab=a1}
C {lab_pin.sym} 1820 80 0 1 {name=l71 lab=db1}
C {lab_pin.sym} 1820 50 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l73 lab=state1}
C {lab_pin.sym} 1820 170 0 1 {name=l74 lab=db1}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 350 0 0 {name=l77 lab=sb0}
C {lab_pin.sym} 1820 320 0 1 {name=l78 lab=a2}
C {lab_pin.sym} 1820 380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l81 lab=sb1}
C {lab_pin.sym} 1820 470 0 1 {name=l82 lab=db1}
C {lab_pin.sym} 1820 530 0 1 {name=l83 lab=a3}
C {lab_pin.sym} 1820 500 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 0 {name=l85 lab=state0}
C {lab_pin.sym} 1820 620 0 1 {name=l86 lab=a3}
C {lab_pin.sym} 1820 680 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -400 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -400 0 0 {name=l89 lab=state2}
C {lab_pin.sym} 2270 -430 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2270 -370 0 1 {name=l91 lab=b1}
C {lab_pin.sym} 2270 -400 0 1 {name=l92 lab=vdd}
T {db2 = not(s2 xor s1 s0)} 2320 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -250 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -250 0 0 {name=l93 lab=sb1}
C {lab_pin.sym} 2270 -280 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2270 -220 0 1 {name=l95 lab=b2}
C {lab_pin.sym} 2270 -250 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -100 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -100 0 0 {name=l97 lab=sb0}
C {lab_pin.sym} 2270 -130 0 1 {name=l98 lab=b2}
C {lab_pin.sym} 2270 -70 0 1 {name=l99 lab=b1}
C {lab_pin.sym} 2270 -100 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 50 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 50 0 0 {name=l101 lab=sb2}
C {lab_pin.sym} 2270 20 0 1 {name=l102 lab=b1}
C {lab_pin.sym} 2270 80 0 1 {name=l103 lab=db2}
C {lab_pin.sym} 2270 50 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=MPB5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 200 0 0 {name=l105 lab=state1}
C {lab_pin.sym} 2270 170 0 1 {name=l106 lab=b1}
C {lab_pin.sym} 2270 230 0 1 {name=l107 lab=db2}
C {lab_pin.sym} 2270 200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 350 0 0 {name=MPB6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 350 0 0 {name=l109 lab=state0}
C {lab_pin.sym} 2270 320 0 1 {name=l110 lab=b1}
C {lab_pin.sym} 2270 380 0 1 {name=l111 lab=db2}
C {lab_pin.sym} 2270 350 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 500 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 500 0 0 {name=l113 lab=state2}
C {lab_pin.sym} 2270 470 0 1 {name=l114 lab=db2}
C {lab_pin.sym} 2270 530 0 1 {name=l115 lab=b3}
C {lab_pin.sym} 2270 500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 650 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 650 0 0 {name=l117 lab=sb1}
C {lab_pin.sym} 2270 620 0 1 {name=l118 lab=b3}
C {lab_pin.sym} 2270 680 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2270 650 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 800 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 800 0 0 {name=l121 lab=sb0}
C {lab_pin.sym} 2270 770 0 1 {name=l122 lab=b3}
C {lab_pin.sym} 2270 830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2270 800 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 950 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 950 0 0 {name=l125 lab=sb2}
C {lab_pin.sym} 2270 920 0 1 {name=l126 lab=db2}
C {lab_pin.sym} 2270 980 0 1 {name=l127 lab=b4}
C {lab_pin.sym} 2270 950 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1100 0 0 {name=MNB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1100 0 0 {name=l129 lab=state1}
C {lab_pin.sym} 2270 1070 0 1 {name=l130 lab=b4}
C {lab_pin.sym} 2270 1130 0 1 {name=l131 lab=b5}
C {lab_pin.sym} 2270 1100 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1250 0 0 {name=MNB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2230 1250 0 0 {name=l133 lab=state0}
C {lab_pin.sym} 2270 1220 0 1 {name=l134 lab=b5}
C {lab_pin.sym} 2270 1280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2270 1250 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -400 0 0 {name=l137 lab=state3}
C {lab_pin.sym} 2720 -430 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2720 -370 0 1 {name=l139 lab=c1}
C {lab_pin.sym} 2720 -400 0 1 {name=l140 lab=vdd}
T {db3 = not(s3 or s2 s1 s0): the count stops at 14, so bit 3 only sets} 2770 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -250 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -250 0 0 {name=l141 lab=state2}
C {lab_pin.sym} 2720 -280 0 1 {name=l142 lab=c1}
C {lab_pin.sym} 2720 -220 0 1 {name=l143 lab=db3}
C {lab_pin.sym} 2720 -250 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -100 0 0 {name=l145 lab=state1}
C {lab_pin.sym} 2720 -130 0 1 {name=l146 lab=c1}
C {lab_pin.sym} 2720 -70 0 1 {name=l147 lab=db3}
C {lab_pin.sym} 2720 -100 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 50 0 0 {name=MPC4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 50 0 0 {name=l149 lab=state0}
C {lab_pin.sym} 2720 20 0 1 {name=l150 lab=c1}
C {lab_pin.sym} 2720 80 0 1 {name=l151 lab=db3}
C {lab_pin.sym} 2720 50 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l153 lab=state3}
C {lab_pin.sym} 2720 170 0 1 {name=l154 lab=db3}
C {lab_pin.sym} 2720 230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2720 200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 350 0 0 {name=l157 lab=state2}
C {lab_pin.sym} 2720 320 0 1 {name=l158 lab=db3}
C {lab_pin.sym} 2720 380 0 1 {name=l159 lab=c2}
C {lab_pin.sym} 2720 350 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=MNC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 500 0 0 {name=l161 lab=state1}
C {lab_pin.sym} 2720 470 0 1 {name=l162 lab=c2}
C {lab_pin.sym} 2720 530 0 1 {name=l163 lab=c3}
C {lab_pin.sym} 2720 500 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 650 0 0 {name=MNC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 650 0 0 {name=l165 lab=state0}
C {lab_pin.sym} 2720 620 0 1 {name=l166 lab=c3}
C {lab_pin.sym} 2720 680 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2720 650 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -400 0 0 {name=MPT1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 -400 0 0 {name=l169 lab=db3}
C {lab_pin.sym} 3170 -430 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 3170 -370 0 1 {name=l171 lab=t1}
C {lab_pin.sym} 3170 -400 0 1 {name=l172 lab=vdd}
T {tc = (s + 1 covers n): first true at s = n - 1 as the count rises; n3 = 1 (N = 8..15) is not read. 4-high PMOS stack: 0.9 um} 3220 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -250 0 0 {name=MPT2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 -250 0 0 {name=l173 lab=db2}
C {lab_pin.sym} 3170 -280 0 1 {name=l174 lab=t1}
C {lab_pin.sym} 3170 -220 0 1 {name=l175 lab=t2}
C {lab_pin.sym} 3170 -250 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -100 0 0 {name=MPT3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 -100 0 0 {name=l177 lab=n2}
C {lab_pin.sym} 3170 -130 0 1 {name=l178 lab=t1}
C {lab_pin.sym} 3170 -70 0 1 {name=l179 lab=t2}
C {lab_pin.sym} 3170 -100 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 50 0 0 {name=MPT4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 50 0 0 {name=l181 lab=db1}
C {lab_pin.sym} 3170 20 0 1 {name=l182 lab=t2}
C {lab_pin.sym} 3170 80 0 1 {name=l183 lab=t3}
C {lab_pin.sym} 3170 50 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 200 0 0 {name=MPT5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 200 0 0 {name=l185 lab=n1}
C {lab_pin.sym} 3170 170 0 1 {name=l186 lab=t2}
C {lab_pin.sym} 3170 230 0 1 {name=l187 lab=t3}
C {lab_pin.sym} 3170 200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 350 0 0 {name=MPT6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 350 0 0 {name=l189 lab=state0}
C {lab_pin.sym} 3170 320 0 1 {name=l190 lab=t3}
C {lab_pin.sym} 3170 380 0 1 {name=l191 lab=tc}
C {lab_pin.sym} 3170 350 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 500 0 0 {name=MPT7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3130 500 0 0 {name=l193 lab=n0}
C {lab_pin.sym} 3170 470 0 1 {name=l194 lab=t3}
C {lab_pin.sym} 3170 530 0 1 {name=l195 lab=tc}
C {lab_pin.sym} 3170 500 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 650 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 650 0 0 {name=l197 lab=db3}
C {lab_pin.sym} 3170 620 0 1 {name=l198 lab=tc}
C {lab_pin.sym} 3170 680 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3170 650 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 800 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 800 0 0 {name=l201 lab=db2}
C {lab_pin.sym} 3170 770 0 1 {name=l202 lab=tc}
C {lab_pin.sym} 3170 830 0 1 {name=l203 lab=t4}
C {lab_pin.sym} 3170 800 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 950 0 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 950 0 0 {name=l205 lab=n2}
C {lab_pin.sym} 3170 920 0 1 {name=l206 lab=t4}
C {lab_pin.sym} 3170 980 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3170 950 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1100 0 0 {name=MNT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1100 0 0 {name=l209 lab=db1}
C {lab_pin.sym} 3170 1070 0 1 {name=l210 lab=tc}
C {lab_pin.sym} 3170 1130 0 1 {name=l211 lab=t5}
C {lab_pin.sym} 3170 1100 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1250 0 0 {name=MNT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1250 0 0 {name=l213 lab=n1}
C {lab_pin.sym} 3170 1220 0 1 {name=l214 lab=t5}
C {lab_pin.sym} 3170 1280 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3170 1250 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1400 0 0 {name=MNT6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1400 0 0 {name=l217 lab=state0}
C {lab_pin.sym} 3170 1370 0 1 {name=l218 lab=tc}
C {lab_pin.sym} 3170 1430 0 1 {name=l219 lab=t6}
C {lab_pin.sym} 3170 1400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 1550 0 0 {name=MNT7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3130 1550 0 0 {name=l221 lab=n0}
C {lab_pin.sym} 3170 1520 0 1 {name=l222 lab=t6}
C {lab_pin.sym} 3170 1580 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3170 1550 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MP1A0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l225 lab=state0}
C {lab_pin.sym} 3620 -430 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 3620 -370 0 1 {name=l227 lab=p1a0}
C {lab_pin.sym} 3620 -400 0 1 {name=l228 lab=vdd}
T {stage 1: X = NOR(db, tc) while gclk is low; 3-high PMOS 0.6 um} 3670 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -250 0 0 {name=MP1B0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -250 0 0 {name=l229 lab=tc}
C {lab_pin.sym} 3620 -280 0 1 {name=l230 lab=p1a0}
C {lab_pin.sym} 3620 -220 0 1 {name=l231 lab=p1b0}
C {lab_pin.sym} 3620 -250 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MP1C0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l233 lab=gclk}
C {lab_pin.sym} 3620 -130 0 1 {name=l234 lab=p1b0}
C {lab_pin.sym} 3620 -70 0 1 {name=l235 lab=x0}
C {lab_pin.sym} 3620 -100 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 50 0 0 {name=MN1A0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 50 0 0 {name=l237 lab=state0}
C {lab_pin.sym} 3620 20 0 1 {name=l238 lab=x0}
C {lab_pin.sym} 3620 80 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3620 50 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN1B0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 200 0 0 {name=l241 lab=tc}
C {lab_pin.sym} 3620 170 0 1 {name=l242 lab=x0}
C {lab_pin.sym} 3620 230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 400 0 0 {name=l245 lab=gclk}
C {lab_pin.sym} 3620 370 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 3620 430 0 1 {name=l247 lab=y0}
C {lab_pin.sym} 3620 400 0 1 {name=l248 lab=vdd}
T {stage 2: Y precharged while gclk is low, = not X after its rise} 3670 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 550 0 0 {name=MN2A0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 550 0 0 {name=l249 lab=x0}
C {lab_pin.sym} 3620 520 0 1 {name=l250 lab=y0}
C {lab_pin.sym} 3620 580 0 1 {name=l251 lab=m20}
C {lab_pin.sym} 3620 550 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MN2B0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 700 0 0 {name=l253 lab=gclk}
C {lab_pin.sym} 3620 670 0 1 {name=l254 lab=m20}
C {lab_pin.sym} 3620 730 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3620 700 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 900 0 0 {name=MP30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l257 lab=y0}
C {lab_pin.sym} 3620 870 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 3620 930 0 1 {name=l259 lab=state0}
C {lab_pin.sym} 3620 900 0 1 {name=l260 lab=vdd}
T {stage 3: s = not Y while gclk is high} 3670 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1050 0 0 {name=MN3A0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1050 0 0 {name=l261 lab=gclk}
C {lab_pin.sym} 3620 1020 0 1 {name=l262 lab=state0}
C {lab_pin.sym} 3620 1080 0 1 {name=l263 lab=m30}
C {lab_pin.sym} 3620 1050 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1200 0 0 {name=MN3B0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l265 lab=y0}
C {lab_pin.sym} 3620 1170 0 1 {name=l266 lab=m30}
C {lab_pin.sym} 3620 1230 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3620 1200 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1400 0 0 {name=MNR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1400 0 0 {name=l269 lab=rst}
C {lab_pin.sym} 3620 1370 0 1 {name=l270 lab=state0}
C {lab_pin.sym} 3620 1430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 3620 1400 0 1 {name=l272 lab=vss}
T {rst clears s (gclk is held low by then, so stage 3 does not fight it)} 3670 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1600 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1600 0 0 {name=l273 lab=state0}
C {lab_pin.sym} 3620 1570 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 3620 1630 0 1 {name=l275 lab=sb0}
C {lab_pin.sym} 3620 1600 0 1 {name=l276 lab=vdd}
T {sb = not s for the logic} 3670 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1750 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1750 0 0 {name=l277 lab=state0}
C {lab_pin.sym} 3620 1720 0 1 {name=l278 lab=sb0}
C {lab_pin.sym} 3620 1780 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3620 1750 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1950 0 0 {name=MPK0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1950 0 0 {name=l281 lab=sb0}
C {lab_pin.sym} 3620 1920 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 3620 1980 0 1 {name=l283 lab=state0}
C {lab_pin.sym} 3620 1950 0 1 {name=l284 lab=vdd}
T {keeper: holds s while the clock is gated off (F3: state static), 1 um long so stage 3 overrides it} 3670 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2100 0 0 {name=MNK0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2100 0 0 {name=l285 lab=sb0}
C {lab_pin.sym} 3620 2070 0 1 {name=l286 lab=state0}
C {lab_pin.sym} 3620 2130 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3620 2100 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -400 0 0 {name=MP1A1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -400 0 0 {name=l289 lab=db1}
C {lab_pin.sym} 4070 -430 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 4070 -370 0 1 {name=l291 lab=p1a1}
C {lab_pin.sym} 4070 -400 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -250 0 0 {name=MP1B1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -250 0 0 {name=l293 lab=tc}
C {lab_pin.sym} 4070 -280 0 1 {name=l294 lab=p1a1}
C {lab_pin.sym} 4070 -220 0 1 {name=l295 lab=p1b1}
C {lab_pin.sym} 4070 -250 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -100 0 0 {name=MP1C1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 -100 0 0 {name=l297 lab=gclk}
C {lab_pin.sym} 4070 -130 0 1 {name=l298 lab=p1b1}
C {lab_pin.sym} 4070 -70 0 1 {name=l299 lab=x1}
C {lab_pin.sym} 4070 -100 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 50 0 0 {name=MN1A1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 50 0 0 {name=l301 lab=db1}
C {lab_pin.sym} 4070 20 0 1 {name=l302 lab=x1}
C {lab_pin.sym} 4070 80 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 4070 50 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 200 0 0 {name=MN1B1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 200 0 0 {name=l305 lab=tc}
C {lab_pin.sym} 4070 170 0 1 {name=l306 lab=x1}
C {lab_pin.sym} 4070 230 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 4070 200 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 400 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 400 0 0 {name=l309 lab=gclk}
C {lab_pin.sym} 4070 370 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 4070 430 0 1 {name=l311 lab=y1}
C {lab_pin.sym} 4070 400 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 550 0 0 {name=MN2A1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 550 0 0 {name=l313 lab=x1}
C {lab_pin.sym} 4070 520 0 1 {name=l314 lab=y1}
C {lab_pin.sym} 4070 580 0 1 {name=l315 lab=m21}
C {lab_pin.sym} 4070 550 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 700 0 0 {name=MN2B1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 700 0 0 {name=l317 lab=gclk}
C {lab_pin.sym} 4070 670 0 1 {name=l318 lab=m21}
C {lab_pin.sym} 4070 730 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 4070 700 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 900 0 0 {name=MP31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 900 0 0 {name=l321 lab=y1}
C {lab_pin.sym} 4070 870 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 4070 930 0 1 {name=l323 lab=state1}
C {lab_pin.sym} 4070 900 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 1050 0 0 {name=MN3A1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 1050 0 0 {name=l325 lab=gclk}
C {lab_pin.sym} 4070 1020 0 1 {name=l326 lab=state1}
C {lab_pin.sym} 4070 1080 0 1 {name=l327 lab=m31}
C {lab_pin.sym} 4070 1050 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 1200 0 0 {name=MN3B1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 1200 0 0 {name=l329 lab=y1}
C {lab_pin.sym} 4070 1170 0 1 {name=l330 lab=m31}
C {lab_pin.sym} 4070 1230 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 4070 1200 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 1400 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 1400 0 0 {name=l333 lab=rst}
C {lab_pin.sym} 4070 1370 0 1 {name=l334 lab=state1}
C {lab_pin.sym} 4070 1430 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 4070 1400 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 1600 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 1600 0 0 {name=l337 lab=state1}
C {lab_pin.sym} 4070 1570 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 4070 1630 0 1 {name=l339 lab=sb1}
C {lab_pin.sym} 4070 1600 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 1750 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 1750 0 0 {name=l341 lab=state1}
C {lab_pin.sym} 4070 1720 0 1 {name=l342 lab=sb1}
C {lab_pin.sym} 4070 1780 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 4070 1750 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 1950 0 0 {name=MPK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4030 1950 0 0 {name=l345 lab=sb1}
C {lab_pin.sym} 4070 1920 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 4070 1980 0 1 {name=l347 lab=state1}
C {lab_pin.sym} 4070 1950 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 2100 0 0 {name=MNK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4030 2100 0 0 {name=l349 lab=sb1}
C {lab_pin.sym} 4070 2070 0 1 {name=l350 lab=state1}
C {lab_pin.sym} 4070 2130 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 4070 2100 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=MP1A2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -400 0 0 {name=l353 lab=db2}
C {lab_pin.sym} 4520 -430 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 4520 -370 0 1 {name=l355 lab=p1a2}
C {lab_pin.sym} 4520 -400 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -250 0 0 {name=MP1B2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -250 0 0 {name=l357 lab=tc}
C {lab_pin.sym} 4520 -280 0 1 {name=l358 lab=p1a2}
C {lab_pin.sym} 4520 -220 0 1 {name=l359 lab=p1b2}
C {lab_pin.sym} 4520 -250 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=MP1C2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -100 0 0 {name=l361 lab=gclk}
C {lab_pin.sym} 4520 -130 0 1 {name=l362 lab=p1b2}
C {lab_pin.sym} 4520 -70 0 1 {name=l363 lab=x2}
C {lab_pin.sym} 4520 -100 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 50 0 0 {name=MN1A2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 50 0 0 {name=l365 lab=db2}
C {lab_pin.sym} 4520 20 0 1 {name=l366 lab=x2}
C {lab_pin.sym} 4520 80 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 4520 50 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=MN1B2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 200 0 0 {name=l369 lab=tc}
C {lab_pin.sym} 4520 170 0 1 {name=l370 lab=x2}
C {lab_pin.sym} 4520 230 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 4520 200 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 400 0 0 {name=MP22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 400 0 0 {name=l373 lab=gclk}
C {lab_pin.sym} 4520 370 0 1 {name=l374 lab=vdd}
C {lab_pin.sym} 4520 430 0 1 {name=l375 lab=y2}
C {lab_pin.sym} 4520 400 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 550 0 0 {name=MN2A2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 550 0 0 {name=l377 lab=x2}
C {lab_pin.sym} 4520 520 0 1 {name=l378 lab=y2}
C {lab_pin.sym} 4520 580 0 1 {name=l379 lab=m22}
C {lab_pin.sym} 4520 550 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 700 0 0 {name=MN2B2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 700 0 0 {name=l381 lab=gclk}
C {lab_pin.sym} 4520 670 0 1 {name=l382 lab=m22}
C {lab_pin.sym} 4520 730 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 4520 700 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 900 0 0 {name=MP32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 900 0 0 {name=l385 lab=y2}
C {lab_pin.sym} 4520 870 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 4520 930 0 1 {name=l387 lab=state2}
C {lab_pin.sym} 4520 900 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1050 0 0 {name=MN3A2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1050 0 0 {name=l389 lab=gclk}
C {lab_pin.sym} 4520 1020 0 1 {name=l390 lab=state2}
C {lab_pin.sym} 4520 1080 0 1 {name=l391 lab=m32}
C {lab_pin.sym} 4520 1050 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1200 0 0 {name=MN3B2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1200 0 0 {name=l393 lab=y2}
C {lab_pin.sym} 4520 1170 0 1 {name=l394 lab=m32}
C {lab_pin.sym} 4520 1230 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 4520 1200 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1400 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1400 0 0 {name=l397 lab=rst}
C {lab_pin.sym} 4520 1370 0 1 {name=l398 lab=state2}
C {lab_pin.sym} 4520 1430 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 4520 1400 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1600 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 1600 0 0 {name=l401 lab=state2}
C {lab_pin.sym} 4520 1570 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 4520 1630 0 1 {name=l403 lab=sb2}
C {lab_pin.sym} 4520 1600 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1750 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 1750 0 0 {name=l405 lab=state2}
C {lab_pin.sym} 4520 1720 0 1 {name=l406 lab=sb2}
C {lab_pin.sym} 4520 1780 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 4520 1750 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1950 0 0 {name=MPK2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 1950 0 0 {name=l409 lab=sb2}
C {lab_pin.sym} 4520 1920 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 4520 1980 0 1 {name=l411 lab=state2}
C {lab_pin.sym} 4520 1950 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2100 0 0 {name=MNK2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 2100 0 0 {name=l413 lab=sb2}
C {lab_pin.sym} 4520 2070 0 1 {name=l414 lab=state2}
C {lab_pin.sym} 4520 2130 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 4520 2100 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -400 0 0 {name=MP1A3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 -400 0 0 {name=l417 lab=db3}
C {lab_pin.sym} 4970 -430 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 4970 -370 0 1 {name=l419 lab=p1a3}
C {lab_pin.sym} 4970 -400 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -250 0 0 {name=MP1B3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 -250 0 0 {name=l421 lab=tc}
C {lab_pin.sym} 4970 -280 0 1 {name=l422 lab=p1a3}
C {lab_pin.sym} 4970 -220 0 1 {name=l423 lab=p1b3}
C {lab_pin.sym} 4970 -250 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -100 0 0 {name=MP1C3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 -100 0 0 {name=l425 lab=gclk}
C {lab_pin.sym} 4970 -130 0 1 {name=l426 lab=p1b3}
C {lab_pin.sym} 4970 -70 0 1 {name=l427 lab=x3}
C {lab_pin.sym} 4970 -100 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 50 0 0 {name=MN1A3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 50 0 0 {name=l429 lab=db3}
C {lab_pin.sym} 4970 20 0 1 {name=l430 lab=x3}
C {lab_pin.sym} 4970 80 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 4970 50 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 200 0 0 {name=MN1B3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 200 0 0 {name=l433 lab=tc}
C {lab_pin.sym} 4970 170 0 1 {name=l434 lab=x3}
C {lab_pin.sym} 4970 230 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 4970 200 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 400 0 0 {name=MP23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 400 0 0 {name=l437 lab=gclk}
C {lab_pin.sym} 4970 370 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 4970 430 0 1 {name=l439 lab=y3}
C {lab_pin.sym} 4970 400 0 1 {name=l440 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 550 0 0 {name=MN2A3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 550 0 0 {name=l441 lab=x3}
C {lab_pin.sym} 4970 520 0 1 {name=l442 lab=y3}
C {lab_pin.sym} 4970 580 0 1 {name=l443 lab=m23}
C {lab_pin.sym} 4970 550 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 700 0 0 {name=MN2B3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 700 0 0 {name=l445 lab=gclk}
C {lab_pin.sym} 4970 670 0 1 {name=l446 lab=m23}
C {lab_pin.sym} 4970 730 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 4970 700 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 900 0 0 {name=MP33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 900 0 0 {name=l449 lab=y3}
C {lab_pin.sym} 4970 870 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 4970 930 0 1 {name=l451 lab=state3}
C {lab_pin.sym} 4970 900 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 1050 0 0 {name=MN3A3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 1050 0 0 {name=l453 lab=gclk}
C {lab_pin.sym} 4970 1020 0 1 {name=l454 lab=state3}
C {lab_pin.sym} 4970 1080 0 1 {name=l455 lab=m33}
C {lab_pin.sym} 4970 1050 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 1200 0 0 {name=MN3B3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 1200 0 0 {name=l457 lab=y3}
C {lab_pin.sym} 4970 1170 0 1 {name=l458 lab=m33}
C {lab_pin.sym} 4970 1230 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 4970 1200 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 1400 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 1400 0 0 {name=l461 lab=rst}
C {lab_pin.sym} 4970 1370 0 1 {name=l462 lab=state3}
C {lab_pin.sym} 4970 1430 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 4970 1400 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 1600 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 1600 0 0 {name=l465 lab=state3}
C {lab_pin.sym} 4970 1570 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 4970 1630 0 1 {name=l467 lab=sb3}
C {lab_pin.sym} 4970 1600 0 1 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 1750 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 1750 0 0 {name=l469 lab=state3}
C {lab_pin.sym} 4970 1720 0 1 {name=l470 lab=sb3}
C {lab_pin.sym} 4970 1780 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 4970 1750 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 1950 0 0 {name=MPK3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4930 1950 0 0 {name=l473 lab=sb3}
C {lab_pin.sym} 4970 1920 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 4970 1980 0 1 {name=l475 lab=state3}
C {lab_pin.sym} 4970 1950 0 1 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4950 2100 0 0 {name=MNK3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4930 2100 0 0 {name=l477 lab=sb3}
C {lab_pin.sym} 4970 2070 0 1 {name=l478 lab=state3}
C {lab_pin.sym} 4970 2130 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 4970 2100 0 1 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -600 0 0 {name=MPOT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -600 0 0 {name=l481 lab=tc}
C {lab_pin.sym} 5420 -630 0 1 {name=l482 lab=vdd}
C {lab_pin.sym} 5420 -570 0 1 {name=l483 lab=tcb}
C {lab_pin.sym} 5420 -600 0 1 {name=l484 lab=vdd}
T {tcb = not tc, so that the out flop's stage 3 holds fo = tc: fo is low in N - 1 cycles of N and only a high fo can dip when stage 3 fires before stage 2 (seen at sf as a false out pulse, doc/failures.md)} 5470 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -450 0 0 {name=MNOT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -450 0 0 {name=l485 lab=tc}
C {lab_pin.sym} 5420 -480 0 1 {name=l486 lab=tcb}
C {lab_pin.sym} 5420 -420 0 1 {name=l487 lab=vss}
C {lab_pin.sym} 5420 -450 0 1 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -250 0 0 {name=MPO1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -250 0 0 {name=l489 lab=tcb}
C {lab_pin.sym} 5420 -280 0 1 {name=l490 lab=vdd}
C {lab_pin.sym} 5420 -220 0 1 {name=l491 lab=po1}
C {lab_pin.sym} 5420 -250 0 1 {name=l492 lab=vdd}
T {out flop: TSPC on tc; fo rises with the clock edge that wraps the count to 0} 5470 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -100 0 0 {name=MPO1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -100 0 0 {name=l493 lab=gclk}
C {lab_pin.sym} 5420 -130 0 1 {name=l494 lab=po1}
C {lab_pin.sym} 5420 -70 0 1 {name=l495 lab=xo}
C {lab_pin.sym} 5420 -100 0 1 {name=l496 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 50 0 0 {name=MNO1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 50 0 0 {name=l497 lab=tcb}
C {lab_pin.sym} 5420 20 0 1 {name=l498 lab=xo}
C {lab_pin.sym} 5420 80 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 5420 50 0 1 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 250 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 250 0 0 {name=l501 lab=gclk}
C {lab_pin.sym} 5420 220 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 5420 280 0 1 {name=l503 lab=yo}
C {lab_pin.sym} 5420 250 0 1 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MNO2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 400 0 0 {name=l505 lab=xo}
C {lab_pin.sym} 5420 370 0 1 {name=l506 lab=yo}
C {lab_pin.sym} 5420 430 0 1 {name=l507 lab=mo2}
C {lab_pin.sym} 5420 400 0 1 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 550 0 0 {name=MNO2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 550 0 0 {name=l509 lab=gclk}
C {lab_pin.sym} 5420 520 0 1 {name=l510 lab=mo2}
C {lab_pin.sym} 5420 580 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 5420 550 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 750 0 0 {name=MPO3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 750 0 0 {name=l513 lab=yo}
C {lab_pin.sym} 5420 720 0 1 {name=l514 lab=vdd}
C {lab_pin.sym} 5420 780 0 1 {name=l515 lab=fo}
C {lab_pin.sym} 5420 750 0 1 {name=l516 lab=vdd}
T {out stage 3: 1.2 um} 5470 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 900 0 0 {name=MNO3A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 900 0 0 {name=l517 lab=gclk}
C {lab_pin.sym} 5420 870 0 1 {name=l518 lab=fo}
C {lab_pin.sym} 5420 930 0 1 {name=l519 lab=mo3}
C {lab_pin.sym} 5420 900 0 1 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1050 0 0 {name=MNO3B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1050 0 0 {name=l521 lab=yo}
C {lab_pin.sym} 5420 1020 0 1 {name=l522 lab=mo3}
C {lab_pin.sym} 5420 1080 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 5420 1050 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1250 0 0 {name=MNOR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1250 0 0 {name=l525 lab=rst}
C {lab_pin.sym} 5420 1220 0 1 {name=l526 lab=fo}
C {lab_pin.sym} 5420 1280 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 5420 1250 0 1 {name=l528 lab=vss}
T {rst clears fo: out low} 5470 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1450 0 0 {name=MPOB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 1450 0 0 {name=l529 lab=fo}
C {lab_pin.sym} 5420 1420 0 1 {name=l530 lab=vdd}
C {lab_pin.sym} 5420 1480 0 1 {name=l531 lab=fob}
C {lab_pin.sym} 5420 1450 0 1 {name=l532 lab=vdd}
T {fob = not fo} 5470 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1600 0 0 {name=MNOB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1600 0 0 {name=l533 lab=fo}
C {lab_pin.sym} 5420 1570 0 1 {name=l534 lab=fob}
C {lab_pin.sym} 5420 1630 0 1 {name=l535 lab=vss}
C {lab_pin.sym} 5420 1600 0 1 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1800 0 0 {name=MPOK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 1800 0 0 {name=l537 lab=fob}
C {lab_pin.sym} 5420 1770 0 1 {name=l538 lab=vdd}
C {lab_pin.sym} 5420 1830 0 1 {name=l539 lab=fo}
C {lab_pin.sym} 5420 1800 0 1 {name=l540 lab=vdd}
T {keeper on fo (clock gated off)} 5470 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1950 0 0 {name=MNOK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 1950 0 0 {name=l541 lab=fob}
C {lab_pin.sym} 5420 1920 0 1 {name=l542 lab=fo}
C {lab_pin.sym} 5420 1980 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 5420 1950 0 1 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 2150 0 0 {name=MPOI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 2150 0 0 {name=l545 lab=fob}
C {lab_pin.sym} 5420 2120 0 1 {name=l546 lab=vdd}
C {lab_pin.sym} 5420 2180 0 1 {name=l547 lab=out}
C {lab_pin.sym} 5420 2150 0 1 {name=l548 lab=vdd}
T {out driver 2/1 um: TDC stop pin (~6 fF) and wiring} 5470 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2300 0 0 {name=MNOI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 2300 0 0 {name=l549 lab=fob}
C {lab_pin.sym} 5420 2270 0 1 {name=l550 lab=out}
C {lab_pin.sym} 5420 2330 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 5420 2300 0 1 {name=l552 lab=vss}
