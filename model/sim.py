"""Flat decks built from the wiring of the PLL core, and ngspice runs."""
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# Most ngspice runs that one bench starts side by side; hand runs on a shared machine set
# MODEL_JOBS lower.
JOBS = max(1, int(os.environ.get("MODEL_JOBS", "5")))


class SimulationError(RuntimeError):
    pass


def spiceinit():
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def core_instances(core_text):
    """Instance lines of the pll_core subcircuit as (name, nodes, model and parameters)."""
    instances, inside = [], False
    for line in core_text.splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "pll_core":
            inside = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        instances.append((words[0].lower(), plain[:-1], [plain[-1]] + params))
    if not instances:
        raise SimulationError("no instances found in pll_core")
    return instances


class Deck:
    """A flat copy of the core's wiring, with chosen instances, nets renamed per
    instance and 0 V ammeters in series with chosen instance ports."""

    def __init__(self, core_text, keep):
        self.instances = {name: [list(nodes), rest] for name, nodes, rest in core_instances(core_text)}
        missing = [name for name in keep if name not in self.instances]
        if missing:
            raise SimulationError(f"pll_core lacks instances: {' '.join(missing)}")
        self.keep = list(keep)
        self.ammeters = []

    def rename(self, instance, node, new):
        nodes = self.instances[instance][0]
        if node not in nodes:
            raise SimulationError(f"{instance} has no node {node}")
        self.instances[instance][0] = [new if item == node else item for item in nodes]

    def probe(self, instance, node, tag):
        """Put ammeter v<tag> between node and the instance; i(v<tag>) flows into the instance."""
        self.rename(instance, node, f"{node}_{tag}")
        self.ammeters.append(f"v{tag} {node} {node}_{tag} 0")

    def lines(self):
        out = ["* CORE WIRING"]
        for name in self.keep:
            nodes, rest = self.instances[name]
            out.append(" ".join([name] + nodes + rest))
        out += ["", "* AMMETERS"] + self.ammeters
        return out


def run(folder, name, text, cpu):
    """Run one deck in folder; cpu is a one-item list that collects child CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(spiceinit())
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    body = log.read_text(errors="replace")
    bad = re.search(r"simulation interrupted|timestep too small|aborted|^error|"
                    r"could not be simulated|unknown subckt|unknown model",
                    body, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad.group(0) if bad else result.returncode}), see {log}")
    return body


def rows(body, tag):
    """Lines 'tag k=v k=v ...' printed by a deck's echo, as dictionaries of floats."""
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        row = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            try:
                row[key] = float(value)
            except ValueError as error:
                raise SimulationError(f"unreadable value in '{line.strip()}'") from error
        found.append(row)
    return found


def compile_osc(folder):
    """Compile the oscillator into a run folder, so that benches running side by side
    never share a half-written object."""
    source = ROOT / "model/pll_osc.va"
    target = pathlib.Path(folder).resolve() / "pll_osc.osdi"
    if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed: {result.stdout.strip()} {result.stderr.strip()}")
    return target


