# ============================================================================
# post_bias.py  bias bench figures from the deck's measures
# ============================================================================
from pathlib import Path

BAND = 0.02  # settled: within +-2 % of the final value, and staying there


def settled_at(times, currents, final):
    """Last time a current was outside +-BAND of its final value."""
    last = 0.0
    for time, current in zip(times, currents):
        if abs(current - final) > BAND * abs(final):
            last = time
    return last


def figures(folder, values, corner):
    rows = [line.split() for line in Path(folder, "bias_start.dat").read_text().splitlines()[1:] if line.strip()]
    times = [float(row[0]) for row in rows]
    i_dco = [float(row[1]) for row in rows]
    i_det = [float(row[2]) for row in rows]
    final_dco = values["i_dco_a"][-1]
    final_det = values["i_det_a"][-1]

    # ideal loads: a source that delivers current reads negative
    fixed = -values["i_fix_a"][-1]
    low = -values["i_low_a"][-1]
    shift = max(abs(final_dco - fixed) / fixed, abs(final_dco - low) / low) * 100

    t_start = max(settled_at(times, i_dco, final_dco), settled_at(times, i_det, final_det))
    return {
        "i_dco_ua": final_dco * 1e6,
        "i_dco_fixed_ua": fixed * 1e6,
        "i_dco_06_ua": low * 1e6,
        "load_shift_pct": shift,
        "v_dco_v": values["v_dco"][-1],
        "i_det_ua": final_det * 1e6,
        "v_det_v": values["v_det"][-1],
        "t_start_us": t_start * 1e6,
        "power_uw": -values["i_vdd_a"][-1] * values["v_vdd"][-1] * 1e6,
    }
