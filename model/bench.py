#!/usr/bin/env python3
"""Loop model at one corner: damping, bandwidth, ripple jitter, compliance margin and the
random-jitter estimate, from gains measured on the blocks."""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import sys
import traceback

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import behaviour, cold_start, fit, sim  # noqa: E402
from model.fit import FitError, SimulationError  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["ldo", "shunt_reg", "bgr", "idac", "ring_bias", "ring_core", "cml_div4", "cml2cmos",
          "tspc_div45", "pfd", "cp", "lf_int", "lf_prop", "cml_buf"]
STEP_S = 30e-12
LARGE_STEP_S = 400e-12
STEP_CYCLES = 40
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


BANDWIDTH_MIDDLE = 3.0e6


def bandwidth_span(rows, middle=BANDWIDTH_MIDDLE):
    """Lowest and highest -3 dB bandwidth over the rows, and of the two the one farther from
    the middle of the bandwidth's window."""
    if not rows:
        raise FitError("no loop to read the bandwidth of")
    widths = [row["bandwidth"] for row in rows]
    low, high = min(widths), max(widths)
    return low, high, low if middle - low > high - middle else high


def ripple_jitter(dev_ppm, values, freq=RIPPLE_HZ):
    """Peak-to-peak output jitter from a sinusoidal frequency deviation of dev_ppm peak at freq,
    shaped by the loop's error transfer."""
    if dev_ppm < 0 or freq <= 0:
        raise FitError("deviation and frequency must be positive")
    gain = behaviour.open_loop(values, [freq])[0]
    return float(dev_ppm * 1e-6 / (math.pi * freq) * abs(1 / (1 + gain)))


def ripple_deck(text, params):
    """The ripple bench's deck started from the fit's lock point at N = 20 (the middle
    choosable band and its control voltage) in place of the deck's own band search. The
    deck's secant steps on vc still bring the ring to 3.125 GHz."""
    if ".include header.spice" not in text:
        text = text.replace("\n", "\n.include header.spice\n.include cells.spice\n", 1)
    start, stop = text.find("* BAND SEARCH"), text.find("* 3.125 GHZ POINT")
    if start < 0 or stop < start:
        raise SimulationError("the ripple deck's sections are not where the bench expects them")
    point = behaviour.operating_point(params, 20)
    return text[:start] + (f"* BAND AND CONTROL FROM THE FIT\nlet band = {point['code']}\n"
                           f"let vc_a = {point['vc']:.4f}\n\n") + text[stop:]


