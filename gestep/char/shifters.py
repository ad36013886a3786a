"""The shifter benches on both extractions (Magic and klayout-pex) and on the kit's sg13g2_LevelUp."""

import math
import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gestep import libread, rst
from gestep.char import kpex, levelup, sizing, spice
from gestep.errors import GestepError
from gestep.netlist import PREFIX, cell_names, read_cdl
from gestep.views import lef

CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
LOADS = (5e-15, 20e-15)
KINDS = ("edges", "static", "minvddl", "off")
LOADED = ("edges", "minvddl")
EXTRACTIONS = ("magic", "kpex")
TITLES = {"magic": "Magic", "kpex": "klayout-pex", "kit": levelup.KIT}
# agreement asked of the two extractions on every figure
AGREEMENT = 0.15
# the Liberty's grid point nearest the bench: a 100 ps ramp into 5 fF
LIBERTY_SLEW_NS = 0.1
LIBERTY_LOAD_PF = 0.005
CLOAD = re.compile(r"^(cload\S*\s+\S+\s+\S+\s+)(\S+)\s*$", re.I)
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    unit: str
    title: str
    loaded: bool


FIGURES = [
    Figure("rise_delay_ps", "edges", "ps", "rise delay", True),
    Figure("fall_delay_ps", "edges", "ps", "fall delay", True),
    Figure("rise_transition_ps", "edges", "ps", "rise transition", True),
    Figure("fall_transition_ps", "edges", "ps", "fall transition", True),
    Figure("toggle_fj", "edges", "fJ", "internal energy per toggle", True),
    Figure("vddl_min_v", "minvddl", "V", "lowest VDDL", True),
    Figure("idd_a0_pa", "static", "pA", "VDD current, A = 0", False),
    Figure("iddl_a0_pa", "static", "pA", "VDDL current, A = 0", False),
    Figure("idd_a1_pa", "static", "pA", "VDD current, A = 1", False),
    Figure("iddl_a1_pa", "static", "pA", "VDDL current, A = 1", False),
    Figure("x_max_v", "off", "V", "X with VDDL off", False),
]
# X with VDDL off sits near 1e-10 V on a working cell, where a relative difference is solver noise,
# so the two extractions are not compared on it
UNCOMPARED = {"x_max_v"}
# figures that follow from the charge on the nets, which is where the extractions differ
DYNAMIC = {"rise_delay_ps", "fall_delay_ps", "rise_transition_ps", "fall_transition_ps", "toggle_fj"}


@dataclass
class Run:
    cell: str
    corner: spice.Corner
    source: str
    kind: str
    load: float
    folder: Path
    values: dict = field(default_factory=dict)


# benches and netlists

def bench_stem(short):
    """ls_wilson_1 uses benches/ls_wilson_*.sp."""
    return re.sub(r"_\d+$", "", short)


def benches(short, root=Path("benches")):
    out = {}
    for kind in KINDS:
        path = Path(root) / f"{bench_stem(short)}_{kind}.sp"
        if not path.is_file():
            raise GestepError(f"{short} has no {kind} bench {path}")
        out[kind] = path
    return out


def with_load(text, load, where):
    """The deck with its one cload line set to LOAD."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if CLOAD.match(line.strip())]
    if len(found) != 1:
        raise GestepError(f"{where}: {len(found)} cload lines; a loaded bench has exactly one")
    index = found[0]
    lines[index] = CLOAD.sub(lambda match: f"{match[1]}{load * 1e15:g}f", lines[index].strip())
    return "\n".join(lines) + "\n"


def check_netlist(path, cell):
    """A netlist that the benches can use: the cell, with devices and capacitors."""
    kpex.net_capacitance(path, cell)
    return Path(path)


# areas

def cell_area(lef_dir, cell):
    """Our cell's area in um2, from the SIZE of its LEF."""
    width, height = lef.size(lef_dir, cell)
    return float(width * height)


