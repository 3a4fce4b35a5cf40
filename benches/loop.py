#!/usr/bin/env python3
"""Settling run of the closed loop: behavioural ring and dividers, every other block on transistors."""
import argparse
import json
import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import core  # noqa: E402
import measure  # noqa: E402
from model import behaviour, fit, sim  # noqa: E402

R_SENSE = 1.0
STEPS_S = (400e-12, 50e-12)  # the large step, then one within the detector's linear range
CYCLES = (220, 140)      # reference cycles after each step
SETTLE_WINDOW = 20
SETTLED_DRIFT = 2e-12
MAX_STEP = 50e-12        # no ring in the deck, so the step is set by the detector's edges
# The feedback edge takes the reference's slope at its middle (50 ps from rail to rail), as
# in the fit's detector run. The oscillator's own edge (112 ps from 10 to 90 %) made the
# detector fire later on the feedback than on the reference, and the loop locked 19 to
# 24 ps early at tt.
FB_SHARPNESS = 1 / (math.pi * core.EDGE * core.F_REF)
FIRST_FB_PHASE = -0.25   # feedback cycles at t = 0: the first rising edge comes a quarter period in
OP_BANDS = (8, 24)
V_MID = 0.82
V_STEP = 0.1
V_REACH = 0.3
REPLACED = ("ring_core", "cml_div4", "cml2cmos", "tspc_div45")


