# ============================================================================
# post_fine.py  fine-code step ratios from the summing node's voltage
# ============================================================================
"""Figures of the fine bench (benches/fine.sp).

Each band's `.op` sweep (fine_op_bB in the run folder, written by wrdata: code + 0.5 and v(xdco.vs),
code + 0.5 and v(xdco.vp), code + 0.5 and i(viout), one row a fine code) gives the summing node's
voltage at every fine code. The transients give the frequency at the knots. A not-a-knot cubic spline
of frequency against that voltage, through the knots, gives every code's frequency; the left-out
codes must lie within 0.1 of a nominal step of it.

bench.py calls figures(folder, values, corner); values maps each lowercase `name = number` the deck
printed to the list of its numbers, in the order printed.
"""
import csv
import math
import sys
from pathlib import Path

import numpy as np

CODES = 256
KNOTS_MIN = 17
MISS_MAX_STEPS = 0.1
KNOT_KEYS = ("knot_band", "knot_code", "knot_left_out", "knot_f_hz", "knot_vs_tran", "knot_points", "knot_step_s")


# ----------------------------------------------------------------------------
# spline
# ----------------------------------------------------------------------------
def spline(x, y):
    """Not-a-knot cubic spline through (x, y), x strictly rising; returns a function of an array."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    n = len(x)
    if n < 4 or np.any(np.diff(x) <= 0):
        raise ValueError("a spline needs four or more knots at rising abscissae")
    h = np.diff(x)
    a = np.zeros((n, n))
    r = np.zeros(n)
    for i in range(1, n - 1):
        a[i, i - 1 : i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    # third derivative continuous across the second and the last but one knot
    a[0, 0:3] = h[1], -(h[0] + h[1]), h[0]
    a[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]
    m = np.linalg.solve(a, r)

    def value(xe):
        xe = np.asarray(xe, float)
        i = np.clip(np.searchsorted(x, xe) - 1, 0, n - 2)
        hi = h[i]
        left = x[i + 1] - xe
        right = xe - x[i]
        return (m[i] * left**3 / (6 * hi) + m[i + 1] * right**3 / (6 * hi)
                + (y[i] / hi - m[i] * hi / 6) * left + (y[i + 1] / hi - m[i + 1] * hi / 6) * right)

    return value


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------
def read_op(path):
    """Summing-node voltage at fine codes 0..255 from one band's wrdata file."""
    if not path.exists():
        raise SystemExit(f"post_fine: {path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"post_fine: {path.name} is garbled ({error})")
    if table.shape != (CODES, 6) or not np.all(np.isfinite(table)):
        raise SystemExit(f"post_fine: {path.name} holds {table.shape} values, not {CODES} finite rows of 6")
    if np.any(np.abs(table[:, 0] - (np.arange(CODES) + 0.5)) > 1e-6):
        raise SystemExit(f"post_fine: {path.name} does not step the code 0.5, 1.5, .. 255.5")
    return table[:, 1]


def knots_of(values):
    lists = [values.get(key) for key in KNOT_KEYS]
    if any(not found for found in lists) or len({len(found) for found in lists}) != 1:
        raise SystemExit("post_fine: the deck printed no knots, or unequal knot lists")
    rows = [dict(zip(KNOT_KEYS, row)) for row in zip(*lists)]
    for row in rows:
        if not all(math.isfinite(number) for number in row.values()) or row["knot_f_hz"] <= 0:
            raise SystemExit(f"post_fine: a knot holds a value that is not a frequency: {row}")
    return rows


# ----------------------------------------------------------------------------
# one band
# ----------------------------------------------------------------------------
def band_steps(vs, rows):
    """Step ratios of one band, its nominal step, and its left-out misses in nominal steps."""
    fits = [row for row in rows if row["knot_left_out"] == 0]
    codes = sorted({int(row["knot_code"]) for row in fits})
    if len(codes) < KNOTS_MIN or codes[0] != 0 or codes[-1] != CODES - 1:
        raise SystemExit(f"post_fine: a band has {len(codes)} knots ({codes[:3]}..); {KNOTS_MIN} or more, 0 and 255 among them, are needed")
    left = [row for row in rows if row["knot_left_out"] == 1]
    if not left:
        raise SystemExit("post_fine: a band has no left-out code")

    # knots in order of voltage; a code's voltage is the one its .op sweep gave
    points = sorted((vs[int(row["knot_code"])], row["knot_f_hz"]) for row in fits)
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    if np.any(np.diff(x) <= 0):
        raise SystemExit("post_fine: two knots of a band sit at one summing-node voltage")
    curve = spline(x, y)

    f = curve(vs)
    nominal = (f[-1] - f[0]) / (CODES - 1)
    if not nominal > 0:
        raise SystemExit(f"post_fine: the band's fine span is not positive ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    ratio = np.diff(f) / nominal
    misses = [(int(row["knot_code"]), (row["knot_f_hz"] - float(curve(vs[int(row["knot_code"])]))) / nominal)
              for row in left]
    return f, ratio, nominal, misses


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def figures(folder, values, corner):
    folder = Path(folder)
    rows = knots_of(values)
    bands = []
    for number in values.get("fine_band", []):
        if int(number) not in bands:
            bands.append(int(number))
    if len(values.get("fine_band", [])) != 3:
        raise SystemExit("post_fine: the deck did not reach its three bands")
    if any(int(row["knot_band"]) not in bands for row in rows):
        raise SystemExit("post_fine: a knot belongs to no band the deck swept")

    results = {}
    with open(folder / "fine_steps.csv", "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["band", "code", "vs_v", "f_mhz", "step_ratio"])
        for band in bands:
            vs = read_op(folder / f"fine_op_b{band}")
            mine = [row for row in rows if int(row["knot_band"]) == band]
            vs_gap = max(abs(row["knot_vs_tran"] - vs[int(row["knot_code"])]) for row in mine)
            f, ratio, nominal, misses = band_steps(vs, mine)
            results[band] = (f, ratio, nominal, misses, vs_gap, mine)
            for code in range(CODES):
                out.writerow([band, code, f"{vs[code]:.9f}", f"{f[code] / 1e6:.6f}",
                              f"{ratio[code]:.5f}" if code < CODES - 1 else ""])

    low, high = min(bands), max(bands)
    chosen = int(values["fine_band"][-1])
    minimum = min((results[b][1].min(), b, int(results[b][1].argmin())) for b in bands)
    maximum = max((results[b][1].max(), b, int(results[b][1].argmax())) for b in bands)
    miss = max((abs(m), b, code) for b in bands for code, m in results[b][3])
    f600 = results[chosen][0]
    found = {
        "step_min_ratio": minimum[0],
        "step_max_ratio": maximum[0],
        "step_min_band": minimum[1],
        "step_min_code": minimum[2],
        "step_max_band": maximum[1],
        "step_max_code": maximum[2],
        "msb_step_ratio_min": min(results[b][1][127] for b in bands),
        "left_out_miss_steps": miss[0],
        "band_low": low,
        "band_600": chosen,
        "band_top": high,
        "band_600_f0_mhz": f600[0] / 1e6,
        "band_600_f255_mhz": f600[-1] / 1e6,
        "band_600_holds": 1 if f600[0] <= 600e6 <= f600[-1] else 0,
        "kfine_band_600_khz": results[chosen][2] / 1e3,
        "vs_tran_gap_uv": max(results[b][4] for b in bands) * 1e6,
        "steps_per_cycle_min": min(1 / (row["knot_step_s"] * row["knot_f_hz"]) for row in rows),
    }
    if miss[0] > MISS_MAX_STEPS:
        for name, number in found.items():
            sys.stderr.write(f"{name} = {number:.6g}\n")
        raise SystemExit(f"post_fine: left-out code {miss[2]} of band {miss[1]} misses the interpolation by "
                         f"{miss[0]:.3f} nominal steps (limit {MISS_MAX_STEPS})")
    return found
