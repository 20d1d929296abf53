# ============================================================================
# pre_dco.py  parts of the dco bench and its 600-MHz code
# ============================================================================
"""part.spice for benches/dco.sp.

Section 1 of the deck (fine 0 and 255 of every band and the design-target codes, 34 transients) runs as
PARTS, ranges of its code list that scripts/bench.py starts side by side, each one ngspice thread. The
ranges hold about equal simulated time. The tail run then takes sections 2 and 3 at the band and fine
code for 600 MHz that tail() picks from every part's frequencies: the band holding 600 MHz nearest its
middle, else band 15, and the fine code on the straight line between that band's fine 0 and 255.
"""
import math

PARTS = ((0, 4), (4, 12), (12, 23), (23, 34))
TARGET_MHZ = 600.0


def part(first, last):
    return f".csparam first={first} last={last} tail=0 band600=0 fine600=0 nohold=0\n"


def tail(values):
    freq = {(int(b), int(c)): f for b, c, f in zip(values["code_band"], values["code_fine"], values["code_f_mhz"])}
    missing = [(b, c) for b in range(16) for c in (0, 255) if (b, c) not in freq]
    if missing:
        raise SystemExit(f"pre_dco: section 1 printed no frequency for band, fine {missing[:4]}")
    band, best = -1, math.inf
    for b in range(16):
        low, high = freq[(b, 0)], freq[(b, 255)]
        if low <= TARGET_MHZ <= high and abs(TARGET_MHZ - (low + high) / 2) < best:
            band, best = b, abs(TARGET_MHZ - (low + high) / 2)
    nohold = int(band < 0)
    # no band reaches 600 MHz: the top band stands in, so the range figures still print and fail their limit
    if nohold:
        band = 15
    low, high = freq[(band, 0)], freq[(band, 255)]
    fine = min(max(math.floor(255 * (TARGET_MHZ - low) / (high - low) + 0.5), 0), 255)
    return f".csparam first=0 last=0 tail=1 band600={band} fine600={fine} nohold={nohold}\n"
