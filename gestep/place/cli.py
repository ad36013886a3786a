import errno
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gestep.errors import GestepError
from gestep.netlist import cell_names
from gestep.place import cpsat, loop, single, solution, writer, z3solve
from gestep.place.netlist import read_cell


def heavy(stats, rlimit=z3solve.RLIMIT):
    """Proofs whose largest query used more than a quarter of its rlimit."""
    return [proof for proof in z3solve.PROOFS if stats.get(proof, {}).get("most", 0) > rlimit // 4]


@dataclass
class Hint:
    path: Path
    sites: int | None = None

    def __str__(self):
        return str(self.path)


def hints(cells_dir, short):
    """The cell's hint file, which asks for the first release's single model and may widen its width bound."""
    path = Path(cells_dir) / f"gestep_{short}.hints.toml"
    if not path.exists():
        return None
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GestepError(f"{path} is garbled: {error}") from None
    if found.get("model") != "single" or set(found) - {"model", "sites"}:
        raise GestepError(f"{path} must hold model = \"single\" and at most sites = N; it holds {sorted(found)}")
    sites = found.get("sites")
    if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites < 1):
        raise GestepError(f"{path}: sites must be a whole number of at least 1, not {sites!r}")
    return Hint(path, sites)


def place(short, cells_dir, out, solver="cpsat", check=False, limit=None):
    cell = read_cell(cells_dir, short)
    hint = hints(cells_dir, short)
    if hint:
        row = single.place(cell, short, solver, hint.sites)
        row.update(rlimit={}, z3_cpu=0.0, hint=True)
        if row["sites"] is None:
            return row
        row["reason"] = f"placed by the single model, as {hint} asks"
        text = row.pop("text")
        proofs = lambda draft, stats: single.check_script(cell, draft, stats, hint.sites)
    else:
        result = loop.place(cell, limit=limit or loop.LIMIT)
        pm = result.placement_model
        row = {"cell": short, "status": result.status, "loops": result.count, "conflicts": result.conflicts,
               "cpu": result.cpu, "sites": None, "metal2": None, "wire_um": None, "z3": "-", "z3_cpu": 0.0,
               "rlimit": {}, "size": f"{len(pm.model.variables)}/{len(pm.model.constraints)}"}
        if result.placement_values is None:
            row["reason"] = result.reason
            return row
        if result.limit_reached:
            row["status"] = "limit"
            row["reason"] = f"{result.reason}; the best jumper layout is written"
        rm = result.routing_model
        values = result.routing_values
        row["sites"] = result.placement_values["sites"]
        row["metal2"] = rm.terms["metal2"].value(values) if rm.jump else 0
        row["wire_um"] = rm.terms["wire"].value(values) * rm.t.grid / 1000
        row["size"] += f" {len(rm.model.variables)}/{len(rm.model.constraints)}"
        text = writer.script(result, solver, short)
        proofs = lambda draft, stats: z3solve.check(cell, solution.read(draft), stats=stats)

    # the script is checked and only then put in place, so that an interrupt leaves no partial file
    path = Path(out) / f"{cell.name}.py"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        draft = path.with_name(f".{path.name}.draft")
        draft.write_text(text)
    except OSError as error:
        raise GestepError(f"cannot write {path.parent}: {error.strerror}") from None
    try:
        if check:
            # z3 judges what was written, not what CP-SAT returned
            started = time.process_time()
            stats = {}
            with z3solve.guarded():
                undecided = False
                try:
                    reason = proofs(draft, stats)
                except cpsat.Interrupted:
                    raise
                except GestepError as error:
                    reason = str(error)
                    undecided = isinstance(error, z3solve.Undecided)
            row["z3_cpu"] = time.process_time() - started
            row["rlimit"] = {proof: stats.get(proof, {}).get("most", 0) for proof in z3solve.PROOFS}
            if undecided:
                row["z3"] = "undecided"
            elif reason:
                row["z3"] = "open" if z3solve.optimum_open(reason) else "fails"
            else:
                row["z3"] = "confirms"
            if reason:
                row["reason"] = f"z3: {reason}"
            elif heavy(stats) and not hint:
                row["z3"] = "heavy"
                row["reason"] = (f"z3: the {', '.join(heavy(stats))} proof used more than a quarter of its "
                                 f"rlimit of {z3solve.RLIMIT}")
        os.replace(draft, path)
    finally:
        draft.unlink(missing_ok=True)
    print(f"wrote {path}", flush=True)
    return row


