#!/usr/bin/env python3
# ============================================================================
# noise_inject.py  noise bench's conversion checked by injection
# ============================================================================
"""Check the noise bench's conversion of each source group to frequency: a known current injected
beside one device (or into vs) of the bench's DCO fixture, the frequency modulation read from out's
crossings, against the bench's prediction for the same current. Run by hand, not in CI.

usage: noise_inject.py --bench DIR [--folder DIR] [--jobs N] [--only NAME ...] [--analyse]

DIR is the folder of a finished `scripts/noise.py --corner C --folder DIR` run; its isf.json gives
the code, the ISF samples of every node and the probe's kn and kp. Prints one line a group and tone:
measured and predicted deviation and their ratio.
"""
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402

SLOW = 1e6
BEAT = 5e6
DEVIATION = 1e-3
TSTOP = 2.05e-6
FIT_START = 50e-9
STEPS = 64

# Injection points: (current from node, into node); "vs" goes into the summing node from ground
GROUPS = {
    "vs":   ("vss", "vs"),
    "mns2": ("sn2", "vss"),
    "mps2": ("vdd", "sp2"),
    "mni2": ("x2", "sn2"),
}


def spice_node(node):
    return {"vss": "0", "vdd": "vdd"}.get(node, f"xdco.{node}")


def fm_fit(times, tones):
    """Fractional frequency deviation at each tone, (in-phase with sin, with cos) per tone, from the
    crossing TIMES of one direction: the instantaneous frequency of each period, fitted with a constant,
    a drift and a sine and cosine a tone."""
    times = np.asarray(times, dtype=float)
    if len(times) < 20 or np.any(np.diff(times) <= 0):
        raise SystemExit(f"noise_inject: {len(times)} crossings, or not increasing, cannot be fitted")
    period = np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    y = 1 / period / (len(period) / (times[-1] - times[0])) - 1
    columns = [np.ones(len(y)), middle - middle.mean()]
    for f in tones:
        columns += [np.sin(2 * math.pi * f * middle), np.cos(2 * math.pi * f * middle)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, y, rcond=None)
    mean_period = float(np.mean(period))
    result = []
    for k, f in enumerate(tones):
        # a period averages the deviation over itself
        average = np.sinc(f * mean_period)
        result.append((solution[2 + 2 * k] / average, solution[3 + 2 * k] / average))
    return result


def bessel_j0(x):
    """J0(x) from its power series; for |x| < 3, the range the runner meets, the sum converges fast."""
    term, total = 1.0, 1.0
    for k in range(1, 30):
        term *= -(x / 2) ** 2 / k ** 2
        total += term
    return total


def predictions(isf, group, ac):
    """(slow, near-carrier) predicted deviation per ampere for GROUP: the slow one signed and complex,
    the near-carrier one an amplitude (half the first harmonic of the injection point's ISF)."""
    if group == "vs":
        kn, kp = isf["kn"], isf["kp"]
        slow = kn * complex(ac["vs1_re"], ac["vs1_im"]) - kp * complex(ac["vp1_re"], ac["vp1_im"])
        return slow, 0.0
    grid = noise.phase_grid()
    zero = np.zeros(noise.PHASE_GRID)
    h = {node: noise.periodic(samples, grid) for node, samples in isf["samples"].items()}
    source, sink = GROUPS[group]
    # a current out of SOURCE and into SINK delays the ring at the rate (h_sink - h_source) i
    per_ampere = h.get(source, zero) - h.get(sink, zero)
    return complex(noise.harmonic(per_ampere, 0)), noise.harmonic(per_ampere, 1) / 2


