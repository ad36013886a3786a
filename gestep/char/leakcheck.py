"""Leakage check: every leakage entry of the Liberty against an ngspice operating point of its own."""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gestep import libread, logic
from gestep.char import measure, spice
from gestep.errors import GestepError

SHARE = 0.05
FLOOR_AMPS = measure.RESOLUTION_AMPS
# a bound is written to six digits
BOUND_MATCH = 1e-5
TERM = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$")
KNOWN = {"when", "value", "related_pg_pin"}

# These are ngspice's defaults, written out. A tighter abstol settled on wrong points of tens of pW.
OPTIONS = ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-12"


@dataclass
class Entry:
    corner: spice.Corner
    cell: str
    when: str
    liberty: float = None
    state: dict = None
    line: int = 0
    ngspice: float = None
    problem: str = None
    bound: float = None
    job: tuple = field(default=None, repr=False)

    def limit(self):
        return max(SHARE * abs(self.ngspice), FLOOR_AMPS * self.corner.vdd * 1e12)

    def at_bound(self):
        return self.bound is not None and math.isclose(self.liberty, self.bound, rel_tol=BOUND_MATCH)

    def miss(self):
        """Why the Liberty figure does not stand against the .op, or None."""
        if self.liberty < 0:
            return "negative leakage"
        if self.at_bound():
            if abs(self.ngspice) < self.bound:
                return None
            return f".op is not below the resolution bound of {self.bound:.3g} pW"
        if self.bound is not None and self.liberty < self.bound:
            return f"below the .op resolution, which the Liberty must give as its bound of {self.bound:.3g} pW"
        off = abs(self.liberty - self.ngspice)
        return None if off <= self.limit() else f"{off:.3g} pW off, limit {self.limit():.3g} pW"

    def passed(self):
        return self.problem is None and self.ngspice is not None and self.miss() is None


def parse_when(text, inputs):
    """A&!B into {A: 1, B: 0}, ordered as the inputs."""
    state = {}
    for term in text.split("&"):
        match = TERM.match(term)
        if not match:
            raise GestepError(f"when {text!r} is not a product of inputs such as A&!B")
        negated, name = match.groups()
        if name not in inputs:
            raise GestepError(f"when {text!r} names {name}, which is not an input")
        if name in state:
            raise GestepError(f"when {text!r} names {name} twice")
        state[name] = 0 if negated else 1
    missing = [pin for pin in inputs if pin not in state]
    if missing:
        raise GestepError(f"when {text!r} leaves out {', '.join(missing)}")
    return {pin: state[pin] for pin in inputs}


def read_group(entry, group, cell):
    """Fill the state and value of an entry from its leakage_power group; a GestepError names what is wrong."""
    if group.groups:
        raise GestepError(f"unexpected group {group.groups[0].kind} in leakage_power")
    keys = [key for key, _ in group.attributes]
    for key in keys:
        if key not in KNOWN:
            raise GestepError(f"unexpected attribute {key} in leakage_power")
        if keys.count(key) > 1:
            raise GestepError(f"leakage_power has {key} {keys.count(key)} times")

    when = group.attribute("when")
    if not cell.inputs:
        if when is not None:
            raise GestepError(f"{cell.name} has no inputs, so its leakage takes no when ({when!r})")
        entry.state = {}
    elif when is None:
        raise GestepError("leakage_power has no when")
    elif not isinstance(when, str):
        raise GestepError(f"when {when!r} is not a simple attribute")
    else:
        entry.state = parse_when(when, cell.inputs)

    text = group.attribute("value")
    if text is None:
        raise GestepError("leakage_power has no value")
    entry.liberty = numeric(text, "leakage_power value")


def numeric(text, what):
    try:
        value = float(text) if isinstance(text, str) else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise GestepError(f"{what} {text!r} is not a number")
    return value


def label(state):
    return logic.when(state) if state else "-"


def cell_entries(corner, group, default, cells_dir, netlists, work):
    name = group.names[0] if group.names else "?"
    cdl = Path(cells_dir) / f"{name}.cdl"
    if not cdl.exists():
        return [Entry(corner, name, "-", line=group.line, problem=f"no CDL {cdl}")]
    try:
        cell = logic.read_cell(cdl)
    except GestepError as error:
        return [Entry(corner, name, "-", line=group.line, problem=str(error))]

    # entries as written
    out = []
    for leakage in group.children("leakage_power"):
        when = leakage.attribute("when")
        entry = Entry(corner, name, when if isinstance(when, str) else "-", line=leakage.line)
        try:
            read_group(entry, leakage, cell)
            entry.bound = measure.resolution(cell, corner)
        except GestepError as error:
            entry.problem = f"line {leakage.line}: {error}"
        out.append(entry)

    # Physical cells (no outputs) get no leakage group from the characteriser, so the library
    # default stands for them and is checked like an entry.
    if not group.children("leakage_power") and not cell.inputs and not cell.outputs:
        entry = Entry(corner, name, "(default)", line=group.line, state={})
        try:
            entry.liberty = numeric(default, "with no leakage_power, default_cell_leakage_power")
        except GestepError as error:
            entry.problem = str(error)
        out.append(entry)

    # one entry for every state
    seen = {}
    for entry in out:
        if entry.state is None:
            continue
        key = tuple(entry.state.values())
        if key in seen:
            if entry.problem is None:
                entry.problem = f"line {entry.line}: state {label(entry.state)} is on line {seen[key]} already"
        else:
            seen[key] = entry.line
    for state in cell.states():
        if tuple(state.values()) not in seen:
            out.append(Entry(corner, name, label(state), line=group.line, problem="no entry for this state"))

    netlist = Path(netlists) / f"{name}.spice"
    for entry in out:
        if entry.problem is not None:
            continue
        if not netlist.exists():
            entry.problem = f"no extracted netlist {netlist}"
            continue
        try:
            entry.job = (deck(cell, corner, netlist, entry), folder(work, entry), "VDDL" in cell.ports)
        except GestepError as error:
            entry.problem = str(error)
    return out


