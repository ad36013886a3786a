"""Leakage of our inverter and NAND2 beside the kit's sg13g2_inv_1 and sg13g2_nand2_1, every state by .op."""

import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gestep import libread, logic, rst
from gestep.char import kpex, spice
from gestep.errors import GestepError
from gestep.netlist import DIRECTIONS, read_cdl

GENERATOR = "python -m gestep leakage"
PAIRS = (("gestep_inv_1", "sg13g2_inv_1"), ("gestep_nand2_1", "sg13g2_nand2_1"))
# process and temperature of each comparison, all at the kit's 1.2 V
POINTS = (("tt", 25), ("tt", 125), ("ff", 125), ("ss", -40))
KIT_VDD = 1.2
OURS_VDD = 3.3
LV_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIBERTY = "lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib"
# .op power against each library's own leakage; outside this band the run or the setup is wrong
BAND = (0.7, 1.4)


@dataclass
class Entry:
    cell: str
    process: str
    temp: int
    vdd: float
    folder: Path
    currents: list = None
    powers: list = None

    def key(self):
        return (self.cell, self.process, self.temp, self.vdd)


def kit_subckt(name, work):
    """The kit cell's CDL on its own, for the device check."""
    root = spice.pdk_root()
    text = (root / KIT_CDL).read_text()
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].upper() == ".ENDS":
                break
    if not lines:
        raise GestepError(f"{root / KIT_CDL} has no {name}")
    path = Path(work) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_netlists(work, out):
    """Each kit cell extracted by klayout-pex from the kit's own GDS."""
    root = spice.pdk_root()
    paths = {}
    for _, name in PAIRS:
        cdl = kit_subckt(name, Path(work) / "cdl")
        path, _, _ = kpex.extract_cell(name, root / KIT_GDS, root / KIT_CDL, read_cdl(cdl), out,
                                       Path(work) / "kpex" / name)
        paths[name] = (path, cdl)
    return paths


def deck(cell, entry, netlist, states):
    """One .op per input state: the supply current of each."""
    root = spice.pdk_root()
    corner = spice.Corner(f"{entry.process}_{entry.temp:g}", entry.process, entry.vdd, entry.temp, {})
    lines = [spice.header(f"{cell.name} leakage at {entry.process}, {entry.temp:g} C, {entry.vdd:g} V", corner,
                          netlist).rstrip("\n"),
             f".lib {root / LV_MODELS} mos_{entry.process}",
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{s_{pin.lower()}}}")
    lines.append(".param " + " ".join(f"s_{pin.lower()}=0" for pin in cell.inputs))
    lines.append(".control")
    for index, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alterparam s_{pin.lower()} = {entry.vdd if value else 0:g}")
        lines += ["reset", "op", f'echo "RESULT idd_{index} $&i(vvdd)"']
        lines += [f'echo "RESULT iin_{index}_{pin.lower()} $&i(v{pin.lower()})"' for pin in cell.inputs]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(cell, entry, netlist, states):
    values = spice.run(deck(cell, entry, netlist, states), entry.folder, "leakage")
    currents = []
    for index in range(len(states)):
        key = f"idd_{index}"
        if key not in values:
            raise GestepError(f"{entry.folder / 'leakage.log'}: no supply current for state {index}")
        current = -values[key]
        if not current > 0:
            raise GestepError(f"{entry.folder / 'leakage.log'}: state {index} draws {current:g} A from VDD")
        currents.append(current)
    entry.currents = currents

    # power from VDD and from the inputs held high, whose sources feed the gate current of a thin oxide
    entry.powers = []
    for index, state in enumerate(states):
        power = currents[index] * entry.vdd
        for pin, value in state.items():
            key = f"iin_{index}_{pin.lower()}"
            if key not in values:
                raise GestepError(f"{entry.folder / 'leakage.log'}: no current of input {pin} in state {index}")
            power += -values[key] * entry.vdd if value else 0.0
        entry.powers.append(power)
    return entry


def ratio(kit, ours):
    if not ours > 0:
        raise GestepError(f"our leakage of {ours:g} gives no ratio")
    return kit / ours


def least(entries):
    """The entry with the least value, the first of equals: (key, value)."""
    if not entries:
        raise GestepError("no entry to rank")
    best = None
    for key, value in entries:
        if best is None or value < best[1]:
            best = (key, value)
    return best


