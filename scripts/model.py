#!/usr/bin/env python3
# ============================================================================
# model.py  behavioural loop at one corner
# ============================================================================
"""Measure the blocks at one corner, run the behavioural loop, print its figures.

usage: model.py [--corner C] [--folder DIR] [--plot DIR]

The DCO leaf on its bias (benches/model_dco.sp), the TDC leaf (benches/tdc.sp), the divider leaf
(benches/divider.sp, its clk->out delay) and the dither (benches/dith.sp, its kick) are measured at the
corner through scripts/bench.py. The Verilog-A DCO takes per band the parabola through fine 0, 128 and
255 at byp = 0, the start latency, the gate line (bypassed offset, both time constants), the code
step's settling and the kick; the TDC takes its per-flop INL from the leaf's thresholds; the loop
(benches/model_loop.sp, the logic of rtl/ through d_cosim) runs from reset to lock, over standby exits,
and through a phase probe that reads the Kp the logic set. N = 8 and 15 run at three fractional
positions of the locked code (0.06, 0.5, 0.94 of an LSB, by the reference period), N = 9..14 at 0.5.

Prints lock_us (each run), relock_us (each exit), bw_mhz and peaking_db (each N); details go to
stderr. Exits non-zero when a simulation fails or a figure is missing. Under `signoff run`
(SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set) every run folder lies in $SIGNOFF_DIR.
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import loop  # noqa: E402

F_REF = 40e6
VA = ["dco", "divider", "tdc"]


def log(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------- runs
def spiceinit(extra=()):
    """The run folder's .spiceinit: signoff's own when there is one, else bench.py's; plus extra lines."""
    own = Path(os.environ["SIGNOFF_DIR"]) / ".spiceinit" if os.environ.get("SIGNOFF_DIR") else None
    text = own.read_text() if own and own.exists() else bench.spiceinit()
    if "num_threads" not in text:
        text = "set num_threads=1\n" + text
    return text + "".join(line + "\n" for line in extra)


def run_leaf_bench(block, corner, folder, cpu):
    """Run benches/BLOCK.sp through scripts/bench.py in FOLDER; return its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_DIR"):
        (folder / ".spiceinit").write_text(spiceinit())
    t0 = time.time()
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench.py"), block, "--corner", corner,
                           "--folder", str(folder)], capture_output=True, text=True)
    cpu[block] = (time.time() - t0) / 60
    if done.returncode:
        log(done.stdout + done.stderr)
        raise SystemExit(f"model: the {block} bench failed at {corner} (see {folder}/run.log)")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    (folder / "figures.txt").write_text(done.stdout)
    for name, value in figures.items():
        log(f"  {block}.{name} = {value:.6g}")
    return figures


def run_deck(folder, cpu_key, cpu):
    """ngspice -b deck.sp in FOLDER; return {name: [numbers]} of what it printed. Any error stops."""
    t0 = time.time()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu[cpu_key] = (time.time() - t0) / 60
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    return log_values(text, done.returncode, f"model: the behavioural loop failed in {folder} (see run.log)")


def log_values(text, bad, failure):
    """The `name = number` lines of an ngspice log, each name's values in order. Stops with FAILURE,
    after the first error lines, when BAD is true or the log holds an error or a failed measure."""
    errors = [line for line in text.split("\n") if bench.ERROR.search(line)]
    failed = [a or b for a, b in bench.FAILED.findall(text)]
    if bad or errors or failed:
        for line in (errors + [f"measure failed: {name}" for name in failed])[:10]:
            log(f"  {line.strip()}")
        raise SystemExit(failure)
    values = {}
    for name, number in bench.VALUE.findall(text):
        values.setdefault(name.lower(), []).append(float(number))
    return values


# ---------------------------------------------------------------------------------------------- DCO
def dco_table(csv_path):
    """Per band (flo, fmid, fhi) in Hz at fine 0, 128, 255, and [(f, latency)] at fine 255, from the
    model_dco bench's model_dco.csv (steady frequencies; effective start latency)."""
    meas, lat = {}, []
    for r in csv.DictReader(open(csv_path)):
        b, c, f = int(r["band"]), int(r["fine"]), float(r["f_mhz"]) * 1e6
        meas[(b, c)] = f
        if r.get("latency_ps"):
            lat.append((f, float(r["latency_ps"]) * 1e-12))
    missing = [(b, c) for b in range(16) for c in (0, 128, 255) if (b, c) not in meas]
    if missing or not lat:
        raise SystemExit(f"model: {csv_path} lacks codes {missing[:4]} or the latency")
    return [(meas[(b, 0)], meas[(b, 128)], meas[(b, 255)]) for b in range(16)], meas, lat


