"""Between-point check: every delay and slew table of the Liberty against ngspice in the middle of each
table cell, where STA interpolates."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from gestep import libread, logic
from gestep.char import measure, spice
from gestep.char.cli import SCALES_AT_3V3, WINDOW_SCALES
from gestep.errors import GestepError

ROW = "plan:between"
KINDS = {("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
         ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition"}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SENSES = ("positive_unate", "negative_unate")


@dataclass
class Table:
    corner: spice.Corner
    cell: str
    pin: str
    output: str
    kind: str
    slews: list = None
    loads: list = None
    rows: list = None
    # ngspice value (ns) of each middle point, the worst of the side states
    measured: dict = field(default_factory=dict)
    problem: str = None

    def key(self):
        return f"{ROW}:{self.corner.name}:{self.cell}:{self.pin}-{self.output}:{self.kind}"

    def points(self):
        return [(slew, load) for slew in middles(self.slews) for load in middles(self.loads)]

    def errors(self):
        """(slew, load, ngspice, Liberty, error in percent) of every middle point."""
        out = []
        for slew, load in self.points():
            if (slew, load) not in self.measured:
                raise GestepError(f"no ngspice value at slew {slew:.4g} ns, load {load:.4g} pF")
            ngspice = self.measured[(slew, load)]
            liberty = bilinear(self.slews, self.loads, self.rows, slew, load)
            out.append((slew, load, ngspice, liberty, measure.error_pct(ngspice, liberty)))
        return out

    def worst(self):
        """The point of the largest error; the first of them where several share it."""
        found = None
        for point in self.errors():
            if found is None or abs(point[4]) > abs(found[4]):
                found = point
        return found

    def misses(self):
        return sum(abs(point[4]) > measure.AGREEMENT_PCT for point in self.errors())


def middles(index):
    """Geometric mean of each pair of neighbouring index values."""
    if len(index) < 2:
        raise GestepError(f"index {index} has fewer than two values, so nothing lies between them")
    if any(not math.isfinite(value) or value <= 0 for value in index):
        raise GestepError(f"index {index} holds a value that is not above 0")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise GestepError(f"index {index} does not rise")
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def interval(index, value):
    for i in range(len(index) - 1):
        if index[i] <= value <= index[i + 1]:
            return i
    raise GestepError(f"{value:.4g} lies outside the index {index}")


def bilinear(slews, loads, rows, slew, load):
    """The table at (slew, load) as STA reads it, linear in each index between the four grid points."""
    i, j = interval(slews, slew), interval(loads, load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


# reading the Liberty

def templates(library):
    """The lu_table_template names whose variables are slew then load."""
    out = set()
    for group in library.children("lu_table_template"):
        variables = (group.attribute("variable_1"), group.attribute("variable_2"))
        if variables == VARIABLES and group.attribute("variable_3") is None and group.names:
            out.add(group.names[0])
    return out


def liberty_arcs(lib, name):
    """{(pin, output, sense): {kind: (slews, loads, rows)}} of one cell's timing groups."""
    good = templates(lib.library)
    out = {}
    for pin_group in lib.cell(name).children("pin"):
        output = pin_group.names[0] if pin_group.names else "?"
        for timing in pin_group.children("timing"):
            where = f"{lib.path}:{timing.line}: {name} {output}"
            related = str(timing.attribute("related_pin", "")).split()
            if len(related) != 1:
                raise GestepError(f"{where}: related_pin {related} is not one pin")
            kind = timing.attribute("timing_type", "combinational")
            if kind != "combinational":
                raise GestepError(f"{where}: timing_type {kind} is not one that this check simulates")
            sense = timing.attribute("timing_sense")
            if sense not in SENSES:
                raise GestepError(f"{where}: timing_sense {sense} is not one of {', '.join(SENSES)}")
            key = (related[0], output, sense)
            if key in out:
                raise GestepError(f"{where}: a second arc from {related[0]}")
            tables = {}
            for table_kind in KINDS.values():
                group = timing.child(table_kind)
                if group is None:
                    raise GestepError(f"{where}: no {table_kind}")
                if not group.names or group.names[0] not in good:
                    raise GestepError(f"{where}: {table_kind} uses template {group.names}, which is not one of "
                                      f"{' by '.join(VARIABLES)}")
                tables[table_kind] = libread.table(group)
            out[key] = tables
    return out


