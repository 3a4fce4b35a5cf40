#!/usr/bin/env python3
"""Feedback divider driven by the ring at its own swing: count, frequency range and gate swing."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import run as runner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["ring_bias", "ring_core", "cml_buf", "cml_div4", "cml2cmos", "tspc_div45"]

NEEDED_SWING = 0.35       # switch-gate swing that steers the latch tails fully, V
KICK_END = 0.5e-9         # the start kick on the ring has let go
F_POINTS = [0.93e9, 2.0e9, 3.4e9, 4.0e9]
ISUM_MAX = 4.5e-3
CALIBRATION_ISUM = [150e-6, 210e-6, 300e-6, 650e-6, 1.5e-3, 4.5e-3]
CALIBRATION_STOP = 6e-9
STEPS = [("5p", "10p"), ("1p", "5p")]
DELAY_MAX = 3e-9          # longest chain delay tried, ring edge to feedback edge
DELAY_STEP = 2e-12     # first try and second try: first step, largest step

# start state of every CML latch output and of the three TSPC flip-flops, and the ratio at each
# point; the two starts take opposite ratios, so every point sees both
STATES = {
    "a": {"high": "p", "tspc": 0, "ratios": (16, 20)},
    "b": {"high": "n", "tspc": 1, "ratios": (20, 16)},
}


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def ring_phase(ring_edges, times):
    """Ring cycles elapsed at each time: whole edges before it plus the fraction of the cycle it sits in."""
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    times = numpy.asarray(times, dtype=float)
    if len(ring_edges) < 2 or numpy.any(numpy.diff(ring_edges) <= 0):
        raise measure.MeasureError("ring edges must be two or more and increasing")
    if numpy.any(times < ring_edges[0]) or numpy.any(times >= ring_edges[-1]):
        raise measure.MeasureError("a time lies outside the ring edges")
    index = numpy.searchsorted(ring_edges, times, side="right") - 1
    fraction = (times - ring_edges[index]) / (ring_edges[index + 1] - ring_edges[index])
    return index + fraction


def period_counts(ring_edges, fb_edges):
    """Ring edges in each feedback period, and the same count corrected by each feedback edge's phase.

    The divider's delay moves with the ring's frequency and swing, so a feedback edge can slide
    across a ring edge between two periods, and the raw count then reads N + 1 and N - 1 in
    turn. The corrected count stays within a small fraction of a cycle of N, while a wrong
    division moves it by one whole cycle or more.
    """
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(fb_edges) < 2 or numpy.any(numpy.diff(fb_edges) <= 0):
        raise measure.MeasureError("feedback edges must be two or more and increasing")
    phase = ring_phase(ring_edges, fb_edges)
    raw = numpy.diff(numpy.searchsorted(ring_edges, fb_edges, side="left"))
    return raw, numpy.diff(phase)


def steady_delay(ring_edges, fb_edges, ratio):
    """A chain delay under which every feedback period holds exactly `ratio` ring edges, or None.

    Each period is counted over the window from one feedback edge to the next, moved back by
    the delay, so the count stays a whole number of ring edges. The chain's delay is not known
    and changes with the ring's swing, so every delay from 0 to DELAY_MAX is tried, and one
    delay must serve every period of the run. A wrong division has no such delay, because its
    windows hold the wrong number of ring cycles whatever their position.
    """
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    for delay in numpy.arange(0.0, DELAY_MAX, DELAY_STEP):
        starts = fb_edges - delay
        if starts[0] < ring_edges[0]:
            break
        if numpy.all(numpy.diff(numpy.searchsorted(ring_edges, starts, side="left")) == ratio):
            return float(delay)
    return None


def judge_point(ring_edges, fb_rising, fb_falling, ratio):
    """Counts of every whole feedback period, rising to rising and falling to falling.

    Counting starts at the first feedback edge after the ring runs, whichever its direction,
    because that edge ends a partial count from the set latch state. The periods of each
    direction must hold exactly `ratio` ring edges under one steady delay. Returns the ring
    frequency, the counts corrected by the phase of the feedback edges (for the log) and the
    verdict; a run without one whole period fails.
    """
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    if len(ring_edges) < 2:
        raise measure.MeasureError("the ring did not run")
    inside = [numpy.asarray(edges, dtype=float) for edges in (fb_rising, fb_falling)]
    inside = [edges[(edges >= ring_edges[0]) & (edges < ring_edges[-1])] for edges in inside]
    first = min((edges[0] for edges in inside if len(edges)), default=None)
    corrected = []
    good = True
    for edges in inside:
        edges = edges[edges > first] if first is not None else edges
        if len(edges) >= 2:
            corrected += list(period_counts(ring_edges, edges)[1])
            good = good and steady_delay(ring_edges, edges, ratio) is not None
    frequency = (len(ring_edges) - 1) / (ring_edges[-1] - ring_edges[0])
    return frequency, corrected, bool(corrected) and good


def counting_range(rows):
    """Lowest and highest frequency of the widest band of runs, sorted by frequency, that all pass."""
    if not rows:
        raise measure.MeasureError("no runs to judge")
    ordered = sorted(rows, key=lambda row: row["frequency"])
    best = None
    first = None
    for index, row in enumerate(ordered + [None]):
        if row is not None and row["pass"]:
            if first is None:
                first = index
            continue
        if first is not None:
            low, high = ordered[first]["frequency"], ordered[index - 1]["frequency"]
            if best is None or high - low > best[1] - best[0]:
                best = (low, high)
            first = None
    return best


def cycle_swings(time, value, edges, span):
    """Peak-to-peak value over each run of `span` ring cycles between the given edges."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if len(edges) < span + 1:
        raise measure.MeasureError(f"fewer than {span + 1} edges")
    swings = []
    for start, stop in zip(edges[:-span], edges[span:]):
        inside = value[(time >= start) & (time <= stop)]
        if len(inside) < 2:
            raise measure.MeasureError("a cycle holds fewer than two samples")
        swings.append(inside.max() - inside.min())
    return numpy.array(swings)


