"""Figures of benches/model_dco.sp: model_dco.csv for scripts/model.py, the range and latency span,
the code step's settling and the gate line.

The csv holds band, fine, steady f in MHz and, per band at fine 255, the effective and first-edge
start latency. The settling time constant is fitted per band on the edges after the step from 255 to
128; the gate line's figures come from the bypassed run of band 7 and the two ac poles."""
import csv
import math
from pathlib import Path

FINES = (255, 128, 0)          # the order of the deck's segments
BYP_BAND = 7                   # the band of the 17th run, byp = 1


def settling_tau(pre_ps, edges_ps, f_from, f_to, after=8e-9):
    """Time constant (s) of a first-order approach from F_FROM to F_TO that leaves the same phase
    behind a sudden step: (phase since the step - f_to t) / (f_from - f_to), averaged over the edges
    later than AFTER. PRE_PS is the last rising edge before the step (ps, negative), so the phase at the
    step is -pre f_from cycles past an edge. None without an edge past AFTER."""
    start = -pre_ps * 1e-12 * f_from
    late = [(k + 1 - start - f_to * t * 1e-12) / (f_from - f_to)
            for k, t in enumerate(edges_ps) if t * 1e-12 > after]
    return sum(late) / len(late) if late else None


def settle_time(edges_ps, f_from, f_to, within=0.005):
    """Time (s) from the step to the end of the last period whose mean frequency is still outside
    WITHIN of the step."""
    last = 0.0
    for a, b in zip(edges_ps, edges_ps[1:]):
        if abs((1e12 / (b - a) - f_to) / (f_from - f_to)) > within:
            last = b * 1e-12
    return last


def figures(folder, values, corner):
    bands = [int(b) for b in values["mdco_band"]]
    freq = values["mdco_f_mhz"]
    leff = values["mdco_latency_ps"]
    first = values["mdco_first_edge_ps"]
    ib = values["mdco_ib_ua"]
    counts = [int(c) for c in values["mdco_step_edges"]]
    pre = values.get("mdco_step_pre_ps", [])
    edges = values.get("mdco_step_edge_ps", [])
    runs = 17
    if (len(bands) != runs or len(freq) != 3 * runs or len(leff) != runs or len(first) != runs
            or len(ib) != runs or len(counts) != runs or sum(counts) != len(edges) or len(pre) != runs
            or bands[16] != BYP_BAND or len(values.get("mdco_ngf_uv", [])) != runs
            or "mdco_pole_byp0_khz" not in values or "mdco_pole_byp1_khz" not in values):
        raise SystemExit("post_model_dco: the deck printed incomplete lists")
    with open(Path(folder) / "model_dco.csv", "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["band", "fine", "f_mhz", "latency_ps", "first_edge_ps"])
        for i, b in enumerate(bands[:16]):
            for j, fine in enumerate(FINES):
                lat = (f"{leff[i]:.2f}", f"{first[i]:.2f}") if fine == 255 else ("", "")
                out.writerow([b, fine, f"{freq[3 * i + j]:.5f}", *lat])
    f = {(b, fine): freq[3 * i + j] for i, b in enumerate(bands[:16]) for j, fine in enumerate(FINES)}

    # code step's settling, per band
    taus, settle, start = [], [], 0
    for i, b in enumerate(bands[:16]):
        own = edges[start:start + counts[i]]
        start += counts[i]
        tau = settling_tau(pre[i], own, f[(b, 255)] * 1e6, f[(b, 128)] * 1e6)
        if tau is None:
            raise SystemExit(f"post_model_dco: band {b} has no edge late enough for the settling fit")
        taus.append(tau)
        settle.append(settle_time(own, f[(b, 255)] * 1e6, f[(b, 128)] * 1e6))
    taus.sort()

    # gate line: bypassed against byp = 0 in band 7, both poles
    bypassed = [freq[48 + j] / f[(BYP_BAND, fine)] - 1 for j, fine in enumerate(FINES)]
    pole0 = values["mdco_pole_byp0_khz"][-1] * 1e3
    pole1 = values["mdco_pole_byp1_khz"][-1] * 1e3
    return {"f_low_mhz": f[(0, 0)], "f_high_mhz": f[(15, 255)],
            "latency_min_ps": min(leff[:16]), "latency_max_ps": max(leff[:16]),
            "ib_ua": sum(ib[:16]) / 16,
            "settle_tau_ps": taus[len(taus) // 2] * 1e12, "settle_tau_min_ps": taus[0] * 1e12,
            "settle_tau_max_ps": taus[-1] * 1e12, "settle_ns_max": max(settle) * 1e9,
            "settle_ns_min": min(settle) * 1e9,
            "byp_offset_pct": 100 * sum(bypassed) / 3,
            "byp_offset_min_pct": 100 * min(bypassed), "byp_offset_max_pct": 100 * max(bypassed),
            "ngf_offset_uv": values["mdco_ngf_uv"][BYP_BAND],
            "tau_filtered_us": 1e6 / (2 * math.pi * pole0), "tau_bypassed_ns": 1e9 / (2 * math.pi * pole1)}
