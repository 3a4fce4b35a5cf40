"""Loop model parameters measured on the blocks at one corner, and the fits behind them."""
import concurrent.futures
import fcntl
import hashlib
import json
import math
import pathlib
import re
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import sim  # noqa: E402
from model.sim import SimulationError  # noqa: E402

sys.path.insert(0, str(sim.ROOT / "benches"))
import measure  # noqa: E402

F_REF = 156.25e6
PERIOD = 1 / F_REF
CODES = 32
CONTROL_PORTS = ["b4", "b3", "b2", "b1", "b0", "nsel", "clamp_lo", "clamp_hi", "cp_en", "settle"]
PUMP_NETS = ["iup", "iupb", "idn", "idnb", "pup", "pupb", "pdn", "pdnb"]
DETECTOR_ERRORS_PS = [-300, -100, -30, 30, 100, 300]
RING_SETTLE = 0.8e-9
RING_RUN = 1.4e-9
RING_STEP = 5e-12
RING_LAG_SHARE = 0.05  # step of the summing current in the lag run
RING_LAG_RUN = 18e-9
RING_LAG_STEP = 10e-12
RING_LAG_EDGE = 50e-12


class FitError(ValueError):
    pass


# FITS

def _clean(*arrays, least=2):
    out = []
    for array in arrays:
        try:
            values = numpy.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"not numbers: {error}") from error
        if values.ndim != 1 or not numpy.all(numpy.isfinite(values)):
            raise FitError("values must be a finite 1-D list")
        out.append(values)
    if any(len(values) != len(out[0]) for values in out):
        raise FitError("lists of unequal length")
    if len(out[0]) < least:
        raise FitError(f"{len(out[0])} points, at least {least} needed")
    return out


def fit_tuning(isum, freq):
    """f = f0 + k1 isum + k2 isum^2 from ring points, in any order."""
    isum, freq = _clean(isum, freq, least=3)
    order = numpy.argsort(isum)
    isum, freq = isum[order], freq[order]
    if numpy.any(numpy.diff(isum) <= 0):
        raise FitError("two ring points share one summing current")
    if numpy.any(numpy.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("ring frequency does not rise with the summing current")
    k2, k1, f0 = numpy.polyfit(isum, freq, 2)
    slope = k1 + 2 * k2 * isum
    if numpy.any(slope <= 0):
        raise FitError("fitted gain is not positive over the measured span")
    return {"f0": float(f0), "k1": float(k1), "k2": float(k2),
            "isum_min": float(isum[0]), "isum_max": float(isum[-1])}


def tuning_frequency(tuning, isum):
    return tuning["f0"] + tuning["k1"] * isum + tuning["k2"] * isum ** 2


def tuning_gain(tuning, isum):
    return tuning["k1"] + 2 * tuning["k2"] * isum


def tuning_current(tuning, freq):
    """Summing current at which the fitted ring runs at freq (the rising root)."""
    f0, k1, k2 = tuning["f0"], tuning["k1"], tuning["k2"]
    if abs(k2) < 1e-30:
        return (freq - f0) / k1
    disc = k1 ** 2 - 4 * k2 * (f0 - freq)
    if disc < 0:
        raise FitError(f"{freq / 1e9:.3f} GHz is beyond the fitted tuning curve")
    return (-k1 + math.sqrt(disc)) / (2 * k2)


def fit_line(x, y):
    """Least-squares y = a x + b, with the rms residual as a share of the span of y."""
    x, y = _clean(x, y, least=2)
    if numpy.ptp(x) <= 0:
        raise FitError("all points at one abscissa")
    a, b = numpy.polyfit(x, y, 1)
    residual = float(numpy.sqrt(numpy.mean((y - (a * x + b)) ** 2)))
    return float(a), float(b), residual


def fit_mirror(i_in, i_out):
    """Small-signal current gain of a mirror from two or more steady points."""
    a, _, _ = fit_line(i_in, i_out)
    if a <= 0:
        raise FitError(f"mirror gain {a:.3g} is not positive")
    return a


def fit_pole(time, value, start):
    """Time constant of a first-order step response that begins at start."""
    time, value = _clean(time, value, least=4)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not increase")
    before = value[time <= start]
    after = value[time > start]
    if len(before) == 0 or len(after) < 3:
        raise FitError("step start outside the record")
    initial, final = before[-1], after[-1]
    if abs(final - initial) <= 1e-3 * max(abs(final), abs(initial), 1e-30):
        raise FitError("no step in the record")
    share = (value - initial) / (final - initial)
    late = time[(time > start) & (share >= 1 - math.exp(-1))]
    if len(late) == 0:
        raise FitError("response does not reach 63 % of its step")
    index = numpy.nonzero(time == late[0])[0][0]
    t0, t1, s0, s1 = time[index - 1], time[index], share[index - 1], share[index]
    crossing = t0 + (1 - math.exp(-1) - s0) * (t1 - t0) / (s1 - s0)
    return float(crossing - start)


LAG_DELAYS = 41
LAG_TAUS = 41


def _lag_shape(time, start, delay, tau):
    late = numpy.clip(time - start - delay, 0.0, None)
    return 1.0 - numpy.exp(-late / tau)


def _lag_residual(time, value, start, delay, tau):
    shape = _lag_shape(time, start, delay, tau)
    return float(numpy.sqrt(numpy.mean((shape - value) ** 2)))


LAG_TAIL = 0.1  # share of the record after the step that gives the final value


def fit_lag(time, value, start):
    """First-order lag with a pure delay, value = base + step (1 - exp(-(t - start - delay) / tau))
    after start, from samples of a response to a step at start (for the ring, its frequency
    period by period at each period's middle). Returns tau, delay, base, step and the rms
    residual.

    The base is the mean before the step and the final value the mean over the last
    LAG_TAIL of the record, since the ring overshoots a little and settles, and a free final
    value then lengthens tau. Delay and tau come from a grid search, refined once."""
    time, value = _clean(time, value, least=8)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not increase")
    before, after = time <= start, time > start
    if before.sum() < 2 or after.sum() < 10:
        raise FitError("the record needs two samples before the step and ten after it")
    span = float(time[-1] - start)
    base = float(numpy.mean(value[before]))
    tail = time >= time[-1] - LAG_TAIL * span
    step = float(numpy.mean(value[tail])) - base
    if abs(step) <= 1e-4 * max(abs(base), 1e-30) or abs(step) <= 5 * numpy.std(value[before]):
        raise FitError("no step in the record")
    share = (value - base) / step
    spacing = float(numpy.median(numpy.diff(time)))
    delays = numpy.linspace(0.0, 0.6 * span, LAG_DELAYS)
    taus = numpy.geomspace(spacing / 4, span, LAG_TAUS)
    best = None
    for _ in range(2):
        for delay in delays:
            for tau in taus:
                residual = _lag_residual(time, share, start, delay, tau)
                if best is None or residual < best[0]:
                    best = (residual, delay, tau)
        delay_step, tau_ratio = delays[1] - delays[0], (taus[1] / taus[0])
        delays = numpy.clip(numpy.linspace(best[1] - delay_step, best[1] + delay_step, LAG_DELAYS), 0.0, None)
        taus = numpy.geomspace(best[2] / tau_ratio, best[2] * tau_ratio, LAG_TAUS)
    residual, delay, tau = best
    if residual > 0.1:
        raise FitError(f"a first-order lag leaves {residual:.0%} of the step rms")
    if delay + 2.5 * tau > (1 - LAG_TAIL) * span:
        raise FitError(f"the record of {span * 1e9:.1f} ns does not settle within the delay and 2.5 time constants")
    return {"tau": float(tau), "delay": float(delay), "base": base, "step": step, "residual": residual * abs(step)}


def first_order(time, value, taus):
    """value through first-order low-passes of each time constant in taus, from rest, with
    value taken as linear between samples. One row per time constant."""
    taus = numpy.asarray(taus, dtype=float)[:, None]
    out = numpy.zeros((taus.shape[0], len(time)))
    state = numpy.zeros(taus.shape[0])
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        # expm1 keeps the share taken in by very short steps exact
        taken = -numpy.expm1(-step / taus[:, 0])
        slope = (value[index] - value[index - 1]) / step
        state = (1 - taken) * state + value[index] - (1 - taken) * value[index - 1] - slope * taus[:, 0] * taken
        out[:, index] = state
    return out


PULSED_TAUS = numpy.geomspace(1e-9, 100e-9, 81)
PULSED_RESIDUAL = 0.15  # rms share of the response's span


def fit_pulsed_gain(time, drive, response, start):
    """Gain and time constant of a first-order path from a record of the current pulses
    that drive it and the current it returns: response - its mean before start = gain x
    the drive through a pole. Returns gain, tau and the rms residual."""
    time, drive, response = _clean(time, drive, response, least=20)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not increase")
    before = time < start
    if before.sum() < 2 or (~before).sum() < 10:
        raise FitError("the record needs samples on both sides of its start")
    change = response - float(numpy.mean(response[before]))
    span = float(numpy.ptp(change))
    if not numpy.any(drive != 0) or span <= 0:
        raise FitError("no drive or no response in the record")
    filtered = first_order(time, drive, PULSED_TAUS)
    weights = numpy.gradient(time)
    power = (filtered ** 2 * weights).sum(axis=1)
    if not numpy.all(power > 0):
        raise FitError("the drive leaves no trace through the pole")
    gains = (filtered * change * weights).sum(axis=1) / power
    residuals = numpy.sqrt(((gains[:, None] * filtered - change) ** 2 * weights).sum(axis=1) / weights.sum())
    best = int(numpy.argmin(residuals))
    if best in (0, len(PULSED_TAUS) - 1):
        raise FitError(f"the time constant runs to the end of its range at {PULSED_TAUS[best]:.3g} s")
    if gains[best] <= 0:
        raise FitError(f"gain {gains[best]:.3g} is not positive")
    if residuals[best] > PULSED_RESIDUAL * span:
        raise FitError(f"a first-order path leaves {residuals[best] / span:.0%} of the response rms")
    return {"gain": float(gains[best]), "tau": float(PULSED_TAUS[best]), "residual": float(residuals[best])}


def fit_detector(errors, charges):
    """Net charge per cycle against phase error: offset, slopes near zero and at large error,
    and the slope as a table of the pulse length for each sign."""
    errors, charges = _clean(errors, charges, least=5)
    order = numpy.argsort(errors)
    errors, charges = errors[order], charges[order]
    if numpy.any(numpy.diff(errors) <= 0):
        raise FitError("repeated phase errors")
    if errors[0] >= 0 or errors[-1] <= 0:
        raise FitError("errors must span both signs")
    offset = float(numpy.interp(0.0, errors, charges))
    slopes = numpy.diff(charges) / numpy.diff(errors)
    if numpy.any(slopes <= 0):
        raise FitError("net charge does not rise with the phase error")
    zero = int(numpy.searchsorted(errors, 0.0))
    inner = (charges[zero] - charges[zero - 1]) / (errors[zero] - errors[zero - 1])
    if errors[zero] == 0 and zero + 1 < len(errors):
        inner = (charges[zero + 1] - charges[zero - 1]) / (errors[zero + 1] - errors[zero - 1])
    outer = (charges[-1] - charges[0]) / (errors[-1] - errors[0])
    middles = 0.5 * (errors[1:] + errors[:-1])
    # the interval across zero belongs to both signs, at a pulse length of zero
    lead = [(abs(float(m)), float(s)) for m, s in zip(middles, slopes) if m >= 0]
    lag = [(abs(float(m)), float(s)) for m, s in zip(middles, slopes) if m <= 0][::-1]
    if not lead or not lag:
        raise FitError("no slope on one side of zero")
    return {"offset_c": offset, "slope_small": float(inner), "slope_large": float(outer),
            "lead": lead, "lag": lag}


def _sorted(x, y):
    order = numpy.argsort(x)
    return x[order], y[order]


def rising_span(values):
    """First and last index of the longest run over which values rise strictly."""
    values, = _clean(values, least=3)
    best, start = (0, 0), 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] <= values[index - 1]:
            if index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = index
    if best[1] - best[0] < 2:
        raise FitError("the values do not rise over three points")
    return best


