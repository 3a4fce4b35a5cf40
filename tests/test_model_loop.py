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
sys.path.insert(0, str(ROOT / "benches"))
from model import behaviour, bench  # noqa: E402
from model.fit import FitError  # noqa: E402
import core  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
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


# SMALL-STEP DAMPING

def ideal_loop(zeta, wn=2 * math.pi * 1e6, lag=0.0, delay=0.0, tau_p=0.0):
    values = known_loop(wn, zeta, lag, delay)
    values.update({"tau_p": tau_p, "wn": wn})
    return values


def test_second_order_undershoot_known_answer():
    assert behaviour.second_order_undershoot(1.0) == pytest.approx(math.exp(-2), rel=1e-4)
    assert behaviour.second_order_undershoot(0.78) == pytest.approx(0.185, abs=0.002)
    assert behaviour.damping_for_undershoot(math.exp(-2)) == pytest.approx(1.0, rel=1e-3)
    for bad in (-0.1, 0.0, 0.99, float("nan")):
        with pytest.raises(FitError):
            behaviour.damping_for_undershoot(bad)


@pytest.mark.parametrize("zeta", [0.6, 0.8, 1.07, 1.3, 2.0])
def test_small_step_gives_back_the_damping_of_an_ideal_loop(zeta):
    values = ideal_loop(zeta)
    assert behaviour.damping_for_undershoot(behaviour.step_undershoot(values)) == pytest.approx(zeta, rel=0.02)


def test_small_step_catches_a_doubled_gain():
    base = ideal_loop(1.0)
    doubled = dict(base, k=2.0, wn=base["wn"] * math.sqrt(2))
    reading = behaviour.damping_for_undershoot(behaviour.step_undershoot(doubled))
    assert reading == pytest.approx(math.sqrt(2), rel=0.02)
    halved = dict(base, icpp=base["icpp"] / 2)
    assert behaviour.damping_for_undershoot(behaviour.step_undershoot(halved)) == pytest.approx(0.5, rel=0.02)


def test_small_step_error_falls_with_the_right_sign():
    values = ideal_loop(1.0)
    time, errors = behaviour.error_step(values, 10 / values["wn"], 1e-9)
    assert errors[0] == 1.0
    assert errors[10] < 1.0
    # the error of a type-II loop with zeta 1 crosses zero at t = 1 / wn
    crossing = time[numpy.nonzero(errors < 0)[0][0]]
    assert crossing == pytest.approx(1 / values["wn"], rel=0.01)


def test_ring_delay_and_lag_deepen_the_undershoot():
    plain = behaviour.step_undershoot(ideal_loop(1.0))
    for extra in ({"lag": 20e-9}, {"delay": 20e-9}, {"tau_p": 20e-9}):
        assert behaviour.step_undershoot(ideal_loop(1.0, **extra)) > plain + 0.005


def test_error_step_rejects_bad_input():
    values = ideal_loop(1.0, delay=3e-9)
    with pytest.raises(FitError):
        behaviour.error_step(values, 1e-6, 2e-9)
    with pytest.raises(FitError):
        behaviour.error_step(dict(values, ring_lag=-1e-9), 1e-6, 1e-10)
    with pytest.raises(FitError):
        behaviour.error_step(values, 1e-6, 0.0)


def ideal_margin(zeta):
    crossing = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    return math.degrees(math.atan(2 * zeta * crossing))


@pytest.mark.parametrize("zeta", [0.707, 1.0, 1.3])
def test_phase_margin_of_an_ideal_loop(zeta):
    assert behaviour.phase_margin(ideal_loop(zeta)) == pytest.approx(ideal_margin(zeta), abs=0.3)


def test_phase_margin_loses_the_delay_at_crossover():
    wn, delay = 2 * math.pi * 1e6, 10e-9
    crossing = wn * math.sqrt(2 + math.sqrt(5))
    delayed = behaviour.phase_margin(ideal_loop(1.0, wn, delay=delay))
    assert delayed == pytest.approx(ideal_margin(1.0) - math.degrees(crossing * delay), abs=0.3)


def test_phase_margin_fails_without_a_crossing():
    values = ideal_loop(1.0)
    values["k"] = 1e-30
    with pytest.raises(FitError):
        behaviour.phase_margin(values)


