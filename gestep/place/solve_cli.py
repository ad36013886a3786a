import time
from pathlib import Path

from gestep.errors import GestepError
from gestep.place import cpsat, solution, z3solve
from gestep.place.cell import CellModel, read_cell
from gestep.views.cdl import cell_names, each_cell, failures


def check_cell(short, cells_dir, layout_dir):
    """None when z3 confirms the committed solution, else the one-line reason."""
    cell = read_cell(cells_dir, short)
    path = Path(layout_dir) / f"gestep_{short}.py"
    values, objective = solution.read(path)
    model = CellModel(cell, metal2=solution.uses_metal2(values))
    return z3solve.check(model.model, values, objective, claimed=solution.status(path))


def compare_cell(short, cells_dir):
    model = CellModel(read_cell(cells_dir, short))
    started = time.process_time()
    ours = cpsat.solve(model.model)
    middle = time.process_time()
    theirs = z3solve.solve(model.model)
    ended = time.process_time()
    proof = {}
    verdict = z3solve.check(model.model, ours["values"], ours["objective"], stats=proof)
    checked = time.process_time()
    return {"cell": short, "variables": len(model.model.variables), "constraints": len(model.model.constraints),
            "devices": len(model.cell.fingers),
            "cpsat_status": ours["status"], "cpsat_objective": ours.get("objective"),
            "cpsat_conflicts": ours["conflicts"], "cpsat_cpu": middle - started,
            "z3_status": theirs["status"], "z3_objective": theirs["objective"],
            "z3_conflicts": theirs["conflicts"], "z3_cpu": ended - middle,
            "check": "confirms" if verdict is None else verdict, "check_conflicts": proof.get("conflicts", 0),
            "check_rlimit": proof.get("rlimit", 0), "check_cpu": checked - ended}


def run(args):
    if not args.all and not args.cells:
        raise GestepError("name a cell or give --all")
    cells = cell_names(args.cells_dir, None if args.all else args.cells)
    if args.check:
        def check(short):
            reason = check_cell(short, args.cells_dir, args.layout_dir)
            if reason:
                print(f"gestep_{short}: z3 check failed: {reason}", flush=True)
            else:
                print(f"gestep_{short}: z3 confirms the CP-SAT solution, feasible and optimal", flush=True)
            return reason

        reasons, broken = each_cell(cells, check)
        if broken:
            raise failures(broken, cells)
        return 1 if any(reasons.values()) else 0

    print(f"{'cell':<10} {'devices':>7} {'vars':>5} {'constraints':>11} | {'CP-SAT':<8} {'conflicts':>9} "
          f"{'cpu s':>6} | {'z3':<8} {'conflicts':>9} {'cpu s':>6} | {'check':<8} {'conflicts':>9} {'rlimit':>9} "
          f"{'cpu s':>6} | objectives")

    def compare(short):
        row = compare_cell(short, args.cells_dir)
        same = (row["cpsat_objective"] == row["z3_objective"] and row["z3_status"] == "optimal"
                and row["check"] == "confirms")
        print(f"{short:<10} {row['devices']:>7} {row['variables']:>5} {row['constraints']:>11} | "
              f"{row['cpsat_status']:<8} {row['cpsat_conflicts']:>9} {row['cpsat_cpu']:>6.2f} | "
              f"{row['z3_status']:<8} {row['z3_conflicts']:>9} {row['z3_cpu']:>6.2f} | "
              f"{row['check'][:8]:<8} {row['check_conflicts']:>9} {row['check_rlimit']:>9} {row['check_cpu']:>6.2f} | "
              f"{'equal' if same else 'differ'} ({row['cpsat_objective']} and {row['z3_objective']})", flush=True)
        return same

    results, broken = each_cell(cells, compare)
    if broken:
        raise failures(broken, cells)
    return 0 if all(results.values()) else 1
