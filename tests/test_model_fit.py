import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

ISUM = [180e-6, 260e-6, 380e-6, 530e-6]


def ring(isum, f0=0.9e9, k1=8e12, k2=-2e15):
    return [f0 + k1 * i + k2 * i * i for i in isum]


# TUNING CURVE

def test_tuning_known_answer():
    result = fit.fit_tuning(ISUM, ring(ISUM))
    assert result["f0"] == pytest.approx(0.9e9, rel=1e-6)
    assert result["k1"] == pytest.approx(8e12, rel=1e-6)
    assert result["k2"] == pytest.approx(-2e15, rel=1e-5)


def test_tuning_gain_doubles_with_doubled_slope():
    single = fit.fit_tuning(ISUM, ring(ISUM))
    double = fit.fit_tuning(ISUM, ring(ISUM, k1=16e12, k2=-4e15))
    assert fit.tuning_gain(double, 300e-6) == pytest.approx(2 * fit.tuning_gain(single, 300e-6), rel=1e-6)


def test_tuning_order_does_not_matter():
    forward = fit.fit_tuning(ISUM, ring(ISUM))
    backward = fit.fit_tuning(ISUM[::-1], ring(ISUM)[::-1])
    assert forward["k1"] == pytest.approx(backward["k1"], rel=1e-9)


def test_tuning_current_inverts_frequency():
    result = fit.fit_tuning(ISUM, ring(ISUM))
    assert fit.tuning_current(result, fit.tuning_frequency(result, 321e-6)) == pytest.approx(321e-6, rel=1e-9)


@pytest.mark.parametrize("isum, freq", [
    (ISUM, ring(ISUM)[::-1]),                       # frequency falls with current
    (ISUM[:2], ring(ISUM[:2])),                     # too few points
    ([180e-6, 180e-6, 300e-6], ring([180e-6, 180e-6, 300e-6])),
    (ISUM, [1e9, float("nan"), 2e9, 3e9]),
    (ISUM, ["a", "b", "c", "d"]),
    (ISUM, ring(ISUM)[:3]),
])
def test_tuning_rejects_bad_input(isum, freq):
    with pytest.raises(FitError):
        fit.fit_tuning(isum, freq)


# LINES, MIRROR AND POLE

def test_mirror_gain_known_and_doubled():
    i_in = [2e-6, 6e-6, 11e-6]
    assert fit.fit_mirror(i_in, [4 * i + 1e-6 for i in i_in]) == pytest.approx(4.0, rel=1e-9)
    assert fit.fit_mirror(i_in[::-1], [8 * i for i in i_in[::-1]]) == pytest.approx(8.0, rel=1e-9)


def test_mirror_rejects_inverted_or_garbled():
    with pytest.raises(FitError):
        fit.fit_mirror([1e-6, 2e-6], [4e-6, 2e-6])
    with pytest.raises(FitError):
        fit.fit_mirror([1e-6, 1e-6], [4e-6, 8e-6])
    with pytest.raises(FitError):
        fit.fit_mirror([1e-6], [4e-6])


def test_pole_known_answer_and_sign():
    time = numpy.linspace(0, 100e-9, 2001)
    start, tau = 20e-9, 9e-9
    rise = numpy.where(time > start, 1 - numpy.exp(-(time - start) / tau), 0.0)
    assert fit.fit_pole(time, 5e-6 + 30e-6 * rise, start) == pytest.approx(tau, rel=0.01)
    assert fit.fit_pole(time, 5e-6 - 30e-6 * rise, start) == pytest.approx(tau, rel=0.01)
    longer = numpy.linspace(0, 300e-9, 6001)
    slow = numpy.where(longer > start, 1 - numpy.exp(-(longer - start) / (2 * tau)), 0.0)
    assert fit.fit_pole(longer, slow, start) == pytest.approx(2 * tau, rel=0.01)


def test_pole_rejects_flat_or_short_record():
    time = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(FitError):
        fit.fit_pole(time, numpy.ones_like(time), 20e-9)
    with pytest.raises(FitError):
        fit.fit_pole(time, time, 200e-9)
    with pytest.raises(FitError):
        fit.fit_pole(time[::-1], time, 20e-9)


# DETECTOR

ERRORS = [-300e-12, -150e-12, -60e-12, -25e-12, 0.0, 25e-12, 60e-12, 150e-12, 300e-12]


def charge(errors, icp=13e-6, near=2.0, knee=40e-12, offset=-0.2e-15):
    """Net charge whose slope is `near` times icp close to zero and icp beyond the knee."""
    return [offset + icp * (e + (near - 1) * knee * math.tanh(e / knee)) for e in errors]


def test_detector_slopes_known_answer():
    result = fit.fit_detector(ERRORS, charge(ERRORS))
    secant = 13e-6 * (1 + 40e-12 * math.tanh(25 / 40) / 25e-12)
    assert result["slope_small"] == pytest.approx(secant, rel=1e-6)
    assert result["slope_small"] > 1.8 * 13e-6
    assert result["slope_large"] == pytest.approx(13e-6 * (1 + 2 * 40e-12 * math.tanh(7.5) / 600e-12), rel=0.01)
    assert result["offset_c"] == pytest.approx(-0.2e-15, abs=1e-20)


