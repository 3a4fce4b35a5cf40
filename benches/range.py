#!/usr/bin/env python3
"""Band range of the bias, band DAC, integral clamps and ring at one corner and temperature."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import run as runner  # noqa: E402

CELLS = ["bgr", "idac", "lf_int", "lf_prop", "ring_bias", "ring_core", "cml_div4", "cml_buf"]
CODES = range(32)
# Codes of the sweep: both ends and both sides of the carries into bits 3 and 4, where the
# steps of a binary DAC differ most. Every adjacent pair among them is an overlap checked.
SWEEP_CODES = (0, 1, 7, 8, 15, 16, 23, 24, 30, 31)
DRIFT_CODES = (0, 16, 31)
TEMP_ENDS = (-40.0, 105.0)
# ring points at the own temperature, spread evenly over the isum of the sweep
RING_POINTS = 5
# the ring starts from a 200 ps current kick and is timed from RING_FROM on
RING_STOP = 6.5e-9
RING_FROM = 2.5e-9
# The operating point of the ring bias can fail to converge when cold. Each ring point
# is tried with these solver options in turn, and fails only when all of them do.
RING_OPTIONS = ("rshunt=1e12", "rshunt=1e12 noopiter", "rshunt=1e10", "rshunt=1e9")
# The sweep of the bias chain can lose the bandgap's state on a code when cold, and is
# retried the same way.
SWEEP_OPTIONS = ("", "rshunt=1e12", "rshunt=1e10")
FIT_ORDER = 3
FIT_TOLERANCE = 0.01
# A drift point must run within this share of the current that the sweep gives its code.
DRIFT_CURRENT_TOLERANCE = 0.003


class SimulationError(RuntimeError):
    pass


# FITS AND FIGURES

def fit_frequency(isum, freq, order=FIT_ORDER, tolerance=FIT_TOLERANCE):
    """Polynomial f(isum) through the ring points, rising over their whole span."""
    isum = numpy.asarray(isum, dtype=float)
    freq = numpy.asarray(freq, dtype=float)
    if isum.ndim != 1 or isum.shape != freq.shape:
        raise measure.MeasureError("isum and frequency must be equal 1-D arrays")
    if len(isum) < order + 2:
        raise measure.MeasureError(f"{len(isum)} ring points, at least {order + 2} needed")
    if not (numpy.all(numpy.isfinite(isum)) and numpy.all(numpy.isfinite(freq))):
        raise measure.MeasureError("ring points that are not numbers")
    if numpy.any(isum <= 0) or numpy.any(freq <= 0):
        raise measure.MeasureError("ring points must be positive")
    order_by_isum = numpy.argsort(isum)
    if numpy.any(numpy.diff(isum[order_by_isum]) <= 0):
        raise measure.MeasureError("two ring points share one isum")
    if numpy.any(numpy.diff(freq[order_by_isum]) <= 0):
        raise measure.MeasureError("the ring frequency does not rise with isum")
    scale = isum.max()
    poly = numpy.polynomial.Polynomial.fit(isum / scale, freq, order)
    error = numpy.abs(poly(isum / scale) / freq - 1)
    if error.max() > tolerance:
        raise measure.MeasureError(f"fit misses a ring point by {100 * error.max():.2f}%")
    grid = numpy.linspace(isum.min(), isum.max(), 200) / scale
    if numpy.any(poly.deriv()(grid) <= 0):
        raise measure.MeasureError("the fitted frequency does not rise over the ring points")
    return lambda current: poly(numpy.asarray(current, dtype=float) / scale)


def band_figures(codes, isum_lo, isum_hi, frequency):
    """Lowest band at Vl, highest band at Vh, and the least overlap of adjacent bands in percent."""
    codes = numpy.asarray(codes)
    isum_lo = numpy.asarray(isum_lo, dtype=float)
    isum_hi = numpy.asarray(isum_hi, dtype=float)
    if isum_lo.ndim != 1 or isum_lo.shape != isum_hi.shape or isum_lo.shape != codes.shape or len(codes) < 2:
        raise measure.MeasureError("codes and isum at Vl and Vh must be equal 1-D arrays of two bands or more")
    if not (numpy.all(numpy.isfinite(isum_lo)) and numpy.all(numpy.isfinite(isum_hi))):
        raise measure.MeasureError("isum values that are not numbers")
    if numpy.any(numpy.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != max(CODES):
        raise measure.MeasureError("codes must rise from the lowest band to the highest")
    f_lo = frequency(isum_lo)
    f_hi = frequency(isum_hi)
    if numpy.any(f_hi <= f_lo):
        raise measure.MeasureError("a band runs slower at Vh than at Vl")
    if numpy.any(numpy.diff(f_lo) <= 0):
        raise measure.MeasureError("the band frequency does not rise with the code")
    pairs = numpy.nonzero(numpy.diff(codes) == 1)[0]
    if len(pairs) == 0:
        raise measure.MeasureError("no adjacent bands")
    overlap = 100 * (f_hi[pairs] - f_lo[pairs + 1]) / (f_lo[pairs + 1] - f_lo[pairs])
    return float(f_lo[0]), float(f_hi[-1]), float(overlap.min())


def drift_pct(f_cold, f_hot):
    """Half the change from cold to hot, in percent of the mean, with its sign."""
    if not (numpy.isfinite(f_cold) and numpy.isfinite(f_hot)) or f_cold <= 0 or f_hot <= 0:
        raise measure.MeasureError("drift needs two positive frequencies")
    return float(100 * (f_hot - f_cold) / (f_hot + f_cold))


def drift_points(requested, measured, freq, tolerance=DRIFT_CURRENT_TOLERANCE):
    """Frequencies of direct ring runs at the drift codes, checked against the currents asked for."""
    requested = numpy.asarray(requested, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    freq = numpy.asarray(freq, dtype=float)
    if requested.shape != (len(DRIFT_CODES),) or measured.shape != requested.shape or freq.shape != requested.shape:
        raise measure.MeasureError(f"drift needs {len(DRIFT_CODES)} ring runs, each with its current and frequency")
    values = numpy.concatenate([requested, measured, freq])
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise measure.MeasureError("drift points that are not positive numbers")
    error = numpy.abs(measured / requested - 1)
    if error.max() > tolerance:
        raise measure.MeasureError(f"a drift run is {100 * error.max():.2f}% off the current of its code")
    return freq


def drift_figures(cold, hot):
    """Drift of each drift code from the direct runs at the cold and the hot end."""
    return [drift_pct(f_cold, f_hot) for f_cold, f_hot in zip(drift_points(*cold), drift_points(*hot))]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if len(values) == 0 or not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError("no values, or values that are not numbers")
    return float(values[numpy.argmax(numpy.abs(values))])


# LOGS

def parse_sweep(text, codes):
    """isum at Vl and Vh for the given codes, from the lines 'sweep CODE lo|hi AMPS'."""
    found = {}
    for code, clamp, value in re.findall(r"^sweep (\d+) (lo|hi) (\S+)\s*$", text, re.MULTILINE):
        found[(int(code), clamp)] = float(value)
    missing = [(code, clamp) for code in codes for clamp in ("lo", "hi") if (code, clamp) not in found]
    if missing:
        raise measure.MeasureError(f"operating points lack {missing[0]} and {len(missing) - 1} more")
    isum_lo = numpy.array([found[(code, "lo")] for code in codes])
    isum_hi = numpy.array([found[(code, "hi")] for code in codes])
    if not (numpy.all(numpy.isfinite(isum_lo)) and numpy.all(numpy.isfinite(isum_hi))):
        raise measure.MeasureError("operating points hold values that are not numbers")
    return isum_lo, isum_hi


def read_sweep(path, codes=SWEEP_CODES):
    """isum at Vl and Vh for the swept codes, from the table of the code index (Vl first)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    index = numpy.array(list(range(len(codes))) * 2, dtype=float)
    if data.shape != (len(index), 2):
        raise measure.MeasureError(f"{path}: expected {len(index)} rows of code index and isum, found {data.shape}")
    if not numpy.all(numpy.isfinite(data)) or not numpy.allclose(data[:, 0], index, atol=1e-6):
        raise measure.MeasureError(f"{path}: codes out of order or values that are not numbers")
    return data[:len(codes), 1], data[len(codes):, 1]


