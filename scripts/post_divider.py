# ============================================================================
# post_divider.py  figures of benches/divider.sp from its waveforms
# ============================================================================
"""Figures of benches/divider.sp, from the waveforms its runs write into the run folder.

Clk rises are numbered from the first one after rst falls. The divider takes rst's fall on one of
them (the first in a restart) and counts from the next, so out's first rise must follow rise N + 1.
A rise counts when en was high at the clk fall before it (en's edges sit in known clk phases).
Out's m-th rise must come after counted rise m*N and before the clk rise that follows it, and no other
out rise may occur. With en low the state pins must read the count mod N and stay put. A gclk pulse
that peaks between 15 % and 85 % of vdd is a runt.

Where rst moves close to a clk rise, or en close to a clk fall, the rise may count or not, but the count must stay legal:
state, sampled 50 ps before every clk rise, sits at the rails and holds or steps by one mod N. A rise
must hold it when en was low around the clk fall before it, and step it once counting has begun when en
was high there; out rises in exactly the periods where it wraps to 0."""
import math
from pathlib import Path

CLK_PERIOD = 1.6667e-9


def load(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    found = []
    for i in range(1, len(v)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return found


def at(t, v, time):
    for i in range(1, len(t)):
        if t[i] >= time:
            return v[i - 1] + (v[i] - v[i - 1]) * (time - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


def gclk_runts(d, vdd):
    """gclk pulses, one per clk period (between clk falls), that peak neither low nor high."""
    name = next((key for key in d if "gclk" in key), None)
    if name is None:
        return 0
    t, gclk = d["time"], d[name]
    falls = crossings(t, d["v(clk)"], vdd / 2, rising=False)
    runts = 0
    for start, end in zip(falls, falls[1:]):
        peak = max((g for time, g in zip(t, gclk) if start <= time < end), default=0.0)
        if 0.15 * vdd < peak < 0.85 * vdd:
            runts += 1
    return runts


def legal(d, n, vdd):
    """The count sampled before each clk rise after rst falls: every step legal, out only on a wrap."""
    t, vh = d["time"], vdd / 2
    clk = crossings(t, d["v(clk)"], vh)
    out = crossings(t, d["v(out)"], vh)
    t_rel = crossings(t, d["v(rst)"], vh, rising=False)[0]
    en = d.get("v(en)", [vdd] * len(t))
    rises = [c for c in clk if c > t_rel]
    falls = crossings(t, d["v(clk)"], vh, rising=False)
    values = []
    for c in rises:
        bits = [at(t, d[f"v(state{i})"], c - 50e-12) for i in range(4)]
        if any(0.15 * vdd < b < 0.85 * vdd for b in bits):
            return False
        values.append(sum(1 << i for i, b in enumerate(bits) if b > vh))
    if not values or values[0] != 0:
        return False
    started = False
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        fall = max([f for f in falls if f < rises[k - 1]], default=rises[k - 1])
        level = [e for time, e in zip(t, en) if fall - 0.2e-9 <= time <= fall + 0.05e-9]   # en at the fall before the step
        if after not in (before, (before + 1) % n):
            return False
        if all(e < 0.15 * vdd for e in level) and after != before:
            return False
        if after != before:
            started = True
        elif started and all(e > 0.85 * vdd for e in level):
            return False
        wrapped = before == n - 1 and after == 0
        rose = any(rises[k - 1] < o < rises[k] for o in out)
        if wrapped != rose:
            return False
    return True


def check(d, n, vh, restart=True, steady_only=False):
    t = d["time"]
    clk = crossings(t, d["v(clk)"], vh)
    out = crossings(t, d["v(out)"], vh)
    t_rel = crossings(t, d["v(rst)"], vh, rising=False)[0]
    en = d.get("v(en)")
    if en is not None and min(en) < vh:
        t_off = crossings(t, en, vh, rising=False)[0]
        t_on = [c for c in crossings(t, en, vh) if c > t_off][0]   # en also rises with the supply ramp
    else:
        t_off = t_on = math.inf
    after = [c for c in clk if c > t_rel]
    result = {"ok": False, "out": out, "clk": clk, "after": after, "t_rel": t_rel, "t_off": t_off, "t_on": t_on}
    if not out or not after:
        return result
    first = len([c for c in after if c < out[0]])
    result["first_rise_count"] = first
    taken = first - n                      # the rise that took rst's fall: 1 (or 2 when set-up was short)
    if taken not in ((1,) if restart else (1, 2)):
        return result
    # en is taken on clk's fall: a rise counts when en was high at the fall before it
    falls = crossings(t, d["v(clk)"], vh, rising=False)
    def enabled(c):
        before = [f for f in falls if f < c]
        return not before or not (t_off < before[-1] < t_on)
    counted = [c for c in after[taken:] if enabled(c)]
    result["counted"] = counted
    if steady_only:
        gaps = [len([c for c in counted if o1 < c < o2]) for o1, o2 in zip(out, out[1:])]
        result["ok"] = len(out) >= 3 and all(g == n for g in gaps) and len(counted) // n - len(out) in (0, 1)
        return result
    expect = []
    for m in range(1, len(counted) // n + 1):
        c = counted[m * n - 1]
        following = [x for x in clk if x > c]
        expect.append((c, following[0] if following else t[-1]))
    result["ok"] = len(out) == len(expect) and all(a < o < b for o, (a, b) in zip(out, expect))
    if t_off < math.inf:
        want = len([c for c in counted if c < t_off + 10e-9]) % n
        reads = []
        for time in (t_off + 10e-9, t_on - 2e-9):
            bits = [at(t, d[f"v(state{i})"], time) > vh for i in range(4)]
            reads.append(sum(1 << i for i, bit in enumerate(bits) if bit))
        result["state_ok"] = all(r == want for r in reads)
        result["state_read"], result["state_want"] = reads, want
    return result


def figures(folder, values, corner):
    folder = Path(folder)
    first = load(folder / "run_n15.txt")
    vdd = at(first["time"], first["v(rst)"], 1.5e-9)   # rst is high after the supply ramp until it falls
    vh = vdd / 2
    fig = {}
    runts = 0
    legal_all = True

    # restart at N = 15 and 8
    for n, name in ((15, "run_n15.txt"), (8, "run_n8.txt")):
        d = load(folder / name)
        r = check(d, n, vh)
        runts += gclk_runts(d, vdd)
        legal_all &= legal(d, n, vdd)
        fig[f"div{n}_ok"] = 1.0 if r["ok"] else 0.0
        fig[f"state{n}_ok"] = 1.0 if r.get("state_ok") else 0.0
        fig[f"first_rise_count_n{n}"] = float(r.get("first_rise_count", 0))
        if r["out"] and r["after"]:
            # the next ref edge at lock comes N DCO periods after the edge that released rst
            fig[f"first_late_ps_n{n}"] = (r["out"][0] - r["t_rel"] - n * CLK_PERIOD) * 1e12
        if n == 15 and r["ok"] and len(r["out"]) >= 2:
            t = d["time"]
            fig["rst_to_clk_ps"] = (r["after"][0] - r["t_rel"]) * 1e12
            t1, t2 = r["out"][0], r["out"][1]       # one out period of counting, before en falls
            i = d["i(vdd)"]
            q = sum((t[k] - t[k - 1]) * (i[k] + i[k - 1]) / 2 for k in range(1, len(t)) if t1 <= t[k - 1] and t[k] <= t2)
            fig["power_uw_600"] = -q / (t2 - t1) * vdd * 1e6
            fig["period_ns_n15"] = (t2 - t1) * 1e9
            last_clk = [c for c in r["clk"] if c < r["out"][1]][-1]
            fig["t_div_ps"] = (r["out"][1] - last_clk) * 1e12
        if n == 8 and r["ok"] and len(r["out"]) >= 2:
            fig["period_ns_n8"] = (r["out"][1] - r["out"][0]) * 1e9

    # N = 9 .. 14
    alln = sorted(folder.glob("alln_*"))
    fig["all_n_ok"] = 1.0 if len(alln) == 6 and all(
        check(load(path), int(path.name[5:]), vh)["ok"] for path in alln) else 0.0

    # fastest clk that N = 15 divides right in steady state
    f_max = 0.6
    for path in sorted(folder.glob("fmax_*"), key=lambda p: float(p.name[5:])):
        r = check(load(path), 15, vh, steady_only=True)
        if not r["ok"]:
            break
        f_max = float(path.name[5:])
    fig["f_max_ghz"] = f_max

    # rst falling near a running clk rise
    taken, missed, sweep_ok = [], [], True
    sweeps = sorted(folder.glob("sweep_*"), key=lambda p: float(p.name[6:]))
    for path in sweeps:
        d = load(path)
        r = check(d, 8, vh, restart=False)
        runts += gclk_runts(d, vdd)
        legal_all &= legal(d, 8, vdd)
        if not r["ok"]:
            sweep_ok = False
            continue
        interval = (r["after"][0] - r["t_rel"]) * 1e12
        (taken if r["first_rise_count"] == 9 else missed).append(interval)
    monotonic = not (taken and missed) or max(missed) < min(taken)
    fig["rst_sweep_ok"] = 1.0 if sweeps and sweep_ok and monotonic else 0.0
    fig["setup_taken_ps"] = min(taken) if taken else math.nan
    fig["setup_missed_ps"] = max(missed) if missed else math.nan

    # en falling and rising across a clk fall
    ensweeps = sorted(folder.glob("ensweep_*"), key=lambda p: float(p.name[8:]))
    en_ok, en_bad = bool(ensweeps), []
    for path in ensweeps:
        d = load(path)
        pulses = gclk_runts(d, vdd)
        runts += pulses
        if pulses or not legal(d, 8, vdd):
            en_ok = False
            t = d["time"]
            fall = crossings(t, d["v(en)"], vh, rising=False)[0]
            en_bad.append(min(c for c in crossings(t, d["v(clk)"], vh) if c > fall) - fall)
    fig["en_sweep_ok"] = 1.0 if en_ok else 0.0
    # en edge to the next clk rise, over the runs with a runt or an illegal count
    fig["en_bad_min_ps"] = min(en_bad) * 1e12 if en_bad else math.nan
    fig["en_bad_max_ps"] = max(en_bad) * 1e12 if en_bad else math.nan
    fig["count_legal_ok"] = 1.0 if legal_all and en_ok else 0.0
    fig["gclk_runts"] = float(runts)
    return fig
