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
That whole form runs at tt. At the other corners the specification's two-run form stands in (the whole
transistor deck takes about an hour of CPU a corner, over its 30 minutes): the settling run is the same
behavioural twin, fitted at the corner, and benches/loop_lock10.sp runs ten reference cycles on
transistors started in lock (DIR/tr10, figures below under "two-run form").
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
Two-run form (corners other than WHOLE_FORM), each figure from the run named:
  locked          1 when the twin locks and holds lock, lol low, to its standby entry (settling run), and the
                  transistor cycles show the right count and a correction of the right sign (tr10)
  count_ok        tr10: every TRACK cycle holds N = 15 rising edges of the DCO between two rises of div
  sign_ok         tr10: the logic's TDC reads in TRACK (its per-cycle lines): the restart's first div
                  edge lands late (doc/logic.md section 2), so the first reads carry a phase error e =
                  q - 16; 1 when the fine code's first move after the largest error of the first three
                  reads has that error's sign and the error at the end (mean of the last two TRACK
                  reads) is smaller; a start with no error is undecided, 0
  spur_dbc        tr10: as above, from the DCO's rising edges (the clock gate opens only at lock, after
                  32 good cycles, so clk_out is quiet in this run) over the TRACK cycles
  code_gap_lsb    |x_tr - twin's mean locked code|, x_tr = mean code + (N f_ref - mean f) / K_lsb over the
                  TRACK cycles (tr10), K_lsb the twin's table slope at the held band and fine code
  clk_out_edges   tr10: clk_out edges (the gate stays shut before lock; reported)
  model_relock, clean_clock and power have no figure in this form: the transistor loop neither relocks
  nor opens its gate in 24 cycles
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
# The transistor decks start from the DC point at the corner's vdd, where the logic holds RESET (byp = 1,
# the ring stopped) and the bias leaf is solved settled; start-up from 0 V is the reset bench's subject.
# A ramp from 0 V needed rst_n at 1 us for the bias to settle (I_ref within 0.011 %, dco_powerup bench;
# released at 300 ns after a ramp, byp fell on a 1.4 % error, doc/failures.md), and that microsecond
# cost about 50,000 points of the 20-ps step. Every time below is a fixed phase of ref (rises at
# 22.5 + 25k ns), 32 ref cycles earlier than the ramped start's.
T_RST = 200e-9
T_SB_ON = 320e-9                 # standby rises before the warm start's first TRACK cycle ends
T_EXIT = 935e-9                  # standby falls half a period after the ref rise at 922.5 ns
T_LIMIT = T_EXIT + 2.5e-6        # relock_time is 2 us; a run not locked 2.5 us after the exit ends there
T_RUN = T_LIMIT + 34 * T_REF     # the transient's end: a lock at T_LIMIT still gets its 30 + 3 cycles
WHOLE_FORM = ("tt",)             # corners that run the whole transistor deck; the others the two-run form
# two-run form: TRACK starts at ref cycle 20 (rise at 497.5 ns) at every corner; the short deck runs 24
# cycles after it: the restart's first div edge lands 1.6 to 2.3 ns late (two-run runs at ss and ff), and
# the saturated slew takes about ten cycles to bring it into the TDC's range
T_STOP10 = 497.5e-9 + 24.4 * T_REF
FINE_STEP = 0                    # the short deck starts at the held fine code (in lock in frequency)
WRITE_AT = (235e-9, 260e-9, 285e-9)   # each write's bits change here, 12.5 ns before the ref rise
WE = (235e-9, 310e-9)                 # reg_we high over the ref rises at 247.5, 272.5, 297.5 ns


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


