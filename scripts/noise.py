#!/usr/bin/env python3
# ============================================================================
# noise.py  jitter estimate at 600 MHz, by source
# ============================================================================
"""Estimate the PLL's integrated jitter at 600 MHz (10 kHz to 20 MHz) from simulated sensitivities and
device noise, by source, at one corner.

usage: noise.py [--corner C] [--folder DIR] [--plot PNG]

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an
estimate: the DCO's code for 600 MHz and its sensitivities come from short transients of the DCO leaf on
its bias leaf (byp = 0), the impulse sensitivity function from charge kicks, the device noise from
`.noise` and the operating points, the TDC's tau from its delay line and the receiver's noise from its
own deck. Prints `name = number` lines; exits non-zero when a run fails or a figure is missing. Under
`signoff run` (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set) every run folder lies in $SIGNOFF_DIR.
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402

F_OUT = 600e6
BAND = (1e4, 2e7)
G_SET = (0.12, loop.G_TGT, 0.20)
K_BOLTZMANN = 1.380649e-23
RING_NODES = ("x1", "x2", "x3")
RAILS = ("vdd", "vss")
SOURCES = ("branch", "gate_line", "gate_driver", "mirrors", "starvers", "ring", "other")

# ISF kicks: 10-ps triangles, one kick every KICK_PERIODS periods, every node at the same phases so that
# a device's ISF (source less drain) is a difference of samples; twice the charge on the starvers' and
# the run switch's nodes, which carry more capacitance
KICKS_PER_NODE = 12
KICK_Q_RING, KICK_Q_INNER = 1e-15, 2e-15
KICK_PERIODS = 2
PHASE_GRID = 400

# Ring devices and their gate offsets in dco_gate.sp (V); the starvers' 5 mV moves the ring about 4 %.
# Then a DC current into each ISF node (A), about 0.5 % on the ring nodes, for the ISF's mean
RING_DEVICE = r"^X(M[PN]S\d|M[PN]I\d|MNR|MPR)$"
GATE_DEVICES = ("mns1", "mns2", "mns3", "mni1", "mni2", "mni3", "mnr",
                "mps1", "mps2", "mps3", "mpi1", "mpi2", "mpi3", "mpr")
GATE_OFFSET_STARVER, GATE_OFFSET_OTHER = 5e-3, 20e-3
NODE_CURRENT = 10e-6
GATE_WARM, GATE_SEGMENT, GATE_SETTLE, GATE_RAMP = 10e-9, 7e-9, 1.5e-9, 100e-12

# Device classes of the DCO path, by instance name under the test fixture. Anything unmatched is
# counted under "other", never dropped.
CLASSES = [
    ("gate_line",   r"^xbias\.|^xdco\.x(mpb|mpm|mnb|mnbc|r1|c1|mbyn|mbynd|mbyp|mbypd|mbip|mbin|mpcb|mncb)$"),
    ("gate_driver", r"^xdco\.x(mnf|mnfc|mpg|mcg)$"),
    ("branch",      r"^xdco\.x(mi0|mnd|m[sdxy]?(band|fine|dith)\d*|mi[pn](band|fine|dith)\d*|msk|mbl|mot|mo\d|cc)$"),
    ("mirrors",     r"^xdco\.x(mnc|mpd|mnio|men|mpoff)$"),
    ("starvers",    r"^xdco\.x(mps|mns)\d$"),
    ("ring",        r"^xdco\.x(mpi\d|mni\d|mnr|mpr|mpo\d|mno\d|cw\d)$"),
]

# Divider bound: clk->out passes four TSPC nodes; each samples at most (1 + gamma) kT/C of noise on its
# smallest node (2 fF) at 125 C and is read at the slowest edge the divider makes (0.6 vdd in 60 ps).
DIV_STAGES = 4
DIV_NODE_F = 2e-15
DIV_GAMMA = 1.0
DIV_SLEW_V_S = 0.6 * 1.14 / 60e-12
DIV_KELVIN = 398.15


def log(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------- files
def read_raw(path):
    """Names and values (points x variables) of an ascii ngspice raw file. A missing, empty or
    truncated file stops the bench."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SystemExit(f"noise: {path} is missing or empty")
    lines = path.read_text(errors="replace").split("\n")
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + j].split()[1] for j in range(nvar)]
        start = lines.index("Values:") + 1
        tokens = " ".join(lines[start:]).split()
        numbers = [float(x) for x in tokens]
    except (StopIteration, ValueError, IndexError) as error:
        raise SystemExit(f"noise: {path} is not an ascii ngspice raw file ({error})")
    if len(numbers) != npts * (nvar + 1) or npts < 2:
        raise SystemExit(f"noise: {path} holds {len(numbers)} numbers, expected {npts * (nvar + 1)}")
    table = np.array(numbers).reshape(npts, nvar + 1)[:, 1:]
    return names, table


