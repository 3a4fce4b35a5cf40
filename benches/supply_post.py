#!/usr/bin/env python3
"""Figures of the ldo and ripple benches read from the files that their decks write."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy

RIPPLE_HZ = 20e6
RING_HZ = 3.125e9
RING_TOLERANCE = 5e-3
ISUM_SOURCES = ("dac", "int", "prop")  # the columns of isum.txt: idac, lf_int and lf_prop outputs
HARMONICS = 3
MIN_RIPPLE_PERIODS = 3
MIN_CYCLES_PER_RIPPLE_PERIOD = 20
STAT_LINE = re.compile(r"\d+ \(ngspice\) ([^\n\r]*)")
CLOCK_TICKS_PER_S = 100  # the unit of /proc/PID/stat on Linux


class MeasureError(ValueError):
    pass


def cpu_seconds(log_text):
    """User and system CPU time of ngspice, from the copy of /proc/PID/stat that the deck prints last.

    ngspice's own 'rusage time' is wall-clock time, which counts the other processes too.
    """
    found = STAT_LINE.findall(log_text)
    if not found:
        raise MeasureError("the log holds no ngspice process status; the deck must end with 'shell cat /proc/$$/stat'")
    fields = found[-1].split()
    try:
        user, system = int(fields[11]), int(fields[12])
    except (IndexError, ValueError):
        raise MeasureError(f"unreadable process status '{found[-1][:80]}'") from None
    if user + system <= 0:
        raise MeasureError("ngspice used no CPU time, so it ran nothing")
    return (user + system) / CLOCK_TICKS_PER_S


def read_waveform(path):
    """Time and value from an ngspice wrdata file of one vector."""
    time, (value,) = read_currents(path, 1)
    return time, value


def read_currents(path, count):
    """Time and each vector of an ngspice wrdata file of count vectors on one time axis."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * count} columns and two rows or more, found {data.shape}")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) <= 0) or numpy.any(data[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: time does not increase on one axis")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def rising_crossings(time, value):
    """Times at which value rises through zero, by linear interpolation."""
    below = value < 0
    index = numpy.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def deviation_ppm(edges, start, ripple_hz=RIPPLE_HZ, harmonics=HARMONICS):
    """Peak deviation of the cycle frequency at the ripple frequency and its harmonics, in ppm.

    Each cycle's frequency is fitted with a constant, a slow drift (linear and quadratic)
    and the ripple harmonics. The drift belongs to the regulator still settling after the
    ring starts, not to the ripple, and is left out.
    """
    edges = numpy.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} ring edges after {start:.3g} s")
    span = edges[-1] - edges[0]
    periods = numpy.diff(edges)
    if numpy.any(periods <= 0):
        raise MeasureError("ring edges out of order")
    if span * ripple_hz < MIN_RIPPLE_PERIODS:
        raise MeasureError(f"ring edges cover {span * ripple_hz:.2f} ripple periods, {MIN_RIPPLE_PERIODS} needed")
    if len(periods) < MIN_CYCLES_PER_RIPPLE_PERIOD * MIN_RIPPLE_PERIODS:
        raise MeasureError(f"only {len(periods)} ring cycles, too few to read the deviation")
    middle = (edges[:-1] + edges[1:]) / 2
    frequency = 1 / periods
    centred = middle - middle.mean()
    columns = [numpy.ones_like(middle), centred, centred ** 2]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * math.pi * harmonic * ripple_hz * middle
        columns += [numpy.cos(phase), numpy.sin(phase)]
    basis = numpy.column_stack(columns)
    scale = numpy.abs(basis).max(axis=0)
    coefficients = numpy.linalg.lstsq(basis / scale, frequency, rcond=None)[0] / scale
    mean = coefficients[0]
    grid = numpy.linspace(0, 1 / ripple_hz, 721, endpoint=False)
    ripple = numpy.zeros_like(grid)
    for harmonic in range(1, harmonics + 1):
        a, b = coefficients[2 * harmonic + 1], coefficients[2 * harmonic + 2]
        phase = 2 * math.pi * harmonic * ripple_hz * grid
        ripple += a * numpy.cos(phase) + b * numpy.sin(phase)
    return float(numpy.abs(ripple).max() / mean * 1e6), float(mean), float(coefficients[1] / mean * 1e6)


def ripple_amplitude(time, value, start, ripple_hz=RIPPLE_HZ):
    """Peak amplitude of the ripple-frequency component of a waveform after start.

    The samples are weighted by their time step, since ngspice's steps are not uniform.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 4 or (time[-1] - time[0]) * ripple_hz < MIN_RIPPLE_PERIODS:
        raise MeasureError(f"the waveform after {start:.3g} s covers fewer than {MIN_RIPPLE_PERIODS} ripple periods")
    phase = 2 * math.pi * ripple_hz * time
    basis = numpy.column_stack([numpy.ones_like(time), (time - time.mean()) * ripple_hz, numpy.cos(phase), numpy.sin(phase)])
    weight = numpy.sqrt(numpy.gradient(time))
    coefficients = numpy.linalg.lstsq(basis * weight[:, None], value * weight, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ldo", "ripple"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=30e-9, help="first ring edge used, in seconds")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    try:
        cpu = cpu_seconds((folder / "run.log").read_text(errors="replace"))
        if args.bench == "ripple":
            time, value = read_waveform(folder / "ring.txt")
            dev, mean, drift = deviation_ppm(rising_crossings(time, value), args.start)
            if abs(mean / RING_HZ - 1) > RING_TOLERANCE:
                raise MeasureError(f"the ring ran at {mean / 1e9:.4f} GHz, more than "
                                   f"{RING_TOLERANCE:.1%} from {RING_HZ / 1e9:.3f} GHz")
            time, value = read_waveform(folder / "vdda.txt")
            rail = ripple_amplitude(time, value, args.start)
            time, currents = read_currents(folder / "isum.txt", len(ISUM_SOURCES))
            print(f"vdda_ripple_mv = {1e3 * rail:.4f}")
            for name, current in zip(ISUM_SOURCES, currents):
                print(f"isum_{name}_ua_per_v = {1e6 * ripple_amplitude(time, current, args.start) / rail:.2f}")
            total = ripple_amplitude(time, numpy.sum(currents, axis=0), args.start)
            print(f"isum_ua_per_v = {1e6 * total / rail:.2f}")
            print(f"f_ring_ghz = {mean / 1e9:.6f}")
            print(f"drift_ppm_per_us = {drift * 1e-6:.4f}")
            print(f"dev_ppm = {dev:.3f}")
    except (OSError, MeasureError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
