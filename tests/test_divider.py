import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import measure  # noqa: E402

RING = 2.5e9
DELAY = 0.37e-9


def ring_edges(count, frequency=RING, start=1e-9):
    return start + numpy.arange(count) / frequency


def feedback(ring, ratio, delay=DELAY, first=3):
    """Feedback edges every `ratio` ring edges, each a fixed delay after its ring edge."""
    return ring[first::ratio][:-1] + delay


# COUNTS

def test_ring_phase_counts_whole_and_partial_cycles():
    ring = ring_edges(10, frequency=1e9, start=0.0)
    assert divider.ring_phase(ring, [0.0, 2.25e-9, 7.5e-9]) == pytest.approx([0.0, 2.25, 7.5])


def test_right_division_counts_exactly_n():
    ring = ring_edges(200)
    raw, corrected = divider.period_counts(ring, feedback(ring, 16))
    assert list(raw) == [16] * len(raw)
    assert corrected == pytest.approx(16.0)


def test_wrong_division_counts_its_own_ratio():
    ring = ring_edges(200)
    _, corrected = divider.period_counts(ring, feedback(ring, 8))
    assert corrected == pytest.approx(8.0)
    frequency, counts, good = divider.judge_point(ring, feedback(ring, 8), [], 16)
    assert not good
    assert frequency == pytest.approx(RING)


def test_delay_sliding_across_a_ring_edge_keeps_the_count():
    ring = ring_edges(200)
    edges = ring[3::20][:-1]
    delays = numpy.linspace(0.9, 1.1, len(edges)) / RING    # crosses one ring edge
    raw, corrected = divider.period_counts(ring, edges + delays)
    assert sorted(set(raw)) == [20, 21]
    assert numpy.all(numpy.abs(corrected - 20) < 0.05)


def test_delay_settling_after_the_start_keeps_the_count():
    ring = ring_edges(200)
    edges = feedback(ring, 20)
    edges[0] -= 0.45 / RING                    # the first counted edge comes early
    _, corrected = divider.period_counts(ring, edges)
    assert corrected[0] == pytest.approx(20.45)
    assert divider.judge_point(ring, [ring[1]] + list(edges), [], 20)[2]


def test_ring_frequency_moving_under_a_steady_delay_keeps_the_count():
    periods = numpy.concatenate([numpy.linspace(505e-12, 380e-12, 25), numpy.linspace(380e-12, 600e-12, 25),
                                 numpy.full(60, 600e-12)])
    ring = 1e-9 + numpy.concatenate([[0.0], numpy.cumsum(periods)])
    edges = ring[5::20][:-1] + 1.5e-9
    raw, corrected = divider.period_counts(ring, edges)
    assert numpy.any(numpy.abs(corrected - 20) > 0.25)     # the phase correction alone would fail
    assert divider.steady_delay(ring, edges, 20) is not None
    assert divider.judge_point(ring, [ring[2]] + list(edges), [], 20)[2]
    assert divider.steady_delay(ring, edges, 16) is None


def test_one_slipped_cycle_fails():
    ring = ring_edges(200)
    edges = list(feedback(ring, 20))
    edges[4:] = [edge + 1 / RING for edge in edges[4:]]
    _, corrected = divider.period_counts(ring, edges)
    assert corrected[3] == pytest.approx(21.0)
    assert not divider.judge_point(ring, edges, [], 20)[2]


def test_first_feedback_edge_only_starts_the_count():
    ring = ring_edges(160)
    rising = feedback(ring, 16, first=20)
    early = rising[0] - 0.31 * 16 / RING       # the start transient, not a period boundary
    falling = numpy.concatenate([[early], rising[:-1] + 8 / RING])
    frequency, counts, good = divider.judge_point(ring, rising, falling, 16)
    assert good
    assert len(counts) == (len(rising) - 1) + (len(falling) - 2)
    # the same edge taken as a boundary would read 12.96 cycles
    assert not divider.judge_point(ring, rising, numpy.concatenate([[ring[0]], falling]), 16)[2]


def test_no_whole_period_fails():
    ring = ring_edges(40)
    assert not divider.judge_point(ring, [ring[5]], [], 16)[2]
    assert not divider.judge_point(ring, [], [], 16)[2]


