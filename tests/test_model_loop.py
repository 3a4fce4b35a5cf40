import copy
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases"))
from model import behaviour, bench  # noqa: E402
from model.fit import FitError  # noqa: E402
import model_params  # noqa: E402

F_REF = 156.25e6


def plan_values(params, ratio, isum=300e-6):
    """zeta and wn by hand from the plan's formulas for the synthetic parameters."""
    k = params["k1"]
    icpi, icpp = isum / 23, isum / 40
    wn = math.sqrt(k * icpi * 100e-6 / (ratio * params["cint"]))
    return k * params["kmir"] * icpp / ratio / (2 * wn), wn


# BANDS AND LOCK POINT

def test_choosable_bands_hold_the_target():
    params = model_params.synthetic()
    for ratio in (16, 20):
        codes = behaviour.choosable_bands(params, ratio)
        assert codes
        for code in codes:
            low, high = behaviour.band_window(params, code)
            assert low <= ratio * F_REF <= high


def test_lock_point_meets_the_target():
    params = model_params.synthetic()
    point = behaviour.operating_point(params, 20)
    band = params["bands"][point["code"]]
    assert point["isum"] == pytest.approx(300e-6, rel=1e-6)
    assert band["vl"] - 0.05 <= point["vc"] <= band["vh"] + 0.05


def test_lock_point_fails_off_the_range():
    params = model_params.synthetic()
    with pytest.raises(FitError):
        behaviour.control_voltage(params, 0, 900e-6)


# LOOP EQUATIONS

@pytest.mark.parametrize("ratio", [16, 20])
def test_gains_match_the_plan_formulas(ratio):
    params = model_params.synthetic()
    code = behaviour.operating_point(params, ratio)["code"]
    values = behaviour.gains(params, ratio, code)
    isum = values["isum"]
    zeta, wn = plan_values(params, ratio, isum)
    assert values["wn"] == pytest.approx(wn, rel=0.01)
    assert values["zeta"] == pytest.approx(zeta, rel=0.01)


def test_damping_follows_kmir():
    single = behaviour.gains(model_params.synthetic(kmir=1.0), 20, 9)
    four = behaviour.gains(model_params.synthetic(kmir=4.0), 20, 9)
    assert four["zeta"] == pytest.approx(4 * single["zeta"], rel=0.02)
    assert single["zeta"] < 0.8


def test_detector_gain_scales_both_paths():
    params = model_params.synthetic()
    doubled = copy.deepcopy(params)
    doubled["detector"]["integral"]["slope_small"] *= 2
    base = behaviour.gains(params, 20, 9)
    more = behaviour.gains(doubled, 20, 9)
    assert more["wn"] == pytest.approx(math.sqrt(2) * base["wn"], rel=1e-6)
    assert more["zeta"] == pytest.approx(base["zeta"] / math.sqrt(2), rel=1e-6)


def test_bandwidth_of_a_known_loop():
    # zeta = 1/sqrt(2) without the ripple pole: -3 dB at 2.058 wn / 2 pi
    wn = 2 * math.pi * 1e6
    values = {"k": 1.0, "ratio": 1, "icpi": wn ** 2, "gm": 1.0, "cint": 1.0, "kmir": 1.0,
              "icpp": math.sqrt(2) * wn, "tau_p": 1e-15}
    assert behaviour.bandwidth(values) == pytest.approx(2.058e6, rel=0.005)
    values["icpp"] *= 2
    assert behaviour.bandwidth(values) > 2.5e6


def test_linear_step_settles_with_the_right_sign():
    values = behaviour.gains(model_params.synthetic(), 20, 9)
    late = behaviour.linear_step(values, 400e-12, 200)
    early = behaviour.linear_step(values, -400e-12, 200)
    assert late[0] == pytest.approx(400e-12)
    assert late[1] < late[0]
    assert abs(late[-1]) < 5e-12
    assert numpy.allclose(early, -late)


def test_ripple_jitter_known_answer():
    values = behaviour.gains(model_params.synthetic(), 20, 9)
    pp = bench.ripple_jitter(320, values)
    assert pp == pytest.approx(320e-6 / (math.pi * 20e6), rel=0.05)
    assert bench.ripple_jitter(640, values) == pytest.approx(2 * pp, rel=1e-9)
    with pytest.raises(FitError):
        bench.ripple_jitter(-1, values)


# DECK

def test_deck_step_follows_the_loop_equations(tmp_path):
    params = model_params.synthetic()
    values = behaviour.gains(params, 20, 9)
    edges, offsets = behaviour.step_response(params, 20, 400e-12, 40, tmp_path, code=9)
    linear = behaviour.linear_step(values, 400e-12, 40)
    assert len(edges) == 40
    assert numpy.all(numpy.diff(edges) == pytest.approx(1 / F_REF, rel=1e-3))
    assert offsets[0] == pytest.approx(400e-12, abs=5e-12)
    assert numpy.max(numpy.abs(offsets - linear)) < 0.1 * 400e-12


def test_deck_corrects_an_early_feedback(tmp_path):
    params = model_params.synthetic()
    offsets = behaviour.correction(params, 20, -200e-12, 10, tmp_path, code=9)
    assert offsets[0] == pytest.approx(-200e-12, abs=10e-12)
    assert numpy.all(numpy.diff(offsets) > 0)


def test_osc_model_card_names_the_fit():
    params = model_params.synthetic()
    card = behaviour.osc_model_card(params, 16)
    assert card.startswith(".model osc pll_osc ")
    assert "f_nominal=2.500000e+09" in card
    assert "k1=7.000000e+12" in card


def test_unusable_detector_fails_the_gains():
    params = model_params.synthetic()
    params["detector"]["error"] = "net charge does not rise with the phase error"
    with pytest.raises(FitError):
        behaviour.gains(params, 20, 9)
    assert behaviour.gains(params, 20, 9, detector=False)["zeta"] > 0


def test_loop_table_covers_both_ratios():
    rows = bench.loop_table(model_params.synthetic())
    assert {row["ratio"] for row in rows} == {16, 20}
    swapped = model_params.synthetic()
    swapped["k1"] *= 10
    with pytest.raises(FitError):
        bench.loop_table(swapped)