def span_where(x, y, low, high):
    """Range of x over which y stays within [low, high] around the middle of the record."""
    x, y = _clean(x, y, least=3)
    inside = (y >= low) & (y <= high)
    if not numpy.any(inside):
        raise FitError("no point within the bounds")
    return float(x[inside].min()), float(x[inside].max())


# DECKS

BANDGAP_RAMP = 2e-6
BANDGAP_RUN = 8e-6


def bandgap_nodeset(header, netlist, folder, vdd, cpu):
    """.nodeset lines for the bandgap's inner nodes, from its own start-up transient.

    The core's operating point from scratch can fall into the off state of the npn core.
    The bandgap alone starts reliably from a ramped supply, and with its state given the
    core's solver keeps it."""
    body = re.search(r"^\.subckt\s+bgr\b.*?^\.ends.*?$", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError("netlist lacks bgr")
    lines = ["PLL bandgap start-up", header.rstrip(), body.group(0), "",
             f"vdda vdda 0 pwl(0 0 {BANDGAP_RAMP:.3g} {vdd - 0.12:.4f})",
             # the settle bypass lets the output filters follow the start-up within the run
             "vsettle settle 0 1.2"]
    # the bias outputs sink into mirror diodes in the core; 60 kohm stands in for them
    lines += [f"rib{index} ib{index} 0 60k" for index in range(5)]
    lines += ["xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr", "", ".option method=trap", ".control",
              f"tran 10n {BANDGAP_RUN:.3g}", "set filetype=ascii", "write bandgap.raw", "quit", ".endc", ".end"]
    sim.run(pathlib.Path(folder), "bandgap", "\n".join(lines) + "\n", cpu)
    voltages = sim.read_raw_voltages(pathlib.Path(folder) / "bandgap.raw")
    inner = {name: value for name, value in voltages.items() if re.fullmatch(r"xbgr\.[^.]+", name)}
    if not inner:
        raise SimulationError("the bandgap run has no inner nodes")
    return sim.held(inner, card=".nodeset")


def _top(title, header, netlist, deck, vdd, controls, drives=True):
    lines = [title, header.rstrip(), netlist.rstrip(), ""]
    lines += ["* PIN AND PACKAGE", "vpin pin 0 {vdd}", "rpkg pin pinl 0.2", "lpkg pinl vdd18 0.5n",
              "vvss vss 0 0", "", "* CONTROL BITS through 1 kohm"]
    for port in CONTROL_PORTS:
        lines.append(f"v{port} {port}s 0 {controls.get(port, 0.0):.4g}")
        lines.append(f"r{port} {port}s {port} 1k")
    if drives:
        lines += ["", "* PUMP DRIVES, idle detector outputs through 1 kohm"]
        for net in PUMP_NETS:
            level = vdd if net.endswith("b") else 0.0
            lines.append(f"v{net} {net}s 0 {level:.4g}")
            lines.append(f"r{net} {net}s {net} 1k")
    if "xbuf" in deck.keep:
        lines += ["", "* LOADS", "cloadp outp 0 200f", "cloadn outn 0 200f"]
    lines += [""] + deck.lines()
    # A tera-ohm on every node lets the solver through the disabled pumps' floating nodes.
    lines += ["", f".option {sim.SOLVERS[0]}"]
    return lines


def _subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"netlist lacks {name}")
    return match.group(1)


