# ============================================================================
# post_dith.py  dither kick figures from the dith bench's edges
# ============================================================================
from pathlib import Path

import numpy as np

# stimulus times of benches/dith.sp, s
T_REF = 25e-9
BEFORE_PAIR, AFTER_PAIR, AFTER_HALF = 39e-9, 119e-9, 369e-9
PAIRS_HALF = 4
DITH_FIT, FINE_FIT = (400e-9, 519e-9), (550e-9, 669e-9)


def edges(path):
    data = np.loadtxt(path)
    time, out = data[:, 0], data[:, 1]
    half = (out.max() + out.min()) / 2
    up = np.nonzero((out[:-1] < half) & (out[1:] >= half))[0]
    return time[up] + (half - out[up]) * (time[up + 1] - time[up]) / (out[up + 1] - out[up]), data


def slope(time, phase, span):
    keep = (time >= span[0]) & (time <= span[1])
    if keep.sum() < 20:
        raise SystemExit("post_dith: too few edges in a fit window")
    return np.polyfit(time[keep], phase[keep], 1)[0]


def one_code(folder, target):
    files = [Path(folder) / f"dith{target}{run}" for run in (0, 1)]
    if not all(path.exists() for path in files):
        raise SystemExit(f"post_dith: the deck wrote no {' '.join(str(path.name) for path in files)}")
    (still, still_data), (moved, moved_data) = edges(files[0]), edges(files[1])
    count = min(len(still), len(moved))
    still, moved = still[:count], moved[:count]
    period = (still[-1] - still[1]) / (count - 2)
    # phase of the pattern run ahead of the reference run, in cycles, at each of its edges
    phase = (still - moved) / period
    at = lambda when: np.interp(when, moved, phase)

    step_dith = slope(moved, phase, DITH_FIT)
    step_fine = slope(moved, phase, FINE_FIT)
    unit = step_dith * T_REF
    pair = at(AFTER_PAIR) - at(BEFORE_PAIR)
    half = at(AFTER_HALF) - at(AFTER_PAIR)
    pg = np.interp(AFTER_PAIR, moved_data[:, 0], moved_data[:, 2]) - np.interp(AFTER_PAIR, still_data[:, 0], still_data[:, 2])
    return {
        "f_mhz": 1e-6 / period,
        "kick_64_lsb": (pair - unit) / unit,
        "kick_half_lsb": (half - PAIRS_HALF * unit) / (PAIRS_HALF * unit),
        "step_khz": step_dith * 1e-3,
        "step_ratio": step_dith / step_fine,
        "pg_shift_uv": pg * 1e6,
    }


def figures(folder, values, corner):
    for name in ("dith_band", "dith_fine"):
        if len(values.get(name, [])) != 2:
            raise SystemExit(f"post_dith: the deck printed {name} {len(values.get(name, []))} times, not 2")
    result = {}
    codes = {}
    for index, label in enumerate(("320", "600")):
        codes[label] = one_code(folder, index)
        result[f"dith_band_{label}"] = values["dith_band"][index]
        result[f"dith_fine_{label}"] = values["dith_fine"][index]
        for name, number in codes[label].items():
            result[f"dith_{name}_{label}"] = number
    worst = lambda name: max((codes[label][name] for label in codes), key=abs)
    result["dith_kick_half_lsb"] = worst("kick_half_lsb")
    result["dith_kick_64_lsb"] = worst("kick_64_lsb")
    result["dith_step_ratio"] = max((codes[label]["step_ratio"] for label in codes), key=lambda ratio: abs(ratio - 1))
    return result
