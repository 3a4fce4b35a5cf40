import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PERIOD = 6.4e-9


def square(edges, stop, rise=50e-12, high=1.2, step=5e-12):
    """A clock with rising edges at the given times, held high for half a period."""
    time = numpy.arange(0, stop, step)
    value = numpy.zeros_like(time)
    for edge in edges:
        ramp_up = numpy.clip((time - (edge - rise / 2)) / rise, 0, 1)
        ramp_down = numpy.clip((time - (edge + PERIOD / 2 - rise / 2)) / rise, 0, 1)
        value += high * (ramp_up - ramp_down)
    return time, value


# CROSSINGS

def test_crossings_of_a_ramp_are_exact():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    value = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, math.nan], 0.5)


# LOCK PHASE

def test_lock_phase_known_offset_and_sign():
    ref = numpy.arange(1e-9, 40 * PERIOD, PERIOD)
    fb = ref + 30e-12
    t, v_ref = square(ref, 41 * PERIOD)
    _, v_fb = square(fb, 41 * PERIOD)
    ref_edges = measure.crossings(t, v_ref, 0.6)
    fb_edges = measure.crossings(t, v_fb, 0.6)
    assert measure.lock_phase(ref_edges, fb_edges, PERIOD, 20) == pytest.approx(30e-12, abs=0.5e-12)
    # swapping the clocks swaps the sign
    assert measure.lock_phase(fb_edges, ref_edges, PERIOD, 20) == pytest.approx(-30e-12, abs=0.5e-12)


def test_lock_phase_uses_falling_edges_only_when_asked():
    ref = numpy.arange(1e-9, 30 * PERIOD, PERIOD)
    t, v_ref = square(ref, 31 * PERIOD)
    rising = measure.crossings(t, v_ref, 0.6)
    falling = measure.crossings(t, v_ref, 0.6, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-12)
    assert falling[0] == pytest.approx(1e-9 + PERIOD / 2, abs=1e-12)


def test_worst_offset_picks_the_largest_in_either_order():
    assert measure.worst_offset([10e-12, -40e-12, 20e-12]) == pytest.approx(-40e-12)
    assert measure.worst_offset([20e-12, 10e-12, -40e-12]) == pytest.approx(-40e-12)
    assert measure.worst_offset([-40e-12, 20e-12, 10e-12]) == pytest.approx(-40e-12)
    assert measure.worst_offset([40e-12, -10e-12]) == pytest.approx(40e-12)
    assert measure.worst_offset([-10e-12, 40e-12]) == pytest.approx(40e-12)


def test_lock_phase_looks_only_at_the_last_cycles():
    ref = numpy.arange(50) * PERIOD
    fb = ref.copy()
    fb[:30] += 400e-12
    fb[-20:] += numpy.linspace(-10e-12, 20e-12, 20)
    assert measure.lock_phase(ref, fb, PERIOD, 20) == pytest.approx(20e-12)
    assert measure.lock_phase(ref, fb, PERIOD, 21) == pytest.approx(400e-12)


def test_lock_phase_fails_without_enough_edges_or_with_a_missing_clock():
    ref = numpy.arange(10) * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.lock_phase(ref, ref, PERIOD, 20)
    with pytest.raises(measure.MeasureError):
        measure.lock_phase(numpy.arange(30) * PERIOD, [], PERIOD, 20)
    # a feedback clock at half the rate leaves reference edges unanswered
    with pytest.raises(measure.MeasureError):
        measure.lock_phase(numpy.arange(30) * PERIOD, numpy.arange(15) * 2 * PERIOD, PERIOD, 20)


def test_lock_phase_fails_on_an_extra_feedback_edge():
    ref = numpy.arange(40) * PERIOD
    fb = ref + 10e-12
    extra = numpy.sort(numpy.append(fb, fb[30] + 0.3 * PERIOD))
    assert measure.lock_phase(ref, fb, PERIOD, 20) == pytest.approx(10e-12)
    with pytest.raises(measure.MeasureError):
        measure.lock_phase(ref, extra, PERIOD, 20)


