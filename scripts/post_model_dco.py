"""Figures of benches/model_dco.sp: model_dco.csv for scripts/model.py, the range and latency span.

The csv holds band, fine, steady f in MHz and, per band at fine 255, the effective and first-edge
start latency."""
import csv
from pathlib import Path

FINES = (255, 128, 0)          # the order of the deck's segments


def figures(folder, values, corner):
    bands = [int(b) for b in values["mdco_band"]]
    freq = values["mdco_f_mhz"]
    leff = values["mdco_latency_ps"]
    first = values["mdco_first_edge_ps"]
    ib = values["mdco_ib_ua"]
    if len(bands) != 16 or len(freq) != 48 or len(leff) != 16 or len(first) != 16 or len(ib) != 16:
        raise SystemExit("post_model_dco: the deck printed incomplete lists")
    with open(Path(folder) / "model_dco.csv", "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["band", "fine", "f_mhz", "latency_ps", "first_edge_ps"])
        for i, b in enumerate(bands):
            for j, fine in enumerate(FINES):
                lat = (f"{leff[i]:.2f}", f"{first[i]:.2f}") if fine == 255 else ("", "")
                out.writerow([b, fine, f"{freq[3 * i + j]:.5f}", *lat])
    f = {(b, fine): freq[3 * i + j] for i, b in enumerate(bands) for j, fine in enumerate(FINES)}
    return {"f_low_mhz": f[(0, 0)], "f_high_mhz": f[(15, 255)],
            "latency_min_ps": min(leff), "latency_max_ps": max(leff), "ib_ua": sum(ib) / len(ib)}