def cell_tables(lib, corner, cells_dir, name):
    """The Table of every delay and slew table of one cell, and its CDL cell."""
    cell = logic.read_cell(Path(cells_dir) / f"{name}.cdl")
    if cell.name != name:
        raise GestepError(f"{cells_dir}/{name}.cdl defines {cell.name}")
    found = liberty_arcs(lib, name)
    wanted = {(pin, output, sense): sides for pin, output, sense, sides in cell.arcs()}
    if set(found) != set(wanted):
        extra, missing = sorted(set(found) - set(wanted)), sorted(set(wanted) - set(found))
        raise GestepError(f"{lib.path}: the arcs of {name} are not those of its CDL"
                          + (f"; the Liberty adds {extra}" if extra else "")
                          + (f"; the Liberty lacks {missing}" if missing else ""))
    out = []
    for (pin, output, sense), tables in found.items():
        for kind, (slews, loads, rows) in tables.items():
            out.append(Table(corner, name, pin, output, kind, slews, loads, rows))
    return cell, [(pin, output, sense, wanted[(pin, output, sense)]) for pin, output, sense in found], out


# the runs

def deck(cell, corner, netlist, pin, output, sense, side, points, scale=1):
    """One ngspice run: for each point, the input's rise and then its fall, each from its own DC state."""
    vdd = corner.vdd
    high = measure.input_high(cell, corner)
    src, out = pin.lower(), output.lower()
    lines = [spice.header(f"{cell.name} {pin} to {output} between grid points at {corner.name}", corner, netlist),
             measure.ports_line(cell, {}), *measure.supplies(cell, corner)]
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {high if value else 0:g}")
    lines.append(f"v{src} {src} 0 pwl(0 {{v0}} {{t1}} {{v0}} {{t1+ramp}} {{v1}})")
    lines.append(f"cload {out} 0 {{cl}}")
    for other in cell.outputs:
        if other != output:
            lines.append(f"cidle_{other.lower()} {other.lower()} 0 1f")
    lines += [f".param ramp=1n cl=1f t1={measure.START:g} v0=0 v1=0", ".options method=gear", ".control"]

    for index, (slew, load) in enumerate(points):
        ramp = slew * 1e-9 / (measure.HIGH - measure.LOW)
        stop = measure.START + measure.window(ramp, load, scale)
        step = max(1e-12, min(5e-12 * measure.index_scale(corner), ramp / 20))
        for in_edge in ("rise", "fall"):
            out_edge = in_edge if sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            first, last = (0, high) if in_edge == "rise" else (high, 0)
            low, top = (measure.LOW, measure.HIGH) if out_edge == "rise" else (measure.HIGH, measure.LOW)
            in_low, in_top = (measure.LOW, measure.HIGH) if in_edge == "rise" else (measure.HIGH, measure.LOW)
            tag = f"{in_edge}_{index}"
            lines += [f"alterparam ramp = {ramp:.12g}", f"alterparam cl = {load * 1e-12:.12g}",
                      f"alterparam v0 = {first:g}", f"alterparam v1 = {last:g}", "reset",
                      f"tran {step:.3e} {stop:.12g}",
                      f"meas tran d_{tag} trig v({src}) val={high / 2:g} {in_edge}=1 "
                      f"targ v({out}) val={vdd / 2:g} {out_edge}=1",
                      f"meas tran s_{tag} trig v({out}) val={low * vdd:g} {out_edge}=1 "
                      f"targ v({out}) val={top * vdd:g} {out_edge}=1",
                      f"meas tran si_{tag} trig v({src}) val={in_low * high:g} {in_edge}=1 "
                      f"targ v({src}) val={in_top * high:g} {in_edge}=1",
                      f"meas tran start_{tag} find v({out}) at={measure.START:g}",
                      # ngspice reads an at= of a control line to about seven digits
                      f"meas tran end_{tag} find v({out}) at={stop * (1 - 1e-5):.12g}"]
            lines += [f'echo "RESULT {name}_{tag} $&{name}_{tag}"' for name in ("d", "s", "si", "start", "end")]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(values, points, vdd, sense):
    """{(output edge, delay or slew, slew, load): ns} of one run, after checking its edges."""
    out = {}
    for index, (slew, load) in enumerate(points):
        for in_edge in ("rise", "fall"):
            out_edge = in_edge if sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            tag = f"{in_edge}_{index}"
            names = [f"{name}_{tag}" for name in ("d", "s", "si", "start", "end")]
            missing = [name for name in names if name not in values]
            if missing:
                raise GestepError(f"measurement {missing[0]} is missing (slew {slew:.4g} ns, load {load:.4g} pF)")
            delay, transition, input_slew, start, end = (values[name] for name in names)
            first, last = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
            if abs(start - first) > measure.SETTLED * vdd:
                raise GestepError(f"output is {start:.3f} V before the input {in_edge}s, against {first:g} V "
                                  f"(slew {slew:.4g} ns, load {load:.4g} pF)")
            if abs(end - last) > measure.SETTLED * vdd:
                raise measure.Unsettled(f"output is {end:.3f} V at the end, against {last:g} V "
                                        f"(slew {slew:.4g} ns, load {load:.4g} pF)")
            if abs(input_slew * 1e9 - slew) > measure.SLEW_MATCH * slew:
                raise GestepError(f"input {in_edge} slew is {input_slew * 1e9:.4g} ns against {slew:.4g} ns")
            out[(out_edge, "delay", slew, load)] = delay * 1e9
            out[(out_edge, "slew", slew, load)] = transition * 1e9
    return out


