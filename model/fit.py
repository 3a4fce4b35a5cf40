"""Loop model parameters measured on the blocks at one corner, and the fits behind them."""
import math
import pathlib
import re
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
RING_POINTS = 4
RING_ORDER = [0, 31, 10, 21, 15, 26, 5, 20, 11]
RING_TRIES = 6
PUMP_CODES = [0, 10, 20, 30]
DETECTOR_ERRORS_PS = [-300, -150, -60, -25, 0, 25, 60, 150, 300]
RING_SETTLE = 4e-9
RING_RUN = 6e-9
RING_STEP = 5e-12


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
    lead = [(abs(float(m)), float(s)) for m, s in zip(middles, slopes) if m > 0]
    lag = [(abs(float(m)), float(s)) for m, s in zip(middles, slopes) if m < 0][::-1]
    if not lead or not lag:
        raise FitError("no slope on one side of zero")
    return {"offset_c": offset, "slope_small": float(inner), "slope_large": float(outer),
            "lead": lead, "lag": lag}


def span_where(x, y, low, high):
    """Range of x over which y stays within [low, high] around the middle of the record."""
    x, y = _clean(x, y, least=3)
    inside = (y >= low) & (y <= high)
    if not numpy.any(inside):
        raise FitError("no point within the bounds")
    return float(x[inside].min()), float(x[inside].max())


# DECKS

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
    lines += ["", ".option klu rshunt=1e12"]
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
PUMP_STATES = ["idle", "iup", "idn", "pup", "pdn"]
BAND_HOLD = 120e-9
CLAMP_HOLD = 800e-9
PUMP_HOLD = 150e-9
RAMP_UP = 1.4e-6
RAMP_DOWN = 2.0e-6
PULSE = 150e-9
EDGE = 1e-9
SAMPLE = 20e-9