def f_model(table, band, fine):
    """The frequency model/dco.va makes at (band, fine): the Lagrange parabola through 0, 128, 255."""
    lo, mid, hi = table[band]
    x = fine
    return lo * (x - 128) * (x - 255) / 32640 - mid * x * (x - 255) / 16256 + hi * x * (x - 128) / 32385


def kfine_model(table, band, fine):
    """df/dfine (Hz per LSB) of the model at (band, fine)."""
    lo, mid, hi = table[band]
    x = fine
    return lo * (2 * x - 383) / 32640 - mid * (2 * x - 255) / 16256 + hi * (2 * x - 128) / 32385


def latency_fit(table, lat):
    """The run lag td and the stopped phase phis_b of each band (model/dco.va), so that
    td ln2 + (1 - phis_b)/f_b equals the leaf's effective latency at fine 255: td ln2 is the least of
    L_b - 0.1/f_b (at least 20 ps), so every phis_b lies in 0.55..0.9, inside the clock's low phase."""
    by_f = sorted(lat)
    lb = [min(by_f, key=lambda p: abs(p[0] - table[b][2]))[1] for b in range(16)]
    a = max(min(lb[b] - 0.1 / table[b][2] for b in range(16)), 20e-12 * math.log(2))
    phis = [min(max(1 - (lb[b] - a) * table[b][2], 0.55), 0.9) for b in range(16)]
    return a / math.log(2), phis


def search_band(table, f_target, band_fine=32):
    """The band the logic's search picks (rtl/wardco_search.sv): the largest whose code band_fine is not
    above the target; the next one up if the fine code would fall within 16 LSB of a rail."""
    band = 0
    for b in range(16):
        if f_model(table, b, band_fine) <= f_target:
            band = b
    fine = locked_fine(table, band, f_target)
    if fine > 239 and band < 15:
        band += 1
    elif fine < 16 and band > 0:
        band -= 1
    return band, locked_fine(table, band, f_target)


def locked_fine(table, band, f_target):
    """The (real) fine code where the model makes f_target in band (bisection; clipped to 0..255)."""
    lo, hi = 0.0, 255.0
    if f_model(table, band, lo) >= f_target:
        return lo
    if f_model(table, band, hi) <= f_target:
        return hi
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f_model(table, band, mid) < f_target else (lo, mid)
    return (lo + hi) / 2


# ---------------------------------------------------------------------------------------------- TDC
def tdc_thresholds(values):
    """The 32 flops' thresholds (ps) from the TDC bench's tap crossings and the two sampling apertures
    (scripts/post_tdc.py: flop k samples tap k when even, tap k - 2 when odd, start for k = 1)."""
    taps = values["tap_ps"]
    if len(taps) != 32 or "thr15_ps" not in values or "thr16_ps" not in values:
        raise SystemExit("model: the TDC bench printed no 32 tap crossings or no sampling thresholds")
    source = [taps[k] if k % 2 == 0 else (taps[k - 2] if k > 1 else 0.0) for k in range(32)]
    odd = source[15] - values["thr15_ps"][-1]
    even = source[16] - values["thr16_ps"][-1]
    return [t - (even if k % 2 == 0 else odd) for k, t in enumerate(source)]


def inl_table(thresholds):
    """Each threshold against the least-squares line through all of them, in LSB of that line."""
    n = len(thresholds)
    mk = (n - 1) / 2
    mt = sum(thresholds) / n
    slope = sum((k - mk) * (t - mt) for k, t in enumerate(thresholds)) / sum((k - mk) ** 2 for k in range(n))
    return [(t - (mt + slope * (k - mk))) / slope for k, t in enumerate(thresholds)]


