"""Figures of the clkgate bench: narrowest pulse at out while it runs, the gate's latency and its reset."""
from pathlib import Path

PERIOD = 1 / 600e6


def edges(times, volts, level):
    """(time, +1 rising / -1 falling) crossings of level, linearly interpolated."""
    found = []
    for i in range(1, len(times)):
        v0, v1 = volts[i - 1] - level, volts[i] - level
        if (v0 < 0) != (v1 < 0):
            t = times[i - 1] + (times[i] - times[i - 1]) * (-v0) / (v1 - v0)
            found.append((t, 1 if v1 > v0 else -1))
    return found


def figures(folder, values, corner):
    rows = [[float(x) for x in line.split()] for line in Path(folder, "clkgate_wave.dat").read_text().splitlines() if line.strip()]
    t = [r[0] for r in rows]
    half = values["vdd_v"][-1] / 2
    clk = edges(t, [r[1] for r in rows], half)
    en = edges(t, [r[2] for r in rows], half)
    out = edges(t, [r[3] for r in rows], half)
    widths = []
    for (t0, s0), (t1, _) in zip(out, out[1:]):
        width = t1 - t0
        if s0 == 1 or width < 1.5 * PERIOD:  # every high pulse; low pulses only while out runs
            widths.append(width)
    clk_rises = [tc for tc, s in clk if s == 1]
    out_rises = [to for to, s in out if s == 1]
    lat_on, lat_off = [], []
    for k, (te, s) in enumerate(en):
        t_next = en[k + 1][0] if k + 1 < len(en) else t[-1]
        passed = [to for to in out_rises if te < to < t_next]
        if s == 1:
            if not passed:
                raise SystemExit(f"clkgate: no pulse after en rose at {te * 1e9:.2f} ns")
            lat_on.append(sum(1 for tc in clk_rises if te < tc <= passed[0]))
        else:
            # pulses still passed after en fell, up to the last; none may follow a gap
            lat_off.append(len(passed))
    # reset: from each fall of rst_n to its rise, out may only finish the pulse that clk started before
    # the clear reached the gate's latch (s2's fall, when the wave holds it)
    rst = edges(t, [r[4] for r in rows], half) if len(rows[0]) > 4 else []
    s2 = edges(t, [r[5] for r in rows], half) if len(rows[0]) > 5 else []
    falls = [tr for tr, s in rst if s == -1 and tr > t[0] + 0.5 * PERIOD]
    if not falls:
        raise SystemExit("clkgate: rst_n never falls while out runs; the reset case is missing")
    reset_edges, reset_widths, reset_lags, clears, runts = [], [], [], [], 0
    clk_falls = [tc for tc, s in clk if s == -1]
    for tf in falls:
        t_release = next((tr for tr, s in rst if s == 1 and tr > tf), t[-1])
        t_clear = next((ts for ts, s in s2 if s == -1 and tf <= ts < t_release), tf)
        clears.append(t_clear - tf)
        t_clk = max(tc for tc in clk_rises if tc <= t_clear)
        t_clk_fall = next((tc for tc in clk_falls if tc > t_clk), t[-1])
        # the pulse in progress: out's rise on that clk rise (it may follow the fall)
        rise = next((to for to in reversed(out_rises) if t_clk <= to < t_clk_fall), None)
        inside = [(to, s) for to, s in out if tf < to < t_release]
        end = tf
        if rise is not None:
            done = next(to for to, s in out if s == -1 and to > rise)
            reset_widths.append(done - rise)
            inside = [(to, s) for to, s in inside if to not in (rise, done)]
            end = max(end, done)
        reset_edges.append(len(inside))
        reset_lags.append(tf - max(tc for tc in clk_rises if tc <= tf))
        # a swing of out above 20 % of vdd that never reaches vdd/2 after the pulse in progress is a runt
        quiet = [r[3] for r in rows if end + 0.1 * PERIOD < r[0] < t_release]
        if quiet and max(quiet) > 0.2 * 2 * half and not inside:
            runts += 1
    powerup = [to for to in out_rises if to < en[0][0]]
    return {
        "min_pulse_pct": 100 * min(widths) / PERIOD,
        "latency_on_cycles": max(lat_on),
        "latency_off_cycles": max(lat_off),
        "out_pulses": len(out_rises),
        "powerup_pulses": len(powerup),
        "reset_edges": max(reset_edges),
        "reset_min_pulse_pct": 100 * min(reset_widths) / PERIOD if reset_widths else float("nan"),
        "reset_runts": runts,
        "reset_lag_ps": 1e12 * min(reset_lags),
        "reset_clear_ps": 1e12 * max(clears),
    }
