#!/usr/bin/env python3
"""Write the ngspice header of one corner: the kit's model sections, temperature and supply.

Used by hand-run benches (make bench, make model, make loop). Under `signoff run` the benches read
$SIGNOFF_HEADER instead, which signoff writes from the same locked corner table
(signoff/wardco.limits.toml); this script reads that table too, so both agree on every corner.

usage: corner_header.py CORNER [--seed N] [--temp T] > header.spice
"""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wardco.limits.toml"


# Crossings, run by hand only
# Each takes a locked corner and moves its temperature, supply or passives. They are not in the locked
# table, so signoff never runs them.
CROSSINGS = {
    "ss_cold":     {"base": "ss", "temp": -40},
    "ff_hot_lowv": {"base": "ff", "temp": 125, "vdd": 1.14},
    "ss_fastpass": {"base": "ss", "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_slowpass": {"base": "ff", "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def corners():
    with open(LIMITS, "rb") as stream:
        table = {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}
    for name, change in CROSSINGS.items():
        entry = {key: value for key, value in change.items() if key != "base"}
        table[name] = {**table[change["base"]], **entry, "name": name}
    return table


def header(name, seed=None, temp=None):
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown CORNER '{name}'; valid corners: {' '.join(table)}")
    corner = table[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    folder = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    end = "_mismatch" if seed else ""
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f"* corner {name}: {process}, {corner['vdd']} V, {temp if temp is not None else corner['temp']} C"]
    lines += [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib"]
    lines += [f".option seed={seed or 1}", f".temp {temp if temp is not None else corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.seed, args.temp))


if __name__ == "__main__":
    main()
