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
MAX_STEP = 5e-12
LEAD_FAR_NS = 10.0
FIRST_EDGE = -0.25  # cycles at t = 0: both clocks start low and first rise a quarter period in
TEMPLATE = pathlib.Path(__file__).resolve().parent / "loop.spice"


# OPERATING POINT

band_window = fitting.band_window
choosable_bands = fitting.choosable_bands
band_current = fitting.band_current
control_voltage = fitting.control_voltage
operating_point = fitting.operating_point


def local_tuning(params, code, vc, frequency, slope_hz_per_v):
    """A copy of params whose tuning is the line through one measured lock point of the
    transistor ring: at band code and control voltage vc it runs at frequency, with the
    slope slope_hz_per_v against vc. The summing current there is the band current plus the
    gm stage's current at vc plus the mirror's standing current, and the gain is the slope
    over the gm stage's slope at vc; k2 and the supply terms are zero. The ring's lag is
    kept."""
    table = numpy.array(params["iint_table"])
    ring_lag(params)
    if not table[0, 0] <= vc <= table[-1, 0]:
        raise FitError(f"vc {vc:.3f} V is outside the gm stage's table")
    if frequency <= 0 or slope_hz_per_v <= 0:
        raise FitError("frequency and slope must be positive")
    slopes = numpy.gradient(table[:, 1], table[:, 0])
    gm = float(numpy.interp(vc, table[:, 0], slopes))
    if gm <= 0:
        raise FitError(f"gm stage slope {gm:.3g} S at {vc:.3f} V is not positive")
    isum = band_current(params, code) + float(numpy.interp(vc, table[:, 0], table[:, 1])) + params["bands"][code]["iprop"]
    k1 = slope_hz_per_v / gm
    out = dict(params)
    out.update({"f0": frequency - k1 * isum, "k1": k1, "k2": 0.0,
                "i_vdda0": 0.0, "i_vdda_per_isum": 0.0, "i_vlv": 0.0})
    return out


# COMPLIANCE

def compliance_margin(params, ends, ratios=RATIOS):
    """Least reach left beyond the control range, as a share of the summing current, after
    the search calibrates at one temperature end with the target at a band edge and the
    loop is carried to the other end, over both directions, both pin extremes and both
    ratios. ends holds the blocks at each (temperature, pin): the summing current and the
    DAC's share of it against vc at one code, VDDA, and the ring's frequency at one summing
    current. Returns the least margin and the case that gives it.

    At each end the DAC's share of every band scales as it does at the measured code, the
    clamp levels as VDDA, the top of the pump's compliance as the pin, and the ring's
    frequency at every summing current as it does at the measured one."""
    corner_vdda = params["bands"][0]["vdda"]
    states = {}
    for key, end in ends.items():
        vc = numpy.array(end["vc"])
        iint = numpy.array(end["isum"]) - numpy.array(end["dac"])
        code = end["code"]
        band = params["bands"][code]
        vdda = float(numpy.mean(end["vdda"]))
        states[key] = {"vc": vc, "iint": iint, "scale_dac": float(numpy.mean(end["dac"])) / (band["idac"] + band["iprop"]),
                       "scale_f": end["ring_f"] / fitting.tuning_frequency(params, end["ring_isum"]),
                       "vl": params["vl"] * vdda / corner_vdda, "vh": params["vh"] * vdda / corner_vdda,
                       "v_top": params["v_top"] + end["pin"] - params["vdd"], "v_bottom": params["v_bottom"]}
    if not states:
        raise FitError("no temperature end measured")

    def isum_at(state, code, vc):
        band = params["bands"][code]
        return (band["idac"] + band["iprop"]) * state["scale_dac"] + float(numpy.interp(vc, state["vc"], state["iint"]))

    def frequency(state, isum):
        return state["scale_f"] * fitting.tuning_frequency(params, isum)

    worst = None
    temps = sorted({temp for temp, _ in ends})
    pins = sorted({pin for _, pin in ends})
    if len(temps) < 2 or any((temp, pin) not in ends for temp in temps for pin in pins):
        raise FitError("the drift needs both temperature ends at every pin")
    for ratio in ratios:
        target = ratio * F_REF
        for first, second in [(temps[0], temps[-1]), (temps[-1], temps[0])]:
            for pin in pins:
                start, end = states[(first, pin)], states[(second, pin)]
                codes = [code for code in range(len(params["bands"]))
                         if frequency(start, isum_at(start, code, start["vl"])) <= target
                         <= frequency(start, isum_at(start, code, start["vh"]))]
                if not codes:
                    raise FitError(f"no band holds N = {ratio} at {first:g} C and {pin:g} V")
                code = codes[0]
                for edge in ("vl", "vh"):
                    locked = isum_at(start, code, start[edge])
                    wanted = fitting.tuning_current(params, frequency(start, locked) / end["scale_f"])
                    band = params["bands"][code]
                    need = wanted - (band["idac"] + band["iprop"]) * end["scale_dac"]
                    top = float(numpy.interp(end["v_top"], end["vc"], end["iint"]))
                    bottom = float(numpy.interp(end["v_bottom"], end["vc"], end["iint"]))
                    margin = min(top - need, need - bottom) / wanted
                    case = {"ratio": ratio, "from": first, "to": second, "pin": pin, "code": code, "edge": edge,
                            "margin": margin}
                    if worst is None or margin < worst["margin"]:
                        worst = case
    return worst