def test_lock_phase_fails_on_a_feedback_clock_at_twice_the_rate():
    ref = numpy.arange(40) * PERIOD
    double = numpy.arange(80) * PERIOD / 2 + 10e-12
    with pytest.raises(measure.MeasureError):
        measure.lock_phase(ref, double, PERIOD, 20)


def test_paired_offsets_keep_order_and_sign():
    ref = numpy.arange(5) * PERIOD
    fb = ref + numpy.array([100e-12, 50e-12, -20e-12, 0.0, 30e-12])
    assert measure.paired_offsets(ref, fb, PERIOD) == pytest.approx([100e-12, 50e-12, -20e-12, 0.0, 30e-12])
    assert measure.paired_offsets(fb, ref, PERIOD) == pytest.approx([-100e-12, -50e-12, 20e-12, 0.0, -30e-12])
    with pytest.raises(measure.MeasureError):
        measure.paired_offsets(ref, fb[:-1], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.paired_offsets(ref[::-1], fb, PERIOD)


# COUNTS AND SIGNS

def test_cycles_per_period_counts_ring_edges():
    ring = numpy.arange(0, 200) * 0.32e-9 + 0.01e-9
    fb = numpy.array([1.0, 21, 41, 61]) * 0.32e-9
    assert list(measure.cycles_per_period(ring, fb)) == [20, 20, 20]
    fb16 = numpy.array([1.0, 17, 37, 53]) * 0.32e-9
    assert list(measure.cycles_per_period(ring, fb16)) == [16, 20, 16]
    # a ring at twice the rate doubles every count
    ring2 = numpy.arange(0, 400) * 0.16e-9 + 0.01e-9
    assert list(measure.cycles_per_period(ring2, fb)) == [40, 40, 40]
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period(ring[:50], fb)
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period(ring, fb[:1])


def test_cycles_per_period_ignores_a_feedback_edge_next_to_a_ring_edge():
    ring = numpy.arange(0, 80) * 0.4e-9 + 0.169e-9
    # the first edge 1 ps ahead of a ring edge, the later ones 24 ps after one
    fb = numpy.array([ring[7] - 1e-12, ring[23] + 24e-12, ring[39] + 24e-12, ring[55] + 23e-12])
    assert list(measure.cycles_per_period(ring, fb)) == [16, 16, 16]
    # a period that holds one ring cycle more is still counted as such
    fb[2] = ring[40] + 24e-12
    assert list(measure.cycles_per_period(ring, fb)) == [16, 17, 15]


def test_window_means_of_a_step():
    time = numpy.linspace(0, 4, 401)
    value = numpy.where(time < 2, 1.0, 3.0)
    means = measure.window_means(time, value, [0, 1, 2.5, 4])
    assert means == pytest.approx([1.0, (1 * 1 + 0.5 * 3) / 1.5, 3.0], abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.window_means(time, value, [0, 5])


def test_sign_errors():
    offsets = numpy.array([100e-12, 50e-12, -30e-12, 2e-12])
    assert measure.sign_errors(offsets, [1.0, 0.5, -0.2, -1.0], 5e-12) == 0
    # a late feedback answered by a falling control widens the offset
    assert measure.sign_errors(offsets, [-1.0, 0.5, -0.2, 1.0], 5e-12) == 1
    assert measure.sign_errors(-offsets, [1.0, 0.5, -0.2, -1.0], 5e-12) == 3
    with pytest.raises(measure.MeasureError):
        measure.sign_errors(offsets, [1.0], 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.sign_errors(offsets, [1.0, math.nan, 0.0, 0.0], 5e-12)


# POWER

def test_mean_power_of_a_known_waveform():
    time = numpy.linspace(0, 1e-6, 1001)
    voltage = numpy.full_like(time, 1.8)
    current = 10e-3 + 2e-3 * numpy.sin(2 * numpy.pi * 20e6 * time)
    assert measure.mean_power(time, voltage, current, 0, 1e-6) == pytest.approx(18e-3, rel=1e-3)
    step = numpy.where(time < 0.5e-6, 5e-3, 10e-3)
    assert measure.mean_power(time, voltage, step, 0.6e-6, 1e-6) == pytest.approx(18e-3, rel=1e-6)
    assert measure.mean_power(time, voltage, step, 0.0, 0.4e-6) == pytest.approx(9e-3, rel=1e-6)


def test_mean_power_rejects_a_negative_or_zero_power():
    time = numpy.linspace(0, 1e-6, 101)
    voltage = numpy.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, voltage, numpy.full_like(time, -10e-3), 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, voltage, numpy.zeros_like(time), 0, 1e-6)


def test_mean_power_window_outside_the_run_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, time, time, 0.5e-6, 2e-6)


# FREQUENCY AND SETTLING

def test_frequency_of_known_edges():
    edges = numpy.arange(0, 101) * 320e-12
    assert measure.frequency(edges) == pytest.approx(3.125e9)
    assert measure.frequency(edges[::2]) == pytest.approx(3.125e9 / 2)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges[:1])