def dco_model_lines(table, td, phis, gate):
    """The .model dcom lines: latency, gate line, settling and kick, then the bands."""
    lines = [f".model dcom wardco_dco td={td:.6g} eps={gate['eps']:.6g} tb={gate['tb']:.6g} "
             f"tf={gate['tf']:.6g} ts={gate['ts']:.6g} kick={gate['kick']:.6g}"]
    lines += [f"+ flo{b}={lo:.9g} fmid{b}={mid:.9g} fhi{b}={hi:.9g} phis{b}={phis[b]:.6g}"
              for b, (lo, mid, hi) in enumerate(table)]
    return lines


def tdc_model_lines(tau, code0, inl):
    lines = [f".model tdcm wardco_tdc tau={tau:.6g} code0={code0:.6g}"]
    lines += ["+ " + " ".join(f"inl{k}={inl[k]:.4f}" for k in range(i, i + 8)) for i in range(0, 32, 8)]
    return lines


def gate_figures(dco, dith):
    """model/dco.va's gate-line, settling and kick parameters from the model_dco and dith figures."""
    return dict(eps=dco["byp_offset_pct"] / 100, tb=dco["tau_bypassed_ns"] * 1e-9,
                tf=dco["tau_filtered_us"] * 1e-6, ts=dco["settle_tau_ps"] * 1e-12,
                kick=dith["dith_kick_64_lsb_600"])


def model_blocks(text):
    """{name: lines} of the .model statements in TEXT, each with its continuation lines."""
    blocks, name = {}, None
    for line in text.split("\n"):
        if line.startswith(".model"):
            name = line.split()[1]
            blocks[name] = [line]
        elif line.startswith("+") and name:
            blocks[name].append(line)
        else:
            name = None
    return blocks


# ---------------------------------------------------------------------------------------------- loop
def write_run(folder, table, td, phis, gate, tau, code0, inl, tdel, extra, run):
    """model_run.spice: the measured blocks and this run's settings (N, reference period, phases)."""
    n, tref = run["n"], run["tref"]
    tmax = 1 / (50 * n / tref)
    trst = 100e-9 + run["start"] * tref
    tstop = 12e-6 + run["exits"] * 4.5e-6 + 3e-6
    lines = ["* Written by scripts/model.py: the blocks measured at this corner, and this run's settings.",
             *dco_model_lines(table, td, phis, gate), *tdc_model_lines(tau, code0, inl),
             f".model divm wardco_divider extra={extra:.0f} tdel={tdel:.6g}",
              ".param " + " ".join(f"nb{i}={(n >> i) & 1}" for i in range(4)),
              f".param trst={trst:.6g} tref={tref:.9g} tprobe={run['probe_s']:.6g}",
              f".csparam trst={trst:.6g} tref={tref:.9g}",
              f".csparam tmax={tmax:.4g} tstop={tstop:.4g} nexit={run['exits']} exoff={run['exoff']} tsb=0.3u",
              f".csparam trelock_max=4u vddv={run['vdd']:.4g}"]
    (folder / "model_run.spice").write_text("\n".join(lines) + "\n")


def plan_runs(table, probe_s):
    """The loop runs: N = 8 and 15 at three fractional positions of the locked code, N = 9..14 at one.
    The reference period places the fraction: f_ref = f(band, floor(x0) + frac) / N, x0 the code at
    40 MHz in the band the search is expected to pick (the run prints the code it locked at)."""
    runs = []
    for n in range(8, 16):
        if n in (8, 15):
            sets = [(0.06, 0.25, 4, 0.0), (0.5, 0.75, 2, 0.125), (0.94, 0.5, 2, 0.375)]
        else:
            sets = [(0.5, 0.25, 0, 0.0)]
        band, x0 = search_band(table, n * F_REF)
        for i, (frac, start, exits, exoff) in enumerate(sets):
            x = math.floor(x0) + frac
            runs.append(dict(n=n, index=i, frac=frac, start=start, exits=exits, exoff=exoff, band=band,
                             x=x, tref=n / f_model(table, band, x), probe_s=probe_s))
    return runs


