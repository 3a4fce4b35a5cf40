import copy
import math
import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases"))
from model import behaviour, cold_start  # noqa: E402
from model.cold_start import ColdStartError  # noqa: E402
from model.fit import SimulationError  # noqa: E402
import model_params  # noqa: E402

PERIOD = 6.4e-9


# BIAS SETTLING

def test_settled_time_of_an_exponential():
    tau = 2e-6
    time = numpy.linspace(0, 30e-6, 3001)
    value = 50e-6 * (1 - numpy.exp(-time / tau))
    assert cold_start.settled_time(time, value, 50e-6) == pytest.approx(tau * math.log(100), rel=0.01)
    assert cold_start.settled_time(time, value, 50e-6, 0.1) == pytest.approx(tau * math.log(10), rel=0.01)


def test_settled_time_after_an_overshoot():
    time = numpy.linspace(0, 10e-6, 1001)
    value = numpy.where(time < 4e-6, 1.05, 1.0)
    assert cold_start.settled_time(time, value, 1.0) == pytest.approx(4e-6, abs=0.02e-6)


def test_settled_time_rejects_a_record_that_ends_outside():
    time = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(ColdStartError):
        cold_start.settled_time(time, 1 - numpy.exp(-time / 5e-6), 1.0)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [1, 2]),
    ([0, 2, 1, 3], [1, 1, 1, 1]),
    ([0, 1, 2, 3], [1, float("nan"), 1, 1]),
    (["a", "b", "c"], [1, 1, 1]),
    ([], []),
])
def test_settled_time_rejects_garbled_input(time, value):
    with pytest.raises(ColdStartError):
        cold_start.settled_time(time, value, 1.0)


def power_up(tau_bias, tau_dac, step_at=30e-6):
    time = numpy.concatenate([numpy.linspace(0, step_at, 3001)[:-1],
                              step_at + numpy.linspace(0, 1e-6, 2001)])
    value = 50e-6 * (1 - numpy.exp(-time / tau_bias))
    after = time > step_at
    value[after] += 7e-6 * (1 - numpy.exp(-(time[after] - step_at) / tau_dac))
    return time, value


def test_bias_settling_reads_both_time_constants():
    time, value = power_up(1.5e-6, 3e-9)
    result = cold_start.bias_settling(time, value, 30e-6)
    assert result["bias_on_s"] == pytest.approx(1.5e-6 * math.log(100), rel=0.02)
    assert result["tau_dac_s"] == pytest.approx(3e-9, rel=0.05)
    assert result["idac_step_a"] == pytest.approx(7e-6, rel=0.01)


def test_bias_settling_rejects_a_current_still_moving():
    time, value = power_up(8e-6, 3e-9)
    with pytest.raises(ColdStartError):
        cold_start.bias_settling(time, value, 30e-6)


def test_bias_settling_rejects_a_step_outside_the_record():
    time, value = power_up(1.5e-6, 3e-9)
    with pytest.raises(ColdStartError):
        cold_start.bias_settling(time, value, 40e-6)


# LOCK TIME

def good_run(rise=60e-6):
    hold = cold_start.HOLD_CYCLES * PERIOD
    return {"time_end": rise + hold * 1.001, "held_end": hold * 1.001e6, "band_end": 13.0, "fail_max": 0.0,
            "lock_rise": rise, "settle_fall": rise - 6.6e-6, "pumps_on": rise - 6.59e-6}


def test_lock_result_reads_the_last_rise():
    result = cold_start.lock_result(good_run(61.25e-6))
    assert result["lock_us"] == pytest.approx(61.25)
    assert result["band"] == 13
    assert result["settle_fall_us"] == pytest.approx(54.65)


@pytest.mark.parametrize("change", [
    {"fail_max": 1.0},
    {"held_end": 1.0},
    {"band_end": 12.5},
    {"band_end": 32.0},
    {"lock_rise": 0.0},
    {"lock_rise": 62e-6},
])
def test_lock_result_rejects_a_failed_run(change):
    run = good_run()
    run.update(change)
    with pytest.raises(ColdStartError):
        cold_start.lock_result(run)


@pytest.mark.parametrize("missing", ["time_end", "held_end", "band_end", "fail_max", "lock_rise"])
def test_lock_result_rejects_a_missing_value(missing):
    run = good_run()
    del run[missing]
    with pytest.raises(ColdStartError):
        cold_start.lock_result(run)


def test_worst_lock_in_both_orders():
    assert cold_start.worst_lock({16: {"lock_us": 51.0}, 20: {"lock_us": 73.0}}) == (73.0, 20)
    assert cold_start.worst_lock({16: {"lock_us": 73.0}, 20: {"lock_us": 51.0}}) == (73.0, 16)
    with pytest.raises(ColdStartError):
        cold_start.worst_lock({})


