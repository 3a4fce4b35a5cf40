import copy
import math
import re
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


def synthetic(kmir=4.0, lag=0.0, delay=0.0):
    params = model_params.synthetic(kmir=kmir)
    params.update({"ring_lag_s": lag, "ring_delay_s": delay})
    return params


def plan_values(params, ratio, isum=300e-6):
    """zeta and wn by hand from the plan's formulas for the synthetic parameters."""
    k = params["k1"]
    icpi, icpp = isum / 23, isum / 40
    wn = math.sqrt(k * icpi * 100e-6 / (ratio * params["cint"]))
    return k * params["kmir"] * icpp / ratio / (2 * wn), wn


# BANDS AND LOCK POINT

def test_choosable_bands_hold_the_target():
    params = synthetic()
    for ratio in (16, 20):
        codes = behaviour.choosable_bands(params, ratio)
        assert codes
        for code in codes:
            low, high = behaviour.band_window(params, code)
            assert low <= ratio * F_REF <= high


def test_lock_point_meets_the_target():
    params = synthetic()
    point = behaviour.operating_point(params, 20)
    band = params["bands"][point["code"]]
    assert point["isum"] == pytest.approx(300e-6, rel=1e-6)
    assert band["vl"] - 0.05 <= point["vc"] <= band["vh"] + 0.05


def test_lock_point_fails_off_the_range():
    params = synthetic()
    with pytest.raises(FitError):
        behaviour.control_voltage(params, 0, 900e-6)


# LOOP EQUATIONS

@pytest.mark.parametrize("ratio", [16, 20])
def test_gains_match_the_plan_formulas(ratio):
    params = synthetic()
    code = behaviour.operating_point(params, ratio)["code"]
    values = behaviour.gains(params, ratio, code)
    isum = values["isum"]
    zeta, wn = plan_values(params, ratio, isum)
    assert values["wn"] == pytest.approx(wn, rel=0.01)
    assert values["zeta_formula"] == pytest.approx(zeta, rel=0.01)


def test_damping_follows_kmir():
    single = behaviour.gains(synthetic(kmir=1.0), 20, 9)
    four = behaviour.gains(synthetic(kmir=4.0), 20, 9)
    assert four["zeta_formula"] == pytest.approx(4 * single["zeta_formula"], rel=0.02)
    assert single["zeta_formula"] < 0.8
    assert single["zeta"] < four["zeta"]


def test_detector_gain_scales_both_paths():
    params = synthetic()
    doubled = copy.deepcopy(params)
    doubled["detector"]["integral"]["slope_small"] *= 2
    base = behaviour.gains(params, 20, 9)
    more = behaviour.gains(doubled, 20, 9)
    assert more["wn"] == pytest.approx(math.sqrt(2) * base["wn"], rel=1e-6)
    assert more["zeta_formula"] == pytest.approx(base["zeta_formula"] / math.sqrt(2), rel=1e-6)


def test_bandwidth_of_a_known_loop():
    # zeta = 1/sqrt(2) without the ripple pole: -3 dB at 2.058 wn / 2 pi
    wn = 2 * math.pi * 1e6
    values = known_loop(wn, 1 / math.sqrt(2))
    assert behaviour.bandwidth(values) == pytest.approx(2.058e6, rel=0.005)
    values["icpp"] *= 2
    assert behaviour.bandwidth(values) > 2.5e6


def known_loop(wn, zeta, lag=0.0, delay=0.0):
    return {"k": 1.0, "ratio": 1, "icpi": wn ** 2, "gm": 1.0, "cint": 1.0, "kmir": 1.0,
            "icpp": 2 * zeta * wn, "tau_p": 1e-15, "ring_lag": lag, "ring_delay": delay}


def test_second_order_peaking_known_answer():
    assert behaviour.second_order_peaking_db(1 / math.sqrt(2)) == pytest.approx(2.08, abs=0.03)
    assert behaviour.second_order_peaking_db(1.0) == pytest.approx(1.25, abs=0.03)
    assert behaviour.damping_for_peaking(1.25) == pytest.approx(1.0, abs=0.01)
    assert behaviour.damping_for_peaking(2.08) == pytest.approx(0.707, abs=0.01)
    with pytest.raises(FitError):
        behaviour.damping_for_peaking(-1.0)
    with pytest.raises(FitError):
        behaviour.damping_for_peaking(float("nan"))


