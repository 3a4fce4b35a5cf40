"""Behavioural loop: the plan's loop equations on measured gains, and the ngspice deck."""
import math
import pathlib
import string
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import fit as fitting  # noqa: E402
from model import sim  # noqa: E402
from model.fit import FitError, SimulationError  # noqa: E402

sys.path.insert(0, str(sim.ROOT / "benches"))
import measure  # noqa: E402

F_REF = fitting.F_REF
PERIOD = fitting.PERIOD
RATIOS = (16, 20)
SHARPNESS = 20.0
RESET_S = 150e-12
MAX_STEP = 20e-12
LEAD_FAR_NS = 10.0
FIRST_EDGE = -0.25  # cycles at t = 0: both clocks start low and first rise a quarter period in
TEMPLATE = pathlib.Path(__file__).resolve().parent / "loop.spice"


# OPERATING POINT

def band_window(params, code):
    """Frequencies of one band at its low and high clamp points."""
    band = params["bands"][code]
    return (fitting.tuning_frequency(params, band["isum_lo"]), fitting.tuning_frequency(params, band["isum_hi"]))


def choosable_bands(params, ratio):
    """Bands whose clamp window holds ratio times the reference."""
    target = ratio * F_REF
    codes = []
    for code in range(len(params["bands"])):
        low, high = band_window(params, code)
        if low <= target <= high:
            codes.append(code)
    return codes


def band_current(params, code):
    band = params["bands"][code]
    return band["isum_lo"] - band["iint_lo"] - band["iprop"]


def control_voltage(params, code, isum):
    """vc at which the band, the gm stage and the mirror's standing current add to isum."""
    band = params["bands"][code]
    table = numpy.array(params["iint_table"])
    wanted = isum - band_current(params, code) - band["iprop"]
    if numpy.any(numpy.diff(table[:, 1]) <= 0):
        raise FitError("gm stage current does not rise with vc")
    if not table[0, 1] <= wanted <= table[-1, 1]:
        raise FitError(f"band {code} cannot reach {isum * 1e6:.1f} uA within the gm stage's range")
    return float(numpy.interp(wanted, table[:, 1], table[:, 0]))


