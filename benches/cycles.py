#!/usr/bin/env python3
"""Ten reference cycles of the core on transistors, started in lock with a phase offset."""
import argparse
import concurrent.futures
import json
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402

RATIOS = (16, 20)
OFFSET_S = 150e-12
CYCLES = 10
SETTLED_AFTER = 15e-9     # the dividers' clock bias settles within about 8 ns
SIGN_FLOOR = 5e-12        # offsets smaller than this carry no sign


def offset_run(core_run, name, ratio, band, vc, fb_edges, offset):
    """Reference placed so that the feedback lags it by `offset` at the cycle the pumps start."""
    settled = numpy.nonzero(fb_edges > SETTLED_AFTER)[0]
    if len(settled) == 0:
        raise core.BenchError(f"{name}: no feedback edge after {SETTLED_AFTER * 1e9:.0f} ns in the free run")
    start = int(settled[0])
    # The first reference edge falls just ahead of the first feedback edge, so the detector
    # pairs reference edge k with feedback edge k from the start. A divider that miscounts
    # gives more feedback edges than reference periods, and the reference then starts as
    # early as it can.
    periods = min(start, int((fb_edges[start] - offset - 2 * core.EDGE) // core.PERIOD))
    ref_first = fb_edges[start] - offset - periods * core.PERIOD
    ref_start = fb_edges[start] - offset
    enable_at = ref_start - core.PERIOD / 2
    stop = ref_start + CYCLES * core.PERIOD + core.PERIOD / 4
    core_run.simulate_settled(name, core_run.deck(name, band, vc, core.stop_off_grid(stop), ratio=ratio,
                                          ref_first=ref_first, enable_at=enable_at, kick=True))
    time, waves = core_run.waveforms(name)
    ref_edges = measure.crossings(time, waves["ref"], core_run.vlv / 2)
    ref_edges = ref_edges[ref_edges > ref_start - core.PERIOD / 4]
    if len(ref_edges) < CYCLES + 1:
        raise core.BenchError(f"{name}: {len(ref_edges)} reference edges, {CYCLES + 1} needed")
    ref_edges = ref_edges[:CYCLES + 1]
    fb_all = measure.crossings(time, waves["fb"], core_run.vlv / 2)
    try:
        offsets = measure.paired_offsets(ref_edges, fb_all, core.PERIOD)
    except measure.MeasureError as error:
        # Without one feedback edge to each reference edge no cycle's sign can be
        # judged, so every cycle of the run counts as a sign error.
        print(f"{name}: {error}", file=sys.stderr)
        offsets = None
    ring_edges = measure.crossings(time, waves["o1p"] - waves["o1n"], 0.0)
    fb_window = fb_all[(fb_all >= ref_edges[0] - core.PERIOD / 2) & (fb_all <= ref_edges[-1] + core.PERIOD / 2)]
    counts = measure.cycles_per_period(ring_edges, fb_window)
    before = (time >= enable_at - core.PERIOD / 2) & (time < enable_at)
    baseline = float(numpy.mean(waves["isum"][before]))
    moves = measure.window_means(time, waves["isum"], ref_edges) - baseline
    power = measure.mean_power(time, waves["pin"], -waves["current"], ref_edges[0], ref_edges[-1])
    return {"offsets": offsets, "counts": counts, "moves": moves, "power": power,
            "ref_edges": ref_edges}


def run_ratio(header, netlist, vdd, vlv, folder, ratio, line, measured, offsets):
    """Preset, start and the runs at each offset for one ratio, in its own folder."""
    core_run = core.Core(folder / f"n{ratio}", header, netlist, vdd, vlv)
    band, vc, slope_v = core.preset(core_run, ratio, line, measured)
    vc, frequency, fb_edges = core.start_point(core_run, ratio, band, vc, slope_v)
    results = {"band": band, "vc": vc, "frequency": frequency, "runs": {}}
    for offset in offsets:
        name = f"offset{'p' if offset > 0 else 'm'}{abs(offset) * 1e12:.0f}"
        results["runs"][offset] = offset_run(core_run, name, ratio, band, vc, fb_edges, offset)
    return results


def judge(results):
    """Count and sign errors over every run."""
    count_errors = 0
    sign_errors = 0
    for ratio, result in results.items():
        for run in result["runs"].values():
            count_errors += int(numpy.sum(run["counts"] != ratio))
            if run["offsets"] is None:
                sign_errors += CYCLES
            else:
                sign_errors += measure.sign_errors(run["offsets"][:-1], run["moves"], SIGN_FLOOR)
    return count_errors, sign_errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--offset-ps", type=float, default=OFFSET_S * 1e12)
    parser.add_argument("--folder")
    parser.add_argument("--spice", help="another folder of block netlists, for a hand run")
    args = parser.parse_args()

    header, netlist, vdd, vlv = core.corner_inputs(args.corner, args.spice)
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cycles"
    else:
        folder = pathlib.Path(args.folder) if args.folder else core.ROOT / "build/cycles" / args.corner
    offsets = (args.offset_ps * 1e-12, -args.offset_ps * 1e-12)
    try:
        fit_run = core.Core(folder / "fit", header, netlist, vdd, vlv)
        line, measured = core.band_line(fit_run)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(RATIOS)) as pool:
            jobs = {ratio: pool.submit(run_ratio, header, netlist, vdd, vlv, folder, ratio, line, measured, offsets)
                    for ratio in RATIOS}
            results = {ratio: job.result() for ratio, job in jobs.items()}
    except (core.SimulationError, measure.MeasureError, core.BenchError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        return 1

    count_errors, sign_errors = judge(results)
    for ratio, result in results.items():
        print(f"band_n{ratio} = {result['band']}")
        print(f"vc_n{ratio}_v = {result['vc']:.4f}")
        print(f"start_error_n{ratio}_ppm = {(result['frequency'] / (ratio * core.F_REF) - 1) * 1e6:.0f}")
        for offset, run in result["runs"].items():
            tag = f"n{ratio}_{'p' if offset > 0 else 'm'}"
            if run["offsets"] is not None:
                print(f"first_offset_{tag}_ps = {run['offsets'][0] * 1e12:.1f}")
                print(f"last_offset_{tag}_ps = {run['offsets'][-1] * 1e12:.1f}")
    power = numpy.mean([run["power"] for run in results[20]["runs"].values()])
    print(f"count_errors = {count_errors}")
    print(f"sign_errors = {sign_errors}")
    print(f"power_mw = {power * 1e3:.3f}")
    summary = {str(ratio): {"band": result["band"], "vc": result["vc"],
                            "runs": {f"{offset:.3e}": {"offsets": None if run["offsets"] is None else run["offsets"].tolist(),
                                                        "ref_edges": run["ref_edges"].tolist()}
                                     for offset, run in result["runs"].items()}}
               for ratio, result in results.items()}
    (folder / "cycles.json").write_text(json.dumps(summary, indent=1))
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