def build_logic_and_models(base):
    """The logic's d_cosim library (scripts/cosim_build.sh) in BASE/logic and model/*.va compiled by
    OpenVAF into BASE/va; returns (library, [osdi files])."""
    log("model: building the logic (scripts/cosim_build.sh) and compiling model/*.va")
    done = subprocess.run(["bash", str(ROOT / "scripts" / "cosim_build.sh"), str(base / "logic")],
                          capture_output=True, text=True)
    if done.returncode or not (base / "logic" / "wardco_cosim.so").exists():
        log(done.stdout + done.stderr)
        raise SystemExit("model: scripts/cosim_build.sh failed")
    osdi = []
    for name in VA:
        out = base / "va" / f"{name}.osdi"
        out.parent.mkdir(exist_ok=True)
        done = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(out)],
                              capture_output=True, text=True)
        if done.returncode or not out.exists():
            log(done.stdout + done.stderr)
            raise SystemExit(f"model: OpenVAF failed on model/{name}.va")
        osdi.append(out)
    return base / "logic" / "wardco_cosim.so", osdi


def prepare_loop(folder, corner, seed, so_path, osdi, deck="model_loop.sp"):
    """A run folder for a behavioural deck (benches/DECK), laid out as scripts/bench.py lays one out
    from the corner table or $SIGNOFF_HEADER, the link root), with the logic and the models."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    if os.environ.get("SIGNOFF_DIR"):
        (folder / "header.spice").write_text(f'.include "{os.environ["SIGNOFF_HEADER"]}"\n')
    else:
        (folder / "header.spice").write_text(bench.corner_header.header(corner, seed))
    shutil.copy(ROOT / "benches" / deck, folder / "deck.sp")
    extra = [f"osdi {path}" for path in osdi] + ["set filetype=binary"]
    (folder / ".spiceinit").write_text(spiceinit(extra))
    shutil.copy(so_path, folder / "wardco_cosim.so")


def corner_vdd(folder):
    """vdd of the corner, read back from the header the run folder uses."""
    text = (folder / "header.spice").read_text()
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text)
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    inc = re.search(r'\.include\s+"?([^"\s]+)', text)
    if inc and Path(inc.group(1)).exists():
        match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(inc.group(1)).read_text())
        if match:
            return float(match.group(1))
    raise SystemExit(f"model: no vdd in {folder}/header.spice")


def plot_lock(folder, out_png, n):
    """A small PNG of a lock transient (frequency and codes) from the run's loop_trace.raw."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = Path(folder / "loop_trace.raw").read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode().split("\n")
    nvar = int([x for x in head if x.startswith("No. Variables:")][0].split(":")[1])
    npts = int([x for x in head if x.startswith("No. Points:")][0].split(":")[1])
    k = head.index("Variables:")
    names = [head[k + 1 + j].split()[1] for j in range(nvar)]
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    v = {name: arr[:, j] for j, name in enumerate(names)}
    t = v["time"] * 1e6
    ts = np.arange(0, t[-1], 0.025) + 0.0135          # one sample a ref period, after ref's fall
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].plot(ts, np.interp(ts, t, v["v(fmon)"]) * 1e3 - n * 40, lw=0.8)
    ax[0].set_ylabel(f"f - {n * 40} MHz")
    ax[0].set_ylim(-25, 25)
    ax[0].axhline(0, color="grey", lw=0.5)
    ax[1].step(ts, np.interp(ts, t, v["v(xcode)"]), lw=0.8, where="post", label="fine + dith")
    ax[1].step(ts, np.interp(ts, t, v["v(bcode)"]) * 16, lw=0.8, where="post", label="band x 16")
    ax[1].set_ylabel("code")
    ax[1].legend(fontsize=7, loc="upper right")
    ax[2].step(ts, np.interp(ts, t, v["v(tcode)"]), lw=0.8, where="post", label="TDC code")
    ax[2].plot(t, v["v(lock)"] / max(v["v(lock)"].max(), 1e-3) * 32, lw=0.8, label="lock")
    ax[2].plot(t, v["v(standby)"] / max(v["v(standby)"].max(), 1e-3) * 28, lw=0.8, label="standby")
    ax[2].set_ylabel("code")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(fontsize=7, loc="upper right")
    ax[0].set_title(f"Behavioural loop, N = {n}: lock from reset, standby exits (DCO stopped: off scale)",
                    fontsize=9)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