def read_columns(path, count):
    """A wrdata file with wr_singlescale: time and COUNT columns; stops on a missing or short file."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"noise: {path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SystemExit(f"noise: {path} is garbled ({error})")
    if data.ndim != 2 or data.shape[1] != count + 1 or data.shape[0] < 10:
        raise SystemExit(f"noise: {path} has shape {data.shape}, expected {count + 1} columns")
    return data


def device_totals(names):
    """{instance: column} of the per-device output noise in a .noise raw file. ngspice writes each
    device's total as onoise_<device> and its generators as onoise_<device>_<part>."""
    noise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    found = set(noise)
    totals = {}
    for name in noise:
        if any(name.startswith(other + "_") for other in found if other != name):
            continue
        parts = name[len("onoise_"):].split(".")
        if parts[0] in ("n", "r", "c", "v", "e") and len(parts) > 2:
            parts = parts[1:-1]
        totals[".".join(parts)] = names.index(name)
    if not totals:
        raise SystemExit("noise: the .noise output lists no device contributions")
    return totals


def classify(instance):
    for source, pattern in CLASSES:
        if re.search(pattern, instance):
            return source
    return "other"


# ---------------------------------------------------------------------------------------------- runs
class Runner:
    """Run folders under BASE, each a deck of benches/noise/ with its own noise_run.spice."""

    def __init__(self, base, corner):
        self.base, self.corner, self.cpu = base, corner, {}

    def run(self, deck, tag, settings=""):
        folder = self.base / tag
        bench.prepare(f"noise/{deck}", self.corner, None, None, folder)
        (folder / ".spiceinit").write_text(model.spiceinit())
        (folder / "noise_run.spice").write_text("* written by scripts/noise.py\n" + settings)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[tag] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
        text = done.stdout + done.stderr
        (folder / "run.log").write_text(text)
        values = model.log_values(text, done.returncode, f"noise: {deck} failed in {folder} (see run.log)")
        return folder, values


def code_params(band, fine):
    bits = [f"b{i}={(band >> i) & 1}" for i in range(4)] + [f"f{i}={(fine >> i) & 1}" for i in range(8)]
    return ".param " + " ".join(bits) + "\n"


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


# ---------------------------------------------------------------------------------------------- DCO
def dco_frequency(runner, band, fine, vdd, cache):
    """(f, I_ref, vs, vp) of the DCO at (band, fine): the mean of out's periods after the start transient,
    and the branch current and the starvers' gates at the operating point."""
    if (band, fine) in cache:
        return cache[(band, fine)]
    folder, values = runner.run("dco_freq", f"freq_b{band}_f{fine}", code_params(band, fine) + ".csparam tstop=26n\n")
    data = read_columns(folder / "dco_freq.dat", 1)
    rises = crossings(data[:, 0], data[:, 1], vdd / 2)
    rises = rises[rises > 8e-9]
    if len(rises) < 5:
        raise SystemExit(f"noise: the DCO at band {band} fine {fine} made {len(rises)} periods after 8 ns")
    f = (len(rises) - 1) / (rises[-1] - rises[0])
    cache[(band, fine)] = (f, values["iref_ua"][-1] * 1e-6, values["vs_v"][-1], values["vp_v"][-1])
    log(f"  band {band:2d} fine {fine:3d}: {f / 1e6:8.3f} MHz, I_ref {values['iref_ua'][-1]:.2f} uA")
    return cache[(band, fine)]


def find_code(runner, vdd):
    """The band the logic's search picks for 600 MHz (the largest whose fine 32 is not above it, moved
    one band when fine would fall within 16 LSB of a rail), the code there, K_fine and dlnf/dlnI from
    two codes 16 LSB either side."""
    cache = {}
    low, high = 0, 15
    while low < high:
        mid = (low + high + 1) // 2
        if dco_frequency(runner, mid, 32, vdd, cache)[0] <= F_OUT:
            low = mid
        else:
            high = mid - 1
    band = low
    for _ in range(3):
        f32 = dco_frequency(runner, band, 32, vdd, cache)[0]
        f224 = dco_frequency(runner, band, 224, vdd, cache)[0]
        fine = 32 + (F_OUT - f32) * 192 / (f224 - f32)
        if fine > 239 and band < 15:
            band += 1
        elif fine < 16 and band > 0:
            band -= 1
        else:
            break
    centre = min(max(round(fine), 16), 239)
    lo_code, hi_code = centre - 16, centre + 16
    f_lo, i_lo, vs_lo, vp_lo = dco_frequency(runner, band, lo_code, vdd, cache)
    f_hi, i_hi, vs_hi, vp_hi = dco_frequency(runner, band, hi_code, vdd, cache)
    kfine = (f_hi - f_lo) / (hi_code - lo_code)
    fine = min(max(round(lo_code + (F_OUT - f_lo) / kfine), 0), 255)
    return dict(band=band, fine=fine, f=f_lo + kfine * (fine - lo_code), kfine=kfine,
                dlnf_dlni=math.log(f_hi / f_lo) / math.log(i_hi / i_lo), dlnf=math.log(f_hi / f_lo),
                dvs=vs_hi - vs_lo, dvp=vp_hi - vp_lo)