def kit_extent(path=None, cell=levelup.KIT):
    """Width and height in um of the box around the kit cell's shapes in its GDS."""
    path = Path(path) if path is not None else spice.pdk_root() / KIT_GDS
    if not path.is_file():
        raise GestepError(f"kit file missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GestepError(f"{path} cannot be read: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise GestepError(f"{path} has no cell {cell}")
    box = found.dbbox()
    if box.empty():
        raise GestepError(f"{path}: {cell} has no shapes")
    return box.width(), box.height()


def deck(text, cell, corner, source, netlist, load, where):
    if load is not None:
        text = with_load(text, load, where)
    if source == "kit":
        return levelup.rewrite(text, cell, corner, levelup.kit_files())
    title, _, body = text.partition("\n")
    return spice.header(title.lstrip("* "), corner, netlist) + body


def simulate(run, text, netlist):
    where = run.folder / "run.sp"
    names = levelup.figure_names(text)
    log = spice.execute(deck(text, run.cell, run.corner, run.source, netlist, run.load if run.kind in LOADED
                             else None, where), run.folder, "run")
    run.values = levelup.figures(log, names, where)
    return run


# derived figures

def toggle_energy(edges, static, corner):
    """Internal energy of one output edge: the cycle's supply energy less the load's C V^2 and the leakage,
    halved for the two edges of the cycle. Static currents are in pA, times in ns, energy in fJ."""
    vdd, vddl = corner.vdd, float(corner.params["vddl"])
    low = (static["idd_a0_pa"] * vdd + static["iddl_a0_pa"] * vddl) * edges["a_low_ns"] * 1e-6
    high = (static["idd_a1_pa"] * vdd + static["iddl_a1_pa"] * vddl) * edges["a_high_ns"] * 1e-6
    load = edges["load_ff"] * vdd * vdd
    return (edges["energy_fj"] - load - low - high) / 2


def difference(one, other):
    """Relative difference of OTHER from ONE; a figure of zero against a non-zero one is infinite."""
    if one == other:
        return 0.0
    if one == 0:
        return math.inf
    return (other - one) / abs(one)


def largest(differences):
    """The entry with the largest difference by size, the first of equals: (key, difference)."""
    if not differences:
        raise GestepError("no difference to rank")
    best = None
    for key, value in differences:
        if math.isnan(value):
            raise GestepError(f"{key}: the difference is not a number")
        if best is None or abs(value) > abs(best[1]):
            best = (key, value)
    return best


# the study

@dataclass
class Study:
    cell: str
    subckt: object
    chains: list
    corners: list
    sources: list
    runs: dict
    figures: dict
    capacitance: dict
    stages: dict
    work: Path
    liberty: tuple = None
    pairs: dict = None
    area: float = None


def plan(cell, corners, sources, work):
    runs = {}
    for corner in corners:
        for source in sources:
            for kind in KINDS:
                for load in LOADS if kind in LOADED else [None]:
                    tag = kind if load is None else f"{kind}_{load * 1e15:g}fF"
                    folder = Path(work) / cell / corner.name / source / tag
                    runs[(corner.name, source, kind, load)] = Run(f"{PREFIX}{cell}", corner, source, kind, load,
                                                                  folder)
    return runs


def collect(runs, corners, sources):
    """Every figure by (corner, source, figure, load)."""
    out = {}
    for corner in corners:
        for source in sources:
            static = runs[(corner.name, source, "static", None)].values
            for figure in FIGURES:
                for load in LOADS if figure.loaded else [None]:
                    if figure.name == "toggle_fj":
                        edges = dict(runs[(corner.name, source, "edges", load)].values, load_ff=load * 1e15)
                        value = toggle_energy(edges, static, corner)
                    else:
                        value = runs[(corner.name, source, figure.bench, load)].values[figure.name]
                    out[(corner.name, source, figure.name, load)] = value
    return out


def stage_delays(subckt, chains, sized, netlist, folder, cell):
    """The sizing transient on an extracted netlist, flattened, so its stage nets can be probed."""
    _, body = kpex.subckt_body(netlist, cell)
    flat = Path(folder) / "flat.sp"
    flat.parent.mkdir(parents=True, exist_ok=True)
    flat.write_text(f"* {cell} from {netlist}, flattened\n" + "\n".join(body) + "\n")
    text = sizing.tran_deck(subckt, chains, sized.corner, sized.rails, flat)
    try:
        values = spice.run(text, folder, "tran")
    except GestepError as error:
        raise GestepError(f"{cell} at {sized.corner.name}, stage transient on {netlist}: {error}") from None
    delays = {}
    for index, chain in enumerate(chains):
        for position, _ in enumerate(chain.stages):
            key = f"d{index}_{position}"
            if key not in values:
                raise GestepError(f"{folder / 'tran.log'}: no stage delay {key}")
            delays[(index, position)] = values[key]
        delays[(index, "total")] = values[f"d{index}_total"]
    return delays


def study(short, cells_dir, netlists, corners, sources, work, jobs):
    cell = f"{PREFIX}{short}"
    subckt = read_cdl(Path(cells_dir) / f"{cell}.cdl")
    chains = sizing.read_chains(subckt)
    paths = benches(short)
    checked = {source: check_netlist(Path(netlists[source]) / f"{cell}.spice", cell)
               for source in sources if source in EXTRACTIONS}
    if "kit" in sources:
        levelup.kit_files()
    runs = plan(short, corners, sources, work)
    texts = {kind: path.read_text() for kind, path in paths.items()}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, texts[run.kind], checked.get(run.source))
                   for run in runs.values()]
        for future in futures:
            future.result()
    figures = collect(runs, corners, sources)
    capacitance = {source: kpex.net_capacitance(path, cell) for source, path in checked.items()}
    pairs = {source: kpex.pair_capacitance(path, cell) for source, path in checked.items()}

    # stage estimates: I and the device charge from the schematic, the wiring from each extraction
    stages = {}
    for corner in corners:
        sized = sizing.estimate(subckt, chains, corner, Path(work) / short / corner.name / "stages", jobs=jobs)
        delays = {source: stage_delays(subckt, chains, sized, path, Path(work) / short / corner.name / source /
                                       "stages", cell) for source, path in checked.items()}
        stages[corner.name] = (sized, delays)
    return Study(cell, subckt, chains, corners, sources, runs, figures, capacitance, stages, Path(work) / short,
                 pairs=pairs)


