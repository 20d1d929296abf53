* ============================================================================
* inject_ac.sp  vs and vp per unit current into vs
* ============================================================================
* Ring stopped (run = 0), as in dco_noise.sp: the bench's own transfer from the summing node to its
* probe. The code comes from noise_run.spice, written by scripts/noise_inject.py.
.include header.spice
.include cells.spice
.include noise_run.spice
.include root/benches/noise/dco_fixture.spice

vrun run 0 dc 0
iac  0 xdco.vs dc 0 ac 1

.options method=trap reltol=1e-4
.control
optran 1 1 1 1u 1m 0
ac lin 1 1e6 1e6
let vs_re = real(v(xdco.vs))
let vs_im = imag(v(xdco.vs))
let vp_re = real(v(xdco.vp))
let vp_im = imag(v(xdco.vp))
echo "vs1_re = $&vs_re"
echo "vs1_im = $&vs_im"
echo "vp1_re = $&vp_re"
echo "vp1_im = $&vp_im"
ac lin 1 5e6 5e6
let vs_re = real(v(xdco.vs))
let vs_im = imag(v(xdco.vs))
let vp_re = real(v(xdco.vp))
let vp_im = imag(v(xdco.vp))
echo "vs5_re = $&vs_re"
echo "vs5_im = $&vs_im"
echo "vp5_re = $&vp_re"
echo "vp5_im = $&vp_im"
.endc
.end
