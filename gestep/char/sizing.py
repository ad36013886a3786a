"""First-cut stage delays of a cell, TP = Ctotal * (swing / 2) / I, set beside ngspice on the schematic."""

import math
import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gestep import rst
from gestep.char import spice
from gestep.errors import GestepError
from gestep.netlist import PREFIX, cell_names, read_cdl

GENERATOR = "python -m gestep sizing"

STAGE = re.compile(r"^\s*\*\.STAGE\b(.*)$", re.I)
EDGE_LINE = re.compile(r"^\s+(\S+)\s+(\S+)\s*:(.*)$")
FAILED = re.compile(r"meas\s+tran\s+(\S+)\s.*\bfailed")
EDGES = ("rise", "fall")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = "VSS"
EPSILON0 = 8.8541878128e-12

# 0.1 uA moves 5 fF by half of 3.3 V in 80 ns, which is no logic edge
FLOOR_AMPS = 0.1e-6
LOAD_FARADS = 5e-15
RAMP = 50e-12
START = 1e-9
# the A fall of ls_wilson_1 takes 10 ns at slow_3p00V_125C in its own sizing run
GAP = 20e-9
PRINT_STEP = 1e-12
MAX_STEP = 5e-12

# PSP's two-terminal capacitances beside its intrinsic matrix, by the terminals they join
EXTRINSIC = {"cgsol": "gs", "cgdol": "gd", "cjs": "sb", "cjd": "db"}
TERMINALS = "dgsb"


@dataclass
class Stage:
    net: str
    edge: str
    previous: str
    supply: str
    devices: list = field(default_factory=list)

    def label(self):
        return f"{self.net} {self.edge}"


@dataclass
class Chain:
    input: str
    edge: str
    stages: list
    line: int

    def label(self):
        return f"{self.input} {self.edge}"


@dataclass
class Result:
    chain: Chain
    stage: Stage
    swing: float
    current: float
    parts: dict
    load: float
    folder: Path
    delay: float = None

    @property
    def gates(self):
        return sum(value for name, value in self.parts.items() if self.device(name).gate == self.stage.net)

    @property
    def channels(self):
        return sum(value for name, value in self.parts.items() if self.device(name).gate != self.stage.net)

    @property
    def ctotal(self):
        return self.gates + self.channels + self.load

    @property
    def estimate(self):
        return self.ctotal * self.swing / 2 / self.current

    @property
    def ratio(self):
        return share(self.estimate, self.delay)

    def device(self, name):
        return next(device for device in self.stage.devices if device.name == name)


@dataclass
class Sized:
    corner: spice.Corner
    rails: dict
    results: list
    oxide: dict
    totals: dict = field(default_factory=dict)
    folder: Path = None


def share(estimate, delay):
    return estimate / delay if delay else math.inf


# stage lines

def read_chains(subckt):
    """The *.STAGE lines of the cell's CDL, checked against its devices."""
    chains = []
    for number, text in enumerate(Path(subckt.path).read_text().splitlines(), start=1):
        match = STAGE.match(text)
        if match:
            chains.append(read_chain(subckt, f"{subckt.path}:{number}", match.group(1), number))
    if not chains:
        raise GestepError(f"{subckt.path}: no *.STAGE line; sizing needs one for each input edge, "
                          f"such as *.STAGE A rise: MOUT fall, X rise")
    initial_states(subckt, chains)
    return chains


