# ============================================================================
# test_known_noise.py  known answers for the noise bench (scripts/noise.py)
# ============================================================================
import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "known"
F_OUT = 600e6


def module(name, script):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / script)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


NB = module("known_noise_bench", "noise.py")


def flat_case():
    data = np.loadtxt(CASES / "noise_flat.csv", delimiter=",", skiprows=2)
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------------------ spectra
def test_flat_spectrum_integrates_to_its_jitter():
    # -100 dBc/Hz over 10 kHz..20 MHz: phase variance 2 L (f2 - f1), 16.772 ps at 600 MHz
    f, l_dbc = flat_case()
    expected = math.sqrt(2e-10 * (2e7 - 1e4)) / (2 * math.pi * F_OUT)
    assert expected == pytest.approx(16.772e-12, rel=1e-4)
    assert NB.jitter_from_phase_noise(f, l_dbc, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_flat_spectrum_factor_two():
    # 3.01 dB more is twice the power: the jitter grows by sqrt(2), not 2
    f, l_dbc = flat_case()
    base = NB.jitter_from_phase_noise(f, l_dbc, F_OUT)
    assert NB.jitter_from_phase_noise(f, l_dbc + 10 * math.log10(2), F_OUT) == pytest.approx(base * math.sqrt(2), rel=1e-3)


def test_single_tone_gives_its_jitter():
    # a pair of -40 dBc sidebands is sinusoidal PM with beta = 0.02: rms time error beta / (sqrt(2) 2 pi f0)
    f = np.array([1e4, 2e7])
    quiet = np.full(2, -400.0)
    beta = 2 * 10 ** (-40 / 20)
    k = np.arange(200000)
    edges = beta / (2 * math.pi * F_OUT) * np.sin(2 * math.pi * 1e6 * k / F_OUT)
    assert NB.jitter_from_phase_noise(f, quiet, F_OUT, tones=[(1e6, -40.0)]) == pytest.approx(np.std(edges), rel=1e-3)
    assert np.std(edges) == pytest.approx(3.7513e-12, rel=1e-3)


def test_sampled_white_keeps_its_variance():
    # white time error of 1 ps rms, one sample a reference period, spreads flat up to f_ref / 2
    f = np.linspace(0, 20e6, 1001)
    assert NB.integrate(f, np.full(len(f), NB.sampled_white(1e-12))) == pytest.approx(1e-24, rel=1e-6)


# ------------------------------------------------------------------------------------------ loop
@pytest.mark.parametrize("g,f", [(0.16, 1e6), (0.12, 3e6), (0.20, 250e3)])
def test_loop_transfer_at_known_gain(g, f):
    z = cmath.exp(2j * math.pi * f / 40e6)
    big_l = g * (1 + (1 / 16) / (1 - 1 / z)) * z ** -2 / (1 - 1 / z)
    to_dco, to_ref = NB.weights(np.array([f]), g)
    assert to_ref[0] == pytest.approx(abs(big_l / (1 + big_l)) ** 2, rel=1e-9)
    assert to_dco[0] == pytest.approx(abs(1 / (1 + big_l)) ** 2, rel=1e-9)


def test_loop_transfer_value_at_one_megahertz():
    # at g = 0.16 (bandwidth 1.9 MHz) 1 MHz lies in the peaking: |H| 1.1317, |1 - H| 1.0044
    to_dco, to_ref = NB.weights(np.array([1e6]), 0.16)
    assert math.sqrt(to_ref[0]) == pytest.approx(1.1317, abs=2e-4)
    assert math.sqrt(to_dco[0]) == pytest.approx(1.0044, abs=2e-4)


def test_dco_noise_is_high_passed():
    # the DCO's noise reaches the output through |1 - H|^2: suppressed at 10 kHz, passed at 20 MHz
    to_dco, to_ref = NB.weights(np.array([1e4, 2e7]), 0.16)
    assert to_dco[0] < 1e-4 and to_ref[0] == pytest.approx(1, abs=1e-3)
    assert to_dco[1] > 0.5 and to_ref[1] < 0.3


def test_dither_scales_with_the_step():
    one = NB.dither_jitter(250e3, 0.16, periods=2048)
    assert NB.dither_jitter(500e3, 0.16, periods=2048) == pytest.approx(2 * one, rel=1e-6)
    # open loop the error is uniform over one step (K_fine T_ref / f_out / sqrt 12 = 3.0 ps); the loop
    # removes part of it below its bandwidth
    assert 1e-12 < one < 250e3 * 25e-9 / F_OUT / math.sqrt(12) * 1.5


# ------------------------------------------------------------------------------------------ inputs
def test_noise_output_read():
    names, table = NB.read_raw(CASES / "noise_ok_output.txt")
    totals = NB.device_totals(names)
    assert totals == {"xdco.xmnd": names.index("onoise_n.xdco.xmnd.nsg13_lv_nmos")}
    assert table[1, names.index("onoise_spectrum")] == pytest.approx(2e-8)
    assert NB.classify("xdco.xmnd") == "branch" and NB.classify("xdco.xmps2") == "starvers"
    assert NB.classify("xbias.xmn3c") == "gate_line" and NB.classify("xdco.xmnc") == "mirrors"
    assert NB.classify("xdco.xmpd") == "mirrors" and NB.classify("xmrs") == "other"
    assert NB.classify("xdco.xr1") == "gate_line" and NB.classify("xdco.xmbynd") == "gate_line"
    assert NB.classify("xdco.xmnf") == "gate_driver" and NB.classify("xdco.xmcg") == "gate_driver"
    assert NB.classify("xdco.xmni3") == "ring" and NB.classify("xdco.xnew") == "other"


@pytest.mark.parametrize("name", ["noise_missing_output.txt", "noise_garbled_output.txt"])
def test_missing_or_garbled_noise_output_fails(name):
    with pytest.raises(SystemExit):
        NB.read_raw(CASES / name)


def test_noise_output_without_devices_fails():
    names, _ = NB.read_raw(CASES / "noise_nodevices_output.txt")
    with pytest.raises(SystemExit):
        NB.device_totals(names)


def test_log_with_an_error_fails():
    text = (CASES / "noise_log_error.txt").read_text()
    with pytest.raises(SystemExit):
        NB.model.log_values(text, 0, "noise: failed")


def test_missing_waveform_fails():
    with pytest.raises(SystemExit):
        NB.read_columns(CASES / "noise_missing.dat", 3)


# ------------------------------------------------------------------------------------------ total
def test_total_is_the_rss_of_random_and_dither():
    assert NB.rss(3e-12, 4e-12) == pytest.approx(5e-12, rel=1e-12)
    assert NB.rss(12.3e-12, 6.26e-12) == pytest.approx(13.80e-12, rel=1e-3)


@pytest.mark.parametrize("order", [(0.12, 0.16, 0.20), (0.20, 0.16, 0.12)])
def test_worst_gain_picked_from_unequal_totals_in_both_orders(order):
    totals = {0.12: 11e-12, 0.16: 13e-12, 0.20: 12e-12}
    results = {g: dict(total=totals[g]) for g in order}
    assert NB.worst_gain(results) == 0.16


def test_worst_gain_stops_on_a_figure_that_is_not_a_number():
    with pytest.raises(SystemExit):
        NB.worst_gain({0.12: dict(total=1e-12), 0.16: dict(total=float("nan"))})


# ------------------------------------------------------------------------------------------ ISF weighting
def test_harmonics_of_a_known_function():
    phase = NB.phase_grid()
    values = 2.0 - 3.0 * np.cos(2 * math.pi * phase + 0.7) + 0.5 * np.sin(4 * math.pi * phase)
    assert NB.harmonic(values, 0) == pytest.approx(2.0, rel=1e-9)
    assert NB.harmonic(values, 1) == pytest.approx(3.0, rel=1e-9)
    assert NB.harmonic(values, 2) == pytest.approx(0.5, rel=1e-9)
    assert NB.harmonic(-values, 0) == pytest.approx(-2.0, rel=1e-9)


def test_periodic_interpolation_wraps():
    # samples of a triangle, none at phase 0: the wrap joins 0.9 to 1.1
    samples = [(0.1, 1.0), (0.5, 5.0), (0.9, 1.0), (1.3, 3.0)]
    values = NB.periodic(samples, np.array([0.0, 0.2, 0.3, 0.7]))
    assert values == pytest.approx([1.0, 2.0, 3.0, 3.0])
    with pytest.raises(SystemExit):
        NB.periodic(samples[:2], np.array([0.0]))


def test_white_weight_is_the_mean_of_h_squared_times_sid():
    # h = 1e3 s/C + 2e3 sin: mean h^2 = 1e6 + 2e6; sid flat 4e-23 A^2/Hz
    phase = NB.phase_grid()
    h = 1e3 + 2e3 * np.sin(2 * math.pi * phase)
    assert NB.white_weight(h, np.full(len(phase), 4e-23)) == pytest.approx(3e6 * 4e-23, rel=1e-9)
    # sid only where h is positive: half the sine's square and all of the mean's, weighted
    sid = np.where(np.sin(2 * math.pi * phase) > 0, 4e-23, 0.0)
    expected = np.mean(np.where(np.sin(2 * math.pi * phase) > 0, h ** 2, 0.0)) * 4e-23
    assert NB.white_weight(h, sid) == pytest.approx(expected, rel=1e-9)
    assert NB.white_weight(2 * h, sid) == pytest.approx(4 * expected, rel=1e-9)


def test_device_isf_is_source_less_drain():
    devices = {"mni2": ("x2", "x1", "sn2", "n"), "mns2": ("sn2", "vs", "vss", "n")}
    h = {"x2": np.full(NB.PHASE_GRID, 2.0), "sn2": np.full(NB.PHASE_GRID, 0.5)}
    assert NB.device_isf(devices, "mni2", h) == pytest.approx(np.full(NB.PHASE_GRID, -1.5))
    assert NB.device_isf(devices, "mns2", h) == pytest.approx(np.full(NB.PHASE_GRID, -0.5))


def netlist():
    text = (ROOT / "spice" / "dco.spice").read_text()
    return text[text.index(".subckt dco"):text.index(".ends") + 5]


def test_ring_devices_read_from_the_netlist():
    devices = NB.ring_devices(netlist())
    assert devices["mni1"] == ("x1", "x3", "sr1", "n") and devices["mps2"] == ("sp2", "vp", "vdd", "p")
    assert devices["mnr"] == ("sr1", "runl", "sn1", "n")
    assert NB.isf_nodes(devices) == ("x1", "x2", "x3", "sn1", "sn2", "sn3", "sp1", "sp2", "sp3", "sr1")
    with pytest.raises(SystemExit):
        NB.ring_devices(netlist().replace("XMNR ", "XMNRX "))


def test_gate_copy_feeds_each_gate_through_its_offset():
    fixture = (ROOT / "benches" / "noise" / "dco_fixture.spice").read_text()
    offsets, _ = NB.gate_schedule(NB.isf_nodes(NB.ring_devices(netlist())))
    text = NB.gate_subckt(netlist(), fixture, offsets)
    assert ".subckt dco_gate vdd vss ib" in text and text.count("\nvgo_") == len(NB.GATE_DEVICES)
    assert text.count("\nig_") == 10 and "\nig_sn2 0 xdco.sn2 pwl(0 0 " in text and " 1e-05 " in text.split("ig_sn2")[1]
    assert "XMNI2 x2 g_mni2 sn2 vss sg13_lv_nmos" in text and "vgo_mni2 g_mni2 x1 pwl(" in text
    assert "XMPS1 sp1 g_mps1 vdd vdd" in text and " 0.005 " in text.split("vgo_mps1")[1].split("\n")[0]
    assert "R1" not in NB.GATE_DEVICES and "XR1 nb ngf vss rppd w=0.5e-6 l=1800e-6" in text
    assert "dith out iout dco_gate\n" in text
    with pytest.raises(SystemExit):
        NB.gate_subckt(netlist(), fixture.replace("xdco ", "xdut "), offsets)


NODES = ("x1", "x2", "x3", "sn1", "sn2", "sn3", "sp1", "sp2", "sp3", "sr1")


def synthetic_gate_run(sensitivity, vdd=1.2, f0=600e6, step=5e-12):
    """out as a sine whose frequency follows each segment's offset times its sensitivity."""
    offsets, tstop = NB.gate_schedule(NODES)
    t = np.arange(0, tstop, step)
    y = np.zeros(len(t))
    for device, (start, stop, volts) in offsets.items():
        y[(t >= start + NB.GATE_RAMP) & (t < stop)] = sensitivity[device] * volts
    phase = 2 * math.pi * np.cumsum(f0 * (1 + y)) * step
    out = vdd / 2 * (1 + np.sin(phase))
    return np.column_stack([t, out, out]), offsets, tstop


def test_gate_sensitivities_recovered_with_sign():
    known = {d: (8.0 if d.startswith("mns") else -6.0 if d.startswith("mps") else 0.05 * (k + 1))
             for k, d in enumerate(NB.GATE_DEVICES)}
    known["mns2"] = 9.5
    known.update({f"i:{node}": -500.0 + 40.0 * k for k, node in enumerate(NODES)})
    data, offsets, tstop = synthetic_gate_run(known)
    found, before, after = NB.gate_sensitivities(data, offsets, tstop, 1.2)
    assert before == pytest.approx(600e6, rel=1e-5) and after == pytest.approx(600e6, rel=1e-5)
    for key in known:
        assert found[key] == pytest.approx(known[key], rel=2e-3, abs=2e-3 if not key.startswith("i:") else 0.5)


def test_cycle_bias_follows_the_phase_of_x1():
    # x1 rises through vdd/2 at phase 0; a quantity 1 + cos(2 pi phase) comes back on the grid
    period, step = 1 / 600e6, 2e-12
    t = np.arange(0, 20 * period, step)
    x1 = 0.6 * (1 + np.sin(2 * math.pi * t / period))
    value = 1 + np.cos(2 * math.pi * t / period)
    found = NB.cycle_bias(t, x1, value, 1.2, 18.5 * period)
    assert found == pytest.approx(1 + np.cos(2 * math.pi * NB.phase_grid()), abs=2e-3)
    with pytest.raises(SystemExit):
        NB.cycle_bias(t, x1, value, 1.2, 2.5 * period)


def test_garbled_gate_waveform_fails():
    with pytest.raises(SystemExit):
        NB.read_columns(CASES / "noise_gate_garbled.dat", 2)


# ------------------------------------------------------------------------------------------ injection check
NI = module("known_noise_inject", "noise_inject.py")


def modulated_rises(f0, tones, duration=2e-6):
    """Rise times of a carrier whose fractional frequency deviation is sum a sin + b cos a tone."""
    def phase(t):
        value = f0 * t
        for f, a, b in tones:
            value += f0 * (a * (1 - np.cos(2 * math.pi * f * t)) + b * np.sin(2 * math.pi * f * t)) / (2 * math.pi * f)
        return value
    def rate(t):
        return f0 * (1 + sum(a * np.sin(2 * math.pi * f * t) + b * np.cos(2 * math.pi * f * t) for f, a, b in tones))
    k = np.arange(1, int(duration * f0))
    t = k / f0
    for _ in range(6):
        t = t - (phase(t) - k) / rate(t)
    return t


def test_fm_fit_recovers_two_tones_with_sign():
    rises = modulated_rises(600e6, [(1e6, -1.0e-3, 0.0), (5.03e6, 0.3e-3, 0.6e-3)])
    (a1, b1), (a2, b2) = NI.fm_fit(rises, (1e6, 5.03e6))
    assert a1 == pytest.approx(-1.0e-3, rel=1e-3) and abs(b1) < 1e-6
    assert a2 == pytest.approx(0.3e-3, rel=3e-3) and b2 == pytest.approx(0.6e-3, rel=3e-3)


def test_fm_fit_refuses_too_few_or_unordered_crossings():
    with pytest.raises(SystemExit):
        NI.fm_fit(np.arange(10) * 1.6e-9, (1e6,))
    rises = modulated_rises(600e6, [(1e6, 1e-3, 0.0)], duration=0.2e-6)
    with pytest.raises(SystemExit):
        NI.fm_fit(rises[::-1], (1e6,))


def test_prediction_of_a_current_beside_a_device():
    # h(sn2) = 400 + 300 cos (s/C), h(sp2) = -100: beside MNS2 (out of sn2) the mean 400 with its sign,
    # near the carrier half the first harmonic; beside MPS2 (into sp2) -h(sp2)
    phases = (np.arange(12) + 0.5) / 12
    isf = {"samples": {"sn2": [(p, 400 + 300 * math.cos(2 * math.pi * p)) for p in phases],
                       "sp2": [(p, -100.0) for p in phases], "x2": [(p, 0.0) for p in phases]}}
    slow, near = NI.predictions(isf, "mns2", None)
    assert slow.real == pytest.approx(400, rel=1e-9) and near == pytest.approx(150 * 0.977, rel=0.01)
    slow, near = NI.predictions(isf, "mps2", None)
    assert slow.real == pytest.approx(100, rel=1e-9) and near == pytest.approx(0, abs=1e-9)
    slow, _ = NI.predictions(isf, "mni2", None)
    assert slow.real == pytest.approx(-400, rel=1e-9)


def test_prediction_at_vs_from_the_probe():
    isf = {"kn": 8.0, "kp": 0.5}
    ac = {"vs1_re": 100.0, "vs1_im": -10.0, "vp1_re": -40.0, "vp1_im": 2.0}
    slow, near = NI.predictions(isf, "vs", ac)
    assert slow == pytest.approx(complex(8 * 100 + 0.5 * 40, -8 * 10 - 0.5 * 2)) and near == 0


@pytest.mark.parametrize("text", [None, "{\"corner\": \"tt\", \"band\": 7", "{\"corner\": \"tt\"}"])
def test_injection_check_stops_on_a_missing_or_garbled_bench_file(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "isf.json").write_text(text)
    monkeypatch.setattr("sys.argv", ["noise_inject.py", "--bench", str(tmp_path), "--folder", str(tmp_path / "runs")])
    with pytest.raises(SystemExit):
        NI.main()


def test_bessel_j0_known_values():
    assert NI.bessel_j0(0.0) == 1.0
    assert NI.bessel_j0(0.6) == pytest.approx(0.9120049, rel=1e-6)
    assert NI.bessel_j0(2.404825557695773) == pytest.approx(0.0, abs=1e-9)
    assert NI.bessel_j0(-0.6) == NI.bessel_j0(0.6)


def test_near_carrier_line_loses_j0_of_the_slow_tones_index():
    # a beat at 5 MHz whose phase carries beta sin(2 pi 1 MHz t): its 5 MHz line has J0(beta) of the amplitude
    t = np.arange(0, 4e-6, 1 / 600e6)
    beta = 0.6
    y = 1e-3 * np.sin(2 * math.pi * 5e6 * t - beta * np.sin(2 * math.pi * 1e6 * t))
    line = 2 * abs(np.mean(y * np.exp(-2j * math.pi * 5e6 * t)))
    assert line / 1e-3 == pytest.approx(NI.bessel_j0(beta), rel=1e-3)


def test_probe_closure_against_the_code_change():
    # kn 8.5 /V over 10 mV of vs and kp 0.13 /V over -20 mV of vp give 0.0876 against ln f's 0.0876
    assert NB.probe_closure(8.5, 0.13, 10e-3, -20e-3, 0.0876) == pytest.approx(1.0, abs=1e-3)
    assert NB.probe_closure(8.5, -1.2, 10e-3, -20e-3, 0.061) == pytest.approx(1.0, abs=2e-3)
    with pytest.raises(SystemExit):
        NB.probe_closure(8.5, 0.13, 10e-3, -20e-3, 2 * 0.0876)
    with pytest.raises(SystemExit):
        NB.probe_closure(8.5, -0.13, 10e-3, -20e-3, 0.0876)
    with pytest.raises(SystemExit):
        NB.probe_closure(-8.5, 0.13, -10e-3, -20e-3, 0.0876)
