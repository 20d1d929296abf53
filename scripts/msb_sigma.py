#!/usr/bin/env python3
# ============================================================================
# msb_sigma.py  Spread of the fine DAC's MSB step over mismatch seeds
# ============================================================================
"""Run benches/dco_msb.sp at one corner for seeds 1..N and print the mean, sigma and extremes of the
127 -> 128 step in mean LSBs.

usage: msb_sigma.py [--corner ff] [--seeds 40] [--jobs 2] [--folder build/msb]
"""
import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STEP = re.compile(r"^msb_step_lsb = (\S+)$", re.M)


def one(corner, seed, folder):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench.py"), "dco_msb", "--corner", corner,
                           "--seed", str(seed), "--folder", str(folder / f"s{seed}")], capture_output=True, text=True)
    found = STEP.search(done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"dco_msb at {corner}, seed {seed}: no step figure\n{done.stderr}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "msb"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        steps = list(pool.map(lambda seed: one(args.corner, seed, folder), range(1, args.seeds + 1)))
    print(f"msb_step_mean_lsb = {statistics.mean(steps):.4f}")
    print(f"msb_step_sigma_lsb = {statistics.stdev(steps):.4f}")
    print(f"msb_step_min_lsb = {min(steps):.4f}")
    print(f"msb_step_max_lsb = {max(steps):.4f}")


if __name__ == "__main__":
    main()