@pytest.mark.parametrize("zeta", [0.6, 1.3, 2.5])
def test_closed_loop_damping_is_the_formula_without_lag(zeta):
    values = known_loop(2 * math.pi * 1e6, zeta)
    assert behaviour.damping_for_peaking(behaviour.peaking_db(values)) == pytest.approx(zeta, rel=0.02)


def test_ring_lag_lowers_the_damping():
    wn = 2 * math.pi * 5e6
    plain = known_loop(wn, 1.3)
    lagged = known_loop(wn, 1.3, lag=10e-9, delay=2e-9)
    peak_plain, peak_lagged = behaviour.peaking_db(plain), behaviour.peaking_db(lagged)
    assert peak_lagged > peak_plain + 0.3
    assert behaviour.damping_for_peaking(peak_lagged) < 0.8 * behaviour.damping_for_peaking(peak_plain)
    # the lag alone, a pure delay alone, each add peaking
    assert behaviour.peaking_db(known_loop(wn, 1.3, lag=10e-9)) > peak_plain
    assert behaviour.peaking_db(known_loop(wn, 1.3, delay=5e-9)) > peak_plain


def test_gains_carry_the_ring_lag():
    base = behaviour.gains(synthetic(), 20, 9)
    lagged = behaviour.gains(synthetic(lag=20e-9, delay=3e-9), 20, 9)
    assert lagged["zeta_formula"] == pytest.approx(base["zeta_formula"], rel=1e-9)
    assert lagged["zeta"] < base["zeta"]
    assert lagged["peaking_db"] > base["peaking_db"]
    assert lagged["ring_lag"] == 20e-9 and lagged["ring_delay"] == 3e-9


def test_gains_fail_without_the_ring_lag():
    params = synthetic()
    del params["ring_lag_s"]
    with pytest.raises(FitError):
        behaviour.gains(params, 20, 9)
    params = synthetic(lag=-1e-9)
    with pytest.raises(FitError):
        behaviour.gains(params, 20, 9)


def test_linear_step_settles_with_the_right_sign():
    values = behaviour.gains(synthetic(), 20, 9)
    late = behaviour.linear_step(values, 400e-12, 200)
    early = behaviour.linear_step(values, -400e-12, 200)
    assert late[0] == pytest.approx(400e-12)
    assert late[1] < late[0]
    assert abs(late[-1]) < 5e-12
    assert numpy.allclose(early, -late)


def test_ripple_jitter_known_answer():
    values = behaviour.gains(synthetic(), 20, 9)
    pp = bench.ripple_jitter(320, values)
    assert pp == pytest.approx(320e-6 / (math.pi * 20e6), rel=0.05)
    assert bench.ripple_jitter(640, values) == pytest.approx(2 * pp, rel=1e-9)
    with pytest.raises(FitError):
        bench.ripple_jitter(-1, values)


# DETECTOR TABLES

def test_each_sign_is_normalised_by_its_own_pump():
    params = model_params.synthetic()
    # up pump 20 % above the down pump at the detector run's current
    params["pumps"]["icpi_up"] = (1.2 / 23, 0.0)
    params["pumps"]["icpp_dn"] = (0.5 / 40, 0.0)
    tables = behaviour.detector_tables(params)
    first = lambda key: float(tables[key].split(", ")[1])
    assert first("lead_table") == pytest.approx(1 / 1.2, rel=1e-3)
    assert first("lag_table") == pytest.approx(1.0, rel=1e-3)
    assert first("lead_table_p") == pytest.approx(1.0, rel=1e-3)
    assert first("lag_table_p") == pytest.approx(2.0, rel=1e-3)
    params["pumps"]["icpp_dn"] = (0.0, -1e-6)
    with pytest.raises(FitError):
        behaviour.detector_tables(params)


def test_deck_limits_the_mirror_after_its_ripple_pole():
    text, _ = behaviour.deck(synthetic(), 20, "step", 1e-8)
    diode = re.search(r"^bdiode .*?(?=^r)", text, re.MULTILINE | re.DOTALL).group(0)
    assert "max(" not in diode
    assert re.search(r"^bmirror 0 sum i = \S+ \* max\(v\(gate\), 0\)$", text, re.MULTILINE)


# DECK

