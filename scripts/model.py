#!/usr/bin/env python3
"""The behavioural loop at one corner (make model CORNER=C): measure the blocks, run the loop, print figures.

usage: model.py [--corner C] [--n 8 15] [--starts 0.25 0.75] [--exits 4] [--plot DIR]

1. Measures at the corner, in transistors, what the model uses (benches share no results): the DCO
   leaf (benches/model_dco.sp: the steady frequency at fine 0, 128 and 255 of every band, and the
   effective start latency) and the TDC leaf (benches/tdc.sp: tau and the code at zero delay), each
   through scripts/bench.py.
2. Fits the behavioural DCO (model/dco.va): for each band the parabola through fine 0, 128 and 255,
   and the start latency of each band.
3. Builds the logic (scripts/cosim_build.sh) and compiles model/*.va (OpenVAF) into the run folder, then
   runs benches/model_loop.sp for each N and start phase: lock from reset (rst_n release to lock) and,
   in the first run of each N, standby exits at several phases of the reference (exit to lock).
4. Computes bandwidth and peaking for every N = 8..15 (model/loop.py) from the measured K_fine and tau
   and the gains the logic's calibration sets.

Prints lock_us (each run), relock_us (each exit), bw_mhz and peaking_db (each N); details go to stderr. Exits non-zero when a simulation fails or a figure is missing.
Under `signoff run` (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set) every run folder lies in
$SIGNOFF_DIR and the decks include signoff's header and netlist.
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
    errors = [line for line in text.split("\n") if bench.ERROR.search(line)]
    failed = [a or b for a, b in bench.FAILED.findall(text)]
    if done.returncode or errors or failed:
        for line in (errors + [f"measure failed: {name}" for name in failed])[:10]:
            log(f"  {line.strip()}")
        raise SystemExit(f"model: the behavioural loop failed in {folder} (see run.log)")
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


# ---------------------------------------------------------------------------------------------- loop
def write_run(folder, table, td, phis, tau, code0, n, start, exits, corner_vdd, extra=0):
    f_out = n * F_REF
    tmax = 1 / (50 * f_out)
    lines = ["* Written by scripts/model.py: the blocks measured at this corner, and this run's settings.",
             f".model dcom wardco_dco td={td:.6g}"]
    for b, (lo, mid, hi) in enumerate(table):
        lines.append(f"+ flo{b}={lo:.9g} fmid{b}={mid:.9g} fhi{b}={hi:.9g} phis{b}={phis[b]:.6g}")
    lines += [f".model tdcm wardco_tdc tau={tau:.6g} code0={code0:.6g}",
              f".model divm wardco_divider extra={extra}",
              ".param " + " ".join(f"nb{i}={(n >> i) & 1}" for i in range(4)),
              f".param trst={100e-9 + start * 25e-9:.6g}",
              f".csparam trst={100e-9 + start * 25e-9:.6g}",
              f".csparam tmax={tmax:.4g} tstop={12e-6 + exits * 4.5e-6:.4g} nexit={exits} tsb=0.3u",
              f".csparam trelock_max=4u vddv={corner_vdd:.4g}"]
    (folder / "model_run.spice").write_text("\n".join(lines) + "\n")


def prepare_loop(folder, corner, seed, so_path, osdi):
    """A run folder for benches/model_loop.sp, laid out as scripts/bench.py lays one out (header.spice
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
    shutil.copy(ROOT / "benches" / "model_loop.sp", folder / "deck.sp")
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
    ax[1].step(ts, np.interp(ts, t, v["v(fcode)"]), lw=0.8, where="post", label="fine")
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
def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None)
    parser.add_argument("--n", type=int, nargs="+", default=[8, 15])
    parser.add_argument("--starts", type=float, nargs="+", default=[0.25, 0.75],
                        help="rst_n release phases, in reference periods after 100 ns")
    parser.add_argument("--exits", type=int, default=4, help="standby exits in the first run of each N")
    parser.add_argument("--plot", help="folder for lock-transient PNGs (doc/ for the datasheet)")
    parser.add_argument("--whatif-div-extra", type=int, default=0,
                        help="what-if, not the leaf: the divider's first out rise this many clk rises later")
    parser.add_argument("--whatif-code0", type=float,
                        help="what-if, not the leaf: the TDC's code at zero delay")
    args = parser.parse_args()
    corner = args.corner
    bench.corner_header.header(corner)
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "model" / corner
    base.mkdir(parents=True, exist_ok=True)
    cpu = {}

    # 1. the leaves at this corner
    log(f"model at {corner}: measuring the DCO and TDC leaves")
    run_leaf_bench("model_dco", corner, base / "dco", cpu)
    tdc = run_leaf_bench("tdc", corner, base / "tdc", cpu)
    table, meas, lat = dco_table(base / "dco" / "model_dco.csv")
    td, phis = latency_fit(table, lat)
    tau = tdc["tau_ps"] * 1e-12
    code0 = tdc["code_at_zero_delay"] + 0.5     # the fit runs through floored codes: half a code low
    if args.whatif_code0 is not None:
        log(f"  WHAT-IF: TDC code at zero delay {args.whatif_code0} instead of the leaf's {code0 - 0.5:.2f}")
        code0 = args.whatif_code0 + 0.5
    if args.whatif_div_extra:
        log(f"  WHAT-IF: the divider's first out rise {args.whatif_div_extra} clk rise(s) after the leaf's")
    log(f"  DCO {table[0][0] / 1e6:.1f}..{table[15][2] / 1e6:.1f} MHz, effective start latency "
        f"{min(t for _, t in lat) * 1e12:.0f}..{max(t for _, t in lat) * 1e12:.0f} ps; TDC tau {tau * 1e12:.2f} ps, "
        f"code0 {code0:.2f}")

    # 2. the logic and the models, once
    log("model: building the logic (scripts/cosim_build.sh) and compiling model/*.va")
    t0 = time.time()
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
    cpu["build"] = (time.time() - t0) / 60

    # 3. the behavioural loop
    figures = []
    for n in args.n:
        for i, start in enumerate(args.starts):
            exits = args.exits if i == 0 else 0
            folder = base / f"loop_n{n}_s{i}"
            prepare_loop(folder, corner, args.seed, base / "logic" / "wardco_cosim.so", osdi)
            write_run(folder, table, td, phis, tau, code0, n, start, exits, corner_vdd(folder),
                      args.whatif_div_extra)
            log(f"model: loop N = {n}, start phase {start}, {exits} exits ({folder})")
            values = run_deck(folder, f"loop_n{n}_s{i}", cpu)
            if "lock_us" not in values or len(values.get("relock_us", [])) != exits:
                raise SystemExit(f"model: the loop at N = {n} printed no lock or too few relocks (see {folder}/run.log)")
            figures.append(("lock_us", values["lock_us"][0]))
            figures += [("relock_us", x) for x in values.get("relock_us", [])]
            log(f"  lock {values['lock_us'][0]:.3f} us, band {values['lock_band'][0]:.0f} fine {values['lock_fine'][0]:.0f}; "
                f"relock {', '.join(f'{x:.3f}' for x in values.get('relock_us', []))} us; "
                f"locked fine {values.get('locked_fine', [float('nan')])[-1]:.1f}, "
                f"{values.get('time_points', [0])[-1]:.0f} points, {cpu[f'loop_n{n}_s{i}']:.2f} CPU-min")
            if args.plot and i == 0:
                Path(args.plot).mkdir(parents=True, exist_ok=True)
                plot_lock(folder, Path(args.plot) / f"model_lock_n{n}.png", n)

    # 4. bandwidth and peaking for every N, from the measured gains
    for n in range(8, 16):
        f_out = n * F_REF
        band, fine = search_band(table, f_out)
        kf = kfine_model(table, band, fine)
        big_g = loop.plant_gain(kf, f_out, tau)
        g_lo, g_nom, g_hi = loop.cal_range(big_g)
        results = [(g, *loop.bw_peaking(g)) for g in (g_lo, g_nom, g_hi)]
        bw = min(results, key=lambda r: min(r[1] - 1.4, 2.8 - r[1]))[1]   # the end nearer a limit
        peak = max(r[2] for r in results)
        figures += [("bw_mhz", bw), ("peaking_db", peak)]
        log(f"  N = {n}: band {band} fine {fine:.1f}, K_fine {kf / 1e3:.1f} kHz, G {big_g:.3f} code/LSB, "
            f"Kp {loop.cal_kp(big_g):.3f}, g {g_lo:.3f}..{g_nom:.3f}..{g_hi:.3f}, "
            f"bw {results[1][1]:.2f} MHz ({min(r[1] for r in results):.2f}..{max(r[1] for r in results):.2f}), "
            f"peaking {results[1][2]:.2f} dB (max {peak:.2f})")

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    log("CPU-minutes (one thread each): " + ", ".join(f"{k} {v:.2f}" for k, v in cpu.items()))


if __name__ == "__main__":
    main()
