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
KICK_Q = 1e-15
KICKS_PER_NODE = 12
KICK_PERIODS = 3
RING_NODES = ("x1", "x2", "x3")
SOURCES = ("branch", "gate_line", "gate_driver", "mirrors", "starvers", "ring", "other")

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


def dco_device(netlist_text, name):
    """(w, l, m) of one device line of the DCO subcircuit."""
    match = re.search(rf"^{name}\s.*\bw=([0-9.eE+-]+u?)\s+l=([0-9.eE+-]+u?)\b.*\bm=(\d+)", netlist_text, re.M | re.I)
    if not match:
        raise SystemExit(f"noise: no device {name} in the DCO netlist")
    size = [float(x[:-1]) * 1e-6 if x.endswith("u") else float(x) for x in match.groups()[:2]]
    return size[0], size[1], int(match.group(3))


def starver_sizes(netlist_text):
    """(PMOS starver over MPD by width, (w, l, m) of one NMOS starver). Only MPS1 and MPD form a mirror
    (same gate vp, same length); a length apart stops the bench, because width scaling then fails."""
    w_p, l_p, m_p = dco_device(netlist_text, "XMPS1")
    w_d, l_d, m_d = dco_device(netlist_text, "XMPD")
    if abs(l_p - l_d) > 1e-9:
        raise SystemExit("noise: the PMOS starvers and their diode MPD differ in length; the scaling fails")
    return w_p * m_p / (w_d * m_d), dco_device(netlist_text, "XMNS1")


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


def kick_schedule(period):
    """Kick times and nodes: three periods a kick, the phases of each node spread over the period."""
    start = 0.25e-9 + 22 * period
    kicks = []
    for j in range(KICKS_PER_NODE):
        for i, node in enumerate(RING_NODES):
            m = len(kicks)
            phase = (j + i / len(RING_NODES)) / KICKS_PER_NODE
            kicks.append((start + m * KICK_PERIODS * period + phase * period, node))
    return kicks, start + (len(kicks) * KICK_PERIODS + 2) * period


