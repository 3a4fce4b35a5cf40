"""Edge, phase and power measurements on transient waveforms."""
import math

import numpy


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors (time repeated before each)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    for column in range(1, columns):
        if not numpy.array_equal(data[:, 2 * column], time):
            raise MeasureError(f"{path}: time columns differ")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * column + 1] for column in range(columns)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("waveform holds values that are not numbers")
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_offsets(ref_edges, fb_edges, period, strict=True):
    """Offset of the nearest feedback edge from each reference edge (positive: feedback late)."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no edges to compare")
    offsets = []
    for edge in ref_edges:
        nearest = fb_edges[numpy.argmin(numpy.abs(fb_edges - edge))]
        offset = nearest - edge
        if strict and abs(offset) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        offsets.append(offset)
    return numpy.array(offsets)


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    offsets = numpy.asarray(offsets, dtype=float)
    if len(offsets) == 0:
        raise MeasureError("no offsets")
    return float(offsets[numpy.argmax(numpy.abs(offsets))])


def paired_offsets(ref_edges, fb_edges, period):
    """Feedback-minus-reference offset of each reference edge, edges matched one to one.

    The feedback edges within half a period of the first and last reference edges must
    be exactly as many as the reference edges, so a missing, extra or doubled feedback
    edge fails instead of pairing twice.
    """
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(ref_edges) == 0:
        raise MeasureError("no reference edges")
    if numpy.any(numpy.diff(ref_edges) <= 0) or numpy.any(numpy.diff(fb_edges) <= 0):
        raise MeasureError("edges are not increasing")
    window = fb_edges[(fb_edges > ref_edges[0] - period / 2) & (fb_edges < ref_edges[-1] + period / 2)]
    if len(window) != len(ref_edges):
        raise MeasureError(f"{len(window)} feedback edges against {len(ref_edges)} reference edges")
    offsets = window - ref_edges
    if numpy.any(numpy.abs(offsets) >= period / 2):
        raise MeasureError("a feedback edge is half a period or more from its reference edge")
    return offsets


def lock_phase(ref_edges, fb_edges, period, cycles):
    """Worst reference-to-feedback offset over the last `cycles` reference edges."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles:
        raise MeasureError(f"only {len(ref_edges)} reference edges, {cycles} needed")
    return worst_offset(paired_offsets(ref_edges[-cycles:], fb_edges, period))


def cycles_per_period(ring_edges, fb_edges):
    """Ring edges counted in each feedback period.

    The divider's delay places each feedback edge at about the same phase of the ring, and
    the periods are counted between points half a ring cycle away from that phase, so that a
    feedback edge that falls next to a ring edge (the divider's first edge from its initial
    state, for one) cannot gain or lose an edge by a picosecond.
    """
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2:
        raise MeasureError("fewer than two feedback edges")
    if numpy.any(numpy.diff(fb_edges) <= 0):
        raise MeasureError("feedback edges are not increasing")
    if len(ring_edges) < 3 or ring_edges[0] > fb_edges[0] or ring_edges[-1] < fb_edges[-1]:
        raise MeasureError("the ring edges do not span the feedback periods")
    if numpy.any(numpy.diff(ring_edges) <= 0):
        raise MeasureError("ring edges are not increasing")
    period = float(numpy.median(numpy.diff(ring_edges)))
    angle = 2 * math.pi * numpy.mod(fb_edges - ring_edges[0], period) / period
    phase = math.atan2(numpy.mean(numpy.sin(angle)), numpy.mean(numpy.cos(angle))) / (2 * math.pi)
    bounds = fb_edges - phase * period + period / 2
    if bounds[0] < ring_edges[0] or bounds[-1] > ring_edges[-1] + period / 2:
        raise MeasureError("the ring edges do not span the feedback periods")
    below = numpy.searchsorted(ring_edges, bounds, side="left")
    return numpy.diff(below)