def run_decks(jobs, decks):
    """Run each (folder) deck in a process of its own, at most JOBS at once; CPU-minutes by folder."""
    cpu, waiting, running = {}, list(decks), {}
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, OMP_NUM_THREADS="1"))
            running[process.pid] = (folder, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder, log = running.pop(pid)
        log.close()
        cpu[folder.name] = (usage.ru_utime + usage.ru_stime) / 60
        model.log_values((folder / "run.log").read_text(), os.waitstatus_to_exitcode(status),
                         f"noise_inject: {folder.name} failed (see its run.log)")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", required=True, help="folder of a finished noise.py run")
    parser.add_argument("--folder", help="run folder (default build/noise_inject/CORNER)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", choices=sorted(GROUPS), default=sorted(GROUPS))
    parser.add_argument("--analyse", action="store_true",
                        help="read the transients already in --folder again, without running them")
    args = parser.parse_args()
    source = Path(args.bench) / "isf.json"
    if not source.exists():
        raise SystemExit(f"noise_inject: {source} is missing; run scripts/noise.py first")
    try:
        isf = json.loads(source.read_text())
        corner, band, fine, f0 = isf["corner"], isf["band"], isf["fine"], isf["f"]
    except (ValueError, KeyError) as error:
        raise SystemExit(f"noise_inject: {source} is garbled ({error})")
    base = Path(args.folder).resolve() if args.folder else ROOT / "build" / "noise_inject" / corner
    code = noise.code_params(band, fine)

    # the bench's own transfer from a current at vs, ring stopped
    folder = base / "ac"
    bench.prepare("noise/inject_ac", corner, None, None, folder)
    (folder / ".spiceinit").write_text(model.spiceinit())
    (folder / "noise_run.spice").write_text("* written by scripts/noise_inject.py\n" + code)
    cpu = {} if args.analyse else run_decks(1, [folder])
    ac = {k: v[-1] for k, v in model.log_values((folder / "run.log").read_text(), 0, "noise_inject: ac failed").items()}

    tone = f0 + BEAT
    plan, decks = {}, []
    for group in args.only:
        slow, near = predictions(isf, group, ac)
        amplitude_slow = DEVIATION / abs(slow)
        amplitude_near = DEVIATION / near if near > 0 else amplitude_slow
        plan[group] = (slow, near, amplitude_slow, amplitude_near)
        source_node, sink_node = (spice_node(n) for n in GROUPS[group])
        lines = [f"iinj1 {source_node} {sink_node} dc 0 sin(0 {amplitude_slow:.6g} {SLOW:.6g})",
                 f"iinj2 {source_node} {sink_node} dc 0 sin(0 {amplitude_near:.6g} {tone:.9g})"]
        folder = base / group
        settings = ("* written by scripts/noise_inject.py\n" + code + "\n".join(lines)
                    + f"\n.csparam tstep={1 / f0 / STEPS:.4e} tstop={TSTOP:.4e}\n")
        if args.analyse:
            if not (folder / "noise_run.spice").exists() or (folder / "noise_run.spice").read_text() != settings:
                raise SystemExit(f"noise_inject: {folder.name} was not run with this bench's injection")
            continue
        bench.prepare("noise/inject", corner, None, None, folder)
        (folder / ".spiceinit").write_text(model.spiceinit())
        (folder / "noise_run.spice").write_text(settings)
        decks.append(folder)
    cpu.update(run_decks(args.jobs, decks))

    vdd = model.corner_vdd(base / "ac")
    print(f"# injection check at {corner}, band {band} fine {fine}, f0 {f0 / 1e6:.3f} MHz: fractional deviation, "
          "measured and predicted")
    for group in args.only:
        slow, near, amplitude_slow, amplitude_near = plan[group]
        data = noise.read_columns(base / group / "inject.dat", 1)
        rises = noise.crossings(data[:, 0], data[:, 1], vdd / 2)
        rises = rises[rises > FIT_START]
        f_mean = (len(rises) - 1) / (rises[-1] - rises[0])
        (slow_sin, slow_cos), (near_sin, near_cos) = fm_fit(rises, (SLOW, tone - f_mean))
        measured_slow = complex(slow_sin, slow_cos) / amplitude_slow
        # The slow tone modulates the ring's phase by beta, so the near-carrier beat loses J0(beta) of
        # its main line to sidebands 1 MHz away (about 9 % at a deviation of 1e-3).
        beta = abs(complex(slow_sin, slow_cos)) * f_mean / SLOW
        measured_near = abs(complex(near_sin, near_cos)) / amplitude_near / bessel_j0(beta)
        ratio_slow = (measured_slow / slow).real
        phase_slow = math.degrees(np.angle(measured_slow / slow))
        print(f"{group}_slow_measured_per_ua = {measured_slow.real * 1e-6:.6g}")
        print(f"{group}_slow_predicted_per_ua = {slow.real * 1e-6:.6g}")
        print(f"{group}_slow_ratio = {ratio_slow:.4f}")
        print(f"{group}_slow_phase_deg = {phase_slow:.2f}")
        print(f"{group}_near_beta_rad = {beta:.4f}")
        print(f"{group}_near_measured_per_ua = {measured_near * 1e-6:.6g}")
        print(f"{group}_near_predicted_per_ua = {near * 1e-6:.6g}")
        print(f"{group}_near_ratio = {measured_near / near if near > 0 else float('nan'):.4f}")
        print(f"{group}_f_mhz = {f_mean / 1e6:.4f}")
    if not args.analyse:
        print(f"cpu_min = {sum(cpu.values()):.3f}")
        for name, minutes in cpu.items():
            print(f"cpu_min_{name} = {minutes:.3f}")


if __name__ == "__main__":
    main()