# LOOP EQUATIONS

def detector_gain(params, path):
    """Small-signal slope of the measured net charge over the pump current, near zero error."""
    detector = params["detector"]
    if "error" in detector:
        raise FitError(f"detector characteristic: {detector['error']}")
    current = detector["icpi"] if path == "integral" else detector["icpp"]
    return detector[path]["slope_small"] / current


def ring_lag(params):
    """Delay and time constant of the ring's response to the summing current."""
    try:
        delay, tau = float(params["ring_delay_s"]), float(params["ring_lag_s"])
    except KeyError as error:
        raise FitError(f"the parameters lack the ring's lag ({error})") from error
    if not (0 <= delay < 1e-6 and 0 <= tau < 1e-6):
        raise FitError(f"ring lag of {tau:.3g} s with {delay:.3g} s delay is out of range")
    return delay, tau


def gains(params, ratio, code, detector=True):
    """Measured gains at the lock point of one band, and zeta, wn and the -3 dB bandwidth.
    zeta is the damping of the second-order loop with the same closed-loop peaking as the
    loop with the ring's lag and the ripple pole; zeta_formula is the plan's formula.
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
    delay, tau = ring_lag(params)
    wn = math.sqrt(k * icpi * gm / (ratio * params["cint"]))
    zeta = k * params["kmir"] * icpp / ratio / (2 * wn)
    values = {"ratio": ratio, "code": code, "isum": isum, "vc": vc, "k": k, "gm": gm, "icpi": icpi,
              "icpp": icpp, "kmir": params["kmir"], "cint": params["cint"], "tau_p": params["tau_p"],
              "ring_lag": tau, "ring_delay": delay, "wn": wn, "zeta_formula": zeta,
              "k_ratio": k * isum / (ratio * F_REF)}
    values["bandwidth"] = bandwidth(values)
    values["peaking_db"] = peaking_db(values)
    values["zeta"] = damping_for_peaking(values["peaking_db"])
    values["undershoot"] = step_undershoot(values)
    values["zeta_step"] = damping_for_undershoot(values["undershoot"])
    values["phase_margin"] = phase_margin(values)
    return values


def _filter(values, s):
    """Both paths of the loop filter as one current per unit of phase error times s^2."""
    return values["icpi"] * values["gm"] / values["cint"] + values["kmir"] * values["icpp"] * s / (1 + s * values["tau_p"])


def open_loop(values, freq):
    """Open-loop gain with the ripple pole and the ring's lag and delay."""
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    ring = numpy.exp(-s * values["ring_delay"]) / (1 + s * values["ring_lag"])
    return values["k"] * ring / values["ratio"] * _filter(values, s) / s ** 2


