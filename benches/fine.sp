* ============================================================================
* fine.sp  fine-code steps of three bands from the summing node
* ============================================================================
* Cost: ~180 PSP devices x ~4.5 ms a point (25 us a device): 3 x 256 warm-started DC points
* (~3 s a band); 5 probes of ~150 to 700 points; 20 transients a band of ~5 periods, ~450 points
* each in the lowest band and ~850 in the others (step control at reltol 3e-6): ~4.5 CPU-min.
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* supply, bias leaf and loads
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ib ibdet bias
XLDET ibdet ibdet vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
* iout into the DCC's PMOS diode, read through a 0 V source
viout pio iout 0
XLIO  pio pio vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=52
* out: divider clock input and DCC, about 20 fF
XCOUT out 0 cparasitic C=20f

* ----------------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------------
* en = 1, byp = 0; run rises at 0.2 ns, so every transient starts the ring from its stopped state
ven   en   0 dc {vdd}
vbyp  byp  0 0
vrun  run  0 pwl(0 0 0.2n 0 0.25n {vdd})
vdith dith 0 0

* band and fine words as voltages (code + 0.5), split into bits, so one DC sweep covers a band
vband band 0 dc 0.5
vcode code 0 dc 0.5
bb3 band3 0 v = {vdd}*(floor(v(band)/8)   - 2*floor(v(band)/16))
bb2 band2 0 v = {vdd}*(floor(v(band)/4)   - 2*floor(v(band)/8))
bb1 band1 0 v = {vdd}*(floor(v(band)/2)   - 2*floor(v(band)/4))
bb0 band0 0 v = {vdd}*(floor(v(band))     - 2*floor(v(band)/2))
bf7 fine7 0 v = {vdd}*(floor(v(code)/128) - 2*floor(v(code)/256))
bf6 fine6 0 v = {vdd}*(floor(v(code)/64)  - 2*floor(v(code)/128))
bf5 fine5 0 v = {vdd}*(floor(v(code)/32)  - 2*floor(v(code)/64))
bf4 fine4 0 v = {vdd}*(floor(v(code)/16)  - 2*floor(v(code)/32))
bf3 fine3 0 v = {vdd}*(floor(v(code)/8)   - 2*floor(v(code)/16))
bf2 fine2 0 v = {vdd}*(floor(v(code)/4)   - 2*floor(v(code)/8))
bf1 fine1 0 v = {vdd}*(floor(v(code)/2)   - 2*floor(v(code)/4))
bf0 fine0 0 v = {vdd}*(floor(v(code))     - 2*floor(v(code)/2))

xdco vdd 0 ib en run byp band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith out iout dco
* first guess: the dump amplifier's loop and the stopped ring; without it Newton fails and
* every transient's DC point takes about 1 s of gmin stepping (the solution is the same)
.nodeset v(xdco.vd)=0.45 v(xdco.g)=0.55 v(xdco.x1)={vdd} v(xdco.x2)=0 v(xdco.x3)={vdd} v(out)=0

* ----------------------------------------------------------------------------
* analysis
* ----------------------------------------------------------------------------
* reltol 1e-4: at 1e-3 the filtered gate node, fed through about a MOhm of rppd, can stop its DC
* point mV short
.options method=trap reltol=1e-4

.control
set numdgt=12
* a failed DC point falls back to a pseudo-transient of 1 ms in 1-us steps, past R1 C1 of the gate line
optran 1 1 1 1u 1m 0
let vh = @vdd[dc]/2

* state, made here in the constant plot so that it outlives every analysis's plot
let iend0 = vector(16)
let iend1 = vector(16)
let fe0 = vector(16)
let fe1 = vector(16)
let xs = vector(4)
let ys = vector(4)
let cand = vector(3)
let ik = vector(20)
let b = 0
let nb = 0
let bsel = 0
let level = 0
let ncand = 0
let fnear = 0
let flow = 0
let fhigh = 0
let best = 0
let bhat = 0
let p = 0
let q = 0
let term = 0
let xm = 0
let ym = 0
let c = 0
let bc = 0
let fprobe = 0
let j = 0
let cj = 0
let imid = 0
let h = 0
let fprev = 0
let ratio = 0
let tstop = 0
let ncut = 0

* transient codes: 17 knots, and 8, 136 and 248 left out of the interpolation
compose codes values 0 8 16 32 48 64 80 96 112 128 136 144 160 176 192 208 224 240 248 255
compose leftout values 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0
let order = vector(3)
let order[0] = 0
let order[1] = 15
let order[2] = -1
let ncode = length(codes)

* ---- band ends: I_ref at fine 0 and 255 of every band
alter vcode dc = 0.5
dc vband 0.5 15.5 1
let b = 0
while b < 16
  let iend0[b] = i(viout)[b]
  let b = b + 1
end
alter vcode dc = 255.5
dc vband 0.5 15.5 1
let b = 0
while b < 16
  let iend1[b] = i(viout)[b]
  let b = b + 1
end