def test_garbled_edges_are_refused():
    with pytest.raises(measure.MeasureError):
        divider.ring_phase([1e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        divider.period_counts(ring_edges(50), [5e-9, 4e-9])
    with pytest.raises(measure.MeasureError):
        divider.judge_point([], [1e-9, 2e-9], [], 16)


# RANGE

def rows(pairs):
    return [{"frequency": frequency, "pass": good} for frequency, good in pairs]


def test_range_is_the_widest_passing_band_in_either_order():
    pairs = [(0.9e9, True), (1.7e9, True), (2.5e9, False), (3.1e9, True), (3.5e9, True), (4.0e9, True)]
    assert divider.counting_range(rows(pairs)) == (3.1e9, 4.0e9)
    assert divider.counting_range(rows(pairs[::-1])) == (3.1e9, 4.0e9)
    pairs = [(0.9e9, True), (1.7e9, True), (2.5e9, True), (3.1e9, False), (3.5e9, True)]
    assert divider.counting_range(rows(pairs)) == (0.9e9, 2.5e9)
    assert divider.counting_range(rows(pairs[::-1])) == (0.9e9, 2.5e9)


def test_range_without_a_pass_is_none_and_empty_input_fails():
    assert divider.counting_range(rows([(1e9, False), (2e9, False)])) is None
    with pytest.raises(measure.MeasureError):
        divider.counting_range([])


# SWINGS AND LOAD

def test_cycle_swing_of_a_sine():
    time = numpy.linspace(0, 4e-9, 4001)
    value = 1.2 + 0.2 * numpy.sin(2 * numpy.pi * 1e9 * time)
    edges = numpy.arange(0.25e-9, 4e-9, 1e-9)
    assert divider.cycle_swings(time, value, edges, 1) == pytest.approx([0.4, 0.4, 0.4], abs=1e-4)
    with pytest.raises(measure.MeasureError):
        divider.cycle_swings(time, value, edges[:2], 2)


def test_input_capacitance_of_a_known_load():
    time = numpy.linspace(0, 4e-9, 8001)
    voltage = 1.6 + 0.08 * numpy.sin(2 * numpy.pi * 2.5e9 * time)
    current = 10e-15 * numpy.gradient(voltage, time) + 1e-6      # 10 fF and a base current
    assert divider.input_capacitance(time, voltage, current) == pytest.approx(10e-15, rel=0.01)
    assert divider.input_capacitance(time, voltage, -current + 2e-6) == pytest.approx(-10e-15, rel=0.01)
    with pytest.raises(measure.MeasureError):
        divider.input_capacitance(time, numpy.ones_like(time), current)


# OPERATING POINT

def test_nodeset_keeps_node_voltages_only():
    line = divider.nodeset_lines(ROOT / "tests/cases/divider_op.raw")
    assert line == ".nodeset v(vdd18)=1.800000 v(xdiv4.m1p)=1.680000\n"


def test_short_raw_file_fails():
    with pytest.raises(divider.BenchError):
        divider.nodeset_lines(ROOT / "tests/cases/divider_op_short.raw")
    with pytest.raises(divider.BenchError):
        divider.nodeset_lines(ROOT / "tests/cases/range_sweep.txt")


# WIRING

def test_instance_follows_port_names_in_any_order():
    netlist = ".subckt ring_bias vdda vss isum vtail vload icpi icpp settle\n.ends\n"
    assert divider.instance(netlist, "ring_bias", "xbias") == "xbias vdda 0 isum vtail vload vdda vdda settle ring_bias"
    netlist = ".subckt ring_bias vss vdda vload vtail isum icpp icpi\n.ends\n"
    assert divider.instance(netlist, "ring_bias", "xbias") == "xbias 0 vdda vload vtail isum vdda vdda ring_bias"


def test_instance_refuses_an_unknown_port_or_block():
    with pytest.raises(divider.BenchError):
        divider.instance(".subckt ring_bias vdda vss isum vtail vload trim\n.ends\n", "ring_bias", "xbias")
    with pytest.raises(divider.BenchError):
        divider.instance(".subckt ring_core vdda vss\n.ends\n", "ring_bias", "xbias")
