v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clkgate: glitch-free clock gate, en synchronised on clk (F7)} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=rst_n}
C {opin.sym} -400 -280 0 0 {name=p6 lab=out}
T {en (ref domain, asynchronous) -> two flops on
clk's rise -> kit clock gate (latch open while
clk is low, then AND).
The gate changes state only in clk's low phase,
so every pulse at out is whole (F7).
Latency: on, 3 clk rises from en's edge to the
first pulse; off, 2 more whole pulses pass (one
more near a clk rise).
rst_n clears both flops at once, with clk
stopped or running (K5). A clear while clk is
high waits in the latch for clk's fall, so the
pulse in progress completes (no runt). Kit
cells: 34 + 34 + 20 devices.} -400 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XS1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 20 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} -90 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=s1}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=s1_n}
T {first synchroniser flop: samples asynchronous en} -80 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=XS2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 710 20 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 710 0 0 0 {name=l8 lab=s1}
C {lab_pin.sym} 890 -20 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 890 0 0 1 {name=l10 lab=s2_n}
T {second flop: a whole clk period to resolve XS1's
metastability} 720 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 1600 0 0 0 {name=XG VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 -10 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1510 10 0 0 {name=l12 lab=s2}
C {lab_pin.sym} 1690 -10 0 1 {name=l13 lab=out}
T {kit integrated clock gate: latch transparent
while clk is low, AND with clk} 1520 40 0 0 0.2 0.2 {}