* ---- the lowest band, the top band, then the band holding 600 MHz
let nb = 0
while nb < 3
  destroy all
  setplot const
  let bsel = order[nb]
  let ncand = 1
  let cand[0] = bsel
  let flow = 80e6
  let fhigh = 300e6

  * the top band from the lowest one, with exponents of 0.5 and 1.5 for bounds
  if bsel = 15
    let ratio = (iend0[15] + iend1[15])/(iend0[0] + iend1[0])
    let flow = (fe0[0] + fe1[0])/2*ratio^0.5
    let fhigh = (fe0[0] + fe1[0])/2*ratio^1.5
  end

  * ln f against ln I_ref, a cubic through fine 0 and 255 of the two measured bands, predicts
  * each band's middle; the bands around the nearest to 600 MHz are probed
  if bsel < 0
    let xs[0] = ln(iend0[0])
    let xs[1] = ln(iend1[0])
    let xs[2] = ln(iend0[15])
    let xs[3] = ln(iend1[15])
    let ys[0] = ln(fe0[0])
    let ys[1] = ln(fe1[0])
    let ys[2] = ln(fe0[15])
    let ys[3] = ln(fe1[15])
    let best = 1e30
    let bhat = 7
    let b = 0
    while b < 16
      let xm = ln((iend0[b] + iend1[b])/2)
      let ym = 0
      let p = 0
      while p < 4
        let term = ys[p]
        let q = 0
        while q < 4
          if q <> p
            let term = term*(xm - xs[q])/(xs[p] - xs[q])
          end
          let q = q + 1
        end
        let ym = ym + term
        let p = p + 1
      end
      if abs(exp(ym) - 600e6) < best
        let best = abs(exp(ym) - 600e6)
        let bhat = b
        let fnear = exp(ym)
      end
      let b = b + 1
    end
    let ncand = 0
    let b = bhat - 1
    while b <= bhat + 1
      if b >= 0
        if b <= 15
          let cand[ncand] = b
          let ncand = ncand + 1
        end
      end
      let b = b + 1
    end
    let flow = fnear/1.3
    let fhigh = fnear*1.3
  end

  * ---- probes at fine 128, 20 steps a cycle; the one nearest 600 MHz is kept
  let best = 1e30
  let c = 0
  while c < ncand
    let bc = cand[c]
    let level = bc + 0.5
    alter vband dc = $&level
    alter vcode dc = 128.5
    let h = 1/(20*fhigh)
    let tstop = 0.2e-9 + 3.5/flow
    tran $&h $&tstop 0 $&h
    meas tran pa when v(out)=$&vh rise=2
    meas tran pb when v(out)=$&vh rise=3
    let fp = 1/(pb - pa)
    let probe_band = bc
    let probe_f_hz = fp
    print probe_band probe_f_hz
    if abs(fp - 600e6) < best
      let best = abs(fp - 600e6)
      let bsel = bc
      let fprobe = fp
    end
    let c = c + 1
  end
  let fine_band = bsel
  print fine_band

  * a 600 MHz band equal to the lowest or the top one is not measured twice
  let ncut = ncode
  if nb = 2
    if bsel = order[0]
      let ncut = 0
    end
    if bsel = order[1]
      let ncut = 0
    end
  end

  * ---- every fine code of the band by a warm-started DC sweep
  * at reltol 1e-4: at 3e-6, left from the band before, the sweep's first point fell to the 1-ms
  * pseudo-transient at ff
  option reltol=1e-4
  let level = bsel + 0.5
  alter vband dc = $&level
  dc vcode 0.5 255.5 1
  wrdata fine_op_b$&bsel v(xdco.vs) v(xdco.vp) i(viout)
  let j = 0
  while j < ncode
    let ik[j] = i(viout)[codes[j]]
    let j = j + 1
  end

  * ---- transients at the knots and the left-out codes, 50 steps a cycle
  * The step follows the frequency that iout predicts (f ~ I_ref, anchored at the probe), one smooth
  * function of the summing node, so the trap rule's phase error (about 0.2 % at 50 steps) is smooth
  * across the band too. The time-step control still scatters the frequency from code to code, by
  * about 30 ppm at reltol 1e-4, 19 ppm at 1e-5 and 5 ppm at 3e-6 (ss, top band), against a fine
  * step of 1,800 ppm in the lowest band and 230 to 520 ppm in the others, so those run at 3e-6.
  if bsel = 0
    option reltol=1e-4
  else
    option reltol=3e-6
  end
  let imid = (iend0[bsel] + iend1[bsel])/2
  let fprev = 0.95*fprobe*(ik[0]/imid)^1.5
  let j = 0
  while j < ncut
    let cj = codes[j]
    let level = cj + 0.5
    alter vcode dc = $&level
    let h = imid/(50*fprobe*ik[j])
    * codes rise, so the last frequency bounds this one from below; 4.5 of its periods hold the
    * run latency (under one period), the first period and the two measured
    let tstop = 0.2e-9 + 4.5/fprev
    tran $&h $&tstop 0 $&h
    meas tran ta when v(out)=$&vh rise=2
    meas tran tb when v(out)=$&vh rise=4
    let fk = 2/(tb - ta)
    let vst = v(xdco.vs)[0]
    let npts = length(time)
    let knot_band = bsel
    let knot_code = cj
    let knot_left_out = leftout[j]
    let knot_f_hz = fk
    let knot_vs_tran = vst
    let knot_points = npts
    let knot_step_s = h
    print knot_band knot_code knot_left_out knot_f_hz knot_vs_tran knot_points knot_step_s
    let fprev = fk
    if cj = 0
      let fe0[bsel] = fk
    end
    if cj = 255
      let fe1[bsel] = fk
    end
    let j = j + 1
  end
  let nb = nb + 1
end
.endc
.end
