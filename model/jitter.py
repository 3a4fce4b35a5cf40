#!/usr/bin/env python3
"""Random jitter at 3.125 GHz, 10 kHz to 78 MHz: an estimate from .noise densities and the ring's impulse sensitivity."""
import argparse
import hashlib
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import behaviour, sim  # noqa: E402

F_OUT = 3.125e9
F_REF = 156.25e6
PERIOD = 1 / F_REF
BAND_HZ = (1e4, 78e6)
# Dividers, detector and reference buffer have no noise runs yet. They stand at the plan's
# budget and count in the total.
HELD_AT_BUDGET = {"dividers_detector_buffer": 1.0}

CELLS = ["ldo", "bgr", "idac", "ring_bias", "ring_core", "lf_int", "lf_prop", "cp", "pfd"]

# ring testbench: ring_core with its bias lines held settles within 2 ns of the start
CORE_SETTLE_S = 3e-9
CORE_MEASURE_S = 5e-9
LOCK_TOLERANCE = 1e-2
# A shunt of 1e10 ohm on every node lets the operating points with the filtered swing
# reference converge (ngspice adds it to the matrix only, so it is noiseless).
OPTIONS = ".option rshunt=1e10"
RING_STEP_S = 1.6e-12  # 200 steps a cycle at 3.125 GHz
DELTA_V = {"vtail": 5e-3, "vload": 5e-3, "vdda": 10e-3}
# The ring's own bias lines (a cascode gate) are stepped by a current, a share of isum,
# which moves them by 5 to 20 mV.
BIAS_LINE_STEP = 2e-3
BIAS_LINE_LEAST_V = 1e-3

# detector pulse in lock
PULSE_EDGE_S = 50e-12
PULSE_RANGE_S = (20e-12, 2e-9)

# impulse sensitivity
PHASES = 16
KICK_NODES = 3  # both outputs and the tail of the first stage
# Each kick is a fixed share of the charge that the summing current moves in half a cycle.
# Smaller kicks leave steps that the ring's own period wander swamps, and the estimate
# grows as the kick shrinks; from 2 to 4 % it stays within 0.1 % (jitter note).
KICK_SHARE = 2e-2
KICK_SPACING = 3  # cycles from one kick to the next
KICK_EDGE_S = 2e-12
SETTLE_EDGES = 3  # half periods left out after each kick while the swing recovers
WEIGHT_SCALE = 1e-15  # impulse sensitivity in rad/fC inside the decks

NOISE_POINTS = "dec 10 1e4 1e8 1"  # the last 1 keeps each device's part
RING_NOISE_POINTS = "dec 4 1e4 1e9 1"

# budget rows of the plan
GROUPS = {
    "summing": ["idac", "bgr", "lf_int", "lf_prop"],
    "ring": ["ring_pairs", "ring_loads", "ring_tails", "ring_cascode_bias"],
    "pumps": ["pump_int", "pump_prop", "pump_bias_int", "pump_bias_prop", "vcp_filter"],
    "ldo": ["ldo"],
    "dividers_detector_buffer": ["dividers_detector_buffer"],
}


def kick_charge(isum, f0):
    """Charge of each impulse-sensitivity kick."""
    if not (isum > 0 and f0 > 0):
        raise JitterError("kick charge needs a positive summing current and frequency")
    return KICK_SHARE * isum / (2 * f0)


class JitterError(RuntimeError):
    pass


# LOOP SHAPING

LOOP_KEYS = ("ratio", "k", "gm", "cint", "icpi", "icpp", "kmir", "tau_p", "ring_lag", "ring_delay")


def _loop(values, f):
    """s, the model's open loop G and the ring's response to the summing current."""
    missing = [key for key in LOOP_KEYS if key not in values]
    if missing:
        raise JitterError(f"the loop lacks {' '.join(missing)}")
    for key in LOOP_KEYS:
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise JitterError(f"loop value {key} = {value!r} is not a non-negative number")
        if value == 0 and key not in ("tau_p", "ring_lag", "ring_delay"):
            raise JitterError(f"loop value {key} is zero")
    f = numpy.asarray(f, dtype=float)
    s = 2j * math.pi * f
    ring = numpy.exp(-s * values["ring_delay"]) / (1 + s * values["ring_lag"])
    return s, behaviour.open_loop(values, f), ring


def oscillator_path(values, f):
    """|1 / (1 + G)|^2, the high pass seen by phase noise of the ring and its summing node."""
    _, gain, _ = _loop(values, f)
    return numpy.abs(1 / (1 + gain)) ** 2


def pump_path(values, f, path):
    """|output phase / noise current|^2 (rad^2/A^2) of a current into the integral pump's
    output (Cint and the gm stage) or the proportional pump's output (the Kmir mirror)."""
    s, gain, ring = _loop(values, f)
    tune = 2 * math.pi * values["k"] * ring / s
    if path == "int":
        forward = tune * values["gm"] / (values["cint"] * s)
    elif path == "prop":
        forward = tune * values["kmir"] / (1 + s * values["tau_p"])
    else:
        raise JitterError(f"no pump path {path!r}")
    return numpy.abs(forward / (1 + gain)) ** 2


# INTEGRATION AND UNITS

def integrate(f, density, low=BAND_HZ[0], high=BAND_HZ[1], points=4000):
    """Integral of a one-sided density from low to high, interpolated on log-log axes."""
    f = numpy.asarray(f, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise JitterError("frequency and density must be equal 1-D arrays of two points or more")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(density))):
        raise JitterError("density holds values that are not numbers")
    if numpy.any(numpy.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("frequencies must be positive and rising")
    if numpy.any(density < 0):
        raise JitterError("negative noise density")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise JitterError(f"density covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = numpy.geomspace(low, high, points)
    floor = numpy.max(density) * 1e-30 + 1e-300
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(f), numpy.log(density + floor)))
    return float(numpy.trapezoid(values * grid, numpy.log(grid)))


def rms_seconds(phase_variance, f_out=F_OUT):
    """rms time jitter of a clock at f_out from its phase variance in rad^2."""
    if not phase_variance >= 0:
        raise JitterError(f"phase variance {phase_variance} is not a non-negative number")
    return math.sqrt(phase_variance) / (2 * math.pi * f_out)


def phase_from_fractional_frequency(f, fractional, f_out=F_OUT):
    """One-sided phase noise (rad^2/Hz) from fractional frequency noise (1/Hz)."""
    f = numpy.asarray(f, dtype=float)
    return (f_out / f) ** 2 * numpy.asarray(fractional, dtype=float)


def phase_from_pump(f, current_density, values, path):
    """Output phase noise (rad^2/Hz) of a pump's output noise current (A^2/Hz)."""
    return numpy.asarray(current_density, dtype=float) * pump_path(values, f, path)


# IMPULSE SENSITIVITY