def test_settle_time():
    edges = numpy.arange(10) * 1.0
    offsets = [400, 200, 60, -55, 30, -20, 10, 5, 2, 1]
    assert measure.settle_time(edges, offsets, 50) == 4.0
    assert measure.settle_time(edges, offsets[::-1], 50) == math.inf


# FILES

def test_read_table_round_trip_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, (first, second) = measure.read_table(good, 2)
    assert list(time) == [0, 1e-9] and list(first) == [1, 3] and list(second) == [2, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt", 2)


def test_correction_error_known_answer():
    model = [150e-12, 140e-12, 120e-12, 100e-12]
    close = [152e-12, 143e-12, 120e-12, 104e-12]
    assert measure.correction_error(close, model) == pytest.approx(2e-12 / 50e-12)
    half = [150e-12, 145e-12, 135e-12, 125e-12]
    assert measure.correction_error(half, model) == pytest.approx(0.5)


def test_correction_error_sees_a_wrong_sign():
    model = [-150e-12, -130e-12, -110e-12]
    wrong = [-150e-12, -170e-12, -190e-12]
    assert measure.correction_error(wrong, model) == pytest.approx(2.0)


def test_correction_error_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.correction_error([1e-12, 2e-12], [1e-12, 2e-12, 3e-12])
    with pytest.raises(measure.MeasureError):
        measure.correction_error([1e-12, float("nan")], [1e-12, 2e-12])
    with pytest.raises(measure.MeasureError):
        measure.correction_error([1e-12, 2e-12], [5e-12, 5e-12])



def test_divider_drift_known_answer_and_sign():
    ring = numpy.arange(200) * 320e-12
    wanted = numpy.array([0.0, 28e-12, 36e-12, -10e-12])
    fb = ring[5 + 20 * numpy.arange(4)] + 90e-12 + wanted
    assert measure.divider_drift(ring, fb, 20) == pytest.approx(wanted, abs=1e-15)


def test_divider_drift_keeps_the_count_across_a_ring_edge():
    # A delay of nearly one ring cycle that grows past it is still one count.
    ring = numpy.arange(100) * 400e-12
    fb = ring[[3, 19, 35]] + numpy.array([395e-12, 420e-12, 430e-12])
    assert measure.divider_drift(ring, fb, 16) == pytest.approx([0.0, 25e-12, 35e-12], abs=1e-15)


def test_divider_drift_fails_on_a_miscount_or_garbled_edges():
    ring = numpy.arange(200) * 320e-12
    short = ring[[5, 24, 44]] + 90e-12
    with pytest.raises(measure.MeasureError):
        measure.divider_drift(ring, short, 20)
    with pytest.raises(measure.MeasureError):
        measure.divider_drift(ring, short[::-1], 20)
    with pytest.raises(measure.MeasureError):
        measure.divider_drift(ring[:30], ring[[5, 25, 45]], 20)
    with pytest.raises(measure.MeasureError):
        measure.divider_drift(ring, [ring[0] - 1e-12, ring[20]], 20)
