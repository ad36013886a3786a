import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gestep import logic
from gestep.char import liberty, measure, spice
from gestep.errors import GestepError
from gestep.netlist import cell_names, each_cell, failures
from gestep.views import lef

GENERATOR = "python -m gestep lib"


# windows of 1, 4, 16 and 64 times the 3.3 V one, for a corner with a widened slew index; at the 3.3 V
# corners only the first two, because the fall of gestep_ls_xlatch_1 (8.6 to 12.4 ns at the slow
# corner) outlasts the first window, and an output that has not settled in four times that fails the run
WINDOW_SCALES = (1, 4, 16, 64)
SCALES_AT_3V3 = 2


def arc_task(job):
    """One arc's tables, in the shortest window in which every point settles."""
    cell, corner, netlist, pin, output, sense, side, folder = job
    scales = WINDOW_SCALES if measure.index_scale(corner) > 1 else WINDOW_SCALES[:SCALES_AT_3V3]

    def attempt(scale):
        deck = measure.arc_deck(cell, corner, netlist, pin, output, sense, side, scale)
        return measure.arc_tables(spice.run(deck, folder, "arc"), cell, corner, sense)
    return measure.in_window(attempt, scales, f"{cell.name} {pin} to {output} at {corner.name}")


def leakage_task(job):
    cell, corner, netlist, states, folder = job
    deck = measure.leakage_deck(cell, corner, netlist, states)
    values = spice.run(deck, folder, "leakage")
    return measure.leakage_power(values, cell, corner, len(states))


def combine(tables):
    """Elementwise worst of the side states: the slowest delay and slew, the largest energy."""
    out = {}
    for name in tables[0]:
        rows, columns = len(tables[0][name]), len(tables[0][name][0])
        if name.startswith("cin"):
            out[name] = [[sum(t[name][i][j] for t in tables) / len(tables) for j in range(columns)]
                         for i in range(rows)]
        else:
            out[name] = [[max(t[name][i][j] for t in tables) for j in range(columns)] for i in range(rows)]
    return out


def mean(rows):
    values = [v for row in rows for v in row]
    return sum(values) / len(values)


def characterise(corners, cells, areas, netlists, out, work, jobs, executor=ProcessPoolExecutor, arc=arc_task,
                 leakage=leakage_task):
    started = time.time()

    # a corner without the input level of a shifter stops the run before any deck is written
    for corner in corners:
        for cell in cells:
            measure.input_high(cell, corner)

    # one group per corner and cell, its leakage run after its arcs
    groups, arc_keys, leak_keys = [], [], []
    for corner in corners:
        for cell in cells:
            netlist = Path(netlists) / f"{cell.name}.spice"
            if not cell.outputs:
                continue
            calls = []
            for pin, output, sense, sides in cell.arcs():
                for index, side in enumerate(sides):
                    folder = Path(work) / corner.name / cell.name / f"{pin}_{output}_{index}"
                    calls.append((arc, (cell, corner, netlist, pin, output, sense, side, folder)))
                    arc_keys.append((corner.name, cell.name, pin, output, sense))
            states = cell.states()
            folder = Path(work) / corner.name / cell.name / "leakage"
            calls.append((leakage, (cell, corner, netlist, states, folder)))
            leak_keys.append(((corner.name, cell.name), states))
            groups.append(((corner.name, cell.name), calls))

    def finished(key, _):
        print(f"{key[0]} {key[1]}: done", flush=True)

    with executor(max_workers=jobs) as pool:
        done = spice.run_groups(pool, groups, jobs, finished)
    arc_results = list(zip(arc_keys, [tables for key, _ in groups for tables in done[key][:-1]]))
    leak_results = [(key, states, done[key][-1]) for key, states in leak_keys]

    written = []
    for corner in corners:
        results = {}
        for (corner_name, cell_name, pin, output, sense), tables in arc_results:
            if corner_name != corner.name:
                continue
            entry = results.setdefault(cell_name, {"arcs": {}, "cin": {}})
            entry["arcs"].setdefault((pin, output, sense), []).append(tables)
        for (corner_name, cell_name), states, powers in leak_results:
            if corner_name == corner.name:
                results.setdefault(cell_name, {"arcs": {}, "cin": {}})["leakage"] = list(zip(states, powers))
        for cell_name, entry in results.items():
            arcs = []
            cin = {}
            for (pin, output, sense), all_tables in entry["arcs"].items():
                tables = combine(all_tables)
                arcs.append((pin, output, sense, tables))
                cin.setdefault(pin, []).append((mean(tables["cin_rise"]), mean(tables["cin_fall"])))
            entry["arcs"] = arcs
            entry["cin"] = {pin: (sum(r for r, _ in v) / len(v), sum(f for _, f in v) / len(v))
                            for pin, v in cin.items()}
        text = liberty.write(corner, cells, results, areas, GENERATOR)
        path = Path(out) / corner.name / f"gestep_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return written, cpu, time.time() - started, sum(len(calls) for _, calls in groups)


def run(args):
    spice.ready()
    corners = spice.corners(args.limits)
    if args.corner:
        unknown = set(args.corner) - {c.name for c in corners}
        if unknown:
            raise GestepError(f"unknown corner {sorted(unknown)[0]}; {args.limits} holds "
                              f"{', '.join(c.name for c in corners)}")
        corners = [c for c in corners if c.name in args.corner]
    # a configuration with its own [library] cells, such as the standby one, names its cells
    listed = spice.read_table(args.limits).get("library", {}).get("cells")
    if not args.cells and listed:
        args.cells = list(listed)
    names = cell_names(args.cells_dir, args.cells)

    def read(short):
        path = Path(args.cells_dir) / f"gestep_{short}.cdl"
        cell = logic.read_cell(path)
        if cell.name != f"gestep_{short}":
            raise GestepError(f"{path} defines {cell.name}, expected gestep_{short}")
        netlist = Path(args.netlists) / f"{cell.name}.spice"
        if not netlist.exists():
            raise GestepError(f"no extracted netlist {netlist}; run signoff extract first")
        width, height = lef.size(args.lef_dir, cell.name)
        return cell, float(width * height)

    good, failed = each_cell(names, read)
    cells = [cell for cell, _ in good.values()]
    areas = {cell.name: area for cell, area in good.values()}
    if cells:
        written, cpu, wall, count = characterise(corners, cells, areas, args.netlists, args.out, args.work, args.jobs)
        for path in written:
            print(f"wrote {path}")
        print(f"characterised {len(cells)} cells at {len(corners)} corners in {count} ngspice runs: "
              f"{cpu / 60:.2f} CPU-minutes, {wall:.1f} s wall on {args.jobs} workers")
    if failed:
        raise failures(failed, names)
