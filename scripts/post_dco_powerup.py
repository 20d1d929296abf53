# ============================================================================
# post_dco_powerup.py  figures of the DCO power-up bench
# ============================================================================

SINGLE = ["iref_final_ua", "filter_offset_uv", "iref_bypassed_pct", "bypass_kohm", "iref_err_pct",
          "byp_settled_offset_uv"]
TRIALS = ("iref_err_band_pct", "iref_err_band_mean_pct", "iref_err_fine_pct", "iref_err_fine_mean_pct")
AFTER_FALL = (1, 2, 5)


def figures(folder, values, corner):
    missing = [name for name in SINGLE if name not in values]
    if len(values.get("iref_trial_pct", [])) != len(TRIALS):
        missing.append("iref_trial_pct")
    if len(values.get("iref_drift_pct", [])) != len(AFTER_FALL):
        missing.append("iref_drift_pct")
    if missing:
        raise SystemExit(f"post_dco_powerup: the deck printed no {' '.join(missing)}")
    result = {name: values[name][-1] for name in SINGLE}
    result.update(zip(TRIALS, values["iref_trial_pct"]))
    drifts = values["iref_drift_pct"]
    for time, drift in zip(AFTER_FALL, drifts):
        result[f"iref_drift_{time}us_pct"] = drift

    # drift rate between 1 and 5 us after byp's fall, positive while I_ref falls
    result["drift_rate_pct_us"] = (drifts[0] - drifts[2]) / (AFTER_FALL[2] - AFTER_FALL[0])
    return result
