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


def pulse_train(gain, tau):
    """Pump pulses of both signs every reference period, and a mirror behind a pole."""
    time = numpy.linspace(0, 200e-9, 20001)
    drive = numpy.zeros_like(time)
    for cycle in range(1, 31):
        start = 2e-9 + cycle * fit.PERIOD
        width = (60e-12 + 5e-12 * cycle) if cycle < 16 else 150e-12
        drive[(time >= start) & (time < start + width)] = 6e-6 * (1 if cycle % 5 else -1)
    response = 30e-6 + gain * fit.first_order(time, drive, [tau])[0]
    return time, drive, response


def test_pulsed_gain_known_answer_and_doubled():
    time, drive, response = pulse_train(4.0, 12e-9)
    result = fit.fit_pulsed_gain(time, drive, response, 2e-9)
    assert result["gain"] == pytest.approx(4.0, rel=0.03)
    assert result["tau"] == pytest.approx(12e-9, rel=0.06)
    doubled = fit.fit_pulsed_gain(*pulse_train(8.0, 12e-9), 2e-9)
    assert doubled["gain"] == pytest.approx(2 * result["gain"], rel=0.01)
    slower = fit.fit_pulsed_gain(*pulse_train(4.0, 24e-9), 2e-9)
    assert slower["tau"] == pytest.approx(24e-9, rel=0.06)


def test_pulsed_gain_rejects_inverted_flat_or_garbled():
    time, drive, response = pulse_train(4.0, 12e-9)
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, drive, 2 * response[0] - response, 2e-9)
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, drive, numpy.full_like(time, 30e-6), 2e-9)
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, numpy.zeros_like(time), response, 2e-9)
    garbled = response.copy()
    garbled[100] = numpy.nan
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, drive, garbled, 2e-9)
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, drive[:-1], response, 2e-9)
    with pytest.raises(FitError):
        fit.fit_pulsed_gain(time, drive, response + 20e-6 * numpy.sin(time / 3e-9), 2e-9)


# RING LAG

LAG_START = fit.RING_SETTLE + fit.RING_RUN


def lag_record(tau, delay, step=0.11e9, base=2.76e9):
    period = 1 / base
    time = numpy.arange(fit.RING_SETTLE + period / 2, LAG_START + fit.RING_LAG_RUN, period)
    late = numpy.clip(time - LAG_START - delay, 0.0, None)
    return time, base + step * (1 - numpy.exp(-late / tau))


@pytest.mark.parametrize("tau, delay", [(1.5e-9, 1.5e-9), (3e-9, 1.5e-9), (2.5e-9, 0.0)])
def test_lag_known_answer(tau, delay):
    time, value = lag_record(tau, delay)
    result = fit.fit_lag(time, value, LAG_START)
    assert result["tau"] == pytest.approx(tau, rel=0.05)
    assert result["delay"] == pytest.approx(delay, abs=0.15e-9)
    assert result["step"] == pytest.approx(0.11e9, rel=0.02)
    falling = fit.fit_lag(time, 2 * 2.76e9 - value, LAG_START)
    assert falling["tau"] == pytest.approx(tau, rel=0.05)
    assert falling["step"] == pytest.approx(-0.11e9, rel=0.02)


def test_lag_takes_the_settled_tail_as_final():
    # a small overshoot that settles must not lengthen tau
    time, value = lag_record(2e-9, 2e-9)
    late = numpy.clip(time - LAG_START - 2e-9, 0.0, None)
    bump = 0.05e9 * (late / 6e-9) * numpy.exp(1 - late / 6e-9)
    result = fit.fit_lag(time, value + bump, LAG_START)
    assert result["tau"] < 3.5e-9


