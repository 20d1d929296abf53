# ============================================================================
# post_dco_powerup.py  figures of the DCO power-up bench
# ============================================================================

SINGLE = ["iref_final_ua", "filter_offset_uv", "iref_bypassed_pct", "bypass_kohm", "iref_err_pct"]
RAMP = (1.0, 1.5, 2.0, 2.5)
AFTER_FALL = (1, 2, 5)


def figures(folder, values, corner):
    missing = [name for name in SINGLE if name not in values]
    if len(values.get("iref_err_t_pct", [])) != len(RAMP):
        missing.append("iref_err_t_pct")
    if len(values.get("iref_drift_pct", [])) != len(AFTER_FALL):
        missing.append("iref_drift_pct")
    if missing:
        raise SystemExit(f"post_dco_powerup: the deck printed no {' '.join(missing)}")
    result = {name: values[name][-1] for name in SINGLE}
    for time, error in zip(RAMP, values["iref_err_t_pct"]):
        result[f"iref_err_{time:g}us_pct".replace(".", "p")] = error
    for time, drift in zip(AFTER_FALL, values["iref_drift_pct"]):
        result[f"iref_drift_{time}us_pct"] = drift
    return result