def input_capacitance(time, voltage, current):
    """Capacitance that best fits i = C dv/dt, by least squares on a uniform grid."""
    time = numpy.asarray(time, dtype=float)
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise measure.MeasureError("the waveform needs three or more increasing time points")
    if numpy.ptp(voltage) < 1e-6:
        raise measure.MeasureError("the voltage does not move")
    grid = numpy.linspace(time[0], time[-1], 4 * len(time))
    slope = numpy.gradient(numpy.interp(grid, time, voltage), grid)
    flow = numpy.interp(grid, time, current)
    return float(numpy.sum(flow * slope) / numpy.sum(slope * slope))


# DECKS

# Nets of the bench by port name, so that a block's ports can be reordered or added to
# without the bench connecting them wrongly. The reference filter bypass of the ring bias
# (settle) stays low, since every run starts from its settled operating point.
PORT_NETS = {
    "ring_bias": {"vdda": "vdda", "vss": "0", "isum": "isum", "vtail": "vtail", "vload": "vload",
                  "icpi": "vdda", "icpp": "vdda", "settle": "settle"},
    "ring_core": {"vdda": "vdda", "vss": "0", "vtail": "vtail", "vload": "vload",
                  **{f"o{stage}{side}": f"o{stage}{side}" for stage in range(1, 5) for side in "pn"}},
}


def instance(netlist, cell, name):
    """An instance line of a block, its nets chosen by port name."""
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"netlist lacks block {cell}")
    ports = [port for port in match.group(1).split() if "=" not in port]
    unknown = [port for port in ports if port not in PORT_NETS[cell]]
    if unknown:
        raise BenchError(f"{cell} has ports the bench does not know: {' '.join(unknown)}")
    return f"{name} {' '.join(PORT_NETS[cell][port] for port in ports)} {cell}"


