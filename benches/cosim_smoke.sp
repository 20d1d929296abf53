Wardco logic through d_cosim: loads the Verilator object and shows that dout moves
* Cost: no PSP devices (XSPICE only): under a second of CPU for 2 us.
* scripts/bench.py builds the logic into the run folder first (the deck uses d_cosim).
* ref 40 MHz; rst_n released at 100 ns; div, duty_q, state, q held at 0; one register write
* of N = 9 (address 0) during BIAS_WAIT, on the ref rise at 300 ns.
* Expect: en = 1 after reset (BIAS_WAIT), run = 1 after 20 more ref cycles (SEARCH, st = 2),
* n = 9 (n3 = n0 = 1, n1 = 0): the register port (din[12:0]) and ref (din[53]) both arrive,
* which they do not with ngspice-45's own shim (bits >= 32 alias; see scripts/cosim_build.sh).
.include header.spice
.include cells.spice

vref   ref_a 0 pulse 0 {vdd} 0 50p 50p 12.45n 25n
vrst   rst_a 0 pwl 0 0 100n 0 100.05n {vdd}
vzero  zero_a 0 0
vone   one_a 0 {vdd}
vwe    we_a 0 pwl 0 0 290n 0 290.05n {vdd} 315n {vdd} 315.05n 0

.model a2d adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.model wardco_logic d_cosim simulation="./wardco_cosim.so" delay=10p

abr [ref_a rst_a zero_a one_a we_a] [ref rst_n zero one reg_we] a2d
* din = {ref, rst_n, standby, div, duty_q, state3..0, q31..q0, reg_we, a3..a0, d7..d0}
alogic [ref rst_n zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ reg_we zero zero zero zero zero zero zero zero one zero zero one]
+ [en run byp div_rst div_en gate_en lock ready lol n3 n2 n1 n0 band3 band2 band1 band0
+  fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith rise4 rise3 rise2 rise1 rise0
+  fall4 fall3 fall2 fall1 fall0 st3 st2 st1 st0] wardco_logic
aout [en run n3 n1 n0 st1 st0] [v_en v_run v_n3 v_n1 v_n0 v_st1 v_st0] d2a

.tran 100p 2u
.control
run
meas tran fig_en_rise_ns when v(v_en)=0.6 rise=1
meas tran fig_run_rise_ns when v(v_run)=0.6 rise=1
meas tran fig_n3_at_1us find v(v_n3) at=1u
meas tran fig_n1_at_1us find v(v_n1) at=1u
meas tran fig_n0_at_1us find v(v_n0) at=1u
meas tran fig_st1_at_1us find v(v_st1) at=1u
let fig_en_rise_ns = fig_en_rise_ns * 1e9
let fig_run_rise_ns = fig_run_rise_ns * 1e9
print fig_en_rise_ns fig_run_rise_ns fig_n3_at_1us fig_n1_at_1us fig_n0_at_1us fig_st1_at_1us
.endc
.end