def held_spice(held, vdd, we_node="reg_we", rest=None, fine_step=0):
    """held.spice: the three warm-start writes as pwl sources (reg_we's on WE_NODE), texit, and the
    control script's values. REST = (address, data): the port's word after the writes (at T_SB_ON).
    FINE_STEP: LSB taken off the held fine code (the short deck's frequency step)."""
    fine = held["held_fine"] - fine_step
    if not 0 <= fine <= 255:
        raise SystemExit(f"loop: held fine {held['held_fine']} minus {fine_step} leaves 0..255")
    writes = [(7, 0x80 | held["held_band"]), (8, fine), (9, held["held_kp"])]
    times = WRITE_AT + ((T_SB_ON,) if rest else ())
    words = writes + ([rest] if rest else [])
    lines = [f"* Written by scripts/loop_bench.py: warm start band {held['held_band']}, fine {fine}, "
             f"Kp {held['held_kp']}/256; standby exit at {T_EXIT * 1e9:.1f} ns",
             f".param texit={T_EXIT:.6g} trst={T_RST:.6g} tsbon={T_SB_ON:.6g}",
             f".csparam texit={T_EXIT:.6g} tlimit={T_LIMIT:.6g} trun={T_RUN:.6g} tref={T_REF:.6g} "
             f"vddv={vdd:.6g} tstop={T_STOP10:.6g}",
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


PRINTED = 5e-6                   # ngspice's echo of a time: six digits


def lock_held(t, lock, lol, t_lock, t_end, vdd):
    """lock stays set from its rise at t_lock to t_end, and lol stays clear, both judged at vdd/2.

    The decks stop at the first time point where lock is above the corner's vdd/2, and print that time
    to six digits, so the test starts at the first sample above vdd/2 that lies within the print's
    rounding (PRINTED, relative) of t_lock."""
    tol = PRINTED * abs(t_lock)
    win = (t >= t_lock - tol) & (t <= t_end)
    up = np.nonzero(win & (lock > vdd / 2))[0]
    if len(up) == 0 or abs(t[up[0]] - t_lock) > tol:
        return False
    rest = (t >= t[up[0]]) & (t <= t_end)
    return bool(lock[rest].min() > vdd / 2 and lol[win].max() < vdd / 2)


def figures(tr_values, tr_raw, md_values, md_raw, vdd):
    out = {}
    t_lock_tr = tr_values.get("t_lock", [None])[-1]
    t_lock_md = md_values.get("t_lock", [None])[-1]
    if t_lock_md is None:
        raise SystemExit("loop: the behavioural twin did not relock; the model's side of the rows is missing")
    if t_lock_tr is None:
        return {"locked": 0.0}
    t, t_ent = tr_raw["time"], tr_values["t_entry"][-1]
    held = lock_held(t, tr_raw["v(lock)"], tr_raw["v(lol)"], t_lock_tr, t_ent, vdd)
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


def k_lsb(table, band, fine):
    """The table's fine slope (Hz a LSB) at BAND and FINE: (fmid - flo)/128 below 128, (fhi - fmid)/127 above."""
    flo, fmid, fhi = table_from_text(table)[band]
    return (fmid - flo) / 128 if fine < 128 else (fhi - fmid) / 127


def track_cycles(raw, vdd, n=N):
    """Per cycle of div (rise to rise) in the short deck: (start, DCO rises inside, frequency N/period),
    and the DCO's rising edges. div_rst holds the divider until the warm start's TRACK begins; short_figures keeps
    the cycles of the first TRACK span."""
    t = raw["time"]
    d_t, d_dir = crossings(t, raw["v(xpll.div)"], vdd / 2)
    divs = d_t[d_dir > 0]
    o_t, o_dir = crossings(t, raw["v(xpll.xana.dco_out)"], vdd / 2)
    dco = o_t[o_dir > 0]
    out = []
    for a, b in zip(divs[:-1], divs[1:]):
        out.append((a, int(np.sum((dco > a) & (dco <= b))), n / (b - a)))
    return out, dco


TRACK = 6                        # the logic's state code of TRACK (rtl/wardco_seq.sv)
CODE_LINE = re.compile(r"wardco-code ref_cycle (\d+) st (\d+) tdc (\d+) band (\d+) fine (\d+) dith (\d+)")


def track_reads(text):
    """(reads, end) from the logic's per-cycle lines of a run log: (ref cycle, TDC code, fine) of each
    read of the first TRACK span, and the ref cycle at which the logic left it (None if it stayed). A
    line's ref cycle is the count of ref_clk's rises before it (rtl/wardco_cosim.sv)."""
    reads, end = [], None
    for m in CODE_LINE.finditer(text):
        c, st, q, _, fine, _ = (int(g) for g in m.groups())
        if st == TRACK and end is None:
            reads.append((c, q, fine))
        elif reads and end is None:
            end = c
    return reads, end


def correction_sign(reads):
    """(start error, end error, code moved, decided, right sign) of TRACK reads (cycle, q, fine), the
    errors e = q - 16 in TDC codes (doc/logic.md section 6: a late div reads above 16 and raises the
    code). The start error is the largest |e| of the first three reads (the restart's first edge lands
    there); the end error the mean e of the last two; the move is the fine code's first change after
    the start read (the loop's answer to it; later codes also carry the held code's offset from the
    transistors' own). Decided when the start error is one code or more; right when the move has the
    start error's sign and the end error is smaller in size than the start error."""
    if len(reads) < 5:
        raise SystemExit(f"loop: the short deck's log holds {len(reads)} TRACK reads, fewer than five")
    e = [q - 16 for _, q, _ in reads]
    i0 = max(range(3), key=lambda i: abs(e[i]))
    e0, e_end = e[i0], sum(e[-2:]) / 2
    moved = next((x - reads[i0][2] for _, _, x in reads[i0:] if x != reads[i0][2]), 0)
    decided = e0 != 0
    return e0, e_end, moved, decided, bool(decided and moved * e0 > 0 and abs(e_end) < abs(e0))


def short_figures(raw, log_text, vdd, table, held, md_values, md_raw, n=N, f_ref=F_REF):
    """The two-run form's transistor figures from the short deck's loop.raw and run log (see the
    module's doc)."""
    reads, end = track_reads(log_text)
    e0, e_end, moved, decided, sign_ok = correction_sign(reads)
    # the div cycles inside the first TRACK span (a RECOUNT restarts the divider): ref_clk's k-th rise
    # is the logic's ref cycle k
    t = raw["time"]
    r_t, r_d = crossings(t, raw["v(xpll.ref)"], vdd / 2)
    ref = r_t[r_d > 0]
    t0 = ref[reads[0][0]]
    t1 = ref[end] if end is not None and end < len(ref) else t[-1]
    every, dco = track_cycles(raw, vdd, n)
    cyc = [c for c in every if c[0] >= t0 and c[0] + n / c[2] <= t1]
    if len(cyc) < 10:
        raise SystemExit(f"loop: the short deck holds {len(cyc)} whole div cycles in TRACK, not the ten it needs")
    counts = [c[1] for c in cyc]
    f = np.array([c[2] for c in cyc])
    k = k_lsb(table, held["held_band"], held["held_fine"])
    count_ok = all(c == n for c in counts)
    a, b = cyc[0][0], cyc[-1][0] + 1 / f[-1] * n
    rises = dco[(dco >= a) & (dco <= b)]
    spur, amp = spur_dbc(rises, n * f_ref)
    # the code the transistor loop would hold: the window's mean code plus its mean frequency error
    f_mean = (len(rises) - 1) / (rises[-1] - rises[0])
    x_mean = time_mean(t, code_of(raw, "xpll.", vdd), rises[0], rises[-1])
    x_tr = x_mean + (n * f_ref - f_mean) / k
    t_lock_md = md_values["t_lock"][-1]
    t_ent_md = md_values["t_entry"][-1]
    x_md = time_mean(md_raw["time"], md_raw["v(xcode)"], t_lock_md, t_ent_md)
    twin_held = lock_held(md_raw["time"], md_raw["v(lock)"], md_raw["v(lol)"], t_lock_md, t_ent_md, vdd)
    ct, _ = crossings(t, raw["v(clk_out)"], vdd / 2)
    out = {"locked": 1.0 if (twin_held and count_ok and sign_ok) else 0.0,
           "count_ok": float(count_ok), "sign_ok": float(sign_ok), "spur_dbc": spur,
           "code_gap_lsb": abs(x_tr - x_md)}
    if not decided:
        log("loop: the short deck started with no phase error, so the correction's sign is undecided")
    f_err = (n * f_ref - f) / k             # each cycle's frequency error in LSB (positive: slow)
    out.update(twin_locked=float(twin_held), model_relock_us=(t_lock_md - T_EXIT) * 1e6,
               left_track_cycle=float(end if end is not None else -1),
               start_error_codes=e0, end_error_codes=e_end, code_moved_lsb=moved,
               freq_error_first_lsb=f_err[0], freq_error_last_lsb=f_err[-1], cycles=float(len(cyc)),
               count_min=float(min(counts)), count_max=float(max(counts)), mean_code=x_mean,
               code_tr_lsb=x_tr, model_mean_code=x_md, spur_ps=amp * 1e12, clk_out_edges=float(len(ct)),
               k_lsb_khz=k / 1e3, track_power_mw=time_mean(t, -raw["i(vdd)"] * vdd, a, b) * 1e3)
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


T_RESET_END = 8.5e-6               # the reset deck's transient end: first lock, reset, release, 4 us


def reset_held_spice(held, vdd):
    """held.spice of the reset deck: the warm start of held_spice (reg_we's pwl on we1), each bus line
    driven through a series source vxLINE that the deck steps to rewrite the three words after the
    reset, and per write j the step w{j}_LINE from the bus's last word (9, Kp) to the write's word."""
    text = held_spice(held, vdd, we_node="we1")
    writes = [(7, 0x80 | held["held_band"]), (8, held["held_fine"]), (9, held["held_kp"])]
    last = writes[-1]
    lines, steps = [], []
    for name, width, pick in (("a", 4, 0), ("d", 8, 1)):
        for bit in reversed(range(width)):
            line = f"{name}{bit}"
            text = text.replace(f"v{line} reg_{line} 0 ", f"v{line} reg_{line}_w 0 ")
            lines.append(f"vx{line} reg_{line} reg_{line}_w dc 0")
            for j, word in enumerate(writes, 1):
                step = ((word[pick] >> bit) & 1) - ((last[pick] >> bit) & 1)
                steps.append(f"w{j}_{line}={step * vdd:.6g}")
    return (text + "\n".join(lines) + "\n" + f".csparam tend={T_RESET_END:.6g}\n"
            + "".join(f".csparam {x}\n" for x in steps))


def reset_figures(values, raw, vdd):
    """The third deck: clk_out around rst_n's fall while locked and from the fall to the next lock."""
    if "t_reset" not in values:
        return {"reset_locked": 0.0}
    t, clk = raw["time"], raw["v(clk_out)"]
    period = 1 / (N * F_REF)
    t_fall = values["t_reset"][-1]
    t_rise = values["t_clk_rise"][-1]
    t_next = values.get("t_relock", [None])[-1]
    t_stop = t_next if t_next is not None else t[-1]
    times, dirs = crossings(t, clk, vdd / 2)
    rst_t, rst_d = crossings(t, raw["v(rst_n)"], vdd / 2)
    fall_mid = rst_t[(rst_d < 0) & (rst_t > t_fall - 1e-9)][0]
    # the pulse in progress at the fall completes: its falling edge is allowed, none after it
    after = times[(times > fall_mid) & (times < t_stop)]
    first = dirs[(times > fall_mid) & (times < t_stop)]
    high_at_fall = np.interp(fall_mid, t, clk) > vdd / 2
    extra = after[1:] if high_at_fall and len(after) and first[0] < 0 else after
    pulse, npulse, runts = min_pulse(t, clk, vdd, fall_mid - 10 * period, fall_mid + 100e-9, period)
    # the ring: its last rise before the fall, and its edges after it
    d_t, d_dir = crossings(t, raw["v(xpll.xana.dco_out)"], vdd / 2)
    d_rise = d_t[(d_dir > 0) & (d_t <= fall_mid)][-1]
    d_after = d_t[(d_t > fall_mid) & (d_t < fall_mid + 100e-9)]
    # power-up: clk_out edges from the DC point to the first lock (the gate is shut through them)
    t_lock = values["t_lock"][-1]
    powerup = times[times < t_lock]
    out = {"reset_locked": 1.0, "relocked": float(t_next is not None),
           "reset_lag_clk_out_ns": (fall_mid - t_rise) * 1e9,
           "reset_lag_dco_ns": (fall_mid - d_rise) * 1e9,
           "reset_min_pulse_pct": pulse * 100, "reset_pulses": float(npulse), "reset_runts": float(runts),
           "reset_edges_to_lock": float(len(extra)),
           "reset_dco_edges": float(len(d_after)),
           "reset_dco_level_v": float(np.interp(fall_mid + 90e-9, t, raw["v(xpll.xana.dco_out)"])),
           "powerup_edges": float(len(powerup)), "t_lock_us": t_lock * 1e6}
    if t_next is not None:
        opened = times[times > t_next]
        out.update(relock_us=(t_next - values["t_release"][-1]) * 1e6,
                   reopen_ns=(opened[0] - t_next) * 1e9 if len(opened) else float("nan"))
    return out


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


def post_again(base, nwrite, table, held, reset=False):
    """Print the figures of finished runs in BASE again (after a change to this file's measurement)."""
    if reset:
        rs = base / "reset"
        out = reset_figures(logged(rs), read_raw(rs / "loop.raw"), model.corner_vdd(rs))
    elif nwrite:
        nw = base / "nwrite"
        out = nwrite_figures(logged(nw), read_raw(nw / "loop.raw"), model.corner_vdd(nw))
    elif (base / "tr10").exists() and not (base / "tr").exists():
        vdd = model.corner_vdd(base / "model")
        out = short_figures(read_raw(base / "tr10" / "loop.raw"), (base / "tr10" / "run.log").read_text(errors="replace"),
                            vdd, table, held, logged(base / "model"), read_raw(base / "model" / "loop.raw"))
    else:
        vdd = model.corner_vdd(base / "model")
        out = figures(logged(base / "tr"), read_raw(base / "tr" / "loop.raw"), logged(base / "model"),
                      read_raw(base / "model" / "loop.raw"), vdd)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


def two_run_form(base, corner, seed, table, held, md_values, md_raw, vdd, md_cpu):
    """The short transistor deck beside the twin's settling run; prints the two-run form's figures."""
    tr = base / "tr10"
    bench.prepare("loop_lock10", corner, seed, None, tr)
    if os.environ.get("SIGNOFF_DIR"):
        (tr / ".spiceinit").write_text(model.spiceinit())
    (tr / "held.spice").write_text(held_spice(held, vdd, fine_step=FINE_STEP))
    log(f"loop at {corner}: two-run form, 24 TRACK cycles on transistors in {tr}")
    _, tr_cpu = run_ngspice(tr, "short transistor deck")
    out = short_figures(read_raw(tr / "loop.raw"), (tr / "run.log").read_text(errors="replace"), vdd, table,
                        held, md_values, md_raw)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    log(f"loop at {corner}: CPU-minutes short transistor deck {tr_cpu:.2f}, twin {md_cpu:.2f}")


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
    parser.add_argument("--reset", action="store_true", help="run the third deck alone: rst_n low 100 ns "
                        "while locked, then the next lock (benches/loop_reset.sp; by hand, not in CI)")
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
        return post_again(base, args.nwrite, table, held, args.reset)
    if args.reset:
        rs = base / "reset"
        bench.prepare("loop_reset", corner, args.seed, None, rs)
        vdd = model.corner_vdd(rs)
        (rs / "held.spice").write_text(reset_held_spice(held, vdd))
        log(f"loop at {corner}: reset while locked, in {rs}")
        values, cpu = run_ngspice(rs, "reset deck")
        for name, value in reset_figures(values, read_raw(rs / "loop.raw"), vdd).items():
            print(f"{name} = {value:.6g}")
        log(f"loop at {corner}: CPU-minutes reset deck {cpu:.2f}")
        return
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

    if corner not in WHOLE_FORM:
        return two_run_form(base, corner, args.seed, table, held, md_values, md_raw, vdd, md_cpu)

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