def divider_drift(ring_edges, fb_edges, ratio):
    """Change of the dividers' delay at each feedback edge from its value at the first.

    The delay is read from the ring edge that the count of `ratio` ring cycles a feedback
    period assigns to each feedback edge, starting from the last ring edge before the first
    feedback edge. A delay that moves by half a ring cycle or more means a period that did
    not hold `ratio` cycles, and fails.
    """
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2 or len(ring_edges) < 2 or ratio < 1:
        raise MeasureError("two feedback edges, two ring edges and a positive ratio are needed")
    if numpy.any(numpy.diff(ring_edges) <= 0) or numpy.any(numpy.diff(fb_edges) <= 0):
        raise MeasureError("edges are not increasing")
    first = int(numpy.searchsorted(ring_edges, fb_edges[0], side="right")) - 1
    if first < 0:
        raise MeasureError("no ring edge before the first feedback edge")
    assigned = first + ratio * numpy.arange(len(fb_edges))
    if assigned[-1] >= len(ring_edges):
        raise MeasureError("the ring edges end before the last feedback edge")
    delays = fb_edges - ring_edges[assigned]
    drift = delays - delays[0]
    cycle = float(numpy.median(numpy.diff(ring_edges)))
    if numpy.any(numpy.abs(drift) >= cycle / 2):
        raise MeasureError("the dividers' delay moves by half a ring cycle: a period miscounts")
    return drift


def window_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, trapezoidal."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the edges must lie within the run, two or more")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
        means.append(numpy.trapezoid(numpy.interp(grid, time, value), grid) / (stop - start))
    return numpy.array(means)


def sign_errors(offsets, moves, floor):
    """Cycles whose control move has the sign that widens the offset.

    A late feedback (positive offset) must speed the ring up, so the control must rise.
    Offsets within the floor carry no sign.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    moves = numpy.asarray(moves, dtype=float)
    if offsets.shape != moves.shape or len(offsets) == 0:
        raise MeasureError("offsets and moves must be equal and not empty")
    if not (numpy.all(numpy.isfinite(offsets)) and numpy.all(numpy.isfinite(moves))):
        raise MeasureError("offsets or moves hold values that are not numbers")
    signed = numpy.abs(offsets) > floor
    return int(numpy.sum(signed & (offsets * moves <= 0)))


def correction_error(transistor, model):
    """Largest difference of two phase corrections over the same cycles, as a share of the
    model's largest correction. A correction is the offset's change from its first value."""
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or len(model) < 2:
        raise MeasureError("the two runs must give equal lists of two offsets or more")
    if not (numpy.all(numpy.isfinite(transistor)) and numpy.all(numpy.isfinite(model))):
        raise MeasureError("offsets hold values that are not numbers")
    wanted = model[0] - model
    scale = float(numpy.max(numpy.abs(wanted)))
    if not scale > 0:
        raise MeasureError("the model makes no correction")
    return float(numpy.max(numpy.abs((transistor[0] - transistor) - wanted)) / scale)


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current between start and stop, trapezoidal."""
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = numpy.interp(grid, time, numpy.asarray(voltage) * numpy.asarray(current))
    mean = float(numpy.trapezoid(power, grid) / (stop - start))
    if not mean > 0:
        raise MeasureError(f"mean power {mean:.4g} W is not positive: the supply current sign is wrong")
    return mean


def frequency(edges, first=0):
    """Mean frequency from a run of edges, skipping the first `first`."""
    edges = numpy.asarray(edges, dtype=float)[first:]
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def settle_time(ref_edges, offsets, limit):
    """Time of the reference edge after which every offset stays within limit."""
    offsets = numpy.abs(numpy.asarray(offsets, dtype=float))
    outside = numpy.nonzero(offsets > limit)[0]
    if len(outside) == 0:
        return float(ref_edges[0])
    if outside[-1] + 1 >= len(offsets):
        return math.inf
    return float(ref_edges[outside[-1] + 1])
