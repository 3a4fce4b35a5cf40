#!/usr/bin/env python3
"""Closed PLL loop on transistors at one corner: preset, then settle from a phase error."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import run as runner  # noqa: E402

F_REF = 156.25e6
PERIOD = 1 / F_REF
BLOCKS = ["ldo", "shunt_reg", "bgr", "idac", "ring_bias", "ring_core", "cml_div4", "cml2cmos",
          "tspc_div45", "pfd", "cp", "lf_int", "lf_prop", "cml_buf"]

# band search heuristic: the summing current grows as (OFFSET_CODES + code)
OFFSET_CODES = 16.7
V_MID = 0.82
V_SLOPE_STEP = 0.1
# the divider's coupled clock bias settles within about 8 ns of the start
FIRST_EDGE_AFTER = 15e-9
FIRST_RUN = 35e-9
# start offsets on the first ring stage, tried in turn: at fast the open-loop run
# fails to converge from 0.05 V and starts from 0.02 V
KICKS_V = (0.05, 0.02)
# After each reference edge the solver steps 0.6, 1.2, 2.4 and 4.8 ps and then the 6 ps
# maximum. A stop time on that grid, as a quarter period after an edge is, can end the
# run with a rounding step of about 1e-20 s, on which the HBT model fails to converge
# ("timestep too small"). Half a maximum step off the grid the last steps are equalised.
MAX_STEP = 6e-12  # the 6p of the tran lines
STOP_OFF_GRID = MAX_STEP / 2


class SimulationError(RuntimeError):
    pass


def subckt_names(text):
    return [name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)]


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


def nodeset_lines(voltages):
    return "\n".join(f".nodeset v({name})={value:.6g}" for name, value in voltages.items()
                     if "#" not in name and name != "pin" and name != "xcore.vc") + "\n"


class Bench:
    def __init__(self, folder, header, netlist, corner, vdd, vlv, stand_ins, cells=None):
        self.folder = folder
        self.vdd = vdd
        self.vlv = vlv
        self.corner = corner
        self.stand_ins = stand_ins
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(runner.spiceinit())
        (folder / "header.spice").write_text(header)
        self.cpu = 0.0
        self.kick_v = KICKS_V[0]
        if cells is not None:
            (folder / "cells.spice").write_text(cells)
            return
        cells = netlist
        missing = [name for name in BLOCKS if name not in subckt_names(cells) and name not in stand_ins]
        if missing:
            raise SimulationError(f"netlist lacks blocks: {' '.join(missing)}")
        if stand_ins:
            cells = drop_subckts(cells, stand_ins)
            library = (ROOT / "benches/stand_ins.spice").read_text()
            cells += drop_subckts(library, [name for name in subckt_names(library) if name not in stand_ins])
        cells += (ROOT / "spice/pll_core.spice").read_text()
        (folder / "cells.spice").write_text(cells)

    def deck(self, name, band, vc, stop, ref_start=None, kick=None, save="", raw=False):
        bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
        level = lambda on: "{vlv}" if on else "0"
        lines = [f"PLL loop, {name}", ".include header.spice", ".include cells.spice", ""]
        lines += ["* PIN AND PACKAGE",
                  "vpin pin 0 {vdd}",
                  "rpkg pin pinl 0.2",
                  "lpkg pinl vdd18 0.5n",
                  "",
                  "* REFERENCE, 1.2 V CMOS through 50 ohm with 50 ps edges"]
        if ref_start is None:
            # the reference copies the feedback, so the detector sees no error and stays reset
            lines.append("eref refsrc 0 fb 0 1")
        else:
            # The reference copies the feedback until half a period before its own first edge.
            # A detector left with dn set by earlier feedback edges would read the step as
            # a lead of almost a whole period.
            handover = ref_start - PERIOD / 2
            lines.append(f"vclock clock 0 pulse(0 {{vlv}} {ref_start - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})")
            lines.append(f"bref refsrc 0 v = time < {handover:.6e} ? v(fb) : v(clock)")
        lines += ["rref refsrc ref 50", "",
                  "* CONTROL BITS from the logic through 1 kohm"]
        for port, value in zip(["b4", "b3", "b2", "b1", "b0"], bits):
            lines.append(f"v{port} {port}s 0 {level(value)}")
            lines.append(f"r{port} {port}s {port} 1k")
        for port, value in [("nsel", 1), ("clamp_lo", 0), ("clamp_hi", 0), ("cp_en", 1), ("settle", 0)]:
            lines.append(f"v{port} {port}s 0 {level(value)}")
            lines.append(f"r{port} {port}s {port} 1k")
        lines += ["", "* OUTPUT LOAD, 200 fF per side",
                  "cloadp outp 0 200f", "cloadn outn 0 200f", "",
                  "xcore vdd18 0 ref outp outn b4 b3 b2 b1 b0 nsel clamp_lo clamp_hi cp_en settle fb pll_core", ""]
        # The detector's reset loop has two DC states; holding its dynamic nodes
        # precharged in the operating point lets the solver converge.
        ics = [f"v(xcore.vc)={vc:.4f}"]
        if "pfd" not in self.stand_ins:
            ics += ["v(xcore.xpfd.rst)=0", f"v(xcore.xpfd.rx)={self.vlv}", f"v(xcore.xpfd.fx)={self.vlv}"]
        if kick:
            ics += [f"v(xcore.o1p)={kick[0]:.4f}", f"v(xcore.o1n)={kick[1]:.4f}"]
        lines.append(".ic " + " ".join(ics))
        if (self.folder / "nodeset.spice").exists():
            lines.append(".include nodeset.spice")
        lines += [".option method=trap", "", ".control"]
        if raw:
            lines += [f"tran 1p {stop:.9e} 0 6p", "set filetype=ascii", f"write {name}.raw"]
        else:
            lines += [f"save {save} v(ref) v(fb) v(pin) i(vpin) v(xcore.vc)",
                      f"tran 1p {stop:.9e} 0 6p",
                      f"wrdata {name}.txt v(ref) v(fb) v(pin) i(vpin) v(xcore.vc) {save}"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, text):
        path = self.folder / f"{name}.spice"
        path.write_text(text)
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime - before.ru_utime
        body = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"simulation interrupted|timestep too small|aborted|^error", body, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{name}: ngspice failed, see {log}")
        return body

    def operating_point(self, band, vc):
        """Solve the operating point and keep every node voltage as a nodeset for later runs."""
        nodeset = self.folder / "nodeset.spice"
        nodeset.unlink(missing_ok=True)
        try:
            self.simulate("op", self.deck("op", band, vc, 2e-12, raw=True))
        except SimulationError:
            # Away from tt the solver can miss the bandgap's operating point from scratch.
            # The typical operating point, as a nodeset, leads it there.
            nodeset.write_text(self.typical_nodeset(band, vc))
            self.simulate("op", self.deck("op", band, vc, 2e-12, raw=True))
        voltages = read_raw_voltages(self.folder / "op.raw")
        nodeset.write_text(nodeset_lines(voltages))
        return voltages["xcore.o1p"], voltages["xcore.o1n"]

    def typical_nodeset(self, band, vc):
        typical = Bench(self.folder / "typical", runner.header("tt"), "", "tt", 1.8, 1.2, self.stand_ins,
                        cells=(self.folder / "cells.spice").read_text())
        typical.simulate("op", typical.deck("op", band, vc, 2e-12, raw=True))
        self.cpu += typical.cpu
        return nodeset_lines(read_raw_voltages(typical.folder / "op.raw"))

    def kick(self, band, vc):
        """Start values for the first ring stage, offset from its operating point at this band."""
        dc = self.operating_point(band, vc)
        return dc[0] + self.kick_v, dc[1] - self.kick_v

    def open_loop(self, name, band, vc, kick, stop=25e-9):
        """Reference following the feedback: ring and feedback frequency at a fixed control voltage."""
        self.simulate(name, self.deck(name, band, vc, stop, kick=kick, save="v(xcore.o1p) v(xcore.o1n)"))
        time, (ref, fb, pin, current, vcv, o1p, o1n) = measure.read_table(self.folder / f"{name}.txt", 7)
        ring_edges = measure.crossings(time, o1p - o1n, 0.0)
        ring_edges = ring_edges[ring_edges > stop * 0.4]
        fb_edges = measure.crossings(time, fb, self.vlv / 2)
        f_ring = measure.frequency(ring_edges)
        return f_ring, fb_edges


def open_loop_kicked(bench, name, band, vc):
    """Open-loop run from the first start offset that converges; later runs keep it."""
    while True:
        kick = bench.kick(band, vc)
        try:
            f_ring, _ = bench.open_loop(name, band, vc, kick)
            return f_ring, kick
        except SimulationError:
            smaller = [value for value in KICKS_V if value < bench.kick_v]
            if not smaller:
                raise
            bench.kick_v = smaller[0]


def preset(bench, target):
    """Band and control voltage for the target frequency, from open-loop runs of the core."""
    band = 11
    for attempt in range(4):
        f_mid, kick = open_loop_kicked(bench, f"open{attempt}a", band, V_MID)
        wanted = round((OFFSET_CODES + band) * target / f_mid - OFFSET_CODES)
        wanted = min(max(wanted, 0), 31)
        if wanted != band and attempt < 3:
            band = wanted
            continue
        f_high, _ = bench.open_loop(f"open{attempt}b", band, V_MID + V_SLOPE_STEP, kick)
        slope = (f_high - f_mid) / V_SLOPE_STEP
        if slope <= 0:
            raise SimulationError(f"frequency does not rise with the control voltage ({slope:.3g} Hz/V)")
        vc = V_MID + (target - f_mid) / slope
        return band, vc, kick, f_mid, slope
    raise SimulationError("no band found")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--cycles", type=int, default=80, help="reference cycles after the phase step")
    parser.add_argument("--step-ps", type=float, default=400.0)
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins, comma separated")
    parser.add_argument("--folder")
    parser.add_argument("--band", type=int, help="skip the preset search: band code")
    parser.add_argument("--vc", type=float, help="skip the preset search: control voltage")
    parser.add_argument("--op-only", action="store_true", help="stop after the operating point")
    args = parser.parse_args()

    stand_ins = [name for name in args.stand_in.split(",") if name]
    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlv = float(os.environ["SIGNOFF_VLV"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        process, vdd, _, _, vlv = runner.CORNERS[args.corner]
        header = runner.header(args.corner)
        netlist = "\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                            for name in BLOCKS if (ROOT / "spice" / f"{name}.spice").exists())
        tag = args.corner + ("_" + "_".join(stand_ins) if stand_ins else "")
        folder = pathlib.Path(args.folder) if args.folder else ROOT / "build/loop" / tag

    target = args.ratio * F_REF
    try:
        bench = Bench(folder, header, netlist, args.corner, vdd, vlv, stand_ins)
        if args.op_only:
            print("ring_dc_v = %.4f %.4f" % bench.operating_point(11, V_MID))
            return 0
        if args.band is not None and args.vc is not None:
            band, vc = args.band, args.vc
            kick = bench.kick(band, vc)
        else:
            band, vc, kick, f_mid, slope = preset(bench, target)
            print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
        print(f"band = {band}")
        print(f"kick_v = {bench.kick_v:.3f}")
        print(f"vc_preset_v = {vc:.4f}")

        # feedback edges with the reference following them
        bench.simulate("first", bench.deck("first", band, vc, FIRST_RUN, kick=kick))
        time, (ref, fb, *_rest) = measure.read_table(folder / "first.txt", 5)
        fb_edges = measure.crossings(time, fb, vlv / 2)
        # the reference must start after the ring and dividers have settled into counting
        fb_edges = fb_edges[fb_edges > FIRST_EDGE_AFTER + args.step_ps * 1e-12]
        if len(fb_edges) == 0:
            raise SimulationError(f"first: no feedback edge before {FIRST_RUN * 1e9:.0f} ns")
        ref_start = fb_edges[0] - args.step_ps * 1e-12

        # The clock's first edge starts at the delay as written in the deck (six digits).
        edge = float(f"{ref_start - 25e-12:.6e}") + 25e-12
        stop = edge + args.cycles * PERIOD + PERIOD / 4 + STOP_OFF_GRID
        bench.simulate("closed", bench.deck("closed", band, vc, stop, ref_start=ref_start, kick=kick))
        time, (ref, fb, pin, current, vcv) = measure.read_table(folder / "closed.txt", 5)
        ref_edges = measure.crossings(time, ref, vlv / 2)
        ref_edges = ref_edges[ref_edges > ref_start - PERIOD / 4]
        fb_edges = measure.crossings(time, fb, vlv / 2)
        offsets = measure.phase_offsets(ref_edges, fb_edges, PERIOD, strict=False)
        numpy.savetxt(folder / "phase_error.csv", numpy.column_stack([ref_edges, offsets]),
                      delimiter=",", header="ref_edge_s,fb_minus_ref_s", comments="")
        lock_phase = measure.lock_phase(ref_edges, fb_edges, PERIOD, 20)
        window = (ref_edges[-21], ref_edges[-1])
        power = measure.mean_power(time, pin, -current, *window)
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"initial_phase_ps = {offsets[0] * 1e12:.1f}")
    settled = measure.settle_time(ref_edges, offsets, 50e-12)
    if numpy.isfinite(settled):
        print(f"settle_ns = {(settled - ref_edges[0]) * 1e9:.1f}")
    print(f"lock_phase_ps = {abs(lock_phase) * 1e12:.2f}")
    print(f"lock_phase_signed_ps = {lock_phase * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {bench.cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
