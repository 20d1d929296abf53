# ============================================================================
# post_reset.py  figures of the reset bench
# ============================================================================
"""lock_us (row reset_lock), I_ref's error at byp's fall, CAL's outcome, the locked codes and the run's size.

CAL's outcome comes from the logic's trace in run.log: the last state line carries cal_ok, cal_fail, the
Kp in use and 1/G in Q.8 (CAL's G, or the estimate TRACK runs on); cal_g is the loop gain they set,
Kp*G = kp/inv_g. The run stops as lock rises, before the ref edge whose line would show lock 1, so that
last line is TRACK's entry (st 6), after CAL; a run whose last line is any other state fails.
"""
import re
from pathlib import Path

REQUIRED = ("lock_us", "byp_fall_us", "byp_filter_offset_uv", "byp_iref_err_pct")
REPORTED = ("locked_band", "locked_fine", "time_points")
STATE = re.compile(r"^wardco-state ref_cycle \d+ st (\d+) band \d+ fine \d+ n \d+ lock \d lol \d+ "
                   r"cal_ok (\d+) cal_fail (\d+) kp (\d+) inv_g (\d+)\s*$", re.M)
TRACK = 6


def figures(folder, values, corner):
    if "lock_us" not in values:
        raise SystemExit(f"reset bench at {corner}: no lock within the run; see {folder}/run.log")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise SystemExit(f"reset bench at {corner}: {', '.join(missing)} not printed; see {folder}/run.log")
    found = {name: values[name][-1] for name in REQUIRED}
    found.update({name: values[name][-1] for name in REPORTED if name in values})

    log = Path(folder) / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    states = STATE.findall(text)
    if not states:
        raise SystemExit(f"reset bench at {corner}: the logic's trace has no state line; see {log}")
    st, cal_ok, cal_fail, kp, inv_g = (int(group) for group in states[-1])
    if st != TRACK:
        raise SystemExit(f"reset bench at {corner}: the last state line before lock is state {st}, not TRACK; see {log}")
    if cal_ok and cal_fail:
        raise SystemExit(f"reset bench at {corner}: at lock cal_ok and cal_fail are both set; see {log}")
    if inv_g == 0:
        raise SystemExit(f"reset bench at {corner}: TRACK entered with no 1/G; see {log}")
    found.update(cal_ok=cal_ok, cal_fail=cal_fail, kp_lock=kp, cal_G=round(256 / inv_g, 4),
                 cal_g=round(kp / inv_g, 4))
    return found
