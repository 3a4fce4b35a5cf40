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

sys.path.insert(0, str(core.ROOT))
from model import behaviour, fit  # noqa: E402

RATIOS = (16, 20)
OFFSET_S = 150e-12
CYCLES = 10
SIGN_FLOOR = 5e-12        # offset changes smaller than this carry no sign


def offset_run(core_run, name, ratio, band, vc, start, offset):
    """Pumps on from the start, the reference placed so that the feedback lags it by `offset`
    from the first edge, which the free run at the same point has timed."""
    ref_first = start["fb_first"] - offset
    stop = ref_first + CYCLES * core.PERIOD + core.PERIOD / 4
    core_run.simulate_settled(name, core_run.deck(name, band, vc, core.stop_off_grid(stop), ratio=ratio,
                                                  ref_first=ref_first, kick=True, held=start["dividers"]))
    time, waves = core_run.waveforms(name)
    ref_edges = measure.crossings(time, waves["ref"], core_run.vlv / 2)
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
    means = measure.window_means(time, waves["isum"], ref_edges)
    power = measure.mean_power(time, waves["pin"], -waves["current"], ref_edges[0], ref_edges[-1])
    drift = None
    if offsets is not None and numpy.all(counts == ratio):
        drift = measure.divider_drift(ring_edges, ref_edges + offsets, ratio)
    return {"offsets": offsets, "counts": counts, "means": means, "power": power, "ref_edges": ref_edges,
            "drift": drift}


def run_ratio(header, netlist, vdd, vlv, folder, ratio, line, measured, offsets, guide):
    """Preset, start and the runs at each offset and with none, for one ratio in its own folder.

    Every run starts from the same operating point, and the start of the pumps and of the
    dividers moves the loop alike in all of them for tens of cycles. The run with no offset
    is therefore the reference from which the others' offsets and control moves are taken.
    """
    core_run = core.Core(folder / f"n{ratio}", header, netlist, vdd, vlv)
    core_run.options = guide.options
    core_run.solved = list(guide.solved)
    band, vc, slope_v = core.preset(core_run, ratio, line, measured)
    vc, frequency, fb_edges = core.start_point(core_run, ratio, band, vc, slope_v)
    start = {"fb_first": fb_edges[0], "dividers": core.divider_state(core_run.folder / "op.raw")}
    results = {"band": band, "vc": vc, "frequency": frequency, "slope_v": slope_v, "runs": {}}
    core_run.operating_point(band, vc, ratio)
    names = {offset: f"offset{'p' if offset > 0 else 'm'}{abs(offset) * 1e12:.0f}" for offset in offsets}
    names[0.0] = "offset0"
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = {offset: pool.submit(offset_run, core_run, name, ratio, band, vc, start, offset)
                for offset, name in names.items()}
        done = {offset: job.result() for offset, job in jobs.items()}
    results["lock"] = done.pop(0.0)
    results["runs"] = done
    return results


def model_params(header, netlist, folder, vdd, vlv):
    """The loop model's gains at this corner; the model's tuning is replaced by the free runs'."""
    return fit.shared_fit(header, netlist, folder, vdd, vlv)


def model_corrections(params, results, folder):
    """Worst difference of the transistors' correction from the model's, over every run.

    The model's ring is a line through the lock point with the slope of the free runs. Each
    model run carries the dividers' delay drift of its transistor run, and the offsets of
    both are read against their own run without offset.
    """
    worst = 0.0
    for ratio, result in results.items():
        tuned = behaviour.local_tuning(params, result["band"], result["vc"], result["frequency"], result["slope_v"])
        lock = result["lock"]
        if lock["offsets"] is None or lock["drift"] is None:
            raise measure.MeasureError(f"N = {ratio}: the run without offset gives no offsets or drift")
        cycles = len(lock["offsets"])
        model_lock = numpy.asarray(behaviour.correction(tuned, ratio, float(lock["offsets"][0]), cycles,
                                                  folder / f"n{ratio}_0", code=result["band"], drift=lock["drift"]))
        for offset, run in result["runs"].items():
            tag = f"n{ratio}_{'p' if offset > 0 else 'm'}"
            if run["offsets"] is None or run["drift"] is None:
                raise measure.MeasureError(f"N = {ratio}, {offset * 1e12:+.0f} ps: no offsets or drift to compare")
            model = numpy.asarray(behaviour.correction(tuned, ratio, float(run["offsets"][0]), cycles, folder / tag,
                                                 code=result["band"], drift=run["drift"]))
            run["model"] = model - model_lock
            error = measure.correction_error(run["offsets"] - lock["offsets"], run["model"])
            print(f"correction_error_{tag}_pct = {error * 100:.1f}")
            worst = max(worst, error)
    return worst