def ring_devices(dco_text):
    """{device: (drain, gate, source, type)} of the ring's starvers, inverters and run switches, read
    from the DCO subcircuit, lower case; a missing device of dco_gate.sp stops the bench."""
    devices = {}
    for line in dco_text.split("\n"):
        parts = line.split()
        if len(parts) > 5 and re.match(RING_DEVICE, parts[0], re.I) and parts[5].startswith("sg13_lv_"):
            devices[parts[0][1:].lower()] = (parts[1].lower(), parts[2].lower(), parts[3].lower(), parts[5][8])
    missing = [d for d in GATE_DEVICES if d not in devices]
    if missing or len(devices) != len(GATE_DEVICES):
        raise SystemExit(f"noise: the ring's devices differ from dco_gate.sp's ({sorted(devices)}, missing {missing})")
    return devices


def isf_nodes(devices):
    """The nodes whose ISF the bench needs: every drain and source of a ring device but the rails."""
    nodes = {n for d, g, s, kind in devices.values() for n in (d, s) if n not in RAILS}
    return tuple(sorted(nodes, key=lambda n: (n not in RING_NODES, n)))


def kick_charge(node):
    return KICK_Q_RING if node in RING_NODES else KICK_Q_INNER


def kick_schedule(period, nodes):
    """Kick times and nodes, one kick every KICK_PERIODS periods: each phase of the period in turn, and
    at each phase every node, so that the phases of one node and the next differ only by the ring's
    drift over a few kicks."""
    start = 0.25e-9 + 22 * period
    kicks = []
    for j in range(KICKS_PER_NODE):
        for node in nodes:
            phase = (j + 0.5) / KICKS_PER_NODE
            kicks.append((start + len(kicks) * KICK_PERIODS * period + phase * period, node))
    return kicks, start + (len(kicks) * KICK_PERIODS + 2) * period


