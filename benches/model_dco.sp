* ============================================================================
* model_dco.sp  DCO leaf on its bias: steady frequencies and start latency
* ============================================================================
* For scripts/model.py (model/dco.va), at the corner of the header. One transient a band: run rises
* at 1 ns with fine = 255, fine steps to 128 at 41 ns and to 0 at 61 ns, dith = 0 throughout. Each
* frequency is the mean over the whole cycles of the segment's last 14 ns (fine 0: 20 ns, so that band 0
* near 140 MHz holds two periods), after the ring's start transient (its first ~8 periods run up to 3 %
* off the steady period) and the code step. The rising edges after the step to 128 give the code
* step's settling: its time constant is the phase it lags a sudden step by, over the step's size.
* A 17th run repeats band 7 with byp = 1 (the bypassed point), and two ac runs give the pole of
* v(ngf)/v(nb) with byp = 0 and 1, the gate line's filtered and bypassed time constants.
* The leaf's first periods differ from the steady one, so what places the divider's first edge
* (N >= 8) is the effective latency L = t(edge 12) - t(run) - 11 T(fine 255), printed with the first
* edge's own latency.
* Cost: ~190 PSP devices (dco, bias, diodes) x ~5,100 points (101 ns at 20 ps) x 45 us = ~44 s a band,
* 17 runs: ~12 CPU-min (measured 2.8 tt, 2.9 ss, 3.3 ff on the 138-device DCO at 81 ns).
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* bias leaf; the detector's sink into a copy of its input diode
* ----------------------------------------------------------------------------
xbias vdd 0 ibs ibdet bias
vib ib ibs 0
* ac probe for the gate-line poles
iprobe ib 0 dc 0 ac 1n
xpdet ibdet ibdet vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* ----------------------------------------------------------------------------
* loads: the DCC's input diode on iout; divider and DCC pins and 150 um of wire on out
* ----------------------------------------------------------------------------
xpiout iout iout vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
xwout out 0 cparasitic c=20f

.param b3=0 b2=0 b1=0 b0=0 pbyp=0
ven en 0 dc {vdd}
* byp = 0, the operating point the loop runs at (1 in the bypassed run)
vbyp byp 0 dc {vdd*pbyp}
vrun run 0 pwl(0 0 1n 0 1.05n {vdd})
vb3 band3 0 dc {vdd*b3}
vb2 band2 0 dc {vdd*b2}
vb1 band1 0 dc {vdd*b1}
vb0 band0 0 dc {vdd*b0}
* fine: 255 until 41 ns, 128 (fine7 only) until 61 ns, then 0
vf7 fine7 0 pwl(0 {vdd} 61n {vdd} 61.05n 0)
vf6 fine6 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf5 fine5 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf4 fine4 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf3 fine3 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf2 fine2 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf1 fine1 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vf0 fine0 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
vdith dith 0 dc 0

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco

* reltol 1e-4: at 1e-3 the DCO's filtered gate node, fed through about a MOhm of rppd, can stop its DC point mV short (6 mV, 4 % of I_ref seen)
.options method=trap reltol=1e-4
.control
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps (default 10 us), long
* enough for the gate line's R1 C1 of about 80 us
optran 1 1 1 1u 1m 0
let vh = @vdd[dc]/2
compose ws values 27n 47n 81n
compose wl values 13.5n 13.5n 19.5n
let b = 0
while b < 17
  let band = b
  if b = 16
    let band = 7
    alterparam pbyp = 1
  end
  let rest = band
  let k = 0
  while k < 4
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$&k = $&bit
    let k = k + 1
  end
  reset
  tran 20p 101n 0 20p
  echo "mdco_band = $&band"
  let dngf = (v(xdco.ngf)[0] - v(xdco.nb)[0]) * 1e6
  echo "mdco_ngf_uv = $&dngf"
  meas tran ibias avg i(vib) from=0.2n to=0.9n
  let ibua = ibias * 1e6
  echo "mdco_ib_ua = $&ibua"
  meas tran trun when v(run)=$&vh rise=1
  meas tran t1 when v(out)=$&vh rise=1
  meas tran t12 when v(out)=$&vh rise=12
  let s = 0
  while s < 3
    let w0 = ws[s]
    meas tran ta when v(out)=$&vh rise=1 td=$&w0
    meas tran ta2 when v(out)=$&vh rise=2 td=$&w0
    let m = floor(wl[s] / (ta2 - ta))
    if m < 2
      let m = 2
    end
    meas tran tb when v(out)=$&vh rise=$&m td=$&w0
    if tb > w0 + wl[s] + 0.5n
      echo "Error: band $&b, window $&s holds fewer than two periods of its segment"
    end
    let fmhz = (m - 1) / (tb - ta) / 1e6
    echo "mdco_f_mhz = $&fmhz"
    if s = 1
      let f128 = fmhz
    end
    if s = 0
      let tpre = ta + floor((41.025n - ta) * (m - 1) / (tb - ta)) * (tb - ta) / (m - 1)
      let leff = (t12 - trun - 11 * (tb - ta) / (m - 1)) * 1e12
      let first = (t1 - trun) * 1e12
      echo "mdco_latency_ps = $&leff"
      echo "mdco_first_edge_ps = $&first"
    end
    let s = s + 1
  end

  * rising edges after the step to 128 (mid-edge 41.025 ns), up to 60 ns, and the last one before it
  * from the steady period at 255
  let m = floor(18.9e-3 * f128)
  let tpre = (tpre - 41.025n) * 1e12
  echo "mdco_step_pre_ps = $&tpre"
  echo "mdco_step_edges = $&m"
  let k = 1
  while k <= m
    meas tran te when v(out)=$&vh rise=$&k td=41.05n
    let tps = (te - 41.025n) * 1e12
    echo "mdco_step_edge_ps = $&tps"
    let k = k + 1
  end
  let b = b + 1
end

* gate line: pole of v(ngf)/v(nb), bypassed (byp = 1 from the 17th run) and filtered
ac dec 20 10k 1g
let hpg = db(v(xdco.ngf)/v(xdco.nb))
meas ac fpole when hpg=-3 fall=1
let fpk = fpole / 1e3
echo "mdco_pole_byp1_khz = $&fpk"
alterparam pbyp = 0
reset
ac dec 20 10 1meg
let hpg = db(v(xdco.ngf)/v(xdco.nb))
meas ac fpole when hpg=-3 fall=1
let fpk = fpole / 1e3
echo "mdco_pole_byp0_khz = $&fpk"
.endc
.end