@pytest.mark.parametrize("lag, delay", [(0.0, 0.0), (8e-9, 2e-9)])
def test_deck_step_follows_the_loop_equations(tmp_path, lag, delay):
    params = synthetic(lag=lag, delay=delay)
    values = behaviour.gains(params, 20, 9)
    edges, offsets = behaviour.step_response(params, 20, 400e-12, 40, tmp_path, code=9)
    linear = behaviour.linear_step(values, 400e-12, 40)
    assert len(edges) == 40
    assert numpy.all(numpy.diff(edges) == pytest.approx(1 / F_REF, rel=1e-3))
    assert offsets[0] == pytest.approx(400e-12, abs=5e-12)
    assert numpy.max(numpy.abs(offsets - linear)) < 0.1 * 400e-12


def test_deck_corrects_an_early_feedback(tmp_path):
    params = synthetic()
    offsets = behaviour.correction(params, 20, -200e-12, 10, tmp_path, code=9)
    assert offsets[0] == pytest.approx(-200e-12, abs=10e-12)
    assert numpy.all(numpy.diff(offsets) > 0)


def test_osc_model_card_names_the_fit():
    params = synthetic()
    card = behaviour.osc_model_card(params, 16)
    assert card.startswith(".model osc pll_osc ")
    assert "f_nominal=2.500000e+09" in card
    assert "k1=7.000000e+12" in card


def test_unusable_detector_fails_the_gains():
    params = synthetic()
    params["detector"]["error"] = "net charge does not rise with the phase error"
    with pytest.raises(FitError):
        behaviour.gains(params, 20, 9)
    assert behaviour.gains(params, 20, 9, detector=False)["zeta"] > 0


def test_loop_table_covers_both_ratios():
    rows = bench.loop_table(synthetic())
    assert {row["ratio"] for row in rows} == {16, 20}
    swapped = synthetic()
    swapped["k1"] *= 10
    with pytest.raises(FitError):
        bench.loop_table(swapped)


# LOCAL TUNING

def test_local_tuning_is_a_line_through_the_lock_point():
    params = synthetic()
    code, vc, frequency, slope = 12, 0.8, 3.1e9, 1.4e9
    tuned = behaviour.local_tuning(params, code, vc, frequency, slope)
    gm = 1e-4  # slope of the synthetic gm table
    isum = behaviour.band_current(params, code) + 1e-4 * (0.8 - 0.35) + 10e-9 + params["bands"][code]["iprop"]
    assert tuned["k1"] == pytest.approx(slope / gm, rel=1e-3)
    assert tuned["k2"] == 0.0 and tuned["i_vdda0"] == 0.0 and tuned["i_vlv"] == 0.0
    assert tuned["f0"] + tuned["k1"] * isum == pytest.approx(frequency, rel=1e-6)
    assert params["k1"] == 7.0e12
    doubled = behaviour.local_tuning(params, code, vc, frequency, 2 * slope)
    assert doubled["k1"] == pytest.approx(2 * tuned["k1"], rel=1e-9)
    higher = behaviour.local_tuning(params, code + 1, vc, frequency, slope)
    assert higher["f0"] < tuned["f0"]
    lagged = behaviour.local_tuning(synthetic(lag=7e-9, delay=1e-9), code, vc, frequency, slope)
    assert lagged["ring_lag_s"] == 7e-9 and lagged["ring_delay_s"] == 1e-9


@pytest.mark.parametrize("vc, frequency, slope", [(2.0, 3.1e9, 1.4e9), (0.2, 3.1e9, 1.4e9),
                                                  (0.8, 3.1e9, -1.4e9), (0.8, 0.0, 1.4e9)])
def test_local_tuning_rejects_bad_input(vc, frequency, slope):
    with pytest.raises(FitError):
        behaviour.local_tuning(synthetic(), 12, vc, frequency, slope)


# COMPLIANCE