def common_lines(netlist):
    return [
        ".include header.spice",
        ".include cells.spice",
        "",
        "* SUPPLIES",
        "vpin vdd18 0 {vdd}",
        "vldo vdda 0 {vdd-0.12}",
        "vvlv vlv 0 {vlv}",
        "",
        "* BANDGAP LINES, 10 uA each through a PMOS mirror",
        "iband bref 0 40u",
        "xpband bref bref vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=4",
        "xpib2 ib2 bref vdda vdda sg13_lv_pmos w=4u l=1u ng=1",
        "xpib3 ib3 bref vdda vdda sg13_lv_pmos w=4u l=1u ng=1",
        "xpib4 ib4 bref vdda vdda sg13_lv_pmos w=4u l=1u ng=1",
        "",
        "* CONTROL from the logic through 1 kohm",
        "vsettle settlesrc 0 0",
        "rsettle settlesrc settle 1k",
        "",
        "* OSCILLATOR",
        instance(netlist, "ring_bias", "xbias"),
        instance(netlist, "ring_core", "xring"),
        "xbuf vdd18 0 o1p o1n outp outn ib4 cml_buf",
        "cloadp outp 0 200f",
        "cloadn outn 0 200f",
        "",
    ]


def options(nodeset=None):
    # The operating point misses at fast from a plain Newton start. A first run goes straight to
    # stepping from a guess at the mirror nodes; the runs of a sweep then start from its
    # solution, which saves the stepping at every point.
    if nodeset is None:
        return [".nodeset v(rref)=1.0 v(bref)=1.0 v(isum)=0.8",
                ".option method=trap rshunt=1e10 noopiter", ""]
    return [f".include {nodeset}", ".option method=trap rshunt=1e10", ""]


def kick():
    # A short pull on one ring node starts the ring within half a nanosecond. Without it the
    # ring grows from the balanced operating point for about 6 ns.
    return ["* START KICK",
            "vkick kick 0 pwl(0 0 50p {vlv} 300p {vlv} 350p 0)",
            "xkick o2p kick 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
            ""]


def isum_source():
    return ["* SUMMING CURRENT through a thick-oxide PMOS mirror",
            "iref rref 0 500u",
            "xpref rref rref vdda vdda sg13_hv_pmos w=100u l=1u ng=10",
            "xpout isum rref vdda vdda sg13_hv_pmos w=100u l=1u ng=10",
            ""]


def calibration_head(netlist, nodeset=None):
    """The ring loaded by the divider's input stage, for the calibration."""
    lines = ["divider, ring frequency against isum"] + common_lines(netlist) + isum_source() + kick()
    lines += ["* DIVIDER INPUT STAGE ONLY",
              "xdiv4 vdda 0 o3p o3n d4p d4n ib2 cml_div4", ""]
    return lines + options(nodeset)


def operating_point(head, isum, raw):
    return "\n".join(head + [".control", f"alter iref = {isum:.4e}", "op", "set filetype=ascii",
                             f"write {raw}", "quit", ".endc", ".end"]) + "\n"


