* ============================================================================
* dco_noise.sp  DCO path noise and ring operating points
* ============================================================================
* Ring stopped (run = 0): the branch, the gate line and the mirrors sit at the bias they hold through
* the cycle, because vs and vp are diode nodes that the ring does not move at low frequency. The
* probe reads the relative frequency deviation kn v(vs) - kp v(vp), with kn and kp from the measured
* sensitivities (noise_run.spice). It drives nothing. A second run closes the ring (run = vdd) at its
* switching point for the ring devices' operating points.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

vrun run 0 dc 0

* probe of the relative frequency deviation
epn pn    0  xdco.vs 0 {kn}
epp probe pn xdco.vp 0 {-kp}

* One NMOS starver copied on vs, its drain held at vs, for the on-state values a conducting starver has.
* The starvers are shorter than MND, so MND's noise scaled by width would not be theirs. The copy's
* drain current flows into an ideal source and adds nothing to the probe.
ers  drs 0 xdco.vs 0 1
xmrs drs xdco.vs 0 0 sg13_lv_nmos w={wns} l={lns} ng=1 m={mns}

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
set filetype=ascii
op
foreach dev mnd mnc mns1 mns2 mns3
  foreach par ids gm gmb gds sid sfl
    let val = @n.xdco.x{$dev}.nsg13_lv_nmos[{$par}]
    echo "op_{$dev}_{$par} = $&val"
  end
end
foreach par ids gm gmb gds sid sfl
  let val = @n.xmrs.nsg13_lv_nmos[{$par}]
  echo "op_mrs_{$par} = $&val"
end
foreach dev mpd mps1 mps2 mps3
  foreach par ids gm gmb gds sid sfl
    let val = @n.xdco.x{$dev}.nsg13_lv_pmos[{$par}]
    echo "op_{$dev}_{$par} = $&val"
  end
end

noise v(probe) vdd dec 20 1e4 2e7 1
setplot noise1
write dco_noise_probe.raw
noise v(xdco.vs) vdd dec 20 1e4 2e7 1
setplot noise3
write dco_noise_vs.raw

* ring closed at its switching point
alter vrun dc = $&vdd_v
op
foreach dev mns1 mns2 mns3 mni1 mni2 mni3 mnr
  foreach par ids gm gmb gds sid sfl
    let val = @n.xdco.x{$dev}.nsg13_lv_nmos[{$par}]
    echo "trip_{$dev}_{$par} = $&val"
  end
end
foreach dev mps1 mps2 mps3 mpi1 mpi2 mpi3
  foreach par ids gm gmb gds sid sfl
    let val = @n.xdco.x{$dev}.nsg13_lv_pmos[{$par}]
    echo "trip_{$dev}_{$par} = $&val"
  end
end
.endc
.end