def test_damping_span_picks_the_lesser_and_greater_reading():
    rows = [{"zeta_step": 0.9, "zeta": 1.1}, {"zeta_step": 1.2, "zeta": 0.85}]
    assert behaviour.damping_span(rows) == (0.85, 1.2)
    assert behaviour.damping_span(rows[::-1]) == (0.85, 1.2)
    rows = [{"zeta_step": 0.7, "zeta": 1.3}]
    assert behaviour.damping_span(rows) == (0.7, 1.3)
    swapped = [{"zeta_step": 1.3, "zeta": 0.7}]
    assert behaviour.damping_span(swapped) == (0.7, 1.3)
    with pytest.raises(FitError):
        behaviour.damping_span([])


def test_bandwidth_span_prints_the_end_farther_from_the_middle():
    rows = [{"bandwidth": 2.6e6}, {"bandwidth": 3.2e6}]
    assert bench.bandwidth_span(rows) == (2.6e6, 3.2e6, 2.6e6)
    assert bench.bandwidth_span(rows[::-1]) == (2.6e6, 3.2e6, 2.6e6)
    rows = [{"bandwidth": 2.9e6}, {"bandwidth": 3.6e6}]
    assert bench.bandwidth_span(rows)[2] == 3.6e6
    assert bench.bandwidth_span(rows[::-1])[2] == 3.6e6
    with pytest.raises(FitError):
        bench.bandwidth_span([])


def test_gains_carry_both_readings_and_the_margin():
    values = behaviour.gains(synthetic(lag=4e-9, delay=3e-9), 20, 9)
    assert 0 < values["undershoot"] < 0.3
    assert values["zeta_step"] == pytest.approx(behaviour.damping_for_undershoot(values["undershoot"]))
    assert 30 < values["phase_margin"] < 90
    plain = behaviour.gains(synthetic(), 20, 9)
    assert values["zeta_step"] < plain["zeta_step"]
    assert values["phase_margin"] < plain["phase_margin"]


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
    point = behaviour.operating_point(params, 20)
    deck = (ROOT / "benches/ripple.spice").read_text()
    text = bench.ripple_deck(deck, params)
    assert f"let band = {point['code']}\nlet vc_a = {point['vc']:.4f}\n" in text
    assert ".include header.spice" in text and "BAND SEARCH" not in text
    # the deck's own control-voltage steps, load and ripple run stay
    assert text[text.index("* 3.125 GHZ POINT"):] == deck[deck.index("* 3.125 GHZ POINT"):]
    with pytest.raises(bench.SimulationError):
        bench.ripple_deck("title\nno sections here\n", params)
    with pytest.raises(bench.SimulationError):
        bench.ripple_deck(deck.replace("* BAND SEARCH", "* BANDS"), params)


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


# OSCILLATOR LAG

def osc_edges(folder, card):
    """Feedback edges of pll_osc alone, its summing current stepped from 300 to 330 uA at 20 ns."""
    from model import sim
    osdi = sim.compile_osc(folder)
    deck = "\n".join([
        "pll_osc with a step of its summing current",
        "vdda vdda 0 1.65", "vlv vlv 0 1.2", "vnsel nsel 0 1.2",
        "isum 0 sense pwl(0 300u 20n 300u 20.05n 330u)",
        "nosc vdda vlv 0 sense 0 nsel fb osc", card,
        ".option method=trap", ".control", f"pre_osdi {osdi}", "tran 5p 120n 0 5p",
        "wrdata osc.txt v(fb)", "quit", ".endc", ".end"])
    sim.run(folder, "osc", deck + "\n", [0.0])
    time, (fb,) = measure.read_table(folder / "osc.txt", 1)
    return measure.crossings(time, fb, 0.6)


def test_oscillator_lag_delays_the_phase_by_delay_and_lag(tmp_path):
    params = synthetic(lag=2.5e-9, delay=3.3e-9)
    plain = osc_edges(tmp_path / "plain", behaviour.osc_model_card(params, 20))
    lagged = osc_edges(tmp_path / "lagged", behaviour.osc_model_card(params, 20, lag=True))
    assert len(plain) == len(lagged)
    before = plain < 20e-9
    assert numpy.max(numpy.abs(lagged[before] - plain[before])) < 1e-13
    # after the step the lagged ring loses (delay + lag) x the frequency step of phase
    f_after = params["f0"] + params["k1"] * 330e-6
    expected = 5.8e-9 * params["k1"] * 30e-6 / f_after
    assert lagged[-1] - plain[-1] == pytest.approx(expected, rel=0.03)