def _split_pumps(deck):
    for port in ["up", "upb", "dn", "dnb"]:
        deck.rename("xcpi", port, "i" + port)
        deck.rename("xcpp", port, "p" + port)


SUMMING_PROBES = [("xdac", "isum", "a_dac"), ("xlfi", "isum", "a_int"), ("xlfp", "isum", "a_prop"),
                  ("xrbias", "isum", "a_sum"), ("xdac", "ipre", "a_pre"), ("xrbias", "icpi", "a_bci"),
                  ("xrbias", "icpp", "a_bcp"), ("xcpi", "vc", "a_cpi"), ("xcpp", "vprop", "a_cpp")]
SUPPLY_PROBES = [("xrbias", "vdda", "a_vrb"), ("xring", "vdda", "a_vrg"), ("xdiv4", "vdda", "a_vd4"),
                 ("xconv", "vdda", "a_vcv"), ("xconv", "vlv", "a_lcv"), ("xdiv45", "vlv", "a_l45")]
PUMP_STATES = ["iup", "idn", "pup", "pdn"]
BAND_CODES = [0, 1, 3, 7, 15, 31, 16]  # one bit more each, then the middle band
PUMP_CODES = [0, 31]
HI_CODE = 16
START_HOLD = 40e-9
BAND_HOLD = 100e-9
PUMP_HOLD = 100e-9
PULSE = 100e-9
# The returns to a clamp and the pump's free ramps move vc on Cint, so they take 2.5 times
# as long as they did with Cint at 10.5 pF (Cint is now 23.9 pF).
RETURN_HOLD = 875e-9
HI_HOLD = 1.0e-6
RAMP_UP = 2.25e-6
RAMP_DOWN = 3.25e-6
EDGE = 1e-9
CODE_EDGE = 20e-9
SAMPLE = 20e-9
SEARCH_STEP = 5e-9
RAMP_SKIP = 50e-9  # start of each ramp left out
COMPLIANCE = 0.9  # share of its current at which the pump leaves compliance


def schedule(vdd, vlv):
    """Segments of the search transient as (name, duration, levels); a level not named
    keeps its rest value. The codes of BAND_CODES at the low clamp with each pump held on at
    the lowest and the highest code, the free ramps of vc at the highest code, then the
    middle band at the high clamp and a pulse on the proportional path."""
    rest = {"iup": 0.0, "iupb": vdd, "idn": 0.0, "idnb": vdd, "pup": 0.0, "pupb": vdd, "pdn": 0.0, "pdnb": vdd,
            "nsel": vlv, "clamp_lo": 0.0, "clamp_hi": 0.0, "cp_en": vlv, "settle": 0.0}
    segments = []

    def add(name, duration, code, **levels):
        state = dict(rest)
        state.update({f"b{bit}": (vlv if (code >> bit) & 1 else 0.0) for bit in range(5)})
        for pump in PUMP_STATES:
            if levels.pop(pump, False):
                state.update({pump: vdd, pump + "b": 0.0})
        state.update(levels)
        segments.append((name, duration, state))

    # The operating point is solved at code 0 with the pumps disabled, because at other
    # codes or with the pumps enabled it does not converge at every corner. The code then
    # rises one bit at a time, since a step of every bit at once stops the bandgap's npn at
    # a time step of 1e-21 s. The ramps run at the highest code, where the pump is fastest.
    add("start", START_HOLD, 0, clamp_lo=vlv, cp_en=0.0)
    for code in BAND_CODES:
        if code == HI_CODE:
            add(f"band lo {code}", RETURN_HOLD, code, clamp_lo=vlv)
            break
        add(f"band lo {code}", BAND_HOLD, code, clamp_lo=vlv)
        if code in PUMP_CODES:
            for pump in PUMP_STATES:
                add(f"pump {pump} {code}", PUMP_HOLD, code, clamp_lo=vlv, **{pump: True})
        if code == PUMP_CODES[-1]:
            add("ramp up", RAMP_UP, code, iup=True)
            add("ramp down", RAMP_DOWN, code, idn=True)
    add(f"band hi {HI_CODE}", HI_HOLD, HI_CODE, clamp_hi=vlv)
    add("prop pup", PULSE, HI_CODE, clamp_hi=vlv, pup=True)
    return segments


def _pwl(segments, port, edge=EDGE):
    points, time = [], 0.0
    for _, duration, state in segments:
        value = state[port]
        if points and points[-1][1] != value:
            points.append((time + edge, value))
        elif not points:
            points.append((0.0, value))
        time += duration
        points.append((time, value))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


SEARCH_SAVES = {"isum": "i(va_sum)", "idac": "-i(va_dac)", "iint": "-i(va_int)", "iprop": "-i(va_prop)",
                "ipre": "i(va_pre)", "ibci": "i(va_bci)", "ibcp": "i(va_bcp)", "icpi": "-i(va_cpi)",
                "icpp": "-i(va_cpp)", "vc": "v(vc)", "vprop": "v(vprop)", "vdda": "v(vdda)",
                "vtail": "v(vtail)", "vload": "v(vload)"}