def crossings(time, value, rising=True):
    """Zero crossings by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    above = value >= 0
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def phase_steps(rising, falling, kicks, period, settle_edges=SETTLE_EDGES):
    """Time shift that each kick leaves on the edges (positive: edges later).

    The edges are fitted by a slow quadratic drift, an offset between rising and falling
    edges and one step at each kick; the edges that follow a kick while its swing
    disturbance dies out are left out."""
    rising = numpy.asarray(rising, dtype=float)
    falling = numpy.asarray(falling, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    edges = numpy.concatenate([rising, falling])
    is_falling = numpy.concatenate([numpy.zeros(len(rising)), numpy.ones(len(falling))])
    order = numpy.argsort(edges)
    edges, is_falling = edges[order], is_falling[order]
    if len(kicks) == 0 or numpy.any(numpy.diff(kicks) <= 0):
        raise JitterError("kick times must rise")
    if len(edges) < 8 or edges[0] > kicks[0] - period or edges[-1] < kicks[-1] + 2 * period:
        raise JitterError("edges do not cover the kicks")

    keep = numpy.ones(len(edges), dtype=bool)
    for kick in kicks:
        after = numpy.nonzero(edges > kick)[0][:settle_edges]
        keep[after] = False
    # Edges are counted one half period at a time, since the kicks' shifts add up over the
    # run to more than a quarter period.
    halves = numpy.round(numpy.diff(edges) / (period / 2))
    if numpy.any(halves != 1):
        raise JitterError("missing or extra edges in the kicked run")
    count = numpy.concatenate([[0.0], numpy.cumsum(halves)])
    bounds = numpy.append(kicks, numpy.inf)
    for k in range(len(kicks)):
        if numpy.count_nonzero(keep & (edges > bounds[k]) & (edges < bounds[k + 1])) < 2:
            raise JitterError("too few settled edges between two kicks")
    scale = count[-1]
    columns = [numpy.ones(len(edges)), count / scale, (count / scale) ** 2, is_falling]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = numpy.stack(columns, axis=1)[keep]
    target = edges[keep] - edges[0]
    solution, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    return solution[4:]


GLITCH_SHARE = 1 / 8  # of a period


def without_glitches(rising, falling, period):
    """The edges with each pair that follows within GLITCH_SHARE of a period of the one before
    taken out: a kick that lands on a crossing can cross back and forth within a few ps."""
    rising = numpy.asarray(rising, dtype=float)
    falling = numpy.asarray(falling, dtype=float)
    edges = numpy.concatenate([rising, falling])
    is_falling = numpy.concatenate([numpy.zeros(len(rising), bool), numpy.ones(len(falling), bool)])
    order = numpy.argsort(edges)
    edges, is_falling = edges[order], is_falling[order]
    keep = numpy.ones(len(edges), dtype=bool)
    k = 0
    while k < len(edges) - 1:
        if edges[k + 1] - edges[k] < GLITCH_SHARE * period:
            keep[k] = keep[k + 1] = False
            k += 2
        else:
            k += 1
    return edges[keep & ~is_falling], edges[keep & is_falling]


def kick_phases(rising, kicks, period):
    """Fraction of a period from the preceding rising edge to each kick."""
    rising = numpy.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        before = rising[rising <= kick]
        if len(before) == 0:
            raise JitterError("kick before the first edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return numpy.array(phases)


def periodic_interp(phase, values, grid):
    """Linear interpolation of samples over one period, wrapping at 1."""
    phase = numpy.asarray(phase, dtype=float) % 1.0
    order = numpy.argsort(phase)
    phase, values = phase[order], numpy.asarray(values, dtype=float)[order]
    phase = numpy.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    values = numpy.concatenate([values[-1:], values, values[:1]])
    return numpy.interp(numpy.asarray(grid) % 1.0, phase, values)


def ring_phase_noise(f, contributions, stages):
    """One-sided free-running phase noise (rad^2/Hz) from ISF-weighted device noise.

    contributions maps a device to an array [phase point, frequency] of weighted densities
    in (rad/s)^2/Hz. The white part is the cycle mean; the flicker part above it is taken
    with the upper bound (mean of the amplitude)^2, because the sign of the weight is lost
    in a noise density."""
    f = numpy.asarray(f, dtype=float)
    total = {}
    for name, table in contributions.items():
        table = numpy.asarray(table, dtype=float)
        white = table[:, -1]
        excess = numpy.clip(table - white[:, None], 0, None)
        rate = numpy.mean(white) + numpy.mean(numpy.sqrt(excess), axis=0) ** 2
        total[name] = stages * rate / (2 * math.pi * f) ** 2
    return total


# NGSPICE OUTPUT

def read_raw(path):
    """Vectors of an ASCII rawfile, real parts only."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    plots = []
    i = 0
    while i < len(lines):
        if lines[i].startswith("No. Variables:"):
            count = int(lines[i].split(":")[1])
            points = int(lines[i + 1].split(":")[1]) if lines[i + 1].startswith("No. Points:") else None
            while i < len(lines) and lines[i].strip() != "Variables:":
                i += 1
            names = [lines[i + 1 + k].split("\t")[2] if "\t" in lines[i + 1 + k] else lines[i + 1 + k].split()[1]
                     for k in range(count)]
            i += 1 + count
            if i >= len(lines) or lines[i].strip() != "Values:":
                raise JitterError(f"{path}: no values after the variables")
            i += 1
            numbers = []
            while i < len(lines) and not lines[i].startswith(("Title:", "Plotname:")):
                text = lines[i].split()
                if text:
                    numbers.append(text[-1].split(",")[0])
                i += 1
            try:
                values = numpy.array([float(x) for x in numbers])
            except ValueError as error:
                raise JitterError(f"{path}: garbled value: {error}") from error
            if len(values) == 0 or len(values) % count or (points is not None and len(values) != points * count):
                raise JitterError(f"{path}: {len(values)} values for {count} vectors")
            table = values.reshape(-1, count)
            if not numpy.all(numpy.isfinite(table)):
                raise JitterError(f"{path}: values that are not numbers")
            plots.append({name.strip(): table[:, k] for k, name in enumerate(names)})
        else:
            i += 1
    if not plots:
        raise JitterError(f"{path}: no plot")
    return plots


def read_raw_names(path):
    """Check that a raw file has its header before a read; ngspice may leave an empty file."""
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    if "Variables:" not in text:
        raise JitterError(f"{path}: missing or empty rawfile")


def noise_plot(path, output):
    """The density plot of a .noise run: frequency, total and each device's part (A or V per root Hz)."""
    read_raw_names(path)
    for plot in read_raw(path):
        if "frequency" in plot and "onoise_spectrum" in plot:
            f = plot["frequency"]
            if len(f) < 2 or numpy.any(numpy.diff(f) <= 0):
                raise JitterError(f"{path}: frequency does not rise")
            devices = {name[len("onoise_"):]: values ** 2 for name, values in plot.items()
                       if name.startswith("onoise_") and name != "onoise_spectrum"}
            if not devices:
                raise JitterError(f"{path}: no device contributions for {output}")
            total = plot["onoise_spectrum"] ** 2
            parts = sum(device_totals(devices).values())
            if numpy.any(numpy.abs(parts - total) > 0.02 * total + 1e-300):
                raise JitterError(f"{path}: the device parts do not add up to the total")
            gain = None
            if "inoise_spectrum" in plot:
                with numpy.errstate(divide="ignore", invalid="ignore"):
                    gain = plot["onoise_spectrum"] ** 2 / plot["inoise_spectrum"] ** 2
            return f, plot["onoise_spectrum"] ** 2, devices, gain
    raise JitterError(f"{path}: no noise spectrum for {output}")


def device_totals(devices):
    """Each device's total, without the parts that ngspice lists per mechanism."""
    names = {name for name in devices if " " not in name}
    totals = {}
    for name in names:
        cuts = [k for k, char in enumerate(name) if char == "_"]
        if not any(name[:k] in names for k in cuts):
            totals[name] = devices[name]
    return totals


def is_thermal_shunt(device):
    """The kit's HBT ties its thermal node to ground through 1 Gohm, which ngspice gives
    thermal noise although it is no electrical source."""
    kind, _, path = device.partition(".")
    return kind == "r" and path.split(".")[-1] == "rt"


def scalar(log, name):
    """A value printed as 'name = value' by the control script."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not matches:
        raise JitterError(f"{name} is missing from the output")
    try:
        value = float(matches[-1])
    except ValueError as error:
        raise JitterError(f"{name} = {matches[-1]} is not a number") from error
    if not math.isfinite(value):
        raise JitterError(f"{name} is not finite")
    return value


# NETLIST HANDLING

def subckt(netlist, name):
    """Port list and body lines of one subcircuit, comments dropped."""
    lines, ports, inside = [], None, False
    for raw in netlist.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip() if not raw.lstrip().startswith("*") else raw
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [w.lower() for w in words[2:]]
            inside = True
            lines = []
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                return ports, lines
            lines.append(line)
    raise JitterError(f"the netlist has no subcircuit {name}")


def instance(name, cell, ports, nets):
    """An instance line wired by port name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise JitterError(f"{cell}: no connection for port(s) {' '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def parse_instances(lines):
    """(name, nodes, rest) of each element line; section comments give each a section."""
    elements, section = [], "main"
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            label = line.lstrip("* ").strip()
            if label and label.upper() == label and any(c.isalpha() for c in label):
                section = label.lower()
            continue
        if words[0].startswith("+") or words[0].startswith("."):
            raise JitterError(f"cannot place line '{line}'")
        name = words[0].lower()
        if name[0] in "crl":
            nodes, rest = words[1:3], words[3:]
        else:
            end = next((k for k, w in enumerate(words) if "=" in w), len(words))
            nodes, rest = words[1:end - 1], words[end - 1:]
        elements.append((name, [n.lower() for n in nodes], rest, section))
    return elements


def labelled_instances(netlist, cell):
    """parse_instances of one subcircuit. The netlists that signoff writes carry no comments,
    so where the given one has no section labels they come from the block's own file,
    provided it holds the same elements."""
    _, lines = subckt(netlist, cell)
    elements = parse_instances(lines)
    if any(section != "main" for _, _, _, section in elements):
        return elements
    own = ROOT / "spice" / f"{cell}.spice"
    if not own.exists():
        return elements
    labels = {name: section for name, _, _, section in parse_instances(subckt(own.read_text(), cell)[1])}
    if set(labels) != {name for name, _, _, _ in elements}:
        return elements
    return [(name, nodes, rest, labels[name]) for name, nodes, rest, _ in elements]


def sections(netlist, cell):
    """Section label of each element of a subcircuit."""
    return {name: section for name, _, _, section in labelled_instances(netlist, cell)}


# SIMULATION

class Runner:
    def __init__(self, folder, header):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "header.spice").write_text(header)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.cpu = 0.0
        self.cpu_by_run = {}

    def simulate(self, name, text):
        """One run; when it fails, once more from the deck's point with self-heating off."""
        try:
            return self.simulate_once(name, text)
        except JitterError as error:
            failures = [str(error)]
        guide = self.cool_guide(name, text)
        if guide is not None:
            try:
                return self.simulate_once(name, sim.guided(text, guide))
            except JitterError as error:
                failures.append(f"guided by the cool point: {error}")
        raise JitterError("; ".join(failures))

    def cool_guide(self, name, text):
        cells = self.folder / "cells.spice"
        if ".include cells.spice" not in text or not cells.exists():
            return None
        spent = [0.0]
        failures = []
        try:
            return sim.cool_nodeset(self.folder, f"{name}_cool", text.replace(".include cells.spice", cells.read_text()),
                                    spent, failures)
        except sim.SimulationError:
            return None
        finally:
            self.cpu += spent[0]
            self.cpu_by_run[f"{name}_cool"] = spent[0]

    def simulate_once(self, name, text):
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        self.cpu += spent
        self.cpu_by_run[name] = spent
        body = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(
                r"simulation interrupted|aborted|DC solution failed|could not be simulated|no such vector|^error",
                body, re.IGNORECASE | re.MULTILINE):
            raise JitterError(f"{name}: ngspice failed, see {log}")
        return body


