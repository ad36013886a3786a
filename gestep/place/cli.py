import time
from pathlib import Path

from gestep.errors import GestepError
from gestep.place import cpsat, writer, z3solve
from gestep.place import solution
from gestep.place.cell import CellModel, read_cell
from gestep.views.cdl import cell_names


def place(short, cells_dir, out, solver="cpsat", check=False):
    cell = read_cell(cells_dir, short)
    hints = Path(cells_dir) / f"gestep_{short}.hints.toml"
    if hints.exists():
        raise GestepError(f"{hints} exists; hint files are not read yet, so {short} does not close")
    started = time.process_time()
    model = CellModel(cell)
    result = cpsat.solve(model.model)
    conflicts = result["conflicts"]
    metal2 = result["values"] is None
    if not metal2:
        # a Metal2 jumper costs more than any wire, so it can only win by saving a site
        wider = CellModel(cell, metal2=True)
        wider.model.add("fewer_sites", wider.sites, "<=", result["values"]["sites"] - 1)
        wider.model.objective = []
        proof = cpsat.solve(wider.model)
        conflicts += proof["conflicts"]
        metal2 = proof["values"] is not None
        if not metal2 and proof["reason"] != "INFEASIBLE":
            result["status"] = "feasible"
    if metal2:
        model = CellModel(cell, metal2=True)
        result = cpsat.solve(model.model)
        conflicts += result["conflicts"]
    result["cpu"] = time.process_time() - started
    row = {"cell": short, "status": result["status"], "conflicts": conflicts, "cpu": result["cpu"],
           "sites": None, "metal2": 0, "wire_um": None, "z3": "-",
           "size": f"{len(model.model.variables)}/{len(model.model.constraints)}"}
    if result["values"] is None:
        row["reason"] = f"CP-SAT: {result['reason']} after {conflicts} conflicts, with Metal2 jumpers offered"
        return row
    values = result["values"]
    row["sites"] = values["sites"]
    row["metal2"] = model.terms["metal2"].value(values)
    row["wire_um"] = model.terms["wire"].value(values) * model.t.grid / 1000
    text = writer.script(model, result, solver, short)
    path = writer.write(Path(out) / f"{cell.name}.py", text)
    print(f"wrote {path}", flush=True)
    if check:
        # z3 judges what was written, not what CP-SAT returned
        try:
            written, objective = solution.read(path)
            reason = z3solve.check(model.model, written, objective, claimed=solution.status(path))
        except GestepError as error:
            reason = str(error)
        row["z3"] = "fails" if reason else "confirms"
        if reason:
            row["reason"] = f"z3: {reason}"
    return row


def run(args):
    if not args.all and not args.cells:
        raise GestepError("name a cell or give --all")
    cells = cell_names(args.cells_dir, None if args.all else args.cells)
    rows = []
    for short in cells:
        if args.all or args.check:
            try:
                rows.append(place(short, args.cells_dir, args.out, args.solver, check=True))
            except Exception as error:
                # one broken cell must not hide the rest of the table
                text = str(error) if isinstance(error, GestepError) else f"{type(error).__name__}: {error}"
                rows.append({"cell": short, "status": "not closed", "conflicts": 0, "cpu": 0.0, "sites": None,
                             "metal2": None, "wire_um": None, "z3": "-", "reason": text})
        else:
            rows.append(place(short, args.cells_dir, args.out, args.solver))

    print(f"{'cell':<12} {'status':<11} {'conflicts':>9} {'sites':>5} {'metal2':>6} {'wire um':>8} {'cpu s':>6} "
          f"{'z3':<8} {'vars/constraints':>16}")
    for row in rows:
        sites = "-" if row["sites"] is None else row["sites"]
        wire = "-" if row["wire_um"] is None else f"{row['wire_um']:.2f}"
        metal2 = "-" if row["metal2"] is None else row["metal2"]
        print(f"{row['cell']:<12} {row['status']:<11} {row['conflicts']:>9} {sites:>5} {metal2:>6} {wire:>8} "
              f"{row['cpu']:>6.2f} {row['z3']:<8} {row.get('size', '-'):>16}")
    closed = [r for r in rows if r["status"] in ("optimal", "feasible") and r["z3"] != "fails"]
    print(f"closed {len(closed)} of {len(rows)}, {sum(r['cpu'] for r in rows):.2f} CPU-s in CP-SAT")
    listed = listed_misses(args.pending) if getattr(args, "pending", None) else {}
    misses = [r for r in rows if r not in closed]
    unlisted = []
    for row in misses:
        print(f"not closed: {row['cell']}: {row.get('reason', row['status'])}")
        # a listed cell must still have its layout; only the z3 verdict may be open
        if f"gestep_{row['cell']}" in listed and row["sites"] is not None:
            print(f"listed miss: {row['cell']}: {listed['gestep_' + row['cell']]}")
        else:
            unlisted.append(row)
    return 1 if unlisted else 0


def listed_misses(path):
    """Cells that the pending list holds as placer misses, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise GestepError(f"pending list {path} not found")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("plan:place:"):
            if len(words) < 2:
                raise GestepError(f"{path}: {words[0]} has no reason")
            found[words[0].removeprefix("plan:place:")] = words[1].strip()
    return found