def settling_core(core_text):
    """pll_core with the ring and the three dividers replaced by the behavioural oscillator."""
    lines = []
    seen = set()
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in REPLACED:
            seen.add(words[-1].lower())
            continue
        if words and words[-1].lower() == "ring_bias":
            if words[3].lower() != "isum":
                raise core.BenchError("ring_bias no longer takes isum as its third port")
            words[3] = "isum_ring"
            line = " ".join(words)
            seen.add("ring_bias")
        if words and words[0].lower() == ".ends":
            lines += ["* BEHAVIOURAL RING AND DIVIDERS, fitted at this corner",
                      "nosc vdda vlv vss isum isum_ring nsel fb pll_osc_fit",
                      "* The buffer's inputs sit at the ring's common mode without the ring.",
                      "ro1p vdda o1p 600",
                      "ro1n vdda o1n 600",
                      "io1p o1p vss 0.15m",
                      "io1n o1n vss 0.15m"]
        lines.append(line)
    missing = set(REPLACED + ("ring_bias",)) - seen
    if missing:
        raise core.BenchError(f"pll_core lacks {' '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def reference_source(edges, vlv, edge=core.EDGE):
    """pwl of a 1.2 V clock whose rising edges are centred on the times given, each
    falling edge half a period after its rising one."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + core.PERIOD / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vlv), (fall - edge / 2, vlv), (fall + edge / 2, 0.0)]
    if points[1][0] <= 0 or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise core.BenchError("reference edges must be increasing and start after the first edge time")
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def reference_edges(first, steps, cycles):
    """Rising reference edges from the first, every period, with the reference advanced by
    each further step after its own count of cycles."""
    edges, shift, time = [], 0.0, first
    for index, count in enumerate(cycles):
        if index > 0:
            shift += steps[index]
        edges += [time + cycle * core.PERIOD - shift for cycle in range(count)]
        time += count * core.PERIOD
    return edges


class SettlingCore(core.Core):
    def __init__(self, folder, header, netlist, vdd, vlv, params, ratio):
        cells = core.drop_subckts(netlist, list(REPLACED))
        cells += settling_core((ROOT / "spice/pll_core.spice").read_text())
        cells += behaviour.osc_model_card(params, ratio, FIRST_FB_PHASE, "pll_osc_fit", lag=True,
                                          sharpness=FB_SHARPNESS) + "\n"
        super().__init__(folder, header, netlist, vdd, vlv, cells=cells)
        self.params = params
        self.max_step = MAX_STEP
        # each run folder compiles its own, since corners run side by side
        self.osdi = sim.compile_osc(self.folder)

    def deck(self, name, band, vc, stop, ratio=20, ref_first=None, enable_at=None, kick=None, raw=False,
             reference=None):
        text = super().deck(name, band, vc, stop, ratio, ref_first, enable_at, None, raw)
        if reference is not None:
            lines = [line for line in text.splitlines() if line.startswith("vclock ")]
            if len(lines) != 1:
                raise core.BenchError("the core's deck has no single reference source")
            text = text.replace(lines[0], f"vclock refsrc 0 {reference}")
        text = text.replace(" v(xcore.o1p) v(xcore.o1n)", " v(xcore.isum_ring)")
        text = text.replace(core.tran_line(stop), f"tran 10p {stop:.9e} 0 {self.max_step:.3g}")
        return text.replace(".control\n", f".control\npre_osdi {self.osdi}\n", 1)

    def summing_current(self, band, vc, ratio=20):
        """isum through the oscillator's sense at a band and control voltage, from the operating point."""
        voltages = self.operating_point(band, vc, ratio)
        return (voltages["xcore.isum"] - voltages["xcore.isum_ring"]) / R_SENSE


def frequency_at(params, isum):
    return params["f0"] + params["k1"] * isum + params["k2"] * isum ** 2


def isum_for(params, target):
    """Summing current at which the fitted oscillator runs at the target."""
    roots = numpy.roots([params["k2"], params["k1"], params["f0"] - target]) if params["k2"] else \
        numpy.array([(target - params["f0"]) / params["k1"]])
    roots = roots[numpy.isreal(roots)].real
    roots = roots[(roots > 0) & (roots < 2e-3)]
    if len(roots) == 0:
        raise core.BenchError(f"the fitted oscillator never reaches {target / 1e9:.4f} GHz")
    return float(roots.min())


def preset(bench, ratio):
    """Band and control voltage that put the fitted oscillator on ratio times the reference.

    The band nearest the line through OP_BANDS comes first, then its neighbour on the other
    side of the line's value: at tt the core's point on band 7 solves under no guide or
    solver option (clean-clone CI run E), while band 8 holds the same current within reach."""
    wanted = isum_for(bench.params, ratio * core.F_REF)
    slope_code, intercept = core.fit_line(OP_BANDS, [bench.summing_current(band, V_MID, ratio) for band in OP_BANDS])
    if slope_code <= 0:
        raise core.BenchError("the summing current does not rise with the band code")
    exact = (wanted - intercept) / slope_code
    first = int(min(max(round(exact), 0), 31))
    other = int(min(max(first + (1 if exact > first else -1), 0), 31))
    failures = []
    for band in dict.fromkeys((first, other)):
        try:
            return preset_band(bench, ratio, band, wanted)
        except core.SimulationError as error:
            failures.append(f"band {band}: {error}")
    raise core.SimulationError("; ".join(failures))


def preset_band(bench, ratio, band, wanted):
    """Control voltage for the wanted current from a band, moving a band at a time when it
    lies beyond V_REACH; the point at that voltage is solved, and leads the settling run."""
    for _ in range(3):
        low = bench.summing_current(band, V_MID, ratio)
        high = bench.summing_current(band, V_MID + V_STEP, ratio)
        slope_v = (high - low) / V_STEP
        if slope_v <= 0:
            raise core.BenchError("the summing current does not rise with the control voltage")
        vc = V_MID + (wanted - low) / slope_v
        if abs(vc - V_MID) <= V_REACH:
            bench.summing_current(band, vc, ratio)
            return band, vc, wanted
        step = 1 if vc > V_MID else -1
        if not 0 <= band + step <= 31:
            break
        band += step
    raise core.BenchError(f"no band gives {wanted * 1e6:.1f} uA within {V_REACH} V of {V_MID} V")


def settle(bench, band, vc, ratio, steps, cycles):
    """Phase steps of the reference from lock, each followed by its count of reference
    cycles, in one run: the offset at every reference edge."""
    f_start = frequency_at(bench.params, bench.summing_current(band, vc, ratio)) / ratio
    fb_first = -FIRST_FB_PHASE / f_start
    edges = reference_edges(fb_first - steps[0], steps, cycles)
    stop = edges[-1] + core.PERIOD / 4
    reference = reference_source(edges, bench.vlv)
    bench.simulate("settle", bench.deck("settle", band, vc, core.stop_off_grid(stop), ratio=ratio,
                                        ref_first=edges[0], reference=reference))
    time, columns = measure.read_table(bench.folder / "settle.txt", 7)
    ref, fb = columns[0], columns[1]
    ref_edges = measure.crossings(time, ref, bench.vlv / 2)
    fb_edges = measure.crossings(time, fb, bench.vlv / 2)
    if len(ref_edges) != sum(cycles):
        raise measure.MeasureError(f"{len(ref_edges)} reference edges against {sum(cycles)} applied")
    return ref_edges, measure.paired_offsets(ref_edges, fb_edges, core.PERIOD)


def about_lock(offsets, window=SETTLE_WINDOW):
    """A response less its own lock point, the mean of its last `window` offsets."""
    offsets = numpy.asarray(offsets, dtype=float)
    if len(offsets) < 2 * window or not numpy.all(numpy.isfinite(offsets)):
        raise measure.MeasureError(f"a response of {len(offsets)} edges cannot be read about its lock point")
    return offsets - numpy.mean(offsets[-window:])


def step_error(offsets, model_offsets, step):
    """Largest difference of two phase-error responses to the same step, each read about its
    own lock point, edge by edge from the step, as a share of the step."""
    count = min(len(offsets), len(model_offsets))
    if count < 2 * SETTLE_WINDOW or step <= 0:
        raise measure.MeasureError(f"only {count} edges to compare")
    transistors = about_lock(offsets[:count])
    model = about_lock(model_offsets[:count])
    return float(numpy.max(numpy.abs(transistors - model)) / step)


def split(offsets, cycles):
    """The offsets of one run cut into the responses to each step."""
    if len(offsets) != sum(cycles):
        raise measure.MeasureError(f"{len(offsets)} offsets against {sum(cycles)} cycles")
    bounds = numpy.cumsum((0,) + tuple(cycles))
    return [numpy.asarray(offsets[start:stop]) for start, stop in zip(bounds[:-1], bounds[1:])]


def model_responses(params, folder, ratio, steps, cycles):
    """The behavioural model's offsets after each step, each from lock in its own run."""
    return [behaviour.step_response(params, ratio, step, count, pathlib.Path(folder) / f"step{index}")[1]
            for index, (step, count) in enumerate(zip(steps, cycles))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=20, choices=(16, 20))
    parser.add_argument("--cycles", type=int, nargs=2, default=CYCLES)
    parser.add_argument("--steps-ps", type=float, nargs=2, default=[step * 1e12 for step in STEPS_S])
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12)
    parser.add_argument("--folder")
    parser.add_argument("--params", help="reuse parameters written by an earlier fit (hand runs only)")
    parser.add_argument("--spice", help="another folder of block netlists, for a hand run")
    args = parser.parse_args()

    header, netlist, vdd, vlv = core.corner_inputs(args.corner, args.spice)
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/loop" / f"{args.corner}_n{args.ratio}"
    steps = tuple(step * 1e-12 for step in args.steps_ps)
    cycles = tuple(args.cycles)
    try:
        try:
            if args.params:
                params = json.loads(pathlib.Path(args.params).read_text())
            else:
                params = fit.shared_fit(header, netlist, folder / "fit", vdd, vlv)
                print(f"fit_shared = {int(params['shared'])}")
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "params.json").write_text(json.dumps(params, indent=1))
        except (fit.FitError, sim.SimulationError) as error:
            # No other oscillator stands in: without the fit there is no settling run.
            raise core.SimulationError(f"the model's fit failed: {error}") from error
        bench = SettlingCore(folder / "settle", header, netlist, vdd, vlv, params, args.ratio)
        bench.max_step = args.max_step_ps * 1e-12
        band, vc, wanted = preset(bench, args.ratio)
        ref_edges, offsets = settle(bench, band, vc, args.ratio, steps, cycles)
        numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([ref_edges, offsets]),
                      delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
        responses = split(offsets, cycles)
        models = model_responses(params, folder / "model", args.ratio, steps, cycles)
        errors = [step_error(response, model, step) for response, model, step in zip(responses, models, steps)]
        locks = [measure.worst_offset(response[-SETTLE_WINDOW:]) for response in responses]
        model_locks = [float(numpy.mean(model[-SETTLE_WINDOW:])) for model in models]
        drifts = [float(numpy.ptp(response[-SETTLE_WINDOW:])) for response in responses]
    except (core.SimulationError, core.BenchError, measure.MeasureError, fit.FitError, sim.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        print(f"cpu_s = {core.cpu_seconds():.0f}")
        return 1

    print(f"band = {band}")
    print(f"vc_preset_v = {vc:.4f}")
    print(f"isum_preset_ua = {wanted * 1e6:.2f}")
    print(f"ring_lag_ns = {params['ring_lag_s'] * 1e9:.3f}")
    print(f"ring_delay_ns = {params['ring_delay_s'] * 1e9:.3f}")
    print(f"initial_phase_ps = {offsets[0] * 1e12:.1f}")
    for step, response, error, lock, model_lock, drift in zip(steps, responses, errors, locks, model_locks, drifts):
        tag = f"{step * 1e12:.0f}ps"
        settled_at = measure.settle_time(numpy.arange(len(response)), response - response[-1], 0.1 * step)
        if numpy.isfinite(settled_at):
            print(f"settle_cycles_{tag} = {settled_at:.0f}")
        print(f"lock_phase_{tag}_ps = {lock * 1e12:.2f}")
        print(f"model_lock_phase_{tag}_ps = {model_lock * 1e12:.2f}")
        print(f"drift_last{SETTLE_WINDOW}_{tag}_ps = {drift * 1e12:.2f}")
        print(f"step_error_{tag}_pct = {error * 100:.2f}")
    worst = max(locks, key=abs)
    print(f"drift_last{SETTLE_WINDOW}_ps = {max(drifts) * 1e12:.2f}")
    print(f"settled = {int(max(drifts) < SETTLED_DRIFT)}")
    print(f"lock_phase_ps = {abs(worst) * 1e12:.2f}")
    print(f"lock_phase_signed_ps = {worst * 1e12:.2f}")
    print(f"step_error_pct = {max(errors) * 100:.2f}")
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