# report

def fmt(value, unit):
    if unit == "V":
        return f"{value:.3f}"
    if unit == "um2":
        return f"{value:.1f}"
    if unit == "pA":
        return f"{value:.3g}"
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def percent(value):
    if math.isinf(value):
        return "inf"
    # a difference that rounds to zero has no sign; its sign follows run-to-run noise in the last digits
    whole = round(value * 100)
    return f"{whole:+d} %" if whole else "+0 %"


def comparisons(result):
    """Every figure of both extractions: ((corner, figure, load), relative difference of kpex from Magic)."""
    out = []
    if not all(source in result.sources for source in EXTRACTIONS):
        return out
    for corner in result.corners:
        for figure in FIGURES:
            if figure.name in UNCOMPARED:
                continue
            for load in LOADS if figure.loaded else [None]:
                one = result.figures[(corner.name, "magic", figure.name, load)]
                other = result.figures[(corner.name, "kpex", figure.name, load)]
                out.append(((corner.name, figure, load), difference(one, other)))
    return out


def list_table(header, body):
    return rst.list_table(header, body) + [""]


def load_text(load):
    return "" if load is None else f"{load * 1e15:g} fF"


def figure_table(result, corner):
    header = ["figure", "load", "bench"] + [TITLES[source] for source in result.sources]
    both = all(source in result.sources for source in EXTRACTIONS)
    if both:
        header.append("klayout-pex against Magic")
    body = []
    for figure in FIGURES:
        for load in LOADS if figure.loaded else [None]:
            row = [f"{figure.title} ({figure.unit})", load_text(load), figure.bench]
            for source in result.sources:
                row.append(fmt(result.figures[(corner.name, source, figure.name, load)], figure.unit))
            if both and figure.name in UNCOMPARED:
                row.append("")
            elif both:
                row.append(percent(difference(result.figures[(corner.name, "magic", figure.name, load)],
                                              result.figures[(corner.name, "kpex", figure.name, load)])))
            body.append(row)
    return list_table(header, body)


# side-by-side rows in order, with None for the area
SIDE_ROWS = [
    *((name, load) for name in ("rise_delay_ps", "fall_delay_ps", "rise_transition_ps", "fall_transition_ps",
                                "toggle_fj") for load in LOADS),
    *((name, None) for name in ("idd_a0_pa", "iddl_a0_pa", "idd_a1_pa", "iddl_a1_pa")),
    ("vddl_min_v", LOADS[0]),
    (None, None),
    ("x_max_v", None),
]


