v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: 10 uA and 5 uA cascoded sinks, flat over temperature} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=ib_dco}
C {opin.sym} -400 -320 0 0 {name=p4 lab=ib_det}
T {A beta multiplier (PTAT, n*Vt*ln4/R1) and a Vgs/R2
loop (CTAT) share rppd, so their sum into MNM is flat
over temperature and the resistor's spread partly
cancels against the threshold's.
Cascodes hold the sinks' drains near MNM's Vds,
so a sink copies MNM whatever its load's voltage.
Each loop has its own start-up.} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {PTAT mirror diode, 1.5 uA at tt} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 820 -130 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 820 -100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {K = 4: 58 mV across R1 at tt} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 220 0 0 {name=R1 w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 190 0 1 {name=l13 lab=ns}
C {lab_pin.sym} 40 250 0 1 {name=l14 lab=vss}
T {157 sq, ~40 kohm: 1.5 uA at tt} 80 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 820 70 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 820 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l18 lab=vss}
T {weak inversion at 1.5 uA} 870 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPA l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l19 lab=pc}
C {lab_pin.sym} 20 670 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=pc}
C {lab_pin.sym} 20 700 0 1 {name=l22 lab=vdd}
T {CTAT mirror diode, 3.4 uA at tt; wide for
headroom at ss, -40 C (vdd 1.14 V)} 70 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l23 lab=pc}
C {lab_pin.sym} 820 670 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 820 730 0 1 {name=l25 lab=gc}
C {lab_pin.sym} 820 700 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNB l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l27 lab=gc}
C {lab_pin.sym} 20 870 0 1 {name=l28 lab=pc}
C {lab_pin.sym} 20 930 0 1 {name=l29 lab=vc}
C {lab_pin.sym} 20 900 0 1 {name=l30 lab=vss}
T {follower: puts MNA's Vgs across R2} 70 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 1020 0 0 {name=R2 w=0.5e-6 l=207e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 990 0 1 {name=l31 lab=vc}
C {lab_pin.sym} 40 1050 0 1 {name=l32 lab=vss}
T {414 sq, ~105 kohm: I = Vgs(MNA)/R2} 80 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l33 lab=vc}
C {lab_pin.sym} 820 870 0 1 {name=l34 lab=gc}
C {lab_pin.sym} 820 930 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l36 lab=vss}
T {Vgs ~0.36 V at tt, falls ~0.5 mV/K} 870 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MPP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1620 -530 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1620 -470 0 1 {name=l39 lab=nm}
C {lab_pin.sym} 1620 -500 0 1 {name=l40 lab=vdd}
T {PTAT share, 1.5 uA} 1670 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPC l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -500 0 0 {name=l41 lab=pc}
C {lab_pin.sym} 2020 -530 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2020 -470 0 1 {name=l43 lab=nm}
C {lab_pin.sym} 2020 -500 0 1 {name=l44 lab=vdd}
T {CTAT share, 3.4 uA: this ratio cancels
the two slopes} 2070 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNM l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l45 lab=nm}
C {lab_pin.sym} 1620 -330 0 1 {name=l46 lab=nm}
C {lab_pin.sym} 1620 -270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l48 lab=vss}
T {sum diode, 4.9 uA at tt} 1670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN3C l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l49 lab=nc}
C {lab_pin.sym} 1620 -130 0 1 {name=l50 lab=ib_dco}
C {lab_pin.sym} 1620 -70 0 1 {name=l51 lab=sdco}
C {lab_pin.sym} 1620 -100 0 1 {name=l52 lab=vss}
T {cascode at MNC's current density} 1670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN3 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l53 lab=nm}
C {lab_pin.sym} 1620 70 0 1 {name=l54 lab=sdco}
C {lab_pin.sym} 1620 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l56 lab=vss}
T {2 units: 10 uA for the DCO's ib (tt)} 1670 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN4C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=nc}
C {lab_pin.sym} 1620 270 0 1 {name=l58 lab=ib_det}
C {lab_pin.sym} 1620 330 0 1 {name=l59 lab=sdet}
C {lab_pin.sym} 1620 300 0 1 {name=l60 lab=vss}
T {cascode of MN4, as MN3C} 1670 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l61 lab=nm}
C {lab_pin.sym} 1620 470 0 1 {name=l62 lab=sdet}
C {lab_pin.sym} 1620 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l64 lab=vss}
T {1 unit: 5 uA for the detector's ib (tt)} 1670 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 3220 -130 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 3220 -70 0 1 {name=l67 lab=nc}
C {lab_pin.sym} 3220 -100 0 1 {name=l68 lab=vdd}
T {half of each share: 2.5 uA in all} 3270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MP3B l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -100 0 0 {name=l69 lab=pc}
C {lab_pin.sym} 3620 -130 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 3620 -70 0 1 {name=l71 lab=nc}
C {lab_pin.sym} 3620 -100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=l73 lab=nc}
C {lab_pin.sym} 3220 70 0 1 {name=l74 lab=nc}
C {lab_pin.sym} 3220 130 0 1 {name=l75 lab=nf}
C {lab_pin.sym} 3220 100 0 1 {name=l76 lab=vss}
T {nc = Vgs(MNY) + Vgs(MNC)} 3270 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MNY l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l77 lab=nf}
C {lab_pin.sym} 3220 270 0 1 {name=l78 lab=nf}
C {lab_pin.sym} 3220 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l80 lab=vss}
T {half of MNM at half its current:
nf sits near MNM's Vgs} 3270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPS l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2420 -130 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2420 -70 0 1 {name=l83 lab=st}
C {lab_pin.sym} 2420 -100 0 1 {name=l84 lab=vdd}
T {always-on weak pull-up, ~0.3 uA} 2470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNS1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 2420 70 0 1 {name=l86 lab=st}
C {lab_pin.sym} 2420 130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l88 lab=vss}
T {a copy of MN1: pulls st low once the
PTAT loop runs (1.5 uA >> MPS)} 2470 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l89 lab=st}
C {lab_pin.sym} 2420 270 0 1 {name=l90 lab=pb}
C {lab_pin.sym} 2420 330 0 1 {name=l91 lab=nb}
C {lab_pin.sym} 2420 300 0 1 {name=l92 lab=vss}
T {kick from pb to nb while st is high;
off (Vgs < 0) when running} 2470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MPS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2420 670 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2420 730 0 1 {name=l95 lab=st2}
C {lab_pin.sym} 2420 700 0 1 {name=l96 lab=vdd}
T {as MPS, for the CTAT loop} 2470 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNS3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l97 lab=vc}
C {lab_pin.sym} 2420 870 0 1 {name=l98 lab=st2}
C {lab_pin.sym} 2420 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l100 lab=vss}
T {half of MNA: pulls st2 low once the
CTAT loop runs} 2470 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=l101 lab=st2}
C {lab_pin.sym} 2420 1070 0 1 {name=l102 lab=pc}
C {lab_pin.sym} 2420 1130 0 1 {name=l103 lab=gc}
C {lab_pin.sym} 2420 1100 0 1 {name=l104 lab=vss}
T {kick from pc to gc while st2 is high} 2470 1080 0 0 0.2 0.2 {}
