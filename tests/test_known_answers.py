# ============================================================================
# test_known_answers.py  known answers for the model's fits and loop
# ============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "known"
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("wardco_model", ROOT / "scripts" / "model.py")


# ---------------------------------------------------------------------------------------------- DCO table
# The cases' DCO is f = 400 + 20 b + 0.12 x - 0.0001 x^2 MHz (band b, fine x), and the
# start latency at fine 255 is 300 + 10 b ps.
def parabola_mhz(band, fine):
    return 400 + 20 * band + 0.12 * fine - 0.0001 * fine * fine


def linear_table(step_mhz=0.1):
    """f = 400 + 20 b + step x MHz, exactly a parabola with no square term."""
    return [((400 + 20 * b) * 1e6, (400 + 20 * b + 128 * step_mhz) * 1e6, (400 + 20 * b + 255 * step_mhz) * 1e6)
            for b in range(16)]


def test_dco_table_reads_the_three_codes_and_the_latency():
    table, meas, lat = model.dco_table(CASES / "model_dco.csv")
    assert len(table) == 16 and len(lat) == 16
    assert table[3] == pytest.approx((460.0e6, 473.7216e6, 484.0975e6), rel=1e-9)
    assert meas[(15, 255)] == pytest.approx(724.0975e6, rel=1e-9)
    assert sorted(lat)[0] == pytest.approx((424.0975e6, 300e-12), rel=1e-9)
    assert sorted(lat)[-1] == pytest.approx((724.0975e6, 450e-12), rel=1e-9)


@pytest.mark.parametrize("name", ["model_dco_short.csv", "model_dco_nolatency.csv"])
def test_dco_table_refuses_an_incomplete_csv(name):
    with pytest.raises(SystemExit) as stop:
        model.dco_table(CASES / name)
    assert stop.value.code not in (0, None)


def test_dco_table_refuses_a_garbled_frequency():
    with pytest.raises(ValueError):
        model.dco_table(CASES / "model_dco_garbled.csv")


