"""Decks of the whole PLL core on transistors, and the runs that the closed-loop benches share."""
import copy
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import run as runner  # noqa: E402
from model import sim as model_sim  # noqa: E402

F_REF = 156.25e6
PERIOD = 1 / F_REF
BLOCKS = ["ldo", "shunt_reg", "bgr", "idac", "ring_bias", "ring_core", "cml_div4", "cml2cmos",
          "tspc_div45", "pfd", "cp", "lf_int", "lf_prop", "cml_buf"]

# The ring starts from a short current pulse into its first stage. An offset of the
# stage's nodes in the operating point instead kept the solver from converging at
# the upper bands.
KICK = "pulse(0 200u 20p 20p 20p 60p)"
# After each reference edge the solver doubles its step from 0.6 ps up to the maximum.
# A stop time on that grid can end the run with a rounding step of about 1e-20 s, on
# which the HBT model fails to converge ("timestep too small"), so every stop time is
# moved 3 ps off the grid.
# The trapezoidal rule lengthens the ring's period by about (2 pi f h)^2 / 12, 0.5% at
# 3.125 GHz with a 12.5 ps step. Every run of the core takes the same step, so that the
# free runs that set the lock point and the runs from it agree.
MAX_STEP = 12.5e-12
STOP_OFF_GRID = 3e-12
EDGE = 50e-12  # reference and control edges
# The core's operating point misses the bandgap's state on some bands by the luck of the
# solver's path. A small conductance on every node usually converges, and a failed
# operating point is retried with the others.
SOLVERS = ("rshunt=1e12", "", "klu rshunt=1e12", "klu rshunt=1e11")
COOL_SOLVERS = model_sim.COOL_SOLVERS
# PRESET
V_MID = 0.82
V_STEP = 0.1
V_REACH = 0.3             # furthest the preset moves vc from V_MID before it changes band
FIT_BANDS = (2, 12)
FIT_RUN = 8e-9
FIT_SETTLE = 4e-9         # the ring's frequency settles within about 4 ns of its start
START_RUN = 8e-9
REF_LEAD = 100e-12        # the start run's reference leads the first feedback edge by this
FREQUENCY_TOLERANCE = 5e-4
START_TRIES = 2
SAVED = ["v(ref)", "v(fb)", "v(pin)", "i(vpin)", "v(xcore.vc)", "v(xcore.isum)", "v(xcore.o1p)", "v(xcore.o1n)"]


class SimulationError(RuntimeError):
    pass


class BenchError(RuntimeError):
    pass


def subckt_names(text):
    return [name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)]


