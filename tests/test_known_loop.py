# ============================================================================
# test_known_loop.py  known answers for the loop bench's measurement (scripts/loop_bench.py)
# ============================================================================
# Synthetic clocks with a known phase modulation, pulse train and supply current go through the same
# functions that turn loop.raw into the rows spur, clean_clock, power, model_relock and model_code.
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
F_OUT = 600e6
T_OUT = 1 / F_OUT


def module():
    spec = importlib.util.spec_from_file_location("known_loop_bench", ROOT / "scripts" / "loop_bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


LB = module()


def pm_rises(amp_s, count=450, f_mod=40e6, phase=0.3):
    """Rising-edge times of a 600 MHz clock whose edges move by amp_s sin(2 pi f_mod t)."""
    k = np.arange(count)
    t = k * T_OUT
    return t + amp_s * np.sin(2 * np.pi * f_mod * t + phase)


def square(pulses, stop, step=2e-12, edge=30e-12):
    """(t, v): vdd inside each (rise, fall) pulse with linear edges of `edge` centred on the times."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in pulses:
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((fall - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, VDD * np.minimum(up, down))
    return t, v


# ------------------------------------------------------------------------------------------ spur
def test_spur_of_known_modulation():
    # beta = 2 pi f0 A; sideband beta/2: A = 9.38 ps at 600 MHz is -35.0 dBc
    amp = 10 ** (-35 / 20) / (np.pi * F_OUT)
    dbc, got = LB.spur_dbc(pm_rises(amp), F_OUT)
    assert got == pytest.approx(amp, rel=0.02)
    assert dbc == pytest.approx(-35.0, abs=0.2)


def test_spur_factor_two():
    # twice the modulation is 6 dB more: a factor of 2 in the amplitude formula shows here
    a, _ = LB.spur_dbc(pm_rises(2e-12), F_OUT)
    b, _ = LB.spur_dbc(pm_rises(4e-12), F_OUT)
    assert b - a == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_frequency_offset_and_other_tones():
    # a clock 100 ppm off 600 MHz with a 7 MHz tone and no 40 MHz component: far below -60 dBc
    k = np.arange(450)
    t = k * T_OUT * (1 + 1e-4) + 5e-12 * np.sin(2 * np.pi * 7e6 * k * T_OUT)
    dbc, _ = LB.spur_dbc(t, F_OUT)
    assert dbc < -60


def test_spur_sign_of_modulation_irrelevant():
    a, _ = LB.spur_dbc(pm_rises(3e-12, phase=0.0), F_OUT)
    b, _ = LB.spur_dbc(pm_rises(-3e-12, phase=0.0), F_OUT)
    assert a == pytest.approx(b, abs=0.01)


# ------------------------------------------------------------------------------------------ pulses
def test_min_pulse_clean_clock_is_half():
    pulses = [(k * T_OUT, k * T_OUT + T_OUT / 2) for k in range(1, 40)]
    t, v = square(pulses, 41 * T_OUT)
    share, count, runts = LB.min_pulse(t, v, VDD, 0, t[-1], T_OUT)
    assert share == pytest.approx(0.5, abs=0.01)
    assert runts == 0 and count == 2 * 39 - 1


def test_min_pulse_finds_short_high_and_short_low():
    base = [(k * T_OUT, k * T_OUT + T_OUT / 2) for k in range(1, 20)]
    short_high = base + [(20 * T_OUT, 20 * T_OUT + 0.3 * T_OUT)]
    t, v = square(short_high, 22 * T_OUT)
    assert LB.min_pulse(t, v, VDD, 0, t[-1], T_OUT)[0] == pytest.approx(0.3, abs=0.01)
    # a low pulse of 0.25 T between two highs: the worst picked whichever polarity is short
    short_low = base + [(20 * T_OUT, 21 * T_OUT - 0.25 * T_OUT), (21 * T_OUT, 21.5 * T_OUT)]
    t, v = square(short_low, 23 * T_OUT)
    assert LB.min_pulse(t, v, VDD, 0, t[-1], T_OUT)[0] == pytest.approx(0.25, abs=0.01)


def test_min_pulse_runt_is_zero():
    # a 20 ps pulse with 30 ps edges reaches about 0.8 vdd... make one that turns back at 0.4 vdd
    pulses = [(k * T_OUT, k * T_OUT + T_OUT / 2) for k in range(1, 20)]
    t, v = square(pulses, 22 * T_OUT)
    bump = (t > 20.5 * T_OUT) & (t < 20.5 * T_OUT + 40e-12)
    v[bump] = 0.4 * VDD
    share, _, runts = LB.min_pulse(t, v, VDD, 0, t[-1], T_OUT)
    assert runts == 1 and share == 0.0


# ------------------------------------------------------------------------------------------ means
def test_time_mean_weights_by_time():
    t = np.array([0.0, 1.0, 1.0, 3.0])
    y = np.array([10.0, 10.0, 20.0, 20.0])
    assert LB.time_mean(t, y, 0, 3) == pytest.approx(50 / 3)


def test_code_of_bits_and_dith():
    raw = {f"v(xpll.fine{i})": np.array([VDD * ((133 >> i) & 1)] * 2) for i in range(8)}
    raw["v(xpll.dith)"] = np.array([0.0, VDD])
    assert list(LB.code_of(raw, "xpll.", VDD)) == [133, 134]


def test_figures_of_a_synthetic_run():
    # locked at 2 us, standby entry 30 ref periods later; the model relocked 10 % sooner
    t_lock, t_ent = 2.0e-6, 2.0e-6 + 30 / 40e6
    t = np.arange(0, t_ent + 75e-9, 5e-12)
    clk = VDD * (np.sin(2 * np.pi * F_OUT * t) > 0)
    lock = VDD * (t >= t_lock)
    standby = (t >= LB.T_SB_ON) & (t < LB.T_EXIT)
    supply = np.where(standby, -0.5e-3, -2e-3)
    raw = {"time": t, "v(clk_out)": clk, "v(lock)": lock, "v(lol)": 0 * t, "i(vdd)": supply}
    for i in range(8):
        raw[f"v(xpll.fine{i})"] = VDD * ((133 >> i) & 1) + 0 * t
    raw["v(xpll.dith)"] = 0 * t
    relock_md = (t_lock - LB.T_EXIT) / 1.1
    md_t = np.array([0, LB.T_EXIT + relock_md, t_ent])
    md_raw = {"time": md_t, "v(xcode)": np.array([133.5, 133.5, 133.5])}
    out = LB.figures({"t_lock": [t_lock], "t_entry": [t_ent]}, raw,
                     {"t_lock": [LB.T_EXIT + relock_md], "t_entry": [t_ent]}, md_raw, VDD)
    assert out["locked"] == 1.0
    assert out["relock_gap_pct"] == pytest.approx(10.0, abs=0.01)
    assert out["code_gap_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert out["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert out["standby_power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert out["min_pulse_pct"] == pytest.approx(50, abs=1)
    assert out["spur_dbc"] < -60


def test_figures_lost_lock_is_not_locked():
    t = np.arange(0, 3e-6, 5e-12)
    raw = {"time": t, "v(clk_out)": VDD * (np.sin(2 * np.pi * F_OUT * t) > 0), "v(lock)": VDD * (t > 2e-6),
           "v(lol)": VDD * (t > 2.5e-6), "i(vdd)": 0 * t, "v(xpll.dith)": 0 * t}
    for i in range(8):
        raw[f"v(xpll.fine{i})"] = 0 * t
    md = {"time": np.array([0, 3e-6]), "v(xcode)": np.array([0.0, 0.0])}
    out = LB.figures({"t_lock": [2e-6], "t_entry": [2.75e-6]}, raw, {"t_lock": [2.2e-6], "t_entry": [2.9e-6]}, md, VDD)
    assert out["locked"] == 0.0


def test_figures_no_lock_and_missing_twin():
    assert LB.figures({}, {}, {"t_lock": [1e-6]}, {}, VDD) == {"locked": 0.0}
    with pytest.raises(SystemExit):
        LB.figures({"t_lock": [1e-6]}, {}, {}, {}, VDD)


# ------------------------------------------------------------------------------------------ stimulus
def decode_writes(text):
    """The (address, data) on the port at each ref rise where reg_we is high, from held.spice."""
    def level_at(wave, t):
        if wave.startswith("dc"):
            return 0
        nums = re.findall(r"(\S+) (\{vdd\}|0)", wave[4:-1])
        value = 0
        for tt, lev in nums:
            if float(tt) <= t:
                value = 1 if lev == "{vdd}" else 0
        return value
    src = dict(re.findall(r"^v\w+ (reg_\w+|we1) 0 (.*)$", text, re.M))
    words = []
    for k in range(0, 80):                     # every ref rise of the first 2 us
        t = 22.5e-9 + k * 25e-9
        we = src.get("reg_we") or src.get("we1")
        if level_at(we, t):
            a = sum(level_at(src[f"reg_a{i}"], t) << i for i in range(4))
            d = sum(level_at(src[f"reg_d{i}"], t) << i for i in range(8))
            words.append((a, d))
    return words


def test_held_spice_writes_the_warm_start():
    held = {"held_band": 6, "held_fine": 133, "held_kp": 65}
    assert decode_writes(LB.held_spice(held, VDD)) == [(7, 0x86), (8, 133), (9, 65)]
    text = LB.held_spice(held, VDD, we_node="we1", rest=(0, 14))
    assert decode_writes(text) == [(7, 0x86), (8, 133), (9, 65)]
    assert "vwe we1 0" in text


def test_held_table_unknown_corner_lists_the_valid_ones():
    with pytest.raises(SystemExit) as raised:
        LB.held_table("nokit")
    assert "tt" in str(raised.value) and "nokit" in str(raised.value)


def test_every_locked_corner_has_a_table():
    import tomllib
    corners = [c["name"] for c in tomllib.loads((ROOT / "signoff" / "wardco.limits.toml").read_text())["corner"]]
    for corner in corners:
        _, held = LB.held_table(corner)
        assert 0 <= held["held_band"] <= 15 and 0 < held["held_fine"] < 255 and 0 < held["held_kp"] < 256


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    times, dirs = LB.crossings(t, v, 0.6)
    assert list(times) == pytest.approx([0.5, 2.5]) and list(dirs) == [1, -1]
    assert LB.T_LIMIT - LB.T_EXIT > 2e-6          # a lock within relock_time is always seen


# ------------------------------------------------------------------------------------------ two-run form
K = 326e3          # Hz a LSB, about the fine slope at 600 MHz


def reads(qs, fines):
    return [(20 + i, q, x) for i, (q, x) in enumerate(zip(qs, fines))]


def test_sign_of_a_correction_towards_lock():
    # a late div (q above 16) raises the code, and the phase comes in
    e0, e_end, moved, decided, ok = LB.correction_sign(
        reads([16, 32, 32, 30, 27, 24, 21, 19, 18, 17], [156, 156, 187, 187, 186, 184, 182, 180, 178, 177]))
    assert decided and ok
    assert (e0, e_end, moved) == (16, 1.5, 31)


def test_sign_swapped_is_caught():
    # the same late div, the code lowered: a swapped sign in the loop
    assert not LB.correction_sign(
        reads([16, 32, 32, 30, 27, 24, 21, 19, 18, 17], [156, 156, 125, 125, 126, 127, 128, 129, 130, 131]))[4]


def test_sign_caught_when_the_error_does_not_fall():
    # the code moves the right way but the phase error stays: no correction shown
    assert not LB.correction_sign(reads([16, 32] + [32] * 8, [156, 156] + [187] * 8))[4]


def test_sign_is_the_first_move_not_the_last_code():
    # the slew raises the code, then the loop settles below the start (a held code above the
    # transistors' own): the answer to the late edge had the right sign
    e0, e_end, moved, _, ok = LB.correction_sign(
        reads([16, 32, 32, 32, 25, 12, 6, 4, 4, 4], [107, 107, 116, 116, 116, 116, 109, 105, 104, 104]))
    assert ok and moved == 9 and e_end == -12


def test_sign_undecided_with_no_error():
    # reads at 16 throughout give no sign to judge, and that is not a pass
    _, _, _, decided, ok = LB.correction_sign(reads([16] * 10, [156] * 10))
    assert not decided and not ok


def test_track_reads_parse_the_logic_lines():
    text = ("wardco-code ref_cycle 20 st 3 tdc 16 band 7 fine 156 dith 0\n"
            "wardco-code ref_cycle 21 st 6 tdc 16 band 7 fine 156 dith 0\n"
            "wardco-code ref_cycle 22 st 6 tdc 32 band 7 fine 156 dith 1\n"
            "wardco-code ref_cycle 23 st 10 tdc 4 band 7 fine 156 dith 0\n"
            "wardco-code ref_cycle 30 st 6 tdc 16 band 7 fine 150 dith 0\n")
    # the first TRACK span only, and the cycle that left it (a RECOUNT restarts the divider)
    assert LB.track_reads(text) == ([(21, 16, 156), (22, 32, 156)], 23)


def test_sign_refuses_a_short_log():
    with pytest.raises(SystemExit):
        LB.correction_sign(reads([32, 30, 28], [156, 170, 180]))


def short_raw(counts, f_dco=600e6, step=5e-12, vdd=VDD):
    """A raw dict for track_cycles: dco_out at f_dco, div rising after counts[k] DCO rises, code 100."""
    period = 1 / f_dco
    total = sum(counts) + 2
    t = np.arange(0, (total + 1) * period, step)
    dco = np.where(((t / period) % 1.0) < 0.5, vdd, 0.0)
    rises_at = np.cumsum([0] + list(counts)) + 0.25            # div rises a quarter period after a DCO rise
    div = np.zeros_like(t)
    for a in rises_at:
        div[(t / period >= a) & (t / period < a + 3)] = vdd
    raw = {"time": t, "v(xpll.div)": div, "v(xpll.xana.dco_out)": dco}
    for i in range(8):
        raw[f"v(xpll.fine{i})"] = np.full_like(t, vdd if (100 >> i) & 1 else 0.0)
    raw["v(xpll.dith)"] = np.zeros_like(t)
    return raw


def test_track_cycles_counts_n():
    cyc, _ = LB.track_cycles(short_raw([15] * 11), VDD)
    assert [c[1] for c in cyc] == [15] * 11
    assert cyc[0][2] == pytest.approx(600e6, rel=1e-3)


def test_track_cycles_catches_a_wrong_count():
    # one cycle of 14: a divider that drops an edge shows in count_ok
    cyc, _ = LB.track_cycles(short_raw([15] * 5 + [14] + [15] * 5), VDD)
    assert sorted({c[1] for c in cyc}) == [14, 15]


def test_k_lsb_from_table():
    line = " ".join(f"flo{b}=1e8 fmid{b}=1.128e8 fhi{b}=1.2e8" for b in range(16))
    assert LB.k_lsb(f".model dcom dco {line}", 7, 75) == pytest.approx(0.128e8 / 128)
    assert LB.k_lsb(f".model dcom dco {line}", 7, 200) == pytest.approx(0.072e8 / 127)


# ------------------------------------------------------------------------------------------ reset deck
def reset_run(leak):
    """Locked at 1.2 us with clk_out running; rst_n falls 0.1 ns after the clk_out rise at 1.25 us and
    is released 100 ns later; the next lock at 2.5 us, clk_out again from 2.51 us. LEAK adds two whole
    pulses at 1.8 us, in the cold start."""
    t_lock, t_rise, t_relock = 1.2e-6, 1.25e-6, 2.5e-6
    pulses = [(t_lock + k * T_OUT, t_lock + (k + 0.5) * T_OUT) for k in range(31)]
    pulses += [(2.51e-6 + k * T_OUT, 2.51e-6 + (k + 0.5) * T_OUT) for k in range(20)]
    if leak:
        pulses += [(1.8e-6 + k * T_OUT, 1.8e-6 + (k + 0.5) * T_OUT) for k in range(2)]
    ring = [(1.0e-6 + k * T_OUT - 0.3e-9, 1.0e-6 + (k + 0.5) * T_OUT - 0.3e-9) for k in range(151)]
    t, clk = square(pulses, 2.6e-6, step=5e-12)
    _, dco = square(ring, 2.6e-6, step=5e-12)
    _, rst = square([(0.2e-6, t_rise + 0.1e-9), (t_rise + 100.1e-9, 3e-6)], 2.6e-6, step=5e-12)
    raw = {"time": t, "v(clk_out)": clk, "v(rst_n)": rst, "v(xpll.xana.dco_out)": dco}
    values = {"t_lock": [t_lock], "t_clk_rise": [t_rise], "t_reset": [t_rise + 0.1e-9],
              "t_release": [t_rise + 100.1e-9], "t_relock": [t_relock]}
    return LB.reset_figures(values, raw, VDD)


def test_reset_deck_clean():
    out = reset_run(leak=False)
    assert out["reset_locked"] == 1.0 and out["relocked"] == 1.0
    assert out["reset_lag_clk_out_ns"] == pytest.approx(0.1, abs=0.005)
    assert out["reset_lag_dco_ns"] == pytest.approx(0.4, abs=0.005)
    assert out["reset_min_pulse_pct"] == pytest.approx(50, abs=0.5)
    assert out["reset_edges_to_lock"] == 0
    assert out["reset_dco_edges"] == 1
    assert out["powerup_edges"] == 0
    assert out["relock_us"] == pytest.approx(1.1499, abs=1e-3)
    assert out["reopen_ns"] == pytest.approx(10, abs=0.05)


def test_reset_deck_counts_a_leak():
    assert reset_run(leak=True)["reset_edges_to_lock"] == 4


def test_reset_deck_not_locked():
    assert LB.reset_figures({"locked": [0.0]}, {}, VDD) == {"reset_locked": 0.0}


# ------------------------------------------------------------------------------------------ lock held
def lock_trace(vdd, late=0.0, drop_at=None, lol_at=None):
    """lock rising with a 20 ps edge through vdd/2 LATE after 2 us, sampled every 5 ps; t_lock is 2 us
    printed to six digits, as the decks stop on it."""
    t = 2e-6 + np.arange(-20000, 240000) * 5e-12
    lock = np.clip((t - 2e-6 - late) / 20e-12 * vdd + vdd / 2, 0, vdd)
    if drop_at is not None:
        lock[(t > drop_at) & (t < drop_at + 1e-9)] = 0.0
    lol = np.zeros_like(t) if lol_at is None else np.where(t > lol_at, vdd, 0.0)
    return t, lock, lol, float(f"{2e-6 + 2.5e-12:.5e}")


@pytest.mark.parametrize("vdd", [1.14, 1.2, 1.26])
def test_lock_held_from_the_stop_at_vdd_half(vdd):
    t, lock, lol, t_lock = lock_trace(vdd, late=-3e-12)
    assert LB.lock_held(t, lock, lol, t_lock, 2.75e-6, vdd)


def test_lock_held_refuses_a_lock_above_vdd_half_only_later():
    # a deck stopped at a fixed 0.6 V on a slow edge at ff: lock crosses vdd/2 (0.63 V) 0.1 ns after the stop
    t, lock, lol, t_lock = lock_trace(1.26, late=0.1e-9)
    assert not LB.lock_held(t, lock, lol, t_lock, 2.75e-6, 1.26)


def test_lock_held_judges_at_vdd_half_not_at_0v6():
    # lock settling at 0.617 V at ff lies above 0.6 V and below vdd/2
    t, lock, lol, t_lock = lock_trace(1.26, late=-20e-12)
    assert not LB.lock_held(t, lock * 0.49, lol, t_lock, 2.75e-6, 1.26)


def test_lock_held_fails_on_a_drop_or_lol():
    t, lock, lol, t_lock = lock_trace(1.2, drop_at=2.5e-6)
    assert not LB.lock_held(t, lock, lol, t_lock, 2.75e-6, 1.2)
    t, lock, lol, t_lock = lock_trace(1.2, lol_at=2.6e-6)
    assert not LB.lock_held(t, lock, lol, t_lock, 2.75e-6, 1.2)


def test_lock_held_fails_when_lock_never_rises():
    t, lock, lol, t_lock = lock_trace(1.2)
    assert not LB.lock_held(t, lock * 0.4, lol, t_lock, 2.75e-6, 1.2)