def phase_margin(values):
    """Least phase margin in degrees over the open loop's unity-gain crossings."""
    freq = LOOP_FREQ
    level = numpy.log(numpy.abs(open_loop(values, freq)))
    crossings = numpy.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(crossings) == 0:
        raise FitError("the open loop does not cross unity gain within the sweep")
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        f = freq[index] * (freq[index + 1] / freq[index]) ** share
        omega = 2 * math.pi * f
        # the double integrator's -180 degrees is taken out before the angle is read
        lead = numpy.angle(_filter(values, 1j * omega))
        margins.append(math.degrees(lead - omega * values["ring_delay"] - math.atan(omega * values["ring_lag"])))
    return float(min(margins))


LOOP_FREQ = numpy.logspace(4, 9, 2001)


def bandwidth(values):
    """Highest frequency at which the closed loop is within 3 dB of its low-frequency gain."""
    freq = LOOP_FREQ
    gain = open_loop(values, freq)
    closed = numpy.abs(gain / (1 + gain))
    above = numpy.nonzero(closed >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(freq) - 1:
        raise FitError("closed-loop gain never falls 3 dB below 1 GHz")
    index = above[-1]
    f0, f1, g0, g1 = freq[index], freq[index + 1], closed[index], closed[index + 1]
    return float(f0 * (f1 / f0) ** ((1 / math.sqrt(2) - g0) / (g1 - g0)))


def peaking_db(values):
    """Largest closed-loop gain in dB over its low-frequency value of 0 dB."""
    gain = open_loop(values, LOOP_FREQ)
    closed = numpy.abs(gain / (1 + gain))
    if closed[0] < 0.99 or closed[-1] > 0.5:
        raise FitError("the closed loop does not pass the band and roll off within the sweep")
    return float(20 * math.log10(closed.max()))


PEAK_X = numpy.logspace(-2, 2, 4001)


def second_order_peaking_db(zeta):
    """Closed-loop peaking of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    x2, d2 = PEAK_X ** 2, 4 * zeta ** 2 * PEAK_X ** 2
    return float(10 * numpy.log10(numpy.max((1 + d2) / ((1 - x2) ** 2 + d2))))


def _zeta_for(reading, value, low, high, what):
    """zeta at which a reading that falls with zeta takes the given value, by bisection."""
    if not reading(high) <= value <= reading(low):
        raise FitError(f"{what} of {value:.3g} is beyond the loop's range")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if reading(middle) > value:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def damping_for_peaking(peak_db, low=0.005, high=20.0):
    """zeta of the second-order loop whose closed-loop peaking is peak_db."""
    return _zeta_for(second_order_peaking_db, peak_db, low, high, "a closed-loop peaking in dB")


# SMALL-STEP DAMPING

def error_step(values, duration, dt):
    """Phase error after a unit reference step, from the loop equations in the time domain
    with the ring's delay taken exactly: times and errors every dt. Zero lag, delay or
    ripple pole leaves that element out."""
    scale = values["k"] / values["ratio"] / F_REF
    integral = values["icpi"] * values["gm"] * F_REF / values["cint"]
    proportional = values["kmir"] * values["icpp"] * F_REF
    tau_p, lag, delay = values["tau_p"], values["ring_lag"], values["ring_delay"]
    if min(tau_p, lag, delay) < 0 or dt <= 0 or duration <= dt:
        raise FitError("time constants must not be negative and the run must hold steps")
    shift = round(delay / dt)
    if delay > 0 and (shift < 2 or abs(shift * dt - delay) > 0.01 * dt):
        raise FitError(f"the ring's delay of {delay:.3g} s must be two or more whole time steps of {dt:.3g} s")
    history = []

    def delayed(index, fraction):
        if shift == 0:
            return None
        back = index - shift
        if back < 0:
            return 0.0
        if fraction == 0:
            return history[back]
        if back + 1 < 0:
            return 0.0
        return history[back] + fraction * (history[back + 1] - history[back])

    def slope(state, late):
        error, inner, prop, ring = state
        prop_now = prop if tau_p > 0 else proportional * error
        control = inner + prop_now
        ring_in = control if late is None else late
        ring_now = ring if lag > 0 else ring_in
        return (-scale * ring_now, integral * error,
                (proportional * error - prop) / tau_p if tau_p > 0 else 0.0,
                (ring_in - ring) / lag if lag > 0 else 0.0)

    def control(state):
        return state[1] + (state[2] if tau_p > 0 else proportional * state[0])

    state = (1.0, 0.0, 0.0, 0.0)
    count = int(math.ceil(duration / dt))
    errors = [1.0]
    for index in range(count):
        history.append(control(state))
        now, half, full = delayed(index, 0), delayed(index, 0.5), delayed(index, 1.0)
        k1 = slope(state, now)
        k2 = slope(tuple(x + dt / 2 * d for x, d in zip(state, k1)), half)
        k3 = slope(tuple(x + dt / 2 * d for x, d in zip(state, k2)), half)
        k4 = slope(tuple(x + dt * d for x, d in zip(state, k3)), full)
        state = tuple(x + dt / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4))
        errors.append(state[0])
    return numpy.arange(count + 1) * dt, numpy.array(errors)


STEP_SPAN = 40  # over wn, the length of the small-step run
STEP_SPAN_MOST = 1280  # over wn; zeta 0.005 leaves 2 % of the step after about 780 / wn
STEP_POINTS = 200  # least time steps per natural period


def step_undershoot(values):
    """How far the phase error swings past zero after a small reference step, as a share of
    the step. The loop is linear here, with the detector's slope near zero, so the share
    holds for any step within the detector's linear range."""
    period = 2 * math.pi / values["wn"]
    # a time constant under a two-thousandth of the natural period changes nothing here
    loop = {key: (0.0 if 0 <= values[key] < period / 2000 else values[key])
            for key in ("ring_lag", "tau_p", "ring_delay")}
    loop = {**values, **loop}
    dt = min([period / STEP_POINTS] + [loop[key] / 8 for key in ("ring_lag", "tau_p") if loop[key] > 0])
    if loop["ring_delay"] > 0:
        dt = loop["ring_delay"] / max(2, math.ceil(loop["ring_delay"] / dt))
    # A lightly damped loop rings for about 4 / (zeta wn): the run is doubled until the
    # step has died away, so that its deepest swing is seen, up to the span that zeta 0.005
    # needs; a loop that still rings then, or grows, has no reading.
    span = STEP_SPAN
    while True:
        _, errors = error_step(loop, span / values["wn"], dt)
        if numpy.all(numpy.isfinite(errors)) and abs(errors[-1]) <= 0.02:
            return float(max(-errors.min(), 0.0))
        if span >= STEP_SPAN_MOST or not numpy.all(numpy.isfinite(errors)):
            raise FitError(f"the small step leaves {errors[-1]:.1%} of itself after {span} / wn")
        span *= 2


def second_order_undershoot(zeta):
    """Undershoot of the phase error of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    after a step, as a share of the step: the least of s / (s^2 + 2 zeta s + 1) in time."""
    t = numpy.linspace(0, 10 / min(zeta, 1) + 4 * zeta, 20001)
    if zeta < 1:
        wd = math.sqrt(1 - zeta ** 2)
        error = numpy.exp(-zeta * t) * (numpy.cos(wd * t) - zeta / wd * numpy.sin(wd * t))
    elif zeta == 1:
        error = (1 - t) * numpy.exp(-t)
    else:
        root = math.sqrt(zeta ** 2 - 1)
        fast, slow = -zeta - root, -zeta + root
        error = (fast * numpy.exp(fast * t) - slow * numpy.exp(slow * t)) / (fast - slow)
    return float(-error.min())


def damping_for_undershoot(undershoot, low=0.005, high=20.0):
    """zeta of the type-II loop whose small-step phase error undershoots by the same share."""
    return _zeta_for(second_order_undershoot, undershoot, low, high, "a small-step undershoot")


def damping_span(rows):
    """Lesser and greater damping over the rows, each row read both from its small-step
    undershoot and from its closed-loop peaking."""
    if not rows:
        raise FitError("no loop to read the damping of")
    readings = [value for row in rows for value in (row["zeta_step"], row["zeta"])]
    return min(readings), max(readings)


def linear_step(values, step, cycles, steps_per_cycle=50):
    """Feedback-minus-reference offset at each reference edge after a reference phase step,
    from the continuous loop equations (positive: feedback late). The ring's delay enters
    as a first-order Pade section."""
    scale = values["k"] / values["ratio"] / F_REF
    delay, lag = values["ring_delay"], values["ring_lag"]
    shortest = min([value for value in (delay / 2, lag, values["tau_p"]) if value > 0], default=PERIOD)
    steps_per_cycle = max(steps_per_cycle, math.ceil(2 * PERIOD / shortest))
    dt = PERIOD / steps_per_cycle

    def slope(state):
        error, vc, iprop, pade, lagged = state
        control = values["gm"] * vc + iprop
        delayed = 2 * pade - control if delay > 0 else control
        ring = (delayed - lagged) / lag if lag > 0 else 0.0
        return numpy.array([-scale * (lagged if lag > 0 else delayed),
                            values["icpi"] * error * F_REF / values["cint"],
                            (values["kmir"] * values["icpp"] * error * F_REF - iprop) / values["tau_p"],
                            (control - pade) * 2 / delay if delay > 0 else 0.0,
                            ring])

    state = numpy.array([step, 0.0, 0.0, 0.0, 0.0])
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

def osc_model_card(params, ratio, phase0=0.0, name="osc", lag=False, sharpness=SHARPNESS):
    """The .model line of pll_osc fitted at this corner, its phase kept relative to ratio x fref.
    lag=True gives the oscillator the ring's own delay and lag; the deck of this module
    carries them outside the oscillator instead. sharpness sets the feedback edge."""
    delay, tau = ring_lag(params) if lag else (0.0, 0.0)
    return (f".model {name} pll_osc f0={params['f0']:.6e} k1={params['k1']:.6e} k2={params['k2']:.6e} "
            f"f_nominal={ratio * F_REF:.6e} r_sense=1 i_vdda0={params['i_vdda0']:.6e} "
            f"i_vdda_per_isum={params['i_vdda_per_isum']:.6e} i_vlv={params['i_vlv']:.6e} "
            f"ring_delay={delay:.4e} ring_lag={tau:.4e} sharpness={sharpness:.4g} phase0={phase0:.6f}")


def _table(points, current):
    """pwl pairs of the normalised slope against pulse length in ns, flat beyond the ends."""
    pairs = [] if points[0][0] <= 0 else [(0.0, points[0][1] / current)]
    pairs += [(length * 1e9, slope / current) for length, slope in points]
    pairs.append((LEAD_FAR_NS, points[-1][1] / current))
    return ", ".join(f"{x:.5g}, {y:.5g}" for x, y in pairs)


def detector_tables(params):
    """pwl tables of the detector's slope for each pump and sign, each over the current
    that the deck multiplies it by, taken at the detector run's summing current.

    The measured charge already holds the difference between a pump's up and down
    currents, so each sign is normalised by its own pump line; a common mean would count
    that difference twice (4 % each way for the proportional pump at tt)."""
    detector = params["detector"]
    at = detector["isum"]
    tables = {}
    for key, path, pump in [("lead_table", "integral", "icpi_up"), ("lag_table", "integral", "icpi_dn"),
                            ("lead_table_p", "proportional", "icpp_up"), ("lag_table_p", "proportional", "icpp_dn")]:
        current = fitting.pump_current(params, pump, at)
        if current <= 0:
            raise FitError(f"{pump} carries no current at the detector run's {at * 1e6:.1f} uA")
        side = detector[path]["lead" if key.startswith("lead") else "lag"]
        tables[key] = _table(side, current)
    return tables


def reference_shift(step_s=0.0, step_at=0.0, advances=None):
    """The reference's phase shift in cycles, as an expression of time, and its description.

    advances: seconds by which each reference edge from the second on comes early. Each
    change is made over an eighth of a period around the middle of the low half before
    its edge, where the reference is flat."""
    if advances is None:
        return f"{step_s * F_REF:.8e} * u(time - {step_at:.6e})", f"{step_s:.4e} s at {step_at:.6e} s"
    if step_s:
        raise FitError("a step and a list of advances cannot be combined")
    points = [(0.0, 0.0)]
    for edge, advance in enumerate(advances, start=1):
        middle = (edge - 0.25 - FIRST_EDGE) * PERIOD
        points += [(middle - PERIOD / 16, points[-1][1]), (middle + PERIOD / 16, advance * F_REF)]
    points.append((points[-1][0] + PERIOD, points[-1][1]))
    return "pwl(time, " + ", ".join(f"{t:.6e}, {v:.8e}" for t, v in points) + ")", "the dividers' measured drift"


def deck(params, ratio, name, stop, step_s=0.0, step_at=0.0, phase0=FIRST_EDGE, code=None, osdi=None,
         advances=None):
    point = operating_point(params, ratio, code)
    detector = params["detector"]
    if "error" in detector:
        raise FitError(f"detector characteristic: {detector['error']}")
    band = params["bands"][point["code"]]
    delay, tau = ring_lag(params)
    shift, about = reference_shift(step_s, step_at, advances)
    values = {
        "ratio": ratio, "code": point["code"], "name": name, "vlv": f"{params['vlv']:.4g}",
        "half": f"{params['vlv'] / 2:.4g}", "sharpness": SHARPNESS, "f_ref": f"{F_REF:.8e}", "first": FIRST_EDGE,
        "shift": shift, "shift_about": about,
        "reset_s": f"{RESET_S:.3g}",
        **detector_tables(params),
        "cint": f"{params['cint']:.5e}", "vl": f"{params['vl']:.4f}", "vh": f"{params['vh']:.4f}",
        "v_top": f"{params['v_top']:.4f}", "v_top_near": f"{params['v_top'] - 0.05:.4f}",
        "v_bottom": f"{params['v_bottom']:.4f}", "v_bottom_near": f"{params['v_bottom'] + 0.05:.4f}",
        "gm_table": ", ".join(f"{v:.5g}, {i:.6e}" for v, i in params["iint_table"]),
        "kmir": f"{params['kmir']:.5g}", "ipre": f"{band['iprop'] / params['kmir']:.6e}",
        "c_ripple": f"{params['tau_p'] / 1e3:.5e}", "i_band": f"{band_current(params, point['code']):.6e}",
        "vdda": f"{band['vdda']:.4f}", "nsel": f"{params['vlv'] if ratio == 20 else 0.0:.4g}",
        "osc_card": osc_model_card(params, ratio, phase0), "vc_start": f"{point['vc']:.5f}",
        "osdi": str(osdi), "stop": f"{stop:.6e}", "max_step": f"{MAX_STEP:.3g}",
        "ring_delay": f"{max(delay, 1e-12):.4e}", "c_lag": f"{max(tau, 1e-12) / 1e3:.5e}",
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


def correction(params, ratio, offset_s, cycles, folder, code=None, drift=None):
    """Offsets (s) at `cycles` reference edges from lock with the feedback started offset_s late.
    drift: the dividers' delay at each feedback edge from its value at the first, carried
    by moving the reference edges the other way."""
    stop = (cycles + 0.75) * PERIOD
    advances = None
    if drift is not None:
        if len(drift) < cycles or drift[0] != 0:
            raise FitError("the drift must start at zero and cover every cycle")
        advances = list(drift[1:cycles])
    ref, fb, _, _ = _run(params, ratio, f"offset_n{ratio}", stop, folder,
                         phase0=FIRST_EDGE - offset_s * F_REF, code=code, advances=advances)
    ref = ref[:cycles]
    if len(ref) < cycles:
        raise SimulationError(f"offset run gave {len(ref)} reference edges, {cycles} expected")
    return measure.phase_offsets(ref, fb, PERIOD)