def read_bias(path):
    """isum, vtail and vload at every point of the swept code."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.shape != (2 * len(SWEEP_CODES), 6) or not numpy.all(numpy.isfinite(data)):
        raise measure.MeasureError(f"{path}: expected {2 * len(SWEEP_CODES)} rows of three vectors")
    return data[:, 1], data[:, 3], data[:, 5]


# DECK

RING_BIAS_NETS = {"vdda": "vdda", "vss": "0", "isum": "isumr", "vtail": "vtail", "vload": "vload",
                  "icpi": "icpi", "icpp": "icpp", "settle": "settle"}


def ring_bias_line(netlist):
    """Instance of ring_bias with its ports, as the netlist declares them, on the bench's nets."""
    match = re.search(r"^\s*\.subckt\s+ring_bias\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError("netlist lacks ring_bias")
    ports = match.group(1).split()
    unknown = [port for port in ports if port.lower() not in RING_BIAS_NETS]
    if unknown:
        raise SimulationError(f"ring_bias has ports the bench does not know: {' '.join(unknown)}")
    return "xrbias " + " ".join(RING_BIAS_NETS[port.lower()] for port in ports) + " ring_bias"


def bit_source(port, bit, vlv):
    """Bit of the swept code as a logic level (the code is the voltage on node code)."""
    value = f"floor(v(code)/{2 ** bit}+0.001)-2*floor(v(code)/{2 ** (bit + 1)}+0.001)"
    return f"bb{bit} {port}s 0 v = {vlv}*({value})"


def code_source():
    """The code as the voltage on node code, looked up from the swept index on node index."""
    table = ", ".join(f"{index},{code}" for index, code in enumerate(SWEEP_CODES))
    return f"bcode code 0 v = pwl(v(index), {table})"


def sweep_deck(temp, vlv, codes, rbias, options=""):
    lines = [f"band DAC and clamps at {temp:g} C", ".include header.spice", ".include cells.spice", "",
             *([f".option {options}", ""] if options else []),
             "* SUPPLY",
             "* VDDA stands at the pin less the LDO dropout budget.",
             "vdda vdda 0 {vdd-0.12}", "",
             "* CONTROL BITS, 1.2 V LOGIC THROUGH 1 KOHM",
             "* The band code is the voltage on node code, the clamp choice that on node clampsel.",
             "vindex index 0 0",
             code_source(),
             "vclamp clampsel 0 0"]
    for port, bit in zip(("b4", "b3", "b2", "b1", "b0"), range(4, -1, -1)):
        lines += [bit_source(port, bit, vlv), f"r{port} {port}s {port} 1k"]
    lines += [f"bclamp_lo clamp_los 0 v = {vlv}*(1-v(clampsel))", "rclamp_lo clamp_los clamp_lo 1k",
              f"bclamp_hi clamp_his 0 v = {vlv}*v(clampsel)", "rclamp_hi clamp_his clamp_hi 1k",
              "vsettle settle 0 0", "",
              "* BIAS AND BAND DAC",
              "xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr",
              "xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isum ipre idac",
              "* bias inputs of the shunt regulator, divider, converter and buffer",
              "xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u",
              "xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u",
              "xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u",
              "xd4 ib4 ib4 0 0 sg13_hv_nmos w=10u l=1u ng=2", "",
              "* LOOP FILTER, PUMPS IDLE",
              "xlfi vdda 0 vc isum clamp_lo clamp_hi lf_int",
              "xlfp vdda 0 vprop isum ipre lf_prop",
              "* the idle integral pump leaks about as much as this",
              "rvc vc 0 100g", "",
              "* SUMMING NODE",
              "* The ring core draws no dc current from vtail or vload, so it is left out here.",
              "vsum isum isumr 0",
              rbias,
              "* pump bias inputs",
              "xpi icpi icpi vdda vdda sg13_hv_pmos w=6u l=2u m=8",
              "xpp icpp icpp vdda vdda sg13_hv_pmos w=6u l=2u m=8", "",
              ".control",
              "set noaskquit"]
    if list(codes) == list(SWEEP_CODES):
        # a swept code starts each point from the last solution
        lines += [f"dc vindex 0 {len(codes) - 1} 1 vclamp 0 1 1", "wrdata sweep.txt i(vsum)",
                  "wrdata bias.txt i(vsum) v(vtail) v(vload)"]
    else:
        for code in codes:
            for clamp in ("lo", "hi"):
                lines += [f"alter vindex dc = {SWEEP_CODES.index(code)}", f"alter vclamp dc = {int(clamp == 'hi')}",
                          "op", "let isum_a = i(vsum)", "let vtail_a = v(vtail)", "let vload_a = v(vload)",
                          f'echo "sweep {code} {clamp} $&isum_a"', 'echo "bias $&isum_a $&vtail_a $&vload_a"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbe_estimate(temp):
    """A start value for the swing reference's Vbe, about 0.85 V at 27 C falling 1.7 mV/K."""
    return 0.85 - 1.7e-3 * (temp - 27)


def ring_deck(temp, current, vtail, vload, options, rbias, vdda):
    lines = [f"ring point at {temp:g} C", ".include header.spice", ".include cells.spice",
             f".option method=trap {options}", "",
             "* SUPPLIES",
             "vpin vdd18 0 {vdd}",
             "vdda vdda 0 {vdd-0.12}",
             "vsettle settle 0 0", "",
             "* SUMMING NODE",
             "* The summing node is fed as by the band DAC, whose isum at each code the sweep gives.",
             f"iin vdda isum {current:.6g}",
             "rsource vdda isum 1meg",
             "vsum isum isumr 0", "",
             "* RING AND ITS BIAS",
             rbias,
             "xring vdda 0 vtail vload o1p o1n o2p o2n o3p o3n o4p o4n ring_core",
             "* the sweep's bias at this isum leads the solver to the operating point, and the",
             "* swing reference starts one Vbe below vdda",
             f".nodeset v(vtail)={vtail:.6g} v(vload)={vload:.6g} v(xrbias.vbe)={vdda - vbe_estimate(temp):.4g}",
             "xpi icpi icpi vdda vdda sg13_hv_pmos w=6u l=2u m=8",
             "xpp icpp icpp vdda vdda sg13_hv_pmos w=6u l=2u m=8",
             "* start kick, 100 uA for 200 ps",
             "ikick 0 o1p pwl(0 0 100p 0 110p 100u 310p 100u 320p 0)", "",
             "* BUFFER AND DIVIDER ON O1 AND O3, BIASED BY THE BGR",
             "xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr",
             "xd0 ib0 ib0 0 0 sg13_lv_nmos w=2u l=1u",
             "xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u",
             "xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u",
             "xbuf vdd18 0 o1p o1n outp outn ib4 cml_buf",
             "cloadp outp 0 200f",
             "cloadn outn 0 200f",
             "xdiv vdda 0 o3p o3n d4p d4n ib2 cml_div4",
             "* converter input",
             "cd4p d4p 0 10f",
             "cd4n d4n 0 10f", "",
             ".control",
             "set noaskquit",
             "save v(o1p) v(o1n) i(vsum)",
             f"tran 4p {RING_STOP:.4g} 0 4p",
             f"meas tran isum_avg avg i(vsum) from={RING_FROM:.4g} to={RING_STOP:.4g}",
             'echo "ring $&isum_avg"',
             "wrdata ring.txt v(o1p) v(o1n)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_point(folder, text):
    """isum and frequency of one ring run."""
    found = re.findall(r"^ring (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError("the ring run printed no isum")
    time, (o1p, o1n) = measure.read_table(folder / "ring.txt", 2)
    edges = measure.crossings(time, o1p - o1n, 0.0)
    edges = edges[edges > RING_FROM]
    if len(edges) < 5:
        raise measure.MeasureError(f"only {len(edges)} ring cycles after {RING_FROM * 1e9:g} ns")
    return float(found[0]), measure.frequency(edges)


class Bench:
    def __init__(self, folder, header, netlist, vdd, vlv):
        self.folder = folder
        self.header = header
        self.vdd = vdd
        self.vlv = vlv
        self.cpu = 0.0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(runner.spiceinit())
        missing = [name for name in CELLS if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.MULTILINE | re.IGNORECASE)]
        if missing:
            raise SimulationError(f"netlist lacks blocks: {' '.join(missing)}")
        (folder / "cells.spice").write_text(netlist)
        self.rbias = ring_bias_line(netlist)

    def ngspice(self, folder, name, text):
        (folder / f"{name}.spice").write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / f"{name}.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        log = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or re.search(r"simulation interrupted|timestep too small|aborted|^error|no convergence",
                                               log, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"ngspice failed, see {folder / name}.log")
        return log

    def prepare(self, temp):
        folder = self.folder / f"t{temp:g}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(runner.spiceinit())
        (folder / "cells.spice").write_text((self.folder / "cells.spice").read_text())
        header, count = re.subn(r"^\s*\.temp\s+\S+.*$", f".temp {temp:g}", self.header, flags=re.MULTILINE | re.IGNORECASE)
        if count == 0:
            header += f".temp {temp:g}\n"
        (folder / "header.spice").write_text(header)
        return folder

    def sweep(self, temp, codes):
        """isum at Vl and Vh for each code, and the bias of the ring at each point."""
        folder = self.prepare(temp)
        for stale in ("sweep.txt", "bias.txt"):
            (folder / stale).unlink(missing_ok=True)
        for attempt, options in enumerate(SWEEP_OPTIONS):
            try:
                log = self.ngspice(folder, "sweep", sweep_deck(temp, self.vlv, codes, self.rbias, options))
                break
            except SimulationError:
                if attempt == len(SWEEP_OPTIONS) - 1:
                    raise
        if list(codes) == list(SWEEP_CODES):
            isum_lo, isum_hi = read_sweep(folder / "sweep.txt")
            bias_isum, vtail, vload = read_bias(folder / "bias.txt")
        else:
            isum_lo, isum_hi = parse_sweep(log, codes)
            found = re.findall(r"^bias (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
            if len(found) != 2 * len(codes):
                raise measure.MeasureError(f"{len(found)} bias points in the log, {2 * len(codes)} expected")
            bias_isum, vtail, vload = numpy.array(found, dtype=float).T
        order = numpy.argsort(bias_isum)
        return isum_lo, isum_hi, (bias_isum[order], vtail[order], vload[order])

    def ring(self, temp, currents, bias, tag="ring"):
        """Frequency of the ring at each isum, started from the sweep's bias at that isum."""
        folder = self.prepare(temp)
        ring_isum, ring_f = [], []
        for index, current in enumerate(currents):
            vtail = numpy.interp(current, bias[0], bias[1])
            vload = numpy.interp(current, bias[0], bias[2])
            point = folder / f"{tag}{index}"
            point.mkdir(exist_ok=True)
            for name in (".spiceinit", "cells.spice", "header.spice"):
                (point / name).write_text((folder / name).read_text())
            (point / "ring.txt").unlink(missing_ok=True)
            for attempt, options in enumerate(RING_OPTIONS):
                try:
                    log = self.ngspice(point, "ring", ring_deck(temp, current, vtail, vload, options, self.rbias, self.vdd - 0.12))
                    break
                except SimulationError:
                    if attempt == len(RING_OPTIONS) - 1:
                        raise
            isum, freq = ring_point(point, log)
            ring_isum.append(isum)
            ring_f.append(freq)
        return numpy.array(ring_isum), numpy.array(ring_f)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(runner.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature of the range figures (the corner's own by default)")
    parser.add_argument("--folder")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlv = float(os.environ["SIGNOFF_VLV"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "range"
    else:
        _, vdd, temp, _, vlv = runner.CORNERS[args.corner]
        temp = temp if args.temp is None else args.temp
        header = runner.header(args.corner, temp)
        netlist = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS)
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/range" / f"{args.corner}_t{temp:g}"

    try:
        bench = Bench(folder, header, netlist, vdd, vlv)
        isum_lo, isum_hi, bias = bench.sweep(temp, SWEEP_CODES)
        lowest, highest = min(isum_lo.min(), isum_hi.min()), max(isum_lo.max(), isum_hi.max())
        ring_isum, ring_f = bench.ring(temp, numpy.linspace(lowest, highest, RING_POINTS), bias)
        frequency = fit_frequency(ring_isum, ring_f)
        for index, (current, value) in enumerate(zip(ring_isum, ring_f)):
            print(f"ring_isum{index}_ua = {current * 1e6:.1f}")
            print(f"ring_f{index}_ghz = {value / 1e9:.4f}")
        f_low, f_high, overlap = band_figures(SWEEP_CODES, isum_lo, isum_hi, frequency)

        # Fixed-code drift, with the control midway between the clamps: direct ring runs at
        # both ends, each at the current that the sweep at that end gives the code.
        drift_codes = [SWEEP_CODES.index(code) for code in DRIFT_CODES]
        at = {}
        for end in TEMP_ENDS:
            if end == temp:
                end_lo, end_hi, end_bias = isum_lo[drift_codes], isum_hi[drift_codes], bias
            else:
                end_lo, end_hi, end_bias = bench.sweep(end, DRIFT_CODES)
            requested = (end_lo + end_hi) / 2
            at[end] = (requested, *bench.ring(end, requested, end_bias, tag="drift"))
        drifts = drift_figures(at[TEMP_ENDS[0]], at[TEMP_ENDS[1]])
    except (SimulationError, measure.MeasureError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 1

    print(f"isum_low_ua = {isum_lo[0] * 1e6:.1f}")
    print(f"isum_high_ua = {isum_hi[-1] * 1e6:.1f}")
    pairs = numpy.nonzero(numpy.diff(SWEEP_CODES) == 1)[0]
    print(f"clamp_span_steps = {numpy.min((isum_hi - isum_lo)[pairs] / (isum_lo[pairs + 1] - isum_lo[pairs])):.2f}")
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    for label, value in zip(("low", "mid", "top"), drifts):
        print(f"drift_{label}_pct = {value:.2f}")
    for end, side in zip(TEMP_ENDS, ("cold", "hot")):
        for label, current, value in zip(("low", "mid", "top"), at[end][1], at[end][2]):
            print(f"drift_{label}_isum_ua_{side} = {current * 1e6:.1f}")
            print(f"drift_{label}_f_ghz_{side} = {value / 1e9:.4f}")
    print(f"cpu_s = {bench.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