def drift_ends(params, speed_cold=1.0, dac_cold=1.0):
    """Blocks at both ends with the synthetic gm stage; the ring runs speed_cold times
    faster and the DAC carries dac_cold times its current at -40 C."""
    vc = numpy.arange(0.1, 1.7501, 0.025)
    iint = numpy.maximum(1e-4 * (vc - 0.35), 0.0)
    band = params["bands"][16]
    ends = {}
    for temp in (-40.0, 105.0):
        for pin in (1.71, 1.89):
            scale = dac_cold if temp < 0 else 1.0
            dac = numpy.full_like(vc, (band["idac"] + band["iprop"]) * scale)
            isum = 300e-6
            frequency = (params["f0"] + params["k1"] * isum) * (speed_cold if temp < 0 else 1.0)
            ends[(temp, pin)] = {"vc": vc.tolist(), "isum": (dac + iint).tolist(), "dac": dac.tolist(),
                                 "vdda": [1.65] * len(vc), "ring_f": frequency, "ring_isum": isum, "code": 16,
                                 "temp": temp, "pin": pin}
    return ends


def test_compliance_without_drift_known_answer():
    params = synthetic()
    case = behaviour.compliance_margin(params, drift_ends(params))
    # N = 20 calibrates on band 8, 286.7 uA at Vl; 35 uA of the gm stage are left above v_bottom
    assert case["ratio"] == 20 and case["code"] == 8 and case["edge"] == "vl"
    assert case["margin"] == pytest.approx(35e-6 / (1.21 * 208e-6 + 35e-6), rel=2e-3)


def test_compliance_falls_with_drift_in_either_order():
    params = synthetic()
    still = behaviour.compliance_margin(params, drift_ends(params))["margin"]
    fast_cold = behaviour.compliance_margin(params, drift_ends(params, speed_cold=1.03))
    assert fast_cold["margin"] < still - 0.02
    assert fast_cold["from"] == 105.0 and fast_cold["to"] == -40.0
    reversed_ends = dict(reversed(list(drift_ends(params, speed_cold=1.03).items())))
    assert behaviour.compliance_margin(params, reversed_ends)["margin"] == pytest.approx(fast_cold["margin"])
    slow_cold = behaviour.compliance_margin(params, drift_ends(params, speed_cold=0.97))
    assert slow_cold["from"] == -40.0 and slow_cold["margin"] < still - 0.02


def test_compliance_rejects_missing_ends():
    params = synthetic()
    with pytest.raises(FitError):
        behaviour.compliance_margin(params, {})
    ends = drift_ends(params)
    del ends[(105.0, 1.89)]
    with pytest.raises(FitError):
        behaviour.compliance_margin(params, ends)


# RIPPLE DECK

def test_ripple_deck_takes_the_lock_point_from_the_fit():
    params = synthetic()
    params["ring_points"] = [{"isum": 200e-6, "ring": 1.0e-3}, {"isum": 400e-6, "ring": 2.0e-3}]
    text = bench.ripple_deck((ROOT / "benches/ripple.spice").read_text(), params)
    isum = (3.125e9 - params["f0"]) / params["k1"]
    assert f"alter iband dc={isum:.6e}" in text
    ring = isum + 1.0e-3 + (isum - 200e-6) * 5.0
    assert f"alter irest dc={(6.5e-3 - ring) / 100:.6e}" in text
    assert ".include header.spice" in text and "tran 6p 10n" not in text and "RIPPLE RUN" in text
    with pytest.raises(Exception):
        bench.ripple_deck("title\nno sections here\n", params)


def shift_at(expression, time):
    values = [float(value) for value in expression[len("pwl(time, "):-1].split(",")]
    return float(numpy.interp(time, values[0::2], values[1::2]))


def test_reference_shift_moves_each_edge_by_its_advance():
    period = 1 / F_REF
    expression, _ = behaviour.reference_shift(advances=[28e-12, -10e-12])
    edges = [(edge + 0.25) * period for edge in range(4)]
    shifts = [shift_at(expression, time) / F_REF for time in edges]
    assert shifts == pytest.approx([0.0, 28e-12, -10e-12, -10e-12], abs=1e-16)
    # Flat from just before each rising edge until past its falling edge
    for edge in edges[1:]:
        assert shift_at(expression, edge - period / 8) == pytest.approx(shift_at(expression, edge + period * 0.6))


def test_reference_shift_step_and_bad_input():
    expression, _ = behaviour.reference_shift(step_s=400e-12, step_at=25.6e-9)
    assert expression.startswith(f"{400e-12 * F_REF:.8e} * u(time - 2.56")
    with pytest.raises(FitError):
        behaviour.reference_shift(step_s=400e-12, advances=[1e-12])
