* ============================================================================
* dco_noise.sp  DCO path noise, ring stopped
* ============================================================================
* Ring stopped (run = 0): the branch, the gate line and the mirrors sit at the bias they hold through
* the cycle, because vs and vp are diode nodes that the ring does not move at low frequency. The
* probe reads the relative frequency deviation kn v(vs) - kp v(vp), kn and kp the starvers' measured
* gate sensitivities (noise_run.spice). It drives nothing.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

vrun run 0 dc 0

* probe of the relative frequency deviation
epn pn    0  xdco.vs 0 {kn}
epp probe pn xdco.vp 0 {-kp}

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
set filetype=ascii
op
foreach dev mnd mnc
  foreach par ids gm gmb gds sid sfl
    let val = @n.xdco.x{$dev}.nsg13_lv_nmos[{$par}]
    echo "op_{$dev}_{$par} = $&val"
  end
end
foreach dev mpd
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

.endc
.end