def search_deck(header, netlist, core, vdd, vlv, nodeset=""):
    """One transient of the core without the ring and dividers, stepped as the band search
    steps it, with ammeters on the summing node, the pumps and the loop filter."""
    deck = sim.Deck(core, ["xldo", "xshunt", "xrcp", "xccp", "xbgr", "xdac", "xrbias",
                           "xcpi", "xcpp", "xlfi", "xlfp"])
    _split_pumps(deck)
    for instance, node, tag in SUMMING_PROBES:
        deck.probe(instance, node, tag)
    segments = schedule(vdd, vlv)
    stop = sum(duration for _, duration, _ in segments)
    lines = ["PLL search transient", header.rstrip(), netlist.rstrip(), ""]
    lines += ["* PIN AND PACKAGE", "vpin pin 0 {vdd}", "rpkg pin pinl 0.2", "lpkg pinl vdd18 0.5n",
              "vvss vss 0 0", "", "* CONTROL BITS AND DETECTOR OUTPUTS through 1 kohm"]
    for port in CONTROL_PORTS + PUMP_NETS:
        edge = CODE_EDGE if re.fullmatch(r"b\d", port) else EDGE
        lines.append(f"v{port} {port}s 0 {_pwl(segments, port, edge)}")
        lines.append(f"r{port} {port}s {port} 1k")
    lines += [""] + deck.lines()
    lines += ["", "* START", nodeset.rstrip(), f".ic v(vcp)={vdd - 0.02:.4g}"]
    lines += ["", f".option method=trap {sim.SOLVERS[0]}", "", ".control", "op", "set filetype=ascii", "write op.raw",
              "set wr_singlescale", "set wr_vecnames", f"tran 1n {stop:.6e} 0 {SEARCH_STEP:.3g}"]
    lines += [f"let m_{key} = {expression}" for key, expression in SEARCH_SAVES.items()]
    lines += ["wrdata search.txt " + " ".join(f"m_{key}" for key in SEARCH_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", segments


RING_SAVES = {"isum": "i(va_sum)", "ring": "i(va_vrb) + i(va_vrg)", "div_vdda": "i(va_vd4) + i(va_vcv)",
              "div_vlv": "i(va_lcv) + i(va_l45)", "vdda": "v(vdda)", "vlv": "v(vlv)", "ring_out": "v(o1p) - v(o1n)"}


def start_lines(netlist, vdd, vlv, nodeset, dividers=True):
    """Nodeset and .ic lines that lead the core's operating point: the bandgap's start-up,
    the detector's dynamic nodes precharged, each divider latch set and VCP near its value.
    The detector's reset loop and the latches have two DC states each, and the solver
    finds neither from scratch."""
    lines = [nodeset.rstrip(), f".ic v(vcp)={vdd - 0.02:.4g}"]
    if re.search(r"^\.subckt\s+pfd\b", netlist, re.MULTILINE | re.IGNORECASE):
        body = _subckt_body(netlist, "pfd")
        held = {"rst": 0.0, "rx": vlv, "fx": vlv}
        lines += [f".ic v(xpfd.{node})={level:.4g}" for node, level in held.items() if re.search(rf"\b{node}\b", body)]
    if not dividers:
        return "\n".join(lines) + "\n"
    high, low = vdd - 0.12, vdd - 0.52
    body = _subckt_body(netlist, "cml_div4")
    for node in ("m1", "s1", "m2"):
        if re.search(rf"\b{node}p\b", body):
            lines.append(f".ic v(xdiv4.{node}p)={high:.3f} v(xdiv4.{node}n)={low:.3f}")
    lines.append(f".ic v(d4p)={high:.3f} v(d4n)={low:.3f}")
    body = _subckt_body(netlist, "tspc_div45")
    lines += [f".ic v(xdiv45.{node})=0" for node in ("q1", "q2", "q3") if re.search(rf"\b{node}\b", body)]
    return "\n".join(lines) + "\n"


RING_SHARES = [0.1, 0.5, 0.9]  # of the summing current's span over the bands
RING_LAG_INDEX = 1


def ring_currents(params):
    """Summing currents of the ring runs, spread over the span of every band's clamp window."""
    low = min(band["isum_lo"] for band in params["bands"])
    high = max(band["isum_hi"] for band in params["bands"])
    return [low + share * (high - low) for share in RING_SHARES]


def ring_deck(header, netlist, core, vdd, vlv, isum, bias, nodeset="", step=0.0):
    """The ring with its bias, buffer and divider chain on the regulator, free running at
    one summing current; bias holds vtail and vload from the search at that current. With
    step, the current rises by that share after RING_SETTLE + RING_RUN and the run goes on
    for RING_LAG_RUN with a time step of at most RING_LAG_STEP."""
    deck = sim.Deck(core, ["xldo", "xrcp", "xccp", "xbgr", "xrbias", "xring", "xbuf",
                           "xdiv4", "xconv", "xdiv45", "xcpi", "xcpp"])
    _split_pumps(deck)
    for instance, node, tag in [("xrbias", "isum", "a_sum")] + SUPPLY_PROBES:
        deck.probe(instance, node, tag)
    lines = _top("PLL ring against the summing current", header, netlist, deck, vdd, {"nsel": vlv})
    # The summing node is fed by a current, as in the range bench. The DAC's operating
    # point at most codes does not converge with the ring in the deck, and a code step in
    # the transient takes 100 ns to settle.
    source = f"{isum:.6e}"
    stop, most = RING_SETTLE + RING_RUN + RING_STEP / 2, RING_STEP
    if step:
        at = RING_SETTLE + RING_RUN
        source = f"pwl(0 {isum:.6e} {at:.6e} {isum:.6e} {at + RING_LAG_EDGE:.6e} {isum * (1 + step):.6e})"
        # The run ends 0.1 ns past its record, since a stop at 22.2025 ns failed at tt with a
        # time step too small in cml2cmos at the last point.
        stop = at + RING_LAG_RUN + 0.1e-9
        most = RING_LAG_STEP
    lines += ["* SUMMING CURRENT, AND A DIODE FOR THE DAC's REFERENCE INPUT", f"iband vdda isum {source}", "rband vdda isum 1meg",
              "xib0 ib0 ib0 vss vss sg13_lv_nmos w=2u l=1u", ""]
    # The 1.2 V rail comes from the corner's vlv through the regulator's output resistance,
    # as in the other divider benches; with the shunt regulator in the deck, driving the rail
    # or not, the core's operating point does not converge.
    lines += ["* 1.2 V RAIL", f"vvlv vlvs 0 {vlv:.4g}", "rvlv vlvs vlv 2", ""]
    lines += ["* START", "ikick o1p 0 pulse(0 200u 20p 20p 20p 60p)", start_lines(netlist, vdd, vlv, nodeset),
              f".nodeset v(vtail)={bias[0]:.5g} v(vload)={bias[1]:.5g}"]
    lines += [".option method=trap", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {most:.3g}"]
    lines += [f"let m_{key} = {expression}" for key, expression in RING_SAVES.items()]
    lines += ["wrdata ring.txt " + " ".join(f"m_{key}" for key in RING_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DETECTOR_SAVES = {"icpi": "-i(va_cpi)", "icpp": "-i(va_cpp)", "isum": "i(va_sum)", "vc": "v(vc)",
                  "iprop": "-i(va_prop)"}
DETECTOR_LEAD = 2  # cycles at zero error after the start
DETECTOR_SETTLE = 1  # cycles at each error before the one measured
DETECTOR_FIRST = 2e-9
DETECTOR_EDGE = 50e-12
# Each cycle's net charge is a small difference of pump currents that switch within tens
# of ps. At 50 ps steps it came out up to 10 % low and uneven from one error to the next,
# and at 10 ps it is within 3 aF of the 5 ps run.
DETECTOR_STEP = 10e-12


def detector_schedule():
    """Reference edge times and the error of each; the cycles measured are flagged."""
    cycles = [(0.0, False)] * DETECTOR_LEAD
    for error in DETECTOR_ERRORS_PS:
        cycles += [(error * 1e-12, False)] * DETECTOR_SETTLE + [(error * 1e-12, True)]
    return [(DETECTOR_FIRST + index * PERIOD, error, measured) for index, (error, measured) in enumerate(cycles)]


def detector_deck(header, netlist, core, vdd, vlv, isum, ipre, bias, vc, nodeset=""):
    """Detector and both pumps into the loop filter, the pumps biased from the summing node
    at the current isum; the feedback edge moves against the reference every few cycles."""
    deck = sim.Deck(core, ["xldo", "xrcp", "xccp", "xbgr", "xrbias", "xpfd", "xcpi", "xcpp", "xlfi", "xlfp"])
    probes = [("xlfi", "isum", "a_int"), ("xlfp", "isum", "a_prop"), ("xrbias", "isum", "a_sum"),
              ("xcpi", "vc", "a_cpi"), ("xcpp", "vprop", "a_cpp")]
    for instance, node, tag in probes:
        deck.probe(instance, node, tag)
    lines = _top("PLL detector charge against phase error", header, netlist, deck, vdd,
                 {"nsel": vlv, "cp_en": vlv}, drives=False)
    # The DAC's two outputs are currents, as in the range and pfdcp benches, so that the
    # pumps run at the lock current of the middle band without a code step to settle.
    lines += ["* DAC OUTPUTS, AND A DIODE FOR THE DAC's REFERENCE INPUT", f"iband vdda isum {isum:.6e}",
              "rband vdda isum 1meg", f"ipre ipre vss {ipre:.6e}", "xib0 ib0 ib0 vss vss sg13_lv_nmos w=2u l=1u", ""]
    lines += ["* 1.2 V RAIL", f"vvlv vlvs 0 {vlv:.4g}", "rvlv vlvs vlv 2", ""]
    points = [(0.0, 0.0)]
    edges = detector_schedule()
    for ref, error, _ in edges:
        rise = ref + error - DETECTOR_EDGE / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + DETECTOR_EDGE, vlv), (fall, vlv), (fall + DETECTOR_EDGE, 0.0)]
    stop = edges[-1][0] + PERIOD / 2
    lines += ["* REFERENCE AND FEEDBACK, 1.2 V CMOS through 50 ohm",
              f"vrefs refs 0 pulse(0 {vlv:.4g} {DETECTOR_FIRST - DETECTOR_EDGE / 2:.6e} {DETECTOR_EDGE:.3g} "
              f"{DETECTOR_EDGE:.3g} {PERIOD / 2 - DETECTOR_EDGE:.6e} {PERIOD:.6e})",
              "rref refs ref 50",
              "vfbs fbs 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")",
              "rfb fbs fb 50", "cfb fb 0 10f", ""]
    lines += ["* START", start_lines(netlist, vdd, vlv, nodeset, dividers=False).rstrip(),
              f".nodeset v(vtail)={bias[0]:.5g} v(vload)={bias[1]:.5g}", f".ic v(vc)={vc:.4f}"]
    lines += [".option method=trap", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {DETECTOR_STEP:.3g}"]
    lines += [f"let m_{key} = {expression}" for key, expression in DETECTOR_SAVES.items()]
    lines += ["wrdata detector.txt " + " ".join(f"m_{key}" for key in DETECTOR_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


TEMP_ENDS = (-40.0, 105.0)
PIN_ENDS = (1.71, 1.89)
DRIFT_VC = (0.1, 1.75, 0.05)  # sweep of the forced vc: start, stop, step


def header_at(header, temp, vdd):
    """The corner's header at another temperature and pin voltage; the process stays."""
    header, found = re.subn(r"^\s*\.temp\s+\S+.*$", f".temp {temp:g}", header, flags=re.MULTILINE | re.IGNORECASE)
    header, given = re.subn(r"^\s*\.param\s+vdd\s*=\s*\S+.*$", f".param vdd={vdd:g}", header,
                            flags=re.MULTILINE | re.IGNORECASE)
    if not found or not given:
        raise SimulationError("the header lacks its .temp or .param vdd line")
    return header


def drift_deck(header, netlist, vlv, code, nodeset=""):
    """Operating points of the DAC, lf_int, lf_prop and ring_bias on the regulator at one
    code, against a forced vc at both pin extremes."""
    lines = ["PLL summing current against temperature", header.rstrip(), netlist.rstrip(), "",
             "* PIN, REGULATOR AND BIAS", "vpin vdd18 0 {vdd}", "xldo vdd18 vdda 0 ldo", "vsettle settle 0 0",
             "xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr",
             "* bias inputs of the shunt regulator, divider, converter and buffer",
             "xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u", "xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u",
             "xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u", "xd4 ib4 ib4 0 0 sg13_hv_nmos w=10u l=1u ng=2", "",
             "* CODE AND CLAMPS, 1.2 V LOGIC THROUGH 1 KOHM"]
    for port, bit in zip(("b4", "b3", "b2", "b1", "b0"), range(4, -1, -1)):
        lines += [f"v{port} {port}s 0 dc {vlv if (code >> bit) & 1 else 0:.4g}", f"r{port} {port}s {port} 1k"]
    lines += ["vclamp_lo clamp_lo 0 0", "vclamp_hi clamp_hi 0 0", "",
              "* DAC, LOOP FILTER AND SUMMING NODE",
              "xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isum_d ipre idac", "vadac isum_d isum 0",
              "xlfi vdda 0 vc isum_i clamp_lo clamp_hi lf_int", "vaint isum_i isum 0",
              "xlfp vdda 0 vprop isum_p ipre lf_prop", "vaprop isum_p isum 0",
              "vsum isum isumr 0", "xrbias vdda 0 isumr vtail vload icpi icpp settle ring_bias",
              "* pump bias inputs", "xpi icpi icpi vdda vdda sg13_hv_pmos w=6u l=2u m=8",
              "xpp icpp icpp vdda vdda sg13_hv_pmos w=6u l=2u m=8",
              "* vc forced as the pump would hold it", "vforce vc 0 dc 0.8", "", nodeset.rstrip(), "",
              f".option {sim.SOLVERS[0]}", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc vforce {:g} {:g} {:g} vpin {:g} {:g} {:g}".format(*DRIFT_VC, PIN_ENDS[0], PIN_ENDS[1],
                                                                   PIN_ENDS[1] - PIN_ENDS[0]),
              "let m_isum = i(vsum)", "let m_dac = i(vadac) + i(vaprop)", "let m_vdda = v(vdda)",
              "let m_vtail = v(vtail)", "let m_vload = v(vload)",
              "wrdata control.txt m_isum m_dac m_vdda m_vtail m_vload", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_drift(folder):
    """Summing current, the DAC's share of it, VDDA and the ring bias against vc at each pin
    extreme, from a drift deck's run."""
    table = _table(folder / "control.txt")
    points = int(round((DRIFT_VC[1] - DRIFT_VC[0]) / DRIFT_VC[2])) + 1
    if len(table["isum"]) != points * len(PIN_ENDS):
        raise SimulationError(f"{folder}: the vc sweep stopped early")
    vc = numpy.linspace(DRIFT_VC[0], DRIFT_VC[1], points)
    ends = {}
    for index, pin in enumerate(PIN_ENDS):
        part = slice(index * points, (index + 1) * points)
        ends[pin] = {"vc": vc.tolist(), **{key: table[key][part].tolist() for key in ("isum", "dac", "vdda", "vtail", "vload")}}
    return ends


def drift(header, netlist, folder, vlv, isum, code, cpu, tuning=None):
    """Blocks at both temperature ends and both pin extremes: the summing current against vc
    at one code, and the ring's frequency at isum at the low pin, keyed by (temperature, pin).
    At the header's own temperature the ring's frequency comes from tuning (the fitted
    parameters) when it is given."""
    folder = pathlib.Path(folder)
    own = re.search(r"^\s*\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    core = (sim.ROOT / "spice/pll_core.spice").read_text()
    ends = {}
    for temp in TEMP_ENDS:
        place = folder / f"t{temp:g}"
        at = header_at(header, temp, PIN_ENDS[0])
        nodeset = bandgap_nodeset(at, netlist, place, PIN_ENDS[0], cpu)
        sim.run_solvers(place, "control", drift_deck(at, netlist, vlv, code, nodeset), cpu)
        # The ring runs at the low pin alone: at -40 C and 1.89 V its operating point did
        # not converge at tt under any solver option.
        measured = read_drift(place)
        end = measured[PIN_ENDS[0]]
        order = numpy.argsort(end["isum"])
        bias = tuple(float(numpy.interp(isum, numpy.array(end["isum"])[order], numpy.array(end[key])[order]))
                     for key in ("vtail", "vload"))
        if tuning is not None and own and float(own.group(1)) == temp:
            point = {"isum": isum, "f": tuning_frequency(tuning, isum)}
        else:
            sim.run_solvers(place / "ring", "ring", ring_deck(at, netlist, core, PIN_ENDS[0], vlv, isum, bias, nodeset), cpu)
            point = ring_parameters_one(_table(place / "ring/ring.txt"))
        for pin, end in measured.items():
            end.update({"temp": temp, "pin": pin, "ring_isum": point["isum"], "ring_f": point["f"], "code": code})
            ends[(temp, pin)] = end
    return ends


# MEASUREMENTS

def _table(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path}: empty, garbled or not finite")
    return {name[2:] if name.startswith("m_") else name: data[:, index] for index, name in enumerate(names)}


def _window(table, start, stop):
    mask = (table["time"] > start) & (table["time"] <= stop)
    if mask.sum() < 2:
        raise SimulationError(f"no samples between {start:.4g} and {stop:.4g} s")
    return {key: float(values[mask].mean()) for key, values in table.items()}


def read_search(table, segments):
    """Mean values over the last SAMPLE of each segment, keyed by segment name."""
    settled, time = {}, 0.0
    for name, duration, _ in segments:
        settled[name] = _window(table, time + duration - SAMPLE, time + duration)
        time += duration
    return settled


def segment_times(segments):
    times, time = {}, 0.0
    for name, duration, _ in segments:
        times[name] = (time, time + duration)
        time += duration
    return times


BAND_RESIDUAL = 0.01


def fit_bits(codes, values):
    """Value at every code as the value at code 0 plus the weight of each bit set, fitted
    to values at seven codes or more that fix each weight; the rms residual must stay
    within BAND_RESIDUAL of the largest value."""
    codes = [int(code) for code in codes]
    values, = _clean(values, least=7)
    if len(codes) != len(values):
        raise FitError("lists of unequal length")
    basis = numpy.array([[1.0] + [float((code >> bit) & 1) for bit in range(5)] for code in codes])
    if numpy.linalg.matrix_rank(basis) < 6:
        raise FitError("the codes do not fix the weight of each bit")
    weights = numpy.linalg.lstsq(basis, values, rcond=None)[0]
    residual = float(numpy.sqrt(numpy.mean((basis @ weights - values) ** 2)))
    if residual > BAND_RESIDUAL * max(numpy.max(numpy.abs(values)), 1e-30):
        raise FitError(f"bit weights leave {residual:.3g} rms against values up to {numpy.max(numpy.abs(values)):.3g}")
    return [float(weights[0] + sum(weights[bit + 1] for bit in range(5) if (code >> bit) & 1)) for code in range(CODES)]


def search_parameters(table, segments, vdda_dc):
    """Band, pump and loop-filter parameters from the search transient; vdda_dc is VDDA
    in the operating point.

    The regulator settles a load step over microseconds, so VDDA in the transient departs
    from its DC value by up to 220 mV at tt, which the band holds cannot wait out. Each
    band is therefore taken at the DC clamp levels (see below), with its summing current
    moved by the gm stage's current between its own vc and that level."""
    settled = read_search(table, segments)
    times = segment_times(segments)

    # pumps against the summing current
    up_i, down_i, up_p, down_p, sums = [], [], [], [], []
    kmir = []
    for code in PUMP_CODES:
        idle = settled[f"band lo {code}"]
        sums.append(idle["isum"])
        up_i.append(settled[f"pump iup {code}"]["icpi"] - idle["icpi"])
        down_i.append(idle["icpi"] - settled[f"pump idn {code}"]["icpi"])
        pup, pdn = settled[f"pump pup {code}"], settled[f"pump pdn {code}"]
        up_p.append(idle["icpp"] - pup["icpp"])
        down_p.append(pdn["icpp"] - idle["icpp"])
        kmir.append(fit_mirror([-pdn["icpp"], -idle["icpp"], -pup["icpp"]], [pdn["iprop"], idle["iprop"], pup["iprop"]]))
    pumps = {}
    for name, values in [("icpi_up", up_i), ("icpi_dn", down_i), ("icpp_up", up_p), ("icpp_dn", down_p)]:
        if min(values) <= 0:
            raise FitError(f"{name}: a pump does not deliver current of its own sign")
        slope, intercept, _ = fit_line(sums, values)
        pumps[name] = (slope, intercept)

    # free ramps of vc: gm stage, Cint and the pump's compliance
    ramps = {}
    for name in ["ramp up", "ramp down"]:
        start, stop = times[name]
        mask = (table["time"] > start + RAMP_SKIP) & (table["time"] < stop)
        ramps[name] = {key: table[key][mask] for key in ("time", "vc", "iint", "icpi", "isum")}
    up, down = ramps["ramp up"], ramps["ramp down"]
    # The pump follows the summing current, so its compliance is judged against the
    # current that its line gives at the summing current of each moment.
    share_up = up["icpi"] / (pumps["icpi_up"][0] * up["isum"] + pumps["icpi_up"][1])
    share_down = -down["icpi"] / (pumps["icpi_dn"][0] * down["isum"] + pumps["icpi_dn"][1])
    if share_up[-1] > COMPLIANCE or share_down[-1] > COMPLIANCE:
        raise FitError("a ramp of vc ends before the pump leaves its compliance")
    top = span_where(up["vc"], share_up, COMPLIANCE, 2.0)[1]
    bottom = span_where(down["vc"], share_down, COMPLIANCE, 2.0)[0]
    inside = (down["vc"] > bottom + 0.1) & (down["vc"] < top - 0.1)
    if inside.sum() < 5:
        raise FitError("vc does not ramp through the pump's compliance window")
    dvdt, _, _ = fit_line(down["time"][inside], down["vc"][inside])
    icp_ramp = -float(numpy.mean(down["icpi"][inside]))
    if dvdt >= 0 or icp_ramp <= 0:
        raise FitError("the integral capacitor does not respond to the pump")
    cint = icp_ramp / -dvdt
    # The gm stage's current lags vc by about 30 ns on the rising ramp, which starts in its
    # linear range, and by over 100 ns on the falling one, which starts in saturation. The
    # table takes the rising ramp, and below its start the falling one moved to meet it; a
    # constant offset cancels, since only differences of the table enter the loop.
    grid = numpy.linspace(bottom, min(top, up["vc"].max()), 41)
    rising = numpy.interp(grid, *_sorted(up["vc"], up["iint"]))
    falling = numpy.interp(grid, *_sorted(down["vc"], down["iint"]))
    joint = float(up["vc"].min())
    offset = float(numpy.interp(joint, *_sorted(up["vc"], up["iint"])) - numpy.interp(joint, *_sorted(down["vc"], down["iint"])))
    mean = numpy.where(grid >= joint, rising, falling + offset)
    low, high = rising_span(mean)
    table_v, table_i = grid[low:high + 1], mean[low:high + 1]
    gm_table = [(float(v), float(i)) for v, i in zip(table_v, table_i)]
    iint_at = lambda vc: float(numpy.interp(vc, table_v, table_i))

    # Bands at the clamp levels in DC. The low clamp is read at code 0 before the regulator
    # is disturbed, and the high one scaled to VDDA's DC value; each band's summing current
    # is moved by the gm stage's current between its own vc and that level.
    vl = settled[f"band lo {BAND_CODES[0]}"]["vc"]

    def at_dc(point, vc):
        shift = iint_at(vc) - iint_at(point["vc"])
        return vc, point["isum"] + shift, iint_at(vc)

    corrected = {code: at_dc(settled[f"band lo {code}"], vl) for code in BAND_CODES}
    columns = {"idac": "idac", "ipre": "ipre", "iprop": "iprop"}
    fitted = {key: fit_bits(BAND_CODES, [settled[f"band lo {code}"][column] for code in BAND_CODES])
              for key, column in columns.items()}
    fitted["isum_lo"] = fit_bits(BAND_CODES, [corrected[code][1] for code in BAND_CODES])
    high = settled[f"band hi {HI_CODE}"]
    vh, isum_hi, iint_hi = at_dc(high, high["vc"] * vdda_dc / high["vdda"])
    _, isum_lo, iint_lo = corrected[HI_CODE]
    if isum_hi <= isum_lo:
        raise FitError("the high clamp does not raise the summing current")
    bands = []
    for code in range(CODES):
        band = {key: values[code] for key, values in fitted.items()}
        band.update({"code": code, "isum_hi": band["isum_lo"] + isum_hi - isum_lo, "iint_lo": iint_lo,
                     "iint_hi": iint_hi, "vl": vl, "vh": vh, "vdda": vdda_dc})
        bands.append(band)
    inside = (table_v > vl) & (table_v < vh)
    if inside.sum() < 3:
        raise FitError("the gm table does not cover the clamp window")
    gm, _, _ = fit_line(table_v[inside], table_i[inside])

    # proportional path pole
    start, _ = times["prop pup"]
    mask = (table["time"] > start - SAMPLE) & (table["time"] < start + PULSE)
    tau_p = fit_pole(table["time"][mask], table["iprop"][mask], start)
    order = numpy.argsort(table["isum"])
    bias = [(float(i), float(t), float(l)) for i, t, l in
            zip(*(table[key][order][::max(1, len(order) // 60)] for key in ("isum", "vtail", "vload")))]
    return {"bands": bands, "pumps": pumps, "kmir": float(numpy.mean(kmir)), "kmir_codes": kmir, "ring_bias": bias,
            "tau_p": tau_p, "gm": gm, "cint": cint, "vl": vl, "vh": vh, "v_top": top, "v_bottom": bottom,
            "iint_table": gm_table}


# LOCK POINT

def band_window(params, code):
    """Frequencies of one band at its low and high clamp points."""
    band = params["bands"][code]
    return (tuning_frequency(params, band["isum_lo"]), tuning_frequency(params, band["isum_hi"]))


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
    isum = tuning_current(params, ratio * F_REF)
    return {"code": code, "isum": isum, "vc": control_voltage(params, code, isum)}


def detector_point(params):
    """Summing current and band of the detector run: the lock point of the middle band at
    N = 20 when the tuning curve is known, else the middle of the span at the low clamp."""
    if "k1" in params:
        point = operating_point(params, 20)
        return point["isum"], point["code"]
    code = CODES // 2
    return params["bands"][code]["isum_lo"], code


def ring_bias_at(params, isum):
    """vtail and vload of the ring bias at a summing current, from the search transient."""
    isum_points, tail, load = numpy.array(params["ring_bias"]).T
    return float(numpy.interp(isum, isum_points, tail)), float(numpy.interp(isum, isum_points, load))


def pump_current(params, name, isum):
    slope, intercept = params["pumps"][name]
    return slope * isum + intercept


def detector_parameters(table, edges, params):
    """Net charge of each pump per cycle against phase error, each from the last cycle at
    its error, after the transient of the step from the previous error has died. The charge
    is the pump's output current integrated from half a period before the reference edge to
    half a period after it, so the tail that follows each pulse for most of a cycle is in it.
    Also the proportional mirror's gain and pole under these pulses, over the whole run."""
    errors, integral, proportional = [], [], []
    time = table["time"]

    def charge(key, centre):
        mask = (time >= centre - PERIOD / 2) & (time <= centre + PERIOD / 2)
        if mask.sum() < 10 or time[-1] < centre + PERIOD / 2 - 1e-12:
            raise SimulationError("detector run too short")
        return float(numpy.trapezoid(table[key][mask], time[mask]))

    for ref, error, measured in edges:
        if measured:
            errors.append(error)
            integral.append(charge("icpi", ref))
            proportional.append(charge("icpp", ref))
    isum = float(numpy.mean(table["isum"]))
    icpi = 0.5 * (pump_current(params, "icpi_up", isum) + pump_current(params, "icpi_dn", isum))
    icpp = 0.5 * (pump_current(params, "icpp_up", isum) + pump_current(params, "icpp_dn", isum))
    result = {"icpi": icpi, "icpp": icpp, "isum": isum, "errors": errors, "q_integral": integral,
              "q_proportional": proportional}
    try:
        # The proportional pump is wired with up and dn swapped, so its charge falls with the error.
        result.update({"integral": fit_detector(errors, integral),
                       "proportional": fit_detector(errors, [-charge for charge in proportional])})
        # The mirror's input takes the pump's current as a sink, hence the sign.
        result["mirror"] = fit_pulsed_gain(time, -table["icpp"], table["iprop"], DETECTOR_FIRST)
    except FitError as error:
        # kept with its data, so that the bench can print the rest before it fails
        result["error"] = str(error)
    return result


def ring_parameters_one(table):
    """Frequency after RING_SETTLE, and mean currents over the same whole cycles."""
    edges = measure.crossings(table["time"], table["ring_out"], 0.0)
    edges = edges[edges > RING_SETTLE]
    freq = measure.frequency(edges)
    first, last = edges[0], edges[-1]
    span = (table["time"] >= first) & (table["time"] <= last)
    window = table["time"][span]
    mean = lambda key: float(numpy.trapezoid(table[key][span], window) / (window[-1] - window[0]))
    return {"f": freq, "isum": mean("isum"), "ring": mean("ring"), "div_vdda": mean("div_vdda"),
            "div_vlv": mean("div_vlv")}


def ring_lag(table, step):
    """Lag of the ring's frequency behind a step of the summing current by the share step at
    RING_SETTLE + RING_RUN: the frequency of each period at its middle, fitted by fit_lag.
    Also the tuning point before the step, and the gain that the step shows."""
    start = RING_SETTLE + RING_RUN
    edges = measure.crossings(table["time"], table["ring_out"], 0.0)
    edges = edges[edges > RING_SETTLE]
    if len(edges) < 10 or table["time"][-1] - edges[-1] > 3 * (edges[-1] - edges[0]) / (len(edges) - 1):
        raise FitError("the ring stopped in the lag run")
    middles = 0.5 * (edges[1:] + edges[:-1])
    periods = numpy.diff(edges)
    lag = fit_lag(middles, 1 / periods, start + RING_LAG_EDGE / 2)
    before = float(numpy.mean(table["isum"][table["time"] <= start]))
    after = float(numpy.mean(table["isum"][table["time"] >= start + RING_LAG_RUN / 2]))
    if not 0.5 * step < (after - before) / before < 1.5 * step:
        raise FitError("the summing current did not take its step in the lag run")
    if lag["step"] <= 0:
        raise FitError("the ring slows on a rising summing current")
    return {"ring_lag_s": lag["tau"], "ring_delay_s": lag["delay"],
            "ring_lag_point": {"isum": before, "isum_step": after - before, "f": lag["base"], "f_step": lag["step"],
                               "residual": lag["residual"], "gain": lag["step"] / (after - before)}}


def ring_parameters(tables):
    points = [ring_parameters_one(table) for table in tables]
    tuning = fit_tuning([p["isum"] for p in points], [p["f"] for p in points])
    supply, base, _ = fit_line([p["isum"] for p in points], [p["ring"] + p["div_vdda"] for p in points])
    return {**tuning, "i_vdda0": base, "i_vdda_per_isum": supply,
            "i_vlv": float(numpy.mean([p["div_vlv"] for p in points])), "ring_points": points}


def oscillator(header, netlist, folder, vdd, vlv):
    """Tuning curve and supply draw of the ring and dividers for pll_osc: fit() without the
    detector run, with the same arguments, parameters and errors."""
    return fit(header, netlist, folder, vdd, vlv, detector=False)


def fit(header, netlist, folder, vdd, vlv, detector=True, ring=True):
    """Every parameter of the loop model, from block simulations at the corner that header
    (models, .temp and the parameters vdd and vlv) and netlist (the blocks' subcircuits)
    describe, with the pin at vdd and the 1.2 V rail at vlv. folder holds the runs.

    detector=False leaves out the detector run and the "detector" entry. ring=False leaves
    out the three ring runs, but not the lag run, and with them f0, k1, k2, i_vdda0,
    i_vdda_per_isum and i_vlv, which a caller then sets itself (see behaviour.local_tuning).
    Raises SimulationError when ngspice fails and FitError when a measurement does not fit."""
    folder = pathlib.Path(folder)
    core = (sim.ROOT / "spice/pll_core.spice").read_text()
    cpu = [0.0]
    parts = {}
    nodeset = bandgap_nodeset(header, netlist, folder / "bandgap", vdd, cpu)
    text, segments = search_deck(header, netlist, core, vdd, vlv, nodeset)
    sim.run_solvers(folder / "search", "search", text, cpu)
    start = sim.read_raw_voltages(folder / "search/op.raw")
    params = search_parameters(_table(folder / "search/search.txt"), segments, start["vdda"])
    parts["search"] = cpu[0]

    # The ring runs and the lag run are independent, so they run side by side, and their
    # CPU is taken over the whole group (it also holds any other thread's runs that end
    # meanwhile, as in the ten-cycle bench).
    currents = ring_currents(params)

    def ring_run(run_folder, isum, step=0.0):
        text = ring_deck(header, netlist, core, vdd, vlv, isum, ring_bias_at(params, isum), nodeset, step)
        sim.run_solvers(run_folder, "ring", text, [0.0])
        return _table(run_folder / "ring.txt")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(currents) + 1, sim.JOBS)) as pool:
        rings = [pool.submit(ring_run, folder / f"ring{index}", isum) for index, isum in enumerate(currents)] if ring else []
        lag = pool.submit(ring_run, folder / "lag", currents[RING_LAG_INDEX], RING_LAG_SHARE)
        tables = [job.result() for job in rings]
        lag_table = lag.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if ring:
        params.update(ring_parameters(tables))
    params.update(ring_lag(lag_table, RING_LAG_SHARE))
    parts["ring_and_lag"] = cpu[0] - sum(parts.values())

    if detector:
        isum, code = detector_point(params)
        band = params["bands"][code]
        text, edges = detector_deck(header, netlist, core, vdd, vlv, isum - band["iint_lo"] - band["iprop"],
                                    band["ipre"], ring_bias_at(params, isum), band["vl"], nodeset)
        sim.run_solvers(folder / "detector", "detector", text, cpu)
        params["detector"] = detector_parameters(_table(folder / "detector/detector.txt"), edges, params)
        params["detector"]["code"] = code
        if "mirror" in params["detector"]:
            # The loop drives the mirror with short pulses a few percent of its input, while
            # the search's holds move its input by half and VDDA with it, so the model takes
            # the gain under pulses.
            params["kmir_held"] = params["kmir"]
            params["kmir"] = params["detector"]["mirror"]["gain"]
        parts["detector"] = cpu[0] - sum(parts.values())
    params.update({"vdd": vdd, "vlv": vlv, "cpu_s": cpu[0], "cpu_parts": parts})
    return params


# SHARED FIT
# The model, settling and ten-cycle benches of a corner need the same fit. The first to get
# here runs it and the others wait on the lock and read its parameters. The key holds every
# input of the fit, so a changed block, corner or fit reruns it.
FIT_SOURCES = ("model/fit.py", "model/sim.py", "spice/pll_core.spice")


def fit_key(header, netlist, vdd, vlv):
    digest = hashlib.sha256()
    for part in [header, netlist, repr((float(vdd), float(vlv)))] + [(sim.ROOT / name).read_text() for name in FIT_SOURCES]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def shared_fit(header, netlist, folder, vdd, vlv, store=None):
    """fit() with its parameters kept under store (build/fits) by fit_key; params["shared"]
    tells whether they were read from an earlier run rather than made here."""
    store = pathlib.Path(store) if store else sim.ROOT / "build/fits"
    store.mkdir(parents=True, exist_ok=True)
    key = fit_key(header, netlist, vdd, vlv)
    kept = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            try:
                params = json.loads(kept.read_text())
            except json.JSONDecodeError as error:
                raise FitError(f"{kept}: unreadable kept fit") from error
            if not isinstance(params, dict) or "bands" not in params or "cpu_s" not in params:
                raise FitError(f"{kept}: kept fit lacks its parameters")
            params["shared"] = True
            return params
        params = fit(header, netlist, folder, vdd, vlv)
        params = json.loads(json.dumps(params))
        kept.write_text(json.dumps(params, indent=1))
        params["shared"] = False
        return params

