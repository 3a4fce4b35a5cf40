#!/usr/bin/env python3
"""Worst voltage across the terminals of every kit MOSFET of the core, in lock, with the pumps
off and through power-up, against the oxide ratings."""
import argparse
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402

# The SG13G2 Process Specification (section 1, General Information) gives the thin oxide
# for 1.2 V logic and the thick oxide for a 3.3 V supply. Both are held to 10% over that.
RATINGS = {"lv": 1.32, "hv": 3.63}
MODELS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
TERMINALS = ("drain", "gate", "source", "bulk")

RATIO = 20
RUN = 6e-9                # a reference cycle less its edges, every divider stage switching
RAMP = 1e-6
RAMP_RUN = 3e-6
RAMP_STEP = 5e-9
# RC-filtered lines that lag the supply at power-up, each with the node its capacitor
# returns to, as named in the core. vc is held with them.
FILTERED = {"xcore.xbgr.pgf": "xcore.vdda", "xcore.xbgr.ppf": "xcore.vdda", "xcore.xdac.preff": "xcore.vdda",
            "xcore.xrbias.vref": "xcore.vdda", "xcore.vc": "0"}


class StressError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    """Lines of a SPICE netlist in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits {name: (ports, lines)} and the top-level lines of a netlist."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance(line):
    """Name, nodes and subcircuit of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise StressError(f"instance without nodes: {line!r}")
    return words[0], plain[:-1], plain[-1]


