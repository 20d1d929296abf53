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


def module():
    spec = importlib.util.spec_from_file_location("known_noise_bench", ROOT / "scripts" / "noise.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


NB = module()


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


def test_starvers_scaled_only_where_they_mirror():
    # MPS1 (20 x 6.5/0.5 um) mirrors MPD (32 x 6.5/0.5 um); MNS1 (32 x 2/0.5 um) is copied, not scaled
    text = (ROOT / "spice" / "dco.spice").read_text()
    ratio, nmos = NB.starver_sizes(text)
    assert ratio == pytest.approx(5 / 8) and nmos == pytest.approx((2e-6, 0.5e-6, 32))
    with pytest.raises(SystemExit):
        NB.starver_sizes(text.replace("XMPD vp vp vdd vdd sg13_lv_pmos w=6.5u l=0.5u", "XMPD vp vp vdd vdd sg13_lv_pmos w=6.5u l=1u"))


def test_log_with_an_error_fails():
    text = (CASES / "noise_log_error.txt").read_text()
    with pytest.raises(SystemExit):
        NB.model.log_values(text, 0, "noise: failed")


def test_missing_waveform_fails():
    with pytest.raises(SystemExit):
        NB.read_columns(CASES / "noise_missing.dat", 3)