def kick_sources(kicks, nodes):
    """One PWL current source a node; each kick a 10-ps triangle of the node's charge into the node."""
    lines = []
    for node in nodes:
        peak = 2 * kick_charge(node) / 10e-12
        points = ["0 0"]
        for t, where in kicks:
            if where == node:
                points += [f"{t:.6e} 0", f"{t + 5e-12:.6e} {peak:.6g}", f"{t + 10e-12:.6e} 0"]
        lines.append(f"ik{node} 0 xdco.{node} pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def isf(data, kicks, vdd, period_guess):
    """Per node, the kicks' (phase, h): h in s/C (delay of the ring's timing per charge put on the node),
    phase in periods after x1's rise."""
    t = data[:, 0]
    rises = crossings(t, data[:, 1], vdd / 2)
    first = kicks[0][0]
    free = rises[(rises > 14 * period_guess) & (rises < first)]
    if len(free) < 5:
        raise SystemExit(f"noise: the ISF run made {len(free)} free periods before the first kick")
    period = np.polyfit(np.arange(len(free)), free, 1)[0]
    result = {node: [] for _, node in kicks}
    for tk, node in kicks:
        before = np.searchsorted(rises, tk) - 1
        if before < 0 or before + 2 >= len(rises):
            raise SystemExit("noise: a kick of the ISF run lies outside the measured periods")
        delay = rises[before + 2] - rises[before] - 2 * period
        result[node].append(((tk + 5e-12 - rises[before]) / period, delay / kick_charge(node)))
    return period, result


def phase_grid(points=PHASE_GRID):
    return (np.arange(points) + 0.5) / points


def periodic(samples, grid):
    """Samples (phase, value) of a periodic function, linearly interpolated at GRID (periods)."""
    if len(samples) < 3:
        raise SystemExit(f"noise: {len(samples)} samples cannot describe a periodic function")
    samples = sorted((p % 1.0, v) for p, v in samples)
    return np.interp(np.asarray(grid) % 1.0, [p for p, _ in samples], [v for _, v in samples], period=1.0)


def harmonic(values, n):
    """The n-th Fourier coefficient's magnitude of a function on a uniform phase grid: the mean for
    n = 0 (signed), the amplitude of its n-th harmonic otherwise."""
    values = np.asarray(values, dtype=float)
    if n == 0:
        return float(values.mean())
    phase = phase_grid(len(values))
    return float(2 * abs(np.mean(values * np.exp(-2j * math.pi * n * phase))))


def device_isf(devices, device, h_grid):
    """The sensitivity of the ring's timing to a current from DEVICE's drain to its source: h at the
    source less h at the drain, the rails at zero."""
    drain, _, source, _ = devices[device]
    zero = np.zeros(PHASE_GRID)
    return h_grid.get(source, zero) - h_grid.get(drain, zero)


def white_weight(h_ds, sid):
    """S_y of a white current noise of density SID(phase) through the device ISF H_DS (both on the
    phase grid): the cycle's mean of h^2 sid, every harmonic of the ISF included."""
    return float(np.mean(np.asarray(h_ds) ** 2 * np.asarray(sid)))


def gate_subckt(dco_text, fixture_text, offsets):
    """The DCO subcircuit as dco_gate, each gate of OFFSETS {device: (start, stop, volts)} fed through
    a PWL source from its own node, and the fixture that instantiates it, with a PWL current into each
    node of OFFSETS {"i:node": (start, stop, amperes)}."""
    def pwl(start, stop, amount):
        return f"pwl(0 0 {start:.4e} 0 {start + GATE_RAMP:.4e} {amount:.4g} {stop:.4e} {amount:.4g} {stop + GATE_RAMP:.4e} 0)"
    lines = []
    for line in dco_text.split("\n"):
        parts = line.split()
        if parts and parts[0].lower().startswith(".subckt"):
            parts[1] = "dco_gate"
            line = " ".join(parts)
        elif parts and parts[0][1:].lower() in offsets:
            device = parts[0][1:].lower()
            gate = parts[2]
            parts[2] = f"g_{device}"
            line = " ".join(parts) + f"\nvgo_{device} g_{device} {gate} " + pwl(*offsets[device])
        lines.append(line)
    fixture, count = re.subn(r"^(xdco\s.*\s)dco\s*$", r"\1dco_gate", fixture_text, flags=re.M | re.I)
    if count != 1:
        raise SystemExit("noise: the fixture holds no single instance xdco of dco")
    currents = [f"ig_{key[2:]} 0 xdco.{key[2:]} " + pwl(*value) for key, value in offsets.items() if key.startswith("i:")]
    return "\n".join(lines) + "\n" + fixture + "\n* currents into the ISF nodes\n" + "\n".join(currents) + "\n"


def gate_schedule(nodes):
    """{device: (start, stop, volts)} and {"i:node": (start, stop, amperes)}: one segment each after a
    free one, then a free one again."""
    keys = list(GATE_DEVICES) + [f"i:{node}" for node in nodes]
    offsets = {}
    for j, key in enumerate(keys):
        start = GATE_WARM + (j + 1) * GATE_SEGMENT
        amount = NODE_CURRENT if key.startswith("i:") else GATE_OFFSET_STARVER if re.match(r"^m[pn]s\d$", key) else GATE_OFFSET_OTHER
        offsets[key] = (start, start + GATE_SEGMENT - GATE_RAMP, amount)
    return offsets, GATE_WARM + (len(keys) + 2) * GATE_SEGMENT


def probe_closure(kn, kp, dvs, dvp, dlnf, tolerance=0.05):
    """The probe's change between two codes, kn dvs - kp dvp, over the measured change of ln f; a
    probe more than TOLERANCE off, or an NMOS side that does not speed the ring, stops the bench."""
    closure = (kn * dvs - kp * dvp) / dlnf
    if kn <= 0 or not abs(closure - 1) <= tolerance:
        raise SystemExit(f"noise: the probe (kn {kn:.4g} /V, kp {kp:.4g} /V) gives {closure:.4f} of the code change")
    return closure


def segment_frequency(t, v, level, start, stop):
    """The mean frequency of v's rises and falls through LEVEL between START and STOP."""
    found = []
    for rising in (True, False):
        edges = crossings(t, v, level, rising)
        edges = edges[(edges > start) & (edges < stop)]
        if len(edges) < 3:
            raise SystemExit(f"noise: {len(edges)} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        found.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return float(np.mean(found))


def gate_sensitivities(data, offsets, tstop, vdd):
    """{key: dln f / d amount} for each segment of OFFSETS (per volt at a gate, per ampere into a node),
    each from its segment's frequency against the free segments before and after, interpolated in time."""
    t, out = data[:, 0], data[:, 1]
    first = min(start for start, _, _ in offsets.values())
    last = max(stop for _, stop, _ in offsets.values()) + GATE_RAMP
    before = segment_frequency(t, out, vdd / 2, first - GATE_SEGMENT + GATE_SETTLE, first)
    after = segment_frequency(t, out, vdd / 2, last + GATE_SETTLE, tstop)
    result = {}
    for key, (start, stop, amount) in offsets.items():
        f = segment_frequency(t, out, vdd / 2, start + GATE_SETTLE, stop)
        free = before + (after - before) * ((start + stop) / 2 - first) / (last - first)
        result[key] = (f / free - 1) / amount
    return result, before, after


def cycle_bias(t, x1, values, vdd, stop, periods=3):
    """A quantity across the free cycle: VALUES interpolated on the phase grid in each of the last
    PERIODS periods of x1 before STOP, then averaged."""
    rises = crossings(t, x1, vdd / 2)
    rises = rises[rises < stop]
    if len(rises) < periods + 1:
        raise SystemExit(f"noise: {len(rises)} free periods in the gate run, {periods + 1} needed")
    grid = phase_grid()
    rows = []
    for k in range(len(rises) - periods - 1, len(rises) - 1):
        at = rises[k] + grid * (rises[k + 1] - rises[k])
        rows.append(np.interp(at, t, values))
    return np.mean(rows, axis=0)


# ---------------------------------------------------------------------------------------------- loop
def weights(f, g):
    """(|1 - H|^2, |H|^2) of the loop at gain g: DCO-side and reference-side noise to the output."""
    z = np.exp(2j * math.pi * np.asarray(f) * loop.T_REF)
    big_l = loop.loop_gain(z, g)
    return np.abs(1 / (1 + big_l)) ** 2, np.abs(big_l / (1 + big_l)) ** 2


def integrate(f, density):
    """The integral of a one-sided density over f (trapezoid)."""
    return float(np.trapezoid(density, f))


def jitter_from_phase_noise(f, l_dbc, f_carrier, tones=()):
    """rms time jitter (s) of a phase-noise spectrum L(f) in dBc/Hz (single sideband, both sidebands
    alike) and of spurs (f, dBc) each a pair of sidebands, over the span of f."""
    s_phi = 2 * 10 ** (np.asarray(l_dbc) / 10)
    variance = integrate(f, s_phi) + sum(2 * 10 ** (level / 10) for _, level in tones)
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def sampled_white(sigma):
    """One-sided density (s^2/Hz, flat to f_ref / 2) of a white time error of rms sigma, one sample a
    reference period."""
    return 2 * sigma ** 2 * loop.T_REF


def band_grid(points=4000):
    return np.geomspace(BAND[0], BAND[1], points)


def loglog(f, f_known, density):
    """A positive density given at f_known, interpolated log-log at f."""
    density = np.maximum(np.asarray(density), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_known), np.log(density)))