def library_entries(corner, libs, cells_dir, netlists, work):
    path = Path(libs) / corner.name / f"gestep_{corner.name}.lib"
    try:
        library = libread.read(path)
    except GestepError as error:
        return [Entry(corner, "-", "-", problem=str(error))]
    cells = library.children("cell")
    if not cells:
        return [Entry(corner, "-", "-", problem=f"{path} has no cells")]
    default = library.attribute("default_cell_leakage_power")
    out = []
    names = set()
    for group in cells:
        name = group.names[0] if group.names else "?"
        if name in names:
            problem = f"line {group.line}: second cell group {name}"
            out.append(Entry(corner, name, "-", line=group.line, problem=problem))
            continue
        names.add(name)
        out += cell_entries(corner, group, default, cells_dir, netlists, work)
    return out


def folder(work, entry):
    key = "_".join(f"{pin}{value}" for pin, value in entry.state.items()) or "static"
    return Path(work) / entry.corner.name / entry.cell / key


def deck(cell, corner, netlist, entry):
    """One .op for one entry. An .op that started from another state's answer settled on wrong points."""
    vddl = corner.params.get("vddl")
    if "VDDL" in cell.ports and vddl is None:
        raise GestepError(f"corner {corner.name} has no vddl for {cell.name}")
    if "VDDL" in cell.ports and (isinstance(vddl, bool) or not isinstance(vddl, (int, float))):
        raise GestepError(f"corner {corner.name}: vddl {vddl!r} is not a number")
    # Shifter inputs come from the 1.2 V domain, so a high input sits at VDDL.
    high = vddl if "VDDL" in cell.ports else corner.vdd

    sources = []
    for port in cell.ports:
        net = port.lower()
        if port == "VDD":
            sources.append(f"vvdd vdd 0 {corner.vdd:g}")
        elif port == "VDDL":
            sources.append(f"vvddl vddl 0 {vddl:g}")
        elif port == "VSS":
            sources.append("vvss vss 0 0")
        elif port in entry.state:
            sources.append(f"vin_{net} {net} 0 {high if entry.state[port] else 0:g}")
        elif port not in cell.outputs:
            raise GestepError(f"{cell.name}: port {port} is no supply, input or output, so no state holds it")

    lines = [
        spice.header(f"{cell.name} leakage at {corner.name}, state {label(entry.state)}", corner, netlist),
        OPTIONS,
        f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        *sources,
        ".control",
        "op",
        'echo "RESULT idd $&i(vvdd)"',
    ]
    if "VDDL" in cell.ports:
        lines.append('echo "RESULT iddl $&i(vvddl)"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(job):
    text, where, _ = job
    return spice.run(text, where, "leakage")


def power(values, corner, vddl_used):
    """Leakage power in pW from the supply currents."""
    if "idd" not in values:
        raise GestepError("ngspice printed no VDD current")
    total = values["idd"] * corner.vdd
    if vddl_used:
        if "iddl" not in values:
            raise GestepError("ngspice printed no VDDL current")
        total += values["iddl"] * corner.params["vddl"]
    return -total * 1e12


def check(limits, libs, cells_dir, netlists, work, jobs=None):
    # causes that void every entry get one line, not a row each
    if not Path(libs).is_dir():
        raise GestepError(f"no Liberty folder {libs}")
    spice.ready()

    entries = []
    for corner in spice.corners(limits):
        entries += library_entries(corner, libs, cells_dir, netlists, work)

    runs = [entry for entry in entries if entry.job is not None]
    with ProcessPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        futures = [(entry, pool.submit(simulate, entry.job)) for entry in runs]
        for entry, future in futures:
            try:
                values = future.result()
                entry.ngspice = power(values, entry.corner, entry.job[2])
            except Exception as error:
                entry.problem = f"ngspice run in {entry.job[1]} failed: {error}"
    return entries


def number(value):
    return "-" if value is None else f"{value + 0.0:.6g}"


def verdict(entry):
    if entry.problem is not None:
        return f"FAIL: {entry.problem}"
    if entry.passed():
        return "pass"
    return f"FAIL: {entry.miss()}"


def run(args):
    entries = check(args.limits, args.libs, args.cells_dir, args.netlists, args.work, args.jobs)
    print(f"{'cell':<20} {'corner':<16} {'when':<10} {'Liberty pW':>12} {'ngspice pW':>12}  verdict")
    for entry in entries:
        print(f"{entry.cell:<20} {entry.corner.name:<16} {entry.when:<10} {number(entry.liberty):>12} "
              f"{number(entry.ngspice):>12}  {verdict(entry)}")
    failed = sum(not entry.passed() for entry in entries)
    corners = len({entry.corner.name for entry in entries})
    print(f"leakcheck: {len(entries)} entries at {corners} corners, {len(entries) - failed} pass, {failed} fail")
    return 1 if failed else 0
