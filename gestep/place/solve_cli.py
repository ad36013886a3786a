import time
from pathlib import Path

from gestep.errors import GestepError
from gestep.netlist import cell_names, each_cell, failures
from gestep.place import cpsat, single, solution, z3solve
from gestep.place.cli import hints, listed_misses
from gestep.place.netlist import read_cell
from gestep.place.placement import PlacementModel


def check_cell(short, cells_dir, layout_dir, stats=None):
    """None when z3 confirms the committed layout script, else the one-line reason."""
    cell = read_cell(cells_dir, short)
    path = Path(layout_dir) / f"gestep_{short}.py"
    hint = hints(cells_dir, short)
    if hint:
        return single.check_script(cell, path, stats, hint.sites)
    layout = solution.read(path)
    try:
        return z3solve.check(cell, layout, stats=stats)
    except cpsat.Interrupted:
        raise
    except GestepError as error:
        raise type(error)(f"{path}: {error}") from None


def compare_cell(short, cells_dir):
    """Both solvers on the placement model alone, from scratch."""
    model = PlacementModel(read_cell(cells_dir, short))
    started = time.process_time()
    ours = cpsat.solve(model.model)
    middle = time.process_time()
    theirs = z3solve.solve(model.model)
    ended = time.process_time()
    return {"cell": short, "variables": len(model.model.variables), "constraints": len(model.model.constraints),
            "devices": len(model.cell.fingers),
            "cpsat_status": ours["status"], "cpsat_objective": ours.get("objective"),
            "cpsat_conflicts": ours["conflicts"], "cpsat_cpu": middle - started,
            "z3_status": theirs["status"], "z3_objective": theirs["objective"],
            "z3_conflicts": theirs["conflicts"], "z3_cpu": ended - middle}


def run(args):
    if not args.all and not args.cells:
        raise GestepError("name a cell or give --all")
    cells = cell_names(args.cells_dir, None if args.all else args.cells)
    if args.check:
        listed = listed_misses(args.pending) if args.pending else {}

        def check(short):
            key = f"gestep_{short}"
            try:
                reason = check_cell(short, args.cells_dir, args.layout_dir)
                still_open = bool(reason) and z3solve.optimum_open(reason)
            except z3solve.Undecided as error:
                if key not in listed:
                    raise
                reason, still_open = str(error), True
            # an open proof or optimum passes only while the pending list holds the cell; a violation never does
            if still_open and key in listed:
                print(f"{key}: z3 check open: {reason}", flush=True)
                print(f"listed miss: {short}: {listed[key]}", flush=True)
                return None
            if reason:
                print(f"gestep_{short}: z3 check failed: {reason}", flush=True)
            else:
                print(f"gestep_{short}: z3 confirms the layout script: constraints, cuts, placement and routing",
                      flush=True)
            return reason

        reasons, broken = each_cell(cells, check)
        if broken:
            raise failures(broken, cells)
        return 1 if any(reasons.values()) else 0

    print(f"{'cell':<10} {'devices':>7} {'vars':>5} {'constraints':>11} | {'CP-SAT':<8} {'conflicts':>9} "
          f"{'cpu s':>6} | {'z3':<8} {'conflicts':>9} {'cpu s':>6} | placement objectives")

    def compare(short):
        row = compare_cell(short, args.cells_dir)
        same = row["cpsat_objective"] == row["z3_objective"] and row["z3_status"] == "optimal"
        print(f"{short:<10} {row['devices']:>7} {row['variables']:>5} {row['constraints']:>11} | "
              f"{row['cpsat_status']:<8} {row['cpsat_conflicts']:>9} {row['cpsat_cpu']:>6.2f} | "
              f"{row['z3_status']:<8} {row['z3_conflicts']:>9} {row['z3_cpu']:>6.2f} | "
              f"{'equal' if same else 'differ'} ({row['cpsat_objective']} and {row['z3_objective']})", flush=True)
        return same

    results, broken = each_cell(cells, compare)
    if broken:
        raise failures(broken, cells)
    return 0 if all(results.values()) else 1