def corner_title(corner):
    rails = ", ".join(f"{key.upper()} {value:g} V" for key, value in corner.params.items())
    return f"``{corner.name}`` ({corner.process}, VDD {corner.vdd:g} V, {rails}, {corner.temp:g} C)"


def side_table(results, corner, kit_area):
    """Every studied shifter on each of its extractions beside the kit, which runs the first one's decks."""
    columns = [(result, source) for result in results for source in result.sources if source in EXTRACTIONS]
    first = results[0]
    header = ["figure", "load", "bench"] + [f"{result.cell}, {TITLES[source]}" for result, source in columns]
    header.append(TITLES["kit"])
    figures = {figure.name: figure for figure in FIGURES}
    body = []
    for name, load in SIDE_ROWS:
        if name is None:
            values = [fmt(result.area, "um2") for result, _ in columns] + [fmt(kit_area, "um2")]
            body.append(["area (um2)", "", ""] + values)
            continue
        figure = figures[name]
        values = [fmt(result.figures[(corner.name, source, name, load)], figure.unit) for result, source in columns]
        values.append(fmt(first.figures[(corner.name, "kit", name, load)], figure.unit))
        body.append([f"{figure.title} ({figure.unit})", load_text(load), figure.bench] + values)
    return list_table(header, body)


def side_report(results, kit):
    width, height = kit
    lines = rst.heading("The shifters side by side", "-")
    lines += paragraph(
        f"Here every studied shifter, on each of its extractions, stands beside the kit's ``{levelup.KIT}``. "
        "The figures are those of each cell's own section below, with the area added.")
    for corner in results[0].corners:
        lines += rst.heading(corner_title(corner), "~")
        lines += side_table(results, corner, width * height)
    lines += paragraph(
        f"The ``{levelup.KIT}`` column runs the decks of ``{results[0].cell}``, while each cell's own section "
        "runs the kit on that cell's decks. The lowest VDDL is the one into "
        f"{load_text(LOADS[0])}. Our areas are the SIZE of each cell's LEF. The kit's LEF has no "
        f"``{levelup.KIT}`` macro, so its area is the box around its shapes in ``{Path(KIT_GDS).name}``, "
        f"{width:.2f} by {height:.2f} um.")
    return lines


def capacitance_table(result):
    extractions = [source for source in EXTRACTIONS if source in result.capacitance]
    nets = sorted(set().union(*(result.capacitance[source] for source in extractions)))
    header = ["net"] + [f"{TITLES[source]} (fF)" for source in extractions]
    if len(extractions) == 2:
        header.append("klayout-pex against Magic")
    body = []
    for net in nets:
        values = [result.capacitance[source].get(net, 0.0) for source in extractions]
        row = [net.upper()] + [f"{value * 1e15:.2f}" for value in values]
        if len(extractions) == 2:
            row.append(percent(difference(*values)))
        body.append(row)
    return list_table(header, body)


def stage_table(result, corner):
    sized, delays = result.stages[corner.name]
    extractions = [source for source in EXTRACTIONS if source in delays]
    header = ["edge", "stage", "devices and load (fF)", "I (uA)"]
    for source in extractions:
        header += [f"wiring, {TITLES[source]} (fF)", f"estimate, {TITLES[source]} (ps)",
                   f"ngspice, {TITLES[source]} (ps)"]
    body = []
    results = iter(sized.results)
    for index, chain in enumerate(result.chains):
        totals = {source: 0.0 for source in extractions}
        for position, stage in enumerate(chain.stages):
            item = next(results)
            row = [chain.label(), stage.label(), f"{(item.gates + item.channels + item.load) * 1e15:.2f}",
                   f"{item.current * 1e6:.3g}"]
            for source in extractions:
                wiring = result.capacitance[source].get(stage.net.lower(), 0.0)
                estimate = (item.ctotal + wiring) * item.swing / 2 / item.current
                totals[source] += estimate
                row += [f"{wiring * 1e15:.2f}", f"{estimate * 1e12:.0f}",
                        f"{delays[source][(index, position)] * 1e12:.0f}"]
            body.append(row)
        row = [chain.label(), f"{chain.input} to {chain.stages[-1].net}", "", ""]
        for source in extractions:
            row += ["", f"{totals[source] * 1e12:.0f}", f"{delays[source][(index, 'total')] * 1e12:.0f}"]
        body.append(row)
    return list_table(header, body)


