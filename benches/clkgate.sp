clkgate bench: 600 MHz clk, en toggled asynchronously, rst_n while running
* Cost: 88 PSP devices (kit cells) x ~17,000 time points (10 ps max step, 166 ns) x 45 us = ~70 s CPU.
* en toggles six times at phases spread over the clk cycle (one 10 ps before a clk rise). The post
* script finds out's pulses: min_pulse_pct is the narrowest high or low pulse while out runs (a low
* gap longer than 1.5 periods is out stopped), in % of the period; latency_on_cycles counts clk rises
* from en's rise to out's first pulse (inclusive), latency_off_cycles the pulses still passed after
* en falls; both the largest over the toggles.
* rst_n is low from the DC point to 1 ns (power-up), then falls seven times with en high and out
* running: 0.1 ns after a clk rise at the gate (80.15 ns), in a low phase (101.25 ns), and 0.4 to
* 0.2 ns before the source's rises at 120, 130, 140, 150 and 160 ns, so that the clear (about 0.2 to
* 0.4 ns from rst_n to s2) reaches the latch around clk's rise. The post script counts out's edges
* from each fall to rst_n's rise, past the pulse that clk started before the clear reached the latch
* (node xg.s2).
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
+ 101.2n {vdd} 101.3n 0 106.2n 0 106.3n {vdd} 119.55n {vdd} 119.65n 0 122.55n 0 122.65n {vdd}
+ 129.60n {vdd} 129.70n 0 132.60n 0 132.70n {vdd} 139.65n {vdd} 139.75n 0 142.65n 0 142.75n {vdd}
+ 149.70n {vdd} 149.80n 0 152.70n 0 152.80n {vdd} 159.75n {vdd} 159.85n 0 162.75n 0 162.85n {vdd})
xg vdd 0 clk en rst_n out clkgate
* load: the output driver's first stage, about 5 fF
cout out 0 5f

.options method=trap
.tran 10p 166n 0 10p
.meas tran vdd_v avg v(vdd) from=1n to=60n

.control
set wr_singlescale
run
wrdata clkgate_wave.dat v(clk) v(en) v(out) v(rst_n) v(xg.s2)
.endc
.end