def ripple_deviation(header, netlist, folder, params):
    """Peak frequency deviation in ppm of the ring on the regulator with its real load, for
    20 mV at 20 MHz on the pin through the package: the ripple bench's deck run through
    the corner's header and netlist (see ripple_deck), read as the ripple bench reads it."""
    import subprocess
    import run as runner
    import supply_post
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(runner.spiceinit())
    (folder / "ripple.spice").write_text(ripple_deck((ROOT / "benches/ripple.spice").read_text(), params))
    for stale in ("ring.txt", "vdda.txt"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "ripple.spice"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ripple deck failed, see {folder / 'run.log'}")
    time, value = supply_post.read_waveform(folder / "ring.txt")
    deviation, _, _ = supply_post.deviation_ppm(supply_post.rising_crossings(time, value), 30e-9)
    return deviation


def step_difference(params, values, step, folder):
    """Largest difference, as a share of the step in percent, between the deck's response
    to a reference step and the loop equations'. The deck's own drift from the lock point
    towards its static phase error, taken from a run without the step, is subtracted."""
    _, offsets = behaviour.step_response(params, 20, step, STEP_CYCLES, folder)
    _, rest = behaviour.step_response(params, 20, 0.0, STEP_CYCLES, folder)
    linear = behaviour.linear_step(values, step, STEP_CYCLES)
    return float(numpy.max(numpy.abs(offsets - rest - linear)) / step * 100)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


# PARTS AFTER THE FIT, each returning its printed lines and an error or None

def step_part(header, netlist, folder, params, detector, vdd, vlv):
    """Deck against the loop equations at N = 20 on the middle band."""
    lines = []
    try:
        if not detector:
            raise FitError("the deck needs the detector characteristic")
        point = behaviour.operating_point(params, 20)
        values = behaviour.gains(params, 20, point["code"])
        for name, step in [("step_check_pct", STEP_S), ("step_check_large_pct", LARGE_STEP_S)]:
            lines.append(f"{name} = {step_difference(params, values, step, folder / 'step'):.2f}")
    except (SimulationError, FitError, measure.MeasureError) as error:
        return lines, f"step response: {error}"
    return lines, None


def ripple_part(header, netlist, folder, params, detector, vdd, vlv):
    """Ripple jitter, worst of both ratios on the middle band."""
    lines = []
    try:
        deviation = ripple_deviation(header, netlist, folder / "ripple", params)
        lines.append(f"ripple_dev_ppm = {deviation:.2f}")
        worst = max(ripple_jitter(deviation, behaviour.gains(params, ratio, behaviour.operating_point(params, ratio)["code"],
                                                              detector)) for ratio in behaviour.RATIOS)
        lines.append(f"ripple_pp_ps = {worst * 1e12:.3f}")
    except Exception:  # the ripple deck and its reader are other modules; any failure fails the bench
        return lines, "ripple jitter failed:\n" + traceback.format_exc()
    return lines, None


def compliance_part(header, netlist, folder, params, detector, vdd, vlv):
    """Calibrated at one temperature end and carried to the other."""
    lines = []
    try:
        point = behaviour.operating_point(params, 20)
        ends = fit.drift(header, netlist, folder / "drift", vlv, point["isum"], point["code"], [0.0], params)
        case = behaviour.compliance_margin(params, ends)
        for (temp, pin), end in sorted(ends.items()):
            lines.append(f"ring at {temp:g} C, {pin:g} V: {end['ring_f'] / 1e9:.4f} GHz at {end['ring_isum'] * 1e6:.1f} uA")
        lines.append(f"compliance: least reach N {case['ratio']} band {case['code']} from {case['from']:g} C to "
                     f"{case['to']:g} C at {case['pin']:g} V, target at {case['edge']}")
        lines.append(f"compliance_margin_pct = {case['margin'] * 100:.2f}")
    except (SimulationError, FitError, measure.MeasureError) as error:
        return lines, f"compliance: {error}"
    return lines, None


def lock_time_part(header, netlist, folder, params, detector, vdd, vlv):
    """Cold start with the logic through d_cosim at both ratios."""
    lines = []
    try:
        cold = cold_start.lock_time(header, netlist, params, folder / "cold_start", vdd, vlv)
        lines.append(f"lock_band_n16 = {cold['band_n16']}")
        lines.append(f"lock_band_n20 = {cold['band_n20']}")
        lines.append(f"lock_time_n16_us = {cold['n16_us']:.2f}")
        lines.append(f"lock_time_n20_us = {cold['n20_us']:.2f}")
        lines.append(f"lock_time_us = {cold['lock_time_us']:.2f}")
    except (SimulationError, FitError, cold_start.ColdStartError) as error:
        return lines, f"cold start: {error}"
    return lines, None


def jitter_part(header, netlist, folder, params, detector, vdd, vlv):
    """Random jitter at 3.125 GHz, every source shaped by the model's loop on the middle band."""
    lines = []
    try:
        from model import jitter
        middle = behaviour.gains(params, 20, behaviour.operating_point(params, 20)["code"], detector)
        result = jitter.estimate(header, netlist, folder / "jitter", vdd, vlv, middle)
        rj = float(result["rj_ps"])
        if not math.isfinite(rj) or rj <= 0:
            raise ValueError(f"estimate returned {rj}")
        jitter.write_phase_noise(result, folder / "jitter/phase_noise.json",
                                 f"model loop on band {middle['code']} at N = 20, run {folder}")
        lines.append(f"rj_ps = {rj:.3f}")
        for name, value in result["sources"].items():
            lines.append(f"rj_{name}_ps = {float(value):.3f}")
        for name in result["held_at_budget"]:
            lines.append(f"rj_{name}_ps is the budget, not an estimate")
        lines.append(f"rj_band = {result['band']}")
        lines.append(f"rj_vc_v = {result['vc_v']:.4f}")
        lines.append(f"rj_isum_ua = {result['isum_ua']:.1f}")
        lines.append(f"rj_pulse_up_ps = {result['pulse_ps'][0]:.1f}")
        lines.append(f"rj_pulse_dn_ps = {result['pulse_ps'][1]:.1f}")
        lines.append(f"cpu_rj_s = {result['cpu_s']:.0f}")
    except Exception:  # the estimate is another module; any failure of it must fail the bench
        return lines, "random-jitter estimate failed:\n" + traceback.format_exc()
    return lines, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", help="reuse parameters written by an earlier run (hand runs only)")
    args = parser.parse_args()
    header, netlist, vdd, vlv, folder = corner_inputs(args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    failed = []
    spent = cpu_seconds()

    try:
        if args.params:
            params = json.loads(pathlib.Path(args.params).read_text())
        else:
            params = fit.shared_fit(header, netlist, folder / "fit", vdd, vlv)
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
    print(f"cpu_fit_s = {cpu_seconds() - spent:.0f}")
    if params.get("shared"):
        print("fit_shared = 1")
    else:
        for name, value in params.get("cpu_parts", {}).items():
            print(f"cpu_fit_{name}_s = {value:.0f}")

    # LOOP DYNAMICS
    for row in rows:
        print(f"N {row['ratio']} band {row['code']}: zeta {row['zeta_step']:.3f} from a small step "
              f"({row['undershoot'] * 100:.1f}% undershoot), {row['zeta']:.3f} from peaking "
              f"({row['peaking_db']:.2f} dB), formula {row['zeta_formula']:.3f}, phase margin "
              f"{row['phase_margin']:.1f} deg, bw {row['bandwidth'] / 1e6:.3f} MHz "
              f"K {row['k'] / 1e12:.3f} MHz/uA Kisum/f {row['k_ratio']:.3f} icpi {row['icpi'] * 1e6:.2f} uA "
              f"icpp {row['icpp'] * 1e6:.2f} uA gm {row['gm'] * 1e6:.1f} uS")
    least, greatest = behaviour.damping_span(rows)
    low, high, widest = bandwidth_span(rows)
    print(f"ring_lag_ns = {params['ring_lag_s'] * 1e9:.3f}")
    print(f"ring_delay_ns = {params['ring_delay_s'] * 1e9:.3f}")
    print(f"damping_min = {least:.4f}")
    print(f"damping_max = {greatest:.4f}")
    print(f"damping_step_min = {min(row['zeta_step'] for row in rows):.4f}")
    print(f"damping_step_max = {max(row['zeta_step'] for row in rows):.4f}")
    print(f"damping_peaking_min = {min(row['zeta'] for row in rows):.4f}")
    print(f"damping_peaking_max = {max(row['zeta'] for row in rows):.4f}")
    print(f"damping_formula_min = {min(row['zeta_formula'] for row in rows):.4f}")
    print(f"damping_formula_max = {max(row['zeta_formula'] for row in rows):.4f}")
    print(f"undershoot_max_pct = {max(row['undershoot'] for row in rows) * 100:.2f}")
    print(f"phase_margin_deg = {min(row['phase_margin'] for row in rows):.2f}")
    print(f"peaking_db = {max(row['peaking_db'] for row in rows):.3f}")
    print(f"bandwidth_mhz = {widest / 1e6:.4f}")
    print(f"bandwidth_low_mhz = {low / 1e6:.4f}")
    print(f"bandwidth_high_mhz = {high / 1e6:.4f}")
    print(f"kmir = {params['kmir']:.4f}")
    print(f"cint_pf = {params['cint'] * 1e12:.3f}")
    print(f"ripple_pole_mhz = {1 / (2 * math.pi * params['tau_p']) / 1e6:.2f}")
    if detector:
        print(f"detector_gain_integral = {behaviour.detector_gain(params, 'integral'):.3f}")
        print(f"detector_gain_proportional = {behaviour.detector_gain(params, 'proportional'):.3f}")

    # The five parts below share only the parameters, so they run side by side and print
    # in this order.
    parts = [("step", step_part), ("ripple", ripple_part), ("compliance", compliance_part),
             ("lock_time", lock_time_part), ("rj", jitter_part)]
    inputs = (header, netlist, folder, params, detector, vdd, vlv)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(parts), sim.JOBS)) as pool:
        jobs = [(name, pool.submit(part, *inputs)) for name, part in parts]
        for name, job in jobs:
            lines, error = job.result()
            for line in lines:
                print(line)
            if error:
                print(f"model: {error}", file=sys.stderr)
                failed.append(name)

    print(f"cpu_s = {cpu_seconds():.0f}")
    if failed:
        # A failed part prints none of its figures, so signoff finds those rows unmeasured
        # and fails them, while the other parts' rows are judged on their own figures.
        print(f"model: failed parts: {' '.join(failed)}; their rows are left without figures", file=sys.stderr)
        return 1 if "detector" in failed else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