def study(cells_dir, netlists, standby, work, jobs):
    spice.ready()
    kit = kit_netlists(Path(work) / "kit", Path(work) / "kit" / "netlists")
    tasks = []
    states_of = {}
    for ours, theirs in PAIRS:
        our_cell = logic.read_cell(Path(cells_dir) / f"{ours}.cdl")
        subckt = read_cdl(kit[theirs][1])
        kit_cell = logic.Cell(subckt.name, list(subckt.ports),
                              {port: DIRECTIONS[letter] for port, letter in subckt.directions.items()})
        if sorted(our_cell.inputs) != sorted(kit_cell.inputs):
            raise GestepError(f"{ours} and {theirs} have other inputs")
        states = states_of[ours] = our_cell.states()
        for process, temp in POINTS:
            for cell, netlist, vdd in ((our_cell, Path(netlists) / f"{ours}.spice", KIT_VDD),
                                       (our_cell, Path(netlists) / f"{ours}.spice", standby),
                                       (our_cell, Path(netlists) / f"{ours}.spice", OURS_VDD),
                                       (kit_cell, kit[theirs][0], KIT_VDD)):
                if not Path(netlist).is_file():
                    raise GestepError(f"no extracted netlist {netlist}")
                folder = Path(work) / "runs" / cell.name / f"{process}_{temp:g}_{vdd:g}V"
                tasks.append((cell, Entry(cell.name, process, temp, vdd, folder), netlist, states))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, *task) for task in tasks]
        entries = {future.result().key(): future.result() for future in futures}
    return entries, states_of


def liberty_leakage(path, cell, inputs):
    """Leakage power of each input state of CELL in a Liberty, in W, by frozen (pin, level)."""
    library = libread.read(path)
    group = library.child("cell", cell)
    if group is None:
        raise GestepError(f"{path} has no cell {cell}")
    unit = library.attribute("leakage_power_unit")
    scales = {'"1pW"': 1e-12, "1pW": 1e-12, '"1nW"': 1e-9, "1nW": 1e-9}
    if unit not in scales:
        raise GestepError(f"{path}: leakage_power_unit {unit!r} is not read here")
    out = {}
    for entry in group.children("leakage_power"):
        text = entry.attribute("when")
        value = entry.attribute("value")
        if text is None or value is None:
            raise GestepError(f"{path}: a leakage_power of {cell} lacks when or value")
        state = {}
        for term in re.split(r"[&*\s]+", text.strip('"').strip()):
            name = term.strip().lstrip("!")
            if name in inputs:
                state[name] = 0 if term.strip().startswith("!") else 1
        if set(state) != set(inputs):
            raise GestepError(f"{path}: leakage_power of {cell} when {text} does not give every input")
        out[frozenset(state.items())] = libread.numbers(value, "value")[0] * scales[unit]
    return out


def cross_checks(entries, states):
    """Our .op power against each library's own leakage at its typical corner: (cell, state, library, .op)."""
    root = spice.pdk_root()
    rows = []
    for ours, theirs in PAIRS:
        inputs = list(states[ours][0])
        kit = liberty_leakage(root / KIT_LIBERTY, theirs, inputs)
        own = liberty_leakage(OUR_LIBERTY, ours, inputs)
        for index, state in enumerate(states[ours]):
            key = frozenset(state.items())
            if key not in kit or key not in own:
                raise GestepError(f"no Liberty leakage of {theirs if key not in kit else ours} "
                                  f"when {logic.when(state)}")
            rows.append((theirs, logic.when(state), kit[key], entries[(theirs, "tt", 25, KIT_VDD)].powers[index]))
            rows.append((ours, logic.when(state), own[key], entries[(ours, "tt", 25, OURS_VDD)].powers[index]))
    return rows


def check_band(rows):
    """Every .op power within the band of its library's figure."""
    low, high = BAND
    missed = [f"{cell} when {state}: {simulated / library:.3g}" for cell, state, library, simulated in rows
              if not low <= simulated / library <= high]
    if missed:
        raise GestepError(f".op power over Liberty leakage outside {low:g} to {high:g}: " + "; ".join(missed))


def pico(value):
    return f"{value * 1e12:.3g}"


