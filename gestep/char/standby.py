"""The standby supply: DC transfer and delay of every logic cell from 0.2 V to 3.3 V, and V_sb from them."""

import math
import shlex
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

from gestep import logic, rst
from gestep.char import spice
from gestep.errors import GestepError
from gestep.netlist import PREFIX, cell_names

GENERATOR = "python -m gestep standby"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 125)
# sweep in mV, so the grid is exact
LOW_MV, HIGH_MV, STEP_MV = 200, 3300, 50
MARGIN = 0.25
DELAY_LIMIT = 1e-6
LOAD = 20e-15
SLOW_SHARE = Decimal("0.9")
HEADROOM = Decimal("0.1")
ROUND = Decimal("0.05")
DC_STEPS = 400
# input ramp 0 to 100 %, and the time each level is held; a delay past the hold counts as never
RAMP = 1e-9
START = 10e-9
HOLD = 1.5e-6
TRAN_STEP = 1e-9
# the second simulations of the worked inverter: gain magnitude at a unity-gain point, output level there,
# and the delay from a run with a 10 ps largest step against the sweep's
GAIN_TOLERANCE = 0.1
LEVEL_TOLERANCE = 5e-3
FINE_STEP = 10e-12
DELAY_TOLERANCE = 0.1


def grid():
    return [Decimal(mv) / 1000 for mv in range(LOW_MV, HIGH_MV + 1, STEP_MV)]


@dataclass
class Point:
    """One arc at one supply: noise margins in V (None without a unity-gain point) and delays in s."""
    vdd: float
    nml: float = None
    nmh: float = None
    rise: float = math.inf
    fall: float = math.inf
    note: str = ""

    @property
    def delay(self):
        return max(self.rise, self.fall)

    def failures(self):
        """The criteria that this point misses, by name."""
        out = []
        if self.nml is None or self.nmh is None:
            out.append("no unity-gain point")
        else:
            if self.nml < MARGIN * self.vdd:
                out.append("NML")
            if self.nmh < MARGIN * self.vdd:
                out.append("NMH")
        if not self.delay < DELAY_LIMIT:
            out.append("delay")
        return out


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    side: dict

    def label(self):
        sides = ", ".join(f"{pin}={value}" for pin, value in self.side.items())
        return f"{self.pin} to {self.output}" + (f" ({sides})" if sides else "")


@dataclass
class Sweep:
    cell: str
    process: str
    temp: int
    arcs: list
    points: dict = field(default_factory=dict)

    @property
    def corner(self):
        return f"{self.process} {self.temp:g} C"


# transfer curves

def unity_gain(vin, vout):
    """Noise margins of one DC transfer from its two unity-gain points: (NML, NMH, VIL, VIH, VOL, VOH).

    The input must rise at every point. VIL is the first input at which |dVout/dVin| rises through 1 and
    VIH the last at which it falls back through 1. Returns None when the gain never reaches 1.
    """
    if len(vin) != len(vout) or len(vin) < 3:
        raise GestepError(f"a transfer curve needs three or more points of both input and output, "
                          f"not {len(vin)} and {len(vout)}")
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise GestepError("the input of a transfer curve must rise at every point")

    # gain magnitude between neighbours, at the middle of each step
    middles = [(a + b) / 2 for a, b in zip(vin, vin[1:])]
    gains = [abs(d - c) / (b - a) for a, b, c, d in zip(vin, vin[1:], vout, vout[1:])]
    ups = [index for index in range(len(gains) - 1) if gains[index] < 1 <= gains[index + 1]]
    downs = [index for index in range(len(gains) - 1) if gains[index] >= 1 > gains[index + 1]]
    if not ups or not downs or downs[-1] < ups[0]:
        return None

    def at(index):
        low, high = gains[index], gains[index + 1]
        x = middles[index] + (1 - low) / (high - low) * (middles[index + 1] - middles[index])
        return x, interpolate(vin, vout, x)

    (vil, out_low_in), (vih, out_high_in) = at(ups[0]), at(downs[-1])
    inverting = vout[0] > vout[-1]
    voh, vol = (out_low_in, out_high_in) if inverting else (out_high_in, out_low_in)
    return vil - vol, voh - vih, vil, vih, vol, voh


def interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    raise GestepError(f"{x:g} V lies outside the curve")


def read_curve(path):
    """ngspice wrdata of v(in) and v(out) over a dc sweep: rows of sweep, v(in), sweep, v(out)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise GestepError(f"no transfer curve {path}") from None
    vin, vout = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise GestepError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if len(values) != 4:
            raise GestepError(f"{path}:{number}: {len(values)} columns, expected 4")
        vin.append(values[1])
        vout.append(values[3])
    if not vin:
        raise GestepError(f"{path} is empty")
    return vin, vout


# decks

def arcs_of(cell):
    """Every input-to-output transfer, once for each side state that makes the output follow the input."""
    out = []
    for pin, output, sense, sides in cell.arcs():
        for side in sides:
            out.append(Arc(pin, output, sense, side))
    if not out:
        raise GestepError(f"{cell.name} has no input-to-output arc")
    return out


def logic_cells(cells_dir, wanted=None):
    """The logic cells: an output that follows an input, and no VDDL port."""
    out = []
    names = cell_names(cells_dir, wanted) if wanted else [
        path.stem[len(PREFIX):] for path in sorted(Path(cells_dir).glob(f"{PREFIX}*.cdl"))]
    for short in names:
        cell = logic.read_cell(Path(cells_dir) / f"{PREFIX}{short}.cdl")
        if "VDDL" in cell.ports or not cell.inputs or not cell.outputs:
            if wanted:
                raise GestepError(f"{cell.name} is not a logic cell of the standby supply")
            continue
        out.append(cell)
    if not out:
        raise GestepError(f"no logic cell in {cells_dir}")
    return out


def deck(cell, arc, process, temp, vdds, netlist, folder, max_step=None):
    """One run: at every supply, the DC transfer of the arc written to a file, then both edges into 20 fF."""
    corner = spice.Corner(f"{process}_{temp:g}", process, 3.3, temp, {})
    lines = [spice.header(f"{cell.name} {arc.label()} from {vdds[0]} V to {vdds[-1]} V at {process}, "
                          f"{temp:g} C", corner, netlist)]
    lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin in cell.inputs:
        if pin == arc.pin:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} "
                         f"{{t2+ramp}} 0)")
        else:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {{{arc.side[pin]}*vdd}}")
    lines.append(f"cload {arc.output.lower()} 0 {LOAD:g}")
    for other in cell.outputs:
        if other != arc.output:
            lines.append(f"cidle_{other.lower()} {other.lower()} 0 1f")
    lines.append(f".param ramp={RAMP:g} t1={START:g} t2={START + HOLD:g}")
    lines += [".options method=gear", ".control"]

    pin, out = arc.pin.lower(), arc.output.lower()
    first = "rise" if arc.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    stop = START + 2 * HOLD
    for index, vdd in enumerate(vdds):
        volts = float(vdd)
        lines += [
            f"alterparam vdd = {volts:g}",
            "reset",
            f"dc v{pin} 0 {volts:g} {volts / DC_STEPS:g}",
            f"wrdata {folder / f'dc_{index}.txt'} v({pin}) v({out})",
            f"tran {TRAN_STEP:g} {stop:g}" + (f" 0 {max_step:g}" if max_step else ""),
        ]
        # a delay is measured only where the output starts its half below 50 % and ends it above, or the
        # other way round, so that the crossing exists
        for edge, start, end in ((first, START, START + HOLD), (second, START + HOLD, stop)):
            after, before = ("gt", "lt") if edge == "rise" else ("lt", "gt")
            in_edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            lines += [
                f"meas tran begin_{edge} find v({out}) at={start - 1e-9:g}",
                f"meas tran end_{edge} find v({out}) at={end - 1e-9:g}",
                f"if (begin_{edge} {before} {volts / 2:g}) & (end_{edge} {after} {volts / 2:g})",
                f"  meas tran d_{edge} trig v({pin}) val={volts / 2:g} {in_edge}=1 td={start - 1e-9:g} "
                f"targ v({out}) val={volts / 2:g} {edge}=1 td={start - 1e-9:g}",
                f'  echo "RESULT {edge}_{index} $&d_{edge}"',
                "else",
                f'  echo "RESULT {edge}_{index} never"',
                "end",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def results(log, count, where):
    """Delays by supply index from a run's RESULT lines; 'never' is an output that did not cross 50 %."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] != "RESULT":
            continue
        name, _, index = words[1].rpartition("_")
        if name not in ("rise", "fall") or not index.isdigit():
            raise GestepError(f"{where}: unparsed line: {line.strip()}")
        if words[2] == "never":
            values[(name, int(index))] = math.inf
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise GestepError(f"{where}: unparsed line: {line.strip()}") from None
        if not value > 0:
            raise GestepError(f"{where}: {name} delay of {value:g} s at supply {index}")
        values[(name, int(index))] = value
    missing = [f"{name} {index}" for index in range(count) for name in ("rise", "fall")
               if (name, index) not in values]
    if missing:
        raise GestepError(f"{where}: no delay for {missing[0]}")
    return values


