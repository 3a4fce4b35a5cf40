#!/usr/bin/env python3
"""Settling run of the closed loop: behavioural ring and dividers, every other block on transistors."""
import argparse
import os
import re
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import core  # noqa: E402
import measure  # noqa: E402

OSDI = ROOT / "build/model/pll_osc.osdi"
R_SENSE = 1.0
STEP_S = 400e-12
CYCLES = 200             # under 2 ps of drift over the last 20 after 150 at every corner
SETTLE_WINDOW = 20
SETTLED_DRIFT = 2e-12
MAX_STEP = 50e-12        # no ring in the deck, so the step is set by the detector's edges
FIRST_FB_PHASE = -0.25   # feedback cycles at t = 0: the first rising edge comes a quarter period in
OP_BANDS = (8, 24)
V_MID = 0.82
V_STEP = 0.1
V_REACH = 0.3
REPLACED = ("ring_core", "cml_div4", "cml2cmos", "tspc_div45")


def build_osc():
    """Compile the behavioural oscillator when its build is missing or older than its source."""
    source = ROOT / "model/pll_osc.va"
    if OSDI.exists() and OSDI.stat().st_mtime >= source.stat().st_mtime:
        return
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(OSDI)], capture_output=True, text=True)
    if result.returncode != 0 or not OSDI.exists():
        raise core.SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")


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


class SettlingCore(core.Core):
    def __init__(self, folder, header, netlist, vdd, vlv, params, ratio):
        from model import fit
        cells = core.drop_subckts(netlist, list(REPLACED))
        cells += settling_core((ROOT / "spice/pll_core.spice").read_text())
        cells += fit.osc_model_card(params, ratio, FIRST_FB_PHASE, "pll_osc_fit") + "\n"
        super().__init__(folder, header, netlist, vdd, vlv, cells=cells)
        self.params = params

    def deck(self, name, band, vc, stop, ratio=20, ref_first=None, enable_at=None, kick=None, raw=False):
        text = super().deck(name, band, vc, stop, ratio, ref_first, enable_at, None, raw)
        text = text.replace(" v(xcore.o1p) v(xcore.o1n)", " v(xcore.isum_ring)")
        text = text.replace(core.tran_line(stop), f"tran 10p {stop:.9e} 0 {MAX_STEP:.3g}")
        return text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)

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
    """Band and control voltage that put the fitted oscillator on ratio times the reference."""
    wanted = isum_for(bench.params, ratio * core.F_REF)
    slope_code, intercept = core.fit_line(OP_BANDS, [bench.summing_current(band, V_MID, ratio) for band in OP_BANDS])
    if slope_code <= 0:
        raise core.BenchError("the summing current does not rise with the band code")
    band = int(min(max(round((wanted - intercept) / slope_code), 0), 31))
    for _ in range(3):
        low = bench.summing_current(band, V_MID, ratio)
        high = bench.summing_current(band, V_MID + V_STEP, ratio)
        slope_v = (high - low) / V_STEP
        if slope_v <= 0:
            raise core.BenchError("the summing current does not rise with the control voltage")
        vc = V_MID + (wanted - low) / slope_v
        if abs(vc - V_MID) <= V_REACH:
            return band, vc, wanted
        step = 1 if vc > V_MID else -1
        if not 0 <= band + step <= 31:
            break
        band += step
    raise core.BenchError(f"no band gives {wanted * 1e6:.1f} uA within {V_REACH} V of {V_MID} V")


def settle(bench, band, vc, ratio, step, cycles):
    """Phase step of the reference from lock, run for `cycles` reference cycles."""
    f_start = frequency_at(bench.params, bench.summing_current(band, vc, ratio)) / ratio
    fb_first = -FIRST_FB_PHASE / f_start
    ref_first = fb_first - step
    stop = ref_first + cycles * core.PERIOD + core.PERIOD / 4
    bench.simulate("settle", bench.deck("settle", band, vc, core.stop_off_grid(stop), ratio=ratio, ref_first=ref_first))
    time, columns = measure.read_table(bench.folder / "settle.txt", 7)
    ref, fb = columns[0], columns[1]
    ref_edges = measure.crossings(time, ref, bench.vlv / 2)
    fb_edges = measure.crossings(time, fb, bench.vlv / 2)
    return ref_edges, measure.paired_offsets(ref_edges, fb_edges, core.PERIOD)