def rss(*parts):
    return math.sqrt(sum(x ** 2 for x in parts))


def worst_gain(results):
    """The loop gain whose total jitter is the largest; a figure that is not a finite number stops."""
    for g, result in results.items():
        if not math.isfinite(result["total"]):
            raise SystemExit(f"noise: the total jitter at g = {g} is {result['total']}")
    return max(results, key=lambda g: results[g]["total"])


def dither_jitter(kfine, g, periods=8192):
    """Worst rms time error (s) over 63 fractions of the first-order sigma-delta dither on the fraction,
    through |1 - H|^2 from 10 kHz to 20 MHz. Open loop, the output's time error at each reference edge
    is -K_fine T_ref / f_out times the running sum of (dith - fraction), the modulator's own error."""
    freq = np.fft.rfftfreq(periods, loop.T_REF)
    keep = (freq >= BAND[0]) & (freq <= BAND[1])
    high_pass = weights(freq[keep], g)[0]
    worst = 0.0
    for k in range(1, 64):
        fraction = k / 64 + 1e-3
        error = np.mod(np.arange(1, periods + 1) * fraction, 1.0)
        timing = -kfine * loop.T_REF / F_OUT * (error - error.mean())
        spectrum = np.abs(np.fft.rfft(timing * np.hanning(periods))) ** 2 / np.sum(np.hanning(periods) ** 2)
        density = 2 * spectrum * loop.T_REF        # one-sided, s^2/Hz
        variance = float(np.sum(density[keep] * high_pass)) * (freq[1] - freq[0])
        worst = max(worst, math.sqrt(variance))
    return worst