def test_lag_rejects_flat_short_or_garbled_record():
    time, value = lag_record(4e-9, 1e-9)
    with pytest.raises(FitError):
        fit.fit_lag(time, numpy.full_like(time, 2.76e9), LAG_START)
    with pytest.raises(FitError):
        fit.fit_lag(time, value, time[-3])
    with pytest.raises(FitError):
        fit.fit_lag(time, value, time[0])
    with pytest.raises(FitError):
        fit.fit_lag(time[::-1], value, LAG_START)
    with pytest.raises(FitError):
        fit.fit_lag(time, value[:-1], LAG_START)
    garbled = value.copy()
    garbled[20] = float("nan")
    with pytest.raises(FitError):
        fit.fit_lag(time, garbled, LAG_START)
    # a response slower than the record
    slow_time, slow = lag_record(30e-9, 1e-9)
    with pytest.raises(FitError):
        fit.fit_lag(slow_time, slow, LAG_START)
    # a ringing response is no first-order lag
    ringing = value + 0.08e9 * numpy.sin(2 * math.pi * 0.5e9 * time) * (time > LAG_START)
    with pytest.raises(FitError):
        fit.fit_lag(time, ringing, LAG_START)


def lag_table(tau, delay, isum=230e-6, step=fit.RING_LAG_SHARE, gain=9e12, base=2.76e9):
    time = numpy.arange(0, LAG_START + fit.RING_LAG_RUN, 2e-12)
    late = numpy.clip(time - LAG_START - delay, 0.0, None)
    freq = base + gain * isum * step * (1 - numpy.exp(-late / tau))
    phase = numpy.cumsum(freq) * 2e-12
    current = numpy.where(time > LAG_START, isum * (1 + step), isum)
    return {"time": time, "ring_out": 0.15 * numpy.sin(2 * math.pi * phase + 0.3), "isum": current}


def test_ring_lag_from_the_ring_output():
    result = fit.ring_lag(lag_table(3e-9, 1e-9), fit.RING_LAG_SHARE)
    assert result["ring_lag_s"] == pytest.approx(3e-9, rel=0.05)
    assert result["ring_delay_s"] == pytest.approx(1e-9, abs=0.15e-9)
    assert result["ring_lag_point"]["gain"] == pytest.approx(9e12, rel=0.03)
    halved = fit.ring_lag(lag_table(1.5e-9, 1e-9), fit.RING_LAG_SHARE)
    assert halved["ring_lag_s"] == pytest.approx(1.5e-9, rel=0.05)


def test_ring_lag_rejects_a_stopped_ring_or_missing_step():
    table = lag_table(5e-9, 1e-9)
    stopped = dict(table, ring_out=numpy.where(table["time"] < 8e-9, table["ring_out"], -0.15))
    with pytest.raises(FitError):
        fit.ring_lag(stopped, fit.RING_LAG_SHARE)
    with pytest.raises(FitError):
        fit.ring_lag(table, 4 * fit.RING_LAG_SHARE)
    with pytest.raises(FitError):
        fit.ring_lag(lag_table(5e-9, 1e-9, gain=-9e12), fit.RING_LAG_SHARE)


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
    tables = [ring_table(f, i, 0.2 + 2.5 * i * 1e3) for f, i in zip(ring(isum), isum)]
    result = fit.ring_parameters(tables)
    assert fit.ring_parameters(tables[::-1])["k1"] == pytest.approx(result["k1"], rel=1e-9)
    assert result["k1"] == pytest.approx(8e12, rel=0.01)
    assert result["i_vdda_per_isum"] == pytest.approx(2.5, rel=1e-3)
    assert result["i_vdda0"] == pytest.approx(0.2e-3 + 2.7e-3, rel=1e-3)
    assert result["i_vlv"] == pytest.approx(0.2e-3)


def test_ring_parameters_reject_a_dead_ring():
    isum = [200e-6, 330e-6, 540e-6]
    tables = [ring_table(f, i, 1.0) for f, i in zip(ring(isum), isum)]
    tables[1]["ring_out"] = numpy.zeros_like(tables[1]["time"])
    with pytest.raises(Exception):
        fit.ring_parameters(tables)


# BAND CODES