def edge_nets(result, figure):
    """The nets that an edge figure's input edge switches, from the *.STAGE lines."""
    edge = "rise" if figure.name.startswith("rise") else "fall" if figure.name.startswith("fall") else None
    nets = []
    for chain in result.chains:
        if edge is None or chain.stages[-1].edge == edge:
            nets += [stage.net for stage in chain.stages if stage.net not in nets]
    return nets


def explanation(result, key, value):
    corner, figure, load = key
    where = f"{figure.title} at ``{corner}``" + (f" into {load_text(load)}" if load is not None else "")
    text = f"{where}: klayout-pex gives {percent(value)} against Magic."
    if figure.name in DYNAMIC:
        parts = []
        for net in edge_nets(result, figure):
            one = result.capacitance["magic"].get(net.lower(), 0.0)
            other = result.capacitance["kpex"].get(net.lower(), 0.0)
            parts.append(f"{net} {other * 1e15:.2f} fF against {one * 1e15:.2f} fF")
        text += (" Wiring on the nets that this edge moves, klayout-pex against Magic: " + "; ".join(parts) + ".")
    return text


def wiring_beyond(result):
    """Nets whose wiring capacitance differs between the extractions by more than the bound: (net, diff)."""
    if not all(source in result.capacitance for source in EXTRACTIONS):
        return []
    magic, other = result.capacitance["magic"], result.capacitance["kpex"]
    out = []
    for net in sorted(set(magic) | set(other)):
        value = difference(magic.get(net, 0.0), other.get(net, 0.0))
        if abs(value) > AGREEMENT:
            out.append((net, value))
    return out


PAIR_ROWS = 6
SIDEWALL = (
    "Most of a signal net's wiring here is Metal1 sidewall coupling to the next wire. Both tools read the "
    "kit's coefficient for it (28.735 aF/um, offset -0.057 um), but klayout-pex 0.6.12 applies half of it "
    "to each pair of facing edges, and says so in its sidewall extractor, while Magic 8.3.629 applies the "
    "whole. Area and fringe capacitance to the substrate and between layers agree. Which of the two is "
    "right needs a field solver, which this machine does not have, so the gap stays open (design review, "
    "finding K4).")


def largest_pairs(result, count=PAIR_ROWS):
    """The pairs of nets with the largest gap between the two extractions, largest first."""
    magic, other = result.pairs["magic"], result.pairs["kpex"]
    keys = sorted(set(magic) | set(other), key=lambda key: (-abs(other.get(key, 0.0) - magic.get(key, 0.0)), key))
    return [(key, magic.get(key, 0.0), other.get(key, 0.0)) for key in keys[:count]]


def pair_table(result):
    body = [[f"{one.upper()} to {two.upper()}", f"{magic * 1e15:.3f}", f"{other * 1e15:.3f}",
             percent(difference(magic, other))] for (one, two), magic, other in largest_pairs(result)]
    return list_table(["nets", "Magic (fF)", "klayout-pex (fF)", "klayout-pex against Magic"], body)


def wiring_share(result, corner):
    """The least and greatest share of Magic's wiring in a stage's Ctotal: (share, stage label) each."""
    sized, _ = result.stages[corner.name]
    shares = []
    for item in sized.results:
        wiring = result.capacitance["magic"].get(item.stage.net.lower(), 0.0)
        shares.append((wiring / (item.ctotal + wiring), item.stage.label()))
    return min(shares), max(shares)


def wiring_text(result, apart):
    nets = ", ".join(f"{net.upper()} ({percent(value)})" for net, value in apart)
    text = (f"The wiring capacitance itself differs by more than {AGREEMENT * 100:g} % on {nets}. ")
    if result.stages:
        corner = result.corners[0]
        (low, low_stage), (high, high_stage) = wiring_share(result, corner)
        text += (f"The figures above differ less because the devices carry most of each stage's charge: at "
                 f"``{corner.name}`` Magic's wiring is {low * 100:.0f} % ({low_stage}) to {high * 100:.0f} % "
                 f"({high_stage}) of a stage's Ctotal in the stage table below. ")
    text += "The gap is on the pending list."
    return text


def energy_check(result):
    """The cycle energy's rise from the 5 fF to the 20 fF load against (20 - 5) fF x VDD^2 by hand."""
    corner = result.corners[0]
    source = next(source for source in result.sources if source in EXTRACTIONS)
    small, large = (result.runs[(corner.name, source, "edges", load)].values["energy_fj"] for load in LOADS)
    hand = (LOADS[1] - LOADS[0]) * 1e15 * corner.vdd ** 2
    return corner, source, small, large, hand


