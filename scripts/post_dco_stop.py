# ============================================================================
# post_dco_stop.py  pulses of out around a stop
# ============================================================================
"""Figures of benches/dco_stop.sp: the narrowest high pulse of out from the start of the ring to the end
of the run, in percent of the free-running period, the pulses after the stop, and the final level."""
from pathlib import Path

import numpy as np


def pulses(path, half):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise SystemExit(f"post_dco_stop: {path} holds no waveform")
    t, v = data[:, 0], data[:, 1]
    high = v > half
    edges = np.nonzero(high[1:] != high[:-1])[0]
    # crossing times by linear interpolation
    times = t[edges] + (half - v[edges]) * (t[edges + 1] - t[edges]) / (v[edges + 1] - v[edges])
    rising = [(x, high[k + 1]) for x, k in zip(times, edges)]
    widths = [b - a for (a, up), (b, _) in zip(rising, rising[1:]) if up]
    return rising, widths, v[-1], t[-1]


def figures(folder, values, corner):
    folder = Path(folder)
    period = values["period_ns"][0] * 1e-9
    vdd = None
    header = (folder / "header.spice").read_text()
    for line in header.splitlines():
        if line.startswith(".param vdd="):
            vdd = float(line.split("=")[1])
    if vdd is None:
        raise SystemExit("post_dco_stop: no vdd in header.spice")
    out = {"period_ns": period * 1e9}
    for case in ("run", "en"):
        stop = values[f"stop_{case}_at"][0]
        edges, widths, final, end = pulses(folder / f"stop_{case}.txt", vdd / 2)
        if not widths:
            raise SystemExit(f"post_dco_stop: no pulse of out in the {case} case")
        after = [x for x, up in edges if x > stop]
        out[f"{case}_min_pulse_pct"] = 100 * min(widths) / period
        out[f"{case}_last_pulse_pct"] = 100 * widths[-1] / period
        out[f"{case}_edges_after_stop"] = len(after)
        out[f"{case}_final_v"] = final
        out[f"{case}_stopped_ns"] = (after[-1] - stop) * 1e9 if after else 0.0
    return out