# ---------------------------------------------------------------------------------------------- main
def dco_has_dith():
    """True when the DCO netlist the run simulates carries the port dith."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = (ROOT / "spice" / "dco.spice").read_text()
    match = re.search(r"^\.subckt\s+dco\s+(.*)$", text, re.M | re.I)
    return bool(match) and "dith" in match.group(1).split()


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None)
    parser.add_argument("--folder", help="run folder (default build/model/CORNER)")
    parser.add_argument("--n", type=int, nargs="+", default=list(range(8, 16)), help="N values to run")
    parser.add_argument("--plot", help="folder for lock-transient PNGs (doc/ for the datasheet)")
    parser.add_argument("--leaves-from", help="run folder of an earlier run at this corner whose leaf "
                        "figures the loop reuses (a rerun of the loop alone; never under signoff)")
    args = parser.parse_args()
    corner = args.corner
    bench.corner_header.header(corner)
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = Path(args.folder).resolve() if args.folder else ROOT / "build" / "model" / corner
    base.mkdir(parents=True, exist_ok=True)
    cpu = {}
    if not dco_has_dith():
        raise SystemExit("model: the DCO netlist has no port dith (benches/model_dco.sp drives it)")

    # ------------------------------------------------------------------ leaves at this corner
    log(f"model at {corner}: measuring the DCO, TDC, divider and dither leaves in {base}")
    if args.leaves_from and not os.environ.get("SIGNOFF_DIR"):
        given = Path(args.leaves_from).resolve()
        log(f"  leaf figures reused from {given}")
        dco, tdc, div, dith = ({name: float(value) for name, value in re.findall(
            r"^(\w+) = (\S+)$", (given / block / "figures.txt").read_text(), re.M)}
            for block in ("dco", "tdc", "divider", "dith"))
        leaves = given
        for block in ("dco", "tdc", "divider", "dith"):
            log(f"  {block}: {(given / block).resolve()}")
    else:
        dco = run_leaf_bench("model_dco", corner, base / "dco", cpu)
        tdc = run_leaf_bench("tdc", corner, base / "tdc", cpu)
        div = run_leaf_bench("divider", corner, base / "divider", cpu)
        dith = run_leaf_bench("dith", corner, base / "dith", cpu)
        leaves = base
    table, meas, lat = dco_table(leaves / "dco" / "model_dco.csv")
    td, phis = latency_fit(table, lat)
    gate = gate_figures(dco, dith)
    tau = tdc["tau_ps"] * 1e-12
    code0 = tdc["code_at_zero_delay"] + 0.5     # the fit runs through floored codes: half a code low
    tdc_log = log_values((leaves / "tdc" / "run.log").read_text(), False,
                         f"model: {leaves}/tdc/run.log holds an error or a failed measure")
    inl = inl_table(tdc_thresholds(tdc_log))
    tdel = div["t_div_ps"] * 1e-12
    extra = div["first_rise_count_n15"] - 15
    if extra != div["first_rise_count_n8"] - 8 or extra not in (0, 1, 2):
        raise SystemExit(f"model: the divider's first rise is rise {div['first_rise_count_n15']:.0f} at N = 15 and "
                         f"{div['first_rise_count_n8']:.0f} at N = 8")
    log(f"  DCO {table[0][0] / 1e6:.1f}..{table[15][2] / 1e6:.1f} MHz on {dco['ib_ua']:.2f} uA, effective start "
        f"latency {min(t for _, t in lat) * 1e12:.0f}..{max(t for _, t in lat) * 1e12:.0f} ps; TDC tau "
        f"{tau * 1e12:.2f} ps, code0 {code0:.2f}; divider clk->out {tdel * 1e12:.0f} ps, "
        f"first out rise on clk rise N + {extra:.0f}")
    log(f"  gate line: bypassed {100 * gate['eps']:+.3f} % against byp = 0, time constants {gate['tb'] * 1e9:.1f} ns "
        f"bypassed and {gate['tf'] * 1e6:.1f} us filtered; code step settles with {gate['ts'] * 1e12:.0f} ps "
        f"(bands {dco['settle_tau_min_ps']:.0f}..{dco['settle_tau_max_ps']:.0f} ps); kick {gate['kick']:+.3f}; "
        f"TDC INL {min(inl):+.2f}..{max(inl):+.2f} LSB (parity offset {tdc['parity_offset_lsb']:+.2f})")

    # ------------------------------------------------------------------ logic and models, once
    t0 = time.time()
    so_path, osdi = build_logic_and_models(base)
    cpu["build"] = (time.time() - t0) / 60

    # ------------------------------------------------------------------ behavioural loop
    figures, gains = [], {}
    queue = [run for run in plan_runs(table, 5 * tau) if run["n"] in args.n]
    while queue:
        run = queue.pop(0)
        n, i = run["n"], run["index"]
        folder = base / f"loop_n{n}_r{i}"
        prepare_loop(folder, corner, args.seed, so_path, osdi)
        run["vdd"] = corner_vdd(folder)
        write_run(folder, table, td, phis, gate, tau, code0, inl, tdel, extra, run)
        log(f"model: loop N = {n}, fraction {run['frac']}, f_ref {1e-6 / run['tref']:.5f} MHz, start phase "
            f"{run['start']}, {run['exits']} exits ({folder})")
        key = folder.name
        values = run_deck(folder, key, cpu)
        if ("lock_us" not in values or len(values.get("relock_us", [])) != run["exits"]
                or len(values.get("probe_code", [])) != 80 or len(values.get("probe_x", [])) != 80):
            raise SystemExit(f"model: the loop at N = {n} printed no lock, too few relocks or no probe "
                             f"(see {folder}/run.log)")
        figures.append(("lock_us", values["lock_us"][0]))
        figures += [("relock_us", x) for x in values.get("relock_us", [])]

        band, x = round(values["locked_band"][-1]), values["locked_x"][-1]
        # the logic reads a q above vdd/2 as one: a code within 0.02 of a threshold reads partly
        codes = [round(c) for c in values["probe_code"]]
        kp, resid = loop.kp_from_probe(codes, values["probe_x"])
        kf = kfine_model(table, band, x)
        big_g = loop.plant_gain(kf, n * F_REF, tau)
        g = kp * big_g
        bw, peak = loop.bw_peaking(g)
        gains.setdefault(n, []).append((bw, peak))
        log(f"  lock {values['lock_us'][0]:.3f} us; relock {', '.join(f'{r:.3f}' for r in values.get('relock_us', []))} us; "
            f"locked band {band} x {x:.3f} (fraction {x - math.floor(x):.2f}); probe Kp {kp:.4f} LSB/code "
            f"(residue {resid:.2f} LSB), K_fine {kf / 1e3:.1f} kHz, G {big_g:.3f}, g {g:.3f}, bw {bw:.2f} MHz, "
            f"peaking {peak:.2f} dB; {values.get('time_points', [0])[-1]:.0f} points, {cpu[key]:.2f} CPU-min")

        # The search may pick the neighbouring band where two overlap near the target (its count
        # resolves about 1.6 % at W = 8), so the fraction lands elsewhere: place it again, once, in
        # the band the run locked in.
        miss = abs((x - math.floor(x)) - run["frac"])
        miss = min(miss, 1 - miss)
        if band != run["band"] and miss > 0.1 and isinstance(i, int):
            xt = math.floor(x) + run["frac"]
            queue.insert(0, dict(run, index=f"{i}b", band=band, x=xt, tref=n / f_model(table, band, xt)))
            log(f"  locked in band {band}, not {run['band']}: fraction {run['frac']} again in band {band}")

    # ------------------------------------------------------------------ bandwidth and peaking per N
    for n in sorted(gains):
        bw = min((r[0] for r in gains[n]), key=lambda b: min(b - 1.4, 2.8 - b))   # the run nearest a limit
        peak = max(r[1] for r in gains[n])
        figures += [("bw_mhz", bw), ("peaking_db", peak)]

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if args.plot:
        Path(args.plot).mkdir(parents=True, exist_ok=True)
        for n in (8, 15):
            if (base / f"loop_n{n}_r0" / "loop_trace.raw").exists():
                plot_lock(base / f"loop_n{n}_r0", Path(args.plot) / f"model_lock_n{n}.png", n)
    log("CPU-minutes (one thread each): " + ", ".join(f"{k} {v:.2f}" for k, v in cpu.items())
        + f"; total {sum(cpu.values()):.2f}")


if __name__ == "__main__":
    main()
