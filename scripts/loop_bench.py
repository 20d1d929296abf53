#!/usr/bin/env python3
# ============================================================================
# loop_bench.py  the loop bench: the transistor PLL at N = 15 from standby exit, and its behavioural twin
# ============================================================================
"""Run the loop bench at one corner and print its figures as `name = number`.

usage: loop_bench.py [--corner C] [--folder DIR]

Both decks start from a warm start with the codes the model held at the corner (model/held/CORNER.spice,
written by scripts/held_table.py), wait in standby, leave it at texit, relock, run 30 locked reference
cycles and enter standby again:
  benches/loop.sp        the whole PLL in transistors (output path into the 1 pF spine), in DIR/tr;
  benches/loop_model.sp  the behavioural loop (model/loop_blocks.spice) with the same stimulus, in DIR/model.
Figures (rows of signoff/wardco.limits.toml):
  locked          1 when the transistor loop asserts lock and holds it, lol low, to the standby entry
  spur_dbc        worse 40 MHz sideband of clk_out over the 30 locked cycles: the 40 MHz component of
                  clk_out's rising-edge times (a line fitted and removed, Hann window), as a phase
                  modulation beta = 2 pi f0 A, sideband beta / 2
  relock_gap_pct  |transistor relock - model relock| / model relock, relock = standby fall to lock
  code_gap_lsb    |mean fine + dith| difference over the 30 locked cycles
  min_pulse_pct   narrowest high or low pulse of clk_out from standby exit to the end of the run (past
                  the standby entry and the gate's closing), as a share of 1 / (15 x 40 MHz); a
                  pulse that turns back before crossing vdd/2 by more than 20 % of vdd counts as 0
  power_mw        mean vdd x I(vdd) over the 30 locked cycles (the analog part; the logic runs in
                  d_cosim and draws nothing here)
  standby_power_mw  the same mean in standby, from 200 ns after standby's rise to the exit (reported
                  beside the rows; no limit bears on it)
Under `signoff run` (SIGNOFF_DIR set) both run folders lie in $SIGNOFF_DIR. Any ngspice error, a
missing table or a failed measure exits non-zero.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import model  # noqa: E402

N = 15
F_REF = 40e6
T_REF = 1 / F_REF
# rst_n is released 1 us after vdd starts to rise: the bias leaf has settled (I_ref within 0.011 % at
# 1 us, dco_powerup bench) before the warm start's TRACK lets byp fall. Released at 300 ns, byp fell on
# a 1.4 % error that the gate line's filter still held at the exit (doc/failures.md).
T_RST = 1000e-9
T_SB_ON = 1120e-9                # standby rises before the warm start's first TRACK cycle ends
T_EXIT = 1735e-9                 # standby falls half a period after the ref rise at 1722.5 ns
T_LIMIT = T_EXIT + 2.5e-6        # relock_time is 2 us; a run not locked 2.5 us after the exit ends there
WRITE_AT = (1035e-9, 1060e-9, 1085e-9)   # each write's bits change here, 12.5 ns before the ref rise
WE = (1035e-9, 1110e-9)                  # reg_we high over the ref rises at 1047.5, 1072.5, 1097.5 ns


def log(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------------------ stimulus
def held_table(corner):
    path = ROOT / "model" / "held" / f"{corner}.spice"
    if not path.exists():
        have = sorted(p.stem for p in (ROOT / "model" / "held").glob("*.spice"))
        raise SystemExit(f"loop: no held-code table {path.relative_to(ROOT)} for corner '{corner}' "
                         f"(tables exist for: {' '.join(have)}; scripts/held_table.py writes one)")
    text = path.read_text()
    got = dict(re.findall(r"\b(held_\w+)=(\d+)", text))
    if set(got) != {"held_band", "held_fine", "held_kp"}:
        raise SystemExit(f"loop: {path} lacks held_band, held_fine or held_kp")
    return text, {k: int(v) for k, v in got.items()}


def table_from_text(text):
    """Per band (flo, fmid, fhi) in Hz from the .model dcom lines of a table."""
    get = {k: float(v) for k, v in re.findall(r"\b(f(?:lo|mid|hi)\d+)=([-+0-9.eE]+)", text)}
    missing = [b for b in range(16) if f"fhi{b}" not in get]
    if missing:
        raise SystemExit(f"loop: the DCO table lacks bands {missing}")
    return [(get[f"flo{b}"], get[f"fmid{b}"], get[f"fhi{b}"]) for b in range(16)]


def held_spice(held, vdd, we_node="reg_we", rest=None):
    """held.spice: the three warm-start writes as pwl sources (reg_we's on WE_NODE), texit, and the
    control script's values. REST = (address, data): the port's word after the writes (at T_SB_ON)."""
    writes = [(7, 0x80 | held["held_band"]), (8, held["held_fine"]), (9, held["held_kp"])]
    times = WRITE_AT + ((T_SB_ON,) if rest else ())
    words = writes + ([rest] if rest else [])
    lines = [f"* Written by scripts/loop_bench.py: warm start band {held['held_band']}, fine {held['held_fine']}, "
             f"Kp {held['held_kp']}/256; standby exit at {T_EXIT * 1e9:.1f} ns",
             f".param texit={T_EXIT:.6g} trst={T_RST:.6g} tsbon={T_SB_ON:.6g}",
             f".csparam texit={T_EXIT:.6g} tlimit={T_LIMIT:.6g} tref={T_REF:.6g} vddv={vdd:.6g}",
             f"vwe {we_node} 0 pwl(0 0 {WE[0]:.6g} 0 {WE[0] + 0.1e-9:.6g} {{vdd}} {WE[1]:.6g} {{vdd}} "
             f"{WE[1] + 0.1e-9:.6g} 0)"]
    level_text = ("0", "{vdd}")
    for name, width, pick in (("a", 4, lambda w: w[0]), ("d", 8, lambda w: w[1])):
        for bit in reversed(range(width)):
            points, level = ["0 0"], 0
            for t, w in zip(times, words):
                new = (pick(w) >> bit) & 1
                if new != level:
                    points += [f"{t:.6g} {level_text[level]}", f"{t + 0.1e-9:.6g} {level_text[new]}"]
                    level = new
            wave = f"pwl({' '.join(points)})" if len(points) > 1 else "dc 0"
            lines.append(f"v{name}{bit} reg_{name}{bit} 0 {wave}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------ runs
def run_ngspice(folder, what):
    """ngspice -b deck.sp in FOLDER (the log is written as it runs); {name: [numbers]} of what it printed."""
    t0 = time.time()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    cpu = (time.time() - t0) / 60
    text = (folder / "run.log").read_text(errors="replace")
    values = model.log_values(text, done.returncode or not (folder / "loop.raw").exists(),
                              f"loop: the {what} deck failed (exit {done.returncode}); see {folder}/run.log")
    log(f"  {what}: {cpu:.2f} CPU-min, {values.get('time_points', [0])[-1]:.0f} time points")
    return values, cpu


def read_raw(path):
    """{name: array} of an ngspice binary raw file (real, one plot)."""
    data = Path(path).read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode(errors="replace").split("\n")
    nvar = int(next(x for x in head if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in head if x.startswith("No. Points:")).split(":")[1])
    k = head.index("Variables:")
    names = [head[k + 1 + j].split()[1].lower() for j in range(nvar)]
    if len(data) < i + 8 + 8 * nvar * npts:
        raise SystemExit(f"loop: {path} is cut short")
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {name: arr[:, j] for j, name in enumerate(names)}


# ------------------------------------------------------------------------------------------ figures
def crossings(t, v, level):
    """(times, directions) where v crosses level, linearly interpolated; direction +1 rising."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx]), np.where(above[idx + 1], 1, -1)


def spur_dbc(rises, f_out, f_ref=F_REF):
    """Worse reference sideband, in dBc, from the rising-edge times of a clock at f_out: the edges'
    deviation from a fitted line, its component at f_ref (Hann window), as narrow-band phase modulation."""
    k = np.arange(len(rises), dtype=float)
    dev = rises - np.polyval(np.polyfit(k, rises, 1), k)
    period = np.mean(np.diff(rises))
    w = np.hanning(len(rises))
    amp = 2 * abs(np.sum(w * dev * np.exp(-2j * np.pi * f_ref * period * k))) / np.sum(w)
    beta = 2 * np.pi * f_out * amp
    return 20 * np.log10(max(beta / 2, 1e-12)), amp


def min_pulse(t, v, vdd, t0, t1, period):
    """Narrowest high or low pulse of v in [t0, t1] (widths between vdd/2 crossings) as a share of
    period, the number of widths, and the number of runts; the share is 0 when there is a runt: a swing
    that crosses 20 % (or 80 %) of vdd and turns back without reaching 80 % (or 20 %)."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    times, _ = crossings(ts, vs, vdd / 2)
    widths = np.diff(times)
    narrowest = widths.min() / period if len(widths) else float("nan")
    lo_t, lo_d = crossings(ts, vs, 0.2 * vdd)
    hi_t, hi_d = crossings(ts, vs, 0.8 * vdd)
    events = sorted([(x, "L", d) for x, d in zip(lo_t, lo_d)] + [(x, "H", d) for x, d in zip(hi_t, hi_d)])
    runts = sum(1 for (_, a, da), (_, b, db) in zip(events[:-1], events[1:])
                if a == b and da != db and ((a == "L" and da > 0) or (a == "H" and da < 0)))
    return (0.0 if runts else narrowest), len(widths), runts


def time_mean(t, y, t0, t1):
    """Mean of y over [t0, t1], by time (trapezoids on the samples, the ends interpolated)."""
    inner = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[inner], [t1]])
    ys = np.concatenate([[np.interp(t0, t, y)], y[inner].astype(float), [np.interp(t1, t, y)]])
    return np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (t1 - t0)


def code_of(raw, prefix, vdd):
    """fine + dith from saved bit voltages (the transistor deck), thresholded at vdd/2."""
    x = sum((raw[f"v({prefix}fine{i})"] > vdd / 2) * (1 << i) for i in range(8))
    return x + (raw[f"v({prefix}dith)"] > vdd / 2)


def figures(tr_values, tr_raw, md_values, md_raw, vdd):
    out = {}
    t_lock_tr = tr_values.get("t_lock", [None])[-1]
    t_lock_md = md_values.get("t_lock", [None])[-1]
    if t_lock_md is None:
        raise SystemExit("loop: the behavioural twin did not relock; the model's side of the rows is missing")
    if t_lock_tr is None:
        return {"locked": 0.0}
    t, t_ent = tr_raw["time"], tr_values["t_entry"][-1]
    win = (t >= t_lock_tr) & (t <= t_ent)
    held = (tr_raw["v(lock)"][win].min() > vdd / 2) and (tr_raw["v(lol)"][win].max() < vdd / 2)
    out["locked"] = 1.0 if held else 0.0
    times, dirs = crossings(t, tr_raw["v(clk_out)"], vdd / 2)
    rises = times[(dirs > 0) & (times >= t_lock_tr) & (times <= t_ent)]
    if len(rises) < 300:
        raise SystemExit(f"loop: only {len(rises)} clk_out rises in the locked window")
    out["spur_dbc"], amp = spur_dbc(rises, N * F_REF)
    relock_tr, relock_md = (t_lock_tr - T_EXIT) * 1e6, (t_lock_md - T_EXIT) * 1e6
    out["relock_gap_pct"] = abs(relock_tr - relock_md) / relock_md * 100
    x_tr = time_mean(t, code_of(tr_raw, "xpll.", vdd), t_lock_tr, t_ent)
    x_md = time_mean(md_raw["time"], md_raw["v(xcode)"], t_lock_md, md_values["t_entry"][-1])
    out["code_gap_lsb"] = abs(x_tr - x_md)
    pulse, npulse, runts = min_pulse(t, tr_raw["v(clk_out)"], vdd, T_EXIT, t[-1], 1 / (N * F_REF))
    out["min_pulse_pct"] = pulse * 100
    out["power_mw"] = time_mean(t, -tr_raw["i(vdd)"] * vdd, t_lock_tr, t_ent) * 1e3
    # standby: the DAC, its gate line and the bias stay on (no limit bears on it)
    out["standby_power_mw"] = time_mean(t, -tr_raw["i(vdd)"] * vdd, T_SB_ON + 200e-9, T_EXIT - 5e-9) * 1e3
    # reported beside the rows
    out.update(relock_us=relock_tr, model_relock_us=relock_md, mean_code=x_tr, model_mean_code=x_md,
               spur_ps=amp * 1e12, pulses=float(npulse), runts=float(runts),
               f_locked_mhz=1e-6 / np.mean(np.diff(rises)))
    return out


def nwrite_figures(values, raw, vdd):
    """The second deck: locked before the write, N taken, the gate closed and clk_out's narrowest pulse
    from the gate's opening to the end."""
    if "t_write" not in values:
        return {"nwrite_locked": 0.0}
    t, clk = raw["time"], raw["v(clk_out)"]
    n_end = sum((raw[f"v(xpll.n{i})"][-1] > vdd / 2) << i for i in range(4))
    times, _ = crossings(t, clk, vdd / 2)
    opened = raw["time"][np.argmax(raw["v(xpll.gate_en)"] > vdd / 2)]
    pulse, npulse, runts = min_pulse(t, clk, vdd, opened, t[-1], 1 / (N * F_REF))
    t_w = values["t_write"][-1]
    return {"nwrite_locked": 1.0, "nwrite_n_after": float(n_end),
            "nwrite_last_edge_ns": (times[-1] - t_w) * 1e9 if len(times) else float("nan"),
            "nwrite_min_pulse_pct": pulse * 100, "nwrite_pulses": float(npulse), "nwrite_runts": float(runts)}


def run_twin(md, build, corner, seed, table, held):
    """benches/loop_model.sp in MD with the model table TABLE (text) and the held codes; returns
    (values, raw, CPU-min, vdd)."""
    so_path, osdi = model.build_logic_and_models(build)
    model.prepare_loop(md, corner, seed, so_path, osdi, deck="loop_model.sp")
    vdd = model.corner_vdd(md)
    (md / "model_table.spice").write_text(table)
    (md / "held.spice").write_text(held_spice(held, vdd))
    log(f"loop at {corner}: behavioural twin in {md}")
    values, cpu = run_ngspice(md, "behavioural twin")
    return values, read_raw(md / "loop.raw"), cpu, vdd


def logged(folder):
    return model.log_values((folder / "run.log").read_text(errors="replace"), False,
                            f"loop: {folder}/run.log holds an error or a failed measure")


def post_again(base, nwrite):
    """Print the figures of finished runs in BASE again (after a change to this file's measurement)."""
    if nwrite:
        nw = base / "nwrite"
        out = nwrite_figures(logged(nw), read_raw(nw / "loop.raw"), model.corner_vdd(nw))
    else:
        vdd = model.corner_vdd(base / "model")
        out = figures(logged(base / "tr"), read_raw(base / "tr" / "loop.raw"), logged(base / "model"),
                      read_raw(base / "model" / "loop.raw"), vdd)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------------------ main
def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None)
    parser.add_argument("--folder", help="run folder (default build/loop/CORNER)")
    parser.add_argument("--model-only", action="store_true", help="run the behavioural twin alone (by hand)")
    parser.add_argument("--post", action="store_true", help="figures again from the run folders' logs and "
                        "loop.raw, without running (by hand; never under signoff)")
    parser.add_argument("--nwrite", action="store_true", help="run the second deck alone: an N write while "
                        "locked (benches/loop_nwrite.sp, the second review's case 4)")
    args = parser.parse_args()
    corner = args.corner
    bench.corner_header.header(corner)            # an unknown corner stops here, listing the valid ones
    table, held = held_table(corner)
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = Path(args.folder).resolve() if args.folder else ROOT / "build" / "loop" / corner
    base.mkdir(parents=True, exist_ok=True)

    if args.post and not os.environ.get("SIGNOFF_DIR"):
        return post_again(base, args.nwrite)
    if args.nwrite:
        nw = base / "nwrite"
        bench.prepare("loop_nwrite", corner, args.seed, None, nw)
        if os.environ.get("SIGNOFF_DIR"):
            (nw / ".spiceinit").write_text(model.spiceinit())
        vdd = model.corner_vdd(nw)
        (nw / "held.spice").write_text(held_spice(held, vdd, we_node="we1", rest=(0, 14)))
        log(f"loop at {corner}: N write while locked, in {nw}")
        values, cpu = run_ngspice(nw, "N-write deck")
        for name, value in nwrite_figures(values, read_raw(nw / "loop.raw"), vdd).items():
            print(f"{name} = {value:.6g}")
        return

    # the behavioural twin first: it is short and a wrong table shows here
    md_values, md_raw, md_cpu, vdd = run_twin(base / "model", base / "mbuild", corner, args.seed, table, held)
    if args.model_only:
        log(f"  model relock {(md_values['t_lock'][-1] - T_EXIT) * 1e6:.3f} us")
        return

    tr = base / "tr"
    bench.prepare("loop", corner, args.seed, None, tr)
    if os.environ.get("SIGNOFF_DIR"):
        (tr / ".spiceinit").write_text(model.spiceinit())
    (tr / "held.spice").write_text(held_spice(held, vdd))
    log(f"loop at {corner}: transistor deck in {tr}")
    tr_values, tr_cpu = run_ngspice(tr, "transistor deck")
    tr_raw = read_raw(tr / "loop.raw")
    out = figures(tr_values, tr_raw, md_values, md_raw, vdd)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    log(f"loop at {corner}: CPU-minutes transistor deck {tr_cpu:.2f}, twin {md_cpu:.2f}")


if __name__ == "__main__":
    main()