def run(args):
    if not args.all and not args.cells:
        raise GestepError("name a cell or give --all")
    cells = cell_names(args.cells_dir, None if args.all else args.cells)
    listed = listed_misses(args.pending) if getattr(args, "pending", None) else {}
    writable(args.out)
    rows = []
    for short in cells:
        if args.all or args.check:
            try:
                rows.append(place(short, args.cells_dir, args.out, args.solver, check=True, limit=args.limit))
            except cpsat.Interrupted:
                raise
            except Exception as error:
                # one broken cell must not hide the rest of the table
                text = str(error) if isinstance(error, GestepError) else f"{type(error).__name__}: {error}"
                rows.append({"cell": short, "status": "open", "loops": 0, "conflicts": 0, "cpu": 0.0,
                             "sites": None, "metal2": None, "wire_um": None, "z3": "-", "z3_cpu": 0.0,
                             "rlimit": {}, "reason": text})
        else:
            rows.append(place(short, args.cells_dir, args.out, args.solver, limit=args.limit))

    print(f"{'cell':<12} {'status':<10} {'loops':>5} {'conflicts':>9} {'sites':>5} {'metal2':>6} {'wire um':>8} "
          f"{'cpu s':>7} {'z3':<8} {'z3 cpu s':>8} {'rlimit M (constraints cuts placement routing)':<46} "
          f"vars/constraints")
    for row in rows:
        sites = "-" if row["sites"] is None else row["sites"]
        wire = "-" if row["wire_um"] is None else f"{row['wire_um']:.2f}"
        metal2 = "-" if row["metal2"] is None else row["metal2"]
        spend = " ".join(f"{row['rlimit'].get(proof, 0) / 1e6:.2f}" for proof in z3solve.PROOFS) \
            if row["rlimit"] else "-"
        status = "open" if row["status"] == "not closed" else row["status"]
        print(f"{row['cell']:<12} {status:<10} {row['loops']:>5} {row['conflicts']:>9} {sites:>5} "
              f"{metal2:>6} {wire:>8} {row['cpu']:>7.2f} {row['z3']:<8} {row['z3_cpu']:>8.2f} {spend:<46} "
              f"{row.get('size', '-')}", flush=True)
    closed = [r for r in rows if r["status"] == "optimal" and r["z3"] in ("confirms", "-") and not r.get("hint")]
    print(f"closed {len(closed)} of {len(rows)}, {sum(r['cpu'] for r in rows):.2f} CPU-s in CP-SAT, "
          f"{sum(r['z3_cpu'] for r in rows):.2f} CPU-s in z3")
    unlisted = []
    for row in rows:
        if row in closed:
            continue
        print(f"not closed: {row['cell']}: {row.get('reason', row['status'])}")
        # a listed cell must still have a layout that holds; only the proof or the optimum may be open
        if f"gestep_{row['cell']}" in listed and row["sites"] is not None and row["z3"] != "fails":
            print(f"listed miss: {row['cell']}: {listed['gestep_' + row['cell']]}")
        else:
            unlisted.append(row)
    return 1 if unlisted else 0


def writable(folder):
    """Stop before any solving when the scripts could not be written; nothing is created here."""
    existing = Path(folder).absolute()
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir():
        raise GestepError(f"cannot write {folder}: {existing} is not a folder")
    if not os.access(existing, os.W_OK):
        code = errno.EROFS if os.statvfs(existing).f_flag & os.ST_RDONLY else errno.EACCES
        raise GestepError(f"cannot write {folder}: {os.strerror(code)}")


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