# ---------------------------------------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default build/noise/CORNER)")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    args = parser.parse_args()
    corner = args.corner
    bench.corner_header.header(corner)
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = Path(args.folder).resolve() if args.folder else ROOT / "build" / "noise" / corner
    base.mkdir(parents=True, exist_ok=True)
    runner = Runner(base, corner)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "spice" / "dco.spice"
    netlist_text = netlist.read_text()
    if "\n.include" in netlist_text.lower():
        netlist_text += "".join(Path(p).read_text() for p in re.findall(r'^\.include\s+"?([^"\s]+)', netlist_text, re.M | re.I)
                                if Path(p).exists())
    dco_text = re.search(r"^\.subckt\s+dco\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not dco_text:
        raise SystemExit(f"noise: no subcircuit dco in {netlist}")
    netlist_text = dco_text.group(0)

    # ------------------------------------------------------------------ code for 600 MHz
    (base / "probe").mkdir(exist_ok=True)
    bench.prepare("noise/dco_freq", corner, None, None, base / "probe")
    vdd = model.corner_vdd(base / "probe")
    log(f"noise at {corner}: the DCO's code for {F_OUT / 1e6:.0f} MHz on the bias leaf, byp = 0 ({base})")
    code = find_code(runner, vdd)
    band, fine = code["band"], code["fine"]
    log(f"  code band {band} fine {fine} ({code['f'] / 1e6:.3f} MHz), K_fine {code['kfine'] / 1e3:.1f} kHz, "
        f"dlnf/dlnI {code['dlnf_dlni']:.3f}")

    # ------------------------------------------------------------------ impulse sensitivity
    devices = ring_devices(netlist_text)
    nodes = isf_nodes(devices)
    period_guess = 1 / code["f"]
    kicks, stop = kick_schedule(period_guess, nodes)
    settings = code_params(band, fine) + kick_sources(kicks, nodes) + f".csparam tstep={period_guess / 200:.4e} tstop={stop:.4e}\n"
    folder, values = runner.run("dco_isf", "isf", settings)
    period, samples = isf(read_columns(folder / "dco_isf.dat", 1), kicks, vdd, period_guess)
    grid = phase_grid()
    h_grid = {node: periodic(samples[node], grid) for node in nodes}
    log(f"  ISF run: {period * 1e12:.2f} ps free period, {int(values['time_points'][-1])} points; mean h (ps/fC): "
        + ", ".join(f"{node} {harmonic(h_grid[node], 0) * 1e-3:.3g}" for node in nodes))

    # ------------------------------------------------------------------ gate sensitivities, bias across the cycle
    # Every ring gate is stepped by a small offset in a segment of its own; the free segments give each
    # device's noise and gm across the cycle of the running ring.
    offsets, gate_stop = gate_schedule(nodes)
    fixture_text = (ROOT / "benches" / "noise" / "dco_fixture.spice").read_text()
    folder = base / "gate"
    folder.mkdir(exist_ok=True)
    (folder / "dco_gate.spice").write_text(gate_subckt(dco_text.group(0), fixture_text, offsets))
    folder, values = runner.run("dco_gate", "gate", code_params(band, fine) + f".csparam tstop={gate_stop:.4e}\n")
    data = read_columns(folder / "dco_gate_out.dat", 2)
    sensitivity, f_before, f_after = gate_sensitivities(data, offsets, gate_stop, vdd)
    free_stop = min(start for start, _, _ in offsets.values())
    bias = {}
    for device in GATE_DEVICES:
        columns = read_columns(folder / f"dco_gate_{device}.dat", 3)
        sid, sfl, gm = (cycle_bias(data[:, 0], data[:, 2], np.interp(data[:, 0], columns[:, 0], columns[:, k]), vdd, free_stop)
                        for k in (1, 2, 3))
        bias[device] = dict(sid=sid, sfl=sfl, gm=np.abs(gm))
    log(f"  gate run: free {f_before / 1e6:.3f} / {f_after / 1e6:.3f} MHz; dln f/dV (1/V): "
        + ", ".join(f"{d} {sensitivity[d]:.3g}" for d in GATE_DEVICES))

    # A node's ISF mean is its slow current sensitivity. Twelve kicks a period resolve its shape but
    # miss its mean by up to about 10 % where the ISF is sharp, and a device's ISF is a difference of
    # two means. Each node's samples are therefore shifted so that their mean is the measured one.
    kick_mean = {node: harmonic(h_grid[node], 0) for node in nodes}
    measured_mean = {node: -sensitivity[f"i:{node}"] for node in nodes}
    samples = {node: [(p, h - kick_mean[node] + measured_mean[node]) for p, h in samples[node]] for node in nodes}
    h_grid = {node: periodic(samples[node], grid) for node in nodes}
    log("  ISF mean (ps/fC), kicks / DC current: "
        + ", ".join(f"{node} {kick_mean[node] * 1e-3:.3g} / {measured_mean[node] * 1e-3:.3g}" for node in nodes))

    # The probe of the path's noise reads the starvers' gates: kn v(vs) - kp v(vp), kn and kp the sums
    # of the measured gate sensitivities. kp may take either sign: at fs more PMOS current slows the
    # ring. The probe's change between the two codes against the measured change of ln f checks it.
    kn = sum(sensitivity[d] for d in devices if re.match(r"^mns\d$", d))
    kp = -sum(sensitivity[d] for d in devices if re.match(r"^mps\d$", d))
    closure = probe_closure(kn, kp, code["dvs"], code["dvp"], code["dlnf"])
    log(f"  probe kn {kn:.4g} /V, kp {kp:.4g} /V; its change between the codes {closure:.4f} of the measured ln f")

    # ------------------------------------------------------------------ path noise by .noise
    folder, values = runner.run("dco_noise", "dco_noise", code_params(band, fine)
                                + f".param kn={kn:.6g} kp={kp:.6g}\n")
    op = {k[3:]: v[-1] for k, v in values.items() if k.startswith("op_")}
    names, table = read_raw(folder / "dco_noise_probe.raw")
    f_noise = table[:, names.index("frequency")]
    totals = device_totals(names)
    s_y = {source: np.zeros(len(f_noise)) for source in SOURCES}
    for instance, column in totals.items():
        s_y[classify(instance)] += table[:, column] ** 2
    whole = table[:, names.index("onoise_spectrum")] ** 2
    at_1m = int(np.argmin(np.abs(f_noise - 1e6)))
    largest = sorted(totals, key=lambda i: -table[at_1m, totals[i]])[:8]
    log("  largest at 1 MHz (relative frequency noise, 1e-9/rtHz): "
        + ", ".join(f"{i.split('.')[-1]} {table[at_1m, totals[i]] * 1e9:.3g}" for i in largest))
    if np.max(np.abs(sum(s_y.values()) / whole - 1)) > 0.02:
        raise SystemExit("noise: the device contributions do not add up to the probe's noise")
    names_vs, table_vs = read_raw(folder / "dco_noise_vs.raw")
    k1 = int(np.argmin(np.abs(table_vs[:, 0] - 1e6)))
    totals_vs = device_totals(names_vs)
    vs_branch = math.sqrt(sum(table_vs[k1, c] ** 2 for i, c in totals_vs.items() if classify(i) in ("branch", "gate_line")))
    vs_all = table_vs[k1, names_vs.index("onoise_spectrum")]
    vs_branch_density = sum(table_vs[:, c] ** 2 for i, c in totals_vs.items() if classify(i) in ("branch", "gate_line"))
    s_y_vs = (code["dlnf_dlni"] * op["mnd_gm"] / op["mnd_ids"]) ** 2 * vs_branch_density

    # The ring's own devices, cyclostationary. White drain noise of density sid(t) moves the timing
    # through the device's ISF (h at its source less h at its drain): S_y = mean(h^2 sid). Flicker is
    # gate-referred, sfl / gm^2 weighted by gm^2 over the cycle, and moves the ring through the gate's
    # measured sensitivity.
    ring_white, ring_flicker = {}, {}
    for device in GATE_DEVICES:
        source = "starvers" if re.match(r"^m[pn]s\d$", device) else "ring"
        ring_white[device] = white_weight(device_isf(devices, device, h_grid), bias[device]["sid"])
        vg_flicker = float(np.mean(bias[device]["sfl"]) / np.mean(bias[device]["gm"] ** 2))
        ring_flicker[device] = sensitivity[device] ** 2 * vg_flicker
        s_y[source] += ring_white[device] + ring_flicker[device] / f_noise
    log("  ring devices at 1 MHz (relative frequency noise, 1e-9/rtHz, white / flicker): "
        + ", ".join(f"{d} {math.sqrt(ring_white[d]) * 1e9:.3g} / {math.sqrt(ring_flicker[d] / 1e6) * 1e9:.3g}" for d in GATE_DEVICES))
    (base / "isf.json").write_text(json.dumps(dict(
        corner=corner, band=band, fine=fine, f=code["f"], period=period, kn=kn, kp=kp,
        samples={node: samples[node] for node in nodes}, kick_mean=kick_mean, measured_mean=measured_mean,
        devices={d: list(v) for d, v in devices.items()}), indent=1))

    # ------------------------------------------------------------------ TDC tau from its delay line
    folder, _ = runner.run("tdc_line", "tdc_line")
    data = read_columns(folder / "tdc_line.dat", 33)
    t0 = crossings(data[:, 0], data[:, 1], vdd / 2)
    if len(t0) < 1:
        raise SystemExit("noise: start never rose in the TDC run")
    taps = []
    for k in range(32):
        both = np.concatenate([crossings(data[:, 0], data[:, 2 + k], vdd / 2, True),
                               crossings(data[:, 0], data[:, 2 + k], vdd / 2, False)])
        both = np.sort(both[both > t0[0]])
        if len(both) == 0:
            raise SystemExit(f"noise: tap {k} of the TDC never switched")
        taps.append(both[0])
    tau = float(np.polyfit(np.arange(2, 32), np.array(taps[2:]), 1)[0])

    # ------------------------------------------------------------------ reference receiver
    # The Schmitt node x decides the edge. Its devices are read 5 mV short of the static rising
    # threshold, on the branch the rising input leaves. White noise: every device's drain noise on x,
    # undegenerated (an upper bound), integrates over x's 20-80 % fall against the current that moves
    # x, bounded by MN1's. Slow noise: MN1 and MN3 set n1, and so the threshold, through gm1 + gm3.
    folder, values = runner.run("refrx_edge", "refrx")
    data = read_columns(folder / "refrx_edge.dat", 3)
    t = data[:, 0]
    switch = crossings(t, data[:, 3], vdd / 2)[0]
    slew_in = (np.interp(switch + 20e-12, t, data[:, 1]) - np.interp(switch - 20e-12, t, data[:, 1])) / 40e-12
    x_fall = [crossings(t, data[:, 2], level * vdd, False)[0] for level in (0.8, 0.2)]
    window = x_fall[1] - x_fall[0]
    rx = {k[3:]: v[-1] for k, v in values.items() if k.startswith("rx_")}
    if values["vx_op"][-1] < 0.8 * vdd:
        raise SystemExit("noise: the receiver's operating point is not on the branch before the switch")
    white_x = sum(rx[f"{d}_sid"] for d in ("mn1", "mn2", "mn3", "mp1", "mp2", "mp3"))
    sigma_rx = math.sqrt(white_x * window / 2) / rx["mn1_ids"]
    gm_threshold = rx["mn1_gm"] + rx["mn3_gm"]
    flicker_vth = (rx["mn1_sfl"] + rx["mn3_sfl"]) / gm_threshold ** 2

    # ------------------------------------------------------------------ through the loop
    f = band_grid()
    s_t = {source: loglog(f, f_noise, s_y[source]) / (2 * math.pi * f) ** 2 for source in SOURCES}
    s_t["tdc"] = np.full(len(f), sampled_white(tau / math.sqrt(12)))
    s_t["refrx"] = sampled_white(sigma_rx) + flicker_vth / f / slew_in ** 2
    sigma_div = math.sqrt(DIV_STAGES * (1 + DIV_GAMMA) * K_BOLTZMANN * DIV_KELVIN / DIV_NODE_F) / DIV_SLEW_V_S
    s_t["divider"] = np.full(len(f), sampled_white(sigma_div))
    results = {}
    for g in G_SET:
        to_dco, to_ref = weights(f, g)
        parts = {source: math.sqrt(integrate(f, s_t[source] * (to_dco if source in SOURCES else to_ref)))
                 for source in s_t}
        random = math.sqrt(sum(x ** 2 for x in parts.values()))
        dither = dither_jitter(code["kfine"], g)
        results[g] = dict(total=rss(random, dither), random=random, dither=dither, parts=parts)
    worst = worst_gain(results)
    total, random, dither, parts = (results[worst][k] for k in ("total", "random", "dither", "parts"))
    branch_at_vs = math.sqrt(integrate(f, loglog(f, table_vs[:, 0], s_y_vs) / (2 * math.pi * f) ** 2 * weights(f, loop.G_TGT)[0]))

    s_y_dco = sum(s_y.values())
    l_1m = 10 * math.log10((F_OUT / f_noise[at_1m]) ** 2 * s_y_dco[at_1m] / 2)
    l_1m_k1 = 10 * math.log10((F_OUT / 1e6) ** 2 * (code["dlnf_dlni"] * op["mnd_gm"] / op["mnd_ids"] * vs_branch) ** 2 / 2)

    figures = [("jitter_ps", total), ("random_ps", random), ("dither_ps", dither)]
    figures += [(f"jitter_g{round(g * 100):03d}_ps", results[g]["total"]) for g in G_SET]
    figures += [(f"random_g{round(g * 100):03d}_ps", results[g]["random"]) for g in G_SET]
    figures += [("dco_ps", math.sqrt(sum(parts[s] ** 2 for s in SOURCES)))]
    figures += [("dco_without_gate_line_ps", math.sqrt(sum(parts[s] ** 2 for s in SOURCES if s != "gate_line")))]
    figures += [(f"{source}_ps", parts[source]) for source in SOURCES]
    figures += [("branch_g016_ps", results[loop.G_TGT]["parts"]["branch"])]
    figures += [("tdc_ps", parts["tdc"]), ("refrx_ps", parts["refrx"]), ("divider_bound_ps", parts["divider"])]
    figures += [("worst_g", worst), ("f_mhz", code["f"] / 1e6), ("band", band), ("fine", fine),
                ("kfine_khz", code["kfine"] / 1e3), ("tau_ps", tau), ("dlnf_dlni", code["dlnf_dlni"]),
                ("kn_per_v", kn), ("kp_per_v", kp), ("probe_closure", closure), ("l_1mhz_dbc", l_1m), ("vs_branch_nv_1mhz", vs_branch * 1e9),
                ("vs_total_nv_1mhz", vs_all * 1e9), ("l_1mhz_branch_at_vs_dbc", l_1m_k1), ("branch_at_vs_g016_ps", branch_at_vs),
                ("refrx_edge_ps", sigma_rx * 1e12), ("refrx_slew_v_ns", slew_in * 1e-9),
                ("cpu_min", sum(runner.cpu.values()))]
    print(f"# noise at {corner}: jitter_ps and every figure below are estimates from simulated sensitivities "
          "and device noise (ngspice has no periodic noise analysis); jitter_ps is the rss of the random part and the dither's")
    for name, value in figures:
        scale_ps = 1e12 if name.endswith("_ps") and name not in ("refrx_edge_ps",) else 1
        print(f"{name} = {value * scale_ps:.6g}")
    log("CPU-minutes (one ngspice thread each): " + ", ".join(f"{k} {v:.2f}" for k, v in runner.cpu.items())
        + f"; total {sum(runner.cpu.values()):.2f}")

    np.savez(base / "spectra.npz", f=f_noise, **{f"s_y_{s}": s_y[s] for s in SOURCES}, f_band=f,
             **{f"s_t_{s}": s_t[s] for s in s_t}, worst=worst)
    if args.plot:
        # the plot names its run by command and commit, never by a folder of the machine that made it
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        commit = f" at {done.stdout.strip()}" if done.returncode == 0 else ""
        plot_by_source(base / "spectra.npz", args.plot, f"python3 scripts/noise.py --corner {corner}{commit}")


def plot_by_source(spectra, out_png, run):
    """Phase noise of the DCO by source (free-running) and of the reference side, as L(f) at 600 MHz.
    The title names the run: its command and the time its spectra were written."""
    import datetime
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.load(spectra)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    f = data["f"]
    for source in SOURCES:
        s_y = data[f"s_y_{source}"]
        if np.any(s_y > 0):
            ax.semilogx(f, 10 * np.log10(np.maximum((F_OUT / f) ** 2 * s_y / 2, 1e-30)), lw=1, label=f"DCO {source}")
    fb = data["f_band"]
    for source in ("tdc", "refrx"):
        s_phi = data[f"s_t_{source}"] * (2 * math.pi * F_OUT) ** 2
        ax.semilogx(fb, 10 * np.log10(s_phi / 2), lw=1, ls="--", label=f"{source} (before |H|^2)")
    ax.set_xlim(BAND)
    ax.set_ylim(-150, -40)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at 600 MHz (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    when = datetime.datetime.fromtimestamp(Path(spectra).stat().st_mtime, datetime.timezone.utc)
    ax.set_title("DCO free-running by source, reference side before the loop\n"
                 "an estimate from simulated sensitivities and device noise\n"
                 f"run: {run}, {when:%Y-%m-%d %H:%M} UTC", fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png, dpi=80)


if __name__ == "__main__":
    main()