def test_trace_is_cut_where_the_run_stopped(tmp_path):
    path = tmp_path / "cold.txt"
    rows = [f"{k * 1e-6:.6e} {0.5 + k:.3f} 0" for k in range(6)] + [f"{k * 1e-6:.6e} 0 0" for k in range(6, 10)]
    path.write_text("time v(vc) v(lock)\n" + "\n".join(rows) + "\n")
    cold_start.trim_trace(path, 5.5e-6)
    kept = path.read_text().splitlines()
    assert len(kept) == 7 and kept[-1].split()[1] == "5.500"
    with pytest.raises(ColdStartError):
        cold_start.trim_trace(path, 0.5e-6)
    path.write_text("time v(vc)\n1e-6 0.5\nabc 0.6\n")
    with pytest.raises(ColdStartError):
        cold_start.trim_trace(path, 5e-6)


# RUN LOG

def test_log_of_a_run_stopped_on_lock_passes():
    body = "1 : condition met: stop  when v(held) > 4.096\ntran simulation interrupted\ncoldrun time_end=1\n"
    cold_start.check_log(body, 0, "cold")


@pytest.mark.parametrize("body, code", [
    ("tran simulation interrupted\n", 0),
    ("1 : condition met: stop  when v(held) > 4.096\ntran simulation interrupted\n"
     "tran simulation interrupted\n", 0),
    ("Error: timestep too small\n", 0),
    ("coldrun time_end=1\n", 1),
])
def test_log_of_a_failed_run_fails(body, code):
    with pytest.raises(SimulationError):
        cold_start.check_log(body, code, "cold")


# DECKS

def test_deck_holds_every_band_and_no_placeholder():
    params = model_params.synthetic()
    bias = {"bias_on_s": 6e-6, "tau_dac_s": 2e-9}
    text, measured = cold_start.deck(params, 20, bias, "/x/logic.so", "/x/osc.osdi", "cold_n20")
    assert measured
    assert not re.search(r"\$[a-z_{]", text)
    table = re.search(r"band_target 0 v = v\(bias\) \* pwl\(v\(code\), ([^)]*)\)", text).group(1)
    values = [float(word) for word in table.split(",")]
    assert values[0::2] == list(range(32))
    for code in (0, 17, 31):
        assert values[2 * code + 1] == pytest.approx(behaviour.band_current(params, code) * 1e6, rel=1e-4)
    clamp = re.search(r"v\(clamp_hi\) \* \(v\(vc\) - pwl\(v\(code\), ([^)]*)\)", text).group(1)
    values = [float(word) for word in clamp.split(",")]
    assert values[0::2] == list(range(32))
    assert values[1::2] == [pytest.approx(band["vh"], abs=1e-4) for band in params["bands"]]
    assert "ratio d_pullup" in text
    assert "f_nominal=3.125000e+09" in text
    text16, _ = cold_start.deck(params, 16, bias, "/x/logic.so", "/x/osc.osdi", "cold_n16")
    assert "ratio d_pulldown" in text16


def test_deck_takes_detector_gain_one_when_its_fit_failed():
    params = model_params.synthetic()
    doubled = copy.deepcopy(params)
    doubled["detector"]["integral"]["lead"] = [(length, 2 * slope) for length, slope
                                               in doubled["detector"]["integral"]["lead"]]
    tables, measured = cold_start.detector_tables(doubled)
    assert measured and tables["lead_table"].split(", ")[1] == "2"
    broken = copy.deepcopy(params)
    broken["detector"] = {"error": "net charge does not rise with the phase error"}
    tables, measured = cold_start.detector_tables(broken)
    assert not measured
    assert tables["lead_table"] == "0, 1, 10, 1"


def test_slope_table_starts_once_at_zero_length():
    table = behaviour._table([(0.0, 2e-6), (65e-12, 3e-6)], 1e-6)
    lengths = [float(word) for word in table.split(",")[0::2]]
    assert lengths == [0.0, 0.065, cold_start.LEAD_FAR_NS]
    assert behaviour._table([(65e-12, 3e-6)], 1e-6).startswith("0, 3, 0.065, 3")


def test_deck_rejects_a_short_band_table():
    params = model_params.synthetic()
    params["bands"] = params["bands"][:31]
    with pytest.raises(Exception):
        cold_start.deck(params, 16, {"bias_on_s": 6e-6, "tau_dac_s": 2e-9}, "a", "b", "c")


def test_write_strobe_covers_one_reference_edge():
    points = [float(word) for word in cold_start._edge_window(340).split()]
    times, levels = points[0::2], points[1::2]
    high = [t for t, level in zip(times, levels) if level == 1]
    edges = [(k + 0.25) * cold_start.PERIOD for k in range(330, 350)]
    inside = [edge for edge in edges if min(high) < edge < max(high)]
    assert inside == [pytest.approx(340.25 * cold_start.PERIOD)]


def test_bias_deck_steps_band_zero_to_one():
    text = cold_start.bias_deck("* header", "* cells", 1.8, 1.2)
    assert re.search(r"vpin vpin 0 pwl\(0 0 2\.000e-06 1\.6800\)", text)
    assert re.search(r"vb0 b0s 0 pwl\(0 0 3\.000000e-05 0 3\.000100e-05 1\.2", text)
    for bit in range(1, 5):
        assert f"rb{bit} 0 b{bit} 1k" in text
