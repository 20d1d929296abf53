# ============================================================================
# pre_duty_path.py  DCO codes of the output-path bench
# ============================================================================
"""codes.spice for benches/duty_path.sp: a band and fine code for 600 and for 320 MHz at the corner.

Both come from the held table model/held/CORNER.spice. 600 MHz is the held code of the loop at N = 15.
320 MHz is solved on the table's band curves (the model DCO's quadratic through flo, fmid and fhi at fine
0, 128 and 255): the band whose fmid lies nearest 320 MHz among those that reach it, then the nearest
fine code. The deck measures the frequency it gets.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_bench  # noqa: E402

TARGET = 320e6


def curve(low, middle, high, x):
    return low * (x - 128) * (x - 255) / 32640 - middle * x * (x - 255) / 16256 + high * x * (x - 128) / 32385


def codes(corner):
    text, held = loop_bench.held_table(corner)

    choices = []
    for band, (low, middle, high) in enumerate(loop_bench.table_from_text(text)):
        if low <= TARGET <= high:
            fine = min(range(256), key=lambda x: abs(curve(low, middle, high, x) - TARGET))
            choices.append((abs(middle - TARGET), band, fine))
    if not choices:
        raise SystemExit(f"duty_path: no band of model/held/{corner}.spice reaches 320 MHz")
    _, band, fine = min(choices)
    return held["held_band"], held["held_fine"], band, fine


def write(folder, corner):
    band_600, fine_600, band_320, fine_320 = codes(corner)
    (Path(folder) / "codes.spice").write_text(
        f"* DCO codes at {corner}, from model/held/{corner}.spice (scripts/pre_duty_path.py)\n"
        f".param band_600={band_600} fine_600={fine_600} band_320={band_320} fine_320={fine_320}\n")