def sweep(head, vectors, runs, step):
    """A deck that runs each (name, alter lines, stop) in turn and writes its vectors."""
    lines = head + [".control", f"save {vectors}"]
    for name, alters, stop in runs:
        lines += alters + [f"tran {step[0]} {stop:.4e} 0 {step[1]}", f"wrdata {name}.txt {vectors}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def read_calibration(folder):
    """Ring frequency and single-ended swing over the second half of each calibration run."""
    rows = []
    for index, isum in enumerate(CALIBRATION_ISUM):
        time, (o3p, o3n) = measure.read_table(folder / f"calibration_{index}.txt", 2)
        window = time >= CALIBRATION_STOP / 2
        edges = measure.crossings(time[window], (o3p - o3n)[window], 0.0)
        swing = o3p[window].max() - o3p[window].min()
        if len(edges) >= 2:
            rows.append((isum, (len(edges) - 1) / (edges[-1] - edges[0]), swing))
    return rows


def sweep_points(calibration):
    """isum for each frequency point that the working ring can reach, from the calibration."""
    working = [(isum, frequency) for isum, frequency, swing in calibration if swing > 0.05]
    if len(working) < 2:
        raise BenchError("the ring oscillates at fewer than two calibration currents")
    isums = numpy.log([isum for isum, _ in working])
    frequencies = numpy.log([frequency for _, frequency in working])
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise BenchError("the ring frequency does not rise with isum")
    points = []
    for target in F_POINTS:
        frequency = min(max(numpy.log(target), frequencies[0]), frequencies[-1])
        isum = min(ISUM_MAX, float(numpy.exp(numpy.interp(frequency, frequencies, isums))))
        if not points or isum > points[-1][1]:
            points.append((float(numpy.exp(frequency)), isum))
    return points


VECTORS = ("v(o3p) v(o3n) v(fb) v(xdiv4.g1a) v(xdiv4.g1b) v(xdiv4.g2a) v(xdiv4.g2b) "
           "i(vprobep) i(vproben) v(xdiv4.m1p) v(xdiv4.m1n)")


def start_head(netlist, state, vdd, vlv, nodeset=None):
    """The whole chain on the ring, every latch and flip-flop set to one start state."""
    high_side, low_side = ("p", "n") if STATES[state]["high"] == "p" else ("n", "p")
    top, bottom = vdd - 0.12, vdd - 0.52
    latch = []
    for node in ("xdiv4.m1", "xdiv4.s1", "xdiv4.m2", "d4"):
        latch += [f"v({node}{high_side})={top:.3f}", f"v({node}{low_side})={bottom:.3f}"]
    tspc = vlv if STATES[state]["tspc"] else 0.0
    latch += [f"v(xdiv45.q{index})={tspc:.3f}" for index in (1, 2, 3)]

    lines = [f"divider, start {state}"] + common_lines(netlist) + isum_source() + kick()
    lines += [
        "* FEEDBACK DIVIDER, current probes at the ring tap",
        "vprobep o3p inp 0",
        "vproben o3n inn 0",
        "xdiv4 vdda 0 inp inn d4p d4n ib2 cml_div4",
        "xconv vdda vlv 0 d4p d4n d4 ib3 cml2cmos",
        "xdiv45 vlv 0 d4 nsel fb tspc_div45",
        "",
        "* RATIO BIT from the logic through 1 kohm",
        "vnsel nselsrc 0 0",
        "rnsel nselsrc nsel 1k",
        "",
        "* PHASE DETECTOR INPUT, wire and an inverter",
        "cwfb fb 0 5f",
        "xloadp fbb fb vlv vlv sg13_lv_pmos w=1u l=0.13u ng=1",
        "xloadn fbb fb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "",
        ".ic " + " ".join(latch),
    ]
    return lines + options(nodeset)


def start_runs(state, points, vlv):
    """One run a point, long enough for one whole feedback period after the first edge."""
    runs = []
    for index, (frequency, isum) in enumerate(points):
        ratio = STATES[state]["ratios"][index % 2]
        stop = float(f"{KICK_END + 2.4 * ratio / frequency + 1e-9:.4e}")
        runs.append((f"{state}_{index}", [f"alter iref = {isum:.4e}",
                                          f"alter vnsel = {vlv if ratio == 20 else 0.0:.3f}"], stop))
    return runs


def nodeset_lines(path):
    """A .nodeset line holding every node voltage of an ASCII raw file."""
    text = path.read_text()
    if "Values:" not in text or "Variables:" not in text:
        raise BenchError(f"{path.name} is not an ASCII raw file")
    head, values = text.split("Values:", 1)
    variables = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)", head.split("Variables:")[-1], re.MULTILINE)
    numbers = values.split()[1:]
    if len(numbers) != len(variables):
        raise BenchError(f"{path.name}: {len(numbers)} values for {len(variables)} variables")
    pairs = [f"{name}={float(numbers[int(index)]):.6f}" for index, name, kind in variables
             if kind == "voltage" and "#" not in name]
    return ".nodeset " + " ".join(pairs) + "\n"


