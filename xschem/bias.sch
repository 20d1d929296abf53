v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: 10 uA and 5 uA cascoded sinks, beta multiplier on rppd, always on} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=ib_dco}
C {opin.sym} -400 -320 0 0 {name=p4 lab=ib_det}
T {Beta multiplier, weak inversion: I =
n*Vt*ln(K)/R, 5 uA a branch at tt.
Cascodes hold the sinks' drains near MN1's Vds
(the Vgs of MNY), so a sink copies MN1 whatever
its load's voltage (0.6..0.93 V).
Start-up: MPS holds st high until current flows,
MNS2 then kicks pb low / nb high.} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {diode of the 1:1 PMOS mirror; L = 2u for low CLM
(Vsd differs from MP1 by ~0.1 V)} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 820 -130 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 820 -100 0 1 {name=l8 lab=vdd}
T {mirror into MN1, same size as MP2} 870 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {K = 4 units of MN1: dVgs = n*Vt*ln4 = 64 mV
across R1} 70 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 220 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 190 0 1 {name=l13 lab=ns}
C {lab_pin.sym} 40 250 0 1 {name=l14 lab=vss}
T {rppd 52 sq, ~13.8 kohm: sets 5 uA a branch at tt} 80 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 820 70 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 820 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l18 lab=vss}
T {unit 4u/1u: weak inversion at 5 uA (Vgs ~0.3 V)} 870 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN3 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1620 70 0 1 {name=l20 lab=sdco}
C {lab_pin.sym} 1620 130 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l22 lab=vss}
T {2 units: 10 uA for the DCO's ib (tt)} 1670 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1620 470 0 1 {name=l24 lab=sdet}
C {lab_pin.sym} 1620 530 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l26 lab=vss}
T {1 unit: 5 uA for the detector's ib (tt)} 1670 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPS l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 -130 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2420 -70 0 1 {name=l29 lab=st}
C {lab_pin.sym} 2420 -100 0 1 {name=l30 lab=vdd}
T {always-on weak pull-up, ~0.3 uA; long L keeps
start-up power small} 2470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 2420 70 0 1 {name=l32 lab=st}
C {lab_pin.sym} 2420 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l34 lab=vss}
T {pulls st to ~0 once nb carries current (sinks ~1
uA >> MPS)} 2470 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MNS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l35 lab=st}
C {lab_pin.sym} 2420 270 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 2420 330 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 2420 300 0 1 {name=l38 lab=vss}
T {start-up kick from pb to nb while st is high;
off (Vgs < 0) when running} 2470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN3C l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 1620 -130 0 1 {name=l40 lab=ib_dco}
C {lab_pin.sym} 1620 -70 0 1 {name=l41 lab=sdco}
C {lab_pin.sym} 1620 -100 0 1 {name=l42 lab=vss}
T {cascode at MNC's current density: holds sdco
at nf, and its gain holds the sink within 1 %
from 0.6 to 0.9 V} 1670 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN4C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=nc}
C {lab_pin.sym} 1620 270 0 1 {name=l44 lab=ib_det}
C {lab_pin.sym} 1620 330 0 1 {name=l45 lab=sdet}
C {lab_pin.sym} 1620 300 0 1 {name=l46 lab=vss}
T {cascode of MN4, as MN3C} 1670 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -100 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 3220 -130 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 3220 -70 0 1 {name=l49 lab=nc}
C {lab_pin.sym} 3220 -100 0 1 {name=l50 lab=vdd}
T {half a branch current: the cascode bias needs
only a density, and ff at 125 C nears 60 uW} 3270 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=l51 lab=nc}
C {lab_pin.sym} 3220 70 0 1 {name=l52 lab=nc}
C {lab_pin.sym} 3220 130 0 1 {name=l53 lab=nf}
C {lab_pin.sym} 3220 100 0 1 {name=l54 lab=vss}
T {nc = Vgs(MNY) + Vgs(MNC), about 0.68 V at tt} 3270 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MNY l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l55 lab=nf}
C {lab_pin.sym} 3220 270 0 1 {name=l56 lab=nf}
C {lab_pin.sym} 3220 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l58 lab=vss}
T {half of MN1 at half its current: nf sits
near MN1's Vgs, 0.32 against 0.31 V at tt} 3270 280 0 0 0.2 0.2 {}
