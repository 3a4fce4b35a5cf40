import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import range as band_range  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ring(current):
    """A ring with a fixed part and a gain: 1 GHz plus 8 MHz/uA, bending down slightly."""
    current = numpy.asarray(current, dtype=float)
    return 1e9 + 8e12 * current - 2e15 * current ** 2


POINTS = numpy.linspace(180e-6, 560e-6, 5)


# FIT

def test_fit_returns_the_ring_between_its_points():
    frequency = band_range.fit_frequency(POINTS, ring(POINTS))
    assert frequency(300e-6) == pytest.approx(ring(300e-6), rel=1e-9)
    assert frequency(450e-6) == pytest.approx(ring(450e-6), rel=1e-9)


def test_fit_follows_a_ring_twice_as_fast():
    frequency = band_range.fit_frequency(POINTS, 2 * ring(POINTS))
    assert frequency(300e-6) == pytest.approx(2 * ring(300e-6), rel=1e-9)


def test_fit_takes_the_points_in_any_order():
    order = [3, 0, 4, 1, 2]
    frequency = band_range.fit_frequency(POINTS[order], ring(POINTS)[order])
    assert frequency(250e-6) == pytest.approx(ring(250e-6), rel=1e-9)


def test_fit_rejects_a_ring_that_slows_with_current():
    with pytest.raises(measure.MeasureError):
        band_range.fit_frequency(POINTS, ring(POINTS)[::-1])


def test_fit_rejects_a_point_off_the_curve():
    freq = ring(POINTS)
    freq[2] *= 1.05
    with pytest.raises(measure.MeasureError):
        band_range.fit_frequency(POINTS, freq)


@pytest.mark.parametrize("isum, freq", [
    (POINTS[:3], ring(POINTS[:3])),
    (POINTS, numpy.append(ring(POINTS[:4]), numpy.nan)),
    (POINTS, ring(POINTS)[:4]),
    (numpy.array([180e-6, 180e-6, 300e-6, 400e-6, 500e-6]), ring(POINTS)),
])
def test_fit_rejects_garbled_points(isum, freq):
    with pytest.raises(measure.MeasureError):
        band_range.fit_frequency(isum, freq)


# BAND FIGURES

CODES = numpy.arange(32)


def linear(current):
    return 10e12 * numpy.asarray(current, dtype=float)


def bands(span=18e-6):
    isum_lo = 200e-6 + 10e-6 * numpy.arange(32)
    return isum_lo, isum_lo + span


def test_band_figures_of_a_known_plan():
    isum_lo, isum_hi = bands()
    f_low, f_high, overlap = band_range.band_figures(CODES, isum_lo, isum_hi, linear)
    assert f_low == pytest.approx(2.0e9)
    assert f_high == pytest.approx(10e12 * (510e-6 + 18e-6))
    assert overlap == pytest.approx(80.0)


def test_band_figures_scale_with_a_ring_twice_as_fast():
    isum_lo, isum_hi = bands()
    f_low, f_high, overlap = band_range.band_figures(CODES, isum_lo, isum_hi, lambda current: 2 * linear(current))
    assert f_low == pytest.approx(4.0e9)
    assert overlap == pytest.approx(80.0)


@pytest.mark.parametrize("code", [3, 27])
def test_band_figures_pick_the_least_overlap_wherever_it_is(code):
    isum_lo, isum_hi = bands()
    isum_hi[code] -= 5e-6
    _, _, overlap = band_range.band_figures(CODES, isum_lo, isum_hi, linear)
    assert overlap == pytest.approx(30.0)


def test_band_figures_check_adjacent_codes_only():
    isum_lo, isum_hi = bands()
    codes = numpy.array([0, 1, 7, 8, 31])
    # 7 to 8 overlaps by 30%; 1 to 7 and 8 to 31 are no pair
    isum_hi[7] -= 5e-6
    _, _, overlap = band_range.band_figures(codes, isum_lo[codes], isum_hi[codes], linear)
    assert overlap == pytest.approx(30.0)


def test_band_figures_reject_a_sweep_without_the_top_band():
    isum_lo, isum_hi = bands()
    with pytest.raises(measure.MeasureError):
        band_range.band_figures(CODES[:-1], isum_lo[:-1], isum_hi[:-1], linear)


def test_band_figures_reject_swapped_clamps():
    isum_lo, isum_hi = bands()
    with pytest.raises(measure.MeasureError):
        band_range.band_figures(CODES, isum_hi, isum_lo, linear)


def test_band_figures_reject_codes_in_reverse():
    isum_lo, isum_hi = bands()
    with pytest.raises(measure.MeasureError):
        band_range.band_figures(CODES, isum_lo[::-1], isum_hi[::-1], linear)