def liberty_cell(path, cell):
    library = libread.read(path)
    group = library.child("cell", cell)
    if group is None:
        raise GestepError(f"{path} has no cell {cell}")
    return group


def liberty_input_capacitance(path, cell):
    """Capacitance of each input pin of CELL in the Liberty, in fF."""
    out = {}
    for pin in liberty_cell(path, cell).children("pin"):
        if pin.attribute("direction") == "input":
            value = pin.attribute("capacitance")
            if value is None:
                raise GestepError(f"{path}: {cell} pin {pin.names[0]} has no capacitance")
            out[pin.names[0]] = libread.numbers(value, "capacitance")[0] * 1e3
    if not out:
        raise GestepError(f"{path}: {cell} has no input pin")
    return out


def liberty_energy(path, cell, slew_ns, load_pf):
    """Mean of the rise and fall internal energy of CELL's output at one grid point of the Liberty, in fJ."""
    group = liberty_cell(path, cell)
    energies = []
    for pin in group.children("pin"):
        for power in pin.children("internal_power"):
            for kind in ("rise_power", "fall_power"):
                table = power.child(kind)
                if table is None:
                    raise GestepError(f"{path}: {cell} pin {pin.names[0]} has no {kind}")
                index_1, index_2, rows = libread.table(table)
                if slew_ns not in index_1 or load_pf not in index_2:
                    raise GestepError(f"{path}: {cell} {kind} has no point at {slew_ns} ns and {load_pf} pF")
                energies.append(rows[index_1.index(slew_ns)][index_2.index(load_pf)] * 1e3)
    if len(energies) != 2:
        raise GestepError(f"{path}: {cell} has {len(energies) // 2} internal_power groups; one output arc expected")
    return sum(energies) / 2, energies


def runs_table(result):
    body = []
    for (corner, source, kind, load), run in result.runs.items():
        body.append([corner, TITLES[source], kind, load_text(load), f"``{run.folder}``"])
    return list_table(["corner", "netlist", "bench", "load", "run folder"], body)


def paragraph(text):
    return rst.paragraph(text)


GENERATOR = "python -m gestep shifters"


def report(results, command, kit):
    lines = [f".. Generated by ``{GENERATOR}``; do not edit.", ""]
    lines += rst.heading("Shifters on both extractions and beside the kit's LevelUp", "=")
    lines += paragraph(
        "Each shifter runs its own edge, static, lowest-VDDL and VDDL-off benches on two extracted "
        "netlists: the one from ``signoff extract`` (Magic), which sign-off judges, and a second from "
        f"klayout-pex (2.5D engine, {kpex.MODE}, the kit's ihp-sg13g2 technology), with its nets named "
        "from kpex's own LVS and ``pre_layout=0`` on its devices, as Magic writes them. The kit's "
        f"``{levelup.KIT}`` runs the same benches on its schematic from ``sg13g2_io``, with the kit's lv "
        f"and hv models. Both extractions should agree within {AGREEMENT * 100:g} %.")
    lines += paragraph(
        f"Every figure here comes from ``{command}``. Each table names its corner; each row names its "
        "bench and load, and each column its netlist, so the run of a figure is the folder in the table "
        "at the end.")
    lines += side_report(results, kit)
    lines += rst.heading("Method", "-")
    lines += paragraph(
        "Delays are taken at 50 % of each swing and transitions between 20 % and 80 % of VDD. The internal "
        "energy per toggle is half of the energy that VDD and VDDL deliver over one full cycle of A (one "
        "rise and one fall of X), less the load's C VDD^2 and the leakage of each input state, from the "
        "static bench, over the time that A spends in it. The charge that the source of A puts into the "
        "input gates is not in it. Static currents come from ``.op`` in each input state. The lowest VDDL "
        "is a bisection to 10 mV. X with VDDL off is the higher X of two ``.op`` runs with VDD on, VDDL and "
        "A at 0 V and no load, one started from each output state. On a working cell it sits near "
        "1e-10 V, where the difference between the extractions is solver noise, so it is left out of "
        "their comparison.")
    lines += paragraph(
        "The stage estimate is TP = Ctotal x (swing / 2) / I, as in the sizing report. I and the device "
        "charge on each stage's net come from ``.op`` runs of the schematic with the net held at half its "
        "swing. Every later stage net of the same edge is held at its level before the edge, the supply for "
        "a net that will fall and 0 V for one that will rise, because those stages have not switched yet. "
        "The earlier stage nets and the rest of the cell are free, so the mirror and any keeper fight are "
        "included. Each extraction adds its own wiring capacitance on that net: every capacitor from the net "
        "to any other net, the supplies included. The ngspice delay of each stage is from one transient of "
        "that extracted netlist, 50 % to 50 %, into 5 fF.")
    lines += paragraph(
        f"The kit cell runs from the same decks. Each instance line of our shifter becomes ``{levelup.KIT}`` "
        "in the kit's port order (``vdd iovdd vss i o``, so VDDL, VDD, VSS, A, X), a ``.nodeset`` on our "
        "``MOUT`` becomes one on the kit's ``lvld_n`` with the other rail on ``lvld``, and a deck that "
        "probes another inner net of ours is refused. A ``.nodeset`` on any other inner net of ours is "
        "dropped, so the kit's ``.op`` runs, those with VDDL off included, start from ``lvld_n`` (and "
        "``lvld``) alone. The kit's input inverter is thin oxide on VDDL. Part "
        "of its VDDL figure is gate tunnelling that flows through pin A, which the source of A supplies "
        "while A = 1, so the table does not count it.")
    for result in results:
        lines += cell_report(result)
    return "\n".join(lines[:-1]) + "\n"