def subckt_body(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    return match.group(1) if match else ""


def drop_subckts(text, names):
    """Remove the named subcircuits from a netlist."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(out) + "\n"


def read_raw_voltages(path):
    """Node voltages at the last point of an ASCII rawfile."""
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ASCII rawfile") from error
    names = []
    for line in text[start:start + count]:
        _, name, kind = line.split()[:3]
        names.append((name, kind))
    numbers = [line.split()[-1] for line in text[values_at:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise SimulationError(f"{path}: truncated values")
    last = numbers[-count:]
    voltages = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") else name] = float(value)
    return voltages


DIVIDERS = ("xcore.xdiv4.", "xcore.xconv.", "xcore.xdiv45.", "xcore.d4")


def divider_state(path):
    """The dividers' node voltages in an operating point's rawfile, to hold in later runs.

    The dividers have more than one DC state, and the solver can find another with the
    pumps on, so runs from the same start hold them as the free run found them."""
    return {node: value for node, value in read_raw_voltages(path).items()
            if node.startswith(DIVIDERS) and "#" not in node}


def without_self_heating(cells):
    """The netlist with selft=0 on every npn13G2 instance."""
    try:
        return model_sim.without_self_heating(cells)
    except model_sim.SimulationError as error:
        raise SimulationError(str(error)) from error


def nodeset_lines(voltages):
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in voltages.items()
                     if "#" not in name and name != "pin" and name != "xcore.vc") + "\n"


def corner_inputs(corner, spice=None):
    """Header, netlist, pin and 1.2 V rail: from signoff when it runs the bench, else the hand corner.

    spice: another folder of block netlists for a hand run.
    """
    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLV"])
    _, vdd, _, _, vlv = runner.CORNERS[corner]
    folder = pathlib.Path(spice) if spice else ROOT / "spice"
    netlist = "\n".join((folder / f"{name}.spice").read_text() for name in BLOCKS)
    return runner.header(corner), netlist, vdd, vlv


def stop_off_grid(stop):
    return stop + STOP_OFF_GRID


def tran_line(stop):
    return f"tran 1p {stop:.9e} 0 {MAX_STEP * 1e12:.3g}p"


class Core:
    """The whole core on transistors in one run folder."""

    def __init__(self, folder, header, netlist, vdd, vlv, cells=None):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.vlv = vlv
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(runner.spiceinit())
        (self.folder / "header.spice").write_text(header)
        self.cpu = 0.0
        self.fb_first = None
        self.options = SOLVERS[0]
        self.solved = []          # (pumps off, band, vc, nodeset, ratio) of every operating point solved
        if cells is None:
            missing = [name for name in BLOCKS if name not in subckt_names(netlist)]
            if missing:
                raise SimulationError(f"netlist lacks blocks: {' '.join(missing)}")
            cells = netlist + (ROOT / "spice/pll_core.spice").read_text()
        self.cells = cells
        (self.folder / "cells.spice").write_text(cells)
        body = subckt_body(cells, "pfd")
        self.pfd_nodes = [node for node in ("rst", "rx", "fx") if re.search(rf"\b{node}\b", body)]
        body = subckt_body(cells, "cml_div4")
        self.latch_nodes = [node for node in ("m1", "s1", "m2") if re.search(rf"\b{node}p\b", body)]
        body = subckt_body(cells, "tspc_div45")
        self.tspc_nodes = [node for node in ("q1", "q2", "q3") if re.search(rf"\b{node}\b", body)]

    def deck(self, name, band, vc, stop, ratio=20, ref_first=None, enable_at=None, kick=None, raw=False,
             held=None):
        """A run of the core at a band and control voltage.

        ref_first: time of the first rising reference edge (None holds the reference low).
        enable_at: time at which cp_en rises (None: pumps on from the operating point, False: never).
        held: node voltages held in the operating point, besides the usual ones.
        """
        bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
        level = lambda on: "{vlv}" if on else "0"
        lines = [f"PLL core, {name}", ".include header.spice", ".include cells.spice", ""]
        lines += ["* PIN AND PACKAGE",
                  "vpin pin 0 {vdd}",
                  "rpkg pin pinl 0.2",
                  "lpkg pinl vdd18 0.5n",
                  "",
                  "* REFERENCE, 1.2 V CMOS through 50 ohm"]
        if ref_first is None:
            lines.append("vclock refsrc 0 0")
        else:
            delay = ref_first - EDGE / 2
            if delay <= 0:
                raise SimulationError(f"{name}: first reference edge at {ref_first:.4g} s is too early")
            lines.append(f"vclock refsrc 0 pulse(0 {{vlv}} {delay:.6e} {EDGE:.3g} {EDGE:.3g} "
                         f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
        lines += ["rref refsrc ref 50", "", "* CONTROL BITS from the logic through 1 kohm"]
        for port, value in zip(["b4", "b3", "b2", "b1", "b0"], bits):
            lines.append(f"v{port} {port}s 0 {level(value)}")
        statics = [("nsel", 1 if ratio == 20 else 0), ("clamp_lo", 0), ("clamp_hi", 0), ("settle", 0)]
        if ratio not in (16, 20):
            raise SimulationError(f"ratio {ratio} is not 16 or 20")
        for port, value in statics:
            lines.append(f"v{port} {port}s 0 {level(value)}")
        # Pumps that are turned off during a run discharge their nodes into the mirror,
        # and the summing current falls by 3% over the next 15 ns, so a run that needs
        # them off holds them off from the operating point on. Turned on, they take about
        # 50 ns to charge their gate lines from the bias diode.
        if enable_at is None:
            lines.append("vcp_en cp_ens 0 {vlv}")
        elif enable_at is False or enable_at >= stop:
            lines.append("vcp_en cp_ens 0 0")
        else:
            lines.append(f"vcp_en cp_ens 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + EDGE:.6e} {{vlv}})")
        for port in ["b4", "b3", "b2", "b1", "b0", "nsel", "clamp_lo", "clamp_hi", "cp_en", "settle"]:
            lines.append(f"r{port} {port}s {port} 1k")
        lines += ["", "* OUTPUT LOAD, 200 fF per side",
                  "cloadp outp 0 200f", "cloadn outn 0 200f", "",
                  "xcore vdd18 0 ref outp outn b4 b3 b2 b1 b0 nsel clamp_lo clamp_hi cp_en settle fb pll_core", ""]
        # The detector's reset loop has two DC states; holding its dynamic nodes
        # precharged in the operating point lets the solver converge.
        ics = [f"v(xcore.vc)={vc:.4f}"]
        precharged = {"rst": "0", "rx": f"{self.vlv}", "fx": f"{self.vlv}"}
        ics += [f"v(xcore.xpfd.{node})={precharged[node]}" for node in self.pfd_nodes]
        # The dividers' latches have two DC states each, and the solver finds neither
        # from scratch, so each starts set; VCP starts near its value for the pumps.
        ics.append(f"v(xcore.vcp)={self.vdd - 0.02:.3f}")
        high, low = self.vdd - 0.12, self.vdd - 0.52
        for node in self.latch_nodes:
            ics += [f"v(xcore.xdiv4.{node}p)={high:.3f}", f"v(xcore.xdiv4.{node}n)={low:.3f}"]
        if self.latch_nodes:
            ics += [f"v(xcore.d4p)={high:.3f}", f"v(xcore.d4n)={low:.3f}"]
        ics += [f"v(xcore.xdiv45.{node})=0" for node in self.tspc_nodes]
        if held:
            ics = [item for item in ics if item.split("=")[0][2:-1] not in held]
            ics += [f"v({node})={value:.6g}" for node, value in sorted(held.items())]
        lines.append(".ic " + " ".join(ics))
        if kick:
            lines.append(f"ikick xcore.o1p 0 {KICK}")
        if (self.folder / "nodeset.spice").exists():
            lines.append(".include nodeset.spice")
        lines += [f".option method=trap {self.options}".rstrip(), "", ".control"]
        if raw:
            lines += [tran_line(stop), "set filetype=ascii", f"write {name}.raw"]
        else:
            lines += [f"save {' '.join(SAVED)}",
                      tran_line(stop),
                      f"wrdata {name}.txt {' '.join(SAVED)}"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, text):
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime - before.ru_utime
        # The children's CPU time is shared between threads, so each run prints its wall time.
        body = log.read_text(errors="replace")
        failed = result.returncode != 0 or re.search(r"simulation interrupted|timestep too small|aborted|^error", body,
                                                     re.IGNORECASE | re.MULTILINE)
        options = re.search(r"^\.option method=trap(.*)$", text, re.MULTILINE)
        print(f"{getattr(self, 'label', self.folder.name)}/{name}{' failed' if failed else ''}"
              f"{' with' + options.group(1) if options and options.group(1) else ''}"
              f"{'' if '.include nodeset' in text else ' without nodeset'}: "
              f"{time.monotonic() - started:.0f} s wall", file=sys.stderr)
        if failed:
            kept = log.with_suffix(".failed.log")
            kept.write_text(body)
            raise SimulationError(f"{name}: ngspice failed, see {kept}")
        return body

    def simulate_settled(self, name, text):
        """Run a deck, and again without the nodeset or with other solver options when its
        initial operating point fails."""
        try:
            return self.simulate(name, text)
        except SimulationError as error:
            first = error
        bare = text.replace(".include nodeset.spice\n", "")
        variants = [bare] if bare != text else []
        line = f".option method=trap {self.options}".rstrip()
        for options in SOLVERS:
            if options != self.options:
                variants.append(text.replace(line, f".option method=trap {options}".rstrip()))
        for variant in variants:
            try:
                return self.simulate(name, variant)
            except SimulationError:
                continue
        raise first

    def waveforms(self, name):
        time, columns = measure.read_table(self.folder / f"{name}.txt", len(SAVED))
        return time, dict(zip(["ref", "fb", "pin", "current", "vc", "isum", "o1p", "o1n"], columns))

    def nearest(self, band, vc, pumps_off, ratio=20):
        """Solved points, those in the same pump state first, then by band, ratio and control voltage."""
        return sorted(self.solved, key=lambda point: (point[0] != pumps_off, abs(point[1] - band), point[4] != ratio,
                                                      abs(point[2] - vc)))

    def operating_point(self, band, vc, ratio=20, enable_at=None):
        """Solve the operating point and keep every node voltage as a nodeset for later runs.

        A point solved at the same band, ratio and pump state leads the solver first. Then
        come the same point with the npns' self-heating off, the bandgap's own start-up, the
        last point solved, none and the typical corner's point, each under every solver
        option in turn.
        """
        nodeset = self.folder / "nodeset.spice"
        pumps_off = enable_at is not None
        deck = lambda: self.deck("op", band, vc, 2e-12, ratio=ratio, enable_at=enable_at, raw=True)
        previous = nodeset.read_text() if nodeset.exists() else None
        guides = [point[3] for point in self.nearest(band, vc, pumps_off, ratio)[:1]
                  if point[0] == pumps_off and point[1] == band and point[4] == ratio]
        guides += ["cool", "bandgap"]
        if previous and previous not in guides:
            guides.append(previous)
        guides += [None, "typical"]
        solved = False
        for guide in guides:
            if guide is None:
                nodeset.unlink(missing_ok=True)
            elif guide == "cool":
                lines = self.cool_nodeset(band, vc, ratio, enable_at)
                if lines is None:
                    continue
                nodeset.write_text(lines)
            elif guide == "bandgap":
                nodeset.write_text(self.bandgap_nodeset())
            elif guide == "typical":
                nodeset.write_text(self.typical_nodeset(band, vc, ratio, enable_at))
            else:
                nodeset.write_text(guide)
            for options in (self.options,) + tuple(option for option in SOLVERS if option != self.options):
                self.options = options
                try:
                    self.simulate("op", deck())
                    solved = True
                    break
                except SimulationError:
                    continue
            if solved:
                break
        if not solved:
            raise SimulationError(f"op: no operating point at band {band}, vc {vc:.3f} V, see {self.folder}")
        voltages = read_raw_voltages(self.folder / "op.raw")
        nodeset.write_text(nodeset_lines(voltages))
        self.solved.append((pumps_off, band, vc, nodeset.read_text(), ratio))
        return voltages

    def cool_nodeset(self, band, vc, ratio, enable_at):
        """The point solved from scratch with every npn's self-heating off, or None."""
        cool = copy.copy(self)
        cool.folder = self.folder / "cool"
        cool.label = f"{self.folder.name}/cool"
        cool.folder.mkdir(parents=True, exist_ok=True)
        (cool.folder / ".spiceinit").write_text(runner.spiceinit())
        (cool.folder / "header.spice").write_text((self.folder / "header.spice").read_text())
        (cool.folder / "nodeset.spice").unlink(missing_ok=True)
        try:
            cool.cells = without_self_heating(self.cells)
        except SimulationError:
            return None
        (cool.folder / "cells.spice").write_text(cool.cells)
        cool.cpu, cool.solved = 0.0, []
        try:
            for options in COOL_SOLVERS:
                cool.options = options
                try:
                    cool.simulate("op", cool.deck("op", band, vc, 2e-12, ratio=ratio, enable_at=enable_at, raw=True))
                    return nodeset_lines(read_raw_voltages(cool.folder / "op.raw"))
                except SimulationError:
                    continue
            return None
        finally:
            self.cpu += cool.cpu

    def bandgap_nodeset(self):
        """The bandgap's nodes after its own start-up, for the core's operating point.

        The bandgap alone starts reliably from a ramped supply, and with its state given
        the core's solver no longer falls into the off state of its npn core.
        """
        folder = self.folder / "bandgap"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(runner.spiceinit())
        (folder / "header.spice").write_text((self.folder / "header.spice").read_text())
        match = re.search(r"^\s*\.subckt\s+bgr\b.*?^\s*\.ends.*?$", self.cells,
                          re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if not match:
            raise SimulationError("the netlist has no bgr")
        (folder / "cells.spice").write_text(match.group(0) + "\n")
        lines = ["bandgap start-up", ".include header.spice", ".include cells.spice",
                 f"vdda vdda 0 pwl(0 0 2u {self.vdd - 0.12:.4f})", "vsettle settle 0 0"]
        lines += [f"rib{index} ib{index} 0 60k" for index in range(5)]
        lines += ["xbgr vdda 0 settle ib0 ib1 ib2 ib3 ib4 bgr", ".option method=trap", ".control",
                  "tran 10n 8u", "set filetype=ascii", "write bandgap.raw", "quit", ".endc", ".end"]
        path = folder / "bandgap.spice"
        path.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime - before.ru_utime
        if result.returncode != 0:
            raise SimulationError(f"bandgap start-up failed, see {folder}")
        voltages = read_raw_voltages(folder / "bandgap.raw")
        inner = {f"xcore.{name}": value for name, value in voltages.items() if name.startswith("xbgr.")}
        if not inner:
            raise SimulationError("the bandgap run has no inner nodes")
        return nodeset_lines(inner)

    def typical_nodeset(self, band, vc, ratio, enable_at):
        # A copy of this core, so that a subclass's deck (the settling run's oscillator) is kept
        typical = copy.copy(self)
        typical.folder = self.folder / "typical"
        typical.folder.mkdir(parents=True, exist_ok=True)
        (typical.folder / ".spiceinit").write_text(runner.spiceinit())
        (typical.folder / "header.spice").write_text(runner.header("tt"))
        (typical.folder / "cells.spice").write_text(self.cells)
        typical.vdd, typical.vlv, typical.cpu, typical.solved = 1.8, 1.2, 0.0, []
        typical.simulate("op", typical.deck("op", band, vc, 2e-12, ratio=ratio, enable_at=enable_at, raw=True))
        self.cpu += typical.cpu
        return nodeset_lines(read_raw_voltages(typical.folder / "op.raw"))

    def free_run(self, name, band, vc, stop, ratio=20, settle=FIT_SETTLE, ref_first=None, solve=True):
        """Pumps off: ring frequency and feedback edges at a fixed control voltage.

        With the reference held low the detector holds dn from the first feedback edge,
        and the disabled pumps still share some charge with vc, so a run that must match
        the later closed runs lets the reference toggle from ref_first.

        solve=False leads the run's own operating point by a point solved with the pumps off
        at the same band and ratio, and solves this point first when there is none or when
        that fails.
        """
        # The deck includes the nodeset only when its file exists as the deck is written.
        deck = lambda: self.deck(name, band, vc, stop_off_grid(stop), ratio=ratio, ref_first=ref_first,
                                 enable_at=False, kick=True)
        nearest = [point for point in self.nearest(band, vc, True, ratio)
                   if point[0] and point[1] == band and point[4] == ratio]
        if solve or not nearest:
            self.operating_point(band, vc, ratio, enable_at=False)
            self.simulate_settled(name, deck())
        else:
            (self.folder / "nodeset.spice").write_text(nearest[0][3])
            try:
                self.simulate(name, deck())
            except SimulationError:
                self.operating_point(band, vc, ratio, enable_at=False)
                self.simulate_settled(name, deck())
        time, waves = self.waveforms(name)
        ring_edges = measure.crossings(time, waves["o1p"] - waves["o1n"], 0.0)
        ring_edges = ring_edges[ring_edges > settle]
        fb_edges = measure.crossings(time, waves["fb"], self.vlv / 2)
        if len(fb_edges):
            self.fb_first = fb_edges[0]
        return measure.frequency(ring_edges), fb_edges


def cpu_seconds():
    """CPU time of every simulation this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_line(x, y):
    """Slope and intercept of a least-squares line through at least two distinct points."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or numpy.ptp(x) == 0:
        raise measure.MeasureError("a line needs two distinct points")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(slope), float(intercept)


def band_line(core_run):
    """Ring frequency against band code at V_MID, from two free runs."""
    points = []
    for index, band in enumerate(FIT_BANDS):
        frequency, _ = core_run.free_run(f"fit{band}", band, V_MID, FIT_RUN, solve=index == 0)
        points.append(frequency)
    return fit_line(FIT_BANDS, points), dict(zip(FIT_BANDS, points))


def preset(core_run, ratio, line, measured):
    """Band and control voltage at which the free ring runs at ratio times the reference."""
    target = ratio * F_REF
    slope_code, intercept = line
    if slope_code <= 0:
        raise BenchError(f"frequency does not rise with the band code ({slope_code:.3g} Hz a code)")
    band = int(min(max(round((target - intercept) / slope_code), 0), 31))
    for _ in range(3):
        f_mid = measured.get(band)
        if f_mid is None:
            f_mid, _ = core_run.free_run(f"mid{band}", band, V_MID, FIT_RUN, ratio, solve=False)
        f_high, _ = core_run.free_run(f"high{band}", band, V_MID + V_STEP, FIT_RUN, ratio, solve=False)
        slope_v = (f_high - f_mid) / V_STEP
        if slope_v <= 0:
            raise BenchError(f"frequency does not rise with the control voltage ({slope_v:.3g} Hz/V)")
        vc = V_MID + (target - f_mid) / slope_v
        if abs(vc - V_MID) <= V_REACH:
            return band, vc, slope_v
        step = 1 if vc > V_MID else -1
        if not 0 <= band + step <= 31:
            break
        band += step
    raise BenchError(f"no band reaches {target / 1e9:.4f} GHz within {V_REACH} V of {V_MID} V")


def start_point(core_run, ratio, band, vc, slope_v, run=START_RUN):
    """Free run at the preset, corrected once when the ring is off the target; its feedback
    edges time the reference of the runs that start from the same point."""
    target = ratio * F_REF
    if core_run.fb_first is None:
        raise BenchError("no feedback edge in the preset runs")
    for attempt in range(START_TRIES):
        ref_first = core_run.fb_first - REF_LEAD
        frequency, fb_edges = core_run.free_run(f"start{attempt}", band, vc, run, ratio, ref_first=ref_first)
        error = frequency / target - 1
        if abs(error) <= FREQUENCY_TOLERANCE or attempt == START_TRIES - 1:
            return vc, frequency, fb_edges
        vc += (target - frequency) / slope_v
    raise AssertionError("unreachable")