def test_detector_separates_the_signs():
    steep_lead = [q if e <= 0 else 2 * q for e, q in zip(ERRORS, charge(ERRORS, offset=0.0))]
    result = fit.fit_detector(ERRORS, steep_lead)
    assert result["lead"][-1][1] == pytest.approx(2 * result["lag"][-1][1], rel=0.01)
    swapped = fit.fit_detector(ERRORS[::-1], steep_lead[::-1])
    assert swapped["lead"] == result["lead"]


@pytest.mark.parametrize("errors, charges", [
    (ERRORS, [-q for q in charge(ERRORS)]),           # charge falls with error: swapped pumps
    (ERRORS[4:], charge(ERRORS[4:])),                 # one sign only
    (ERRORS[:4], charge(ERRORS[:4])),
    (ERRORS, charge(ERRORS)[:-1]),
    (ERRORS, [0.0] * 9),
])
def test_detector_rejects_bad_input(errors, charges):
    with pytest.raises(FitError):
        fit.fit_detector(errors, charges)


# DECK TABLES

def test_table_reader_rejects_garbled(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time m_isum\n 0 1e-4\n 1e-9 nan\n")
    with pytest.raises(fit.SimulationError):
        fit._table(path)
    with pytest.raises(fit.SimulationError):
        fit._table(tmp_path / "missing.txt")


def test_pwl_holds_each_segment():
    segments = [("a", 1e-6, {"x": 0.0}), ("b", 2e-6, {"x": 1.2}), ("c", 1e-6, {"x": 1.2})]
    text = fit._pwl(segments, "x")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert numpy.all(numpy.diff(times) > 0)
    assert numpy.interp(0.5e-6, times, levels) == 0.0
    assert numpy.interp(2e-6, times, levels) == 1.2
    assert numpy.interp(3.9e-6, times, levels) == 1.2


# RING RUNS

def ring_table(freq, isum, ring_ma):
    time = numpy.arange(0, fit.RING_SETTLE + fit.RING_RUN, 2e-12)
    return {"time": time, "ring_out": 0.15 * numpy.sin(2 * math.pi * freq * time + 0.3),
            "isum": numpy.full_like(time, isum), "ring": numpy.full_like(time, ring_ma * 1e-3),
            "div_vdda": numpy.full_like(time, 2.7e-3), "div_vlv": numpy.full_like(time, 0.2e-3)}


def test_ring_parameters_known_answer():
    isum = [200e-6, 330e-6, 540e-6]
    tables = {code: ring_table(f, i, 0.2 + 2.5 * i * 1e3) for code, f, i in zip((0, 10, 26), ring(isum), isum)}
    result = fit.ring_parameters(tables)
    assert result["k1"] == pytest.approx(8e12, rel=0.01)
    assert result["i_vdda_per_isum"] == pytest.approx(2.5, rel=1e-3)
    assert result["i_vdda0"] == pytest.approx(0.2e-3 + 2.7e-3, rel=1e-3)
    assert result["i_vlv"] == pytest.approx(0.2e-3)


def test_ring_parameters_reject_a_dead_ring():
    isum = [200e-6, 330e-6, 540e-6]
    tables = {code: ring_table(f, i, 1.0) for code, f, i in zip((0, 10, 26), ring(isum), isum)}
    tables[10]["ring_out"] = numpy.zeros_like(tables[10]["time"])
    with pytest.raises(Exception):
        fit.ring_parameters(tables)


# FLAT DECKS

CORE = """.subckt pll_core vdd18 vss isum
xdac vdda vss isum idac  ; band current
xrbias vdda vss isum vtail ring_bias
xcap vtail vss cap_cmim w=10u l=10u
.ends pll_core
"""


def test_deck_keeps_wiring_and_puts_ammeters_in_series():
    from model import sim
    deck = sim.Deck(CORE, ["xdac", "xrbias", "xcap"])
    deck.probe("xrbias", "isum", "a_sum")
    lines = deck.lines()
    assert "xdac vdda vss isum idac" in lines
    assert "xrbias vdda vss isum_a_sum vtail ring_bias" in lines
    assert "xcap vtail vss cap_cmim w=10u l=10u" in lines
    assert "va_sum isum isum_a_sum 0" in lines


def test_deck_rejects_missing_instance_or_node():
    from model import sim
    with pytest.raises(sim.SimulationError):
        sim.Deck(CORE, ["xring"])
    deck = sim.Deck(CORE, ["xdac"])
    with pytest.raises(sim.SimulationError):
        deck.probe("xdac", "vtail", "a_tail")
    with pytest.raises(sim.SimulationError):
        sim.core_instances(".subckt other a b\nx1 a b res\n.ends\n")