def read_chain(subckt, where, text, number):
    match = EDGE_LINE.match(text)
    if not match:
        raise GestepError(f"{where}: garbled *.STAGE line; expected *.STAGE INPUT EDGE: NET EDGE, NET EDGE, ...")
    pin, edge, rest = match.groups()
    if subckt.directions.get(pin) != "I":
        raise GestepError(f"{where}: {pin} is not an input of {subckt.name}")
    check_edge(where, edge)

    nets = subckt.nets()
    groups = channel_groups(subckt)
    stages = []
    previous = pin
    for item in rest.split(","):
        words = item.split()
        if len(words) != 2:
            raise GestepError(f"{where}: stage {item.strip()!r} is not NET EDGE")
        net, stage_edge = words
        if net not in nets:
            raise GestepError(f"{where}: net {net} is not in {subckt.name}")
        if net in subckt.ports and subckt.directions[net] != "O":
            raise GestepError(f"{where}: {net} is an input or supply of {subckt.name}, not the net of a stage")
        if any(stage.net == net for stage in stages):
            raise GestepError(f"{where}: net {net} is listed twice")
        check_edge(where, stage_edge)

        # a stage is driven through a gate on the previous net's channel group, or shares that group
        group = groups[net]
        members = [device for device in subckt.devices if device.drain in group or device.source in group]
        if previous not in group and not any(device.gate in groups[previous] for device in members):
            which = "the first stage" if previous == pin else f"stage {net} {stage_edge}"
            raise GestepError(f"{where}: {which} is not driven by {previous}: no device of {net}'s channel "
                              f"group has its gate on {previous} or on a net joined to it")
        touching = [device for device in subckt.devices if net in (device.drain, device.gate, device.source)]
        stages.append(Stage(net, stage_edge, previous, pull_up(subckt, where, net, members), touching))
        previous = net
    return Chain(pin, edge, stages, number)


def check_edge(where, edge):
    if edge not in EDGES:
        raise GestepError(f"{where}: edge {edge!r} is neither rise nor fall")


def supplies(subckt):
    return [port for port in subckt.ports if subckt.directions[port] == "B"]


def channel_groups(subckt):
    """Each net with the nets joined to it through channels, the supplies left out."""
    rails = set(supplies(subckt))
    groups = {net: {net} for net in subckt.nets()}
    for device in subckt.devices:
        if device.drain in rails or device.source in rails:
            continue
        joined = groups[device.drain] | groups[device.source]
        for net in joined:
            groups[net] = joined
    return groups


def pull_up(subckt, where, net, members):
    """The supply, other than ground, that the channels of the net's group reach."""
    rails = set(supplies(subckt)) - {GROUND}
    found = sorted({end for device in members for end in (device.drain, device.source) if end in rails})
    if len(found) != 1:
        what = "no supply" if not found else " and ".join(found)
        raise GestepError(f"{where}: {net} is pulled up from {what}, so its swing is not defined")
    return found[0]


def initial_states(subckt, chains):
    """Input states before the first edge; each input starts opposite its first edge and must alternate."""
    state = {pin: "fall" for pin in subckt.ports if subckt.directions[pin] == "I"}
    seen = {}
    for chain in chains:
        if seen.get(chain.input) == chain.edge:
            raise GestepError(f"{subckt.path}:{chain.line}: {chain.label()} follows another {chain.edge} "
                              f"of {chain.input}")
        if chain.input not in seen:
            state[chain.input] = "fall" if chain.edge == "rise" else "rise"
        seen[chain.input] = chain.edge
    return state


def states_after(subckt, chains, index):
    state = initial_states(subckt, chains)
    for chain in chains[:index + 1]:
        state[chain.input] = chain.edge
    return state


# levels

def levels(subckt, corner):
    rails = {}
    for port in supplies(subckt):
        if port == GROUND:
            rails[port] = 0.0
        elif port.lower() in corner.params:
            rails[port] = float(corner.params[port.lower()])
        elif port == "VDD":
            rails[port] = corner.vdd
        else:
            raise GestepError(f"corner {corner.name} gives no voltage for supply {port} of {subckt.name}")
    if GROUND not in rails:
        raise GestepError(f"{subckt.name} has no {GROUND} port")
    return rails


def input_high(rails):
    """Shifter inputs come from the 1.2 V domain, so a high input sits at VDDL."""
    return rails.get("VDDL", rails.get("VDD"))


# decks

def schematic(subckt):
    """The CDL's devices as flat instances of the kit's hv subcircuits."""
    lines = [f"* {subckt.name} schematic from {subckt.path}"]
    for device in subckt.devices:
        if device.type not in MODELS:
            raise GestepError(f"{subckt.path}:{device.line}: device {device.name} is a {device.type}, "
                              f"not one of the kit's {' or '.join(MODELS)}")
        params = " ".join(f"{key}={spice_value(key, value)}" for key, value in device.params.items())
        nets = " ".join(net.lower() for net in device.nets)
        lines.append(f"x{device.name.lower()} {nets} {device.type} {params}".rstrip())
    return "\n".join(lines) + "\n"


