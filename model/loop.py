# ============================================================================
# loop.py  loop gain, jitter transfer, bandwidth and peaking
# ============================================================================
"""The loop, one sample a reference period T_ref:

    L(z) = g * (1 + rho / (1 - z^-1)) * z^-d / (1 - z^-1),   rho = Ki/Kp = 1/16, d = 2
    H(z) = L / (1 + L)                                        jitter transfer, reference to output
    g    = Kp * K_fine * T_ref / (f_out * tau)

    Kp      LSB of fine code a TDC code (set by the logic's calibration, read from the run)
    K_fine  Hz an LSB, df/dfine of the DCO at the locked code
    T_ref   s, 25 ns
    f_out   Hz, N f_ref
    tau     s a TDC code

so g is in TDC codes of phase that one code of error moves in one T_ref (dimensionless). The -3 dB
bandwidth is the lowest frequency where |H| falls below 1/sqrt(2), the peaking the largest |H| in dB,
both on z = exp(j 2 pi f T_ref) up to f_ref / 2.
"""
import math

import numpy as np

F_REF = 40e6
T_REF = 1.0 / F_REF
RHO = 1.0 / 16.0
D = 2
G_TGT = 41 / 256          # the calibration's target (register 2, reset value 41, Q.8)


def loop_gain(z, g, rho=RHO, d=D):
    """L(z) of the ADPLL."""
    zi = 1.0 / z
    return g * (1.0 + rho / (1.0 - zi)) * zi ** d / (1.0 - zi)


def transfer(f, g, rho=RHO, d=D):
    """|H| at frequencies f (Hz), H = L/(1+L)."""
    z = np.exp(2j * math.pi * np.asarray(f) * T_REF)
    big_l = loop_gain(z, g, rho, d)
    return np.abs(big_l / (1.0 + big_l))


def bw_peaking(g, rho=RHO, d=D):
    """(-3 dB bandwidth in MHz, peaking in dB) of the closed loop at loop gain g."""
    f = np.linspace(1e3, F_REF / 2, 200001)
    h = transfer(f, g, rho, d)
    peak_db = 20.0 * math.log10(h.max())
    below = np.nonzero(h < 1.0 / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise ValueError(f"no -3 dB point below f_ref/2 at g = {g}")
    k = below[0]
    # linear interpolation of |H| across the crossing
    f3 = f[k - 1] + (f[k] - f[k - 1]) * (h[k - 1] - 1 / math.sqrt(2)) / (h[k - 1] - h[k])
    return f3 / 1e6, peak_db


def stable(g, rho=RHO, d=D):
    """True when every closed-loop pole lies inside the unit circle."""
    # 1 + L = 0, times (1 - z^-1)^2 z^(d+2):  z^d (z - 1)^2 + g z ((1 + rho) z - 1) = 0
    poly = np.polymul([1.0, -2.0, 1.0], [1.0] + [0.0] * d)          # z^d (z - 1)^2
    poly = np.polyadd(poly, g * np.array([1.0 + rho, -1.0, 0.0]))     # + g z ((1 + rho) z - 1)
    return bool(np.all(np.abs(np.roots(poly)) < 1.0))


def plant_gain(kfine_hz, f_out_hz, tau_s):
    """G = K_fine T_ref / (f_out tau): TDC codes of phase that one fine LSB moves in one T_ref."""
    return kfine_hz * T_REF / (f_out_hz * tau_s)


def kp_from_probe(codes, xs, lag=1, code_lock=16):
    """Kp (LSB a code) of the logic's filter, from its response in the run to a phase probe.

    codes[k] is the TDC code the logic takes in reference cycle k, xs[k] the mean DCO code fine + dith
    in cycle k. The filter makes x[k + lag] = acc + Kp e[k], acc += Kp/16 e[k], and the first-order
    dither keeps the running sum of fine + dith within one LSB of that of x, so
        sum x  =  a + b k + Kp (E + EE/16),   E = running sum of e, EE = running sum of E
    is fitted by least squares on the running sums. Returns (Kp, rms residual in LSB)."""
    e = np.asarray(codes[:len(codes) - lag], dtype=float) - code_lock
    y = np.asarray(xs[lag:], dtype=float)
    big_e = np.cumsum(e)
    big_ee = np.cumsum(big_e)
    k = np.arange(len(y), dtype=float)
    basis = np.column_stack([np.ones_like(k), k, big_e + big_ee * RHO])
    coef, *_ = np.linalg.lstsq(basis, np.cumsum(y), rcond=None)
    resid = np.cumsum(y) - basis @ coef
    return float(coef[2]), float(np.sqrt(np.mean(resid ** 2)))


if __name__ == "__main__":
    # the check of Wardco architecture (Logic): g = 0.16 gives about 1.9 MHz and 2.2 dB; 0.12..0.21 gives 1.4..2.7 MHz
    for g in (0.12, 0.16, 0.21, 0.35):
        bw, pk = bw_peaking(g)
        print(f"g = {g:.2f}: bw = {bw:.2f} MHz, peaking = {pk:.2f} dB, stable = {stable(g)}")
    lo = 0.3
    hi = 1.0
    while hi - lo > 1e-4:
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if stable(mid) else (lo, mid)
    print(f"stability limit g = {lo:.3f}")
