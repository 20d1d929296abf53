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
T {Bias input and gate-line filter} -100 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -960 0 0 {name=MPB l=2u w=3.6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -990 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -960 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -80 -930 0 1 {name=l3 lab=ib}
C {lab_pin.sym} -80 -960 0 1 {name=l4 lab=vdd}
T {ib diode, 12 band fingers: a finger carries ib/12, sources at gm/Id 6-7} -30 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -800 0 0 {name=R1 w=0.5e-6 l=1200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -830 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -100 -770 0 0 {name=l6 lab=pg}
T {0.6 MOhm; pole 20-30 kHz with C1 and the DAC gates} -30 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -640 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -670 0 0 {name=l7 lab=pg}
C {lab_pin.sym} -100 -610 0 0 {name=l8 lab=vdd}
T {to vdd, the sources' rail} -30 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 0 {name=MBYP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -510 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -120 -480 0 0 {name=l10 lab=bypn}
C {lab_pin.sym} -80 -450 0 1 {name=l11 lab=pg}
C {lab_pin.sym} -80 -480 0 1 {name=l12 lab=vdd}
T {bypass, on at byp = 1} -30 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -320 0 0 {name=MBYPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -120 -320 0 0 {name=l14 lab=byp}
C {lab_pin.sym} -80 -290 0 1 {name=l15 lab=pg}
C {lab_pin.sym} -80 -320 0 1 {name=l16 lab=vdd}
T {half-size dummy: cancels the bypass's charge} -30 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=MBIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -120 -160 0 0 {name=l18 lab=byp}
C {lab_pin.sym} -80 -130 0 1 {name=l19 lab=bypn}
C {lab_pin.sym} -80 -160 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MBIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l21 lab=bypn}
C {lab_pin.sym} -120 0 0 0 {name=l22 lab=byp}
C {lab_pin.sym} -80 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l24 lab=vss}
T {DAC: unit PMOS fingers on pg, each steered to the sum vs or to the dump vd} 600 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -960 0 0 {name=MI0 l=2u w=21u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -990 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -960 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 620 -930 0 1 {name=l27 lab=vs}
C {lab_pin.sym} 620 -960 0 1 {name=l28 lab=vdd}
T {I0: 70 band fingers} 670 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MBAND3 l=2u w=64.8u ng=216 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 620 -770 0 1 {name=l31 lab=dband3}
C {lab_pin.sym} 620 -800 0 1 {name=l32 lab=vdd}
T {band3: 216 fingers = 8 I_B} 670 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=MSBAND3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l33 lab=dband3}
C {lab_pin.sym} 580 -640 0 0 {name=l34 lab=band3_n}
C {lab_pin.sym} 620 -610 0 1 {name=l35 lab=vs}
C {lab_pin.sym} 620 -640 0 1 {name=l36 lab=vdd}
T {PMOS switch to the sum: Vsg = V(d), clear of the body effect at vs ~0.5 V} 670 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MDBAND3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l37 lab=dband3}
C {lab_pin.sym} 580 -480 0 0 {name=l38 lab=band3}
C {lab_pin.sym} 620 -450 0 1 {name=l39 lab=vd}
C {lab_pin.sym} 620 -480 0 1 {name=l40 lab=vdd}
T {to the dump at 0} 670 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MIPBAND3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -320 0 0 {name=l42 lab=band3}
C {lab_pin.sym} 620 -290 0 1 {name=l43 lab=band3_n}
C {lab_pin.sym} 620 -320 0 1 {name=l44 lab=vdd}
T {complement} 670 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MINBAND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l45 lab=band3_n}
C {lab_pin.sym} 580 -160 0 0 {name=l46 lab=band3}
C {lab_pin.sym} 620 -130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MBAND2 l=2u w=32.4u ng=108 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=dband2}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=vdd}
T {band2: 108 fingers} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MSBAND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l53 lab=dband2}
C {lab_pin.sym} 580 160 0 0 {name=l54 lab=band2_n}
C {lab_pin.sym} 620 190 0 1 {name=l55 lab=vs}
C {lab_pin.sym} 620 160 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MDBAND2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l57 lab=dband2}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=band2}
C {lab_pin.sym} 620 350 0 1 {name=l59 lab=vd}
C {lab_pin.sym} 620 320 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MIPBAND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l62 lab=band2}
C {lab_pin.sym} 620 510 0 1 {name=l63 lab=band2_n}
C {lab_pin.sym} 620 480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MINBAND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l65 lab=band2_n}
C {lab_pin.sym} 580 640 0 0 {name=l66 lab=band2}
C {lab_pin.sym} 620 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 620 640 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MBAND1 l=2u w=16.2u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 620 830 0 1 {name=l71 lab=dband1}
C {lab_pin.sym} 620 800 0 1 {name=l72 lab=vdd}
T {band1: 54 fingers} 670 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MSBAND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l73 lab=dband1}
C {lab_pin.sym} 580 960 0 0 {name=l74 lab=band1_n}
C {lab_pin.sym} 620 990 0 1 {name=l75 lab=vs}
C {lab_pin.sym} 620 960 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1120 0 0 {name=MDBAND1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 1 {name=l77 lab=dband1}
C {lab_pin.sym} 580 1120 0 0 {name=l78 lab=band1}
C {lab_pin.sym} 620 1150 0 1 {name=l79 lab=vd}
C {lab_pin.sym} 620 1120 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1280 0 0 {name=MIPBAND1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 580 1280 0 0 {name=l82 lab=band1}
C {lab_pin.sym} 620 1310 0 1 {name=l83 lab=band1_n}
C {lab_pin.sym} 620 1280 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1440 0 0 {name=MINBAND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l85 lab=band1_n}
C {lab_pin.sym} 580 1440 0 0 {name=l86 lab=band1}
C {lab_pin.sym} 620 1470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 1440 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MBAND0 l=2u w=8.1u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 620 1630 0 1 {name=l91 lab=dband0}
C {lab_pin.sym} 620 1600 0 1 {name=l92 lab=vdd}
T {band0: 27 fingers} 670 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MSBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l93 lab=dband0}
C {lab_pin.sym} 580 1760 0 0 {name=l94 lab=band0_n}
C {lab_pin.sym} 620 1790 0 1 {name=l95 lab=vs}
C {lab_pin.sym} 620 1760 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1920 0 0 {name=MDBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 1 {name=l97 lab=dband0}
C {lab_pin.sym} 580 1920 0 0 {name=l98 lab=band0}
C {lab_pin.sym} 620 1950 0 1 {name=l99 lab=vd}
C {lab_pin.sym} 620 1920 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2080 0 0 {name=MIPBAND0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 2080 0 0 {name=l102 lab=band0}
C {lab_pin.sym} 620 2110 0 1 {name=l103 lab=band0_n}
C {lab_pin.sym} 620 2080 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=MINBAND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 1 {name=l105 lab=band0_n}
C {lab_pin.sym} 580 2240 0 0 {name=l106 lab=band0}
C {lab_pin.sym} 620 2270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 2240 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MFINE7 l=14u w=38.4u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 580 2400 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 620 2430 0 1 {name=l111 lab=dfine7}
C {lab_pin.sym} 620 2400 0 1 {name=l112 lab=vdd}
T {fine7: 128 fingers of 0.3/14 um} 670 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2560 0 0 {name=MSFINE7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2530 0 1 {name=l113 lab=dfine7}
C {lab_pin.sym} 580 2560 0 0 {name=l114 lab=fine7_n}
C {lab_pin.sym} 620 2590 0 1 {name=l115 lab=vs}
C {lab_pin.sym} 620 2560 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2720 0 0 {name=MDFINE7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2690 0 1 {name=l117 lab=dfine7}
C {lab_pin.sym} 580 2720 0 0 {name=l118 lab=fine7}
C {lab_pin.sym} 620 2750 0 1 {name=l119 lab=vd}
C {lab_pin.sym} 620 2720 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2880 0 0 {name=MXFINE7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 1 {name=l121 lab=dfine7}
C {lab_pin.sym} 580 2880 0 0 {name=l122 lab=fine7}
C {lab_pin.sym} 620 2910 0 1 {name=l123 lab=dfine7}
C {lab_pin.sym} 620 2880 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3040 0 0 {name=MYFINE7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3010 0 1 {name=l125 lab=vs}
C {lab_pin.sym} 580 3040 0 0 {name=l126 lab=fine7}
C {lab_pin.sym} 620 3070 0 1 {name=l127 lab=vs}
C {lab_pin.sym} 620 3040 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MIPFINE7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 580 3200 0 0 {name=l130 lab=fine7}
C {lab_pin.sym} 620 3230 0 1 {name=l131 lab=fine7_n}
C {lab_pin.sym} 620 3200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3360 0 0 {name=MINFINE7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3330 0 1 {name=l133 lab=fine7_n}
C {lab_pin.sym} 580 3360 0 0 {name=l134 lab=fine7}
C {lab_pin.sym} 620 3390 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 620 3360 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3520 0 0 {name=MFINE6 l=14u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3490 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 3520 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 620 3550 0 1 {name=l139 lab=dfine6}
C {lab_pin.sym} 620 3520 0 1 {name=l140 lab=vdd}
T {fine6: 64 fingers} 670 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3680 0 0 {name=MSFINE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3650 0 1 {name=l141 lab=dfine6}
C {lab_pin.sym} 580 3680 0 0 {name=l142 lab=fine6_n}
C {lab_pin.sym} 620 3710 0 1 {name=l143 lab=vs}
C {lab_pin.sym} 620 3680 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3840 0 0 {name=MDFINE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3810 0 1 {name=l145 lab=dfine6}
C {lab_pin.sym} 580 3840 0 0 {name=l146 lab=fine6}
C {lab_pin.sym} 620 3870 0 1 {name=l147 lab=vd}
C {lab_pin.sym} 620 3840 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MXFINE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 1 {name=l149 lab=dfine6}
C {lab_pin.sym} 580 4000 0 0 {name=l150 lab=fine6}
C {lab_pin.sym} 620 4030 0 1 {name=l151 lab=dfine6}
C {lab_pin.sym} 620 4000 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4160 0 0 {name=MYFINE6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4130 0 1 {name=l153 lab=vs}
C {lab_pin.sym} 580 4160 0 0 {name=l154 lab=fine6}
C {lab_pin.sym} 620 4190 0 1 {name=l155 lab=vs}
C {lab_pin.sym} 620 4160 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4320 0 0 {name=MIPFINE6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4290 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 580 4320 0 0 {name=l158 lab=fine6}
C {lab_pin.sym} 620 4350 0 1 {name=l159 lab=fine6_n}
C {lab_pin.sym} 620 4320 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4480 0 0 {name=MINFINE6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4450 0 1 {name=l161 lab=fine6_n}
C {lab_pin.sym} 580 4480 0 0 {name=l162 lab=fine6}
C {lab_pin.sym} 620 4510 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 4480 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4640 0 0 {name=MFINE5 l=14u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4610 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 580 4640 0 0 {name=l166 lab=pg}
C {lab_pin.sym} 620 4670 0 1 {name=l167 lab=dfine5}
C {lab_pin.sym} 620 4640 0 1 {name=l168 lab=vdd}
T {fine5: 32 fingers} 670 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=MSFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4770 0 1 {name=l169 lab=dfine5}
C {lab_pin.sym} 580 4800 0 0 {name=l170 lab=fine5_n}
C {lab_pin.sym} 620 4830 0 1 {name=l171 lab=vs}
C {lab_pin.sym} 620 4800 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4960 0 0 {name=MDFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4930 0 1 {name=l173 lab=dfine5}
C {lab_pin.sym} 580 4960 0 0 {name=l174 lab=fine5}
C {lab_pin.sym} 620 4990 0 1 {name=l175 lab=vd}
C {lab_pin.sym} 620 4960 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5120 0 0 {name=MXFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5090 0 1 {name=l177 lab=dfine5}
C {lab_pin.sym} 580 5120 0 0 {name=l178 lab=fine5}
C {lab_pin.sym} 620 5150 0 1 {name=l179 lab=dfine5}
C {lab_pin.sym} 620 5120 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5280 0 0 {name=MYFINE5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5250 0 1 {name=l181 lab=vs}
C {lab_pin.sym} 580 5280 0 0 {name=l182 lab=fine5}
C {lab_pin.sym} 620 5310 0 1 {name=l183 lab=vs}
C {lab_pin.sym} 620 5280 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5440 0 0 {name=MIPFINE5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5410 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 580 5440 0 0 {name=l186 lab=fine5}
C {lab_pin.sym} 620 5470 0 1 {name=l187 lab=fine5_n}
C {lab_pin.sym} 620 5440 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5600 0 0 {name=MINFINE5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5570 0 1 {name=l189 lab=fine5_n}
C {lab_pin.sym} 580 5600 0 0 {name=l190 lab=fine5}
C {lab_pin.sym} 620 5630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 620 5600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5760 0 0 {name=MFINE4 l=14u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5730 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 580 5760 0 0 {name=l194 lab=pg}
C {lab_pin.sym} 620 5790 0 1 {name=l195 lab=dfine4}
C {lab_pin.sym} 620 5760 0 1 {name=l196 lab=vdd}
T {fine4: 16 fingers} 670 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5920 0 0 {name=MSFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5890 0 1 {name=l197 lab=dfine4}
C {lab_pin.sym} 580 5920 0 0 {name=l198 lab=fine4_n}
C {lab_pin.sym} 620 5950 0 1 {name=l199 lab=vs}
C {lab_pin.sym} 620 5920 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6080 0 0 {name=MDFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6050 0 1 {name=l201 lab=dfine4}
C {lab_pin.sym} 580 6080 0 0 {name=l202 lab=fine4}
C {lab_pin.sym} 620 6110 0 1 {name=l203 lab=vd}
C {lab_pin.sym} 620 6080 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6240 0 0 {name=MXFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6210 0 1 {name=l205 lab=dfine4}
C {lab_pin.sym} 580 6240 0 0 {name=l206 lab=fine4}
C {lab_pin.sym} 620 6270 0 1 {name=l207 lab=dfine4}
C {lab_pin.sym} 620 6240 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6400 0 0 {name=MYFINE4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6370 0 1 {name=l209 lab=vs}
C {lab_pin.sym} 580 6400 0 0 {name=l210 lab=fine4}
C {lab_pin.sym} 620 6430 0 1 {name=l211 lab=vs}
C {lab_pin.sym} 620 6400 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6560 0 0 {name=MIPFINE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6530 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 580 6560 0 0 {name=l214 lab=fine4}
C {lab_pin.sym} 620 6590 0 1 {name=l215 lab=fine4_n}
C {lab_pin.sym} 620 6560 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6720 0 0 {name=MINFINE4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6690 0 1 {name=l217 lab=fine4_n}
C {lab_pin.sym} 580 6720 0 0 {name=l218 lab=fine4}
C {lab_pin.sym} 620 6750 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 620 6720 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6880 0 0 {name=MFINE3 l=14u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6850 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 580 6880 0 0 {name=l222 lab=pg}
C {lab_pin.sym} 620 6910 0 1 {name=l223 lab=dfine3}
C {lab_pin.sym} 620 6880 0 1 {name=l224 lab=vdd}
T {fine3: 8 fingers} 670 6860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7040 0 0 {name=MSFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7010 0 1 {name=l225 lab=dfine3}
C {lab_pin.sym} 580 7040 0 0 {name=l226 lab=fine3_n}
C {lab_pin.sym} 620 7070 0 1 {name=l227 lab=vs}
C {lab_pin.sym} 620 7040 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7200 0 0 {name=MDFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7170 0 1 {name=l229 lab=dfine3}
C {lab_pin.sym} 580 7200 0 0 {name=l230 lab=fine3}
C {lab_pin.sym} 620 7230 0 1 {name=l231 lab=vd}
C {lab_pin.sym} 620 7200 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7360 0 0 {name=MXFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7330 0 1 {name=l233 lab=dfine3}
C {lab_pin.sym} 580 7360 0 0 {name=l234 lab=fine3}
C {lab_pin.sym} 620 7390 0 1 {name=l235 lab=dfine3}
C {lab_pin.sym} 620 7360 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7520 0 0 {name=MYFINE3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7490 0 1 {name=l237 lab=vs}
C {lab_pin.sym} 580 7520 0 0 {name=l238 lab=fine3}
C {lab_pin.sym} 620 7550 0 1 {name=l239 lab=vs}
C {lab_pin.sym} 620 7520 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7680 0 0 {name=MIPFINE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7650 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 580 7680 0 0 {name=l242 lab=fine3}
C {lab_pin.sym} 620 7710 0 1 {name=l243 lab=fine3_n}
C {lab_pin.sym} 620 7680 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 7840 0 0 {name=MINFINE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 7810 0 1 {name=l245 lab=fine3_n}
C {lab_pin.sym} 580 7840 0 0 {name=l246 lab=fine3}
C {lab_pin.sym} 620 7870 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 620 7840 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8000 0 0 {name=MFINE2 l=14u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7970 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 580 8000 0 0 {name=l250 lab=pg}
C {lab_pin.sym} 620 8030 0 1 {name=l251 lab=dfine2}
C {lab_pin.sym} 620 8000 0 1 {name=l252 lab=vdd}
T {fine2: 4 fingers} 670 7980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8160 0 0 {name=MSFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8130 0 1 {name=l253 lab=dfine2}
C {lab_pin.sym} 580 8160 0 0 {name=l254 lab=fine2_n}
C {lab_pin.sym} 620 8190 0 1 {name=l255 lab=vs}
C {lab_pin.sym} 620 8160 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8320 0 0 {name=MDFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8290 0 1 {name=l257 lab=dfine2}
C {lab_pin.sym} 580 8320 0 0 {name=l258 lab=fine2}
C {lab_pin.sym} 620 8350 0 1 {name=l259 lab=vd}
C {lab_pin.sym} 620 8320 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8480 0 0 {name=MXFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8450 0 1 {name=l261 lab=dfine2}
C {lab_pin.sym} 580 8480 0 0 {name=l262 lab=fine2}
C {lab_pin.sym} 620 8510 0 1 {name=l263 lab=dfine2}
C {lab_pin.sym} 620 8480 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8640 0 0 {name=MYFINE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8610 0 1 {name=l265 lab=vs}
C {lab_pin.sym} 580 8640 0 0 {name=l266 lab=fine2}
C {lab_pin.sym} 620 8670 0 1 {name=l267 lab=vs}
C {lab_pin.sym} 620 8640 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 8800 0 0 {name=MIPFINE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 8770 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 580 8800 0 0 {name=l270 lab=fine2}
C {lab_pin.sym} 620 8830 0 1 {name=l271 lab=fine2_n}
C {lab_pin.sym} 620 8800 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 8960 0 0 {name=MINFINE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 8930 0 1 {name=l273 lab=fine2_n}
C {lab_pin.sym} 580 8960 0 0 {name=l274 lab=fine2}
C {lab_pin.sym} 620 8990 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 620 8960 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9120 0 0 {name=MFINE1 l=14u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9090 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 580 9120 0 0 {name=l278 lab=pg}
C {lab_pin.sym} 620 9150 0 1 {name=l279 lab=dfine1}
C {lab_pin.sym} 620 9120 0 1 {name=l280 lab=vdd}
T {fine1: 2 fingers} 670 9100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9280 0 0 {name=MSFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9250 0 1 {name=l281 lab=dfine1}
C {lab_pin.sym} 580 9280 0 0 {name=l282 lab=fine1_n}
C {lab_pin.sym} 620 9310 0 1 {name=l283 lab=vs}
C {lab_pin.sym} 620 9280 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9440 0 0 {name=MDFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9410 0 1 {name=l285 lab=dfine1}
C {lab_pin.sym} 580 9440 0 0 {name=l286 lab=fine1}
C {lab_pin.sym} 620 9470 0 1 {name=l287 lab=vd}
C {lab_pin.sym} 620 9440 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9600 0 0 {name=MXFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9570 0 1 {name=l289 lab=dfine1}
C {lab_pin.sym} 580 9600 0 0 {name=l290 lab=fine1}
C {lab_pin.sym} 620 9630 0 1 {name=l291 lab=dfine1}
C {lab_pin.sym} 620 9600 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9760 0 0 {name=MYFINE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9730 0 1 {name=l293 lab=vs}
C {lab_pin.sym} 580 9760 0 0 {name=l294 lab=fine1}
C {lab_pin.sym} 620 9790 0 1 {name=l295 lab=vs}
C {lab_pin.sym} 620 9760 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 9920 0 0 {name=MIPFINE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 9890 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 580 9920 0 0 {name=l298 lab=fine1}
C {lab_pin.sym} 620 9950 0 1 {name=l299 lab=fine1_n}
C {lab_pin.sym} 620 9920 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 10080 0 0 {name=MINFINE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10050 0 1 {name=l301 lab=fine1_n}
C {lab_pin.sym} 580 10080 0 0 {name=l302 lab=fine1}
C {lab_pin.sym} 620 10110 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 620 10080 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10240 0 0 {name=MFINE0 l=14u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10210 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 580 10240 0 0 {name=l306 lab=pg}
C {lab_pin.sym} 620 10270 0 1 {name=l307 lab=dfine0}
C {lab_pin.sym} 620 10240 0 1 {name=l308 lab=vdd}
T {fine0: 1 finger} 670 10220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10400 0 0 {name=MSFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10370 0 1 {name=l309 lab=dfine0}
C {lab_pin.sym} 580 10400 0 0 {name=l310 lab=fine0_n}
C {lab_pin.sym} 620 10430 0 1 {name=l311 lab=vs}
C {lab_pin.sym} 620 10400 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10560 0 0 {name=MDFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10530 0 1 {name=l313 lab=dfine0}
C {lab_pin.sym} 580 10560 0 0 {name=l314 lab=fine0}
C {lab_pin.sym} 620 10590 0 1 {name=l315 lab=vd}
C {lab_pin.sym} 620 10560 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10720 0 0 {name=MXFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10690 0 1 {name=l317 lab=dfine0}
C {lab_pin.sym} 580 10720 0 0 {name=l318 lab=fine0}
C {lab_pin.sym} 620 10750 0 1 {name=l319 lab=dfine0}
C {lab_pin.sym} 620 10720 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10880 0 0 {name=MYFINE0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10850 0 1 {name=l321 lab=vs}
C {lab_pin.sym} 580 10880 0 0 {name=l322 lab=fine0}
C {lab_pin.sym} 620 10910 0 1 {name=l323 lab=vs}
C {lab_pin.sym} 620 10880 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 11040 0 0 {name=MIPFINE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11010 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 580 11040 0 0 {name=l326 lab=fine0}
C {lab_pin.sym} 620 11070 0 1 {name=l327 lab=fine0_n}
C {lab_pin.sym} 620 11040 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 11200 0 0 {name=MINFINE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 11170 0 1 {name=l329 lab=fine0_n}
C {lab_pin.sym} 580 11200 0 0 {name=l330 lab=fine0}
C {lab_pin.sym} 620 11230 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 620 11200 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 11360 0 0 {name=MDITH l=14u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11330 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 580 11360 0 0 {name=l334 lab=pg}
C {lab_pin.sym} 620 11390 0 1 {name=l335 lab=ddith}
C {lab_pin.sym} 620 11360 0 1 {name=l336 lab=vdd}
T {dith: one fine0 unit} 670 11340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 11520 0 0 {name=MSDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11490 0 1 {name=l337 lab=ddith}
C {lab_pin.sym} 580 11520 0 0 {name=l338 lab=dith_n}
C {lab_pin.sym} 620 11550 0 1 {name=l339 lab=vs}
C {lab_pin.sym} 620 11520 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 11680 0 0 {name=MDDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11650 0 1 {name=l341 lab=ddith}
C {lab_pin.sym} 580 11680 0 0 {name=l342 lab=dith}
C {lab_pin.sym} 620 11710 0 1 {name=l343 lab=vd}
C {lab_pin.sym} 620 11680 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 11840 0 0 {name=MXDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11810 0 1 {name=l345 lab=ddith}
C {lab_pin.sym} 580 11840 0 0 {name=l346 lab=dith}
C {lab_pin.sym} 620 11870 0 1 {name=l347 lab=ddith}
C {lab_pin.sym} 620 11840 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 12000 0 0 {name=MYDITH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 11970 0 1 {name=l349 lab=vs}
C {lab_pin.sym} 580 12000 0 0 {name=l350 lab=dith}
C {lab_pin.sym} 620 12030 0 1 {name=l351 lab=vs}
C {lab_pin.sym} 620 12000 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 12160 0 0 {name=MIPDITH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 12130 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 580 12160 0 0 {name=l354 lab=dith}
C {lab_pin.sym} 620 12190 0 1 {name=l355 lab=dith_n}
C {lab_pin.sym} 620 12160 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 12320 0 0 {name=MINDITH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 12290 0 1 {name=l357 lab=dith_n}
C {lab_pin.sym} 580 12320 0 0 {name=l358 lab=dith}
C {lab_pin.sym} 620 12350 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 620 12320 0 1 {name=l360 lab=vss}
T {Dump node vd held at vs: NMOS pair driving a sink on vd} 1300 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -960 0 0 {name=MSK l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -990 0 1 {name=l361 lab=vd}
C {lab_pin.sym} 1280 -960 0 0 {name=l362 lab=g}
C {lab_pin.sym} 1320 -930 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1320 -960 0 1 {name=l364 lab=vss}
T {sink, half of MND: g stays above the pair's tail at the top code} 1370 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -800 0 0 {name=MBL l=2u w=24.3u ng=81 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 1280 -800 0 0 {name=l366 lab=pg}
C {lab_pin.sym} 1320 -770 0 1 {name=l367 lab=vd}
C {lab_pin.sym} 1320 -800 0 1 {name=l368 lab=vdd}
T {bleed, 3 I_B: MSK keeps its gm at the top code} 1370 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -640 0 0 {name=MOT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l369 lab=ot}
C {lab_pin.sym} 1280 -640 0 0 {name=l370 lab=vs}
C {lab_pin.sym} 1320 -610 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1320 -640 0 1 {name=l372 lab=vss}
T {tail, a small copy of MND} 1370 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=MO1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l373 lab=om}
C {lab_pin.sym} 1280 -480 0 0 {name=l374 lab=vd}
C {lab_pin.sym} 1320 -450 0 1 {name=l375 lab=ot}
C {lab_pin.sym} 1320 -480 0 1 {name=l376 lab=vss}
T {pair, + input vd, weak inversion} 1370 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=MO2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l377 lab=g}
C {lab_pin.sym} 1280 -320 0 0 {name=l378 lab=vs}
C {lab_pin.sym} 1320 -290 0 1 {name=l379 lab=ot}
C {lab_pin.sym} 1320 -320 0 1 {name=l380 lab=vss}
T {pair, - input vs} 1370 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MO3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 1280 -160 0 0 {name=l382 lab=om}
C {lab_pin.sym} 1320 -130 0 1 {name=l383 lab=om}
C {lab_pin.sym} 1320 -160 0 1 {name=l384 lab=vdd}
T {mirror load} 1370 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MO4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l386 lab=om}
C {lab_pin.sym} 1320 30 0 1 {name=l387 lab=g}
C {lab_pin.sym} 1320 0 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 160 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 130 0 0 {name=l389 lab=g}
C {lab_pin.sym} 1300 190 0 0 {name=l390 lab=vd}
T {Miller: dominant pole on g} 1370 140 0 0 0.2 0.2 {}
T {Summing diode: NMOS starvers on vs, one mirror to the PMOS starvers (no filter on this branch)} 2000 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -960 0 0 {name=MND l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -990 0 1 {name=l391 lab=vs}
C {lab_pin.sym} 1980 -960 0 0 {name=l392 lab=vs}
C {lab_pin.sym} 2020 -930 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 2020 -960 0 1 {name=l394 lab=vss}
T {summing diode, gm/Id ~8; L 1 um against flicker} 2070 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -800 0 0 {name=MNC l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l395 lab=vp}
C {lab_pin.sym} 1980 -800 0 0 {name=l396 lab=vs}
C {lab_pin.sym} 2020 -770 0 1 {name=l397 lab=se}
C {lab_pin.sym} 2020 -800 0 1 {name=l398 lab=vss}
T {copy of I_ref, 1:1 with MND} 2070 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -640 0 0 {name=MPD l=0.5u w=6.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1980 -640 0 0 {name=l400 lab=vp}
C {lab_pin.sym} 2020 -610 0 1 {name=l401 lab=vp}
C {lab_pin.sym} 2020 -640 0 1 {name=l402 lab=vdd}
T {PMOS diode, gm/Id ~7.5; L 0.5 um as its starvers} 2070 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -480 0 0 {name=MNIO l=1u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l403 lab=iout}
C {lab_pin.sym} 1980 -480 0 0 {name=l404 lab=vs}
C {lab_pin.sym} 2020 -450 0 1 {name=l405 lab=se}
C {lab_pin.sym} 2020 -480 0 1 {name=l406 lab=vss}
T {iout = I_ref / 9.4 to the DCC, ~21 uA at 600 MHz} 2070 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -320 0 0 {name=MEN l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 1 {name=l407 lab=se}
C {lab_pin.sym} 1980 -320 0 0 {name=l408 lab=enl}
C {lab_pin.sym} 2020 -290 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 2020 -320 0 1 {name=l410 lab=vss}
T {latched en = 0 stops the copy and iout} 2070 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -160 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1980 -160 0 0 {name=l412 lab=enl}
C {lab_pin.sym} 2020 -130 0 1 {name=l413 lab=vp}
C {lab_pin.sym} 2020 -160 0 1 {name=l414 lab=vdd}
T {latched en = 0 parks vp at vdd} 2070 -180 0 0 0.2 0.2 {}
T {Stop latch: en and run reach the ring only while out is low, so a stop completes the pulse} 2700 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -960 0 0 {name=MGP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -990 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 2680 -960 0 0 {name=l416 lab=en}
C {lab_pin.sym} 2720 -930 0 1 {name=l417 lab=gon}
C {lab_pin.sym} 2720 -960 0 1 {name=l418 lab=vdd}
T {gon = NAND(en, run)} 2770 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=MGP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 2680 -800 0 0 {name=l420 lab=run}
C {lab_pin.sym} 2720 -770 0 1 {name=l421 lab=gon}
C {lab_pin.sym} 2720 -800 0 1 {name=l422 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -640 0 0 {name=MGN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 1 {name=l423 lab=gon}
C {lab_pin.sym} 2680 -640 0 0 {name=l424 lab=en}
C {lab_pin.sym} 2720 -610 0 1 {name=l425 lab=gm}
C {lab_pin.sym} 2720 -640 0 1 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -480 0 0 {name=MGN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l427 lab=gm}
C {lab_pin.sym} 2680 -480 0 0 {name=l428 lab=run}
C {lab_pin.sym} 2720 -450 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 2720 -480 0 1 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -350 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 2680 -320 0 0 {name=l432 lab=en}
C {lab_pin.sym} 2720 -290 0 1 {name=l433 lab=enn}
C {lab_pin.sym} 2720 -320 0 1 {name=l434 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 1 {name=l435 lab=enn}
C {lab_pin.sym} 2680 -160 0 0 {name=l436 lab=en}
C {lab_pin.sym} 2720 -130 0 1 {name=l437 lab=vss}
C {lab_pin.sym} 2720 -160 0 1 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MTRN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l439 lab=gonl}
C {lab_pin.sym} 2680 0 0 0 {name=l440 lab=ob2}
C {lab_pin.sym} 2720 30 0 1 {name=l441 lab=gon}
C {lab_pin.sym} 2720 0 0 1 {name=l442 lab=vss}
T {transmission gates, on while out is low} 2770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 160 0 0 {name=MTRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l443 lab=gon}
C {lab_pin.sym} 2680 160 0 0 {name=l444 lab=ob1}
C {lab_pin.sym} 2720 190 0 1 {name=l445 lab=gonl}
C {lab_pin.sym} 2720 160 0 1 {name=l446 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 320 0 0 {name=MTEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l447 lab=ennl}
C {lab_pin.sym} 2680 320 0 0 {name=l448 lab=ob2}
C {lab_pin.sym} 2720 350 0 1 {name=l449 lab=enn}
C {lab_pin.sym} 2720 320 0 1 {name=l450 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 480 0 0 {name=MTEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 450 0 1 {name=l451 lab=enn}
C {lab_pin.sym} 2680 480 0 0 {name=l452 lab=ob1}
C {lab_pin.sym} 2720 510 0 1 {name=l453 lab=ennl}
C {lab_pin.sym} 2720 480 0 1 {name=l454 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 640 0 0 {name=MRLP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 610 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 2680 640 0 0 {name=l456 lab=gonl}
C {lab_pin.sym} 2720 670 0 1 {name=l457 lab=runl}
C {lab_pin.sym} 2720 640 0 1 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MRLN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l459 lab=runl}
C {lab_pin.sym} 2680 800 0 0 {name=l460 lab=gonl}
C {lab_pin.sym} 2720 830 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 960 0 0 {name=MELP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 2680 960 0 0 {name=l464 lab=ennl}
C {lab_pin.sym} 2720 990 0 1 {name=l465 lab=enl}
C {lab_pin.sym} 2720 960 0 1 {name=l466 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1120 0 0 {name=MELN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1090 0 1 {name=l467 lab=enl}
C {lab_pin.sym} 2680 1120 0 0 {name=l468 lab=ennl}
C {lab_pin.sym} 2720 1150 0 1 {name=l469 lab=vss}
C {lab_pin.sym} 2720 1120 0 1 {name=l470 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1280 0 0 {name=MKRP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1250 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 2680 1280 0 0 {name=l472 lab=runl}
C {lab_pin.sym} 2720 1310 0 1 {name=l473 lab=gonl}
C {lab_pin.sym} 2720 1280 0 1 {name=l474 lab=vdd}
T {weak keepers: no floating node at DC} 2770 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1440 0 0 {name=MKRN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1410 0 1 {name=l475 lab=gonl}
C {lab_pin.sym} 2680 1440 0 0 {name=l476 lab=runl}
C {lab_pin.sym} 2720 1470 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 2720 1440 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MKEP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 2680 1600 0 0 {name=l480 lab=enl}
C {lab_pin.sym} 2720 1630 0 1 {name=l481 lab=ennl}
C {lab_pin.sym} 2720 1600 0 1 {name=l482 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1760 0 0 {name=MKEN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1730 0 1 {name=l483 lab=ennl}
C {lab_pin.sym} 2680 1760 0 0 {name=l484 lab=enl}
C {lab_pin.sym} 2720 1790 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 2720 1760 0 1 {name=l486 lab=vss}
T {Ring: stage 1 is a NAND with the latched run; runl = 0 holds x1 high, out = 0} 3400 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -960 0 0 {name=MPS1 l=0.5u w=6.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -990 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 3380 -960 0 0 {name=l488 lab=vp}
C {lab_pin.sym} 3420 -930 0 1 {name=l489 lab=sp1}
C {lab_pin.sym} 3420 -960 0 1 {name=l490 lab=vdd}
T {PMOS starver, 5/8 of MPD: balances the NMOS starver} 3470 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -800 0 0 {name=MPI1 l=0.13u w=20.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -830 0 1 {name=l491 lab=sp1}
C {lab_pin.sym} 3380 -800 0 0 {name=l492 lab=x3}
C {lab_pin.sym} 3420 -770 0 1 {name=l493 lab=x1}
C {lab_pin.sym} 3420 -800 0 1 {name=l494 lab=vdd}
T {L min: range top at ss; sized so the ring never settles at its DC point at ff} 3470 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -640 0 0 {name=MNI1 l=0.13u w=17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -670 0 1 {name=l495 lab=x1}
C {lab_pin.sym} 3380 -640 0 0 {name=l496 lab=x3}
C {lab_pin.sym} 3420 -610 0 1 {name=l497 lab=sr1}
C {lab_pin.sym} 3420 -640 0 1 {name=l498 lab=vss}
T {NAND pair, 2x} 3470 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -480 0 0 {name=MNR l=0.13u w=17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -510 0 1 {name=l499 lab=sr1}
C {lab_pin.sym} 3380 -480 0 0 {name=l500 lab=runl}
C {lab_pin.sym} 3420 -450 0 1 {name=l501 lab=sn1}
C {lab_pin.sym} 3420 -480 0 1 {name=l502 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -320 0 0 {name=MPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -350 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 3380 -320 0 0 {name=l504 lab=runl}
C {lab_pin.sym} 3420 -290 0 1 {name=l505 lab=x1}
C {lab_pin.sym} 3420 -320 0 1 {name=l506 lab=vdd}
T {runl = 0 holds x1 high} 3470 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -160 0 0 {name=MNS1 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -190 0 1 {name=l507 lab=sn1}
C {lab_pin.sym} 3380 -160 0 0 {name=l508 lab=vs}
C {lab_pin.sym} 3420 -130 0 1 {name=l509 lab=vss}
C {lab_pin.sym} 3420 -160 0 1 {name=l510 lab=vss}
T {NMOS starver, ~0.6 I_ref: L 0.5 um, so its channel does not hold sn as a rail} 3470 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l511 lab=x1}
C {lab_pin.sym} 3400 30 0 0 {name=l512 lab=vss}
T {wire load until drawn} 3470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 160 0 0 {name=MPS2 l=0.5u w=6.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 130 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 3380 160 0 0 {name=l514 lab=vp}
C {lab_pin.sym} 3420 190 0 1 {name=l515 lab=sp2}
C {lab_pin.sym} 3420 160 0 1 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 320 0 0 {name=MPI2 l=0.13u w=20.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 290 0 1 {name=l517 lab=sp2}
C {lab_pin.sym} 3380 320 0 0 {name=l518 lab=x1}
C {lab_pin.sym} 3420 350 0 1 {name=l519 lab=x2}
C {lab_pin.sym} 3420 320 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 480 0 0 {name=MNI2 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 450 0 1 {name=l521 lab=x2}
C {lab_pin.sym} 3380 480 0 0 {name=l522 lab=x1}
C {lab_pin.sym} 3420 510 0 1 {name=l523 lab=sn2}
C {lab_pin.sym} 3420 480 0 1 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 640 0 0 {name=MNS2 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 610 0 1 {name=l525 lab=sn2}
C {lab_pin.sym} 3380 640 0 0 {name=l526 lab=vs}
C {lab_pin.sym} 3420 670 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 3420 640 0 1 {name=l528 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 800 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3400 770 0 0 {name=l529 lab=x2}
C {lab_pin.sym} 3400 830 0 0 {name=l530 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 960 0 0 {name=MPS3 l=0.5u w=6.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 930 0 1 {name=l531 lab=vdd}
C {lab_pin.sym} 3380 960 0 0 {name=l532 lab=vp}
C {lab_pin.sym} 3420 990 0 1 {name=l533 lab=sp3}
C {lab_pin.sym} 3420 960 0 1 {name=l534 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1120 0 0 {name=MPI3 l=0.13u w=20.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1090 0 1 {name=l535 lab=sp3}
C {lab_pin.sym} 3380 1120 0 0 {name=l536 lab=x2}
C {lab_pin.sym} 3420 1150 0 1 {name=l537 lab=x3}
C {lab_pin.sym} 3420 1120 0 1 {name=l538 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1280 0 0 {name=MNI3 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1250 0 1 {name=l539 lab=x3}
C {lab_pin.sym} 3380 1280 0 0 {name=l540 lab=x2}
C {lab_pin.sym} 3420 1310 0 1 {name=l541 lab=sn3}
C {lab_pin.sym} 3420 1280 0 1 {name=l542 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1440 0 0 {name=MNS3 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1410 0 1 {name=l543 lab=sn3}
C {lab_pin.sym} 3380 1440 0 0 {name=l544 lab=vs}
C {lab_pin.sym} 3420 1470 0 1 {name=l545 lab=vss}
C {lab_pin.sym} 3420 1440 0 1 {name=l546 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 1600 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3400 1570 0 0 {name=l547 lab=x3}
C {lab_pin.sym} 3400 1630 0 0 {name=l548 lab=vss}
T {Output buffer from x1: three inverters, out = 0 while stopped} 4100 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -960 0 0 {name=MPO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -990 0 1 {name=l549 lab=vdd}
C {lab_pin.sym} 4080 -960 0 0 {name=l550 lab=x1}
C {lab_pin.sym} 4120 -930 0 1 {name=l551 lab=ob1}
C {lab_pin.sym} 4120 -960 0 1 {name=l552 lab=vdd}
T {threshold below the ring's DC point: at DC the latch sees x1 high, so run = 0 gives one stopped state} 4170 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -800 0 0 {name=MNO1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -830 0 1 {name=l553 lab=ob1}
C {lab_pin.sym} 4080 -800 0 0 {name=l554 lab=x1}
C {lab_pin.sym} 4120 -770 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 4120 -800 0 1 {name=l556 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -640 0 0 {name=MPO2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -670 0 1 {name=l557 lab=vdd}
C {lab_pin.sym} 4080 -640 0 0 {name=l558 lab=ob1}
C {lab_pin.sym} 4120 -610 0 1 {name=l559 lab=ob2}
C {lab_pin.sym} 4120 -640 0 1 {name=l560 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -480 0 0 {name=MNO2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -510 0 1 {name=l561 lab=ob2}
C {lab_pin.sym} 4080 -480 0 0 {name=l562 lab=ob1}
C {lab_pin.sym} 4120 -450 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 4120 -480 0 1 {name=l564 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -320 0 0 {name=MPO3 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -350 0 1 {name=l565 lab=vdd}
C {lab_pin.sym} 4080 -320 0 0 {name=l566 lab=ob2}
C {lab_pin.sym} 4120 -290 0 1 {name=l567 lab=out}
C {lab_pin.sym} 4120 -320 0 1 {name=l568 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -160 0 0 {name=MNO3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -190 0 1 {name=l569 lab=out}
C {lab_pin.sym} 4080 -160 0 0 {name=l570 lab=ob2}
C {lab_pin.sym} 4120 -130 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 4120 -160 0 1 {name=l572 lab=vss}