def run_arc(cell, arc, process, temp, vdds, netlist, folder, max_step=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.execute(deck(cell, arc, process, temp, vdds, netlist, folder.resolve(), max_step), folder, "sweep")
    delays = results(log, len(vdds), folder / "sweep.sp")
    points = []
    for index, vdd in enumerate(vdds):
        vin, vout = read_curve(folder / f"dc_{index}.txt")
        margins = unity_gain(vin, vout)
        point = Point(float(vdd), rise=delays[("rise", index)], fall=delays[("fall", index)])
        if margins is not None:
            point.nml, point.nmh = margins[0], margins[1]
        points.append(point)
    return points


# the study

def sweep_all(cells, netlists, work, jobs, processes=PROCESSES, temps=TEMPS, vdds=None, finished=None,
              task=run_arc):
    vdds = vdds or grid()
    sweeps = [Sweep(cell.name, process, temp, arcs_of(cell)) for cell in cells for process in processes
              for temp in temps]
    by_name = {cell.name: cell for cell in cells}
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise GestepError(f"no extracted netlist {netlist}; run signoff extract first")

    groups = []
    for position, sweep in enumerate(sweeps):
        cell = by_name[sweep.cell]
        netlist = Path(netlists) / f"{cell.name}.spice"
        calls = [(task, cell, arc, sweep.process, sweep.temp, vdds, netlist,
                  Path(work) / cell.name / f"{sweep.process}_{sweep.temp:g}" / f"arc{number}")
                 for number, arc in enumerate(sweep.arcs)]
        groups.append((position, calls))

    def ended(position, results):
        sweep = sweeps[position]
        for arc, points in zip(sweep.arcs, results):
            sweep.points[arc.label()] = points
        if finished:
            finished(sweep)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        spice.run_groups(pool, groups, jobs, ended)
    return sweeps


# progress

def swept(sweep):
    try:
        found = f"lowest supply {lowest(sweep)[1]:g} V"
    except GestepError:
        found = f"no passing supply up to {HIGH_MV / 1000:g} V"
    print(f"sweep {sweep.cell} {sweep.corner}: {found}", flush=True)


def checked(sweep):
    print(f"check {sweep.cell} {sweep.corner}: done", flush=True)


def lowest(sweep):
    """The lowest supply at which every arc of the sweep meets every criterion: (index, supply)."""
    count = len(next(iter(sweep.points.values())))
    for index in range(count):
        if all(not points[index].failures() for points in sweep.points.values()):
            return index, next(iter(sweep.points.values()))[index].vdd
    raise GestepError(f"{sweep.cell} at {sweep.corner} meets the criteria at no supply up to "
                      f"{HIGH_MV / 1000:g} V")


def deciding(sweep, index):
    """What fails just below the lowest passing supply, by arc."""
    if index == 0:
        raise GestepError(f"{sweep.cell} at {sweep.corner} passes at {LOW_MV / 1000:g} V, the bottom of the "
                          f"sweep, so its limit lies below the sweep")
    return {label: points[index - 1].failures() for label, points in sweep.points.items()
            if points[index - 1].failures()}


def worst(entries):
    """The entry with the highest supply, the first of equals: (key, supply)."""
    if not entries:
        raise GestepError("no cell to rank")
    best = None
    for key, value in entries:
        if best is None or value > best[1]:
            best = (key, value)
    return best


def standby_supply(highest):
    """V_sb: 0.9 x V_sb at least 0.1 V above the highest lowest supply, rounded up to 50 mV."""
    wanted = (Decimal(str(highest)) + HEADROOM) / SLOW_SHARE
    value = (wanted / ROUND).to_integral_value(rounding=ROUND_CEILING) * ROUND
    if value >= Decimal(HIGH_MV) / 1000:
        raise GestepError(f"V_sb of {value} V lies on or above the sweep's top of {HIGH_MV / 1000:g} V")
    return value


def hand_gain(cell, arc, process, temp, vdd, vin, netlist, folder):
    """Small-signal gain and output level of the arc at one input level, from ngspice's transfer function and
    operating point: a second simulation of a unity-gain point that the DC curve gave."""
    corner = spice.Corner(f"{process}_{temp:g}", process, float(vdd), temp, {})
    lines = [spice.header(f"{cell.name} {arc.label()} gain at {vin:.6g} V, {process}, {temp:g} C", corner, netlist),
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {float(vdd):g}", "vvss vss 0 0"]
    for pin in cell.inputs:
        level = vin if pin == arc.pin else arc.side[pin] * float(vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level:.9g}")
    lines += [".control", "op", f'echo "RESULT level $&v({arc.output.lower()})"',
              f"tf v({arc.output.lower()}) v{arc.pin.lower()}",
              'echo "RESULT gain $&transfer_function"', "quit", ".endc", ".end", ""]
    values = spice.run("\n".join(lines), folder, "gain")
    for name in ("gain", "level"):
        if name not in values:
            raise GestepError(f"{folder}: ngspice printed no {name}")
    return values["gain"], values["level"]


def judge_point(name, gain, level, wanted):
    """A unity-gain point of the DC curve against the second simulation there."""
    if abs(abs(gain) - 1) > GAIN_TOLERANCE:
        raise GestepError(f"at {name} the transfer function gives a gain of {gain:.4g}, not within "
                          f"{GAIN_TOLERANCE:g} of 1 in size, so the DC curve's unity-gain point is off")
    if abs(level - wanted) > LEVEL_TOLERANCE:
        raise GestepError(f"at {name} the operating point gives {level:.4f} V at the output against "
                          f"{wanted:.4f} V from the DC curve")


def judge_delay(edge, fine, coarse):
    """The sweep's delay against the run with a 10 ps largest step."""
    if not (0 < fine < math.inf) or abs(coarse - fine) > DELAY_TOLERANCE * fine:
        raise GestepError(f"the {edge} delay is {coarse:.4g} s in the sweep against {fine:.4g} s with a "
                          f"{FINE_STEP * 1e12:g} ps largest step")


@dataclass
class Study:
    cells: list
    sweeps: list
    lowest: dict
    highest: tuple
    vsb: Decimal
    checks: list
    slow_temp: int
    slow_delays: dict
    hand: dict
    scales: dict = field(default_factory=dict)


def check_points(checks, supplies):
    """Every arc at every corner must meet every criterion at the standby supplies."""
    missed = []
    for sweep in checks:
        for label, points in sweep.points.items():
            for point in points:
                if point.failures():
                    missed.append(f"{sweep.cell} {label} at {sweep.corner}, {point.vdd:g} V "
                                  f"({', '.join(point.failures())})")
    if missed:
        raise GestepError(f"the standby supplies {' and '.join(f'{value} V' for value in supplies)} miss: "
                          + "; ".join(missed))


def slower(checks, supply):
    """The slower temperature of -40 and 125 C at ss and the slow supply: (temp, worst delay by temp)."""
    delays = {}
    for sweep in checks:
        if sweep.process != "ss" or sweep.temp not in (-40, 125):
            continue
        for points in sweep.points.values():
            for point in points:
                if abs(point.vdd - float(supply)) < 1e-9:
                    delays[sweep.temp] = max(delays.get(sweep.temp, 0.0), point.delay)
    if set(delays) != {-40, 125}:
        raise GestepError(f"no delay at ss, {supply} V for both -40 and 125 C")
    temp, _ = worst([(temp, delays[temp]) for temp in (-40, 125)])
    return temp, delays


def study(cells, netlists, work, jobs):
    spice.ready()
    sweeps = sweep_all(cells, netlists, Path(work) / "sweep", jobs, finished=swept)
    found = {}
    for sweep in sweeps:
        index, supply = lowest(sweep)
        found[(sweep.cell, sweep.corner)] = (supply, deciding(sweep, index))
    highest = worst([(key, value[0]) for key, value in found.items()])
    vsb = standby_supply(highest[1])
    slow = vsb * SLOW_SHARE
    checks = sweep_all(cells, netlists, Path(work) / "check", jobs, vdds=[slow, vsb], finished=checked)
    check_points(checks, [slow, vsb])
    temp, delays = slower(checks, slow)
    hand = worked(cells, checks, vsb, netlists, Path(work) / "hand")
    result = Study(cells, sweeps, found, highest, vsb, checks, temp, delays, hand)
    base = worst_delay(sweeps, "tt", 25, Decimal(HIGH_MV) / 1000)
    result.scales = {"typ_standby": index_scale(worst_delay(checks, "tt", 25, vsb), base),
                     "slow_standby": index_scale(worst_delay(checks, "ss", temp, slow), base)}
    return result


def worst_delay(sweeps, process, temp, supply):
    """The slowest edge of any arc at one corner and supply."""
    found = [point.delay for sweep in sweeps if sweep.process == process and sweep.temp == temp
             for points in sweep.points.values() for point in points if abs(point.vdd - float(supply)) < 1e-9]
    if not found:
        raise GestepError(f"no delay at {process}, {temp:g} C and {supply} V")
    return max(found)


def index_scale(delay, base):
    """The power of 2 by which a corner's slew index grows over the 3.3 V one: the first at or above the
    ratio of its slowest edge to that at tt, 25 C and 3.3 V."""
    if not (0 < base < math.inf and 0 < delay < math.inf):
        raise GestepError(f"delays of {delay:g} s and {base:g} s give no slew index scale")
    scale = 1
    while scale < delay / base:
        scale *= 2
    return scale


def worked(cells, checks, vsb, netlists, folder):
    """The inverter at tt, 25 C and V_sb: both unity-gain points of its curve and its delays, each against a
    second simulation."""
    cell = next((cell for cell in cells if len(cell.inputs) == 1), cells[0])
    sweep = next(sweep for sweep in checks if sweep.cell == cell.name and sweep.process == "tt" and sweep.temp == 25)
    arc = sweep.arcs[0]
    index = 1
    curve = Path(folder).parent / "check" / cell.name / "tt_25" / "arc0" / f"dc_{index}.txt"
    vin, vout = read_curve(curve)
    margins = unity_gain(vin, vout)
    if margins is None:
        raise GestepError(f"{curve}: the curve of {cell.name} has no unity-gain point at {vsb} V")
    nml, nmh, vil, vih, vol, voh = margins
    netlist = Path(netlists) / f"{cell.name}.spice"
    inverting = arc.sense == "negative_unate"
    gain_low, level_low = hand_gain(cell, arc, "tt", 25, vsb, vil, netlist, Path(folder) / "vil")
    gain_high, level_high = hand_gain(cell, arc, "tt", 25, vsb, vih, netlist, Path(folder) / "vih")
    judge_point("VIL", gain_low, level_low, voh if inverting else vol)
    judge_point("VIH", gain_high, level_high, vol if inverting else voh)

    coarse = sweep.points[arc.label()][index]
    fine = run_arc(cell, arc, "tt", 25, [vsb], netlist, Path(folder) / "fine", FINE_STEP)[0]
    judge_delay("rise", fine.rise, coarse.rise)
    judge_delay("fall", fine.fall, coarse.fall)
    return {"cell": cell.name, "arc": arc.label(), "vdd": float(vsb), "curve": curve, "nml": nml, "nmh": nmh,
            "vil": vil, "vih": vih, "vol": vol, "voh": voh, "gain": gain_low, "gain_high": gain_high,
            "level": level_low, "level_high": level_high, "rise": coarse.rise, "fall": coarse.fall,
            "fine_rise": fine.rise, "fine_fall": fine.fall}


# report

def above(sweep, index):
    """Supplies above the lowest passing one where some arc misses a criterion: (supply, [arc: criteria])."""
    out = []
    count = len(next(iter(sweep.points.values())))
    for position in range(index + 1, count):
        missed = [f"{label}: {', '.join(points[position].failures())}" for label, points in sweep.points.items()
                  if points[position].failures()]
        if missed:
            out.append((next(iter(sweep.points.values()))[position].vdd, missed))
    return out


def nano(value):
    return "never" if math.isinf(value) else f"{value * 1e9:.3g}"


def check_rows(result, process, temp, supply):
    rows = []
    for sweep in result.checks:
        if sweep.process != process or sweep.temp != temp:
            continue
        for label, points in sweep.points.items():
            point = next(point for point in points if abs(point.vdd - float(supply)) < 1e-9)
            rows.append([sweep.cell, label, f"{point.nml / point.vdd * 100:.1f}", f"{point.nmh / point.vdd * 100:.1f}",
                         nano(point.rise), nano(point.fall)])
    return rows


def report(result, command, work, library):
    paragraph, table, heading = rst.paragraph, rst.list_table, rst.heading
    names = ", ".join(f"``{cell.name}``" for cell in result.cells)
    listed = ", ".join(f"``{name}``" for name in library)
    (cell, corner), highest = result.highest
    slow = result.vsb * SLOW_SHARE
    lines = [f".. Generated by ``{GENERATOR}``; do not edit.", ""]
    lines += heading("The standby supply", "=")
    lines += paragraph(
        f"The always-on logic runs from a reduced VDD in standby. The standby supply V_sb is {result.vsb} V, "
        f"and its slow corner runs at 0.9 x V_sb = {slow} V. The sweeps cover the logic cells ({names}), and "
        f"{listed} are characterised at ``typ_standby`` (tt, {result.vsb} V, 25 C) and ``slow_standby`` "
        f"(ss, {slow} V, {result.slow_temp} C). The shifters keep VDD at 3.3 V and are not in the standby "
        f"library.")
    lines += paragraph(
        f"V_sb follows from the highest lowest supply of any cell at any corner, {highest:g} V for ``{cell}`` "
        f"at {corner}. The slow supply must be at least {HEADROOM} V above it, so V_sb is "
        f"({highest:g} + {HEADROOM}) / {SLOW_SHARE} rounded up to {int(ROUND * 1000)} mV.")

    lines += heading("Method", "-")
    lines += paragraph(
        f"Every input-to-output arc of every logic cell, with the other inputs at each level that lets the "
        f"output follow, is swept from {LOW_MV / 1000:g} V to {HIGH_MV / 1000:g} V in {STEP_MV} mV steps at "
        f"the tt, ss, ff, sf and fs corners and at -40, 25 and 125 C, on the netlist from ``signoff extract``. "
        f"At each supply a DC sweep of the input in {DC_STEPS} steps gives the transfer curve. VIL and VIH are "
        f"the inputs where the gain magnitude passes 1, VOH and VOL the outputs there, NML = VIL - VOL and "
        f"NMH = VOH - VIH. A transient then drives the input with a {RAMP * 1e9:g} ns ramp and holds each "
        f"level for {HOLD * 1e6:g} us into {LOAD * 1e15:g} fF, and the delay runs from 50 % of the input to "
        f"50 % of the output. An output that has not crossed 50 % by the end of its hold counts as never.")
    lines += paragraph(
        f"A supply passes when both noise margins are at least {MARGIN * 100:g} % of VDD and the slower edge "
        f"is faster than {DELAY_LIMIT * 1e6:g} us, on every arc. The lowest supply of a cell at a corner is "
        f"the lowest passing point of the sweep. A cell that passes nowhere up to {HIGH_MV / 1000:g} V, or "
        f"already at the bottom of the sweep, stops the study. The standby supplies themselves are run again "
        f"at every corner, and every arc must pass there too.")

    lines += heading("Lowest supply", "-")
    header = ["corner"] + [f"``{cell.name}`` (V)" for cell in result.cells] + ["fails just below"]
    body = []
    for process in PROCESSES:
        for temp in TEMPS:
            label = f"{process} {temp:g} C"
            row = [label]
            causes = set()
            for cell in result.cells:
                supply, below = result.lowest[(cell.name, label)]
                row.append(f"{supply:g}")
                causes.update(criterion for criteria in below.values() for criterion in criteria)
            row.append(", ".join(sorted(causes)))
            body.append(row)
    lines += table(header, body) + [""]
    gaps = [(sweep, above(sweep, [index for index, point in enumerate(next(iter(sweep.points.values())))
                                   if abs(point.vdd - result.lowest[(sweep.cell, sweep.corner)][0]) < 1e-9][0]))
            for sweep in result.sweeps]
    gaps = [(sweep, items) for sweep, items in gaps if items]
    if gaps:
        lines += paragraph("Above its lowest supply a cell may miss a criterion again. These sweeps do, up to "
                           "the 3.3 V supply of the main library:")
        body = []
        for sweep, items in gaps:
            supplies = [supply for supply, _ in items]
            causes = sorted({entry for _, missed in items for entry in missed})
            span = f"{supplies[0]:g} to {supplies[-1]:g}" if len(supplies) > 1 else f"{supplies[0]:g}"
            body.append([f"``{sweep.cell}``", sweep.corner, f"{span} ({len(supplies)} points)", "; ".join(causes)])
        lines += table(["cell", "corner", "supplies (V)", "missed"], body) + [""]
    lines += heading("Margins at the standby supplies", "-")
    lines += paragraph(f"At ``typ_standby`` (tt, 25 C, {result.vsb} V):")
    header = ["cell", "arc", "NML (% of VDD)", "NMH (% of VDD)", "rise delay (ns)", "fall delay (ns)"]
    lines += table(header, check_rows(result, "tt", 25, result.vsb)) + [""]
    lines += paragraph(f"At ``slow_standby`` (ss, {result.slow_temp} C, {slow} V):")
    lines += table(header, check_rows(result, "ss", result.slow_temp, slow)) + [""]
    cold, hot = result.slow_delays[-40], result.slow_delays[125]
    lines += paragraph(
        f"At ss and {slow} V the slowest edge of any cell takes {nano(cold)} ns at -40 C and {nano(hot)} ns at "
        f"125 C, so ``slow_standby`` is taken at {result.slow_temp} C.")

    hand = result.hand
    lines += paragraph(
        f"The standby Liberty keeps the 3.3 V load index and scales the input slew index by "
        f"{result.scales['typ_standby']} at ``typ_standby`` and {result.scales['slow_standby']} at "
        f"``slow_standby``: the first power of 2 at or above the ratio of the corner's slowest edge into "
        f"{LOAD * 1e15:g} fF to that at tt, 25 C and 3.3 V.")

    lines += heading("One transfer curve by hand", "-")
    lines += paragraph(
        f"``{hand['cell']}`` ({hand['arc']}) at tt, 25 C and {hand['vdd']:g} V: the DC curve's gain magnitude "
        f"passes 1 at VIL = {hand['vil']:.4f} V, where the output is VOH = {hand['voh']:.4f} V, and falls back "
        f"through 1 at VIH = {hand['vih']:.4f} V with VOL = {hand['vol']:.4f} V. So NML = {hand['vil']:.4f} - "
        f"{hand['vol']:.4f} = {hand['nml']:.4f} V and NMH = {hand['voh']:.4f} - {hand['vih']:.4f} = "
        f"{hand['nmh']:.4f} V, {hand['nml'] / hand['vdd'] * 100:.1f} % and {hand['nmh'] / hand['vdd'] * 100:.1f} % "
        f"of VDD. A second simulation, ngspice's small-signal transfer function and operating point at an "
        f"input of exactly VIL, gives a gain of {hand['gain']:.3f} and an output of {hand['level']:.4f} V, and "
        f"at VIH {hand['gain_high']:.3f} and {hand['level_high']:.4f} V. The study fails if a gain is more "
        f"than {GAIN_TOLERANCE:g} from 1 in size or an output more than {LEVEL_TOLERANCE * 1e3:g} mV from the "
        f"curve's.")
    lines += paragraph(
        f"The same inverter's delays into {LOAD * 1e15:g} fF at that supply are {nano(hand['rise'])} ns (rise) "
        f"and {nano(hand['fall'])} ns (fall) in the sweep, whose transient takes steps of up to "
        f"{TRAN_STEP * 1e9:g} ns. With steps of at most {FINE_STEP * 1e12:g} ps they are {nano(hand['fine_rise'])} "
        f"and {nano(hand['fine_fall'])} ns. The study fails if the two differ by more than "
        f"{DELAY_TOLERANCE * 100:g} %.")

    lines += heading("Runs", "-")
    lines += paragraph(f"Every figure here comes from ``{command}``, which ran its decks under ``{work}/``: the "
                       f"sweeps in ``sweep/``, the standby supplies in ``check/`` and the transfer function in "
                       f"``hand/``.")
    return "\n".join(lines[:-1]) + "\n"


# the standby configuration

def liberty_cells(cells_dir):
    """Cells of the standby library: every cell with an output and no VDDL port."""
    out = []
    for path in sorted(Path(cells_dir).glob(f"{PREFIX}*.cdl")):
        cell = logic.read_cell(path)
        if cell.outputs and "VDDL" not in cell.ports:
            out.append(cell.name)
    return out


def configuration(result, cells):
    slow = result.vsb * SLOW_SHARE
    lines = [
        f"# Generated by `{GENERATOR}` from the standby study (doc/reports/standby.rst). Do not edit.",
        "# The logic cells' Liberty at the standby supply, judged on the netlists from signoff extract.",
        "",
        'kind = "models"',
        'kit = "ihp-sg13g2"',
        'name = "gestep_standby"',
    ]
    for name, process, vdd, temp in (("typ_standby", "tt", result.vsb, 25), ("slow_standby", "ss", slow,
                                                                              result.slow_temp)):
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'lib = ["lib/{name}/gestep_{name}.lib"]',
            f"params = {{index_scale = {result.scales[name]}}}",
            'unlike_kit = "our own hv cells at our standby supply; the kit has no library to compare"',
        ]
    lines += [
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
        'netlist = "build/extracted/{cell}.spice"',
    ]
    for name in ("typ_standby", "slow_standby"):
        lines += ["", "[[rebuilt]]", f'committed = "lib/{name}/*.lib"', f'built = "build/lib/{name}/*.lib"']
    return "\n".join(lines) + "\n"


def command_line(args):
    return " ".join(["python -m gestep"] + [shlex.quote(word) for word in args.argv])


def run(args):
    cells = logic_cells(args.cells_dir, args.cells or None)
    result = study(cells, args.netlists, args.work, args.jobs)
    (cell, corner), highest = result.highest
    print(f"highest lowest supply: {highest:g} V ({cell} at {corner})")
    print(f"V_sb = {result.vsb} V; slow_standby at {result.vsb * SLOW_SHARE} V and {result.slow_temp} C")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = liberty_cells(args.cells_dir)
    out.write_text(report(result, command_line(args), args.work, library))
    print(f"wrote {out}")
    config = Path(args.config)
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration(result, library))
    print(f"wrote {config}")
    return 0
