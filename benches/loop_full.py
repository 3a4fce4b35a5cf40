#!/usr/bin/env python3
"""Closed loop with every block on transistors: preset, then settle from a phase step."""
import argparse
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=20, choices=(16, 20))
    parser.add_argument("--cycles", type=int, default=200, help="reference cycles after the phase step")
    parser.add_argument("--step-ps", type=float, default=400.0)
    parser.add_argument("--folder")
    parser.add_argument("--spice", help="another folder of block netlists, for a hand run")
    args = parser.parse_args()

    header, netlist, vdd, vlv = core.corner_inputs(args.corner, args.spice)
    folder = pathlib.Path(args.folder) if args.folder else core.ROOT / "build/loop_full" / f"{args.corner}_n{args.ratio}"
    step = args.step_ps * 1e-12
    try:
        bench = core.Core(folder, header, netlist, vdd, vlv)
        line, measured = core.band_line(bench)
        band, vc, slope_v = core.preset(bench, args.ratio, line, measured)
        vc, frequency, fb_edges = core.start_point(bench, args.ratio, band, vc, slope_v)
        print(f"band = {band}")
        print(f"vc_preset_v = {vc:.4f}")
        print(f"kvco_mhz_per_v = {slope_v / 1e6:.1f}")

        # Pumps on from the operating point, as in the ten-cycle runs: turned on later they
        # take about 50 ns to charge their gate lines. The dividers are held at the start
        # run's state, and the first feedback edge lags the reference by the step.
        dividers = core.divider_state(bench.folder / "op.raw")
        bench.operating_point(band, vc, args.ratio)
        ref_first = fb_edges[0] - step
        stop = ref_first + args.cycles * core.PERIOD + core.PERIOD / 4
        bench.simulate_settled("closed", bench.deck("closed", band, vc, core.stop_off_grid(stop), ratio=args.ratio,
                                                    ref_first=ref_first, kick=True, held=dividers))
        time, waves = bench.waveforms("closed")
        ref_edges = measure.crossings(time, waves["ref"], vlv / 2)
        ref_edges = ref_edges[ref_edges > ref_first - core.PERIOD / 4]
        fb_all = measure.crossings(time, waves["fb"], vlv / 2)
        offsets = measure.paired_offsets(ref_edges, fb_all, core.PERIOD)
        numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([ref_edges, offsets]),
                      delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
        lock_phase = measure.lock_phase(ref_edges, fb_all, core.PERIOD, 20)
        power = measure.mean_power(time, waves["pin"], -waves["current"], ref_edges[-21], ref_edges[-1])
    except (core.SimulationError, core.BenchError, measure.MeasureError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        return 1

    settled_at = measure.settle_time(ref_edges, offsets, 50e-12)
    print(f"initial_phase_ps = {offsets[0] * 1e12:.1f}")
    if numpy.isfinite(settled_at):
        print(f"settle_ns = {(settled_at - ref_edges[0]) * 1e9:.1f}")
    print(f"drift_last20_ps = {(offsets[-1] - offsets[-21]) * 1e12:.2f}")
    print(f"lock_phase_ps = {abs(lock_phase) * 1e12:.2f}")
    print(f"lock_phase_signed_ps = {lock_phase * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
