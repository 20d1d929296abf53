# ============================================================================
# post_dco_powerup.py  figures of the DCO power-up bench
# ============================================================================


def figures(folder, values, corner):
    names = ["iref_final_ua", "bypass_kohm", "iref_err_pct", "iref_byp_fall_pct"]
    missing = [name for name in names if name not in values]
    if missing or len(values.get("iref_err_t_pct", [])) != 4:
        raise SystemExit(f"post_dco_powerup: the deck printed no {' '.join(missing) or 'iref_err_t_pct'}")
    result = {name: values[name][-1] for name in names}
    for time, error in zip((1.0, 1.5, 2.0, 2.5), values["iref_err_t_pct"]):
        result[f"iref_err_{time:g}us_pct".replace(".", "p")] = error
    return result