def spice_value(key, value):
    if key in ("w", "l", "ps", "pd"):
        return f"{value:g}u"
    if key in ("as", "ad"):
        return f"{value:g}p"
    return f"{value:g}"


def instance(device):
    """The PSP instance inside the kit's subcircuit, as ngspice names it once flattened."""
    return f"n.x{device.name.lower()}.n{device.type}"


def sources(rails, state):
    lines = [f"v{port.lower()} {port.lower()} 0 {value:g}" for port, value in rails.items()]
    for pin, edge in state.items():
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {input_high(rails) if edge == 'rise' else 0:g}")
    return lines


def on_net(device, net):
    return "".join(letter for letter, end in zip(TERMINALS, device.nets) if end == net)


def capacitance_names(device, net):
    terminals = on_net(device, net)
    names = [f"c{x}{y}" for x in terminals for y in terminals]
    return names + [name for name, ends in EXTRINSIC.items() if (ends[0] in terminals) != (ends[1] in terminals)]


def net_capacitance(device, net, values):
    """dQ/dV of the device's terminals on the net, moved together while every other terminal is held.

    PSP gives cxx = dQx/dVx and cxy = -dQx/dVy, so the cross terms between terminals on the net
    (the gate and drain of a diode-connected device) are subtracted.
    """
    terminals = on_net(device, net)
    total = 0.0
    for x in terminals:
        for y in terminals:
            value = values[f"{device.name}.c{x}{y}"]
            total += value if x == y else -value
    for name, ends in EXTRINSIC.items():
        if (ends[0] in terminals) != (ends[1] in terminals):
            total += values[f"{device.name}.{name}"]
    return total


def before_edge(stage, rails):
    """The rail a stage net sits on before its own edge: its supply if it will fall, ground if it will rise."""
    return rails[stage.supply] if stage.edge == "fall" else 0.0