def read_raw_voltages(path):
    """Node voltages at the last point of an ASCII rawfile."""
    text = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ASCII rawfile") from error
    names = [line.split()[1:3] for line in text[start:start + count]]
    numbers = [line.split()[-1] for line in text[values_at:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise SimulationError(f"{path}: truncated values")
    voltages = {}
    for (name, kind), value in zip(names, numbers[-count:]):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") else name] = float(value)
    return voltages


def held(voltages, prefixes=("",), names=(), card=".ic"):
    """.ic (or .nodeset) lines for the finite circuit node voltages named, or whose names
    start with a prefix; device-internal nodes are left to the solver."""
    lines = [f"{card} v({name})={value:.6g}" for name, value in sorted(voltages.items())
             if (name in names or any(name.startswith(prefix) for prefix in prefixes))
             and value == value and "#" not in name]
    return "\n".join(lines) + "\n"


# The decks start from the bandgap's own start-up as a nodeset, with which the sparse
# solver converges at every corner while KLU does not at tt and slow. A failed run is
# repeated with the other options, and each retry is kept in the log. With the cascoded
# pump buffers the search deck's point at fast converges only with the 1e10 shunt, which
# moves a microamp measurement by under 0.1 nA.
# The last option skips the first Newton step, where an npn's self-heating node can go to
# NaN; it found the search deck's point at tt under the single-device mirror fault, where
# every other option failed.
SOLVERS = ["rshunt=1e12", "rshunt=1e10", "klu rshunt=1e12", "rshunt=1e11", "rshunt=1e12 noopiter"]
GUIDE_AFTER = 2  # options tried before the cool point


def run_solvers(folder, name, text, cpu):
    """run() with the first options of SOLVERS; when ngspice fails with them, run again from
    the point that the deck has with every npn's self-heating off, and then with the rest."""
    if SOLVERS[0] not in text:
        raise SimulationError(f"{name}: deck lacks '.option {SOLVERS[0]}'")
    failures = []
    for options in SOLVERS[:GUIDE_AFTER]:
        try:
            return run(folder, name, text.replace(SOLVERS[0], options), cpu)
        except SimulationError as error:
            failures.append(f"{options}: {error}")
    guide = cool_nodeset(pathlib.Path(folder) / "cool", name, text, cpu, failures)
    if guide is not None:
        try:
            return run(folder, name, guided(text, guide), cpu)
        except SimulationError as error:
            failures.append(f"guided by the cool point: {error}")
    for options in SOLVERS[GUIDE_AFTER:]:
        try:
            return run(folder, name, text.replace(SOLVERS[0], options), cpu)
        except SimulationError as error:
            failures.append(f"{options}: {error}")
    raise SimulationError("; ".join(failures))


# SELF-HEATING OFF GUIDE
# At fast a singular first Newton step can take an npn's thermal node to NaN, after which
# every homotopy fails. The same point with selft=0 converges, and leads the real one.
# In the ten-cycle bench at fast (clean-clone CI run D) the cool point missed with 1e12 in
# four of six tries and converged with 1e9 in three of four. The point is only a guide, so
# the stronger shunts go first.
COOL_SOLVERS = ("klu rshunt=1e9", "klu rshunt=1e12", "klu rshunt=1e8")
NPN_INSTANCE = re.compile(r"^(\s*x\S+(?:\s+\S+){4}\s+npn13g2)(?=\s|$)", re.MULTILINE | re.IGNORECASE)


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2 instance."""
    text, count = NPN_INSTANCE.subn(r"\1 selft=0", text)
    if not count:
        raise SimulationError("the netlist has no npn13G2 instance")
    return text


def cool_deck(text, options):
    """The deck as an operating point with self-heating off; its .ic lines become .nodeset."""
    control = re.search(r"^\.control\b.*?^\.endc\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not control:
        raise SimulationError("deck has no .control block")
    body = text[:control.start()] + "\n".join([".control", "op", "set filetype=ascii", "write cool.raw all", "quit", ".endc"]) + text[control.end():]
    body = re.sub(r"^\.ic\b", ".nodeset", body, flags=re.MULTILINE | re.IGNORECASE)
    body = re.sub(r"^\.control\b", f".option {options}\n.control", body, count=1, flags=re.MULTILINE | re.IGNORECASE)
    return without_self_heating(body)


def forced_nodes(text):
    """Nodes that a voltage source holds against ground."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "vV" and words[2] == "0":
            nodes.add(words[1].lower())
    return nodes


def cool_nodeset(folder, name, text, cpu, failures):
    """.nodeset lines from the deck's point with self-heating off, or None."""
    for options in COOL_SOLVERS:
        try:
            run(folder, name, cool_deck(text, options), cpu)
            voltages = read_raw_voltages(folder / "cool.raw")
        except SimulationError as error:
            failures.append(f"cool {options}: {error}")
            continue
        forced = forced_nodes(text)
        return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items())
                         if "#" not in node and node.lower() not in forced and value == value) + "\n"
    return None


def guided(text, nodeset):
    """The deck with its .nodeset lines replaced by nodeset, ahead of its .control block."""
    text = re.sub(r"^\.nodeset\b.*\n", "", text, flags=re.MULTILINE | re.IGNORECASE)
    at = re.search(r"^\.control\b", text, re.MULTILINE | re.IGNORECASE)
    if not at:
        raise SimulationError("deck has no .control block")
    return text[:at.start()] + "* guide: the point with self-heating off\n" + nodeset + text[at.start():]
