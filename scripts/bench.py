#!/usr/bin/env python3
"""Run one of the project's ngspice benches at one corner and print its figures as `name = number`.

usage: bench.py BLOCK [--corner C] [--seed N] [--temp T] [--keep]

The deck is benches/BLOCK.sp, a plain ngspice deck that includes `header.spice` (models, temperature,
vdd) and `cells.spice` (the leaf netlists) from its run folder, and reaches other project files through
the link `root` in that folder (for example `.include root/spice/wardco_analog.spice`).
Under `signoff run` (SIGNOFF_DIR set) those two files include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so
the leaves simulated are the ones signoff hands over; by hand they are written from the corner table
and spice/*.spice. An optional scripts/pre_BLOCK.py, with write(folder, corner), writes files that the deck
includes and that depend on the corner (for example DCO codes). An optional scripts/post_BLOCK.py, with figures(folder, values, corner) -> dict,
turns the deck's measures into the bench's figures. A deck that uses d_cosim gets the logic built into its run folder first (scripts/cosim_build.sh),
as wardco_cosim.so. The full ngspice log stays in the run folder
(run.log); only the figures are printed. Any ngspice error, a failed measure, or a missing figure
exits non-zero.
"""
import argparse
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import corner_header  # noqa: E402

LEAVES = ["bias", "refrx", "dco", "tdc", "divider", "dcc", "clkgate", "outdrv", "dutydet"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open|Too (few|many) parameters|could not find a valid modelname|singular matrix|"
                   r"Cannot open shared library|Message: .*(failed to|cannot open|mismatched)", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)


def blocks():
    return sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))


def spiceinit():
    pdk = os.environ["PDK_ROOT"]
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi)]) + "\n"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def prepare(block, corner, seed, temp, folder):
    """Lay out the run folder; the block's pre script, loaded, or None."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    if os.environ.get("SIGNOFF_DIR"):
        # signoff has written header.spice and cells.spice itself; in another folder, include them.
        for name, given in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
            if Path(os.environ[given]).resolve() != (folder / name).resolve():
                (folder / name).write_text(f'.include "{os.environ[given]}"\n')
    else:
        (folder / "header.spice").write_text(corner_header.header(corner, seed, temp))
        leaves = [ROOT / "spice" / f"{leaf}.spice" for leaf in LEAVES if (ROOT / "spice" / f"{leaf}.spice").exists()]
        # The kit's standard cells that leaves use (clkgate's flops and gate), once, as signoff's netlist holds them.
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        (folder / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in [*leaves, kit]))
        (folder / ".spiceinit").write_text(spiceinit())
    shutil.copy(ROOT / "benches" / f"{block}.sp", folder / "deck.sp")
    pre = ROOT / "scripts" / f"pre_{block}.py"
    module = load(pre, f"pre_{block}") if pre.exists() else None
    if hasattr(module, "write"):
        module.write(folder, corner)
    if "d_cosim" in (folder / "deck.sp").read_text():
        # The logic runs inside ngspice through d_cosim: build its Verilator library into this folder.
        # It builds in a folder of its own (vlnggen writes a .spiceinit there), linked as ./wardco_cosim.so.
        done = subprocess.run(["bash", str(ROOT / "scripts" / "cosim_build.sh"), str(folder / "cosim")], capture_output=True, text=True)
        (folder / "cosim_build.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            sys.stderr.write(f"bench {block}: building the logic for d_cosim failed; see {folder}/cosim_build.log\n")
            raise SystemExit(1)
        library = folder / "wardco_cosim.so"
        if library.is_symlink() or library.exists():
            library.unlink()
        library.symlink_to(folder / "cosim" / "wardco_cosim.so")
    return module


def run(block, corner, seed=None, temp=None, folder=None):
    if block not in blocks():
        raise SystemExit(f"unknown BLOCK '{block}'; valid blocks: {' '.join(blocks())}")
    corner_header.header(corner)  # an unknown corner stops here, listing the valid ones
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / block / (corner + (f"_s{seed}" if seed else ""))).resolve()
    module = prepare(block, corner, seed, temp, folder)
    start = time.time()
    text = ""
    if hasattr(module, "PARTS"):
        # The deck's first section as parts side by side, then its tail with what the parts measured.
        parts = [part_folder(folder, k) for k in range(1, len(module.PARTS) + 1)]
        for sub, (first, last) in zip(parts, module.PARTS):
            (sub / "part.spice").write_text(module.part(first, last))
        for sub, done in zip(parts, ngspice(parts, nice=5)):
            text += checked(block, corner, sub, done)
        (folder / "part.spice").write_text(module.tail(measured(text)))
    text += checked(block, corner, folder, ngspice([folder])[0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime
    values = measured(text)
    post = ROOT / "scripts" / f"post_{block}.py"
    if post.exists():
        module = load(post, f"post_{block}")
        figures = module.figures(folder, values, corner)
    else:
        figures = {name: numbers[-1] for name, numbers in values.items() if name.startswith("fig_")}
        figures = {name[4:]: number for name, number in figures.items()}
    if not figures:
        sys.stderr.write(f"bench {block} at {corner}: the deck printed no figure; see {folder}/run.log\n")
        raise SystemExit(1)
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    print(f"# bench {block} at {corner}: {cpu / 60:.2f} CPU-min in {(time.time() - start) / 60:.2f} min "
          f"(one thread an ngspice run), log {folder}/run.log", file=sys.stderr)


def part_folder(folder, k):
    """FOLDER/partK: the deck and the run folder's files, for one part of a deck run side by side."""
    sub = folder / f"part{k}"
    sub.mkdir(exist_ok=True)
    for name in ("header.spice", "cells.spice", ".spiceinit", "deck.sp", "root"):
        target = sub / name
        if target.is_symlink() or target.exists():
            target.unlink()
        if (folder / name).exists():
            target.symlink_to(folder / name)
    return sub


def ngspice(folders, nice=0):
    """Run deck.sp in each folder at once, one thread each; the exit codes in order.

    Parts run at a lower priority, so that on a full machine they take only what the single runs of other
    benches leave, and spread over the cores only where those are idle."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=os.environ.get("PDK", "ihp-sg13g2"))
    running = []
    for folder in folders:
        with open(folder / "run.log", "w") as log:  # written as it runs, so a long run can be watched
            running.append(subprocess.Popen(["nice", "-n", str(nice), "stdbuf", "-oL", "ngspice", "-b", "deck.sp"],
                                            cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT))
    return [process.wait() for process in running]


def checked(block, corner, folder, code):
    """The run's log; an ngspice error or a failed measure stops the bench."""
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    failed = [a or b for a, b in FAILED.findall(text)]
    if code or errors or failed:
        sys.stderr.write(f"bench {block} at {corner}: ngspice failed (exit {code}); see {folder}/run.log\n")
        for line in (errors + [f"measure failed: {name}" for name in failed])[:10]:
            sys.stderr.write(f"  {line.strip()}\n")
        raise SystemExit(1)
    return text


def measured(text):
    values = {}
    for name, number in VALUE.findall(text):
        values.setdefault(name.lower(), []).append(float(number))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("block")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    run(args.block, args.corner, args.seed, args.temp, args.folder)


if __name__ == "__main__":
    main()