def test_band_figures_reject_a_missing_value():
    isum_lo, isum_hi = bands()
    isum_hi[5] = numpy.nan
    with pytest.raises(measure.MeasureError):
        band_range.band_figures(CODES, isum_lo, isum_hi, linear)


# DRIFT

def test_drift_is_half_the_change_over_the_mean_with_its_sign():
    assert band_range.drift_pct(3.0e9, 3.06e9) == pytest.approx(100 * 0.06 / 6.06)
    assert band_range.drift_pct(3.06e9, 3.0e9) == pytest.approx(-100 * 0.06 / 6.06)


@pytest.mark.parametrize("cold, hot", [(0.0, 3e9), (3e9, numpy.nan), (-3e9, 3e9)])
def test_drift_rejects_garbled_frequencies(cold, hot):
    with pytest.raises(measure.MeasureError):
        band_range.drift_pct(cold, hot)


@pytest.mark.parametrize("values, expected", [([0.4, -1.2], -1.2), ([-1.2, 0.4], -1.2), ([1.3, -0.2], 1.3), ([-0.2, 1.3], 1.3)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert band_range.worst(values) == expected


def test_worst_rejects_nothing():
    with pytest.raises(measure.MeasureError):
        band_range.worst([])


# LOGS

def test_sweep_table_reads_vl_then_vh():
    isum_lo, isum_hi = band_range.read_sweep(CASES / "range_sweep.txt", codes=range(32))
    assert isum_lo[0] == pytest.approx(180e-6)
    assert isum_lo[31] == pytest.approx(490e-6)
    assert isum_hi[0] == pytest.approx(205e-6)
    assert isum_hi[31] == pytest.approx(515e-6)


@pytest.mark.parametrize("name", ["range_sweep_short.txt", "range_sweep_garbled.txt", "no_such_file.txt"])
def test_sweep_table_rejects_bad_tables(name):
    with pytest.raises(measure.MeasureError):
        band_range.read_sweep(CASES / name, codes=range(32))


def test_sweep_table_must_hold_every_swept_code():
    with pytest.raises(measure.MeasureError):
        band_range.read_sweep(CASES / "range_sweep.txt")


def test_operating_points_from_the_log():
    text = "sweep 0 lo 1.8e-4\nsweep 0 hi 2.05e-4\nsweep 16 lo 3.4e-4\nsweep 16 hi 3.65e-4\n"
    isum_lo, isum_hi = band_range.parse_sweep(text, (0, 16))
    assert list(isum_lo) == [1.8e-4, 3.4e-4]
    assert list(isum_hi) == [2.05e-4, 3.65e-4]


def test_operating_points_missing_from_the_log_fail():
    with pytest.raises(measure.MeasureError):
        band_range.parse_sweep("sweep 0 lo 1.8e-4\nsweep 16 lo 3.4e-4\nsweep 16 hi 3.65e-4\n", (0, 16))


# DRIFT FROM DIRECT RUNS

REQUESTED = numpy.array([0.7e-3, 1.6e-3, 2.6e-3])


def end(freq, offset=0.0):
    return REQUESTED, REQUESTED * (1 + offset), numpy.asarray(freq, dtype=float)


def test_drift_figures_take_each_code_from_its_own_runs():
    cold = end([2.0e9, 3.5e9, 5.0e9])
    hot = end([2.04e9, 3.5e9, 4.9e9])
    drifts = band_range.drift_figures(cold, hot)
    assert drifts[0] == pytest.approx(100 * 0.04 / 4.04)
    assert drifts[1] == pytest.approx(0.0)
    assert drifts[2] == pytest.approx(-100 * 0.1 / 9.9)


def test_drift_figures_change_sign_with_the_ends_swapped():
    cold = end([2.0e9, 3.5e9, 5.0e9])
    hot = end([2.04e9, 3.5e9, 4.9e9])
    assert band_range.drift_figures(hot, cold)[0] == pytest.approx(-band_range.drift_figures(cold, hot)[0])


def test_drift_accepts_a_run_close_to_its_current():
    assert list(band_range.drift_points(*end([2e9, 3e9, 4e9], offset=0.002))) == [2e9, 3e9, 4e9]


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_drift_rejects_a_run_away_from_its_current(offset):
    with pytest.raises(measure.MeasureError):
        band_range.drift_points(*end([2e9, 3e9, 4e9], offset=offset))


@pytest.mark.parametrize("point", [
    (REQUESTED, REQUESTED, numpy.array([2e9, 3e9])),
    (REQUESTED, REQUESTED, numpy.array([2e9, numpy.nan, 4e9])),
    (REQUESTED, REQUESTED, numpy.array([2e9, 0.0, 4e9])),
    (REQUESTED[:2], REQUESTED[:2], numpy.array([2e9, 3e9])),
])
def test_drift_rejects_garbled_runs(point):
    with pytest.raises(measure.MeasureError):
        band_range.drift_points(*point)