# RUNS

class Bench:
    def __init__(self, folder, header, cells):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        self.netlist = cells
        (folder / ".spiceinit").write_text(runner.spiceinit())
        self.cpu = 0.0

    def simulate(self, name, text, tolerate=False):
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        body = log.read_text(errors="replace")
        failed = re.search(r"simulation interrupted|timestep too small|aborted|^error", body,
                           re.IGNORECASE | re.MULTILINE)
        if not tolerate and (result.returncode != 0 or failed):
            raise BenchError(f"{name}: ngspice failed, see {log}")

    def complete(self, name, stop, columns):
        try:
            time, _ = measure.read_table(self.folder / f"{name}.txt", columns)
        except measure.MeasureError:
            return False
        return time[-1] >= stop * (1 - 1e-6)

    def run_sweep(self, name, head, vectors, runs):
        """Run every point; a point whose transient stops early runs once more on a finer step.

        At fast the HBT models can stop a transient with a time step too small, depending on
        where the steps fall. The second try changes only the step.
        """
        self.simulate(name, sweep(head, vectors, runs, STEPS[0]), tolerate=True)
        columns = len(vectors.split())
        again = [run for run in runs if not self.complete(run[0], run[2], columns)]
        if again:
            self.simulate(f"{name}_again", sweep(head, vectors, again, STEPS[1]), tolerate=True)
            missing = [run[0] for run in again if not self.complete(run[0], run[2], columns)]
            if missing:
                raise BenchError(f"{name}: the transient stopped early at {' '.join(missing)}, twice")
            print(f"{name}: ran {' '.join(run[0] for run in again)} again on the finer step")


def evaluate(path, state, ratio, vlv):
    """Count, frequency, swings and input capacitance of one point."""
    time, (o3p, o3n, fb, g1a, g1b, g2a, g2b, ip, i_n, m1p, m1n) = measure.read_table(path, 11)
    start_difference = (m1p[0] - m1n[0]) * (1 if STATES[state]["high"] == "p" else -1)
    if start_difference < 0.2:
        raise BenchError(f"{path.name}: the first latch did not start in state {state}")

    ring_edges = measure.crossings(time, o3p - o3n, 0.0)
    ring_edges = ring_edges[ring_edges >= KICK_END]
    rising = measure.crossings(time, fb, vlv / 2)
    falling = measure.crossings(time, fb, vlv / 2, rising=False)
    frequency, counts, good = judge_point(ring_edges, rising, falling, ratio)

    swings = {
        "ring": cycle_swings(time, o3p, ring_edges, 1).min(),
        "g1": min(cycle_swings(time, g1a, ring_edges, 1).min(), cycle_swings(time, g1b, ring_edges, 1).min()),
        "g2": min(cycle_swings(time, g2a, ring_edges, 2).min(), cycle_swings(time, g2b, ring_edges, 2).min()),
    }
    keep = time >= ring_edges[0]
    capacitance = max(input_capacitance(time[keep], o3p[keep], ip[keep]),
                      input_capacitance(time[keep], o3n[keep], i_n[keep]))
    row = {"state": state, "ratio": ratio, "frequency": frequency, "counts": counts, "pass": good}
    return row, swings, capacitance