def op_deck(subckt, chains, index, position, corner, rails, netlist):
    """One .op after the edge with the stage's net held at half its swing.

    The later stages of the chain have not switched yet when this one does, so their nets are held where
    they were before the edge. Without that, a later net settles mid-way in the .op and can cut a feedback
    path that is fully on during the real edge. Earlier stage nets and the rest stay free.
    """
    chain = chains[index]
    stage = chain.stages[position]
    lines = [
        spice.header(f"{subckt.name} {chain.label()}, stage {stage.label()} at half swing, {corner.name}",
                     corner, netlist),
        *sources(rails, states_after(subckt, chains, index)),
        f"vhold {stage.net.lower()} 0 {rails[stage.supply] / 2:g}",
    ]
    for later in chain.stages[position + 1:]:
        lines.append(f"vbefore_{later.net.lower()} {later.net.lower()} 0 {before_edge(later, rails):g}")
    lines += [
        ".control",
        "op",
        'echo "RESULT current $&i(vhold)"',
    ]
    for device in stage.devices:
        for name in capacitance_names(device, stage.net):
            lines.append(f'echo "RESULT {device.name}.{name} $&@{instance(device)}[{name}]"')

    # oxide of each device's model, for the worked example of the report
    for device in stage.devices:
        lines += [f'echo "MODEL {device.name}"', f"showmod {instance(device)} : toxo epsroxo"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(subckt, chains, corner, rails, netlist):
    """The whole cell through every edge of the stage lines, one edge every GAP."""
    high = input_high(rails)
    lines = [
        spice.header(f"{subckt.name} stage delays at {corner.name}", corner, netlist),
        ".options method=gear",
        *sources(rails, {}),
    ]

    # input ramps
    for pin, edge in initial_states(subckt, chains).items():
        level = high if edge == "rise" else 0
        points = [(0, level)]
        for index, chain in enumerate(chains):
            if chain.input == pin:
                time = START + index * GAP
                points.append((time, level))
                level = high if chain.edge == "rise" else 0
                points.append((time + RAMP, level))
        text = " ".join(f"{time:.6g} {value:g}" for time, value in points)
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({text})")
    for port in subckt.ports:
        if subckt.directions[port] == "O":
            lines.append(f"cload_{port.lower()} {port.lower()} 0 {LOAD_FARADS:g}")

    # 50 % crossings, each counted from its own edge
    lines += [".control", f"tran {PRINT_STEP:g} {START + len(chains) * GAP:g} 0 {MAX_STEP:g}"]
    names = []
    for index, chain in enumerate(chains):
        time = START + index * GAP
        begin = (chain.input, chain.edge, high / 2)
        previous = begin
        for position, stage in enumerate(chain.stages):
            here = (stage.net, stage.edge, rails[stage.supply] / 2)
            names.append(f"d{index}_{position}")
            lines.append(measure(names[-1], previous, here, time))
            previous = here
        names.append(f"d{index}_total")
        lines.append(measure(names[-1], begin, previous, time))
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(name, trigger, target, time):
    (trigger_net, trigger_edge, trigger_level), (target_net, target_edge, target_level) = trigger, target
    return (f"meas tran {name} trig v({trigger_net.lower()}) val={trigger_level:g} {trigger_edge}=1 td={time:.6g} "
            f"targ v({target_net.lower()}) val={target_level:g} {target_edge}=1 td={time:.6g}")


# runs

def read_oxide(log):
    """toxo and epsroxo by device from the showmod lines of a log."""
    out = {}
    device = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "MODEL":
            device = words[1]
        elif len(words) == 2 and words[0] in ("toxo", "epsroxo") and device is not None:
            out.setdefault(device, {})[words[0]] = float(words[1])
    return out


def stage_run(subckt, chains, index, position, corner, rails, netlist, folder, floor):
    chain = chains[index]
    stage = chain.stages[position]
    where = f"{subckt.name} at {corner.name}, {chain.label()}, stage {stage.label()}"
    try:
        values = spice.run(op_deck(subckt, chains, index, position, corner, rails, netlist), folder, "stage")
    except GestepError as error:
        raise GestepError(f"{where}: {error}") from None
    missing = [name for device in stage.devices for name in capacitance_names(device, stage.net)
               if f"{device.name}.{name}" not in values]
    if "current" not in values or missing:
        what = "the current" if "current" not in values else missing[0]
        raise GestepError(f"{where}: ngspice printed no {what}; see {folder / 'stage.log'}")

    # ngspice counts source current from + through the source, so a rising net gives a positive value
    current = values["current"] if stage.edge == "rise" else -values["current"]
    if current < floor:
        raise GestepError(f"{where}: {current * 1e6:.4g} uA toward the {stage.edge} at half swing, below the "
                          f"floor of {floor * 1e6:.4g} uA, so the stage does not switch")

    parts = {device.name: net_capacitance(device, stage.net, values) for device in stage.devices}
    load = LOAD_FARADS if subckt.directions.get(stage.net) == "O" else 0.0
    oxide = read_oxide((folder / "stage.log").read_text())
    return Result(chain, stage, rails[stage.supply], current, parts, load, folder), oxide


def estimate(subckt, chains, corner, work, floor=FLOOR_AMPS, jobs=None):
    """Ctotal and I of every stage, each from its own .op."""
    rails = levels(subckt, corner)
    folder = Path(work) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "schematic.sp"
    netlist.write_text(schematic(subckt))

    tasks = [(index, position) for index, chain in enumerate(chains) for position in range(len(chain.stages))]
    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        futures = [pool.submit(stage_run, subckt, chains, index, position, corner, rails, netlist,
                               folder / f"edge{index}_{chains[index].stages[position].net}", floor)
                   for index, position in tasks]
        done = [future.result() for future in futures]
    oxide = {device: values for _, found in done for device, values in found.items()}
    return Sized(corner, rails, [result for result, _ in done], oxide, folder=folder)


def simulate(subckt, chains, sized):
    """Puts the delays of the one transient beside the estimates."""
    corner = sized.corner
    folder = sized.folder / "tran"
    try:
        values = spice.run(tran_deck(subckt, chains, corner, sized.rails, sized.folder / "schematic.sp"),
                           folder, "tran")
    except GestepError as error:
        log = folder / "tran.log"
        failed = FAILED.search(log.read_text()) if log.exists() else None
        if failed:
            raise GestepError(f"{subckt.name} at {corner.name}: {crossing(chains, failed.group(1))} did not "
                              f"cross 50 % within {GAP * 1e9:g} ns of its edge; see {log}") from None
        raise GestepError(f"{subckt.name} at {corner.name}, transient: {error}") from None

    results = iter(sized.results)
    for index, chain in enumerate(chains):
        elapsed = 0.0
        for position, stage in enumerate(chain.stages):
            result = next(results)
            result.delay = values[f"d{index}_{position}"]
            elapsed += result.delay
            if elapsed > GAP - RAMP:
                raise GestepError(f"{subckt.name} at {corner.name}: {stage.label()} after {chain.label()} crossed "
                                  f"50 % too late to tell from the next edge, {GAP * 1e9:g} ns on")
        sized.totals[index] = values[f"d{index}_total"]
    return sized


def crossing(chains, name):
    index, _, position = name[1:].partition("_")
    chain = chains[int(index)]
    stage = chain.stages[-1] if position == "total" else chain.stages[int(position)]
    return f"{stage.label()} after {chain.label()}"


@dataclass
class Cell:
    short: str
    subckt: object
    chains: list
    out: list = field(default_factory=list)


def size(cells_dir, cells, limits, wanted, work, floor=FLOOR_AMPS, jobs=None):
    """Every cell at every corner asked for, in the order given, each checked before the first run."""
    shorts = cell_names(cells_dir, cells)
    for position, short in enumerate(shorts):
        if short in shorts[:position]:
            raise GestepError(f"cell {short} is named twice")
    known = spice.corners(limits)
    names = [corner.name for corner in known]
    for name in wanted or []:
        if name not in names:
            raise GestepError(f"corner {name} is not in {limits}, which holds {', '.join(names)}")
    corners = [corner for corner in known if not wanted or corner.name in wanted]

    found = []
    for short in shorts:
        subckt = read_cdl(Path(cells_dir) / f"{PREFIX}{short}.cdl")
        found.append(Cell(short, subckt, read_chains(subckt)))
        for corner in corners:
            levels(subckt, corner)

    spice.ready()
    for cell in found:
        for corner in corners:
            sized = estimate(cell.subckt, cell.chains, corner, Path(work) / cell.short, floor, jobs)
            cell.out.append(simulate(cell.subckt, cell.chains, sized))
    return found


# report

def femto(value):
    return f"{value * 1e15:.2f}"


def pico(value):
    return f"{value * 1e12:.0f}"


def rows(sized, chains):
    """Table rows of one corner: every stage, then the whole edge."""
    out = []
    results = iter(sized.results)
    for index, chain in enumerate(chains):
        stages = [next(results) for _ in chain.stages]
        for result in stages:
            out.append([chain.label(), result.stage.label(), femto(result.gates), femto(result.channels),
                        femto(result.load), femto(result.ctotal), f"{result.current * 1e6:.3g}",
                        pico(result.estimate), pico(result.delay), f"{result.ratio:.2f}"])
        total = sum(result.estimate for result in stages)
        out.append([chain.label(), f"{chain.input} to {stages[-1].stage.net}", "", "", "", "", "",
                    pico(total), pico(sized.totals[index]), f"{share(total, sized.totals[index]):.2f}"])
    return out


HEADER = ["edge", "stage", "gates (fF)", "drains and sources (fF)", "load (fF)", "Ctotal (fF)", "I (uA)",
          "estimate (ps)", "ngspice (ps)", "ratio"]


def corner_title(sized):
    corner = sized.corner
    supplies_text = ", ".join(f"{port} {value:g} V" for port, value in sized.rails.items() if port != GROUND)
    return f"``{corner.name}`` ({corner.process}, {supplies_text}, {corner.temp:g} C)"


def worked(subckt, chains, sized):
    """One stage by hand: the last stage of the first edge at the first corner."""
    result = [r for r in sized.results if r.chain is chains[0]][-1]
    stage = result.stage
    gates = [device for device in stage.devices if device.gate == stage.net]
    others = [device for device in stage.devices if device.gate != stage.net]

    hand = 0.0
    pieces = []
    for device in gates:
        oxide = sized.oxide.get(device.name, {})
        if "toxo" not in oxide or "epsroxo" not in oxide:
            raise GestepError(f"ngspice printed no oxide of {device.name}; see {result.folder / 'stage.log'}")
        if "w" not in device.params or "l" not in device.params:
            raise GestepError(f"{subckt.path}:{device.line}: {device.name} gives no w or l")
        width, length = device.params["w"], device.params["l"]
        area = width * length * device.params.get("m", 1)
        cox = oxide["epsroxo"] * EPSILON0 / oxide["toxo"]
        hand += cox * area * 1e-12
        pieces.append(f"{device.name} ({device.type}, {width:g} um by {length:g} um, {area:.3g} um2) has an "
                      f"oxide of {oxide['toxo'] * 1e9:.3g} nm in the model at {sized.corner.process}, so "
                      f"Cox = {oxide['epsroxo']:g} eps0 / tox = {cox * 1e3:.3g} fF/um2 and Cox W L = "
                      f"{cox * area * 1e3:.3g} fF, where the model gives {femto(result.parts[device.name])} fF "
                      f"with both overlaps at half swing.")
    if not pieces:
        pieces.append(f"No gate sits on {stage.net}.")
    junctions = sum(result.parts[device.name] for device in others)
    total = hand + junctions + result.load
    tp = total * result.swing / 2 / result.current
    names = " and ".join(device.name for device in others) or "no device"
    text = (f"We take {stage.label()} after {result.chain.label()} at ``{sized.corner.name}``. "
            f"{' '.join(pieces)} The drains and sources of {names} add {femto(junctions)} fF of junction, "
            f"overlap and channel charge from the model, and the load is {femto(result.load)} fF. "
            f"By hand, Ctotal is therefore {femto(total)} fF against {femto(result.ctotal)} fF from the model. "
            f"The .op with {stage.net} held at {result.swing / 2:g} V gives I = {result.current * 1e6:.3g} uA, "
            f"so TP = {femto(total)} fF x {result.swing / 2:g} V / {result.current * 1e6:.3g} uA = "
            f"{pico(tp)} ps. The table gives {pico(result.estimate)} ps, and ngspice "
            f"{pico(result.delay)} ps for the same {stage.edge} of {stage.net}.")
    return text


def notes(out):
    """One item for every stage that the estimate misses by more than a factor of 2."""
    items = []
    for sized in out:
        for result in sized.results:
            where = f"{result.stage.label()} after {result.chain.label()} at ``{sized.corner.name}``"
            if result.delay <= 0:
                items.append(f"{where}: {result.stage.net} crossed 50 % {pico(-result.delay)} ps before "
                             f"{result.stage.previous} did, so the split at 50 % does not hold for this stage.")
            elif result.ratio < 1 / 2:
                items.append(f"{where}: the estimate is {result.ratio:.2f} of the ngspice delay.")
            elif result.ratio > 2:
                items.append(f"{where}: the estimate is {result.ratio:.2f} times the ngspice delay.")
    return items


def joined(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def report(cells, command, work):
    lines = [f".. Generated by ``{GENERATOR}``; do not edit.", ""]
    lines += rst.heading(f"Stage delays of {joined([cell.subckt.name for cell in cells])}", "=")
    lines += rst.paragraph(
        "We size each cell stage by stage. The ``*.STAGE`` lines of its CDL list the nets that each input edge "
        "switches, in order, and every stage's delay is estimated from the kit's hv models on the schematic as")
    lines += [".. math::", "", "   T_P = C_{total} \\cdot \\frac{V_{swing}}{2} \\Big/ I", ""]
    lines += rst.paragraph(
        "which is the time that a constant current I takes to move the stage's net from one rail to 50 % of "
        "its swing. The estimate is a first cut for choosing device sizes and is never a pass mark.")

    lines += rst.heading("Method", "-")
    lines += rst.paragraph(
        "The swing of a net is the supply that the channels of its stage reach, which is VDDL for a net "
        "driven from the input domain and VDD for the others. I is the current through a voltage source "
        "that holds the stage's net at half its swing in an ngspice ``.op`` of the whole schematic, with the "
        "inputs at their level after the edge. The later stages of the same edge have not switched yet, so "
        "each of their nets is held by its own source at its level before the edge, the supply for a net "
        "that will fall and 0 V for one that will rise. The earlier stage nets and the rest of the schematic "
        "are free, so the mirror and any keeper fight are included. A stage with less than "
        f"{FLOOR_AMPS * 1e6:g} uA toward its edge stops the run.")
    lines += rst.paragraph(
        "Ctotal is read from the same ``.op``, as the operating-point capacitances of the PSP instances that "
        "ngspice loads through OSDI. A device with its gate on the net adds ``cgg`` and both overlaps "
        "(``cgsol`` and ``cgdol``). A drain or source on the net adds its junction (``cjd`` or ``cjs``), its "
        "overlap and its own intrinsic term. Where a gate and a drain share the net, the cross terms between "
        "them are subtracted. Every other net is held for this sum, so the Miller gain of a gate-drain "
        f"overlap is not included. The output carries {LOAD_FARADS * 1e15:g} fF.")
    lines += rst.paragraph(
        "The ngspice delay comes from one transient of the same schematic at the same corner, with "
        f"``method=gear``, the input ramped over {RAMP * 1e12:g} ps from 0 to VDDL, one edge every "
        f"{GAP * 1e9:g} ns and {LOAD_FARADS * 1e15:g} fF on the output. Each stage's delay runs from the "
        "50 % crossing of the previous net (the input for the first stage) to that of its own net. The last "
        "row of each edge sets the whole delay from the input to the output against the sum of the stage "
        "estimates.")
    lines += rst.paragraph(f"These figures come from ``{command}``, which ran its decks under ``{work}/``.")

    for cell in cells:
        lines += cell_report(cell)
    return "\n".join(lines[:-1]) + "\n"


def cell_report(cell):
    subckt, chains, out = cell.subckt, cell.chains, cell.out
    chain_rows = [[chain.label(), ", ".join(stage.label() for stage in chain.stages)] for chain in chains]
    lines = rst.heading(subckt.name, "-")
    lines += rst.paragraph(f"The ``*.STAGE`` lines of ``{Path(subckt.path).name}`` give these edges:")
    lines += rst.list_table(["edge", "stages"], chain_rows) + [""]

    lines += rst.heading("Results", "~")
    for sized in out:
        lines += rst.heading(corner_title(sized), "^")
        lines += rst.list_table(HEADER, rows(sized, chains)) + [""]
    items = notes(out)
    if items:
        lines += rst.heading("Stages outside a factor of 2", "~")
        lines += rst.paragraph(
            "The estimate takes one current, at half swing with every input at its final level and the later "
            "nets where they were before the edge. It misses a driver that is still moving and a later net "
            "that moves before this one has crossed 50 %. The stages where that shows by more than a factor "
            "of 2 are these.")
        for item in items:
            lines += rst.bullet(item)
        lines.append("")

    lines += rst.heading("A stage by hand", "~")
    lines += rst.paragraph(worked(subckt, chains, out[0]))
    return lines


def text_table(cells):
    lines = []
    for cell in cells:
        for sized in cell.out:
            lines.append(f"{cell.subckt.name} {sized.corner.name}")
            widths = [10, 16, 7, 8, 6, 8, 8, 9, 9, 6]
            titles = ["edge", "stage", "gates", "d/s", "load", "Ctotal", "I uA", "est ps", "sim ps", "ratio"]
            lines.append("  ".join(f"{title:>{width}}" for title, width in zip(titles, widths)))
            for row in rows(sized, cell.chains):
                lines.append("  ".join(f"{value:>{width}}" for value, width in zip(row, widths)))
    return "\n".join(lines)


def command_line(args):
    return " ".join(["python -m gestep"] + [shlex.quote(word) for word in args.argv])


def run(args):
    cells = size(args.cells_dir, args.cells, args.limits, args.corner, args.work, jobs=args.jobs)
    print(text_table(cells))
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(cells, command_line(args), args.work))
    print(f"wrote {path}")
    return 0