def test_bits_known_answer_in_any_order():
    weights = [3e-6, 6e-6, 12.5e-6, 24e-6, 49e-6]
    value = lambda code: 100e-6 + sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)
    codes = fit.BAND_CODES
    fitted = fit.fit_bits(codes, [value(code) for code in codes])
    assert fitted[21] == pytest.approx(value(21), rel=1e-9)
    assert fitted[31] == pytest.approx(value(31), rel=1e-9)
    assert fit.fit_bits(codes[::-1], [value(code) for code in codes[::-1]]) == pytest.approx(fitted, rel=1e-9)


def test_bits_reject_a_nonlinear_dac_or_too_few_codes():
    codes = fit.BAND_CODES
    with pytest.raises(FitError):
        fit.fit_bits(codes, [100e-6 + 10e-6 * code + (150e-6 if code == 16 else 0.0) for code in codes])
    with pytest.raises(FitError):
        fit.fit_bits([0, 1, 3, 7, 15, 15, 0], [1.0] * 7)
    with pytest.raises(FitError):
        fit.fit_bits(codes[:5], [1.0] * 5)


def test_rising_span_finds_the_longest_run():
    assert fit.rising_span([0, 1, 2, 2, 3, 4, 5, 6, 5]) == (3, 7)
    with pytest.raises(FitError):
        fit.rising_span([3, 2, 1, 0])


