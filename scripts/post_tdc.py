# ============================================================================
# post_tdc.py  figures of the TDC bench
# ============================================================================
"""Figures of benches/tdc.sp.

tau comes from the linear fit of code against stop delay, DNL from the taps' crossing times and the two
measured sampling thresholds (flop 15: odd, fed from tap 13; flop 16: even, fed from tap 16). The
unloaded copy gives the transfer figures; the loaded deck gives the code the kit flops capture at the
unloaded lock point, the hold to start's fall and the power.
"""


def fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, my - slope * mx


def figures(folder, values, corner):
    taps = values["tap_ps"]
    assert len(taps) == 32, f"expected 32 tap crossings, got {len(taps)}"
    points = [(d, c) for d, c in zip(values["dly_ps"], values["code"]) if 0 < c < 32]
    assert len(points) >= 4, "too few unsaturated points for the fit"
    slope, intercept = fit([d for d, _ in points], [c for _, c in points])

    # thresholds: flop k samples tap k (even) or tap k - 2 (odd; start for k = 1, crossing at 0)
    source = [taps[k] if k % 2 == 0 else (taps[k - 2] if k > 1 else 0.0) for k in range(32)]
    aperture_odd = source[15] - values["thr15_ps"][-1]
    aperture_even = source[16] - values["thr16_ps"][-1]
    unsorted = [t - (aperture_even if k % 2 == 0 else aperture_odd) for k, t in enumerate(source)]
    ordered = sorted(unsorted)
    lsb = (ordered[31] - ordered[0]) / 31
    dnl = [(ordered[k] - ordered[k - 1]) / lsb - 1 for k in range(1, 32)]

    # loaded deck: codes 2 ns after stop, at start's fall, and as the flops captured it
    change = values["code_held"][-1] - values["code_after"][-1]
    unloaded = values["code_lock"][-1]
    loaded = values["code_captured"][-1]

    return {
        "tau_ps": 1.0 / slope,
        "tau_line_ps": taps[30] / 31,
        "dnl_max_lsb": max(abs(x) for x in dnl),
        "parity_offset_lsb": (unsorted[15] - 0.5 * (unsorted[14] + unsorted[16])) / lsb,
        "code_at_zero_delay": intercept,
        "code_16tau": values["code16"][-1],
        "code_sat_low": values["code_early"][-1],
        "code_sat_high": values["code_late"][-1],
        "code_lock_unloaded": unloaded,
        "code_lock_loaded": loaded,
        "lock_shift_codes": loaded - unloaded,
        "code_held_change": change,
        "hold_ok": 1.0 if change == 0 else 0.0,
        "q_worst_v": values["q_worst_v"][-1],
        "power_uw": values["power_uw"][-1],
        "line_reset_ns": values["line_reset_ns"][-1],
    }