def ring_parameters(header, netlist, folder, vdd, vlv):
    """Tuning curve from the range bench's ring runs, for when the model's own fit cannot run.

    The ring is timed with its real bias and loads at five currents across the band
    plan, and a quadratic is fitted. These runs give no supply current of the ring and
    dividers, so the oscillator then draws none.
    """
    import range as range_bench
    match = re.search(r"^\s*\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise core.BenchError("the header sets no temperature")
    temp = float(match.group(1))
    bench = range_bench.Bench(pathlib.Path(folder), header, netlist, vdd, vlv)
    isum_lo, isum_hi, bias = bench.sweep(temp, range_bench.SWEEP_CODES)
    lowest, highest = min(isum_lo.min(), isum_hi.min()), max(isum_lo.max(), isum_hi.max())
    ring_isum, ring_f = bench.ring(temp, numpy.linspace(lowest, highest, range_bench.RING_POINTS), bias)
    k2, k1, f0 = numpy.polyfit(ring_isum, ring_f, 2)
    return {"f0": float(f0), "k1": float(k1), "k2": float(k2), "i_vdda0": 0.0, "i_vdda_per_isum": 0.0, "i_vlv": 0.0}


def model_response(params, folder, ratio, step, cycles):
    """The behavioural model's offsets after the same step, or the reason it gave none."""
    from model import fit, sim
    try:
        return fit.step_response(params, ratio, step, cycles, folder), None
    except (fit.FitError, sim.SimulationError) as error:
        return None, str(error)


def step_error(ref_edges, offsets, model_edges, model_offsets, step):
    """Largest difference of two phase-error responses, edge by edge from the step, as a share of it."""
    count = min(len(offsets), len(model_offsets))
    if count < SETTLE_WINDOW:
        raise measure.MeasureError(f"only {count} edges to compare")
    return float(numpy.max(numpy.abs(numpy.asarray(offsets[:count]) - numpy.asarray(model_offsets[:count]))) / step)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=20, choices=(16, 20))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--step-ps", type=float, default=STEP_S * 1e12)
    parser.add_argument("--folder")
    parser.add_argument("--spice", help="another folder of block netlists, for a hand run")
    args = parser.parse_args()

    header, netlist, vdd, vlv = core.corner_inputs(args.corner, args.spice)
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/loop" / f"{args.corner}_n{args.ratio}"
    step = args.step_ps * 1e-12
    try:
        build_osc()
        from model import fit, sim
        import range as range_bench
        try:
            params = fit.fit(header, netlist, folder / "fit", vdd, vlv)
            source = "model"
        except (fit.FitError, sim.SimulationError) as error:
            print(f"loop: the model's fit failed, the ring is fitted on the range runs: {error}", file=sys.stderr)
            try:
                params = ring_parameters(header, netlist, folder / "ring", vdd, vlv)
            except (range_bench.SimulationError, measure.MeasureError) as ring_error:
                raise core.SimulationError(f"ring fit: {ring_error}") from ring_error
            source = "range"
        bench = SettlingCore(folder / "settle", header, netlist, vdd, vlv, params, args.ratio)
        band, vc, wanted = preset(bench, args.ratio)
        ref_edges, offsets = settle(bench, band, vc, args.ratio, step, args.cycles)
        numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([ref_edges, offsets]),
                      delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
        lock_phase = measure.worst_offset(offsets[-SETTLE_WINDOW:])
        drift = float(numpy.ptp(offsets[-SETTLE_WINDOW:]))
        if source == "model":
            response, reason = model_response(params, folder / "model", args.ratio, step, args.cycles)
        else:
            response, reason = None, "the model's fit failed at this corner"
        agreement = None if response is None else step_error(ref_edges, offsets, *response, step)
    except (core.SimulationError, core.BenchError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"oscillator_from_model = {int(source == 'model')}")
    print(f"band = {band}")
    print(f"vc_preset_v = {vc:.4f}")
    print(f"isum_preset_ua = {wanted * 1e6:.2f}")
    print(f"initial_phase_ps = {offsets[0] * 1e12:.1f}")
    settled_at = measure.settle_time(ref_edges, offsets, 50e-12)
    if numpy.isfinite(settled_at):
        print(f"settle_ns = {(settled_at - ref_edges[0]) * 1e9:.1f}")
    print(f"drift_last{SETTLE_WINDOW}_ps = {drift * 1e12:.2f}")
    print(f"settled = {int(drift < SETTLED_DRIFT)}")
    print(f"lock_phase_ps = {abs(lock_phase) * 1e12:.2f}")
    print(f"lock_phase_signed_ps = {lock_phase * 1e12:.2f}")
    if agreement is None:
        # The comparison row then has no figure and fails.
        print(f"loop: no model response to compare: {reason}", file=sys.stderr)
    else:
        print(f"step_error_pct = {agreement * 100:.2f}")
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
