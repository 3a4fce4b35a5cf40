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


def lock_phase(ref_edges, fb_edges, period, cycles):
    """Worst reference-to-feedback offset over the last `cycles` reference edges."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles:
        raise MeasureError(f"only {len(ref_edges)} reference edges, {cycles} needed")
    return worst_offset(phase_offsets(ref_edges[-cycles:], fb_edges, period))


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current between start and stop, trapezoidal."""
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = numpy.interp(grid, time, numpy.asarray(voltage) * numpy.asarray(current))
    return float(numpy.trapezoid(power, grid) / (stop - start))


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