def test_detector_charge_per_cycle_from_the_pump_current():
    edges = fit.detector_schedule()
    time = numpy.arange(0, edges[-1][0] + fit.PERIOD, 1e-12)
    icpi, icpp = numpy.zeros_like(time), numpy.zeros_like(time)
    for ref, error, _ in edges:
        # 10 uA for the error's length, and a tail of no net charge
        start = ref + min(error, 0.0)
        stop = start + abs(error)
        icpi[(time >= start) & (time < stop)] += 10e-6 * numpy.sign(error)
        icpp[(time >= start) & (time < stop)] -= 5e-6 * numpy.sign(error)
        icpi[(time >= ref + 1e-9) & (time < ref + 2e-9)] += 3e-6
        icpi[(time >= ref + 2e-9) & (time < ref + 3e-9)] -= 3e-6
    iprop = 37e-6 + 4.0 * fit.first_order(time, -icpp, [12e-9])[0]
    table = {"time": time, "icpi": icpi, "icpp": icpp, "isum": numpy.full_like(time, 300e-6), "iprop": iprop}
    params = {"pumps": {"icpi_up": (0.0, 10e-6), "icpi_dn": (0.0, 10e-6), "icpp_up": (0.0, 5e-6),
                        "icpp_dn": (0.0, 5e-6)}}
    result = fit.detector_parameters(table, edges, params)
    assert "error" not in result
    errors = numpy.array(result["errors"])
    assert numpy.allclose(result["q_integral"], 10e-6 * errors, atol=2e-17)
    assert result["integral"]["slope_small"] == pytest.approx(10e-6, rel=0.03)
    assert result["proportional"]["slope_small"] == pytest.approx(5e-6, rel=0.03)
    assert result["mirror"]["gain"] == pytest.approx(4.0, rel=0.03)
    table["icpi"] = -icpi
    assert "error" in fit.detector_parameters(table, edges, params)
    table["time"] = time[: len(time) // 2]
    with pytest.raises(fit.SimulationError):
        fit.detector_parameters({key: value[: len(time) // 2] for key, value in table.items()}, edges, params)


# DRIFT RUNS

def test_header_at_moves_temperature_and_pin_only():
    header = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.8\n.param vlv=1.2\n"
    moved = fit.header_at(header, -40, 1.89)
    assert ".temp -40" in moved and ".param vdd=1.89" in moved
    assert ".param vlv=1.2" in moved and "mos_tt" in moved and ".temp 27" not in moved
    with pytest.raises(fit.SimulationError):
        fit.header_at("* tt\n.param vdd=1.8\n", -40, 1.89)


def test_drift_reader_splits_the_pins_and_rejects_a_short_sweep(tmp_path):
    points = int(round((fit.DRIFT_VC[1] - fit.DRIFT_VC[0]) / fit.DRIFT_VC[2])) + 1
    rows = []
    for pin in fit.PIN_ENDS:
        for index in range(points):
            vc = fit.DRIFT_VC[0] + index * fit.DRIFT_VC[2]
            rows.append(f"{vc:.4f} {200e-6 + 1e-4 * vc:.6e} {200e-6 if pin < 1.8 else 210e-6:.6e} {pin * 0.94:.4f} 0.6 0.8")
    (tmp_path / "control.txt").write_text(" v-sweep m_isum m_dac m_vdda m_vtail m_vload\n" + "\n".join(rows) + "\n")
    ends = fit.read_drift(tmp_path)
    assert sorted(ends) == sorted(fit.PIN_ENDS)
    assert ends[fit.PIN_ENDS[1]]["dac"][0] == pytest.approx(210e-6)
    assert ends[fit.PIN_ENDS[0]]["isum"][-1] == pytest.approx(200e-6 + 1e-4 * fit.DRIFT_VC[1], rel=1e-4)
    (tmp_path / "control.txt").write_text(" v-sweep m_isum m_dac m_vdda m_vtail m_vload\n" + "\n".join(rows[:-3]) + "\n")
    with pytest.raises(fit.SimulationError):
        fit.read_drift(tmp_path)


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


# SHARED FIT

def test_shared_fit_runs_once_and_is_read_after(tmp_path, monkeypatch):
    calls = []

    def fake_fit(header, netlist, folder, vdd, vlv):
        calls.append(folder)
        return {"bands": [{"isum_lo": 1e-4}], "cpu_s": 12.0, "f0": 1.5e9}

    monkeypatch.setattr(fit, "fit", fake_fit)
    first = fit.shared_fit("* tt", "xnet", tmp_path / "a", 1.8, 1.2, store=tmp_path / "store")
    second = fit.shared_fit("* tt", "xnet", tmp_path / "b", 1.8, 1.2, store=tmp_path / "store")
    assert len(calls) == 1
    assert first["shared"] is False and second["shared"] is True
    assert second["f0"] == first["f0"] == 1.5e9


def test_shared_fit_reruns_for_another_netlist_or_corner(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(fit, "fit", lambda *args: calls.append(args) or {"bands": [], "cpu_s": 1.0})
    fit.shared_fit("* tt", "xnet", tmp_path, 1.8, 1.2, store=tmp_path / "store")
    fit.shared_fit("* tt", "xnet changed", tmp_path, 1.8, 1.2, store=tmp_path / "store")
    fit.shared_fit("* slow", "xnet", tmp_path, 1.8, 1.2, store=tmp_path / "store")
    fit.shared_fit("* tt", "xnet", tmp_path, 1.71, 1.2, store=tmp_path / "store")
    assert len(calls) == 4


def test_a_failed_fit_is_not_kept(tmp_path, monkeypatch):
    def failing(*args):
        raise FitError("no fit")

    monkeypatch.setattr(fit, "fit", failing)
    with pytest.raises(FitError):
        fit.shared_fit("* tt", "xnet", tmp_path, 1.8, 1.2, store=tmp_path / "store")
    assert not list((tmp_path / "store").glob("*.json"))


def test_a_garbled_kept_fit_fails(tmp_path):
    store = tmp_path / "store"
    store.mkdir()
    key = fit.fit_key("* tt", "xnet", 1.8, 1.2)
    (store / f"{key}.json").write_text("{\"bands\": [")
    with pytest.raises(FitError):
        fit.shared_fit("* tt", "xnet", tmp_path, 1.8, 1.2, store=store)
    (store / f"{key}.json").write_text("{\"f0\": 1}")
    with pytest.raises(FitError):
        fit.shared_fit("* tt", "xnet", tmp_path, 1.8, 1.2, store=store)
