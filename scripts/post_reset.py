# ============================================================================
# post_reset.py  figures of the reset bench
# ============================================================================
"""lock_us (row reset_lock), I_ref's error at byp's fall, the locked codes and the run's size."""

REQUIRED = ("lock_us", "byp_fall_us", "byp_pg_offset_uv", "byp_iref_err_pct")
REPORTED = ("locked_band", "locked_fine", "time_points")


def figures(folder, values, corner):
    if "lock_us" not in values:
        raise SystemExit(f"reset bench at {corner}: no lock within the run; see {folder}/run.log")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise SystemExit(f"reset bench at {corner}: {', '.join(missing)} not printed; see {folder}/run.log")
    found = {name: values[name][-1] for name in REQUIRED}
    found.update({name: values[name][-1] for name in REPORTED if name in values})
    return found