def simulate(job):
    cell, corner, netlist, pin, output, sense, side, points, folder = job
    scales = WINDOW_SCALES if measure.index_scale(corner) > 1 else WINDOW_SCALES[:SCALES_AT_3V3]

    def attempt(scale):
        text = deck(cell, corner, netlist, pin, output, sense, side, points, scale)
        return figures(spice.run(text, folder, "between"), points, corner.vdd, sense)
    return measure.in_window(attempt, scales, f"{cell.name} {pin} to {output} at {corner.name}")


def side_name(side):
    return "_".join(f"{pin}{value}" for pin, value in side.items()) or "alone"


def check(limits, libs, cells_dir, netlists, work, jobs=None):
    """Every table of every corner's Liberty, each with its ngspice values or its problem."""
    if not Path(libs).is_dir():
        raise GestepError(f"no Liberty folder {libs}")
    spice.ready()
    tables, runs = [], []
    for corner in spice.corners(limits):
        try:
            lib = libread.Liberty(libs, corner.name)
            measure.check_thresholds(lib)
        except GestepError as error:
            raise GestepError(f"{corner.name}: {error}") from None
        for group in lib.library.children("cell"):
            name = group.names[0] if group.names else "?"
            if not any(pin.children("timing") for pin in group.children("pin")):
                continue
            try:
                cell, arcs, found = cell_tables(lib, corner, cells_dir, name)
            except GestepError as error:
                tables.append(Table(corner, name, "-", "-", "-", problem=str(error)))
                continue
            tables += found
            netlist = Path(netlists) / f"{name}.spice"
            for pin, output, sense, sides in arcs:
                mine = [t for t in found if (t.pin, t.output) == (pin, output)]
                if not netlist.exists():
                    for table in mine:
                        table.problem = f"no extracted netlist {netlist}"
                    continue
                slews, loads = middles(mine[0].slews), middles(mine[0].loads)
                if any((table.slews, table.loads) != (mine[0].slews, mine[0].loads) for table in mine):
                    for table in mine:
                        table.problem = "the four tables of the arc do not share their indices"
                    continue
                # one run for each row of middle points, so that the rows run side by side
                for side in sides:
                    for row, slew in enumerate(slews):
                        points = [(slew, load) for load in loads]
                        folder = Path(work) / corner.name / name / f"{pin}_{output}_{side_name(side)}_{row}"
                        runs.append((mine, (cell, corner, netlist, pin, output, sense, side, points, folder)))

    with ProcessPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        futures = [(mine, job, pool.submit(simulate, job)) for mine, job in runs]
        for mine, job, future in futures:
            try:
                values = future.result()
            except Exception as error:
                for table in mine:
                    table.problem = table.problem or f"ngspice run in {job[-1]} failed: {error}"
                continue
            record(mine, values, job[-2])
    return tables


