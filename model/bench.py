#!/usr/bin/env python3
"""Loop model at one corner: damping, bandwidth and the random-jitter estimate from gains
measured on the blocks."""
import argparse
import json
import math
import os
import pathlib
import resource
import sys
import traceback

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import behaviour, fit  # noqa: E402
from model.fit import FitError, SimulationError  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["ldo", "shunt_reg", "bgr", "idac", "ring_bias", "ring_core", "cml_div4", "cml2cmos",
          "tspc_div45", "pfd", "cp", "lf_int", "lf_prop", "cml_buf"]
STEP_S = 400e-12
STEP_CYCLES = 60
RIPPLE_HZ = 20e6


def corner_inputs(corner):
    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model"
        return header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLV"]), folder
    import run as runner
    _, vdd, _, _, vlv = runner.CORNERS[corner]
    netlist = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in BLOCKS)
    return runner.header(corner), netlist, vdd, vlv, ROOT / "build/model" / corner


def loop_table(params, detector=True):
    """Gains, zeta and bandwidth on every band the search can choose, at both ratios."""
    rows = []
    for ratio in behaviour.RATIOS:
        codes = behaviour.choosable_bands(params, ratio)
        if not codes:
            raise FitError(f"no band holds N = {ratio} between its clamp points")
        rows += [behaviour.gains(params, ratio, code, detector) for code in codes]
    return rows


def ripple_jitter(dev_ppm, values, freq=RIPPLE_HZ):
    """Peak-to-peak output jitter from a sinusoidal frequency deviation of dev_ppm peak at freq,
    shaped by the loop's error transfer."""
    if dev_ppm < 0 or freq <= 0:
        raise FitError("deviation and frequency must be positive")
    gain = behaviour.open_loop(values, [freq])[0]
    return float(dev_ppm * 1e-6 / (math.pi * freq) * abs(1 / (1 + gain)))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", help="reuse parameters written by an earlier run (hand runs only)")
    args = parser.parse_args()
    header, netlist, vdd, vlv, folder = corner_inputs(args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    failed = []

    try:
        if args.params:
            params = json.loads(pathlib.Path(args.params).read_text())
        else:
            params = fit.fit(header, netlist, folder / "fit", vdd, vlv)
            (folder / "params.json").write_text(json.dumps(params, indent=1))
        detector = "error" not in params["detector"]
        if not detector:
            # The figures below then rest on the pump currents alone, and the run fails.
            print(f"model: detector characteristic unusable: {params['detector']['error']}", file=sys.stderr)
            failed.append("detector")
            for error, integral, proportional in zip(*(params["detector"][key] for key in
                                                       ("errors", "q_integral", "q_proportional"))):
                print(f"detector at {error * 1e12:+.0f} ps: net charge {integral * 1e15:.3f} fC integral, "
                      f"{proportional * 1e15:.3f} fC proportional")
        rows = loop_table(params, detector)
    except (SimulationError, FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    # LOOP DYNAMICS
    for row in rows:
        print(f"N {row['ratio']} band {row['code']}: zeta {row['zeta']:.3f} bw {row['bandwidth'] / 1e6:.3f} MHz "
              f"K {row['k'] / 1e12:.3f} MHz/uA Kisum/f {row['k_ratio']:.3f} icpi {row['icpi'] * 1e6:.2f} uA "
              f"icpp {row['icpp'] * 1e6:.2f} uA gm {row['gm'] * 1e6:.1f} uS")
    zetas = [row["zeta"] for row in rows]
    widths = [row["bandwidth"] / 1e6 for row in rows]
    print(f"damping_min = {min(zetas):.4f}")
    print(f"damping_max = {max(zetas):.4f}")
    print(f"bandwidth_mhz = {min(widths):.4f}")
    print(f"bandwidth_mhz = {max(widths):.4f}")
    print(f"kmir = {params['kmir']:.4f}")
    print(f"cint_pf = {params['cint'] * 1e12:.3f}")
    print(f"ripple_pole_mhz = {1 / (2 * math.pi * params['tau_p']) / 1e6:.2f}")
    if detector:
        print(f"detector_gain_integral = {behaviour.detector_gain(params, 'integral'):.3f}")
        print(f"detector_gain_proportional = {behaviour.detector_gain(params, 'proportional'):.3f}")

    # STEP CHECK, deck against the loop equations at N = 20 on the middle band
    try:
        if not detector:
            raise FitError("the deck needs the detector characteristic")
        point = behaviour.operating_point(params, 20)
        values = behaviour.gains(params, 20, point["code"])
        _, offsets = behaviour.step_response(params, 20, STEP_S, STEP_CYCLES, folder / "step")
        linear = behaviour.linear_step(values, STEP_S, STEP_CYCLES)
        print(f"step_check_pct = {numpy.max(numpy.abs(offsets - linear)) / STEP_S * 100:.2f}")
    except (SimulationError, FitError, measure.MeasureError) as error:
        print(f"model: step response: {error}", file=sys.stderr)
        failed.append("step")

    # RANDOM JITTER, at 3.125 GHz on the middle band
    try:
        from model import jitter
        middle = behaviour.gains(params, 20, behaviour.operating_point(params, 20)["code"], detector)
        result = jitter.estimate(header, netlist, folder / "jitter", vdd, vlv,
                                 zeta=middle["zeta"], bandwidth_hz=middle["bandwidth"])
        rj = float(result["rj_ps"])
        if not math.isfinite(rj) or rj <= 0:
            raise ValueError(f"estimate returned {rj}")
        print(f"rj_ps = {rj:.3f}")
        for name, value in result["sources"].items():
            print(f"rj_{name}_ps = {float(value):.3f}")
    except Exception:  # the estimate is another module; any failure of it must fail the bench
        print("model: random-jitter estimate failed:\n" + traceback.format_exc(), file=sys.stderr)
        failed.append("rj")

    print(f"cpu_s = {cpu_seconds():.0f}")
    if failed:
        print(f"model: failed parts: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