def devices(text):
    """{hierarchical name: (class, (drain, gate, source, bulk) nodes)} of every kit MOSFET."""
    subckts, top = parse(text)
    found = {}

    def expand(lines, prefix, nodes, depth):
        if depth > 20:
            raise StressError(f"subcircuits nested too deep at {prefix}")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, pins, model = instance(line)
            pins = [nodes.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
            if model in MODELS:
                if len(pins) != 4:
                    raise StressError(f"{prefix}{name}: {len(pins)} terminals on {model}")
                found[prefix + name] = (MODELS[model], tuple(pins))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(pins):
                    raise StressError(f"{prefix}{name}: {len(pins)} nodes on {model} of {len(ports)} ports")
                expand(body, f"{prefix}{name}.", dict(zip(ports, pins)), depth + 1)

    expand(top, "", {}, 0)
    if not found:
        raise StressError("the netlist has no kit MOSFET")
    return found


# RAWFILE

def read_raw(path):
    """{node: voltages at every point} of an ASCII rawfile with one plot."""
    path = pathlib.Path(path)
    if not path.exists():
        raise StressError(f"{path}: no rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise StressError(f"{path}: not an ASCII rawfile") from error
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(words) < 3 for words in variables):
        raise StressError(f"{path}: garbled variable list")
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        if len(words) > 2:
            raise StressError(f"{path}: garbled value line {line!r}")
        try:
            numbers.append(float(words[-1]))
        except ValueError as error:
            raise StressError(f"{path}: garbled value line {line!r}") from error
    if points < 1 or len(numbers) != count * points:
        raise StressError(f"{path}: {len(numbers)} values for {points} points of {count} variables")
    table = numpy.array(numbers).reshape(points, count)
    voltages = {}
    for column, (_, name, kind) in enumerate(words[:3] for words in variables):
        if kind == "voltage":
            name = name.lower()
            voltages[name[2:-1] if name.startswith("v(") else name] = table[:, column]
    return voltages


# STRESS

def device_stress(terminals, voltages):
    """Worst voltage across any two terminals over every point, with the pair and the point."""
    try:
        rows = numpy.array([[0.0] * len(next(iter(voltages.values()))) if node == "0" else voltages[node]
                            for node in terminals], dtype=float)
    except KeyError as error:
        raise StressError(f"no voltage of node {error.args[0]}") from None
    if rows.ndim != 2 or not rows.shape[1] or not numpy.all(numpy.isfinite(rows)):
        raise StressError(f"no finite voltages on {' '.join(terminals)}")
    spans = rows.max(axis=0) - rows.min(axis=0)
    point = int(numpy.argmax(spans))
    high, low = int(numpy.argmax(rows[:, point])), int(numpy.argmin(rows[:, point]))
    return float(spans[point]), (TERMINALS[high], TERMINALS[low]), point


def least_margins(found, voltages):
    """{class: (margin, device, volts, pair, point)} of the device with the least margin in each class.

    Equal margins go to the first name in sorted order, so the answer does not depend on
    the order of the netlist."""
    worst = {}
    for name in sorted(found):
        kind, terminals = found[name]
        volts, pair, point = device_stress(terminals, voltages)
        margin = RATINGS[kind] - volts
        if kind not in worst or margin < worst[kind][0]:
            worst[kind] = (margin, name, volts, pair, point)
    return worst


def over_rating(found, voltages):
    """[(margin, device, volts, pair)] of every device beyond its rating, worst first."""
    over = []
    for name, (kind, terminals) in found.items():
        volts, pair, _ = device_stress(terminals, voltages)
        if volts > RATINGS[kind]:
            over.append((RATINGS[kind] - volts, name, volts, pair))
    return sorted(over)


def describe(entry):
    margin, name, volts, pair, _ = entry
    return f"{name} {volts:.3f} V {pair[0]} to {pair[1]}"


# DECKS

def local(node):
    """A node of the core as named in the bias deck."""
    return node[len("xcore."):] if node.startswith("xcore.") else node


def hold_lines(held):
    return [f"vhold{index} {node} {reference} {value:.6g}"
            for index, (node, (reference, value)) in enumerate(sorted(held.items()))]


def bias_deck(vdd, held=None, name="ramp"):
    """The bias blocks alone, the pin ramped from 0 V, the pumps off and both loop inputs low.

    held: {node in the core: (node it is held against, volts)}."""
    lines = [f"bias blocks, pin ramp, {name}", ".include header.spice", ".include cells.spice", "",
             "* PIN AND PACKAGE",
             f"vpin pin 0 pwl(0 0 {RAMP:.3e} {vdd:.4f})",
             "rpkg pin pinl 0.2",
             "lpkg pinl vdd18 0.5n", "",
             "* LOGIC INPUTS, all low as in reset"]
    for port in ("b4", "b3", "b2", "b1", "b0", "clamp_lo", "clamp_hi", "cp_en", "settle"):
        lines += [f"v{port} {port}s 0 0", f"r{port} {port}s {port} 1k"]
    lines += ["vref refsrc 0 0", "rref refsrc ref 50", "vfb fb 0 0", "",
              "* BLOCKS, wired as in pll_core",
              "xldo vdd18 vdda 0 ldo",
              "xshunt vdd18 vlv 0 ib1 shunt_reg",
              "xrcp vdd18 vcp 0 rppd w=4u l=1.5u",
              "xccp vcp 0 cap_cmim w=163u l=163u",
              "xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr",
              "xdac vdda 0 ib0 settle b4 b3 b2 b1 b0 isum ipre idac",
              "xrbias vdda 0 isum vtail vload icpi icpp settle ring_bias",
              "xpfd vcp vlv 0 ref fb up upb dn dnb pfd",
              "xcpi vcp 0 up upb dn dnb icpi vc cp_en cp",
              "xcpp vcp 0 dn dnb up upb icpp vprop cp_en cp",
              "xlfi vdda 0 vc isum clamp_lo clamp_hi lf_int",
              "xlfp vdda 0 vprop isum ipre lf_prop", "",
              "* BIAS INPUTS of the dividers and the output buffer, as drawn in those blocks",
              "xdiv4bias ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1",
              "xconvbias ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1",
              "xbufbias ib4 ib4 0 0 sg13_hv_nmos w=10u l=1u ng=2", ""]
    if held:
        outside = {local(node): (local(reference), value) for node, (reference, value) in held.items()}
        lines += ["* HELD LINES"] + hold_lines(outside) + [""]
    # Every ramp starts from 0 V on every node, as at power-up. An operating point with the
    # lines held at their lock values and no supply does not converge.
    lines += [".option method=gear", ".control",
              f"tran {RAMP_STEP:.3e} {RAMP_RUN:.3e} 0 {RAMP_STEP:.3e} uic",
              "set filetype=ascii", f"write {name}.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def full_text(folder, deck_text):
    """A deck with its cells in place of the include, for the device list."""
    return deck_text.replace(".include cells.spice", (folder / "cells.spice").read_text())


def terminal_nodes(found):
    return sorted({node for _, terminals in found.values() for node in terminals if node != "0"})


# STATES

def lock_states(run):
    """Operating points at the preset for N = 20, with the pumps on and off."""
    # The bandgap's own start-up leads the first operating point, which otherwise takes
    # several solvers at fast.
    (run.folder / "nodeset.spice").write_text(run.bandgap_nodeset())
    line, measured = core.band_line(run)
    band, vc, _ = core.preset(run, RATIO, line, measured)
    # The point with the pumps off is solved first, because it leads the solver to the
    # point with them on better than any other.
    states = {}
    for state, enable_at in (("disabled", False), ("lock", None)):
        run.operating_point(band, vc, RATIO, enable_at=enable_at)
        text = full_text(run.folder, (run.folder / "op.spice").read_text())
        voltages = {node: values[-1:] for node, values in read_raw(run.folder / "op.raw").items()}
        states[state] = (devices(text), voltages)
    return band, vc, states


def running_state(run, band, vc, found):
    """A reference cycle from the lock point, solved last, with the pumps on and the ring
    kicked, every terminal saved.

    The operating point leaves the dividers' clocked nodes at rest, so only a run shows
    their peaks."""
    nodes = terminal_nodes(found)
    saves = [f"save {' '.join(f'v({node})' for node in nodes[index:index + 40])}"
             for index in range(0, len(nodes), 40)]
    deck = run.deck("running", band, vc, core.stop_off_grid(RUN), ratio=RATIO, kick=True, raw=True)
    deck, count = re.subn(r"(?m)^tran ", lambda _: "\n".join(saves) + "\ntran ", deck)
    if count != 1:
        raise StressError("the core deck has no tran line")
    run.simulate_settled("running", deck)
    voltages = read_raw(run.folder / "running.raw")
    (run.folder / "running.raw").unlink()
    return found, voltages


def settled_holds(lock):
    """Each filtered line held at its lock voltage across its own filter capacitor.

    A line held against ground at its lock value while VDDA is still low would forward-bias
    the wells on that line into VDDA, which stalls the LDO, and no settled filter can do that.
    """
    holds = {}
    for node, reference in FILTERED.items():
        if node not in lock or (reference != "0" and reference not in lock):
            raise StressError(f"the lock point lacks {node} or {reference}")
        base = 0.0 if reference == "0" else float(lock[reference][-1])
        holds[node] = (reference, float(lock[node][-1]) - base)
    return holds


def ramp_states(run, settled):
    """Pin ramps of the bias blocks with the filtered lines free, held at 0 V across their
    capacitors, held at 0 V and held at their lock values across their capacitors."""
    folder = run.folder / "ramp"
    ramp = core.Core(folder, (run.folder / "header.spice").read_text(), "", run.vdd, run.vlv, cells=run.cells)
    holds = {"free": None,
             "tracking": {node: (reference, 0.0) for node, reference in FILTERED.items()},
             "grounded": {node: ("0", 0.0) for node in FILTERED},
             "settled": settled_holds(settled)}
    states = {}
    for mode, held in holds.items():
        name = f"ramp_{mode}"
        deck = bias_deck(run.vdd, held, name)
        found = devices(full_text(folder, deck))
        nodes = set(terminal_nodes(found))
        missing = [local(node) for node in held or {} if local(node) not in nodes]
        if missing:
            raise StressError(f"no device on the held lines {' '.join(missing)}")
        ramp.simulate(name, deck)
        states[name] = (found, read_raw(folder / f"{name}.raw"))
        (folder / f"{name}.raw").unlink()
    run.cpu += ramp.cpu
    return states


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--spice", help="another folder of block netlists, for a hand run")
    args = parser.parse_args()

    header, netlist, vdd, vlv = core.corner_inputs(args.corner, args.spice)
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "stress"
    else:
        folder = pathlib.Path(args.folder) if args.folder else core.ROOT / "build/stress" / args.corner
    try:
        run = core.Core(folder, header, netlist, vdd, vlv)
        band, vc, states = lock_states(run)
        states["running"] = running_state(run, band, vc, states["lock"][0])
        states.update(ramp_states(run, states["lock"][1]))
        results = {state: least_margins(found, voltages) for state, (found, voltages) in states.items()}
        beyond = {state: over_rating(found, voltages) for state, (found, voltages) in states.items()}
    except (core.SimulationError, core.BenchError, core.measure.MeasureError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for kind in RATINGS:
        if any(kind not in result for result in results.values()):
            print(f"stress: a state has no {kind} device", file=sys.stderr)
            return 1

    # DEVICES BEYOND THEIR RATING
    for state, over in beyond.items():
        for margin, name, volts, pair in over:
            print(f"over in {state}: {name} {volts:.3f} V {pair[0]} to {pair[1]}", file=sys.stderr)

    # FIGURES
    print(f"band = {band}")
    print(f"vc_v = {vc:.4f}")
    groups = {"lock": ["lock"], "running": ["running"], "disabled": ["disabled"],
              "powerup": [state for state in results if state.startswith("ramp")]}
    for kind in RATINGS:
        for state, result in results.items():
            print(f"{kind} worst in {state}: {describe(result[kind])}", file=sys.stderr)
        for group, members in groups.items():
            print(f"{kind}_margin_{group}_v = {min(results[state][kind][0] for state in members):.3f}")
        state = min(results, key=lambda name: (results[name][kind][0], name))
        print(f"{kind}_margin_v = {results[state][kind][0]:.3f}")
        print(f"{kind} worst device: {describe(results[state][kind])} ({state})")
    print(f"cpu_s = {core.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
