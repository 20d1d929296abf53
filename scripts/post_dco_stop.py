# ============================================================================
# post_dco_stop.py  pulses of out around a stop at every phase
# ============================================================================
"""Figures of benches/dco_stop.sp. Each sweep (run, en) holds one case a phase, the cases appended in one
file in the order of their stop times. For each sweep: the narrowest high pulse of out over every case,
in percent of the free-running period, the phase of that case, the most and fewest edges of out after the
fall, the highest final level and the shortest quiet time before the end of a case."""
from pathlib import Path

import numpy as np


def cases(path, count):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"post_dco_stop: {path} unreadable ({error})")
    if data.ndim != 2 or data.shape[1] < 2:
        raise SystemExit(f"post_dco_stop: {path} holds no waveform")
    t = data[:, 0]
    starts = np.concatenate(([0], np.nonzero(np.diff(t) < 0)[0] + 1, [len(t)]))
    found = [data[a:b, :2] for a, b in zip(starts, starts[1:])]
    if len(found) != count:
        raise SystemExit(f"post_dco_stop: {path} holds {len(found)} cases, the log {count}")
    for case in found:
        if len(case) < 100:
            raise SystemExit(f"post_dco_stop: a case in {path} holds only {len(case)} points")
    return found


def edges(case, half):
    t, v = case[:, 0], case[:, 1]
    high = v > half
    index = np.nonzero(high[1:] != high[:-1])[0]
    # crossing times by linear interpolation
    times = t[index] + (half - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, high[index + 1]


def sweep(folder, name, stops, period, half):
    widths, phases, after, finals, quiet = [], [], [], [], []
    for stop, case in zip(stops, cases(folder / f"stop_{name}.txt", len(stops))):
        times, rising = edges(case, half)
        pulses = [b - a for a, b, up in zip(times, times[1:], rising) if up]
        rises = times[rising & (times <= stop)]
        if not pulses or not len(rises):
            raise SystemExit(f"post_dco_stop: no pulse of out before the {name} fall at {stop:.4e} s")
        widths.append(min(pulses))
        phases.append((stop - rises[-1]) / period)
        after.append(int(np.sum(times > stop)))
        finals.append(case[-1, 1])
        quiet.append(case[-1, 0] - times[-1])
    worst = int(np.argmin(widths))
    return {f"{name}_cases": len(stops),
            f"{name}_min_pulse_pct": 100 * widths[worst] / period,
            f"{name}_min_pulse_phase": phases[worst],
            f"{name}_edges_after_max": max(after),
            f"{name}_edges_after_min": min(after),
            f"{name}_final_v_max": max(finals),
            f"{name}_quiet_ns_min": min(quiet) * 1e9,
            f"{name}_phase_gap_ps": gap(phases, period) * 1e12}


def gap(phases, period):
    # widest step between neighbouring phases, around the circle
    ordered = np.sort(np.mod(phases, 1.0))
    steps = np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))
    return steps.max() * period


def figures(folder, values, corner):
    folder = Path(folder)
    vdd = None
    for line in (folder / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            vdd = float(line.split("=")[1])
    if vdd is None:
        raise SystemExit("post_dco_stop: no vdd in header.spice")
    if len(values.get("period_ns", [])) != 1:
        raise SystemExit("post_dco_stop: no single period_ns in the log")
    period = values["period_ns"][0] * 1e-9
    out = {"period_ns": period * 1e9}
    for name in ("run", "en"):
        stops = values.get(f"stop_{name}_at", [])
        if not stops:
            raise SystemExit(f"post_dco_stop: no stop_{name}_at in the log")
        out.update(sweep(folder, name, stops, period, vdd / 2))
    return out