def prepare(args):
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(signoff_dir or ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlv = float(os.environ["SIGNOFF_VLV"])
    else:
        header = runner.header(args.corner, args.temp, args.vdd)
        netlist = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in BLOCKS)
        tag = args.corner
        if args.temp is not None:
            tag += f"_t{args.temp:g}"
        if args.vdd is not None:
            tag += f"_v{args.vdd:g}"
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/bench/divider" / tag
        vdd = args.vdd if args.vdd is not None else runner.CORNERS[args.corner][1]
        vlv = runner.CORNERS[args.corner][4]
    names = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE))
    missing = [name for name in BLOCKS if name not in names]
    if missing:
        raise BenchError(f"netlist lacks blocks: {' '.join(missing)}")
    return Bench(folder, header, netlist), vdd, vlv


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(runner.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()

    try:
        bench, vdd, vlv = prepare(args)
        head = calibration_head(bench.netlist)
        bench.simulate("op_calibration", operating_point(head, CALIBRATION_ISUM[0], "op_calibration.raw"))
        (bench.folder / "nodeset_calibration.spice").write_text(nodeset_lines(bench.folder / "op_calibration.raw"))
        runs = [(f"calibration_{index}", [f"alter iref = {isum:.4e}"], CALIBRATION_STOP)
                for index, isum in enumerate(CALIBRATION_ISUM)]
        bench.run_sweep("calibration", calibration_head(bench.netlist, "nodeset_calibration.spice"),
                        "v(o3p) v(o3n)", runs)
        calibration = read_calibration(bench.folder)
        for isum, frequency, swing in calibration:
            print(f"calibration at isum {isum * 1e6:.0f} uA: {frequency / 1e9:.3f} GHz, swing {swing * 1e3:.0f} mV")
        points = sweep_points(calibration)

        rows, swings, capacitances = [], [], []
        for state in STATES:
            head = start_head(bench.netlist, state, vdd, vlv)
            bench.simulate(f"op_{state}", operating_point(head, points[0][1], f"op_{state}.raw"))
            (bench.folder / f"nodeset_{state}.spice").write_text(nodeset_lines(bench.folder / f"op_{state}.raw"))
            bench.run_sweep(f"start_{state}", start_head(bench.netlist, state, vdd, vlv, f"nodeset_{state}.spice"),
                            VECTORS, start_runs(state, points, vlv))
            for index, (target, isum) in enumerate(points):
                ratio = STATES[state]["ratios"][index % 2]
                row, point_swings, capacitance = evaluate(bench.folder / f"{state}_{index}.txt", state, ratio, vlv)
                counts = " ".join(f"{count:.2f}" for count in row["counts"]) or "none"
                print(f"start {state}, isum {isum * 1e6:5.1f} uA, {row['frequency'] / 1e9:.3f} GHz, N = {ratio}: "
                      f"cycles {counts}, gates {point_swings['g1'] * 1e3:.0f} and {point_swings['g2'] * 1e3:.0f} mV, "
                      f"ring {point_swings['ring'] * 1e3:.0f} mV, {'right' if row['pass'] else 'WRONG'}")
                rows.append(row)
                swings.append(point_swings)
                capacitances.append(capacitance)
    except (BenchError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    band = counting_range(rows)
    f_max, f_min = (band[1], band[0]) if band else (0.0, 99e9)
    gate = min(min(s["g1"], s["g2"]) for s in swings)
    print(f"runs_wrong = {sum(not row['pass'] for row in rows)}")
    print(f"f_in_max_ghz = {f_max / 1e9:.4f}")
    print(f"f_in_min_ghz = {f_min / 1e9:.4f}")
    print(f"ring_swing_min_mv = {min(s['ring'] for s in swings) * 1e3:.1f}")
    print(f"gate_swing_stage1_mv = {min(s['g1'] for s in swings) * 1e3:.1f}")
    print(f"gate_swing_stage2_mv = {min(s['g2'] for s in swings) * 1e3:.1f}")
    print(f"swing_margin = {gate / NEEDED_SWING:.4f}")
    print(f"cin_ff = {max(capacitances) * 1e15:.2f}")
    print(f"cpu_s = {bench.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