def cell_report(result):
    lines = rst.heading(f"``{result.cell}``", "-")
    for corner in result.corners:
        lines += rst.heading(corner_title(corner), "~")
        lines += figure_table(result, corner)

    found = comparisons(result)
    if found:
        key, value = largest(found)
        corner, figure, load = key
        lines += rst.heading("The two extractions", "~")
        lines += paragraph(
            f"The largest difference between the two extractions is {percent(value)} on the "
            f"{figure.title} at ``{corner}``" + (f" into {load_text(load)}" if load is not None else "") + ".")
        beyond = [(key, value) for key, value in found if abs(value) > AGREEMENT]
        if beyond:
            lines += paragraph(f"These figures differ by more than {AGREEMENT * 100:g} %, and each is on the "
                               "pending list:")
            for key, value in beyond:
                lines += rst.bullet(explanation(result, key, value))
            lines.append("")
        else:
            lines += paragraph(f"Every figure agrees within {AGREEMENT * 100:g} %.")
        lines += paragraph("Wiring capacitance on each net, from every capacitor between it and another net:")
        lines += capacitance_table(result)
        apart = wiring_beyond(result)
        if apart:
            lines += paragraph(wiring_text(result, apart))
            lines += paragraph(f"The {PAIR_ROWS} pairs of nets with the largest gap between the two netlists:")
            lines += pair_table(result)
            lines += paragraph(SIDEWALL)

    if result.stages:
        lines += rst.heading("Stage estimates against the extracted delays", "~")
        for corner in result.corners:
            lines += paragraph(f"``{corner.name}``, 5 fF on X:")
            lines += stage_table(result, corner)

    corner, source, small, large, hand = energy_check(result)
    lines += rst.heading("Energy by hand", "~")
    lines += paragraph(
        f"The cycle energy on the {TITLES[source]} netlist at ``{corner.name}`` is {small:.0f} fJ into "
        f"{load_text(LOADS[0])} and {large:.0f} fJ into {load_text(LOADS[1])}. By hand, the larger load adds "
        f"({LOADS[1] * 1e15:g} - {LOADS[0] * 1e15:g}) fF x ({corner.vdd:g} V)^2 = {hand:.0f} fJ per cycle; "
        f"the benches give {large - small:.0f} fJ ({percent(difference(hand, large - small))}).")
    if result.liberty is not None:
        path, mean, (rise, fall), inputs = result.liberty
        toggle = result.figures[(corner.name, source, "toggle_fj", LOADS[0])]
        lines += paragraph(
            f"A second simulation: our characteriser's Liberty, ``{path}``, holds {rise:.0f} fJ for the rise "
            f"and {fall:.0f} fJ for the fall of the output at an input transition of {LIBERTY_SLEW_NS:g} ns and "
            f"{LIBERTY_LOAD_PF * 1e3:g} fF, {mean:.0f} fJ on average, against {toggle:.0f} fJ per toggle here "
            f"({percent(difference(mean, toggle))}). The characteriser ramps the input otherwise and counts "
            "each edge in its own half of the run.")
        vddl = float(corner.params["vddl"])
        pins = ", ".join(f"{pin} {value:.1f} fF" for pin, value in sorted(inputs.items()))
        charge = sum(inputs.values()) * vddl * vddl
        lines += paragraph(
            f"The input load is not in these figures. The same Liberty gives {pins}, so the driver on VDDL "
            f"delivers about C VDDL^2 = {charge:.0f} fJ for each rise of the input at {vddl:g} V.")

    lines += rst.heading("Runs", "~")
    lines += runs_table(result)
    return lines