def schedule(vdd, vlv):
    """Segments of the search transient as (name, duration, levels); a level not named
    keeps its rest value. Band sweeps at both clamps with the pumps off, pumps held on at
    a few bands, then the free ramp of vc and pulses on the proportional path."""
    rest = {"iup": 0.0, "iupb": vdd, "idn": 0.0, "idnb": vdd, "pup": 0.0, "pupb": vdd, "pdn": 0.0, "pdnb": vdd,
            "nsel": vlv, "clamp_lo": 0.0, "clamp_hi": 0.0, "cp_en": 0.0, "settle": 0.0}
    segments = []

    def add(name, duration, code, **levels):
        state = dict(rest)
        state.update({f"b{bit}": (vlv if (code >> bit) & 1 else 0.0) for bit in range(5)})
        state.update(levels)
        segments.append((name, duration, state))

    for clamp in ["clamp_lo", "clamp_hi"]:
        for code in range(CODES):
            hold = CLAMP_HOLD if code == 0 else BAND_HOLD * (2 if code % 8 == 0 else 1)
            add(f"band {clamp[-2:]} {code}", hold, code, **{clamp: vlv})
    for code in PUMP_CODES:
        for state in PUMP_STATES:
            levels = {} if state == "idle" else {state: vdd, state + "b": 0.0}
            add(f"pump {state} {code}", PUMP_HOLD if state != "idle" or code else CLAMP_HOLD, code,
                clamp_lo=vlv, cp_en=vlv, **levels)
    middle = PUMP_CODES[len(PUMP_CODES) // 2]
    add("prop idle", PULSE, middle, clamp_hi=vlv, cp_en=vlv)
    add("prop pup", PULSE, middle, clamp_hi=vlv, cp_en=vlv, pup=vdd, pupb=0.0)
    add("prop back", PULSE, middle, clamp_hi=vlv, cp_en=vlv)
    add("prop pdn", PULSE, middle, clamp_hi=vlv, cp_en=vlv, pdn=vdd, pdnb=0.0)
    add("prop end", PULSE, middle, clamp_hi=vlv, cp_en=vlv)
    add("ramp up", RAMP_UP, middle, cp_en=vlv, iup=vdd, iupb=0.0)
    add("ramp down", RAMP_DOWN, middle, cp_en=vlv, idn=vdd, idnb=0.0)
    return segments


def _pwl(segments, port):
    points, time = [], 0.0
    for _, duration, state in segments:
        value = state[port]
        if points and points[-1][1] != value:
            points.append((time + EDGE, value))
        elif not points:
            points.append((0.0, value))
        time += duration
        points.append((time, value))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


SEARCH_SAVES = {"isum": "i(va_sum)", "idac": "-i(va_dac)", "iint": "-i(va_int)", "iprop": "-i(va_prop)",
                "ipre": "i(va_pre)", "ibci": "i(va_bci)", "ibcp": "i(va_bcp)", "icpi": "-i(va_cpi)",
                "icpp": "-i(va_cpp)", "vc": "v(vc)", "vprop": "v(vprop)", "vdda": "v(vdda)"}


def search_deck(header, netlist, core, vdd, vlv):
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
        lines.append(f"v{port} {port}s 0 {_pwl(segments, port)}")
        lines.append(f"r{port} {port}s {port} 1k")
    lines += [""] + deck.lines()
    lines += ["", ".option method=trap klu rshunt=1e12", "", ".control", "op", "set filetype=ascii", "write op.raw",
              "set wr_singlescale", "set wr_vecnames", f"tran 1n {stop:.6e} 0 2n"]
    lines += [f"let m_{key} = {expression}" for key, expression in SEARCH_SAVES.items()]
    lines += ["wrdata search.txt " + " ".join(f"m_{key}" for key in SEARCH_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", segments


RING_SAVES = {"isum": "i(va_sum)", "ring": "i(va_vrb) + i(va_vrg)", "div_vdda": "i(va_vd4) + i(va_vcv)",
              "div_vlv": "i(va_lcv) + i(va_l45)", "vdda": "v(vdda)", "vlv": "v(vlv)", "ring_out": "v(o1p) - v(o1n)"}


def ring_deck(header, netlist, core, vdd, vlv, code):
    """The core but the detector, free running at one band code at the low clamp with the
    pumps off; the ring drives its buffer and the divider chain."""
    deck = sim.Deck(core, ["xldo", "xrcp", "xccp", "xbgr", "xdac", "xrbias", "xring", "xbuf",
                           "xdiv4", "xconv", "xdiv45", "xcpi", "xcpp", "xlfi", "xlfp"])
    _split_pumps(deck)
    for instance, node, tag in SUMMING_PROBES + SUPPLY_PROBES:
        deck.probe(instance, node, tag)
    controls = {"nsel": vlv, "clamp_lo": vlv}
    controls.update({f"b{bit}": (vlv if (code >> bit) & 1 else 0.0) for bit in range(5)})
    lines = _top("PLL ring against the summing current", header, netlist, deck, vdd, controls)
    # The 1.2 V rail comes from the corner's vlv through the regulator's output resistance,
    # as in the other divider benches; with the shunt regulator in the deck, driving the rail
    # or not, the core's operating point does not converge.
    lines += ["* 1.2 V RAIL", f"vvlv vlvs 0 {vlv:.4g}", "rvlv vlvs vlv 2", ""]
    lines += ["* START", "ikick o1p 0 pulse(0 200u 20p 20p 20p 60p)", ""]
    stop = RING_SETTLE + RING_RUN + RING_STEP / 2
    lines += [".option method=trap", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 {RING_STEP:.3g}"]
    lines += [f"let m_{key} = {expression}" for key, expression in RING_SAVES.items()]
    lines += [f"wrdata ring{code}.txt " + " ".join(f"m_{key}" for key in RING_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DETECTOR_SAVES = {"icpi": "-i(va_cpi)", "icpp": "-i(va_cpp)", "isum": "i(va_sum)", "vc": "v(vc)",
                  "iprop": "-i(va_prop)"}
DETECTOR_REPEAT = 5
DETECTOR_FIRST = 2e-9
DETECTOR_EDGE = 50e-12


def detector_deck(header, netlist, core, vdd, vlv, start, vc, code):
    """Detector and both pumps into the loop filter, the pumps biased from the summing node
    at one band; the feedback edge moves against the reference every few cycles."""
    deck = sim.Deck(core, ["xldo", "xrcp", "xccp", "xbgr", "xdac", "xrbias", "xpfd",
                           "xcpi", "xcpp", "xlfi", "xlfp"])
    for instance, node, tag in SUMMING_PROBES:
        deck.probe(instance, node, tag)
    controls = {"nsel": vlv, "cp_en": vlv}
    controls.update({f"b{bit}": (vlv if (code >> bit) & 1 else 0.0) for bit in range(5)})
    lines = _top("PLL detector charge against phase error", header, netlist, deck, vdd, controls, drives=False)
    lines += ["* 1.2 V RAIL", f"vvlv vlvs 0 {vlv:.4g}", "rvlv vlvs vlv 2", ""]
    edges, points = [], [(0.0, 0.0)]
    cycle = 0
    for error in DETECTOR_ERRORS_PS:
        for _ in range(DETECTOR_REPEAT):
            ref = DETECTOR_FIRST + cycle * PERIOD
            edges.append((ref, error * 1e-12))
            rise = ref + error * 1e-12 - DETECTOR_EDGE / 2
            fall = rise + PERIOD / 2
            points += [(rise, 0.0), (rise + DETECTOR_EDGE, vlv), (fall, vlv), (fall + DETECTOR_EDGE, 0.0)]
            cycle += 1
    stop = DETECTOR_FIRST + cycle * PERIOD
    lines += ["* REFERENCE AND FEEDBACK, 1.2 V CMOS through 50 ohm",
              f"vrefs refs 0 pulse(0 {vlv:.4g} {DETECTOR_FIRST - DETECTOR_EDGE / 2:.6e} {DETECTOR_EDGE:.3g} "
              f"{DETECTOR_EDGE:.3g} {PERIOD / 2 - DETECTOR_EDGE:.6e} {PERIOD:.6e})",
              "rref refs ref 50",
              "vfbs fbs 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")",
              "rfb fbs fb 50", "cfb fb 0 10f", ""]
    lines += [start]
    # The detector's reset loop has two DC states; its dynamic nodes are held precharged
    # in the operating point.
    body = _subckt_body(netlist, "pfd")
    held = {"rst": 0.0, "rx": vlv, "fx": vlv}
    lines += [f".ic v(xpfd.{node})={level:.4g}" for node, level in held.items()
              if re.search(rf"\b{node}\b", body)]
    lines += [f".ic v(vc)={vc:.4f}", ".option method=trap", "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 50p"]
    lines += [f"let m_{key} = {expression}" for key, expression in DETECTOR_SAVES.items()]
    lines += ["wrdata detector.txt " + " ".join(f"m_{key}" for key in DETECTOR_SAVES), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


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
    """Settled values at the end of each segment, keyed by segment name, and segment times."""
    settled, times, time = {}, {}, 0.0
    for name, duration, _ in segments:
        settled[name] = _window(table, time + duration - SAMPLE, time + duration)
        times[name] = (time, time + duration)
        time += duration
    return settled, times


def search_parameters(table, segments):
    settled, times = read_search(table, segments)
    bands = []
    for code in range(CODES):
        low, high = settled[f"band lo {code}"], settled[f"band hi {code}"]
        bands.append({"code": code, "isum_lo": low["isum"], "isum_hi": high["isum"], "idac": low["idac"],
                      "ipre": low["ipre"], "iprop": low["iprop"], "iint_lo": low["iint"], "iint_hi": high["iint"],
                      "vl": low["vc"], "vh": high["vc"], "vdda": low["vdda"]})
    if any(band["isum_hi"] <= band["isum_lo"] for band in bands):
        raise FitError("the high clamp does not raise the summing current on every band")

    # pumps against the summing current
    up_i, down_i, up_p, down_p, sums = [], [], [], [], []
    kmir = []
    for code in PUMP_CODES:
        idle = settled[f"pump idle {code}"]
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

    # proportional path pole
    start, _ = times["prop pup"]
    mask = (table["time"] > start - 20e-9) & (table["time"] < start + PULSE)
    tau_p = fit_pole(table["time"][mask], table["iprop"][mask], start)

    # free ramps of vc: gm stage, Cint and the pump's compliance
    vl = float(numpy.mean([band["vl"] for band in bands]))
    vh = float(numpy.mean([band["vh"] for band in bands]))
    ramps = {}
    for name in ["ramp up", "ramp down"]:
        start, stop = times[name]
        mask = (table["time"] > start + SAMPLE) & (table["time"] < stop)
        ramps[name] = {key: table[key][mask] for key in ("time", "vc", "iint", "icpi")}
    down = ramps["ramp down"]
    inside = (down["vc"] > vl) & (down["vc"] < vh)
    if inside.sum() < 5:
        raise FitError("vc does not ramp through the clamp window")
    gm, _, _ = fit_line(down["vc"][inside], down["iint"][inside])
    dvdt, _, _ = fit_line(down["time"][inside], down["vc"][inside])
    icp_ramp = -float(numpy.mean(down["icpi"][inside]))
    if gm <= 0 or dvdt >= 0 or icp_ramp <= 0:
        raise FitError("gm stage or integral capacitor does not respond to the pump")
    cint = icp_ramp / -dvdt
    up = ramps["ramp up"]
    source = float(numpy.max(up["icpi"]))
    top = span_where(up["vc"], up["icpi"], 0.9 * source, 2 * source)[1]
    bottom = span_where(down["vc"], -down["icpi"], 0.9 * icp_ramp, 2 * icp_ramp)[0]
    order = numpy.argsort(down["vc"])
    grid = numpy.linspace(bottom, top, 25)
    gm_table = [(float(v), float(i)) for v, i in zip(grid, numpy.interp(grid, down["vc"][order], down["iint"][order]))]
    return {"bands": bands, "pumps": pumps, "kmir": float(numpy.mean(kmir)), "kmir_codes": kmir,
            "tau_p": tau_p, "gm": gm, "cint": cint, "vl": vl, "vh": vh, "v_top": top, "v_bottom": bottom,
            "iint_table": gm_table}


def pump_current(params, name, isum):
    slope, intercept = params["pumps"][name]
    return slope * isum + intercept


def detector_parameters(table, edges, params, code):
    """Net charge of each pump per cycle against phase error, from the last cycles of each
    error: the integral pump's from the rise of vc on Cint, the proportional pump's from the
    mean mirror output over Kmir. Both are free of the pumps' ringing at their outputs."""
    errors, integral, proportional = [], [], []
    time = table["time"]

    def mean(key, start, stop):
        mask = (time >= start) & (time <= stop)
        if mask.sum() < 2:
            raise SimulationError("detector run too short")
        return float(numpy.trapezoid(table[key][mask], time[mask]) / (time[mask][-1] - time[mask][0]))

    for index in range(0, len(edges), DETECTOR_REPEAT):
        group = edges[index:index + DETECTOR_REPEAT]
        first, last = group[-3][0], group[-1][0]
        before = mean("vc", first - PERIOD / 2, first - PERIOD / 10)
        after = mean("vc", last + PERIOD / 2, last + 0.9 * PERIOD)
        errors.append(group[0][1])
        integral.append(params["cint"] * (after - before) / 3)
        average = mean("iprop", first - PERIOD / 2, last + PERIOD / 2)
        proportional.append(average / (params["kmir"] * F_REF))
    isum = float(numpy.mean(table["isum"]))
    icpi = 0.5 * (pump_current(params, "icpi_up", isum) + pump_current(params, "icpi_dn", isum))
    icpp = 0.5 * (pump_current(params, "icpp_up", isum) + pump_current(params, "icpp_dn", isum))
    result = {"icpi": icpi, "icpp": icpp, "isum": isum, "code": code,
              "errors": errors, "q_integral": integral, "q_proportional": proportional}
    try:
        result.update({"integral": fit_detector(errors, integral),
                       "proportional": fit_detector(errors, proportional)})
    except FitError as error:
        # kept with its data, so that the bench can print the rest before it fails
        result["error"] = str(error)
    return result


def ring_parameters(tables):
    points = []
    for code, table in tables.items():
        edges = measure.crossings(table["time"], table["ring_out"], 0.0)
        edges = edges[edges > RING_SETTLE]
        freq = measure.frequency(edges)
        first, last = edges[0], edges[-1]
        span = (table["time"] >= first) & (table["time"] <= last)
        window = table["time"][span]
        mean = lambda key: float(numpy.trapezoid(table[key][span], window) / (window[-1] - window[0]))
        points.append({"code": code, "f": freq, "isum": mean("isum"), "ring": mean("ring"),
                       "div_vdda": mean("div_vdda"), "div_vlv": mean("div_vlv")})
    tuning = fit_tuning([p["isum"] for p in points], [p["f"] for p in points])
    supply, base, _ = fit_line([p["isum"] for p in points], [p["ring"] + p["div_vdda"] for p in points])
    return {**tuning, "i_vdda0": base, "i_vdda_per_isum": supply,
            "i_vlv": float(numpy.mean([p["div_vlv"] for p in points])), "ring_points": points}


def oscillator(header, netlist, folder, vdd, vlv):
    """Tuning curve and supply draw of the ring and dividers for pll_osc."""
    return fit(header, netlist, folder, vdd, vlv, detector=False)


def fit(header, netlist, folder, vdd, vlv, detector=True):
    """Every parameter of the loop model, from block simulations at the corner that header
    and netlist describe. folder holds the runs; SimulationError or FitError on failure."""
    folder = pathlib.Path(folder)
    core = (sim.ROOT / "spice/pll_core.spice").read_text()
    cpu = [0.0]
    text, segments = search_deck(header, netlist, core, vdd, vlv)
    sim.run_solvers(folder / "search", "search", text, cpu)
    params = search_parameters(_table(folder / "search/search.txt"), segments)
    start = sim.read_raw_voltages(folder / "search/op.raw")

    tables, tried = {}, 0
    for code in RING_ORDER:
        if len(tables) == RING_POINTS or tried == RING_TRIES:
            break
        if any(abs(code - done) < 4 for done in tables):
            continue
        tried += 1
        try:
            sim.run_solvers(folder / "ring", f"ring{code}", ring_deck(header, netlist, core, vdd, vlv, code), cpu)
            tables[code] = _table(folder / f"ring/ring{code}.txt")
        except SimulationError:
            # the core's operating point misses on some bands; a neighbour serves
            continue
    if len(tables) < 3:
        raise SimulationError(f"ring ran on {len(tables)} bands of {tried} tried, 3 needed")
    params.update(ring_parameters(tables))

    if detector:
        # Held at the search's operating point, which is on band 0; from scratch the
        # detector's deck does not converge.
        text, edges = detector_deck(header, netlist, core, vdd, vlv, sim.held(start), start["vc"], 0)
        sim.run(folder / "detector", "detector", text, cpu)
        params["detector"] = detector_parameters(_table(folder / "detector/detector.txt"), edges, params, 0)
    params.update({"vdd": vdd, "vlv": vlv, "cpu_s": cpu[0]})
    return params


# CLOSED-LOOP API

def osc_model_card(params, ratio, phase0=-0.25, name="osc"):
    """The .model line of pll_osc with the tuning curve and supply draw fitted at this corner."""
    from model import behaviour
    return behaviour.osc_model_card(params, ratio, phase0, name)


def step_response(params, ratio, step_s, cycles, folder, code=None):
    """Reference edges and feedback-minus-reference offsets (s) after the reference is advanced
    by step_s from lock, from the behavioural deck on the middle band unless code is given."""
    from model import behaviour
    return behaviour.step_response(params, ratio, step_s, cycles, folder, code)


def correction(params, ratio, offset_s, cycles, folder, code=None):
    """Offsets (s) over `cycles` reference cycles started in lock with the feedback offset_s late."""
    from model import behaviour
    return behaviour.correction(params, ratio, offset_s, cycles, folder, code)