def judge(results):
    """Count errors over every run, and sign errors of the offset runs against the run with none."""
    count_errors = 0
    sign_errors = 0
    for ratio, result in results.items():
        lock = result["lock"]
        count_errors += int(numpy.sum(lock["counts"] != ratio))
        for run in result["runs"].values():
            count_errors += int(numpy.sum(run["counts"] != ratio))
            if run["offsets"] is None or lock["offsets"] is None:
                sign_errors += CYCLES
            else:
                sign_errors += measure.sign_errors((run["offsets"] - lock["offsets"])[:-1],
                                                   run["means"] - lock["means"], SIGN_FLOOR)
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
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(RATIOS) + 1) as pool:
            gains = pool.submit(model_params, header, netlist, folder / "model", vdd, vlv)
            jobs = {ratio: pool.submit(run_ratio, header, netlist, vdd, vlv, folder, ratio, line, measured, offsets,
                                      fit_run)
                    for ratio in RATIOS}
            results = {ratio: job.result() for ratio, job in jobs.items()}
            concurrent.futures.wait([gains])
    except (core.SimulationError, measure.MeasureError, core.BenchError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        return 1

    # The comparison with the model fails alone, so that the other figures still print.
    try:
        agreement = model_corrections(gains.result(), results, folder / "model")
    except (fit.FitError, fit.SimulationError, measure.MeasureError) as error:
        print(f"cycles: no model correction to compare: {error}", file=sys.stderr)
        agreement = None

    count_errors, sign_errors = judge(results)
    print(f"fit_shared = {int(gains.result()['shared'])}")
    for ratio, result in results.items():
        print(f"band_n{ratio} = {result['band']}")
        print(f"vc_n{ratio}_v = {result['vc']:.4f}")
        print(f"start_error_n{ratio}_ppm = {(result['frequency'] / (ratio * core.F_REF) - 1) * 1e6:.0f}")
        for offset, run in result["runs"].items():
            tag = f"n{ratio}_{'p' if offset > 0 else 'm'}"
            if run["offsets"] is not None:
                print(f"first_offset_{tag}_ps = {run['offsets'][0] * 1e12:.1f}")
                print(f"last_offset_{tag}_ps = {run['offsets'][-1] * 1e12:.1f}")
            if run["drift"] is not None:
                print(f"divider_drift_{tag}_ps = {run['drift'][-1] * 1e12:.1f}")
    power = numpy.mean([run["power"] for run in results[20]["runs"].values()])
    print(f"count_errors = {count_errors}")
    print(f"sign_errors = {sign_errors}")
    print(f"power_mw = {power * 1e3:.3f}")
    if agreement is not None:
        print(f"correction_error_pct = {agreement * 100:.2f}")
    summary = {str(ratio): {"band": result["band"], "vc": result["vc"],
                            "lock": {"offsets": None if result["lock"]["offsets"] is None
                                     else result["lock"]["offsets"].tolist(), "means": result["lock"]["means"].tolist(),
                                     "drift": None if result["lock"]["drift"] is None
                                     else result["lock"]["drift"].tolist()},
                            "runs": {f"{offset:.3e}": {"offsets": None if run["offsets"] is None else run["offsets"].tolist(),
                                                        "ref_edges": run["ref_edges"].tolist(),
                                                        "means": run["means"].tolist(),
                                                        "drift": None if run["drift"] is None else run["drift"].tolist(),
                                                        "model": run["model"].tolist() if "model" in run else None}
                                     for offset, run in result["runs"].items()}}
               for ratio, result in results.items()}
    (folder / "cycles.json").write_text(json.dumps(summary, indent=1))
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