def test_osc_model_card_carries_the_lag_only_when_asked():
    params = synthetic(lag=2.5e-9, delay=3.3e-9)
    assert "ring_delay=0.0000e+00 ring_lag=0.0000e+00" in behaviour.osc_model_card(params, 20)
    assert "ring_delay=3.3000e-09 ring_lag=2.5000e-09" in behaviour.osc_model_card(params, 20, lag=True)
    del params["ring_lag_s"]
    with pytest.raises(FitError):
        behaviour.osc_model_card(params, 20, lag=True)


# SETTLING RUN

def test_reference_edges_take_each_step_after_its_cycles():
    period = 1 / F_REF
    edges = numpy.array(loop.reference_edges(1e-9, (400e-12, 50e-12), (3, 2)))
    expected = 1e-9 + period * numpy.arange(5) - numpy.array([0, 0, 0, 50e-12, 50e-12])
    assert edges == pytest.approx(expected, abs=1e-15)
    three = numpy.array(loop.reference_edges(1e-9, (400e-12, 50e-12, -20e-12), (2, 2, 2)))
    assert three[-1] - (1e-9 + 5 * period) == pytest.approx(-30e-12, abs=1e-15)


def test_reference_source_centres_each_edge():
    period = 1 / F_REF
    text = loop.reference_source([1e-9, 1e-9 + period - 50e-12], 1.2)
    numbers = [float(word) for word in text[4:-1].split()]
    time, value = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
    rises = measure.crossings(time, value, 0.6)
    falls = measure.crossings(time, value, 0.6, rising=False)
    assert rises == pytest.approx([1e-9, 1e-9 + period - 50e-12], abs=1e-15)
    assert falls == pytest.approx(rises + period / 2, abs=1e-15)
    with pytest.raises(core.BenchError):
        loop.reference_source([2e-9, 1e-9], 1.2)
    with pytest.raises(core.BenchError):
        loop.reference_source([1e-12], 1.2)


def decay(step, count, lock=0.0, rate=0.1):
    return lock + step * numpy.exp(-rate * numpy.arange(count)) * numpy.cos(0.2 * numpy.arange(count))


def test_step_error_reads_each_response_about_its_own_lock_point():
    model = decay(50e-12, 120, lock=1e-12)
    shifted = decay(50e-12, 120, lock=18e-12)
    assert loop.step_error(shifted, model, 50e-12) == pytest.approx(0.0, abs=1e-9)
    assert loop.step_error(model, shifted, 50e-12) == pytest.approx(0.0, abs=1e-9)
    doubled = decay(100e-12, 120, lock=1e-12)
    assert loop.step_error(doubled, model, 50e-12) == pytest.approx(1.0, rel=0.01)
    assert loop.step_error(model, doubled, 50e-12) == pytest.approx(1.0, rel=0.01)
    slower = decay(50e-12, 120, rate=0.05)
    assert 0.1 < loop.step_error(slower, model, 50e-12) < 0.9


def test_step_error_rejects_short_or_garbled_responses():
    model = decay(50e-12, 120)
    with pytest.raises(measure.MeasureError):
        loop.step_error(model[:30], model, 50e-12)
    garbled = model.copy()
    garbled[-3] = numpy.nan
    with pytest.raises(measure.MeasureError):
        loop.step_error(garbled, model, 50e-12)
    with pytest.raises(measure.MeasureError):
        loop.step_error(model, model, 0.0)


def test_split_cuts_one_run_into_its_steps():
    offsets = numpy.arange(7.0)
    first, second = loop.split(offsets, (4, 3))
    assert list(first) == [0, 1, 2, 3] and list(second) == [4, 5, 6]
    with pytest.raises(measure.MeasureError):
        loop.split(offsets, (4, 4))


def test_failed_fit_fails_the_settling_run(monkeypatch, tmp_path, capsys):
    def failed(*args, **kwargs):
        raise FitError("the ring stopped in the lag run")

    def no_bench(*args, **kwargs):
        raise AssertionError("the settling run went on without the fit")

    monkeypatch.setattr(loop.fit, "fit", failed)
    monkeypatch.setattr(loop, "SettlingCore", no_bench)
    monkeypatch.setattr(loop.core, "corner_inputs", lambda corner, spice=None: ("", "", 1.8, 1.2))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--folder", str(tmp_path)])
    assert loop.main() == 1
    out = capsys.readouterr()
    assert "lock_phase_ps" not in out.out and "step_error_pct" not in out.out
    assert "fit failed" in out.err


