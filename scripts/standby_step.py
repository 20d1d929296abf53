#!/usr/bin/env python3
# ============================================================================
# standby_step.py  relock after a temperature step in standby (behavioural loop)
# ============================================================================
"""Relock of the behavioural loop at N = 15 when the DCO's temperature moved while the loop was in standby.

usage: standby_step.py [--corner C] [--shift K ...] [--folder DIR]

The held codes are the model's at the corner's temperature T (model/held/CORNER.spice: band, fine and
CAL's Kp at 600 MHz). The DCO leaf is measured again on its bias leaf at T + shift (benches/model_dco.sp
through scripts/bench.py --temp, reused when its table is in the folder), and the loop bench's
behavioural twin (benches/loop_model.sp) runs with that DCO and the TDC and divider of T: the loop held
its codes at T, and leaves standby with the ring at T + shift. Prints relock_us and the DCO's
frequency step at the held code for each shift; rows in DIR/step.csv. Second review, case 1.
"""
import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import loop_bench  # noqa: E402
import model  # noqa: E402

log = model.log


def corner_temp(corner):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", bench.corner_header.header(corner), re.M)
    if not match:
        raise SystemExit(f"standby_step: no .temp in the header of corner {corner}")
    return float(match.group(1))


def dco_lines(folder, kick):
    """.model dcom lines of a model_dco bench's run folder (as scripts/model.py writes them), with the
    kick of the held table (the dith bench is not run again)."""
    table, _, lat = model.dco_table(folder / "model_dco.csv")
    td, phis = model.latency_fit(table, lat)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$",
                                                                 (folder / "figures.txt").read_text(), re.M)}
    gate = model.gate_figures(figures, {"dith_kick_64_lsb_600": kick})
    return table, model.dco_model_lines(table, td, phis, gate)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--shift", type=float, nargs="+", default=[-2, 2], help="temperature steps (K)")
    parser.add_argument("--folder", help="run folder (default build/step/CORNER)")
    args = parser.parse_args()
    corner = args.corner
    temp = corner_temp(corner)
    table_text, held = loop_bench.held_table(corner)
    blocks = model.model_blocks(table_text)
    others = blocks["tdcm"] + blocks["divm"]
    kick = float(re.search(r"\bkick=([-+0-9.eE]+)", blocks["dcom"][0]).group(1))
    base = Path(args.folder).resolve() if args.folder else ROOT / "build" / "step" / corner
    base.mkdir(parents=True, exist_ok=True)
    at_t = loop_bench.table_from_text(table_text)
    rows = []
    for shift in [0.0] + list(args.shift):
        folder = base / f"{shift:+g}K"
        if shift == 0:
            lines = blocks["dcom"]
            table, cpu_dco = at_t, 0.0
        else:
            dco = folder / "dco"
            t0 = time.time()
            if not (dco / "figures.txt").exists():
                done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench.py"), "model_dco", "--corner",
                                       corner, "--temp", f"{temp + shift:g}", "--folder", str(dco)],
                                      capture_output=True, text=True)
                if done.returncode:
                    log(done.stdout + done.stderr)
                    raise SystemExit(f"standby_step: the model_dco bench failed at {corner}, {temp + shift:g} C")
                (dco / "figures.txt").write_text(done.stdout)
            cpu_dco = (time.time() - t0) / 60
            table, lines = dco_lines(dco, kick)
        text = "\n".join([f"* standby_step: DCO at {temp + shift:g} C, TDC and divider at {temp:g} C", *lines, *others]) + "\n"
        values, _, cpu, _ = loop_bench.run_twin(folder / "model", base / "mbuild", corner, None, text, held)
        if "t_lock" not in values:
            raise SystemExit(f"standby_step: no relock at {corner}, {shift:+g} K (see {folder}/model/run.log)")
        relock = (values["t_lock"][-1] - loop_bench.T_EXIT) * 1e6
        band, fine = held["held_band"], held["held_fine"]
        step = 100 * (model.f_model(table, band, fine) / model.f_model(at_t, band, fine) - 1)
        rows.append(dict(corner=corner, temp_hold=temp, temp_exit=temp + shift, band=band, fine=fine,
                         f_step_pct=f"{step:.3f}", relock_us=f"{relock:.3f}",
                         cpu_min=f"{cpu + cpu_dco:.2f}"))
        print(f"relock_us = {relock:.6g}")
        print(f"f_step_pct = {step:.6g}")
        log(f"standby_step {corner}: {temp:g} -> {temp + shift:g} C, held band {band} fine {fine}: DCO step "
            f"{step:+.3f} %, relock {relock:.3f} us ({cpu + cpu_dco:.2f} CPU-min)")
    with open(base / "step.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
