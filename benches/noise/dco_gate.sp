* ============================================================================
* dco_gate.sp  ring gate sensitivities and device bias over the cycle
* ============================================================================
* The DCO copy of dco_gate.spice (written by scripts/noise.py from the netlist) puts a source in series
* with the gate of every ring device. Each source steps to its offset in a segment of its own, so the
* frequency in each segment gives that gate's sensitivity. The first and last segments carry no offset:
* their periods give the free frequency and every ring device's noise and gm across the cycle.
* Cost: ~170 PSP devices x ~14,000 points (10 ps, ~130 ns) x 3.5 ms = ~0.8 CPU-min.
.include header.spice
.include cells.spice
.include noise_run.spice
.include dco_gate.spice

vrun run 0 pwl(0 0 0.2n 0 0.25n {vdd})

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
save v(out) v(xdco.x1)
foreach dev mns1 mns2 mns3 mni1 mni2 mni3 mnr
  save @n.xdco.x{$dev}.nsg13_lv_nmos[sid] @n.xdco.x{$dev}.nsg13_lv_nmos[sfl] @n.xdco.x{$dev}.nsg13_lv_nmos[gm]
end
foreach dev mps1 mps2 mps3 mpi1 mpi2 mpi3 mpr
  save @n.xdco.x{$dev}.nsg13_lv_pmos[sid] @n.xdco.x{$dev}.nsg13_lv_pmos[sfl] @n.xdco.x{$dev}.nsg13_lv_pmos[gm]
end
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
tran 10p $&tstop 0 10p
set wr_singlescale
wrdata dco_gate_out.dat v(out) v(xdco.x1)
foreach dev mns1 mns2 mns3 mni1 mni2 mni3 mnr
  wrdata dco_gate_{$dev}.dat @n.xdco.x{$dev}.nsg13_lv_nmos[sid] @n.xdco.x{$dev}.nsg13_lv_nmos[sfl] @n.xdco.x{$dev}.nsg13_lv_nmos[gm]
end
foreach dev mps1 mps2 mps3 mpi1 mpi2 mpi3 mpr
  wrdata dco_gate_{$dev}.dat @n.xdco.x{$dev}.nsg13_lv_pmos[sid] @n.xdco.x{$dev}.nsg13_lv_pmos[sfl] @n.xdco.x{$dev}.nsg13_lv_pmos[gm]
end
let points = length(time)
echo "time_points = $&points"
.endc
.end