def record(tables, values, points):
    """Enter one run's values in the tables of its arc, keeping the slowest of the side states."""
    for table in tables:
        edge, figure = next(key for key, kind in KINDS.items() if kind == table.kind)
        for slew, load in points:
            value = values[(edge, figure, slew, load)]
            table.measured[(slew, load)] = max(value, table.measured.get((slew, load), value))


# the pending list

def listed(path):
    """{row: reason} of the pending list's rows of this check."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise GestepError(f"no pending list {path}") from None
    out = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(ROW + ":"):
            if len(words) < 2:
                raise GestepError(f"{path}: {words[0]} has no reason")
            out[words[0]] = words[1].strip()
    return out


def verdicts(tables, rows):
    """(table, worst point or None, points beyond the limit, verdict) for each table, and the listed rows that
    name no table."""
    out = []
    for table in tables:
        if table.problem is not None:
            out.append((table, None, None, f"FAIL: {table.problem}"))
            continue
        try:
            worst, beyond = table.worst(), table.misses()
        except GestepError as error:
            out.append((table, None, None, f"FAIL: {error}"))
            continue
        if abs(worst[4]) > measure.AGREEMENT_PCT:
            verdict = "listed miss" if table.key() in rows else "FAIL: not on the pending list"
        else:
            verdict = "FAIL: passes, but the pending list holds it" if table.key() in rows else "pass"
        out.append((table, worst, beyond, verdict))
    known = {table.key() for table in tables}
    return out, sorted(row for row in rows if row not in known)


def number(value, scale=1.0, digits=1):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def run(args):
    tables = check(args.limits, args.libs, args.cells_dir, args.netlists, args.work, args.jobs)
    rows = listed(args.pending) if args.pending else {}
    out, stale = verdicts(tables, rows)
    print(f"{'corner':<16} {'cell':<20} {'arc':<6} {'table':<16} {'slew ns':>8} {'load fF':>8} {'ngspice ps':>11} "
          f"{'Liberty ps':>11} {'error %':>8} {'beyond':>7}  verdict")
    for table, worst, beyond, verdict in out:
        slew, load, ngspice, liberty, error = worst or (None,) * 5
        print(f"{table.corner.name:<16} {table.cell:<20} {table.pin + '-' + table.output:<6} {table.kind:<16} "
              f"{number(slew, 1, 3):>8} {number(load, 1e3, 1):>8} {number(ngspice, 1e3):>11} "
              f"{number(liberty, 1e3):>11} {number(error, 1, 2):>8} {'-' if beyond is None else beyond:>7}  {verdict}")
    for row in stale:
        print(f"FAIL: the pending list holds {row}, which names no table of this check")
    count = {word: sum(verdict.startswith(word) for *_, verdict in out) for word in ("pass", "listed", "FAIL")}
    corners = len({table.corner.name for table in tables})
    print(f"between: {len(tables)} tables at {corners} corners, {count['pass']} pass, {count['listed']} listed "
          f"misses, {count['FAIL']} fail" + (f", {len(stale)} rows of the pending list name no table" if stale else ""))
    return 1 if count["FAIL"] or stale else 0
