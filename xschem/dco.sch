v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dco.sch  type-2 starved ring DCO, 4 band + 8 fine + dith} -700 -1000 0 0 0.35 0.35 {}
C {iopin.sym} -700 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -760 0 0 {name=p3 lab=ib}
C {ipin.sym} -700 -740 0 0 {name=p4 lab=en}
C {ipin.sym} -700 -720 0 0 {name=p5 lab=run}
C {ipin.sym} -700 -700 0 0 {name=p6 lab=byp}
C {ipin.sym} -700 -680 0 0 {name=p7 lab=band3}
C {ipin.sym} -700 -660 0 0 {name=p8 lab=band2}
C {ipin.sym} -700 -640 0 0 {name=p9 lab=band1}
C {ipin.sym} -700 -620 0 0 {name=p10 lab=band0}
C {ipin.sym} -700 -600 0 0 {name=p11 lab=fine7}
C {ipin.sym} -700 -580 0 0 {name=p12 lab=fine6}
C {ipin.sym} -700 -560 0 0 {name=p13 lab=fine5}
C {ipin.sym} -700 -540 0 0 {name=p14 lab=fine4}
C {ipin.sym} -700 -520 0 0 {name=p15 lab=fine3}
C {ipin.sym} -700 -500 0 0 {name=p16 lab=fine2}
C {ipin.sym} -700 -480 0 0 {name=p17 lab=fine1}
C {ipin.sym} -700 -460 0 0 {name=p18 lab=fine0}
C {ipin.sym} -700 -440 0 0 {name=p19 lab=dith}
C {opin.sym} -700 -420 0 0 {name=p20 lab=out}
C {iopin.sym} -700 -400 0 0 {name=p21 lab=iout}
T {Bias input and gate-line filter} -100 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MPB l=2u w=45u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=vdd}
T {ib diode, 150 band fingers; the bias sinks 10 uA} -30 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -40 0 0 {name=R1 w=0.5e-6 l=1200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -70 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -100 -10 0 0 {name=l6 lab=pg}
T {0.6 MOhm; pole 25-29 kHz with C1 and the DAC gates} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 120 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 90 0 0 {name=l7 lab=pg}
C {lab_pin.sym} -100 150 0 0 {name=l8 lab=vdd}
T {to vdd, the sources' rail} -40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 280 0 0 {name=MBYP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 250 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -120 280 0 0 {name=l10 lab=bypn}
C {lab_pin.sym} -80 310 0 1 {name=l11 lab=pg}
C {lab_pin.sym} -80 280 0 1 {name=l12 lab=vdd}
T {bypass, on at byp = 1: Vsg = V(pg), about 2 kOhm at ff -40 C} -30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 440 0 0 {name=MBYPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 410 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -120 440 0 0 {name=l14 lab=byp}
C {lab_pin.sym} -80 470 0 1 {name=l15 lab=pg}
C {lab_pin.sym} -80 440 0 1 {name=l16 lab=vdd}
T {half-size dummy: cancels the bypass's charge at byp's fall} -30 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=MBIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -120 600 0 0 {name=l18 lab=byp}
C {lab_pin.sym} -80 630 0 1 {name=l19 lab=bypn}
C {lab_pin.sym} -80 600 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 760 0 0 {name=MBIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 730 0 1 {name=l21 lab=bypn}
C {lab_pin.sym} -120 760 0 0 {name=l22 lab=byp}
C {lab_pin.sym} -80 790 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 760 0 1 {name=l24 lab=vss}
T {DAC: unit PMOS fingers on pg, each steered to the sum vs or to the dump vd} 900 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -960 0 0 {name=MI0 l=2u w=21u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -990 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -960 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 920 -930 0 1 {name=l27 lab=vs}
C {lab_pin.sym} 920 -960 0 1 {name=l28 lab=vdd}
T {I0: 70 band fingers, f(0, 48) below 320 MHz at ff 125 C} 970 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=MBAND3 l=2u w=64.8u ng=216 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 920 -770 0 1 {name=l31 lab=dband3}
C {lab_pin.sym} 920 -800 0 1 {name=l32 lab=vdd}
T {band3: 216 fingers = 8 I_B; I_B ~ 72 % of the fine span} 970 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -800 0 0 {name=MSBAND3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l33 lab=dband3}
C {lab_pin.sym} 1480 -800 0 0 {name=l34 lab=band3}
C {lab_pin.sym} 1520 -770 0 1 {name=l35 lab=vs}
C {lab_pin.sym} 1520 -800 0 1 {name=l36 lab=vss}
T {to the sum at 1} 1570 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -800 0 0 {name=MDBAND3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 1 {name=l37 lab=dband3}
C {lab_pin.sym} 1880 -800 0 0 {name=l38 lab=band3_n}
C {lab_pin.sym} 1920 -770 0 1 {name=l39 lab=vd}
C {lab_pin.sym} 1920 -800 0 1 {name=l40 lab=vss}
T {to the dump at 0} 1970 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -800 0 0 {name=MXBAND3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -830 0 1 {name=l41 lab=dband3}
C {lab_pin.sym} 2280 -800 0 0 {name=l42 lab=band3}
C {lab_pin.sym} 2320 -770 0 1 {name=l43 lab=dband3}
C {lab_pin.sym} 2320 -800 0 1 {name=l44 lab=vss}
T {dummy on the drain, as MD} 2370 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -800 0 0 {name=MYBAND3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 1 {name=l45 lab=vs}
C {lab_pin.sym} 2680 -800 0 0 {name=l46 lab=band3_n}
C {lab_pin.sym} 2720 -770 0 1 {name=l47 lab=vs}
C {lab_pin.sym} 2720 -800 0 1 {name=l48 lab=vss}
T {half-size dummy on the sum} 2770 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -800 0 0 {name=MIPBAND3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3080 -800 0 0 {name=l50 lab=band3}
C {lab_pin.sym} 3120 -770 0 1 {name=l51 lab=band3_n}
C {lab_pin.sym} 3120 -800 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -800 0 0 {name=MINBAND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l53 lab=band3_n}
C {lab_pin.sym} 3380 -800 0 0 {name=l54 lab=band3}
C {lab_pin.sym} 3420 -770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3420 -800 0 1 {name=l56 lab=vss}
T {complement} 3470 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -640 0 0 {name=MBAND2 l=2u w=32.4u ng=108 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 -640 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 920 -610 0 1 {name=l59 lab=dband2}
C {lab_pin.sym} 920 -640 0 1 {name=l60 lab=vdd}
T {band2: 108 fingers} 970 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -640 0 0 {name=MSBAND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l61 lab=dband2}
C {lab_pin.sym} 1480 -640 0 0 {name=l62 lab=band2}
C {lab_pin.sym} 1520 -610 0 1 {name=l63 lab=vs}
C {lab_pin.sym} 1520 -640 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -640 0 0 {name=MDBAND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -670 0 1 {name=l65 lab=dband2}
C {lab_pin.sym} 1880 -640 0 0 {name=l66 lab=band2_n}
C {lab_pin.sym} 1920 -610 0 1 {name=l67 lab=vd}
C {lab_pin.sym} 1920 -640 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -640 0 0 {name=MXBAND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -670 0 1 {name=l69 lab=dband2}
C {lab_pin.sym} 2280 -640 0 0 {name=l70 lab=band2}
C {lab_pin.sym} 2320 -610 0 1 {name=l71 lab=dband2}
C {lab_pin.sym} 2320 -640 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -640 0 0 {name=MYBAND2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 1 {name=l73 lab=vs}
C {lab_pin.sym} 2680 -640 0 0 {name=l74 lab=band2_n}
C {lab_pin.sym} 2720 -610 0 1 {name=l75 lab=vs}
C {lab_pin.sym} 2720 -640 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -640 0 0 {name=MIPBAND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -670 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3080 -640 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 3120 -610 0 1 {name=l79 lab=band2_n}
C {lab_pin.sym} 3120 -640 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -640 0 0 {name=MINBAND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -670 0 1 {name=l81 lab=band2_n}
C {lab_pin.sym} 3380 -640 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 3420 -610 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3420 -640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=MBAND1 l=2u w=16.2u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 880 -480 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 920 -450 0 1 {name=l87 lab=dband1}
C {lab_pin.sym} 920 -480 0 1 {name=l88 lab=vdd}
T {band1: 54 fingers} 970 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=MSBAND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l89 lab=dband1}
C {lab_pin.sym} 1480 -480 0 0 {name=l90 lab=band1}
C {lab_pin.sym} 1520 -450 0 1 {name=l91 lab=vs}
C {lab_pin.sym} 1520 -480 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -480 0 0 {name=MDBAND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -510 0 1 {name=l93 lab=dband1}
C {lab_pin.sym} 1880 -480 0 0 {name=l94 lab=band1_n}
C {lab_pin.sym} 1920 -450 0 1 {name=l95 lab=vd}
C {lab_pin.sym} 1920 -480 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -480 0 0 {name=MXBAND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -510 0 1 {name=l97 lab=dband1}
C {lab_pin.sym} 2280 -480 0 0 {name=l98 lab=band1}
C {lab_pin.sym} 2320 -450 0 1 {name=l99 lab=dband1}
C {lab_pin.sym} 2320 -480 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -480 0 0 {name=MYBAND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l101 lab=vs}
C {lab_pin.sym} 2680 -480 0 0 {name=l102 lab=band1_n}
C {lab_pin.sym} 2720 -450 0 1 {name=l103 lab=vs}
C {lab_pin.sym} 2720 -480 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -480 0 0 {name=MIPBAND1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -510 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3080 -480 0 0 {name=l106 lab=band1}
C {lab_pin.sym} 3120 -450 0 1 {name=l107 lab=band1_n}
C {lab_pin.sym} 3120 -480 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -480 0 0 {name=MINBAND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -510 0 1 {name=l109 lab=band1_n}
C {lab_pin.sym} 3380 -480 0 0 {name=l110 lab=band1}
C {lab_pin.sym} 3420 -450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3420 -480 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=MBAND0 l=2u w=8.1u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 880 -320 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 920 -290 0 1 {name=l115 lab=dband0}
C {lab_pin.sym} 920 -320 0 1 {name=l116 lab=vdd}
T {band0: 27 fingers} 970 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -320 0 0 {name=MSBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -350 0 1 {name=l117 lab=dband0}
C {lab_pin.sym} 1480 -320 0 0 {name=l118 lab=band0}
C {lab_pin.sym} 1520 -290 0 1 {name=l119 lab=vs}
C {lab_pin.sym} 1520 -320 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -320 0 0 {name=MDBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -350 0 1 {name=l121 lab=dband0}
C {lab_pin.sym} 1880 -320 0 0 {name=l122 lab=band0_n}
C {lab_pin.sym} 1920 -290 0 1 {name=l123 lab=vd}
C {lab_pin.sym} 1920 -320 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -320 0 0 {name=MXBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -350 0 1 {name=l125 lab=dband0}
C {lab_pin.sym} 2280 -320 0 0 {name=l126 lab=band0}
C {lab_pin.sym} 2320 -290 0 1 {name=l127 lab=dband0}
C {lab_pin.sym} 2320 -320 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -320 0 0 {name=MYBAND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -350 0 1 {name=l129 lab=vs}
C {lab_pin.sym} 2680 -320 0 0 {name=l130 lab=band0_n}
C {lab_pin.sym} 2720 -290 0 1 {name=l131 lab=vs}
C {lab_pin.sym} 2720 -320 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -320 0 0 {name=MIPBAND0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -350 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3080 -320 0 0 {name=l134 lab=band0}
C {lab_pin.sym} 3120 -290 0 1 {name=l135 lab=band0_n}
C {lab_pin.sym} 3120 -320 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -320 0 0 {name=MINBAND0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -350 0 1 {name=l137 lab=band0_n}
C {lab_pin.sym} 3380 -320 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 3420 -290 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3420 -320 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MFINE7 l=14u w=38.4u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 880 -160 0 0 {name=l142 lab=pg}
C {lab_pin.sym} 920 -130 0 1 {name=l143 lab=dfine7}
C {lab_pin.sym} 920 -160 0 1 {name=l144 lab=vdd}
T {fine7: 0.3/14u fingers, I_F ~ 9.5 nA; 255 x 4.2 um2 for sigma(DNL) ~ 0.25 LSB} 970 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=MSFINE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 1 {name=l145 lab=dfine7}
C {lab_pin.sym} 1480 -160 0 0 {name=l146 lab=fine7}
C {lab_pin.sym} 1520 -130 0 1 {name=l147 lab=vs}
C {lab_pin.sym} 1520 -160 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -160 0 0 {name=MDFINE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -190 0 1 {name=l149 lab=dfine7}
C {lab_pin.sym} 1880 -160 0 0 {name=l150 lab=fine7_n}
C {lab_pin.sym} 1920 -130 0 1 {name=l151 lab=vd}
C {lab_pin.sym} 1920 -160 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -160 0 0 {name=MXFINE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -190 0 1 {name=l153 lab=dfine7}
C {lab_pin.sym} 2280 -160 0 0 {name=l154 lab=fine7}
C {lab_pin.sym} 2320 -130 0 1 {name=l155 lab=dfine7}
C {lab_pin.sym} 2320 -160 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=MYFINE7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 1 {name=l157 lab=vs}
C {lab_pin.sym} 2680 -160 0 0 {name=l158 lab=fine7_n}
C {lab_pin.sym} 2720 -130 0 1 {name=l159 lab=vs}
C {lab_pin.sym} 2720 -160 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -160 0 0 {name=MIPFINE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -190 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3080 -160 0 0 {name=l162 lab=fine7}
C {lab_pin.sym} 3120 -130 0 1 {name=l163 lab=fine7_n}
C {lab_pin.sym} 3120 -160 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -160 0 0 {name=MINFINE7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -190 0 1 {name=l165 lab=fine7_n}
C {lab_pin.sym} 3380 -160 0 0 {name=l166 lab=fine7}
C {lab_pin.sym} 3420 -130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3420 -160 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MFINE6 l=14u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l170 lab=pg}
C {lab_pin.sym} 920 30 0 1 {name=l171 lab=dfine6}
C {lab_pin.sym} 920 0 0 1 {name=l172 lab=vdd}
T {fine6: 64 fingers} 970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSFINE6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l173 lab=dfine6}
C {lab_pin.sym} 1480 0 0 0 {name=l174 lab=fine6}
C {lab_pin.sym} 1520 30 0 1 {name=l175 lab=vs}
C {lab_pin.sym} 1520 0 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MDFINE6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l177 lab=dfine6}
C {lab_pin.sym} 1880 0 0 0 {name=l178 lab=fine6_n}
C {lab_pin.sym} 1920 30 0 1 {name=l179 lab=vd}
C {lab_pin.sym} 1920 0 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MXFINE6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l181 lab=dfine6}
C {lab_pin.sym} 2280 0 0 0 {name=l182 lab=fine6}
C {lab_pin.sym} 2320 30 0 1 {name=l183 lab=dfine6}
C {lab_pin.sym} 2320 0 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MYFINE6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l185 lab=vs}
C {lab_pin.sym} 2680 0 0 0 {name=l186 lab=fine6_n}
C {lab_pin.sym} 2720 30 0 1 {name=l187 lab=vs}
C {lab_pin.sym} 2720 0 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MIPFINE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l190 lab=fine6}
C {lab_pin.sym} 3120 30 0 1 {name=l191 lab=fine6_n}
C {lab_pin.sym} 3120 0 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MINFINE6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l193 lab=fine6_n}
C {lab_pin.sym} 3380 0 0 0 {name=l194 lab=fine6}
C {lab_pin.sym} 3420 30 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3420 0 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MFINE5 l=14u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 880 160 0 0 {name=l198 lab=pg}
C {lab_pin.sym} 920 190 0 1 {name=l199 lab=dfine5}
C {lab_pin.sym} 920 160 0 1 {name=l200 lab=vdd}
T {fine5: 32 fingers} 970 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MSFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l201 lab=dfine5}
C {lab_pin.sym} 1480 160 0 0 {name=l202 lab=fine5}
C {lab_pin.sym} 1520 190 0 1 {name=l203 lab=vs}
C {lab_pin.sym} 1520 160 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=MDFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l205 lab=dfine5}
C {lab_pin.sym} 1880 160 0 0 {name=l206 lab=fine5_n}
C {lab_pin.sym} 1920 190 0 1 {name=l207 lab=vd}
C {lab_pin.sym} 1920 160 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 160 0 0 {name=MXFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l209 lab=dfine5}
C {lab_pin.sym} 2280 160 0 0 {name=l210 lab=fine5}
C {lab_pin.sym} 2320 190 0 1 {name=l211 lab=dfine5}
C {lab_pin.sym} 2320 160 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=MYFINE5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l213 lab=vs}
C {lab_pin.sym} 2680 160 0 0 {name=l214 lab=fine5_n}
C {lab_pin.sym} 2720 190 0 1 {name=l215 lab=vs}
C {lab_pin.sym} 2720 160 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 160 0 0 {name=MIPFINE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 130 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3080 160 0 0 {name=l218 lab=fine5}
C {lab_pin.sym} 3120 190 0 1 {name=l219 lab=fine5_n}
C {lab_pin.sym} 3120 160 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 160 0 0 {name=MINFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 130 0 1 {name=l221 lab=fine5_n}
C {lab_pin.sym} 3380 160 0 0 {name=l222 lab=fine5}
C {lab_pin.sym} 3420 190 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3420 160 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MFINE4 l=14u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 880 320 0 0 {name=l226 lab=pg}
C {lab_pin.sym} 920 350 0 1 {name=l227 lab=dfine4}
C {lab_pin.sym} 920 320 0 1 {name=l228 lab=vdd}
T {fine4: 16 fingers} 970 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MSFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l229 lab=dfine4}
C {lab_pin.sym} 1480 320 0 0 {name=l230 lab=fine4}
C {lab_pin.sym} 1520 350 0 1 {name=l231 lab=vs}
C {lab_pin.sym} 1520 320 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 320 0 0 {name=MDFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l233 lab=dfine4}
C {lab_pin.sym} 1880 320 0 0 {name=l234 lab=fine4_n}
C {lab_pin.sym} 1920 350 0 1 {name=l235 lab=vd}
C {lab_pin.sym} 1920 320 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=MXFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l237 lab=dfine4}
C {lab_pin.sym} 2280 320 0 0 {name=l238 lab=fine4}
C {lab_pin.sym} 2320 350 0 1 {name=l239 lab=dfine4}
C {lab_pin.sym} 2320 320 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=MYFINE4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l241 lab=vs}
C {lab_pin.sym} 2680 320 0 0 {name=l242 lab=fine4_n}
C {lab_pin.sym} 2720 350 0 1 {name=l243 lab=vs}
C {lab_pin.sym} 2720 320 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 320 0 0 {name=MIPFINE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 290 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 3080 320 0 0 {name=l246 lab=fine4}
C {lab_pin.sym} 3120 350 0 1 {name=l247 lab=fine4_n}
C {lab_pin.sym} 3120 320 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 320 0 0 {name=MINFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 290 0 1 {name=l249 lab=fine4_n}
C {lab_pin.sym} 3380 320 0 0 {name=l250 lab=fine4}
C {lab_pin.sym} 3420 350 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3420 320 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 480 0 0 {name=MFINE3 l=14u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 880 480 0 0 {name=l254 lab=pg}
C {lab_pin.sym} 920 510 0 1 {name=l255 lab=dfine3}
C {lab_pin.sym} 920 480 0 1 {name=l256 lab=vdd}
T {fine3: 8 fingers} 970 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MSFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l257 lab=dfine3}
C {lab_pin.sym} 1480 480 0 0 {name=l258 lab=fine3}
C {lab_pin.sym} 1520 510 0 1 {name=l259 lab=vs}
C {lab_pin.sym} 1520 480 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 480 0 0 {name=MDFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l261 lab=dfine3}
C {lab_pin.sym} 1880 480 0 0 {name=l262 lab=fine3_n}
C {lab_pin.sym} 1920 510 0 1 {name=l263 lab=vd}
C {lab_pin.sym} 1920 480 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 480 0 0 {name=MXFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 450 0 1 {name=l265 lab=dfine3}
C {lab_pin.sym} 2280 480 0 0 {name=l266 lab=fine3}
C {lab_pin.sym} 2320 510 0 1 {name=l267 lab=dfine3}
C {lab_pin.sym} 2320 480 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 480 0 0 {name=MYFINE3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 450 0 1 {name=l269 lab=vs}
C {lab_pin.sym} 2680 480 0 0 {name=l270 lab=fine3_n}
C {lab_pin.sym} 2720 510 0 1 {name=l271 lab=vs}
C {lab_pin.sym} 2720 480 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 480 0 0 {name=MIPFINE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 450 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3080 480 0 0 {name=l274 lab=fine3}
C {lab_pin.sym} 3120 510 0 1 {name=l275 lab=fine3_n}
C {lab_pin.sym} 3120 480 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 480 0 0 {name=MINFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 450 0 1 {name=l277 lab=fine3_n}
C {lab_pin.sym} 3380 480 0 0 {name=l278 lab=fine3}
C {lab_pin.sym} 3420 510 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3420 480 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 640 0 0 {name=MFINE2 l=14u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l282 lab=pg}
C {lab_pin.sym} 920 670 0 1 {name=l283 lab=dfine2}
C {lab_pin.sym} 920 640 0 1 {name=l284 lab=vdd}
T {fine2: 4 fingers} 970 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MSFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l285 lab=dfine2}
C {lab_pin.sym} 1480 640 0 0 {name=l286 lab=fine2}
C {lab_pin.sym} 1520 670 0 1 {name=l287 lab=vs}
C {lab_pin.sym} 1520 640 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 640 0 0 {name=MDFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 610 0 1 {name=l289 lab=dfine2}
C {lab_pin.sym} 1880 640 0 0 {name=l290 lab=fine2_n}
C {lab_pin.sym} 1920 670 0 1 {name=l291 lab=vd}
C {lab_pin.sym} 1920 640 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=MXFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 610 0 1 {name=l293 lab=dfine2}
C {lab_pin.sym} 2280 640 0 0 {name=l294 lab=fine2}
C {lab_pin.sym} 2320 670 0 1 {name=l295 lab=dfine2}
C {lab_pin.sym} 2320 640 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 640 0 0 {name=MYFINE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 610 0 1 {name=l297 lab=vs}
C {lab_pin.sym} 2680 640 0 0 {name=l298 lab=fine2_n}
C {lab_pin.sym} 2720 670 0 1 {name=l299 lab=vs}
C {lab_pin.sym} 2720 640 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 640 0 0 {name=MIPFINE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 610 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 3080 640 0 0 {name=l302 lab=fine2}
C {lab_pin.sym} 3120 670 0 1 {name=l303 lab=fine2_n}
C {lab_pin.sym} 3120 640 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 640 0 0 {name=MINFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 610 0 1 {name=l305 lab=fine2_n}
C {lab_pin.sym} 3380 640 0 0 {name=l306 lab=fine2}
C {lab_pin.sym} 3420 670 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 3420 640 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MFINE1 l=14u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l310 lab=pg}
C {lab_pin.sym} 920 830 0 1 {name=l311 lab=dfine1}
C {lab_pin.sym} 920 800 0 1 {name=l312 lab=vdd}
T {fine1: 2 fingers} 970 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MSFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l313 lab=dfine1}
C {lab_pin.sym} 1480 800 0 0 {name=l314 lab=fine1}
C {lab_pin.sym} 1520 830 0 1 {name=l315 lab=vs}
C {lab_pin.sym} 1520 800 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MDFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l317 lab=dfine1}
C {lab_pin.sym} 1880 800 0 0 {name=l318 lab=fine1_n}
C {lab_pin.sym} 1920 830 0 1 {name=l319 lab=vd}
C {lab_pin.sym} 1920 800 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MXFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l321 lab=dfine1}
C {lab_pin.sym} 2280 800 0 0 {name=l322 lab=fine1}
C {lab_pin.sym} 2320 830 0 1 {name=l323 lab=dfine1}
C {lab_pin.sym} 2320 800 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MYFINE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l325 lab=vs}
C {lab_pin.sym} 2680 800 0 0 {name=l326 lab=fine1_n}
C {lab_pin.sym} 2720 830 0 1 {name=l327 lab=vs}
C {lab_pin.sym} 2720 800 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 800 0 0 {name=MIPFINE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3080 800 0 0 {name=l330 lab=fine1}
C {lab_pin.sym} 3120 830 0 1 {name=l331 lab=fine1_n}
C {lab_pin.sym} 3120 800 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 800 0 0 {name=MINFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 1 {name=l333 lab=fine1_n}
C {lab_pin.sym} 3380 800 0 0 {name=l334 lab=fine1}
C {lab_pin.sym} 3420 830 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3420 800 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=MFINE0 l=14u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 880 960 0 0 {name=l338 lab=pg}
C {lab_pin.sym} 920 990 0 1 {name=l339 lab=dfine0}
C {lab_pin.sym} 920 960 0 1 {name=l340 lab=vdd}
T {fine0: 1 fingers} 970 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MSFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l341 lab=dfine0}
C {lab_pin.sym} 1480 960 0 0 {name=l342 lab=fine0}
C {lab_pin.sym} 1520 990 0 1 {name=l343 lab=vs}
C {lab_pin.sym} 1520 960 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 960 0 0 {name=MDFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l345 lab=dfine0}
C {lab_pin.sym} 1880 960 0 0 {name=l346 lab=fine0_n}
C {lab_pin.sym} 1920 990 0 1 {name=l347 lab=vd}
C {lab_pin.sym} 1920 960 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 960 0 0 {name=MXFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 930 0 1 {name=l349 lab=dfine0}
C {lab_pin.sym} 2280 960 0 0 {name=l350 lab=fine0}
C {lab_pin.sym} 2320 990 0 1 {name=l351 lab=dfine0}
C {lab_pin.sym} 2320 960 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 960 0 0 {name=MYFINE0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 1 {name=l353 lab=vs}
C {lab_pin.sym} 2680 960 0 0 {name=l354 lab=fine0_n}
C {lab_pin.sym} 2720 990 0 1 {name=l355 lab=vs}
C {lab_pin.sym} 2720 960 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 960 0 0 {name=MIPFINE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 930 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 3080 960 0 0 {name=l358 lab=fine0}
C {lab_pin.sym} 3120 990 0 1 {name=l359 lab=fine0_n}
C {lab_pin.sym} 3120 960 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 960 0 0 {name=MINFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 930 0 1 {name=l361 lab=fine0_n}
C {lab_pin.sym} 3380 960 0 0 {name=l362 lab=fine0}
C {lab_pin.sym} 3420 990 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 3420 960 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=MDITH l=14u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 880 1120 0 0 {name=l366 lab=pg}
C {lab_pin.sym} 920 1150 0 1 {name=l367 lab=ddith}
C {lab_pin.sym} 920 1120 0 1 {name=l368 lab=vdd}
T {dith: one fine0 unit, toggled by the sigma-delta} 970 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=MSDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 1 {name=l369 lab=ddith}
C {lab_pin.sym} 1480 1120 0 0 {name=l370 lab=dith}
C {lab_pin.sym} 1520 1150 0 1 {name=l371 lab=vs}
C {lab_pin.sym} 1520 1120 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1120 0 0 {name=MDDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1090 0 1 {name=l373 lab=ddith}
C {lab_pin.sym} 1880 1120 0 0 {name=l374 lab=dith_n}
C {lab_pin.sym} 1920 1150 0 1 {name=l375 lab=vd}
C {lab_pin.sym} 1920 1120 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1120 0 0 {name=MXDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1090 0 1 {name=l377 lab=ddith}
C {lab_pin.sym} 2280 1120 0 0 {name=l378 lab=dith}
C {lab_pin.sym} 2320 1150 0 1 {name=l379 lab=ddith}
C {lab_pin.sym} 2320 1120 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1120 0 0 {name=MYDITH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1090 0 1 {name=l381 lab=vs}
C {lab_pin.sym} 2680 1120 0 0 {name=l382 lab=dith_n}
C {lab_pin.sym} 2720 1150 0 1 {name=l383 lab=vs}
C {lab_pin.sym} 2720 1120 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1120 0 0 {name=MIPDITH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 1090 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 3080 1120 0 0 {name=l386 lab=dith}
C {lab_pin.sym} 3120 1150 0 1 {name=l387 lab=dith_n}
C {lab_pin.sym} 3120 1120 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1120 0 0 {name=MINDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1090 0 1 {name=l389 lab=dith_n}
C {lab_pin.sym} 3380 1120 0 0 {name=l390 lab=dith}
C {lab_pin.sym} 3420 1150 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 3420 1120 0 1 {name=l392 lab=vss}
T {Dump node vd held at vs: amplifier driving a replica of the summing diode} 900 1400 0 0 0.3 0.3 {}
T {A dumped source's drain then sits at the sum's voltage, so a toggle moves no drain charge into vs.} 900 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MSK l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l393 lab=vd}
C {lab_pin.sym} 880 1560 0 0 {name=l394 lab=g}
C {lab_pin.sym} 920 1590 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 920 1560 0 1 {name=l396 lab=vss}
T {sink: MND's size, gate driven instead of its drain} 970 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1720 0 0 {name=MBL l=2u w=8.1u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1690 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 880 1720 0 0 {name=l398 lab=pg}
C {lab_pin.sym} 920 1750 0 1 {name=l399 lab=vd}
C {lab_pin.sym} 920 1720 0 1 {name=l400 lab=vdd}
T {bleed, one I_B: keeps MSK's gm at the top code} 970 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1560 0 0 {name=MOT l=2u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 1680 1560 0 0 {name=l402 lab=pg}
C {lab_pin.sym} 1720 1590 0 1 {name=l403 lab=ot}
C {lab_pin.sym} 1720 1560 0 1 {name=l404 lab=vdd}
T {tail, ~1 uA} 1770 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1720 0 0 {name=MO1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1690 0 1 {name=l405 lab=ot}
C {lab_pin.sym} 1680 1720 0 0 {name=l406 lab=vd}
C {lab_pin.sym} 1720 1750 0 1 {name=l407 lab=om}
C {lab_pin.sym} 1720 1720 0 1 {name=l408 lab=vdd}
T {pair, + input vd} 1770 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1880 0 0 {name=MO2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1850 0 1 {name=l409 lab=ot}
C {lab_pin.sym} 1680 1880 0 0 {name=l410 lab=vs}
C {lab_pin.sym} 1720 1910 0 1 {name=l411 lab=g}
C {lab_pin.sym} 1720 1880 0 1 {name=l412 lab=vdd}
T {pair, - input vs} 1770 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1720 0 0 {name=MO3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1690 0 1 {name=l413 lab=om}
C {lab_pin.sym} 2480 1720 0 0 {name=l414 lab=om}
C {lab_pin.sym} 2520 1750 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 2520 1720 0 1 {name=l416 lab=vss}
T {mirror load} 2570 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1880 0 0 {name=MO4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1850 0 1 {name=l417 lab=g}
C {lab_pin.sym} 2480 1880 0 0 {name=l418 lab=om}
C {lab_pin.sym} 2520 1910 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 2520 1880 0 1 {name=l420 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 2060 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2030 0 0 {name=l421 lab=g}
C {lab_pin.sym} 2500 2090 0 0 {name=l422 lab=vd}
T {Miller: dominant pole on g, a few MHz} 2560 2040 0 0 0.2 0.2 {}
T {Summing diode and mirrors (no filter on this branch)} 4200 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -960 0 0 {name=MND l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -990 0 1 {name=l423 lab=vs}
C {lab_pin.sym} 4180 -960 0 0 {name=l424 lab=vs}
C {lab_pin.sym} 4220 -930 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 4220 -960 0 1 {name=l426 lab=vss}
T {summing diode, low Vov: vs <= 0.5 V} 4270 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -800 0 0 {name=MNC l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 1 {name=l427 lab=vp}
C {lab_pin.sym} 4180 -800 0 0 {name=l428 lab=vs}
C {lab_pin.sym} 4220 -770 0 1 {name=l429 lab=se}
C {lab_pin.sym} 4220 -800 0 1 {name=l430 lab=vss}
T {copy of I_ref} 4270 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -640 0 0 {name=MPD l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -670 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 4180 -640 0 0 {name=l432 lab=vp}
C {lab_pin.sym} 4220 -610 0 1 {name=l433 lab=vp}
C {lab_pin.sym} 4220 -640 0 1 {name=l434 lab=vdd}
T {PMOS starvers are 4x} 4270 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MPX l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 4180 -480 0 0 {name=l436 lab=vp}
C {lab_pin.sym} 4220 -450 0 1 {name=l437 lab=vn}
C {lab_pin.sym} 4220 -480 0 1 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -320 0 0 {name=MNX l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -350 0 1 {name=l439 lab=vn}
C {lab_pin.sym} 4180 -320 0 0 {name=l440 lab=vn}
C {lab_pin.sym} 4220 -290 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 4220 -320 0 1 {name=l442 lab=vss}
T {NMOS starvers' diode} 4270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -160 0 0 {name=MNIO l=0.5u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -190 0 1 {name=l443 lab=iout}
C {lab_pin.sym} 4180 -160 0 0 {name=l444 lab=vn}
C {lab_pin.sym} 4220 -130 0 1 {name=l445 lab=se}
C {lab_pin.sym} 4220 -160 0 1 {name=l446 lab=vss}
T {iout = I_ref to the DCC} 4270 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MEN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l447 lab=se}
C {lab_pin.sym} 4180 0 0 0 {name=l448 lab=en}
C {lab_pin.sym} 4220 30 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l450 lab=vss}
T {en = 0 stops the copy and iout} 4270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 160 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 4180 160 0 0 {name=l452 lab=en}
C {lab_pin.sym} 4220 190 0 1 {name=l453 lab=vp}
C {lab_pin.sym} 4220 160 0 1 {name=l454 lab=vdd}
T {en = 0 parks vp at vdd} 4270 140 0 0 0.2 0.2 {}
T {Ring: stage 1 is a NAND with run; run = 0 holds x1 high, out = 0} 5600 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -960 0 0 {name=MPS1 l=0.5u w=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -990 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 5580 -960 0 0 {name=l456 lab=vp}
C {lab_pin.sym} 5620 -930 0 1 {name=l457 lab=sp1}
C {lab_pin.sym} 5620 -960 0 1 {name=l458 lab=vdd}
T {PMOS starver, 4 x MPD} 5670 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -800 0 0 {name=MPI1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -830 0 1 {name=l459 lab=sp1}
C {lab_pin.sym} 5580 -800 0 0 {name=l460 lab=x3}
C {lab_pin.sym} 5620 -770 0 1 {name=l461 lab=x1}
C {lab_pin.sym} 5620 -800 0 1 {name=l462 lab=vdd}
T {L min: range top at ss} 5670 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -640 0 0 {name=MNI1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -670 0 1 {name=l463 lab=x1}
C {lab_pin.sym} 5580 -640 0 0 {name=l464 lab=x3}
C {lab_pin.sym} 5620 -610 0 1 {name=l465 lab=sr1}
C {lab_pin.sym} 5620 -640 0 1 {name=l466 lab=vss}
T {NAND pair, 2x} 5670 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -480 0 0 {name=MNR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -510 0 1 {name=l467 lab=sr1}
C {lab_pin.sym} 5580 -480 0 0 {name=l468 lab=run}
C {lab_pin.sym} 5620 -450 0 1 {name=l469 lab=sn1}
C {lab_pin.sym} 5620 -480 0 1 {name=l470 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -800 0 0 {name=MPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -830 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 6080 -800 0 0 {name=l472 lab=run}
C {lab_pin.sym} 6120 -770 0 1 {name=l473 lab=x1}
C {lab_pin.sym} 6120 -800 0 1 {name=l474 lab=vdd}
T {run = 0 holds x1 high} 6170 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -320 0 0 {name=MNS1 l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -350 0 1 {name=l475 lab=sn1}
C {lab_pin.sym} 5580 -320 0 0 {name=l476 lab=vn}
C {lab_pin.sym} 5620 -290 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 5620 -320 0 1 {name=l478 lab=vss}
T {NMOS starver, 4 x MNX} 5670 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6100 -320 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 6100 -350 0 0 {name=l479 lab=x1}
C {lab_pin.sym} 6100 -290 0 0 {name=l480 lab=vss}
T {wire load until drawn} 6160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -960 0 0 {name=MPS2 l=0.5u w=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -990 0 1 {name=l481 lab=vdd}
C {lab_pin.sym} 6680 -960 0 0 {name=l482 lab=vp}
C {lab_pin.sym} 6720 -930 0 1 {name=l483 lab=sp2}
C {lab_pin.sym} 6720 -960 0 1 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -800 0 0 {name=MPI2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -830 0 1 {name=l485 lab=sp2}
C {lab_pin.sym} 6680 -800 0 0 {name=l486 lab=x1}
C {lab_pin.sym} 6720 -770 0 1 {name=l487 lab=x2}
C {lab_pin.sym} 6720 -800 0 1 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -640 0 0 {name=MNI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -670 0 1 {name=l489 lab=x2}
C {lab_pin.sym} 6680 -640 0 0 {name=l490 lab=x1}
C {lab_pin.sym} 6720 -610 0 1 {name=l491 lab=sn2}
C {lab_pin.sym} 6720 -640 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -320 0 0 {name=MNS2 l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -350 0 1 {name=l493 lab=sn2}
C {lab_pin.sym} 6680 -320 0 0 {name=l494 lab=vn}
C {lab_pin.sym} 6720 -290 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 6720 -320 0 1 {name=l496 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7200 -320 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 7200 -350 0 0 {name=l497 lab=x2}
C {lab_pin.sym} 7200 -290 0 0 {name=l498 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -960 0 0 {name=MPS3 l=0.5u w=4.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 -990 0 1 {name=l499 lab=vdd}
C {lab_pin.sym} 7780 -960 0 0 {name=l500 lab=vp}
C {lab_pin.sym} 7820 -930 0 1 {name=l501 lab=sp3}
C {lab_pin.sym} 7820 -960 0 1 {name=l502 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -800 0 0 {name=MPI3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 -830 0 1 {name=l503 lab=sp3}
C {lab_pin.sym} 7780 -800 0 0 {name=l504 lab=x2}
C {lab_pin.sym} 7820 -770 0 1 {name=l505 lab=x3}
C {lab_pin.sym} 7820 -800 0 1 {name=l506 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -640 0 0 {name=MNI3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 -670 0 1 {name=l507 lab=x3}
C {lab_pin.sym} 7780 -640 0 0 {name=l508 lab=x2}
C {lab_pin.sym} 7820 -610 0 1 {name=l509 lab=sn3}
C {lab_pin.sym} 7820 -640 0 1 {name=l510 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -320 0 0 {name=MNS3 l=0.5u w=1.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 -350 0 1 {name=l511 lab=sn3}
C {lab_pin.sym} 7780 -320 0 0 {name=l512 lab=vn}
C {lab_pin.sym} 7820 -290 0 1 {name=l513 lab=vss}
C {lab_pin.sym} 7820 -320 0 1 {name=l514 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 8300 -320 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 8300 -350 0 0 {name=l515 lab=x3}
C {lab_pin.sym} 8300 -290 0 0 {name=l516 lab=vss}
T {Output buffer from x1: three inverters, out = 0 while run = 0} 5600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 200 0 0 {name=MPO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 5580 200 0 0 {name=l518 lab=x1}
C {lab_pin.sym} 5620 230 0 1 {name=l519 lab=ob1}
C {lab_pin.sym} 5620 200 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 360 0 0 {name=MNO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 330 0 1 {name=l521 lab=ob1}
C {lab_pin.sym} 5580 360 0 0 {name=l522 lab=x1}
C {lab_pin.sym} 5620 390 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 5620 360 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 200 0 0 {name=MPO2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 170 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 6380 200 0 0 {name=l526 lab=ob1}
C {lab_pin.sym} 6420 230 0 1 {name=l527 lab=ob2}
C {lab_pin.sym} 6420 200 0 1 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 360 0 0 {name=MNO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 330 0 1 {name=l529 lab=ob2}
C {lab_pin.sym} 6380 360 0 0 {name=l530 lab=ob1}
C {lab_pin.sym} 6420 390 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 6420 360 0 1 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 200 0 0 {name=MPO3 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l533 lab=vdd}
C {lab_pin.sym} 7180 200 0 0 {name=l534 lab=ob2}
C {lab_pin.sym} 7220 230 0 1 {name=l535 lab=out}
C {lab_pin.sym} 7220 200 0 1 {name=l536 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 360 0 0 {name=MNO3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 330 0 1 {name=l537 lab=out}
C {lab_pin.sym} 7180 360 0 0 {name=l538 lab=ob2}
C {lab_pin.sym} 7220 390 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 7220 360 0 1 {name=l540 lab=vss}