def kick_sources(kicks):
    """One PWL current source a node; each kick a 10-ps triangle of KICK_Q into the node."""
    peak = 2 * KICK_Q / 10e-12
    lines = []
    for node in RING_NODES:
        points = ["0 0"]
        for t, where in kicks:
            if where == node:
                points += [f"{t:.6e} 0", f"{t + 5e-12:.6e} {peak:.6g}", f"{t + 10e-12:.6e} 0"]
        lines.append(f"ik{node} 0 xdco.{node} pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def isf(data, kicks, vdd, period_guess):
    """Per ring node, the kicks' (phase, h, slope): h in s/C (delay of the ring's phase per charge put
    on the node), phase in periods after x1's rise, slope the sign of the node's motion at the kick."""
    t = data[:, 0]
    rises = crossings(t, data[:, 1], vdd / 2)
    first = kicks[0][0]
    free = rises[(rises > 14 * period_guess) & (rises < first)]
    if len(free) < 5:
        raise SystemExit(f"noise: the ISF run made {len(free)} free periods before the first kick")
    period = np.polyfit(np.arange(len(free)), free, 1)[0]
    result = {node: [] for node in RING_NODES}
    for tk, node in kicks:
        before = np.searchsorted(rises, tk) - 1
        if before < 0 or before + 2 >= len(rises):
            raise SystemExit("noise: a kick of the ISF run lies outside the measured periods")
        delay = rises[before + 2] - rises[before] - 2 * period
        column = data[:, 1 + RING_NODES.index(node)]
        slope = np.interp(tk, t, column) - np.interp(tk - 6e-12, t, column)
        result[node].append(((tk + 5e-12 - rises[before]) / period, delay / KICK_Q, np.sign(slope)))
    return period, result


def isf_moments(samples, direction):
    """(mean, mean square) over one period of h restricted to the node's rises (direction +1) or
    falls (-1), by the trapezoid rule over the kicks' phases on the periodic extension."""
    samples = sorted(samples)
    phase = np.array([s[0] for s in samples])
    h = np.array([s[1] if s[2] == direction else 0.0 for s in samples])
    phase = np.concatenate([phase, phase[:1] + 1])
    h = np.concatenate([h, h[:1]])
    return float(np.trapezoid(h, phase)), float(np.trapezoid(h ** 2, phase))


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
    period_guess = 1 / code["f"]
    kicks, stop = kick_schedule(period_guess)
    settings = code_params(band, fine) + kick_sources(kicks) + f".csparam tstep={period_guess / 200:.4e} tstop={stop:.4e}\n"
    folder, values = runner.run("dco_isf", "isf", settings)
    period, samples = isf(read_columns(folder / "dco_isf.dat", 3), kicks, vdd, period_guess)
    moments = {(node, d): isf_moments(samples[node], d) for node in RING_NODES for d in (1, -1)}
    log(f"  ISF run: {period * 1e12:.2f} ps free period, {int(values['time_points'][-1])} points; mean h over "
        "falls / rises (ps/fC): " + ", ".join(f"{node} {moments[(node, -1)][0] * 1e-3:.3g} / "
                                              f"{moments[(node, 1)][0] * 1e-3:.3g}" for node in RING_NODES))

    # ------------------------------------------------------------------ sensitivities of the starved ring
    # With run = 0 the starvers carry no current and at the ring's switching point they crowbar, so
    # their on-state values come from elsewhere. The PMOS starvers mirror the diode MPD (same L, gate
    # vp, both saturated), so MPD's values scale by width. The NMOS starvers take their gate from vs
    # but are shorter than the diode MND, so they are no width-scaled mirror of it; a copy of one
    # starver on vs with its drain held at vs (dco_noise.sp) gives their values instead.
    # The ISF times the starvers' saturated current overstates dlnf/dlnI (the inverters share the
    # limiting), so the ISF only splits the sensitivity between NMOS and PMOS, and its size comes
    # from two codes.
    ratio_p, (w_n, l_n, m_n) = starver_sizes(netlist_text)
    copy = f".param wns={w_n:.6g} lns={l_n:.6g} mns={m_n}\n"
    probe = runner.run("dco_noise", "op_only", code_params(band, fine) + copy + ".param kn=0 kp=0\n.csparam vdd_v=" + f"{vdd}\n")[1]
    op = {k[3:]: v[-1] for k, v in probe.items() if k.startswith("op_")}
    trip = {k[5:]: v[-1] for k, v in probe.items() if k.startswith("trip_")}
    i_n, i_p = op["mrs_ids"], ratio_p * abs(op["mpd_ids"])
    gmid_n, gmid_p = op["mrs_gm"] / op["mrs_ids"], abs(op["mpd_gm"] / op["mpd_ids"])
    c_fall = sum(moments[(node, -1)][0] for node in RING_NODES)
    c_rise = sum(moments[(node, 1)][0] for node in RING_NODES)
    a_n, a_p = c_fall * i_n, -c_rise * i_p
    if a_n <= 0 or a_p <= 0:
        raise SystemExit(f"noise: the ISF gives sensitivities of the wrong sign (a_n {a_n:.3g}, a_p {a_p:.3g})")
    # The probe is calibrated end to end: between the two codes its DC change, kn dvs - kp dvp, equals
    # the measured change of ln f, so the losses of MNC and MPD (gm / (gm + gds) a stage) are in it.
    alpha = code["dlnf"] / (a_n * gmid_n * code["dvs"] - a_p * gmid_p * code["dvp"])
    kn, kp = alpha * a_n * gmid_n, alpha * a_p * gmid_p
    log(f"  dlnf/dlnI: {code['dlnf_dlni']:.3f} from two codes, {a_n + a_p:.3f} from the ISF (NMOS {a_n:.3f}, "
        f"PMOS {a_p:.3f}); gm/Id {gmid_n:.2f} (NMOS starver), {gmid_p:.2f} (MPD), {op['mnd_gm'] / op['mnd_ids']:.2f} (MND); "
        f"starvers {i_n * 1e6:.1f} / {i_p * 1e6:.1f} uA")

    # ------------------------------------------------------------------ path noise by .noise
    folder, values = runner.run("dco_noise", "dco_noise", code_params(band, fine) + copy
                                + f".param kn={kn:.6g} kp={kp:.6g}\n.csparam vdd_v={vdd}\n")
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

    # The ring's own devices (cyclostationary): a noise current i on node k while the device conducts
    # moves the ring's timing at the rate h(t) a(t) i(t), with a the conduction window. Slow noise
    # passes with the window's mean of h, white noise near the carrier's harmonics with its mean
    # square less the mean's square. Devices in series above a starver are taken at the ring's
    # switching point and see it as a degeneration, gds_s / (gds_s + gm + gmb + gds).
    ring_parts = []
    for k, node in enumerate(RING_NODES, start=1):
        for side, direction, diode, ratio in (("n", -1, "mrs", 1.0), ("p", 1, "mpd", ratio_p)):
            mean, square = moments[(node, direction)]
            white = ratio * op[f"{diode}_sid"]
            flicker = ratio * op[f"{diode}_sfl"]
            ring_parts.append(("starvers", mean, square, white, flicker, alpha ** 2))
            starver = trip[f"m{side}s{k}_gds"]
            series = [f"m{side}i{k}"] + (["mnr"] if side == "n" and k == 1 else [])
            for device in series:
                loss = starver / (starver + abs(trip[f"{device}_gm"]) + abs(trip[f"{device}_gmb"]) + trip[f"{device}_gds"])
                ring_parts.append(("ring", mean, square, trip[f"{device}_sid"], trip[f"{device}_sfl"], loss ** 2))
    for source, mean, square, white, flicker, gain in ring_parts:
        s_y[source] += gain * (mean ** 2 * (white + flicker / f_noise) + max(square - mean ** 2, 0.0) * white)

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
        results[g] = (math.sqrt(sum(x ** 2 for x in parts.values())), parts)
    worst = max(results, key=lambda g: results[g][0])
    total, parts = results[worst]
    dither = max(dither_jitter(code["kfine"], g) for g in G_SET)
    branch_at_vs = math.sqrt(integrate(f, loglog(f, table_vs[:, 0], s_y_vs) / (2 * math.pi * f) ** 2 * weights(f, loop.G_TGT)[0]))

    s_y_dco = sum(s_y.values())
    l_1m = 10 * math.log10((F_OUT / f_noise[at_1m]) ** 2 * s_y_dco[at_1m] / 2)
    l_1m_k1 = 10 * math.log10((F_OUT / 1e6) ** 2 * (code["dlnf_dlni"] * op["mnd_gm"] / op["mnd_ids"] * vs_branch) ** 2 / 2)

    figures = [("jitter_ps", total)] + [(f"jitter_g{round(g * 100):03d}_ps", results[g][0]) for g in G_SET]
    figures += [("dco_ps", math.sqrt(sum(parts[s] ** 2 for s in SOURCES)))]
    figures += [("dco_without_gate_line_ps", math.sqrt(sum(parts[s] ** 2 for s in SOURCES if s != "gate_line")))]
    figures += [(f"{source}_ps", parts[source]) for source in SOURCES]
    figures += [("branch_g016_ps", results[loop.G_TGT][1]["branch"])]
    figures += [("tdc_ps", parts["tdc"]), ("refrx_ps", parts["refrx"]), ("divider_bound_ps", parts["divider"])]
    figures += [("dither_deterministic_ps", dither)]
    figures += [("worst_g", worst), ("f_mhz", code["f"] / 1e6), ("band", band), ("fine", fine),
                ("kfine_khz", code["kfine"] / 1e3), ("tau_ps", tau), ("dlnf_dlni", code["dlnf_dlni"]),
                ("dlnf_dlni_isf", a_n + a_p), ("dlnf_dlni_starvers", alpha * (a_n + a_p)), ("l_1mhz_dbc", l_1m), ("vs_branch_nv_1mhz", vs_branch * 1e9),
                ("vs_total_nv_1mhz", vs_all * 1e9), ("l_1mhz_branch_at_vs_dbc", l_1m_k1), ("branch_at_vs_g016_ps", branch_at_vs),
                ("refrx_edge_ps", sigma_rx * 1e12), ("refrx_slew_v_ns", slew_in * 1e-9), ("isf_scale", alpha),
                ("cpu_min", sum(runner.cpu.values()))]
    print(f"# noise at {corner}: jitter_ps and every figure below are estimates from simulated sensitivities "
          "and device noise (ngspice has no periodic noise analysis); the dither's jitter is deterministic and apart")
    for name, value in figures:
        scale_ps = 1e12 if name.endswith("_ps") and name not in ("refrx_edge_ps",) else 1
        print(f"{name} = {value * scale_ps:.6g}")
    log("CPU-minutes (one ngspice thread each): " + ", ".join(f"{k} {v:.2f}" for k, v in runner.cpu.items())
        + f"; total {sum(runner.cpu.values()):.2f}")

    np.savez(base / "spectra.npz", f=f_noise, **{f"s_y_{s}": s_y[s] for s in SOURCES}, f_band=f,
             **{f"s_t_{s}": s_t[s] for s in s_t}, worst=worst)
    if args.plot:
        command = f"python3 scripts/noise.py --corner {corner}" + (f" --folder {args.folder}" if args.folder else "")
        plot_by_source(base / "spectra.npz", args.plot, command)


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