def test_dco_table_refuses_a_missing_csv(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.dco_table(tmp_path / "model_dco.csv")


# ---------------------------------------------------------------------------------------------- parabola
def test_f_model_passes_through_the_measured_codes():
    table, _, _ = model.dco_table(CASES / "model_dco.csv")
    for band in (0, 7, 15):
        for fine in (0, 128, 255):
            assert model.f_model(table, band, fine) == pytest.approx(parabola_mhz(band, fine) * 1e6, rel=1e-9)


def test_f_model_between_the_codes():
    # 400 + 20 * 2 + 0.12 * 64 - 0.0001 * 64^2 = 447.2704 MHz
    table, _, _ = model.dco_table(CASES / "model_dco.csv")
    assert model.f_model(table, 2, 64) == pytest.approx(447.2704e6, rel=1e-9)
    # 400 + 0.12 * 200 - 0.0001 * 200^2 = 420.0 MHz
    assert model.f_model(table, 0, 200) == pytest.approx(420.0e6, rel=1e-9)


def test_kfine_model_is_the_slope():
    # 0.12 - 2 * 0.0001 * 64 = 0.1072 MHz a LSB; at 200: 0.08 MHz a LSB
    table, _, _ = model.dco_table(CASES / "model_dco.csv")
    assert model.kfine_model(table, 5, 64) == pytest.approx(107.2e3, rel=1e-6)
    assert model.kfine_model(table, 5, 200) == pytest.approx(80.0e3, rel=1e-6)


def test_kfine_model_keeps_the_sign_of_a_falling_band():
    # f = 500 - 0.2 x MHz: the slope is -200 kHz a LSB
    table = [(500e6, 474.4e6, 449e6)] * 16
    assert model.kfine_model(table, 0, 100) == pytest.approx(-200e3, rel=1e-9)


# ---------------------------------------------------------------------------------------------- latency fit
LN2 = math.log(2)


def latency_case(extra_b15=0.0):
    """Band b at 400 + 20 b MHz, latency 100 ps + 0.1 / f_b + 5 ps |b - 7|; band 7 is the least."""
    table = [(0.0, 0.0, (400 + 20 * b) * 1e6) for b in range(16)]
    lat = [(f, 100e-12 + 0.1 / f + 5e-12 * abs(b - 7)) for b, (_, _, f) in enumerate(table)]
    lat[15] = (lat[15][0], lat[15][1] + extra_b15)
    return table, lat


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_latency_fit_takes_the_least_band_in_either_order(order):
    table, lat = latency_case()
    if order == "reversed":
        lat = lat[::-1]
    td, phis = model.latency_fit(table, lat)
    # td ln2 = 100 ps
    assert td == pytest.approx(100e-12 / LN2, rel=1e-9)
    # phis_b = 0.9 - 5 ps |b - 7| f_b
    assert phis[7] == pytest.approx(0.9, abs=1e-9)
    assert phis[0] == pytest.approx(0.9 - 35e-12 * 400e6, abs=1e-9)
    assert phis[15] == pytest.approx(0.9 - 40e-12 * 700e6, abs=1e-9)


def test_latency_fit_reproduces_every_latency():
    table, lat = latency_case()
    td, phis = model.latency_fit(table, lat)
    for b, (f, latency) in enumerate(lat):
        assert td * LN2 + (1 - phis[b]) / f == pytest.approx(latency, rel=1e-9)


def test_latency_fit_clips_the_stopped_phase():
    # 1 ns more at band 15: 0.872 - 1e-9 * 700e6 < 0.55
    table, lat = latency_case(extra_b15=1e-9)
    _, phis = model.latency_fit(table, lat)
    assert phis[15] == pytest.approx(0.55, abs=1e-12)


def test_latency_fit_has_a_floor_of_20_ps():
    table = [(0.0, 0.0, (400 + 20 * b) * 1e6) for b in range(16)]
    lat = [(f, 0.1 / f + 5e-12) for _, _, f in table]
    td, phis = model.latency_fit(table, lat)
    assert td == pytest.approx(20e-12, rel=1e-9)
    assert max(phis) == pytest.approx(0.9, abs=1e-12)


# ---------------------------------------------------------------------------------------------- band search
def test_locked_fine_on_a_line():
    # 505 MHz in band 5 (500 + 0.1 x MHz): x = 50
    assert model.locked_fine(linear_table(), 5, 505e6) == pytest.approx(50.0, abs=1e-9)


def test_locked_fine_clips_at_the_rails():
    table = linear_table()
    assert model.locked_fine(table, 5, 490e6) == 0.0
    assert model.locked_fine(table, 5, 530e6) == 255.0


@pytest.mark.parametrize("target, band, fine", [
    (505e6, 5, 50.0),      # f(b, 32) = 403.2 + 20 b <= 505: band 5
    (523e6, 5, 230.0),     # band 5 still, 230 is inside the rails
    (524.5e6, 6, 45.0),    # band 6 reaches 524.5 at its code 32
])
def test_search_band_picks_the_largest_band_below(target, band, fine):
    found = model.search_band(linear_table(), target)
    assert found[0] == band and found[1] == pytest.approx(fine, abs=1e-9)


def test_search_band_moves_up_from_the_top_rail():
    # band_fine 250: f(b, 250) = 425 + 20 b <= 530 gives band 5 at its top; band 6 makes it at x = 100
    band, fine = model.search_band(linear_table(), 530e6, band_fine=250)
    assert band == 6 and fine == pytest.approx(100.0, abs=1e-9)


def test_search_band_moves_down_from_the_bottom_rail():
    # band_fine 5: f(b, 5) = 400.5 + 20 b <= 521 gives band 6 at x = 10; band 5 makes it at x = 210
    band, fine = model.search_band(linear_table(), 521e6, band_fine=5)
    assert band == 5 and fine == pytest.approx(210.0, abs=1e-9)


# ---------------------------------------------------------------------------------------------- plant gain
def test_plant_gain():
    # 1 MHz a LSB * 25 ns / (600 MHz * 20 ps) = 0.025 / 0.012
    assert loop.plant_gain(1e6, 600e6, 20e-12) == pytest.approx(0.025 / 0.012, rel=1e-12)


def test_plant_gain_scales_inversely_with_tau_and_f_out():
    # 0.5 MHz a LSB * 25 ns / (320 MHz * 10 ps) = 0.0125 / 0.0032
    assert loop.plant_gain(0.5e6, 320e6, 10e-12) == pytest.approx(0.0125 / 0.0032, rel=1e-12)


# ---------------------------------------------------------------------------------------------- probe fit
def filter_response(kp, e, lag=1, start=100.0):
    """The logic's filter: acc += Kp/16 e[k] first, then x[k + lag] = acc + Kp e[k]."""
    x = [start] * len(e)
    acc = start
    for k in range(len(e) - lag):
        acc += kp / 16 * e[k]
        x[k + lag] = acc + kp * e[k]
    return x


PROBE = [0] * 10 + [3] * 8 + [-2] * 12 + [1] * 6 + [0] * 44


@pytest.mark.parametrize("kp, lag", [(0.3, 1), (0.125, 1), (0.3, 2)])
def test_kp_from_probe_recovers_the_filter_gain(kp, lag):
    xs = filter_response(kp, PROBE, lag)
    found, resid = loop.kp_from_probe([16 + e for e in PROBE], xs, lag=lag)
    assert found == pytest.approx(kp, rel=1e-6)
    assert resid < 1e-6


def test_kp_from_probe_keeps_the_sign_of_the_error():
    # codes below 16 for the same response: the filter pushes the other way
    xs = filter_response(0.3, PROBE)
    found, _ = loop.kp_from_probe([16 - e for e in PROBE], xs)
    assert found == pytest.approx(-0.3, rel=1e-6)


def test_kp_from_probe_refuses_unequal_lists():
    with pytest.raises(ValueError):
        loop.kp_from_probe([16 + e for e in PROBE], filter_response(0.3, PROBE)[:60])


@pytest.mark.xfail(strict=True, reason="kp_from_probe returns Kp = 0 for an empty probe instead of raising")
def test_kp_from_probe_refuses_an_empty_probe():
    with pytest.raises((ValueError, SystemExit)):
        loop.kp_from_probe([], [])


@pytest.mark.xfail(strict=True, reason="kp_from_probe returns Kp = 0 when the probe never moved the TDC code")
def test_kp_from_probe_refuses_a_probe_that_never_moved():
    with pytest.raises((ValueError, SystemExit)):
        loop.kp_from_probe([16] * 80, list(np.linspace(100.0, 101.0, 80)))


# ---------------------------------------------------------------------------------------------- transfer
# With rho = 0 and d = 0, H = g / ((1 + g) - z^-1), so |H|^2 = g^2 / ((1 + g)^2 + 1 - 2 (1 + g) cos w).
# The -3 dB point has cos w = ((1 + g)^2 + 1 - 2 g^2) / (2 (1 + g)).
def test_transfer_first_order_at_half_the_reference():
    # w = pi, g = 1: |H| = 1 / 3
    assert loop.transfer([20e6], 1.0, rho=0.0, d=0)[0] == pytest.approx(1 / 3, rel=1e-9)


def test_transfer_type_two_against_its_equation():
    # H = g (1 - z^-1 + rho) z^-d / ((1 - z^-1)^2 + g (1 + rho - z^-1) z^-d), at 3 MHz, g = 0.16
    zi = np.exp(-2j * math.pi * 3e6 / 40e6)
    g, rho = 0.16, 1 / 16
    h = g * (1 - zi + rho) * zi ** 2 / ((1 - zi) ** 2 + g * (1 + rho - zi) * zi ** 2)
    assert loop.transfer([3e6], g)[0] == pytest.approx(abs(h), rel=1e-9)


@pytest.mark.parametrize("g, cos_w", [(1.0, 0.75), (0.5, 11 / 12)])
def test_bw_first_order(g, cos_w):
    bw, peak = loop.bw_peaking(g, rho=0.0, d=0)
    assert bw == pytest.approx(math.acos(cos_w) / (2 * math.pi) * 40.0, rel=1e-4)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_bw_peaking_with_delay():
    # rho = 0, d = 1: H = g / (z - 1 + g), so g = 0.5 peaks at w = 0 and falls 3 dB at cos w = 3/4
    bw, peak = loop.bw_peaking(0.5, rho=0.0, d=1)
    assert bw == pytest.approx(math.acos(0.75) / (2 * math.pi) * 40.0, rel=1e-4)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_bw_peaking_without_a_3db_point_raises():
    # rho = 0, d = 1, g = 1.2: |H| rises from 1 to 1.2 / 0.8 at f_ref / 2
    with pytest.raises(ValueError):
        loop.bw_peaking(1.2, rho=0.0, d=1)


def test_peaking_of_the_type_two_loop_against_its_equation():
    g, rho = 0.16, 1 / 16
    f = np.linspace(1e3, 20e6, 40001)
    zi = np.exp(-2j * math.pi * f / 40e6)
    h = np.abs(g * (1 - zi + rho) * zi ** 2 / ((1 - zi) ** 2 + g * (1 + rho - zi) * zi ** 2))
    k = np.nonzero(h < 1 / math.sqrt(2))[0][0]
    bw, peak = loop.bw_peaking(g)
    assert peak == pytest.approx(20 * math.log10(h.max()), abs=0.01)
    assert f[k - 1] / 1e6 <= bw <= f[k] / 1e6


@pytest.mark.xfail(strict=True, reason="bw_peaking interpolates with f[-1] when |H| is below -3 dB at its first point")
def test_bw_peaking_of_a_loop_slower_than_its_grid():
    # g = 1e-6 puts the bandwidth near g f_ref / (2 pi) = 6 Hz, below the 1 kHz grid start
    with pytest.raises(ValueError):
        loop.bw_peaking(1e-6)


@pytest.mark.xfail(strict=True, reason="bw_peaking gives a bandwidth for an unstable loop (negative g)")
def test_bw_peaking_refuses_a_swapped_gain():
    with pytest.raises(ValueError):
        loop.bw_peaking(-0.16)


# ---------------------------------------------------------------------------------------------- stability
# d = 1: z^2 + (g (1 + rho) - 2) z + (1 - g) has both roots inside for 0 < g < 4 / (2 + rho).
def test_stability_limit_with_one_cycle_of_delay():
    limit = 4 / (2 + 1 / 16)
    assert loop.stable(limit - 0.01, d=1)
    assert not loop.stable(limit + 0.01, d=1)


def test_stability_refuses_a_swapped_gain():
    # d = 0: the sum of the coefficients is g rho, negative for g < 0
    assert loop.stable(0.1, d=0)
    assert not loop.stable(-0.1, d=0)


# ---------------------------------------------------------------------------------------------- TDC INL
def test_inl_table_of_a_straight_line_is_zero():
    assert model.inl_table([-300.0 + 18.0 * k for k in range(32)]) == pytest.approx([0.0] * 32, abs=1e-12)


def test_inl_table_of_a_parity_offset():
    # odd flops 9 ps late on an 18-ps line: +-0.25 LSB about a line shifted and tilted by the pattern
    thresholds = [18.0 * k + (9.0 if k % 2 else 0.0) for k in range(32)]
    slope, intercept = np.polyfit(range(32), thresholds, 1)
    expected = [(t - intercept - slope * k) / slope for k, t in enumerate(thresholds)]
    found = model.inl_table(thresholds)
    assert found == pytest.approx(expected, abs=1e-9)
    assert found[15] - 0.5 * (found[14] + found[16]) == pytest.approx(9.0 / slope, abs=1e-9)


def test_tdc_thresholds_take_each_flops_tap_and_aperture():
    taps = [20.0 * (k + 1) for k in range(32)]
    found = model.tdc_thresholds({"tap_ps": taps, "thr15_ps": [250.0], "thr16_ps": [330.0]})
    # odd aperture: tap 13 (280) - 250 = 30; even aperture: tap 16 (340) - 330 = 10
    assert found[0] == pytest.approx(20.0 - 10.0)
    assert found[1] == pytest.approx(0.0 - 30.0)
    assert found[15] == pytest.approx(280.0 - 30.0)
    assert found[16] == pytest.approx(340.0 - 10.0)


def test_tdc_thresholds_refuse_a_short_line():
    with pytest.raises(SystemExit):
        model.tdc_thresholds({"tap_ps": [1.0] * 31, "thr15_ps": [0.0], "thr16_ps": [0.0]})


# ---------------------------------------------------------------------------------------------- model lines
GATE = dict(eps=1.2e-3, tb=25e-9, tf=80e-6, ts=1.4e-9, kick=0.1)


def test_gate_figures_take_the_bench_units():
    dco = {"byp_offset_pct": 0.12, "tau_bypassed_ns": 25.0, "tau_filtered_us": 80.0, "settle_tau_ps": 1400.0}
    found = model.gate_figures(dco, {"dith_kick_64_lsb_600": 0.1})
    assert found == pytest.approx(GATE)


def test_model_lines_read_back_as_blocks():
    table = linear_table()
    text = "\n".join(["* head", *model.dco_model_lines(table, 1e-9, [0.6] * 16, GATE),
                      *model.tdc_model_lines(18e-12, 17.1, [0.01 * k for k in range(32)]),
                      ".model divm wardco_divider extra=1 tdel=3.6e-10", ".param held_band=7"])
    blocks = model.model_blocks(text)
    assert sorted(blocks) == ["dcom", "divm", "tdcm"]
    assert len(blocks["dcom"]) == 17 and len(blocks["tdcm"]) == 5 and len(blocks["divm"]) == 1
    assert "eps=0.0012 tb=2.5e-08 tf=8e-05 ts=1.4e-09 kick=0.1" in blocks["dcom"][0]
    assert "inl31=0.3100" in blocks["tdcm"][-1]
    lb = load("wardco_loop_bench", ROOT / "scripts" / "loop_bench.py")
    found = lb.table_from_text("\n".join(blocks["dcom"]))
    assert [f for row in found for f in row] == pytest.approx([f for row in table for f in row])