def pending_rows(results):
    """Pending rows for the differences beyond the bound, by the key plan:kpex:CELL:CORNER:FIGURE:LOAD."""
    rows = []
    for result in results:
        if wiring_beyond(result):
            rows.append(f"plan:kpex:{result.cell}:wiring")
        for (corner, figure, load), value in comparisons(result):
            if abs(value) > AGREEMENT:
                tag = figure.name + (f"_{load * 1e15:g}fF" if load is not None else "")
                rows.append(f"plan:kpex:{result.cell}:{corner}:{tag}")
    return rows


def check_pending(rows, path, cells):
    """Every difference beyond the bound must have its row, and a row of a studied cell its difference."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise GestepError(f"no pending list {path}") from None
    listed = {line.split()[0] for line in text.splitlines()
              if line.strip() and not line.lstrip().startswith("#") and line.startswith("plan:kpex:")}
    missing = [row for row in rows if row not in listed]
    if missing:
        raise GestepError(f"{path} lacks {', '.join(missing)}")
    stale = sorted(row for row in listed if row.split(":")[2] in cells and row not in rows)
    if stale:
        raise GestepError(f"{path} holds {', '.join(stale)}, which no longer differs beyond "
                          f"{AGREEMENT * 100:g} %")


def text_summary(results):
    lines = []
    for result in results:
        for corner in result.corners:
            lines.append(f"{result.cell} at {corner.name}")
            for figure in FIGURES:
                for load in LOADS if figure.loaded else [None]:
                    values = "  ".join(f"{TITLES[source]} {fmt(result.figures[(corner.name, source, figure.name, load)], figure.unit)}"
                                       for source in result.sources)
                    lines.append(f"  {figure.name} {load_text(load)}: {values}")
    return "\n".join(lines)


def command_line(args):
    return " ".join(["python -m gestep"] + [shlex.quote(word) for word in args.argv])


def run(args):
    names = cell_names(args.cells_dir, args.cells) if args.cells else kpex.shifters(args.cells_dir)
    if not names:
        raise GestepError(f"no shifter in {args.cells_dir}")
    known = {corner.name: corner for corner in spice.corners(args.limits)}
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise GestepError(f"{args.limits} has no corner {', '.join(missing)}")
    corners = [known[name] for name in CORNERS]
    extractions = list(EXTRACTIONS) if args.netlist == "both" else [args.netlist]
    sources = extractions + ["kit"]
    netlists = {"magic": args.magic, "kpex": args.kpex}
    areas = {name: cell_area(args.lef_dir, f"{PREFIX}{name}") for name in names}
    kit = kit_extent()
    spice.ready()
    results = [study(name, args.cells_dir, netlists, corners, sources, args.work, args.jobs) for name in names]
    for result, name in zip(results, names):
        result.area = areas[name]
    typical = corners[0].name
    for result in results:
        path = Path(args.libs) / typical / f"gestep_{typical}.lib"
        mean, energies = liberty_energy(path, result.cell, LIBERTY_SLEW_NS, LIBERTY_LOAD_PF)
        result.liberty = (path, mean, energies, liberty_input_capacitance(path, result.cell))
    print(text_summary(results))
    rows = pending_rows(results)
    for row in rows:
        print(f"beyond {AGREEMENT * 100:g} %: {row}")
    if args.pending:
        check_pending(rows, args.pending, [result.cell for result in results])
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(results, command_line(args), kit))
    print(f"wrote {path}")
    return 0
