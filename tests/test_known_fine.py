# ============================================================================
# test_known_fine.py  known answers for the fine bench's step ratios
# ============================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "known"
KNOTS = [0, 16, 32, 48, 64, 80, 96, 112, 128, 144, 160, 176, 192, 208, 224, 240, 255]
LEFT_OUT = [8, 136, 248]
STEP = 60e-6


def post():
    spec = importlib.util.spec_from_file_location("known_post_fine", ROOT / "scripts" / "post_fine.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_vs(name):
    return np.loadtxt(CASES / f"fine_op_{name}")[:, 1]


def linear(name, f0=400e6, f255=600e6):
    """A frequency straight in the summing node's voltage, f0 at fine 0 and f255 at fine 255."""
    vs = table_vs(name)
    return lambda v: f0 + (f255 - f0) * (v - vs[0]) / (vs[-1] - vs[0])


def run(tmp_path, bands, shifts=None, knots=KNOTS, step=None, drop=None, garble=None):
    """bands: (band, table, frequency against vs); shifts: {(band, code): shift in nominal steps};
    drop and garble: a band whose table is removed, or replaced by the garbled one, before the post."""
    values = {key: [] for key in post().KNOT_KEYS}
    values["fine_band"] = []
    for band, name, curve in bands:
        values["fine_band"].append(band)
        shutil.copy(CASES / f"fine_op_{name}", tmp_path / f"fine_op_b{band}")
        vs = table_vs(name)
        nominal = (curve(vs[-1]) - curve(vs[0])) / 255
        for code in sorted(knots + LEFT_OUT):
            f = curve(vs[code]) + (shifts or {}).get((band, code), 0) * nominal
            row = {"knot_band": band, "knot_code": code, "knot_left_out": int(code in LEFT_OUT),
                   "knot_f_hz": f, "knot_vs_tran": vs[code], "knot_points": 400,
                   "knot_step_s": step or 1 / (50 * f)}
            for key, number in row.items():
                values[key].append(float(number))
    if drop is not None:
        (tmp_path / f"fine_op_b{drop}").unlink()
    if garble is not None:
        shutil.copy(CASES / "fine_op_garbled", tmp_path / f"fine_op_b{garble}")
    return post().figures(tmp_path, values, "tt")


def refuses(call):
    with pytest.raises(BaseException) as raised:
        call()
    if isinstance(raised.value, SystemExit):
        assert raised.value.code not in (0, None)


# ---------------------------------------------------------------------------------------------- tables
def test_monotonic_table_steps_one_nominal_step_each(tmp_path):
    found = run(tmp_path, [(0, "monotonic", linear("monotonic", 140e6, 225e6)),
                           (15, "monotonic", linear("monotonic", 900e6, 970e6)),
                           (7, "monotonic", linear("monotonic", 560e6, 640e6))])
    assert found["step_min_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert found["step_max_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert found["left_out_miss_steps"] == pytest.approx(0.0, abs=1e-6)
    assert found["band_600"] == 7 and found["band_600_holds"] == 1
    assert found["kfine_band_600_khz"] == pytest.approx(80e3 / 255, rel=1e-9)
    assert (tmp_path / "fine_steps.csv").exists()


def test_step_of_two_and_a_half_nominal(tmp_path):
    # steps of d, one of 2.5 d at 100 -> 101: nominal 256.5 d / 255
    found = run(tmp_path, [(0, "step25", linear("step25")), (15, "monotonic", linear("monotonic")),
                           (7, "monotonic", linear("monotonic"))])
    assert found["step_max_ratio"] == pytest.approx(2.5 * 255 / 256.5, rel=1e-6)
    assert found["step_max_code"] == 100 and found["step_max_band"] == 0
    assert found["msb_step_ratio_min"] == pytest.approx(255 / 256.5, rel=1e-6)
    assert found["step_min_ratio"] == pytest.approx(255 / 256.5, rel=1e-6)


def test_negative_step(tmp_path):
    # one step of -0.5 d at 127 -> 128: nominal 253.5 d / 255
    found = run(tmp_path, [(0, "monotonic", linear("monotonic")), (15, "negative", linear("negative")),
                           (7, "monotonic", linear("monotonic"))])
    assert found["step_min_ratio"] == pytest.approx(-0.5 * 255 / 253.5, rel=1e-6)
    assert found["step_min_code"] == 127 and found["step_min_band"] == 15
    assert found["msb_step_ratio_min"] == pytest.approx(-0.5 * 255 / 253.5, rel=1e-6)
    assert found["step_max_ratio"] == pytest.approx(255 / 253.5, rel=1e-6)


@pytest.mark.parametrize("low, top", [("step25", "negative"), ("negative", "step25")])
def test_worst_steps_in_either_order(tmp_path, low, top):
    found = run(tmp_path, [(0, low, linear(low)), (15, top, linear(top)), (7, "monotonic", linear("monotonic"))])
    assert found["step_min_ratio"] == pytest.approx(-0.5 * 255 / 253.5, rel=1e-6)
    assert found["step_max_ratio"] == pytest.approx(2.5 * 255 / 256.5, rel=1e-6)
    assert found["step_min_band"] == (0 if low == "negative" else 15)
    assert found["step_max_band"] == (0 if low == "step25" else 15)


def test_cubic_curve_is_interpolated_exactly(tmp_path):
    # a not-a-knot spline holds a cubic; f = 400 MHz + 2e12 (v - 0.4) + 4e17 (v - 0.4)^3 Hz
    curve = lambda v: 400e6 + 2e12 * (v - 0.4) + 4e17 * (v - 0.4) ** 3
    found = run(tmp_path, [(0, "monotonic", curve), (15, "monotonic", curve), (7, "monotonic", curve)])
    vs = table_vs("monotonic")
    ratio = np.diff(curve(vs)) / ((curve(vs[-1]) - curve(vs[0])) / 255)
    assert found["step_min_ratio"] == pytest.approx(ratio.min(), rel=1e-6)
    assert found["step_max_ratio"] == pytest.approx(ratio.max(), rel=1e-6)
    assert ratio.max() / ratio.min() > 1.5
    assert found["left_out_miss_steps"] == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------------------------- left-out codes
def test_left_out_code_within_a_tenth_passes_and_is_reported(tmp_path):
    found = run(tmp_path, [(0, "monotonic", linear("monotonic")), (15, "monotonic", linear("monotonic")),
                           (7, "monotonic", linear("monotonic"))], shifts={(15, 136): -0.06})
    assert found["left_out_miss_steps"] == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("band, code", [(0, 8), (7, 248)])
def test_left_out_code_beyond_a_tenth_fails(tmp_path, band, code):
    refuses(lambda: run(tmp_path, [(0, "monotonic", linear("monotonic")), (15, "monotonic", linear("monotonic")),
                                   (7, "monotonic", linear("monotonic"))], shifts={(band, code): 0.15}))


# ---------------------------------------------------------------------------------------------- bad inputs
THREE = [(0, "monotonic", linear("monotonic")), (15, "monotonic", linear("monotonic")),
         (7, "monotonic", linear("monotonic"))]


@pytest.mark.parametrize("band", [0, 7])
def test_missing_op_file_fails(tmp_path, band):
    refuses(lambda: run(tmp_path, THREE, drop=band))


@pytest.mark.parametrize("band", [15, 7])
def test_garbled_op_file_fails(tmp_path, band):
    refuses(lambda: run(tmp_path, THREE, garble=band))


def test_too_few_knots_fail(tmp_path):
    refuses(lambda: run(tmp_path, [(0, "monotonic", linear("monotonic")), (15, "monotonic", linear("monotonic")),
                                   (7, "monotonic", linear("monotonic"))], knots=KNOTS[:8] + [255]))


def test_no_knots_printed_fails(tmp_path):
    refuses(lambda: post().figures(tmp_path, {"fine_band": [0, 15, 7]}, "tt"))


def test_unequal_knot_lists_fail(tmp_path):
    values = {key: [1.0] for key in post().KNOT_KEYS}
    values["knot_f_hz"] = [1e8, 2e8]
    values["fine_band"] = [0, 15, 7]
    refuses(lambda: post().figures(tmp_path, values, "tt"))
