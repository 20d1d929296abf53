clkgate bench: 600 MHz clk, en toggled asynchronously, rst_n while running
* Cost: 88 PSP devices (kit cells) x ~11,500 time points (10 ps max step, 112 ns) x 45 us = ~46 s CPU.
* en toggles six times at phases spread over the clk cycle (one 10 ps before a clk rise). The post
* script finds out's pulses: min_pulse_pct is the narrowest high or low pulse while out runs (a low
* gap longer than 1.5 periods is out stopped), in % of the period; latency_on_cycles counts clk rises
* from en's rise to out's first pulse (inclusive), latency_off_cycles the pulses still passed after
* en falls; both the largest over the toggles.
* rst_n is low from the DC point to 1 ns (power-up), then falls twice with en high and out running:
* at 80.15 ns, about 0.1 ns after a clk rise at the gate (the pulse in progress must complete), and at
* 101.2 ns in a low phase. The post script counts out's edges from each fall to rst_n's rise.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
.param tper={1/600e6}

* clk from a 1x driver (about 2 kohm) and the 100 um wire of wardco_outpath
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 2k
xw_clk clk 0 cparasitic c=10f

ven en 0 pwl(0 0 2.13n 0 2.23n {vdd} 13.71n {vdd} 13.81n 0 24.37n 0 24.47n {vdd} 36.05n {vdd} 36.15n 0
+ 47.42n 0 47.52n {vdd} 58.27n {vdd} 58.37n 0 69.10n 0 69.20n {vdd})
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd} 80.10n {vdd} 80.20n 0 90.10n 0 90.20n {vdd}
+ 101.2n {vdd} 101.3n 0 106.2n 0 106.3n {vdd})
xg vdd 0 clk en rst_n out clkgate
* load: the output driver's first stage, about 5 fF
cout out 0 5f

.options method=trap
.tran 10p 112n 0 10p
.meas tran vdd_v avg v(vdd) from=1n to=60n

.control
set wr_singlescale
run
wrdata clkgate_wave.dat v(clk) v(en) v(out) v(rst_n)
.endc
.end