def spiceinit():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


class Budget:
    def __init__(self, header, netlist, folder, vdd, vlv):
        self.netlist = netlist
        self.vdd = vdd
        self.vlv = vlv
        self.ports = {cell: subckt(netlist, cell)[0] for cell in CELLS}
        self.run = Runner(folder, header)
        self.regulator_vdda = None
        self.regulator_lines = []
        (self.run.folder / "cells.spice").write_text(netlist)
        self.probe_cell, self.tail_net, self.stage = self.ring_probe()
        with open(self.run.folder / "cells.spice", "a") as out:
            out.write("\n" + self.probe_text + "\n")

    # BIAS DECK

    def bias_deck(self, title, code, vc, control, gains=None, supply=None, settle="0"):
        nets = lambda **extra: {"vdda": "vdda", "vss": "0", **extra}
        level = lambda bit: "{vlv}" if (code >> bit) & 1 else "0"
        lines = [title, ".include header.spice", ".include cells.spice", OPTIONS, "",
                 "* PIN AND VCP FILTER",
                 "vtbpin tbpin 0 {vdd} ac 1",
                 "rtbpin tbpin vdd18 0.2",
                 "xrcp vdd18 vcp 0 rppd w=4u l=1.5u",
                 "xccp vcp 0 cap_cmim w=163u l=163u", "",
                 "* CONTROL LINES THROUGH 1 KOHM"]
        controls = {"b4": level(4), "b3": level(3), "b2": level(2), "b1": level(1), "b0": level(0),
                    "settle": settle, "clamp_lo": "0", "clamp_hi": "0"}
        for net, value in controls.items():
            lines += [f"vtb{net} tb{net} 0 {value}", f"rtb{net} tb{net} {net} 1k noisy=0"]
        lines += ["", "* BLOCKS",
                  instance("xldo", "ldo", self.ports["ldo"], {"vdd18": "vdd18", "vdda": "vdda", "vss": "0"})
                  if supply is None else f"vtbdd tbdd 0 {supply:.4f}\nrtbdd tbdd vdda 0.1",
                  instance("xbgr", "bgr", self.ports["bgr"], nets(settle="settle", ib0="iref", ib1="ib1", ib2="ib2",
                                                                  ib3="ib3", ib4="ib4")),
                  instance("xdac", "idac", self.ports["idac"], nets(iref="iref", settle="settle", b4="b4", b3="b3",
                                                                    b2="b2", b1="b1", b0="b0", isum="isum",
                                                                    ipre="ipre")),
                  "vtbsum isum isumr 0",
                  instance("xrbias", "ring_bias", self.ports["ring_bias"],
                           nets(isum="isumr", vtail="vtail", vload="vload", icpi="icpi", icpp="icpp",
                                settle="settle")),
                  self.probe_instance(nets(vtail="vtail", vload="vload",
                                           **{f"o{k}{s}": f"o{k}{s}" for k in range(1, 5) for s in "pn"})),
                  instance("xlfi", "lf_int", self.ports["lf_int"],
                           nets(vc="vc", iout="isum", clamp_lo="clamp_lo", clamp_hi="clamp_hi")),
                  instance("xlfp", "lf_prop", self.ports["lf_prop"], nets(iin="vprop", iout="isum", ipre="ipre")),
                  # The pumps stay out of this deck: with them in, the operating point does not
                  # converge at the fast corner. Their bias lines see a resistor to vcp in place of
                  # the pump's bias diode, and the pump current is the bias current (cp mirrors it 1:1).
                  "xtbci vcp tbci 0 rppd w=0.5u l=115u",
                  "xtbcp vcp tbcp 0 rppd w=0.5u l=115u",
                  "vtbbi tbci icpi 0",
                  "vtbbp tbcp icpp 0",
                  "htbni tbni 0 vtbbi 1",
                  "htbnp tbnp 0 vtbbp 1", "",
                  "* LOADS OF THE OTHER BIAS LINES AND RING OUTPUTS"]
        lines += [f"xtbl{k} ib{k} 0 0 rppd w=0.5u l=96u" for k in range(1, 5)]
        lines += [f"ctbo{k}{s} o{k}{s} 0 10f" for k in (1, 3) for s in "pn"]
        lines += ["", "* CONTROL VOLTAGE HELD NOISELESS, CURRENT PROBES",
                  f"vtbvc tbvc 0 {vc:.6f}",
                  "rtbvc tbvc vc 1k noisy=0",
                  "itbvc 0 vc dc 0 ac 1"]
        if gains:
            lines += ["", "* FRACTIONAL FREQUENCY SENSE",
                      f"etbsense sense 0 poly({len(gains)}) {' '.join(f'{node} 0' for node in gains)} 0 "
                      + " ".join(f"{value:.6e}" for value in gains.values())]
        if (self.run.folder / "nodeset.spice").exists():
            lines.append(".include nodeset.spice")
        lines += ["", ".control", "set filetype=ascii", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def start(self, code, vc):
        """Operating point with VDDA from a source, kept as the nodeset of the later decks.

        The whole bias deck with the regulator does not converge from scratch (gmin and
        source stepping both fail), nor from the point of another band, but it does from
        this point. The settle bypass is held on here: with it off the transient that
        ngspice falls back on ends long before the 25 us filters have settled."""
        (self.run.folder / "nodeset.spice").unlink(missing_ok=True)
        # A first point at 14/15 of the pin gives the load; the regulator alone then gives its
        # output at that load, and the point is solved again with VDDA there, the supply of the
        # control sweep. At fast the sweep fails from the first point (9 mV lower), and
        # converges from the second (hand runs).
        self.run.simulate("load", self.bias_deck("jitter: load of the bias deck", code, vc,
                                                 ["op", "write load.raw all"], supply=self.vdd * 14 / 15,
                                                 settle="{vlv}"))
        try:
            load = -float(read_raw(self.run.folder / "load.raw")[0]["i(vtbdd)"][0])
        except KeyError as error:
            raise JitterError(f"the first point lacks the supply current {error}") from error
        self.regulator_point(load)
        self.run.simulate("start", self.bias_deck("jitter: starting point", code, vc, ["op", "write start.raw all"],
                                                  supply=self.regulator_vdda, settle="{vlv}"))
        plot = read_raw(self.run.folder / "start.raw")[0]
        self.keep_nodeset(plot, 0, skip=("vdda", "vdd18"))
        # The clamp levels are the taps of the divider in lf_int.
        try:
            return float(plot["v(xlfi.tl)"][0]), float(plot["v(xlfi.th)"][0])
        except KeyError as error:
            raise JitterError(f"lf_int has no clamp tap {error}") from error

    def keep_nodeset(self, plot, index, skip=(), card=".nodeset"):
        """Node voltages of one solved point, as the nodeset (or with card .ic, the initial
        state) of the next deck."""
        lines = []
        for name, value in plot.items():
            if not name.startswith("v("):
                continue
            node = name[2:-1]
            if "#" in node or node.startswith("tb") or node in skip or node == "v-sweep":
                continue
            lines.append(f"{card} v({node})={value[index]:.6g}")
        if len(lines) < 20:
            raise JitterError("too few node voltages for a nodeset")
        # A point solved without the regulator takes the regulator's own point at that load.
        if self.regulator_lines and not any(line.startswith(f"{card} v(xldo.") for line in lines):
            lines = [line for line in lines if not line.startswith(f"{card} v(vdda)=")] + self.regulator_lines
        (self.run.folder / "nodeset.spice").write_text("\n".join(lines) + "\n")

    def regulator_point(self, load):
        """The regulator alone from the pin at the bias deck's load current: its output, which
        the control sweep's supply source takes, and its nodes, which lead the decks that hold it.

        At fast the bias deck with the regulator fails from the point solved without it, even
        with these nodes set, once its control moves by 10 mV; with its output from a source it
        sweeps at the 1e10 shunt from a point solved at that output. Over the sweep the regulator's output moves by under 1 mV at
        fast (0.6 mV over 0.8 to 1.24 V, hand run of the sweep at a 1e8 shunt), so the source
        leaves out only that."""
        if not 1e-4 < load < 0.1:
            raise JitterError(f"the bias deck draws {load:.3g} A from its supply")
        lines = ["jitter: regulator alone", ".include header.spice", ".include cells.spice", OPTIONS,
                 "vtbpin tbpin 0 {vdd}", "rtbpin tbpin vdd18 0.2",
                 instance("xldo", "ldo", self.ports["ldo"], {"vdd18": "vdd18", "vdda": "vdda", "vss": "0"}),
                 f"itbload vdda 0 {load:.6e}",
                 ".control", "set filetype=ascii", "op", "write regulator.raw all", "quit", ".endc", ".end"]
        self.run.simulate("regulator", "\n".join(lines) + "\n")
        plot = read_raw(self.run.folder / "regulator.raw")[0]
        try:
            self.regulator_vdda = float(plot["v(vdda)"][0])
        except KeyError as error:
            raise JitterError(f"the regulator's point lacks {error}") from error
        if not 0.8 * self.vdd < self.regulator_vdda < self.vdd:
            raise JitterError(f"the regulator alone gives {self.regulator_vdda:.4f} V")
        self.regulator_lines = [f".nodeset v({name[2:-1]})={values[0]:.6g}" for name, values in plot.items()
                                if name.startswith("v(xldo.") and "#" not in name]
        self.regulator_lines.append(f".nodeset v(vdda)={self.regulator_vdda:.6g}")

    def operating_point(self, name, code, vc):
        """Operating point at the lock, kept as the nodeset of the next deck."""
        self.run.simulate(name, self.bias_deck("jitter: operating point", code, vc, ["op", f"write {name}.raw all"]))
        plot = read_raw(self.run.folder / f"{name}.raw")[0]
        self.keep_nodeset(plot, 0)
        return plot

    def band_bias(self, codes, vc):
        """isum and the ring's bias lines at some bands, VDDA from a source and the bypass on."""
        (self.run.folder / "nodeset.spice").unlink(missing_ok=True)
        lines = []
        for code in codes:
            for bit in range(5):
                lines.append(f"alter vtbb{bit} dc = {self.vlv if (code >> bit) & 1 else 0}")
            lines.append("op")
            for key, vector in (("isum", "i(vtbsum)"), ("vtail", "v(vtail)"), ("vload", "v(vload)"),
                                ("vdda", "v(vdda)")):
                lines += [f"let {key}{code} = {vector}", f"echo \"{key}{code} = $&{key}{code}\""]
        name = "bands_" + "_".join(str(code) for code in codes)
        log = self.run.simulate(name, self.bias_deck("jitter: bands", codes[0], vc, lines,
                                                      supply=self.vdd * 14 / 15, settle="{vlv}"))
        return [{key: scalar(log, f"{key}{code}") for key in ("isum", "vtail", "vload", "vdda")} for code in codes]

    def band_search(self, vc):
        """The band whose ring frequency at vc is nearest F_OUT, by the secant method on the code."""
        freqs = {}
        for code, bias in zip((0, 31), self.band_bias([0, 31], vc)):
            freqs[code] = self.core_frequency(f"band{code}", bias)
        if not freqs[0] < F_OUT < freqs[31]:
            raise JitterError(f"bands 0 and 31 run at {freqs[0] / 1e9:.3f} and {freqs[31] / 1e9:.3f} GHz, "
                              f"not around {F_OUT / 1e9:.3f} GHz")
        for _ in range(4):
            low = max(code for code, f in freqs.items() if f <= F_OUT)
            high = min(code for code, f in freqs.items() if f > F_OUT)
            if high - low <= 1:
                break
            guess = low + round((F_OUT - freqs[low]) / (freqs[high] - freqs[low]) * (high - low))
            code = int(numpy.clip(guess, low + 1, high - 1))
            freqs[code] = self.core_frequency(f"band{code}", self.band_bias([code], vc)[0])
        return min(freqs, key=lambda code: abs(freqs[code] - F_OUT))

    def core_frequency(self, name, bias):
        """Frequency of ring_core with its bias lines held."""
        self.run.simulate(name, self.ring_deck(f"jitter: ring at {name}", bias,
                                               self.ring_waveform_cmd(name, CORE_SETTLE_S + CORE_MEASURE_S)))
        time, wave = self.read_wave(name)
        return self.ring_frequency(time, wave, CORE_SETTLE_S)[0]

    def lock_point(self, sweep):
        """vc in the sweep at which ring_core runs at F_OUT, by the secant method."""
        bias_at = lambda vc: {key: float(numpy.interp(vc, sweep["vc"], sweep[key])) for key in ("vtail", "vload", "vdda")}
        low, high = sweep["vc"][0], sweep["vc"][-1]
        middle = (low + high) / 2
        points = [middle - 0.1, middle + 0.1]
        freqs = [self.core_frequency(f"lock{k}", bias_at(vc)) for k, vc in enumerate(points)]
        for k in range(3):
            if abs(freqs[-1] / F_OUT - 1) < LOCK_TOLERANCE:
                break
            slope = (freqs[-1] - freqs[-2]) / (points[-1] - points[-2])
            if slope <= 0:
                raise JitterError("ring frequency does not rise with vc")
            vc = points[-1] + (F_OUT - freqs[-1]) / slope
            if not low <= vc <= high:
                raise JitterError(f"3.125 GHz needs vc = {vc:.3f} V, outside the sweep at this band")
            points.append(vc)
            freqs.append(self.core_frequency(f"lock{len(points) - 1}", bias_at(vc)))
        if abs(freqs[-1] / F_OUT - 1) > LOCK_TOLERANCE:
            raise JitterError(f"ring reaches {freqs[-1] / 1e9:.3f} GHz, not {F_OUT / 1e9:.3f} GHz")
        return points[-1], bias_at(points[-1])

    def control_sweep(self, code, low, high):
        """The bias lines against vc at one band, swept out both ways from the starting point.

        The filter bypass stays on, as at the starting point. It only shorts resistors that
        carry gate leakage, so isum moves by well under 1%. The supply is a source at the
        regulator's own output (regulator_point)."""
        lines = [f"dc vtbvc 0.8 {high:.4f} 0.01", "write sweep_up.raw all",
                 f"dc vtbvc 0.8 {low:.4f} -0.01", "write sweep_down.raw all"]
        if self.regulator_vdda is None:
            raise JitterError("the control sweep needs the regulator's point")
        self.run.simulate("sweep", self.bias_deck("jitter: control sweep", code, 0.8, lines, settle="{vlv}",
                                                  supply=self.regulator_vdda))
        up = read_raw(self.run.folder / "sweep_up.raw")[0]
        down = read_raw(self.run.folder / "sweep_down.raw")[0]
        if set(up) != set(down):
            raise JitterError("the two halves of the control sweep hold different vectors")
        plot = {name: numpy.concatenate([down[name][:0:-1], up[name]]) for name in up}
        try:
            return plot, {key: plot[name] for key, name in
                          [("vc", "v(vc)"), ("isum", "i(vtbsum)"), ("vtail", "v(vtail)"), ("vload", "v(vload)"),
                           ("vdda", "v(vdda)")]}
        except KeyError as error:
            raise JitterError(f"sweep lacks {error}") from error

    def settle_off(self, code, vc):
        """The lock point with the filter bypass turned off by a sweep of its control."""
        lines = [f"dc vtbsettle {self.vlv:.3f} 0 -0.05", "write settle.raw all"]
        if self.regulator_vdda is None:
            raise JitterError("the bypass sweep needs the regulator's point")
        # With the regulator in it this sweep fails at fast at any shunt from 1e8 up; from a
        # source at the regulator's output it converges at the 1e10 shunt (hand runs).
        self.run.simulate("settle", self.bias_deck("jitter: bypass off", code, vc, lines, settle="{vlv}",
                                                   supply=self.regulator_vdda))
        self.keep_nodeset(read_raw(self.run.folder / "settle.raw")[0], -1)

    # RING DECKS

    def ring_probe(self):
        """ring_core with the first stage's tail net brought out as a port."""
        ports, lines = subckt(self.netlist, "ring_core")
        elements = labelled_instances(self.netlist, "ring_core")
        tail = None
        for name, nodes, rest, _ in elements:
            model = rest[0].lower() if rest else ""
            if model.startswith("npn") and nodes and nodes[0] in ("o1p", "o1n"):
                tail = nodes[2]
                break
        if tail is None:
            raise JitterError("ring_core: no npn with its collector on o1p or o1n")
        if tail in ports:
            raise JitterError("ring_core: the first stage's tail is already a port")

        # The first stage: devices on o1p, o1n (other than by a base) or the tail, and what
        # hangs from the nets they reach through a channel or a resistor. A net reached
        # only by a gate or a base (a cascode bias line) is held, not followed.
        stage, internal, held = [], set(), set()
        frontier = {tail, "o1p", "o1n"}
        changed = True
        while changed:
            changed = False
            for element in elements:
                name, nodes, rest, _ = element
                if element in stage:
                    continue
                model = rest[0].lower() if rest else ""
                control = 1 if model.startswith(("npn", "sg13")) else None
                touching = [k for k, node in enumerate(nodes) if (node in frontier or node in internal) and k != control]
                if not touching or name[0] == "c" or model.startswith("cap"):
                    continue
                stage.append(element)
                for k, node in enumerate(nodes):
                    if node in ports or node == tail or node in internal:
                        continue
                    if k == control:
                        held.add(node)
                    else:
                        internal.add(node)
                        changed = True
        held -= internal
        self.bias_nets = sorted(held)
        self.wave_nets = ["o1p", "o1n", "o4p", "o4n", "tail1"] + self.bias_nets
        self.probe_ports = ports + [tail] + self.bias_nets
        self.probe_text = "\n".join([f".subckt ring_core_probe {' '.join(self.probe_ports)}", *lines,
                                     ".ends ring_core_probe"])

        # sections that drive a bias line are its generator
        self.bias_sections = set()
        for name, nodes, rest, section in elements:
            model = rest[0].lower() if rest else ""
            control = 1 if model.startswith(("npn", "sg13")) else None
            if name[0] != "c" and any(node in held and k != control for k, node in enumerate(nodes)):
                self.bias_sections.add(section)
        if any(element[3] in self.bias_sections for element in stage):
            raise JitterError("ring_core: a bias line's generator shares a section with the first stage")
        return "ring_core_probe", tail, stage

    def probe_instance(self, nets):
        """ring_core with its first tail on tail1 and each bias line on b_<line>."""
        nets = {**nets, self.tail_net: "tail1", **{net: f"b_{net}" for net in self.bias_nets}}
        return instance("xring", self.probe_cell, self.probe_ports, nets)

    def ring_deck(self, title, bias, control, kicks=None):
        ports = self.ports["ring_core"]
        nets = {port: port for port in ports}
        nets["vss"] = "0"
        lines = [title, ".include header.spice", ".include cells.spice", OPTIONS, ".option method=trap", "",
                 "* BIAS THROUGH REAL IMPEDANCES",
                 f"vtbdd tbdd 0 {bias['vdda']:.6f}", "rtbdd tbdd vdda 1",
                 f"vtbtail tbtail 0 {bias['vtail']:.6f}", "rtbtail tbtail vtail 1k",
                 f"vtbload tbload 0 {bias['vload']:.6f}", "rtbload tbload vload 100", "",
                 "* RING, FIRST TAIL AND BIAS LINES BROUGHT OUT",
                 self.probe_instance(nets)]
        lines += [f"itbb_{net} 0 b_{net} dc 0" for net in self.bias_nets] + [""]
        lines += [f"ctbo{k}{s} o{k}{s} 0 10f" for k in (1, 3) for s in "pn"]
        for node, pwl in (kicks or {}).items():
            lines.append(f"itbkick{node} 0 {node} pwl({pwl})")
        lines += [".ic v(o1p)={:.4f}".format(bias["vdda"]), "", ".control", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def ring_waveform_cmd(self, name, stop):
        saved = " ".join(f"v({net})" for net in self.wave_nets[:5]) + "".join(
            f" v(b_{net})" for net in self.bias_nets)
        return [f"tran {RING_STEP_S / 4:.3e} {stop:.4e} 0 {RING_STEP_S:.3e}", f"wrdata {name}.txt {saved}"]

    def read_wave(self, name):
        try:
            data = numpy.loadtxt(self.run.folder / f"{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise JitterError(f"{name}.txt: {error}") from error
        if data.shape[1] != 2 * len(self.wave_nets) or data.shape[0] < 100 or not numpy.all(numpy.isfinite(data)):
            raise JitterError(f"{name}.txt: garbled waveform table")
        return data[:, 0], {net: data[:, 2 * k + 1] for k, net in enumerate(self.wave_nets)}

    def ring_frequency(self, time, wave, start):
        edges = crossings(time, wave["o1p"] - wave["o1n"])
        edges = edges[edges > start]
        if len(edges) < 6:
            raise JitterError("the ring does not oscillate")
        return (len(edges) - 1) / (edges[-1] - edges[0]), edges

    def sensitivities(self, bias, isum):
        """Fractional frequency change per volt of vtail, vload, VDDA and each bias line inside
        ring_core, each with the others held.

        A bias line moves with vtail and VDDA through its generator, so its share is taken out
        of their steps, and the sense of the bias deck adds it back through the line itself."""
        stop = CORE_SETTLE_S + CORE_MEASURE_S
        lines = [f"b_{net}" for net in self.bias_nets]
        cases = [("nominal", None)] + [(key, key) for key in DELTA_V] + [(line, line) for line in lines]
        source = {"vdda": "vtbdd", "vtail": "vtbtail", "vload": "vtbload"}
        control = []
        for name, key in cases:
            values = dict(bias)
            if key in DELTA_V:
                values[key] += DELTA_V[key]
            for k, src in source.items():
                control.append(f"alter {src} dc = {values[k]:.6f}")
            for line in lines:
                control.append(f"alter itb{line} dc = {BIAS_LINE_STEP * isum if line == key else 0:.6e}")
            control += self.ring_waveform_cmd(f"ring_{name}", stop)
        self.run.simulate("sensitivity", self.ring_deck("jitter: ring sensitivity", bias, control))
        freq, level = {}, {}
        for name, _ in cases:
            time, wave = self.read_wave(f"ring_{name}")
            freq[name], _ = self.ring_frequency(time, wave, CORE_SETTLE_S)
            settled = time > CORE_SETTLE_S
            level[name] = {f"b_{net}": float(numpy.mean(wave[net][settled])) for net in self.bias_nets}
        return bias_line_gains(freq, level, DELTA_V)

    def isf(self, bias, f0, charge):
        period = 1 / f0
        nominal_time, nominal = self.read_wave("ring_nominal")
        _, edges = self.ring_frequency(nominal_time, nominal, CORE_SETTLE_S)
        first = edges[0]
        count = PHASES * KICK_NODES
        nodes = ["o1p", "o1n", "tail1"]
        kicks = {node: [] for node in nodes}
        times = []
        for k in range(count):
            node = nodes[k % KICK_NODES]
            phase = (k // KICK_NODES) / PHASES
            centre = first + (1 + KICK_SPACING * k + phase) * period
            sign = 1 if k % 2 == 0 else -1
            kicks[node].append((centre, sign))
            times.append((centre, node, sign))
        stop = first + (2 + KICK_SPACING * count) * period
        peak = charge / KICK_EDGE_S
        pwl = {}
        for node, items in kicks.items():
            points = ["0 0"]
            for centre, sign in items:
                points += [f"{centre - KICK_EDGE_S:.6e} 0", f"{centre:.6e} {sign * peak:.6e}", f"{centre + KICK_EDGE_S:.6e} 0"]
            pwl[node] = " ".join(points)
        control = self.ring_waveform_cmd("ring_kicked", stop)
        self.run.simulate("isf", self.ring_deck("jitter: impulse sensitivity", bias, control, pwl))
        time, wave = self.read_wave("ring_kicked")
        diff = wave["o1p"] - wave["o1n"]
        rising = crossings(time, diff)
        falling = crossings(time, diff, rising=False)
        rising = rising[rising > first - 3 * period]
        falling = falling[falling > first - 3 * period]
        rising, falling = without_glitches(rising, falling, period)
        centres = numpy.array([t for t, _, _ in times])
        shifts = phase_steps(rising, falling, centres, period)
        phases = kick_phases(rising, centres, period)
        result = {}
        for node in nodes:
            pick = [k for k, (_, n, _) in enumerate(times) if n == node]
            signed = numpy.array([times[k][2] * charge for k in pick])
            # a later edge is a lost phase
            result[node] = (phases[pick], -2 * math.pi * shifts[pick] / period / signed)
        return result, nominal_time, nominal, first

    def cycle_noise(self, bias, isf, time, wave, first, f0):
        """.noise of the first stage's devices, frozen at PHASES points of one cycle, ISF-weighted."""
        period = 1 / f0
        grid = numpy.arange(PHASES) / PHASES
        weights = {node: periodic_interp(*isf[node], grid) for node in isf}
        start = first + 2 * period
        values = {net: numpy.interp(start + grid * period, time, wave[net]) for net in wave}
        held_values = lambda m: {"vdda": bias["vdda"], "vtail": bias["vtail"], "vload": bias["vload"],
                                 **{net: values[net][m] for net in values}}
        ports = self.ports["ring_core"] + [self.tail_net]
        stage_nets = set()
        for _, nodes, _, _ in self.stage:
            stage_nets.update(nodes)
        lines = ["jitter: first ring stage at points of its cycle", ".include header.spice", ".include cells.spice", OPTIONS, ""]
        previous = "0"
        for m in range(PHASES):
            held = held_values(m)
            rename = {}
            for net in sorted(stage_nets):
                if net == "vss":
                    rename[net] = "0"
                elif net in ports or net in self.bias_nets:
                    port = "tail1" if net == self.tail_net else net
                    if port not in held:
                        raise JitterError(f"ring_core: no bias value for net {net} of the first stage")
                    rename[net] = f"h{m}_{port}"
                    excite = " ac 1" if (m, port) == (0, "vdda") else ""
                    lines.append(f"vtbh{m}_{port} h{m}_{port} 0 {held[port]:.6f}{excite}")
                else:
                    rename[net] = f"i{m}_{net}"
            for name, nodes, rest, _ in self.stage:
                lines.append(f"{name}_c{m} {' '.join(rename[n] for n in nodes)} {' '.join(rest)}")
            probes = [(f"vtbh{m}_{port}", weights[port][m] * WEIGHT_SCALE) for port in ("o1p", "o1n", "tail1")
                      if rename.get(port if port != "tail1" else self.tail_net, "").startswith("h")]
            if len(probes) != 3:
                raise JitterError("the first stage does not reach both outputs and its tail")
            lines.append(f"htbw{m} w{m} {previous} poly(3) {' '.join(p for p, _ in probes)} 0 "
                         + " ".join(f"{w:.6e}" for _, w in probes))
            previous = f"w{m}"
            lines.append("")
        lines += [f"rtbw {previous} 0 1meg noisy=0", "", ".control", "set filetype=ascii",
                  f"noise v({previous}) vtbh0_vdda {RING_NOISE_POINTS}", "setplot noise1", "write cycle_noise.raw all", "quit",
                  ".endc", ".end"]
        self.run.simulate("cycle_noise", "\n".join(lines) + "\n")
        f, _, devices, _ = noise_plot(self.run.folder / "cycle_noise.raw", "weighted stage current")
        devices = {name: value for name, value in device_totals(devices).items() if not is_thermal_shunt(name)}
        kinds = {}
        stage_models = {name: (rest[0].lower() if rest else name[0]) for name, _, rest, _ in self.stage}
        stage_kinds = {}
        for name, nodes, rest, _ in self.stage:
            if stage_models[name].startswith("npn"):
                stage_kinds[name] = "ring_pairs"
            elif "o1p" in nodes or "o1n" in nodes:
                stage_kinds[name] = "ring_loads"
            else:
                stage_kinds[name] = "ring_tails"
        for device, density in devices.items():
            path = device.split(".")[1]
            match = re.match(r"(.+)_c(\d+)$", path)
            if not match or match.group(1) not in stage_models:
                raise JitterError(f"cycle noise: device {device} not in the first stage")
            kind = stage_kinds[match.group(1)]
            table = kinds.setdefault((kind, match.group(1)), numpy.zeros((PHASES, len(f))))
            table[int(match.group(2))] += density / WEIGHT_SCALE ** 2
        stages = sum(1 for _, nodes, rest, _ in parse_instances(subckt(self.netlist, "ring_core")[1])
                     if rest and rest[0].lower().startswith("npn")) // 2
        per_device = ring_phase_noise(f, kinds, stages)
        shares = {}
        for (kind, _), density in per_device.items():
            shares[kind] = shares.get(kind, 0) + density
        return f, shares, weights

    # NOISE OF THE BIAS, SUMMING NODE AND PUMPS

    def bias_noise(self, code, vc, gains):
        """.noise of the fractional frequency sense at the lock; the pumps' bias currents and vprop."""
        plot = self.operating_point("op_lock", code, vc)
        try:
            lock = {"icpi": abs(plot["i(vtbbi)"][0]), "icpp": abs(plot["i(vtbbp)"][0]), "vprop": plot["v(vprop)"][0]}
        except KeyError as error:
            raise JitterError(f"op_lock.raw lacks {error}") from error
        lines = [f"noise v(sense) vtbpin {NOISE_POINTS}", "setplot noise1", "write noise_sense.raw all",
                 f"noise v(tbni) vtbpin {NOISE_POINTS}", "setplot noise3", "write noise_bias_int.raw all",
                 f"noise v(tbnp) vtbpin {NOISE_POINTS}", "setplot noise5", "write noise_bias_prop.raw all"]
        self.run.simulate("noise_sense", self.bias_deck("jitter: noise of the frequency sense", code, vc, lines,
                                                        gains=gains))
        return lock

    def pump_deck(self, title, vc, lock, on, control, nodeset=True, detector=False):
        nets = lambda bias, out: {"vcp": "vcp", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                  "ibias": bias, "out": out, "en": "cp_en"}
        swapped = lambda bias, out: {**nets(bias, out), "up": "dn", "upb": "dnb", "dn": "up", "dnb": "upb"}
        lines = [title, ".include header.spice", ".include cells.spice", OPTIONS, "",
                 "* PIN AND VCP FILTER",
                 "vtbpin tbpin 0 {vdd}", "rtbpin tbpin vdd18 0.2",
                 "xrcp vdd18 vcp 0 rppd w=4u l=1.5u", "xccp vcp 0 cap_cmim w=163u l=163u", ""]
        if detector:
            clock = (f"pulse(0 {{vlv}} {1e-9 - PULSE_EDGE_S / 2:.4e} {PULSE_EDGE_S:.3g} {PULSE_EDGE_S:.3g} "
                     f"{PERIOD / 2 - PULSE_EDGE_S:.6e} {PERIOD:.6e})")
            lines += ["* DETECTOR, REFERENCE AND FEEDBACK EDGES TOGETHER, 1.2 V CMOS THROUGH 50 OHM",
                      "vtbvlv tbvlv 0 {vlv}", "rtbvlv tbvlv vlv 2",
                      f"vtbclkr tbclkr 0 {clock}", "rtbclkr tbclkr ref 50",
                      f"vtbclkf tbclkf 0 {clock}", "rtbclkf tbclkf fb 50", "ctbfb fb 0 10f",
                      instance("xpfd", "pfd", self.ports["pfd"], {"vcp": "vcp", "vlv": "vlv", "vss": "0", "ref": "ref",
                                                                  "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                                  "dnb": "dnb"})]
            body = "\n".join(subckt(self.netlist, "pfd")[1])
            # the reset loop has two DC states, so its dynamic nodes start precharged
            held = {"rst": "0", "rx": "{vlv}", "fx": "{vlv}"}
            lines += [".ic v(vlv)={vlv}"]
            lines += [f".ic v(xpfd.{node})={level}" for node, level in held.items() if re.search(rf"\b{node}\b", body)]
        else:
            lines += ["* DETECTOR OUTPUTS AT VCP LEVELS",
                      f"vtbpfd tbup 0 {'{vdd}' if on else '0'}", "vtbref tbref 0 {vdd}", "etbupb tbupb 0 tbref tbup 1",
                      "rtbup tbup up 1k noisy=0", "rtbdn tbup dn 1k noisy=0",
                      "rtbupb tbupb upb 1k noisy=0", "rtbdnb tbupb dnb 1k noisy=0"]
        lines += ["", "* ENABLE AT 1.2 V", "vtben tben 0 {vlv}", "rtben tben cp_en 1k noisy=0", "",
                 "* BIAS SINKS FROM THE LOCK POINT",
                 f"itbbi cpibias 0 dc {lock['icpi']:.6e} ac 0", "rtbbi cpibias 0 1meg noisy=0",
                 f"itbbp cppbias 0 dc {lock['icpp']:.6e} ac 0", "rtbbp cppbias 0 1meg noisy=0", "",
                 "* PUMPS, OUTPUTS HELD NOISELESS AT THE LOCK",
                 instance("xcpi", "cp", self.ports["cp"], nets("cpibias", "vc")),
                 # the proportional mirror input is a PMOS diode, so its pump has up and dn exchanged
                 instance("xcpp", "cp", self.ports["cp"], swapped("cppbias", "vprop")),
                 f"vtbvc tbvc 0 {vc:.6f}", "rtbvc tbvc vc 1k noisy=0", "itbvc 0 vc dc 0 ac 1",
                 f"vtbprop tbprop 0 {lock['vprop']:.6f}", "rtbprop tbprop vprop 1k noisy=0",
                 "itbprop 0 vprop dc 0 ac 1"]
        if nodeset:
            lines.append(".include nodeset.spice")
        lines += ["", ".control", "set filetype=ascii", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def pump_noise(self, vc, lock):
        """Current noise into vc and vprop from both pumps, with both sides on and then off.

        The pumps' operating point does not converge from scratch at the fast corner. A
        2 us transient from zero with both sides on reaches it, and the off state is then
        reached by sweeping the detector outputs down."""
        control = ["tran 2n 2u 0 20n uic", "write pump_start.raw all"]
        self.run.simulate("pump_start", self.pump_deck("jitter: pumps from zero", vc, lock, True, control,
                                                       nodeset=False))
        self.keep_nodeset(read_raw(self.run.folder / "pump_start.raw")[0], -1)
        # a noise run's input needs an ac value, and ngspice takes the gain from that source alone
        control = []
        runs = [("vc", "itbvc", "noise_vc_on"), ("vprop", "itbprop", "noise_prop_on"),
                ("vc", "itbbi", "noise_vc_bias"), ("vprop", "itbbp", "noise_prop_bias")]
        for k, (node, source, name) in enumerate(runs):
            control += [f"noise v({node}) {source} {NOISE_POINTS}", f"setplot noise{2 * k + 1}", f"write {name}.raw all"]
        control += [f"dc vtbpfd {self.vdd:.3f} 0 -0.05", "write pumps_off.raw all"]
        self.run.simulate("pump_noise_on", self.pump_deck("jitter: pump noise, both sides on", vc, lock, True, control))
        self.keep_nodeset(read_raw(self.run.folder / "pumps_off.raw")[0], -1)
        control = [f"noise v(vc) itbvc {NOISE_POINTS}", "setplot noise1", "write noise_vc_off.raw all"]
        self.run.simulate("pump_noise_off", self.pump_deck("jitter: pump noise, off", vc, lock, False, control))

    def pulse(self, vc, lock):
        """Width of up and dn in lock at half of VCP: the detector on both pumps at the lock
        point, reference and feedback edges together, read in the second cycle.

        With the detector in, the operating point fails at the fast corner, so the run starts
        without one from the pumps' off state, with the detector's dynamic nodes precharged."""
        self.keep_nodeset(read_raw(self.run.folder / "pumps_off.raw")[0], -1, card=".ic")
        start = 1e-9 + PERIOD / 2
        control = [f"tran 1p {1e-9 + 2 * PERIOD:.6e} 0 10p", "let vhalf = 0.5 * v(vcp)[0]"]
        for name, node, kind in [("uprise", "up", "rise"), ("upfall", "up", "fall"),
                                 ("dnrise", "dn", "rise"), ("dnfall", "dn", "fall")]:
            control.append(f"meas tran {name} when v({node})=vhalf {kind}=1 from={start:.6e}")
        control += ["let up_ps = 1e12 * (upfall - uprise)", "let dn_ps = 1e12 * (dnfall - dnrise)",
                    'echo "up_ps = $&up_ps"', 'echo "dn_ps = $&dn_ps"']
        log = self.run.simulate("pulse", self.pump_deck("jitter: detector pulse in lock", vc, lock, True, control,
                                                        detector=True))
        return pulse_widths(log)


def pulse_widths(log):
    """Widths of up and dn (s) printed by the pulse run, each within PULSE_RANGE_S."""
    widths = [scalar(log, "up_ps") * 1e-12, scalar(log, "dn_ps") * 1e-12]
    if not all(PULSE_RANGE_S[0] < width < PULSE_RANGE_S[1] for width in widths):
        raise JitterError(f"detector pulses of {widths[0] * 1e12:.0f} and {widths[1] * 1e12:.0f} ps in lock")
    return widths


def bias_line_gains(freq, level, steps):
    """f0 and the fractional frequency gain per volt of each line, from the nominal run, a
    run per stepped port (by steps) and a run per bias line (a current into it); level holds
    each bias line's mean voltage in each run. The ports' gains hold the bias lines."""
    f0 = freq["nominal"]
    lines = sorted(level["nominal"])
    gains = {}
    for line in lines:
        moved = level[line][line] - level["nominal"][line]
        if not abs(moved) >= BIAS_LINE_LEAST_V:
            raise JitterError(f"bias line {line} moved {moved * 1e3:.3g} mV, too little to read its gain")
        gains[line] = (freq[line] - f0) / f0 / moved
    for key, step in steps.items():
        total = (freq[key] - f0) / f0 / step
        gains[key] = total - sum(gains[line] * (level[key][line] - level["nominal"][line]) / step for line in lines)
    if not all(math.isfinite(value) for value in gains.values()):
        raise JitterError("a ring sensitivity is not a number")
    return f0, {key: gains[key] for key in [*steps, *lines]}


def group_of(device, section_maps):
    """Source name of one device in the bias deck."""
    if is_thermal_shunt(device):
        return "thermal_shunt"
    if "." not in device:
        # top-level primitives are all testbench parts (the 0.2 ohm pin resistance)
        if device.startswith(("rtb", "ctb")):
            return "testbench"
        raise JitterError(f"no source for device {device}")
    path = device.partition(".")[2].split(".")
    top = path[0]
    blocks = {"xldo": "ldo", "xbgr": "bgr", "xdac": "idac", "xlfi": "lf_int", "xlfp": "lf_prop",
              "xcpi": "pump_int", "xcpp": "pump_prop", "xrcp": "vcp_filter", "xccp": "vcp_filter",
              "xring": "ring_core"}
    if top == "xring":
        section = section_maps.get("ring_core", {}).get(path[1]) if len(path) > 1 else None
        return "ring_" + re.sub(r"[^a-z0-9]+", "_", section).strip("_") if section else "ring_core"
    if top == "xrbias":
        section = section_maps["ring_bias"].get(path[1], "main") if len(path) > 1 else "main"
        return "ring_bias_" + re.sub(r"[^a-z0-9]+", "_", section).strip("_")
    if top in blocks:
        return blocks[top]
    if top.startswith(("xtb", "rtb", "vtb", "itb", "etb", "htb", "ctb")):
        return "testbench"
    raise JitterError(f"no source for device {device}")


def estimate(header_text, netlist_text, folder, vdd, vlv, loop):
    """Estimate of the random jitter at F_OUT over BAND_HZ, every source shaped by the model's
    loop, whose gains (behaviour.gains) are given; rj_ps, sources (name to ps), the phase
    noise of each source and the run's figures."""
    _loop(loop, [BAND_HZ[0]])
    budget = Budget(header_text, netlist_text, folder, vdd, vlv)

    # lock point
    code = budget.band_search(0.8)
    low, high = budget.start(code, 0.8)
    plot, sweep = budget.control_sweep(code, low - 0.25, high + 0.25)
    vc_lock, bias = budget.lock_point(sweep)
    isum_lock = float(numpy.interp(vc_lock, sweep["vc"], sweep["isum"]))
    budget.keep_nodeset(plot, int(numpy.argmin(numpy.abs(sweep["vc"] - vc_lock))))
    budget.settle_off(code, vc_lock)

    # ring
    f0, gains = budget.sensitivities(bias, isum_lock)
    isf, time, wave, first = budget.isf(bias, f0, kick_charge(isum_lock, f0))
    f_ring, ring_shares, _ = budget.cycle_noise(bias, isf, time, wave, first, f0)

    # bias, summing node, LDO, pumps and the detector's pulse
    lock = budget.bias_noise(code, vc_lock, gains)
    icpi, icpp = lock["icpi"], lock["icpp"]
    if icpi < 1e-7 or icpp < 1e-7:
        raise JitterError(f"pump currents {icpi:.3g} and {icpp:.3g} A are too small")
    budget.pump_noise(vc_lock, lock)
    widths = budget.pulse(vc_lock, lock)
    pulse_s = sum(widths) / len(widths)

    section_maps = {"ring_bias": sections(netlist_text, "ring_bias"),
                    "ring_core": {name: section for name, section in sections(netlist_text, "ring_core").items()
                                  if section in budget.bias_sections}}
    folder = pathlib.Path(folder)
    f, _, devices, _ = noise_plot(folder / "noise_sense.raw", "fractional frequency")
    high_pass = oscillator_path(loop, f)
    phase = {}
    for device, density in device_totals(devices).items():
        source = group_of(device, section_maps)
        if source in ("ring_core", "testbench", "thermal_shunt", "ring_bias_pump_bias"):
            continue
        shaped = phase_from_fractional_frequency(f, density) * high_pass
        phase[source] = phase.get(source, 0) + shaped

    duty = pulse_s * F_REF
    pump_sets = [("pump_int", "noise_vc_on.raw", "noise_vc_off.raw", "int", ("xcpi",)),
                 ("pump_prop", "noise_prop_on.raw", None, "prop", ("xcpp",))]
    for name, on_file, off_file, path, tops in pump_sets:
        density = pump_current_density(folder / on_file, tops, section_maps, f) * duty
        if off_file:
            density = density + pump_current_density(folder / off_file, tops, section_maps, f) * (1 - duty)
        phase[name] = phase_from_pump(f, density, loop, path)

    # A pump passes its bias line's noise only while it conducts, and then only what its
    # source and sink do not share.
    line_sets = [("pump_bias_int", "noise_bias_int.raw", "noise_vc_bias.raw", "noise_vc_on.raw", "int"),
                 ("pump_bias_prop", "noise_bias_prop.raw", "noise_prop_bias.raw", "noise_prop_on.raw", "prop")]
    for name, line_file, bias_file, output_file, path in line_sets:
        density = bias_line_density(folder / line_file, section_maps, f)
        passed = current_gain(folder / bias_file, folder / output_file, f)
        phase[name] = phase_from_pump(f, density * passed * duty, loop, path)

    for kind, density in ring_shares.items():
        free = numpy.exp(numpy.interp(numpy.log(f), numpy.log(f_ring), numpy.log(density)))
        phase[kind] = free * high_pass

    sources = {name: rms_seconds(integrate(f, density)) * 1e12 for name, density in sorted(phase.items())}
    sources.update(HELD_AT_BUDGET)
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    groups = {}
    for group, members in GROUPS.items():
        groups[group] = math.sqrt(sum(sources.get(m, 0) ** 2 for m in members))
    groups["summing"] = math.sqrt(groups["summing"] ** 2 + sum(v ** 2 for k, v in sources.items()
                                                               if k.startswith("ring_bias_")))
    return {"rj_ps": total, "sources": sources, "groups": groups, "band": code, "vc_v": vc_lock,
            "vc_window_v": (low, high), "held_at_budget": sorted(HELD_AT_BUDGET),
            "isum_ua": isum_lock * 1e6, "f_ring_ghz": f0 / 1e9, "gains_per_v": gains, "icpi_ua": icpi * 1e6,
            "icpp_ua": icpp * 1e6, "pulse_ps": [width * 1e12 for width in widths],
            "bandwidth_mhz": loop.get("bandwidth", float("nan")) / 1e6,
            "phase_noise": {"f_hz": f, "sources": phase}, "cpu_s": budget.run.cpu,
            "cpu_by_run": budget.run.cpu_by_run}


def same_frequencies(path, f, wanted):
    if wanted is not None and (len(f) != len(wanted) or numpy.any(numpy.abs(f / wanted - 1) > 1e-6)):
        raise JitterError(f"{path}: frequencies differ from the frequency sense's")


def pump_current_density(path, tops, section_maps, wanted=None):
    """Noise current density into a pump output from the pump and its VCP filter, A^2/Hz."""
    f, total, devices, gain = noise_plot(path, "pump output")
    same_frequencies(path, f, wanted)
    if gain is None or not numpy.all(numpy.isfinite(gain)) or numpy.any(gain <= 0):
        raise JitterError(f"{path}: no input-referred gain")
    density = numpy.zeros(len(f))
    for device, value in device_totals(devices).items():
        source = group_of(device, section_maps)
        top = device.partition(".")[2].split(".")[0]
        if top in tops or source in ("ring_bias_pump_bias", "vcp_filter"):
            density += value / gain
    return density


def bias_line_density(path, section_maps, wanted=None):
    """Noise current density of a pump's bias line in the bias deck (1 V/A sense), A^2/Hz."""
    f, _, devices, _ = noise_plot(path, "pump bias line")
    same_frequencies(path, f, wanted)
    density = numpy.zeros(len(f))
    for device, value in device_totals(devices).items():
        if group_of(device, section_maps) not in ("testbench", "thermal_shunt"):
            density += value
    return density


def current_gain(bias_path, output_path, wanted=None):
    """|output current / bias current|^2 of a pump, from two .noise runs of the same output
    referred to its bias sink and to a current into the output."""
    gains = []
    for path in (bias_path, output_path):
        f, _, _, gain = noise_plot(path, "pump output")
        same_frequencies(path, f, wanted)
        if gain is None or not numpy.all(numpy.isfinite(gain)) or numpy.any(gain <= 0):
            raise JitterError(f"{path}: no input-referred gain")
        gains.append(gain)
    if len(gains[0]) != len(gains[1]):
        raise JitterError(f"{bias_path} and {output_path} hold different frequencies")
    return gains[0] / gains[1]


def write_phase_noise(result, path, about):
    """The phase noise of each source and the total as JSON, in dBc/Hz against offset."""
    curves = result["phase_noise"]
    f = numpy.asarray(curves["f_hz"], dtype=float)
    total = sum(numpy.asarray(density, dtype=float) for density in curves["sources"].values())
    dbc = lambda density: [round(float(10 * math.log10(max(value, 1e-300) / 2)), 3) for value in density]
    data = {"about": about, "offset_hz": [float(x) for x in f],
            "sources_dbc_hz": {name: dbc(density) for name, density in sorted(curves["sources"].items())},
            "total_dbc_hz": dbc(total), "rj_ps": round(result["rj_ps"], 4),
            "sources_ps": {name: round(value, 4) for name, value in result["sources"].items()},
            "held_at_budget": result["held_at_budget"]}
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def loop_from_params(params, ratio=20):
    """The model's gains on the middle band, as the model bench takes them."""
    detector = "error" not in params["detector"]
    return behaviour.gains(params, ratio, behaviour.operating_point(params, ratio)["code"], detector)


def crossing_value(x, y, target):
    """x at which a monotonic y reaches target, by linear interpolation."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    above = y >= target
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(index) != 1:
        raise JitterError(f"the sweep reaches {target:.4g} {len(index)} times, not once")
    k = index[0]
    return float(x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=["tt", "slow", "fast"])
    parser.add_argument("--params", required=True, help="params.json of a model run at the same corner")
    parser.add_argument("--folder")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlv = float(os.environ["SIGNOFF_VLV"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "jitter"
    else:
        sys.path.insert(0, str(ROOT / "benches"))
        import run as runner
        header = runner.header(args.corner)
        netlist = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)
        _, vdd, _, _, vlv = runner.CORNERS[args.corner]
        folder = ROOT / "build/jitter" / args.corner
    if args.folder:
        folder = pathlib.Path(args.folder)
    digest = hashlib.sha1(netlist.encode()).hexdigest()[:12]

    try:
        try:
            params = json.loads(pathlib.Path(args.params).read_text())
            loop = loop_from_params(params)
        except (OSError, ValueError, KeyError) as error:
            raise JitterError(f"no loop from {args.params}: {error}") from error
        result = estimate(header, netlist, folder, vdd, vlv, loop)
        write_phase_noise(result, folder / "phase_noise.json", f"model loop, {args.corner}, netlist sha1 {digest}")
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print(f"rj_ps = {result['rj_ps']:.3f}")
    for name, value in result["sources"].items():
        print(f"rj_{name}_ps = {value:.3g}")
    for name, value in result["groups"].items():
        print(f"rj_group_{name}_ps = {value:.3f}")
    print(f"band = {result['band']}")
    print(f"vc_v = {result['vc_v']:.4f}")
    print(f"vc_window_v = {result['vc_window_v'][0]:.4f} {result['vc_window_v'][1]:.4f}", file=sys.stderr)
    print(f"isum_ua = {result['isum_ua']:.2f}")
    print(f"f_ring_ghz = {result['f_ring_ghz']:.4f}")
    print(f"pulse_up_ps = {result['pulse_ps'][0]:.1f}")
    print(f"pulse_dn_ps = {result['pulse_ps'][1]:.1f}")
    print(f"loop_bandwidth_mhz = {result['bandwidth_mhz']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    print(f"netlist sha1 {digest}", file=sys.stderr)
    for name, value in result["gains_per_v"].items():
        print(f"gain {name}: {value:.4g} /V", file=sys.stderr)
    for name, value in result["cpu_by_run"].items():
        print(f"cpu {name}: {value:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