def report(entries, states, standby, command, work, cross):
    paragraph, table, heading = rst.paragraph, rst.list_table, rst.heading
    lines = [f".. Generated by ``{GENERATOR}``; do not edit.", ""]
    lines += heading("Leakage against the kit's 1.2 V cells", "=")
    lines += paragraph(
        f"Our hv cells hold the always-on logic, so their leakage is set beside the kit's thin-oxide "
        f"``sg13g2_inv_1`` and ``sg13g2_nand2_1`` at the kit's {KIT_VDD:g} V, input state by input state. "
        f"Our cells are also given at the standby supply ({standby:g} V) and at {OURS_VDD:g} V. The ratio is "
        f"the kit cell's current over ours at {KIT_VDD:g} V, in the same state.")
    lines += heading("Method", "-")
    lines += paragraph(
        "Every current is the VDD supply current of an ``.op`` with the inputs at the state's rails, one "
        "``.op`` per state after a ``reset``, in the same ngspice with the kit's models at the same process and "
        "temperature. Our cells run on the netlists from ``signoff extract``. The kit cells run on netlists that "
        "klayout-pex extracted from the kit's own GDS and CDL, checked device by device against the CDL and "
        "given ``pre_layout=0``, as ours are. Gate current that flows through an input source is not counted.")

    worst = []
    for ours, theirs in PAIRS:
        lines += heading(f"``{ours}`` and ``{theirs}``", "-")
        header = ["corner", "state", f"kit at {KIT_VDD:g} V (pA)", f"ours at {KIT_VDD:g} V (pA)", "ratio",
                  f"ours at {standby:g} V (pA)", f"ours at {OURS_VDD:g} V (pA)"]
        body = []
        for process, temp in POINTS:
            kit = entries[(theirs, process, temp, KIT_VDD)]
            low = entries[(ours, process, temp, KIT_VDD)]
            mid = entries[(ours, process, temp, standby)]
            high = entries[(ours, process, temp, OURS_VDD)]
            for index, state in enumerate(states[ours]):
                value = ratio(kit.currents[index], low.currents[index])
                worst.append(((ours, process, temp, logic.when(state)), value))
                body.append([f"{process} {temp:g} C", logic.when(state), pico(kit.currents[index]),
                             pico(low.currents[index]), f"{value:.3g}", pico(mid.currents[index]),
                             pico(high.currents[index])])
        lines += table(header, body) + [""]

    (cell, process, temp, state), value = least(worst)
    lines += paragraph(
        f"The kit cell leaks at least {value:.3g} times as much as ours at {KIT_VDD:g} V, the least ratio being "
        f"``{cell}`` with {state} at {process} {temp:g} C.")
    lines += heading("Against the libraries", "-")
    lines += paragraph(
        f"The same runs at tt and 25 C set beside each library's own leakage at its typical corner: the kit's "
        f"Liberty at {KIT_VDD:g} V and ours (``{OUR_LIBERTY}``) at {OURS_VDD:g} V. Here the power is what VDD "
        f"and the inputs held high deliver, because the kit's thin oxide passes gate current that the input "
        f"sources feed. Our Liberty comes from the characteriser's own ``.op`` of the same netlist, so its row "
        f"is a rerun of that method rather than an independent check. The report fails when a ratio lies "
        f"outside {BAND[0]:g} to {BAND[1]:g}.")
    body = [[f"``{cell}``", state, pico(library), pico(simulated), f"{simulated / library:.2f}"]
            for cell, state, library, simulated in cross]
    lines += table(["cell", "state", "Liberty (pW)", ".op here (pW)", ".op over Liberty"], body) + [""]
    lines += heading("Runs", "-")
    lines += paragraph(
        f"Every figure here comes from ``{command}``. The run of an entry is the folder "
        f"``{work}/runs/CELL/PROCESS_TEMP_VDDV/``, for example ``{work}/runs/gestep_inv_1/tt_25_1.2V/``, and the "
        f"kit cells' extractions are under ``{work}/kit/``.")
    return "\n".join(lines[:-1]) + "\n"


def command_line(args):
    return " ".join(["python -m gestep"] + [shlex.quote(word) for word in args.argv])


def standby_supply(path):
    """V_sb, the supply of the typical standby corner."""
    for corner in spice.corners(path):
        if corner.name == "typ_standby":
            return corner.vdd
    raise GestepError(f"{path} has no corner typ_standby")


def run(args):
    standby = standby_supply(args.standby)
    entries, states = study(args.cells_dir, args.netlists, standby, args.work, args.jobs)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cross = cross_checks(entries, states)
    check_band(cross)
    out.write_text(report(entries, states, standby, command_line(args), args.work, cross))
    print(f"wrote {out}")
    return 0