def operating_point(params, ratio, code=None):
    """Band (the middle choosable one unless given), lock current and control voltage."""
    if code is None:
        codes = choosable_bands(params, ratio)
        if not codes:
            raise FitError(f"no band holds N = {ratio} at this corner")
        code = codes[len(codes) // 2]
    isum = fitting.tuning_current(params, ratio * F_REF)
    return {"code": code, "isum": isum, "vc": control_voltage(params, code, isum)}


# LOOP EQUATIONS

def detector_gain(params, path):
    """Small-signal slope of the measured net charge over the pump current, near zero error."""
    detector = params["detector"]
    if "error" in detector:
        raise FitError(f"detector characteristic: {detector['error']}")
    current = detector["icpi"] if path == "integral" else detector["icpp"]
    return detector[path]["slope_small"] / current


def gains(params, ratio, code, detector=True):
    """Measured gains at the lock point of one band, and zeta, wn and the -3 dB bandwidth.
    detector=False leaves out the detector's own gain and takes the pump currents alone."""
    point = operating_point(params, ratio, code)
    isum, vc = point["isum"], point["vc"]
    table = numpy.array(params["iint_table"])
    slopes = numpy.gradient(table[:, 1], table[:, 0])
    gm = float(numpy.interp(vc, table[:, 0], slopes))
    icpi = 0.5 * (fitting.pump_current(params, "icpi_up", isum) + fitting.pump_current(params, "icpi_dn", isum))
    icpp = 0.5 * (fitting.pump_current(params, "icpp_up", isum) + fitting.pump_current(params, "icpp_dn", isum))
    if detector:
        icpi *= detector_gain(params, "integral")
        icpp *= detector_gain(params, "proportional")
    k = fitting.tuning_gain(params, isum)
    wn = math.sqrt(k * icpi * gm / (ratio * params["cint"]))
    zeta = k * params["kmir"] * icpp / ratio / (2 * wn)
    values = {"ratio": ratio, "code": code, "isum": isum, "vc": vc, "k": k, "gm": gm, "icpi": icpi,
              "icpp": icpp, "kmir": params["kmir"], "cint": params["cint"], "tau_p": params["tau_p"],
              "wn": wn, "zeta": zeta, "k_ratio": k * isum / (ratio * F_REF)}
    values["bandwidth"] = bandwidth(values)
    return values


def open_loop(values, freq):
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    integral = values["icpi"] * values["gm"] / (values["cint"] * s ** 2)
    proportional = values["kmir"] * values["icpp"] / (s * (1 + s * values["tau_p"]))
    return values["k"] / values["ratio"] * (integral + proportional)


def bandwidth(values):
    """Highest frequency at which the closed loop is within 3 dB of its low-frequency gain."""
    freq = numpy.logspace(4, 9, 2001)
    gain = open_loop(values, freq)
    closed = numpy.abs(gain / (1 + gain))
    above = numpy.nonzero(closed >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(freq) - 1:
        raise FitError("closed-loop gain never falls 3 dB below 1 GHz")
    index = above[-1]
    f0, f1, g0, g1 = freq[index], freq[index + 1], closed[index], closed[index + 1]
    return float(f0 * (f1 / f0) ** ((1 / math.sqrt(2) - g0) / (g1 - g0)))


def linear_step(values, step, cycles, steps_per_cycle=50):
    """Feedback-minus-reference offset at each reference edge after a reference phase step,
    from the continuous loop equations (positive: feedback late)."""
    scale = values["k"] / values["ratio"] / F_REF

    def slope(state):
        error, vc, iprop = state
        return numpy.array([-scale * (values["gm"] * vc + iprop),
                            values["icpi"] * error * F_REF / values["cint"],
                            (values["kmir"] * values["icpp"] * error * F_REF - iprop) / values["tau_p"]])

    state = numpy.array([step, 0.0, 0.0])
    dt = PERIOD / steps_per_cycle
    offsets = [step]
    for _ in range(cycles - 1):
        for _ in range(steps_per_cycle):
            k1 = slope(state)
            k2 = slope(state + dt / 2 * k1)
            k3 = slope(state + dt / 2 * k2)
            k4 = slope(state + dt * k3)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        offsets.append(state[0])
    return numpy.array(offsets)


# DECK

def osc_model_card(params, ratio, phase0=0.0, name="osc"):
    """The .model line of pll_osc fitted at this corner, its phase kept relative to ratio x fref."""
    return (f".model {name} pll_osc f0={params['f0']:.6e} k1={params['k1']:.6e} k2={params['k2']:.6e} "
            f"f_nominal={ratio * F_REF:.6e} r_sense=1 i_vdda0={params['i_vdda0']:.6e} "
            f"i_vdda_per_isum={params['i_vdda_per_isum']:.6e} i_vlv={params['i_vlv']:.6e} "
            f"sharpness={SHARPNESS} phase0={phase0:.6f}")


def _table(points, current):
    """pwl pairs of the normalised slope against pulse length in ns, flat beyond the ends."""
    pairs = [(0.0, points[0][1] / current)]
    pairs += [(length * 1e9, slope / current) for length, slope in points]
    pairs.append((LEAD_FAR_NS, points[-1][1] / current))
    return ", ".join(f"{x:.5g}, {y:.5g}" for x, y in pairs)


def deck(params, ratio, name, stop, step_s=0.0, step_at=0.0, phase0=FIRST_EDGE, code=None, osdi=None):
    point = operating_point(params, ratio, code)
    detector = params["detector"]
    if "error" in detector:
        raise FitError(f"detector characteristic: {detector['error']}")
    band = params["bands"][point["code"]]
    values = {
        "ratio": ratio, "code": point["code"], "name": name, "vlv": f"{params['vlv']:.4g}",
        "half": f"{params['vlv'] / 2:.4g}", "sharpness": SHARPNESS, "f_ref": f"{F_REF:.8e}", "first": FIRST_EDGE,
        "step_s": f"{step_s:.4e}", "step_at": f"{step_at:.6e}", "step_cycles": f"{step_s * F_REF:.8e}",
        "reset_s": f"{RESET_S:.3g}",
        "lead_table": _table(detector["integral"]["lead"], detector["icpi"]),
        "lag_table": _table(detector["integral"]["lag"], detector["icpi"]),
        "lead_table_p": _table(detector["proportional"]["lead"], detector["icpp"]),
        "lag_table_p": _table(detector["proportional"]["lag"], detector["icpp"]),
        "cint": f"{params['cint']:.5e}", "vl": f"{params['vl']:.4f}", "vh": f"{params['vh']:.4f}",
        "v_top": f"{params['v_top']:.4f}", "v_top_near": f"{params['v_top'] - 0.05:.4f}",
        "v_bottom": f"{params['v_bottom']:.4f}", "v_bottom_near": f"{params['v_bottom'] + 0.05:.4f}",
        "gm_table": ", ".join(f"{v:.5g}, {i:.6e}" for v, i in params["iint_table"]),
        "kmir": f"{params['kmir']:.5g}", "ipre": f"{band['iprop'] / params['kmir']:.6e}",
        "c_ripple": f"{params['tau_p'] / 1e3:.5e}", "i_band": f"{band_current(params, point['code']):.6e}",
        "vdda": f"{band['vdda']:.4f}", "nsel": f"{params['vlv'] if ratio == 20 else 0.0:.4g}",
        "osc_card": osc_model_card(params, ratio, phase0), "vc_start": f"{point['vc']:.5f}",
        "osdi": str(osdi), "stop": f"{stop:.6e}", "max_step": f"{MAX_STEP:.3g}",
    }
    for path in ["icpi_up", "icpi_dn", "icpp_up", "icpp_dn"]:
        slope, intercept = params["pumps"][path]
        values[f"{path}_slope"] = f"{slope:.6e}"
        values[f"{path}_0"] = f"{intercept:.6e}"
    return string.Template(TEMPLATE.read_text()).substitute(values), point


def _run(params, ratio, name, stop, folder, **options):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sim.compile_osc(folder)
    text, point = deck(params, ratio, name, stop, osdi=osdi, **options)
    sim.run(folder, name, text, [0.0])
    time, (ref, fb, vc, current) = measure.read_table(folder / f"{name}.txt", 4)
    level = params["vlv"] / 2
    return (measure.crossings(time, ref, level), measure.crossings(time, fb, level), point,
            {"time": time, "vc": vc, "isum": current})


def step_response(params, ratio, step_s, cycles, folder, code=None):
    """Reference edge times and feedback-minus-reference offsets (s) over `cycles` reference
    cycles after the reference is advanced by step_s from lock, from the behavioural deck."""
    step_at = 4 * PERIOD
    stop = step_at + (cycles + 0.5) * PERIOD
    ref, fb, _, _ = _run(params, ratio, f"step_n{ratio}", stop, folder, step_s=step_s, step_at=step_at, code=code)
    ref = ref[ref > step_at]
    if len(ref) < cycles:
        raise SimulationError(f"step run gave {len(ref)} reference edges, {cycles} expected")
    ref = ref[:cycles]
    return ref, measure.phase_offsets(ref, fb, PERIOD)


def correction(params, ratio, offset_s, cycles, folder, code=None):
    """Offsets (s) at `cycles` reference edges from lock with the feedback started offset_s late."""
    stop = (cycles + 0.75) * PERIOD
    ref, fb, _, _ = _run(params, ratio, f"offset_n{ratio}", stop, folder,
                         phase0=FIRST_EDGE - offset_s * F_REF, code=code)
    ref = ref[:cycles]
    if len(ref) < cycles:
        raise SimulationError(f"offset run gave {len(ref)} reference edges, {cycles} expected")
    return measure.phase_offsets(ref, fb, PERIOD)
