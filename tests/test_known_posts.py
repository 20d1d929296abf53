# ============================================================================
# test_known_posts.py  known answers for the benches' post scripts
# ============================================================================
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "known"
VDD = 1.2
P600 = 1 / 600e6
EDGE = 20e-12


def script(name):
    spec = importlib.util.spec_from_file_location(f"known_{name}", ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post(block):
    return script(f"post_{block}")


def level(t, pulses):
    """vdd inside each (rise, fall) pulse, 0 outside, with 20 ps linear edges centred on the times."""
    for rise, fall in pulses:
        if rise - EDGE / 2 <= t <= fall + EDGE / 2:
            up = min(1.0, (t - rise) / EDGE + 0.5)
            down = min(1.0, (fall - t) / EDGE + 0.5)
            return VDD * max(0.0, min(up, down))
    return 0.0


def samples(stop, step=5e-12):
    return [k * step for k in range(int(stop / step) + 1)]


def refuses(call):
    """The call must raise; a SystemExit must carry a non-zero code."""
    with pytest.raises(BaseException) as raised:
        call()
    return raised


# ---------------------------------------------------------------------------------------------- bias
BIAS_VALUES = {"i_dco_a": [10e-6], "i_det_a": [2e-6], "i_fix_a": [-10.2e-6], "i_low_a": [-9.7e-6],
               "v_dco": [0.61], "v_det": [0.55], "i_vdd_a": [-50e-6], "v_vdd": [1.2]}


def bias_folder(tmp_path, name="bias_start.dat"):
    shutil.copy(CASES / name, tmp_path / "bias_start.dat")
    return tmp_path


def test_bias_start_time_and_power(tmp_path):
    # i_dco is last outside 10 uA +- 2 % at 2 us; i_det settles at once
    found = post("bias").figures(bias_folder(tmp_path), BIAS_VALUES, "tt")
    assert found["t_start_us"] == pytest.approx(2.0, rel=1e-9)
    assert found["power_uw"] == pytest.approx(60.0, rel=1e-9)
    assert found["i_dco_fixed_ua"] == pytest.approx(10.2, rel=1e-9)


@pytest.mark.parametrize("fixed, low", [(-10.2e-6, -9.7e-6), (-9.7e-6, -10.2e-6)])
def test_bias_load_shift_takes_the_worse_load_in_either_order(tmp_path, fixed, low):
    # |10 - 9.7| / 9.7 = 3.0928 % beats |10 - 10.2| / 10.2 = 1.9608 %
    values = dict(BIAS_VALUES, i_fix_a=[fixed], i_low_a=[low])
    found = post("bias").figures(bias_folder(tmp_path), values, "tt")
    assert found["load_shift_pct"] == pytest.approx(0.3 / 9.7 * 100, rel=1e-9)


def test_bias_start_time_takes_the_later_current(tmp_path):
    # i_det at 2.5 uA until 3 us, then 2 uA: it settles last
    rows = "time i_dco i_det\n0 0 0\n1e-6 5e-6 2.5e-6\n2e-6 10.5e-6 2.5e-6\n3e-6 9.9e-6 2.5e-6\n4e-6 10e-6 2e-6\n"
    (tmp_path / "bias_start.dat").write_text(rows)
    assert post("bias").figures(tmp_path, BIAS_VALUES, "tt")["t_start_us"] == pytest.approx(3.0, rel=1e-9)


def test_bias_refuses_a_missing_wave(tmp_path):
    refuses(lambda: post("bias").figures(tmp_path, BIAS_VALUES, "tt"))


@pytest.mark.xfail(strict=True, reason="post_bias reports t_start_us = 0 for a bias_start.dat with no rows")
def test_bias_refuses_an_empty_wave(tmp_path):
    refuses(lambda: post("bias").figures(bias_folder(tmp_path, "bias_start_empty.dat"), BIAS_VALUES, "tt"))


# ---------------------------------------------------------------------------------------------- clkgate
def clkgate_folder(tmp_path, short_first, late_pulse=False, runt=False):
    """clk at 600 MHz; en high from 2.1 to 8.1 periods; out passes clk rises 4..9, 50 ps late, one of
    them (the first or the last) only 0.3 of a period wide. rst_n is low to 0.3 periods, and falls again
    at 9.06 periods, inside out's last pulse, until 11.5; LATE_PULSE adds a pulse at clk rise 10, RUNT a
    swing to 0.4 V at clk rise 10."""
    clk = [(k * P600, (k + 0.5) * P600) for k in range(12)]
    out = [(k * P600 + 50e-12, (k + 0.5) * P600 + 50e-12) for k in range(4, 10)]
    short = 0 if short_first else -1
    out[short] = (out[short][0], out[short][0] + 0.3 * P600)
    if late_pulse:
        out.append((10 * P600 + 50e-12, 10.5 * P600 + 50e-12))
    en = [(2.1 * P600, 8.1 * P600)]
    rst = [(0.3 * P600, 9.06 * P600), (11.5 * P600, 13 * P600)]
    bump = (lambda t: 0.4 * max(0.0, 1 - abs(t - 10.1 * P600) / 50e-12)) if runt else (lambda t: 0.0)
    rows = [f"{t:.6e} {level(t, clk):.6f} {level(t, en):.6f} {level(t, out) + bump(t):.6f} {level(t, rst):.6f}"
            for t in samples(12 * P600)]
    (tmp_path / "clkgate_wave.dat").write_text("\n".join(rows) + "\n")
    return tmp_path


@pytest.mark.parametrize("short_first", [True, False])
def test_clkgate_narrowest_pulse_in_either_order(tmp_path, short_first):
    found = post("clkgate").figures(clkgate_folder(tmp_path, short_first), {"vdd_v": [VDD]}, "tt")
    assert found["min_pulse_pct"] == pytest.approx(30.0, abs=0.01)
    # clk rises 3 and 4 after en rose; one pulse (rise 9) after en fell
    assert found["latency_on_cycles"] == 2
    assert found["latency_off_cycles"] == 1
    assert found["out_pulses"] == 6
    # the pulse in progress at rst_n's fall completes, and nothing follows it
    assert found["powerup_pulses"] == 0
    assert found["reset_edges"] == 0
    assert found["reset_min_pulse_pct"] == pytest.approx(50.0 if short_first else 30.0, abs=0.01)
    assert found["reset_runts"] == 0
    assert found["reset_lag_ps"] == pytest.approx(0.06 * P600 * 1e12, abs=0.5)


def test_clkgate_counts_a_pulse_after_reset(tmp_path):
    found = post("clkgate").figures(clkgate_folder(tmp_path, True, late_pulse=True), {"vdd_v": [VDD]}, "tt")
    assert found["reset_edges"] == 2


def test_clkgate_counts_a_runt_after_reset(tmp_path):
    found = post("clkgate").figures(clkgate_folder(tmp_path, True, runt=True), {"vdd_v": [VDD]}, "tt")
    assert found["reset_edges"] == 0
    assert found["reset_runts"] == 1


def test_clkgate_refuses_a_wave_without_reset(tmp_path):
    clk = [(k * P600, (k + 0.5) * P600) for k in range(12)]
    out = [(k * P600 + 50e-12, (k + 0.5) * P600 + 50e-12) for k in range(4, 10)]
    en = [(2.1 * P600, 8.1 * P600)]
    rows = [f"{t:.6e} {level(t, clk):.6f} {level(t, en):.6f} {level(t, out):.6f}" for t in samples(12 * P600)]
    (tmp_path / "clkgate_wave.dat").write_text("\n".join(rows) + "\n")
    refuses(lambda: post("clkgate").figures(tmp_path, {"vdd_v": [VDD]}, "tt"))


def test_clkgate_refuses_a_flat_output(tmp_path):
    clk = [(k * P600, (k + 0.5) * P600) for k in range(12)]
    en = [(2.1 * P600, 8.1 * P600)]
    rows = [f"{t:.6e} {level(t, clk):.6f} {level(t, en):.6f} 0" for t in samples(12 * P600)]
    (tmp_path / "clkgate_wave.dat").write_text("\n".join(rows) + "\n")
    refuses(lambda: post("clkgate").figures(tmp_path, {"vdd_v": [VDD]}, "tt"))


def test_clkgate_refuses_a_missing_wave(tmp_path):
    refuses(lambda: post("clkgate").figures(tmp_path, {"vdd_v": [VDD]}, "tt"))


# ---------------------------------------------------------------------------------------------- refrx
def refrx_folder(tmp_path, pulses):
    rows = [f"{t:.6e} {level(t, pulses):.6f}" for t in samples(500e-9, step=50e-12)]
    (tmp_path / "refrx_clock.dat").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_refrx_one_edge_a_cycle(tmp_path):
    clock = [(k * 25e-9 + 2e-9, k * 25e-9 + 14.5e-9) for k in range(21)]
    found = post("refrx").figures(refrx_folder(tmp_path, clock), {"vdd_v": [VDD]}, "tt")
    assert found["edges_per_cycle"] == pytest.approx(1.0)


def test_refrx_double_edges(tmp_path):
    # a 1 ns glitch low after each rise: two full edges a cycle
    clock = []
    for k in range(21):
        start = k * 25e-9 + 2e-9
        clock += [(start, start + 3e-9), (start + 4e-9, start + 12.5e-9)]
    found = post("refrx").figures(refrx_folder(tmp_path, clock), {"vdd_v": [VDD]}, "tt")
    assert found["edges_per_cycle"] == pytest.approx(2.0)


def test_refrx_flat_clock_has_no_edge(tmp_path):
    found = post("refrx").figures(refrx_folder(tmp_path, []), {"vdd_v": [VDD]}, "tt")
    assert found["edges_per_cycle"] == 0.0


def test_refrx_refuses_a_missing_wave(tmp_path):
    refuses(lambda: post("refrx").figures(tmp_path, {"vdd_v": [VDD]}, "tt"))


# ---------------------------------------------------------------------------------------------- tdc
def tdc_values(thr15):
    """Taps at 20 (k + 1) ps, thresholds that make every flop sample 20 k ps (thr15 = 300) and a code
    line of 1/20 code a ps through code 11 at zero delay."""
    delays = [0, 50, 100, 200, 300, 700]
    return {"tap_ps": [20.0 * (k + 1) for k in range(32)], "thr15_ps": [thr15], "thr16_ps": [320.0],
            "dly_ps": delays, "code": [min(11 + d / 20, 32) for d in delays],
            "code_held": [16], "code_after": [16], "code_lock": [16], "code_captured": [17],
            "code16": [27], "code_early": [0], "code_late": [32], "q_worst_v": [0.05],
            "power_uw": [120.0], "line_reset_ns": [1.5]}


def test_tdc_tau_and_offset():
    found = post("tdc").figures(".", tdc_values(300.0), "tt")
    assert found["tau_ps"] == pytest.approx(20.0, rel=1e-9)
    assert found["code_at_zero_delay"] == pytest.approx(11.0, abs=1e-9)
    assert found["tau_line_ps"] == pytest.approx(620 / 31, rel=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["lock_shift_codes"] == 1


@pytest.mark.parametrize("thr15, sign", [(305.0, 1), (295.0, -1)])
def test_tdc_parity_offset_and_dnl(thr15, sign):
    # odd flops sample 5 ps late (or early): steps of 25 and 15 ps over a span of 625 (or 615) ps
    found = post("tdc").figures(".", tdc_values(thr15), "tt")
    span = 620 + 5 * sign
    assert found["parity_offset_lsb"] == pytest.approx(sign * 5 * 31 / span, rel=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(max(1 - 15 * 31 / span, 25 * 31 / span - 1), rel=1e-9)


def test_tdc_refuses_a_short_tap_list():
    values = tdc_values(300.0)
    values["tap_ps"] = values["tap_ps"][:31]
    refuses(lambda: post("tdc").figures(".", values, "tt"))


# ---------------------------------------------------------------------------------------------- dco
def dco_values():
    """f = 300 + 20 b + 0.1 x MHz; a code step at 50 ns moves the period from 1.6 to 1.7 ns."""
    codes = [(b, c) for b in range(16) for c in (0, 48, 207, 255)]
    edges = [0.0]
    for period in [1.6] * 20 + [1.62, 1.65, 1.68] + [1.7] * 4 + [1.73] + [1.7] * 6:
        edges.append(edges[-1] + period)
    return {"code_band": [b for b, _ in codes], "code_fine": [c for _, c in codes],
            "code_f_mhz": [300 + 20 * b + 0.1 * c for b, c in codes], "code_p_mw": [1.0] * len(codes),
            "code_iout_ua": [50.0] * len(codes), "code_lat_ps": [300.0 + b for b, _ in codes],
            "near_fine": [100, 84, 116], "near_f_mhz": [600.0, 598.4, 601.6], "near_p_mw": [1.1, 1.0, 1.2],
            "near_iout_ua": [55.0, 54.0, 56.0], "b600": [14], "filter_pole_khz": [200.0],
            "step_ts_ns": [edges[20] - 0.1], "step_edge_ns": edges}


def test_dco_overlap_slope_and_settling(tmp_path):
    values = dco_values()
    found = post("dco").figures(tmp_path, values, "tt")
    # every band overlaps the next by 5.5 of its 25.5 MHz
    assert found["overlap_min_pct"] == pytest.approx(100 * 5.5 / 25.5, rel=1e-9)
    assert found["kfine_khz_600"] == pytest.approx(100.0, rel=1e-9)
    assert found["kfine_band_khz_600"] == pytest.approx(100.0, rel=1e-9)
    assert found["f_low_mhz"] == 300.0 and found["f_high_mhz"] == pytest.approx(625.5)
    # 90 % reached at the end of the first 1.7 ns cycle; the 1.73 ns cycle is the last one outside 10 %
    edges, ts = values["step_edge_ns"], values["step_ts_ns"][0]
    assert found["step_reach_ns"] == pytest.approx(edges[24] - ts, abs=1e-9)
    assert found["step_settle_ns"] == pytest.approx(edges[29] - ts, abs=1e-9)


def test_dco_overlap_takes_the_smallest_pair(tmp_path):
    # band 9 moved 2 MHz up: 3.5 MHz of overlap with band 8
    values = dco_values()
    values["code_f_mhz"] = [f + (2.0 if b == 9 else 0.0) for b, f in zip(values["code_band"], values["code_f_mhz"])]
    found = post("dco").figures(tmp_path, values, "tt")
    assert found["overlap_min_pct"] == pytest.approx(100 * 3.5 / 25.5, rel=1e-9)


def test_dco_refuses_unequal_lists(tmp_path):
    values = dco_values()
    values["code_lat_ps"] = values["code_lat_ps"][:-1]
    refuses(lambda: post("dco").figures(tmp_path, values, "tt"))


def tail_params(values):
    line = script("pre_dco").tail(values)
    return {key: float(number) for key, number in (word.split("=") for word in line.split()[1:])}


def test_dco_parts_cover_every_code_once():
    parts = script("pre_dco").PARTS
    covered = [i for first, last in parts for i in range(first, last)]
    assert covered == list(range(34))


def test_dco_tail_takes_the_band_centred_nearest_600():
    # bands 14 (580..605.5) and 15 (600..625.5) both reach 600; 14's middle lies 7.25 MHz off, 15's 12.75
    params = tail_params(dco_values())
    assert params["tail"] == 1 and params["nohold"] == 0 and params["band600"] == 14
    assert params["fine600"] == 200    # floor(255 * 20 / 25.5 + 0.5)
    # band 15 lowered 10 MHz: its middle now lies 2.75 MHz off and it is taken
    values = dco_values()
    values["code_f_mhz"] = [f - (10.0 if b == 15 else 0.0) for b, f in zip(values["code_band"], values["code_f_mhz"])]
    params = tail_params(values)
    assert params["band600"] == 15 and params["fine600"] == 100


def test_dco_tail_without_a_band_at_600_takes_band_15():
    values = dco_values()
    values["code_f_mhz"] = [f / 2 for f in values["code_f_mhz"]]
    params = tail_params(values)
    assert params["nohold"] == 1 and params["band600"] == 15 and params["fine600"] == 255


def test_dco_tail_refuses_a_missing_band():
    values = dco_values()
    keep = [k for k, (b, c) in enumerate(zip(values["code_band"], values["code_fine"])) if (b, c) != (9, 255)]
    for key in ("code_band", "code_fine", "code_f_mhz"):
        values[key] = [values[key][k] for k in keep]
    refuses(lambda: script("pre_dco").tail(values))


# ---------------------------------------------------------------------------------------------- model_dco
# Steady f = 400 + 20 b + 0.12 c - 0.0001 c^2 MHz; after the step from 255 to 128 the frequency
# approaches its new value as exp(-t / 1.5 ns); band 7 runs 0.1 % faster bypassed; poles 2 kHz and 6 MHz.
SETTLE = 1.5e-9


def steady_mhz(band, fine):
    return 400 + 20 * band + 0.12 * fine - 0.0001 * fine * fine


PRE = 0.3


def step_edges_ps(f_from, f_to, tau=SETTLE, until=19e-9):
    """Rising edges (ps after the step) of a ring whose frequency settles first-order from F_FROM to
    F_TO, its phase PRE cycle past an edge at the step."""
    phase = lambda t: PRE + f_to * t + (f_from - f_to) * tau * (1 - np.exp(-t / tau))
    edges, k = [], 1
    while True:
        lo, hi = 0.0, until
        if phase(hi) < k:
            return edges
        for _ in range(80):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if phase(mid) < k else (lo, mid)
        edges.append(lo * 1e12)
        k += 1


def model_dco_values():
    bands = list(range(16)) + [7]
    freq = [steady_mhz(b, c) * (1.001 if i == 16 else 1) for i, b in enumerate(bands) for c in (255, 128, 0)]
    edges = [step_edges_ps(steady_mhz(b, 255) * 1e6, steady_mhz(b, 128) * 1e6) for b in bands]
    return {"mdco_band": bands, "mdco_f_mhz": freq, "mdco_latency_ps": [300.0 + 10 * b for b in bands],
            "mdco_first_edge_ps": [250.0 + 10 * b for b in bands], "mdco_ib_ua": [20.0] * 8 + [22.0] * 8 + [21.0],
            "mdco_ngf_uv": [-150.0] * 16 + [0.0], "mdco_step_edges": [len(e) for e in edges],
            "mdco_step_pre_ps": [-PRE / steady_mhz(b, 255) * 1e6 for b in bands],
            "mdco_step_edge_ps": [t for e in edges for t in e],
            "mdco_pole_byp0_khz": [2.0], "mdco_pole_byp1_khz": [6000.0]}


def test_model_dco_writes_the_csv_the_model_reads(tmp_path):
    found = post("model_dco").figures(tmp_path, model_dco_values(), "tt")
    assert found["f_low_mhz"] == pytest.approx(400.0)
    assert found["f_high_mhz"] == pytest.approx(724.0975)
    assert found["ib_ua"] == pytest.approx(21.0)
    assert (tmp_path / "model_dco.csv").read_text().splitlines() == (CASES / "model_dco.csv").read_text().splitlines()


def test_model_dco_fits_the_settling_and_the_gate_line(tmp_path):
    found = post("model_dco").figures(tmp_path, model_dco_values(), "tt")
    assert found["settle_tau_ps"] == pytest.approx(1500, rel=2e-3)
    assert found["settle_tau_min_ps"] == pytest.approx(1500, rel=2e-3)
    assert found["settle_tau_max_ps"] == pytest.approx(1500, rel=2e-3)
    assert abs(found["settle_ns_max"] - 1.5 * np.log(200)) < 1 / 0.4
    assert found["byp_offset_pct"] == pytest.approx(0.1)
    assert found["ngf_offset_uv"] == -150.0
    assert found["tau_filtered_us"] == pytest.approx(1e6 / (2 * np.pi * 2e3))
    assert found["tau_bypassed_ns"] == pytest.approx(1e9 / (2 * np.pi * 6e6))


# from 8 ns on, exp(-8 ns / tau) of the step is still left, so 1.5 ns reads 0.1 % short
@pytest.mark.parametrize("tau", [0.3e-9, 1.2e-9])
def test_settling_tau_recovers_the_time_constant(tau):
    edges = step_edges_ps(620e6, 600e6, tau=tau, until=40e-9)
    pre = -PRE / 620e6 * 1e12
    assert post("model_dco").settling_tau(pre, edges, 620e6, 600e6) == pytest.approx(tau, rel=1e-4)


def test_settling_tau_needs_an_edge_past_the_settling():
    assert post("model_dco").settling_tau(-500.0, [1000.0, 2600.0], 620e6, 600e6) is None


def test_settle_time_ends_with_the_last_period_outside():
    # 0.5 % of the step is left at 1.5 ns ln(200), 7.9 ns; a period's mean stands at its midpoint
    edges = step_edges_ps(620e6, 600e6, tau=1.5e-9, until=19e-9)
    found = post("model_dco").settle_time(edges, 620e6, 600e6)
    assert abs(found - 1.5e-9 * np.log(200)) < 1 / 600e6


def test_model_dco_refuses_incomplete_lists(tmp_path):
    values = model_dco_values()
    values["mdco_f_mhz"] = values["mdco_f_mhz"][:50]
    refuses(lambda: post("model_dco").figures(tmp_path, values, "tt"))


@pytest.mark.parametrize("drop", ["mdco_pole_byp0_khz", "mdco_pole_byp1_khz", "mdco_ngf_uv", "mdco_step_pre_ps"])
def test_model_dco_refuses_a_missing_gate_line_figure(tmp_path, drop):
    values = model_dco_values()
    del values[drop]
    refuses(lambda: post("model_dco").figures(tmp_path, values, "tt"))


def test_model_dco_refuses_a_bypassed_run_in_another_band(tmp_path):
    values = model_dco_values()
    values["mdco_band"][16] = 6
    refuses(lambda: post("model_dco").figures(tmp_path, values, "tt"))


# ---------------------------------------------------------------------------------------------- reset, power-up
RESET_TRACE = ("wardco-state ref_cycle 96 st 5 band 7 fine 140 n 8 lock 0 lol 0 cal_ok 0 cal_fail 0 kp 40 inv_g 0\n"
               "wardco-state ref_cycle 131 st 6 band 7 fine 141 n 8 lock 0 lol 0 cal_ok {ok} cal_fail {fail} kp 52 inv_g 320\n"
               "wardco-state ref_cycle 170 st 6 band 7 fine 139 n 8 lock 1 lol 0 cal_ok {ok} cal_fail {fail} kp 52 inv_g 320\n")


def reset_folder(tmp_path, ok=1, fail=0, trace=None):
    (tmp_path / "run.log").write_text(RESET_TRACE.format(ok=ok, fail=fail) if trace is None else trace)
    return tmp_path


def test_reset_passes_the_last_values(tmp_path):
    values = {"lock_us": [9.0, 6.4], "byp_fall_us": [2.0], "byp_filter_offset_uv": [-300.0], "byp_iref_err_pct": [0.8]}
    found = post("reset").figures(reset_folder(tmp_path), values, "tt")
    assert found["lock_us"] == 6.4 and found["byp_filter_offset_uv"] == -300.0 and "locked_band" not in found
    assert found["cal_ok"] == 1 and found["cal_fail"] == 0 and found["kp_lock"] == 52
    assert found["cal_G"] == 0.8 and found["cal_g"] == 0.1625


def test_reset_reports_a_failed_cal(tmp_path):
    values = {"lock_us": [6.4], "byp_fall_us": [2.0], "byp_filter_offset_uv": [-300.0], "byp_iref_err_pct": [0.8]}
    found = post("reset").figures(reset_folder(tmp_path, ok=0, fail=1), values, "tt")
    assert found["cal_ok"] == 0 and found["cal_fail"] == 1


@pytest.mark.parametrize("trace", ["", RESET_TRACE.format(ok=1, fail=0).replace("170 st 6", "170 st 10"),
                                   RESET_TRACE.format(ok=1, fail=1), "wardco-state ref_cycle 170 st 6 lock 1\n"])
def test_reset_refuses_a_trace_without_cal_outcome(tmp_path, trace):
    values = {"lock_us": [6.4], "byp_fall_us": [2.0], "byp_filter_offset_uv": [-300.0], "byp_iref_err_pct": [0.8]}
    raised = refuses(lambda: post("reset").figures(reset_folder(tmp_path, trace=trace), values, "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


@pytest.mark.parametrize("drop", ["lock_us", "byp_iref_err_pct"])
def test_reset_refuses_a_missing_figure(tmp_path, drop):
    values = {"lock_us": [6.4], "byp_fall_us": [2.0], "byp_filter_offset_uv": [-300.0], "byp_iref_err_pct": [0.8]}
    del values[drop]
    raised = refuses(lambda: post("reset").figures(reset_folder(tmp_path), values, "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


# the reset deck's own read of ngf - nb, run on a fixture whose nodes carry the deck's hierarchical names:
# byp falls at 1 us in 30 ps, and ngf - nb is a held offset plus the switch's charge, 10 mV at the fall
# decaying with 0.3 ns
READ_FIXTURE = """reset deck's byp read on known waves
.param vdd=1.26
.csparam vhalf={{vdd/2}}
.subckt dco g
vnb nb g 0.5
bngf ngf g v = 0.5 + {offset} + (time > 1.000015u) * {spike} * exp(-(time - 1.000015u) / 0.3n)
.ends
.subckt core g
xdco g dco
.ends
.subckt pll g
vbyp byp g pwl(0 {{vdd}} {fall} {{vdd}} {fall_end} 0)
xcore g core
.ends
xpll 0 pll
rload 1 0 1k
vone 1 0 1
.control
tran 10p 1.2u 0 20p
{read}
.endc
.end
"""


def reset_read(tmp_path, offset, spike=10e-3, fall=1e-6):
    lines = (ROOT / "benches" / "reset.sp").read_text().split("\n")
    first = next(i for i, line in enumerate(lines) if line.startswith("meas tran t_byp"))
    last = next(i for i, line in enumerate(lines) if line.startswith('echo "byp_iref_err_pct'))
    deck = READ_FIXTURE.format(offset=offset, spike=spike, fall=f"{fall:.9g}", fall_end=f"{fall + 30e-12:.9g}",
                               read="\n".join(lines[first:last + 1]))
    (tmp_path / "read.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed for the reset deck's read"
    done = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True, text=True)
    spec = importlib.util.spec_from_file_location("known_bench_read", ROOT / "scripts" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = done.stdout + done.stderr
    values = {key.lower(): float(number) for key, number in module.VALUE.findall(text)}
    failed = [a or b for a, b in module.FAILED.findall(text)] + [x for x in text.split("\n") if module.ERROR.search(x)]
    return values, failed


@pytest.mark.parametrize("offset", [500e-6, -120e-6])
def test_reset_deck_reads_the_offset_after_the_edge(tmp_path, offset):
    values, failed = reset_read(tmp_path, offset)
    assert not failed
    assert values["byp_filter_offset_uv"] == pytest.approx(offset * 1e6, abs=2.0)
    assert values["byp_iref_err_pct"] == pytest.approx(abs(offset) * 730, rel=0.01)
    assert values["byp_fall_us"] == pytest.approx((1e-6 + 15e-12 - 300.05e-9) * 1e6, abs=1e-4)


def test_reset_deck_read_misses_the_switch_charge(tmp_path):
    # the charge at the fall alone reads as no offset, not as the 10 mV at the crossing
    values, failed = reset_read(tmp_path, 0.0, spike=10e-3)
    assert not failed and abs(values["byp_filter_offset_uv"]) < 1.0


def test_reset_deck_read_fails_without_a_fall(tmp_path):
    _, failed = reset_read(tmp_path, 500e-6, fall=2e-6)
    assert failed


def powerup_log(name):
    spec = importlib.util.spec_from_file_location("known_bench", ROOT / "scripts" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    values = {}
    for key, number in module.VALUE.findall((CASES / name).read_text()):
        values.setdefault(key.lower(), []).append(float(number))
    return values


POWERUP = {"iref_final_ua": [20.0], "filter_offset_uv": [200.0], "iref_bypassed_pct": [0.25], "bypass_kohm": [5.0],
           "iref_err_pct": [0.5], "byp_settled_offset_uv": [-30.0], "iref_trial_pct": [1.5, 0.7, 0.3, 0.1],
           "iref_drift_pct": [0.4, -0.2, 0.1]}


def test_dco_powerup_known_run_at_tt():
    found = post("dco_powerup").figures(".", powerup_log("dco_powerup_tt.log"), "tt")
    assert found["iref_err_band_pct"] == pytest.approx(0.0564346, rel=1e-6)
    assert found["iref_err_band_mean_pct"] == pytest.approx(0.0461858, rel=1e-6)
    assert found["iref_err_fine_pct"] == pytest.approx(0.00506931, rel=1e-6)
    assert found["iref_drift_1us_pct"] == pytest.approx(0.00703091, rel=1e-6)
    assert found["iref_drift_5us_pct"] == pytest.approx(0.00279914, rel=1e-6)
    assert found["drift_rate_pct_us"] == pytest.approx((0.00703091 - 0.00279914) / 4, rel=1e-6)
    assert found["iref_bypassed_pct"] == pytest.approx(0.00506392, rel=1e-6)
    assert found["byp_settled_offset_uv"] == pytest.approx(4.8, rel=1e-6)
    assert found["bypass_kohm"] == pytest.approx(0.0746423, rel=1e-6)
    assert found["iref_final_ua"] == pytest.approx(9.07422, rel=1e-6)


def test_dco_powerup_names_each_time():
    found = post("dco_powerup").figures(".", POWERUP, "tt")
    assert found["iref_err_band_pct"] == 1.5 and found["iref_err_band_mean_pct"] == 0.7
    assert found["iref_err_fine_pct"] == 0.3 and found["iref_err_fine_mean_pct"] == 0.1
    assert found["iref_drift_1us_pct"] == 0.4 and found["iref_drift_2us_pct"] == -0.2
    assert found["iref_drift_5us_pct"] == 0.1
    assert found["byp_settled_offset_uv"] == -30.0


@pytest.mark.parametrize("drifts, rate", [([0.4, -0.2, 0.1], 0.075), ([0.1, -0.2, 0.4], -0.075)])
def test_dco_powerup_drift_rate_keeps_its_sign(drifts, rate):
    found = post("dco_powerup").figures(".", dict(POWERUP, iref_drift_pct=drifts), "tt")
    assert found["drift_rate_pct_us"] == pytest.approx(rate, abs=1e-12)


@pytest.mark.parametrize("drop", ["iref_final_ua", "filter_offset_uv", "iref_bypassed_pct", "bypass_kohm", "iref_err_pct",
                                  "byp_settled_offset_uv", "iref_trial_pct", "iref_drift_pct"])
def test_dco_powerup_refuses_a_missing_figure(drop):
    values = {name: numbers for name, numbers in POWERUP.items() if name != drop}
    raised = refuses(lambda: post("dco_powerup").figures(".", values, "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


@pytest.mark.parametrize("name", ["iref_trial_pct", "iref_drift_pct"])
def test_dco_powerup_refuses_a_short_list(name):
    values = dict(POWERUP, **{name: POWERUP[name][:-1]})
    raised = refuses(lambda: post("dco_powerup").figures(".", values, "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


def test_dco_powerup_refuses_an_empty_bypass_reading():
    raised = refuses(lambda: post("dco_powerup").figures(".", powerup_log("dco_powerup_garbled.log"), "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


# ---------------------------------------------------------------------------------------------- dith
@pytest.mark.parametrize("swap", [False, True])
def test_dith_worst_kick_in_either_order(monkeypatch, swap):
    module = post("dith")
    one = {"f_mhz": 320.0, "kick_64_lsb": 0.1, "kick_half_lsb": 0.2, "step_khz": 50.0, "step_ratio": 0.9, "pg_shift_uv": 1.0}
    two = {"f_mhz": 600.0, "kick_64_lsb": -0.25, "kick_half_lsb": -0.3, "step_khz": 90.0, "step_ratio": 1.05, "pg_shift_uv": 2.0}
    pair = [two, one] if swap else [one, two]
    monkeypatch.setattr(module, "one_code", lambda folder, target: pair[target])
    found = module.figures(".", {"dith_band": [3, 12], "dith_fine": [100, 140]}, "tt")
    # the worst keeps its sign
    assert found["dith_kick_half_lsb"] == -0.3
    assert found["dith_kick_64_lsb"] == -0.25
    assert found["dith_step_ratio"] == 0.9


def test_dith_refuses_a_missing_code():
    raised = refuses(lambda: post("dith").figures(".", {"dith_band": [3], "dith_fine": [100, 140]}, "tt"))
    assert raised.type is SystemExit and raised.value.code not in (0, None)


def test_dith_refuses_missing_edge_files(tmp_path):
    refuses(lambda: post("dith").one_code(tmp_path, 0))


def test_dith_edges_at_half_swing(tmp_path):
    rises = [2e-9 + k * 1.6e-9 for k in range(5)]
    clock = [(r, r + 0.8e-9) for r in rises]
    rows = [f"{t:.6e} {level(t, clock):.6f} 0" for t in samples(10e-9)]
    (tmp_path / "wave").write_text("\n".join(rows) + "\n")
    found, _ = post("dith").edges(tmp_path / "wave")
    assert list(found) == pytest.approx(rises, abs=1e-15)


# ---------------------------------------------------------------------------------------------- divider
def test_divider_crossings_and_interpolation():
    module = post("divider")
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert module.crossings(t, v, 0.6) == pytest.approx([0.5])
    assert module.crossings(t, v, 0.6, rising=False) == pytest.approx([2.5])
    assert module.at(t, v, 2.75) == pytest.approx(0.3)


def test_divider_counts_a_runt():
    module = post("divider")
    # gclk: a full pulse in the first clk period, one peaking at vdd / 2 in the second, none in the third
    clk = [(k * P600, (k + 0.5) * P600) for k in range(4)]
    gclk = [(0.6 * P600, 0.9 * P600)]
    times = samples(4 * P600)
    runt = [(t, 0.5 * VDD) if 1.6 * P600 <= t <= 1.7 * P600 else (t, 0.0) for t in times]
    d = {"time": times, "v(clk)": [level(t, clk) for t in times],
         "v(gclk)": [max(level(t, gclk), r) for t, (_, r) in zip(times, runt)]}
    assert module.gclk_runts(d, VDD) == 1


# ------------------------------------------------------------------------------------------ dco_stop
def stop_case(phase, high=0.5, runt=None, extra=0, end_high=False):
    """Three pulses of high x T, the stop at phase x T after the third rise. The pulse in progress
    completes; a stop in the low phase passes one more pulse; extra adds whole pulses after that. A runt
    cuts the third pulse to runt x T. Returns (pulses, stop, end)."""
    rises = [2e-9 + k * P600 for k in range(6)]
    stop = rises[2] + phase * P600
    count = 3 + (phase > high) + extra
    pulses = [(r, r + high * P600) for r in rises[:count]]
    if runt is not None:
        pulses[2] = (rises[2], rises[2] + runt * P600)
    end = stop + 2.5 * P600
    if end_high:
        pulses.append((end - 0.2 * P600, end + P600))
    return pulses, stop, end


def stop_folder(tmp_path, run_cases, en_cases=None):
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    values = {"period_ns": [P600 * 1e9]}
    for name, spec in (("run", run_cases), ("en", en_cases or run_cases)):
        rows = []
        for pulses, stop, end in spec:
            rows += [f"{t:.6e} {level(t, pulses):.6f}" for t in samples(end)]
        (tmp_path / f"stop_{name}.txt").write_text("\n".join(rows) + "\n")
        values[f"stop_{name}_at"] = [stop for _, stop, _ in spec]
    return tmp_path, values


PHASES = (0.1, 0.35, 0.6, 0.85)


def test_dco_stop_whole_pulses_at_every_phase(tmp_path):
    # four phases a quarter period apart; a stop in the high phase leaves one edge, in the low phase two
    folder, values = stop_folder(tmp_path, [stop_case(phase) for phase in PHASES])
    found = post("dco_stop").figures(folder, values, "tt")
    assert found["run_cases"] == 4
    assert found["run_min_pulse_pct"] == pytest.approx(50.0, abs=0.5)
    assert (found["run_edges_after_max"], found["run_edges_after_min"]) == (2, 1)
    assert found["run_final_v_max"] == pytest.approx(0.0, abs=1e-6)
    assert found["run_phase_gap_ps"] == pytest.approx(0.25 * P600 * 1e12, rel=1e-3)
    # quiet from the last fall to the end, shortest at phase 0.6: its next pulse falls at 1.5 T, the end at 3.1 T
    assert found["run_quiet_ns_min"] == pytest.approx(1.6 * P600 * 1e9, rel=1e-2)


@pytest.mark.parametrize("where", [0, -1])
def test_dco_stop_finds_the_runt_in_either_order(tmp_path, where):
    # one case cut to 0.2 T among whole pulses, first or last: the narrowest reads 20 % at that phase
    spec = [stop_case(phase) for phase in PHASES]
    spec[where] = stop_case(PHASES[where], runt=0.2)
    folder, values = stop_folder(tmp_path, spec)
    found = post("dco_stop").figures(folder, values, "tt")
    assert found["run_min_pulse_pct"] == pytest.approx(20.0, abs=0.5)
    assert found["run_min_pulse_phase"] == pytest.approx(PHASES[where], abs=0.01)


def test_dco_stop_reads_the_high_time(tmp_path):
    # high 0.3 T, low 0.7 T: a swapped edge reads 70 %, a factor of 2 reads 15 or 60 %
    folder, values = stop_folder(tmp_path, [stop_case(phase, high=0.3) for phase in PHASES])
    found = post("dco_stop").figures(folder, values, "tt")
    assert found["run_min_pulse_pct"] == pytest.approx(30.0, abs=0.5)
    assert found["en_min_pulse_pct"] == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("where", [0, -1])
def test_dco_stop_worst_edges_and_level_in_either_order(tmp_path, where):
    # one en case passes two more pulses and ends high; the others stop after one
    spec = [stop_case(0.2) for _ in range(3)]
    spec[where] = stop_case(0.2, extra=2, end_high=True)
    folder, values = stop_folder(tmp_path, [stop_case(0.2) for _ in range(3)], spec)
    found = post("dco_stop").figures(folder, values, "tt")
    assert (found["en_edges_after_max"], found["en_edges_after_min"]) == (6, 1)
    assert (found["run_edges_after_max"], found["run_edges_after_min"]) == (1, 1)
    assert found["en_final_v_max"] == pytest.approx(VDD, abs=1e-6)
    assert found["run_final_v_max"] == pytest.approx(0.0, abs=1e-6)


def test_dco_stop_refuses_a_missing_or_garbled_waveform(tmp_path):
    folder, values = stop_folder(tmp_path, [stop_case(phase) for phase in PHASES])
    (folder / "stop_en.txt").unlink()
    refuses(lambda: post("dco_stop").figures(folder, values, "tt"))
    shutil.copy(CASES / "dco_stop_garbled.txt", folder / "stop_en.txt")
    refuses(lambda: post("dco_stop").figures(folder, values, "tt"))


def test_dco_stop_refuses_a_count_or_figure_that_does_not_match(tmp_path):
    # the log names five stops for four cases; then no period; then no en stops
    folder, values = stop_folder(tmp_path, [stop_case(phase) for phase in PHASES])
    refuses(lambda: post("dco_stop").figures(folder, {**values, "stop_run_at": values["stop_run_at"] + [9e-9]}, "tt"))
    refuses(lambda: post("dco_stop").figures(folder, {k: v for k, v in values.items() if k != "period_ns"}, "tt"))
    refuses(lambda: post("dco_stop").figures(folder, {k: v for k, v in values.items() if k != "stop_en_at"}, "tt"))


# the run stops as lock rises, so the trace of a real run ends at TRACK's entry with lock 0
RESET_VALUES = {"lock_us": [6.35], "byp_fall_us": [3.27], "byp_filter_offset_uv": [9682.1],
                "byp_iref_err_pct": [7.07], "locked_band": [2], "locked_fine": [162], "time_points": [118025]}
STATE_LINE = ("wardco-state ref_cycle {c} st {st} band 2 fine 162 n 8 lock 0 lol 0 cal_ok {ok} cal_fail {fail} kp {kp} "
              "inv_g {inv}\n")


def reset_log(tmp_path, lines):
    (tmp_path / "run.log").write_text("".join(lines) + "wardco-code ref_cycle 264 st 6 tdc 16 band 2 fine 162 dith 0\n")
    return tmp_path


def test_reset_reads_cal_from_the_line_before_lock(tmp_path):
    folder = reset_log(tmp_path, [STATE_LINE.format(c=196, st=5, ok=0, fail=0, kp=0, inv=0),
                                  STATE_LINE.format(c=232, st=6, ok=1, fail=0, kp=29, inv=181)])
    found = post("reset").figures(folder, RESET_VALUES, "tt")
    assert (found["cal_ok"], found["cal_fail"], found["kp_lock"]) == (1, 0, 29)
    assert abs(found["cal_g"] - 29 / 181) < 1e-3


def test_reset_refuses_a_last_state_other_than_track(tmp_path):
    folder = reset_log(tmp_path, [STATE_LINE.format(c=196, st=5, ok=0, fail=0, kp=0, inv=0)])
    refuses(lambda: post("reset").figures(folder, RESET_VALUES, "tt"))