def test_failed_model_run_fails_the_settling_run(monkeypatch, tmp_path, capsys):
    class Settled:
        def __init__(self, *args, **kwargs):
            self.params = {}
            self.max_step = None

    monkeypatch.setattr(loop.fit, "fit", lambda *args, **kwargs: {"ring_lag_s": 1e-9, "ring_delay_s": 1e-9})
    monkeypatch.setattr(loop, "SettlingCore", Settled)
    monkeypatch.setattr(loop, "preset", lambda bench, ratio: (12, 0.8, 300e-6))
    monkeypatch.setattr(loop, "settle", lambda *args: (numpy.arange(360) / F_REF, decay(400e-12, 360)))

    def no_model(*args, **kwargs):
        raise loop.sim.SimulationError("step run gave 3 reference edges, 220 expected")

    monkeypatch.setattr(loop.behaviour, "step_response", no_model)
    monkeypatch.setattr(loop.core, "corner_inputs", lambda corner, spice=None: ("", "", 1.8, 1.2))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--folder", str(tmp_path)])
    assert loop.main() == 1
    out = capsys.readouterr()
    assert "lock_phase_ps" not in out.out and "step_error_pct" not in out.out


def test_feedback_edge_has_the_reference_slope_at_its_middle():
    vlv = 1.2
    feedback = 0.5 * vlv * loop.FB_SHARPNESS * 2 * math.pi * F_REF
    assert feedback == pytest.approx(vlv / core.EDGE, rel=1e-6)
    assert "sharpness=40.74" in behaviour.osc_model_card(synthetic(), 20, sharpness=loop.FB_SHARPNESS)


def test_a_nearly_undamped_loop_reads_its_small_zeta():
    for zeta in (0.02, 0.03):
        assert behaviour.damping_for_peaking(behaviour.second_order_peaking_db(zeta)) == pytest.approx(zeta, rel=1e-3)
        assert behaviour.damping_for_undershoot(behaviour.second_order_undershoot(zeta)) == pytest.approx(zeta, rel=1e-3)


class PresetBench:
    """Summing current linear in band and control voltage; some bands' points never solve."""
    def __init__(self, unsolvable):
        self.unsolvable = set(unsolvable)
        self.params = {"f0": 1e9, "k1": 2.125e9 / 1e-3, "k2": 0.0}  # 3.125 GHz at 1.0 mA
        self.points = []

    def summing_current(self, band, vc, ratio=20):
        self.points.append((band, round(vc, 4)))
        if band in self.unsolvable:
            raise core.SimulationError(f"op: no operating point at band {band}")
        return 0.4e-3 + 40e-6 * band + 0.5e-3 * (vc - 0.82)


def test_preset_takes_the_nearest_band_and_its_point():
    bench = PresetBench(())
    band, vc, wanted = loop.preset(bench, 20)
    assert wanted == pytest.approx(1.0e-3)
    assert band == 15  # 0.4 mA + 15 x 40 uA = 1.0 mA at V_MID
    assert vc == pytest.approx(0.82, abs=1e-6)
    assert bench.points[-1] == (15, 0.82)


def test_preset_falls_back_to_the_neighbouring_band_when_a_point_does_not_solve():
    bench = PresetBench({15})
    bench.params["f0"] = 1e9 - 2.125e9 * 0.012  # the line gives band 15.3: 15 first, then 16
    band, vc, wanted = loop.preset(bench, 20)
    assert band == 16
    assert vc == pytest.approx(0.82 + (wanted - 0.4e-3 - 16 * 40e-6) / 0.5e-3, abs=1e-6)
    assert (15, 0.82) in bench.points


def test_preset_fails_when_neither_band_solves():
    bench = PresetBench({15, 16})
    bench.params["f0"] = 1e9 - 2.125e9 * 0.012
    with pytest.raises(core.SimulationError, match="band 15.*band 16"):
        loop.preset(bench, 20)


@pytest.mark.parametrize("zeta", [0.03, 0.1])
def test_small_step_of_a_lightly_damped_loop_is_run_until_it_dies_away(zeta):
    # 40 / wn leaves e^(-40 zeta) of the step: 30 % at zeta 0.03, 2 % at 0.1
    values = ideal_loop(zeta)
    assert behaviour.damping_for_undershoot(behaviour.step_undershoot(values)) == pytest.approx(zeta, rel=0.03)


def test_small_step_of_a_growing_loop_has_no_reading():
    values = ideal_loop(0.5)
    values["icpp"] = -values["icpp"]  # proportional path of the wrong sign: the loop grows
    with pytest.raises(FitError, match="of itself after"):
        behaviour.step_undershoot(values)
