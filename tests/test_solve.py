import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import z3

from gestep.errors import GestepError
from gestep.place import cpsat, solution, z3solve
from gestep.place.model import Linear, lin
from gestep.place.netlist import read_cell
from gestep.place.placement import PlacementModel
from gestep.place.routing import RoutingModel

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["fill_1", "inv_1", "nand2_1", "tap", "tie"]
CONFIRMS = "z3 confirms the layout script: constraints, cuts, placement and routing"


def gestep(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "gestep", *map(str, args)], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


def check_cli(short, layout_dir):
    return gestep("solve", short, "--solver", "z3", "--check", "--layout-dir", layout_dir)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    """Layout scripts of the five cells, placed afresh."""
    out = tmp_path_factory.mktemp("layout")
    placed = gestep("place", *CELLS, "--out", out)
    assert placed.returncode == 0, placed.stdout + placed.stderr
    return out


@pytest.fixture(scope="module")
def stopped(tmp_path_factory):
    """nand2_1 from a loop stopped after its first placement, which only routes with a jumper."""
    out = tmp_path_factory.mktemp("stopped")
    placed = gestep("place", "nand2_1", "--limit", 1, "--out", out)
    assert placed.returncode == 1, placed.stdout + placed.stderr
    assert "the loop stopped at its limit of 1 placements; the best jumper layout is written" in placed.stdout
    return out / "gestep_nand2_1.py"


def cell_of(short):
    return read_cell(ROOT / "cells", short)


def script(directory, short):
    return Path(directory) / f"gestep_{short}.py"


def read(directory, short):
    return solution.read(script(directory, short))


def split(short, values):
    """The placement model with the values of both models, and the routing model of that placement."""
    pm = PlacementModel(cell_of(short))
    placement = {name: value for name, value in values.items() if name in pm.model.variables}
    routing = {name: value for name, value in values.items() if name not in pm.model.variables}
    return pm, placement, RoutingModel(pm.cell, pm.placement(placement)), routing


def rewrite(source, directory, objective=None, cuts=None, swap=None):
    """A copy of a layout script with parts of its solution block replaced; cuts are lines of text."""
    text = Path(source).read_text()
    if objective is not None:
        text = re.sub(r"OBJECTIVE = \[.*?\]", lambda _: f"OBJECTIVE = {objective}", text, count=1)
    if cuts is not None:
        block = "CUTS = [\n" + "".join(f"    {cut},\n" for cut in cuts) + "]"
        text = re.sub(r"CUTS = \[.*?\n\]", lambda _: block, text, count=1, flags=re.S)
    if swap is not None:
        assert swap[0] in text, swap[0]
        text = text.replace(*swap)
    path = Path(directory) / Path(source).name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def one_error(result, line, short):
    """The CLI fails with one line that names the fault, and the closing count of failed cells."""
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: gestep_{short}: {line}", f"error: 1 of 1 cells failed: {short}"]


# generated solutions

@pytest.mark.parametrize("short", CELLS)
def test_generated_solutions_pass(layout, short):
    assert z3solve.check(cell_of(short), read(layout, short)) is None


def test_cli_confirms_the_generated_scripts(layout):
    result = gestep("solve", *CELLS, "--solver", "z3", "--check", "--layout-dir", layout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"gestep_{short}: {CONFIRMS}" for short in CELLS]


def test_cli_fails_in_one_line(layout, tmp_path):
    scores = read(layout, "inv_1")["objective"]
    claimed = [scores[0], scores[1] + 1]
    rewrite(script(layout, "inv_1"), tmp_path, objective=claimed)
    result = check_cli("inv_1", tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"gestep_inv_1: z3 check failed: the solution scores {scores}, not the {claimed} that its header claims"]
    assert result.stderr == ""


# constraints proof

@pytest.mark.parametrize("end", ["lo", "hi"])
def test_metal2_landing_just_past_its_range(layout, end):
    found = read(layout, "nand2_1")
    _, _, rm, _ = split("nand2_1", found["values"])
    var = rm.model.variables["m2_Y"]
    found["values"]["m2_Y"] = var.lo - 1 if end == "lo" else var.hi + 1
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason == f"variable m2_Y = {found['values']['m2_Y']} lies outside {var.lo}..{var.hi}"


@pytest.mark.parametrize("end", ["lo", "hi"])
def test_width_just_past_its_range(layout, end):
    found = read(layout, "inv_1")
    var = PlacementModel(cell_of("inv_1")).model.variables["sites"]
    found["values"]["sites"] = var.lo - 1 if end == "lo" else var.hi + 1
    reason = z3solve.check(cell_of("inv_1"), found)
    assert reason == f"variable sites = {found['values']['sites']} lies outside {var.lo}..{var.hi}"


def squeezed(layout, distance):
    """tie with GH and LO on track 6, LO starting this far past the end of GH; all else stays legal."""
    found = read(layout, "tie")
    _, placement, rm, _ = split("tie", found["values"])
    left, right = rm.trunks["GH"][0], rm.trunks["LO"][0]
    pair = next(c for c in rm.model.constraints
                if c.group == "m1_b_trunk" and {left["on"][6], right["on"][6]} <= set(c.linear.terms))
    guards = set(pair.linear.terms) - {left["on"][6], right["on"][6]}
    before = next(c.when[0][0] for c in rm.model.constraints if c.group == "m1_b_trunk" and c.when
                  and set(c.linear.terms) == {right["lo"], left["hi"]})
    model = rm.model.copy()
    model.constraints = [c for c in model.constraints
                         if not guards & (set(c.linear.terms) | {var for var, _ in c.when})]
    model.add("test", lin(left["on"][6]), "==", 1)
    model.add("test", lin(right["on"][6]), "==", 1)
    model.add("test", lin(right["lo"]) - lin(left["hi"]), "==", distance)
    routed = cpsat.solve(model)
    assert routed["values"] is not None, routed.get("reason")
    routing = dict(routed["values"])
    for guard in guards:
        routing[guard.name] = int(guard == before)
    found["values"] = {**placement, **routing}
    found["objective"] = None
    return rm, routing, found


def test_two_nets_one_grid_step_too_close_on_a_track(layout):
    _, _, rm, _ = split("tie", read(layout, "tie")["values"])
    gap = 2 * (rm.grid(rm.t.rule("M1.a")) // 2) + rm.rule("M1.b")
    rm, routing, _ = squeezed(layout, gap)
    assert z3solve.holds(rm.model, routing) is None
    _, _, found = squeezed(layout, gap - 1)
    assert z3solve.check(cell_of("tie"), found) == "constraint group m1_b_trunk is violated"


def test_claimed_objective_must_match_for_both_scores(layout):
    found = read(layout, "inv_1")
    scores = list(found["objective"])
    for index in (0, 1):
        for step in (1, -1):
            claimed = list(scores)
            claimed[index] += step
            found["objective"] = claimed
            reason = z3solve.check(cell_of("inv_1"), found)
            assert reason == f"the solution scores {scores}, not the {claimed} that its header claims"


# routing proof

@pytest.mark.parametrize("status", ["optimal", "feasible"])
def test_next_best_routing_fails_on_the_routing_proof(layout, status):
    """The least legal step above the optimum holds every constraint, so only the routing proof catches it."""
    found = read(layout, "nand2_1")
    pm, placement, rm, routing = split("nand2_1", found["values"])
    best = rm.model.objective_value(routing)
    total = sum((linear * weight for _, weight, linear in rm.model.objective), Linear({}))
    model = rm.model.copy()
    model.add("test", total, ">=", best + 1)
    worse = cpsat.solve(model)
    assert worse["status"] == "optimal"
    assert worse["objective"] > best
    assert z3solve.holds(pm.model, placement) is None
    assert z3solve.holds(rm.model, worse["values"]) is None
    found["values"] = {**placement, **worse["values"]}
    found["objective"] = [found["objective"][0], worse["objective"]]
    found["status"] = status
    reason = z3solve.check(cell_of("nand2_1"), found)
    match = re.fullmatch(r"z3 finds a routing of this placement that scores (\d+), against (\d+) for this one",
                         reason or "")
    assert match, reason
    assert int(match[1]) <= worse["objective"] == int(match[2])


# cuts proof

def test_own_placement_as_a_cut_routes_in_metal1(layout):
    found = read(layout, "nand2_1")
    pm, placement, _, _ = split("nand2_1", found["values"])
    assert found["cuts"][0][1] == "Metal1" and len(found["cuts"]) == 1
    found["cuts"].append((pm.record(placement), "Metal1"))
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason is not None and reason.startswith("cut 2 routes (Metal1) "), reason


def test_jumper_layout_with_a_cut_that_routes_in_metal1(layout, stopped):
    found = solution.read(stopped)
    pm, placement, _, _ = split("nand2_1", read(layout, "nand2_1")["values"])
    found["cuts"].append((pm.record(placement), "Metal1"))
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason is not None and reason.startswith("cut 2 routes (Metal1) "), reason


@pytest.mark.parametrize("cut", ["({record}, 'metal1')", "({record}, None)", "({{}}, 'Metal1')",
                                 "({record}, 'Metal1', None)"])
def test_garbled_cut(layout, tmp_path, cut):
    record = repr(read(layout, "nand2_1")["cuts"][0][0])
    path = rewrite(script(layout, "nand2_1"), tmp_path, cuts=[cut.format(record=record)])
    with pytest.raises(GestepError) as error:
        solution.read(path)
    assert str(error.value) == f"{path}: cut 1 is garbled"
    one_error(check_cli("nand2_1", tmp_path), f"{path}: cut 1 is garbled", "nand2_1")


def test_cut_naming_an_unknown_variable(layout, tmp_path):
    found = read(layout, "nand2_1")
    record, mode = found["cuts"][0]
    assert "sp_n_0" in record
    record = {**record, "sp_n_1": 0}
    words = "cut 1 names sp_n_1, which is not in the placement model"
    with pytest.raises(GestepError) as error:
        z3solve.check(cell_of("nand2_1"), {**found, "cuts": [(record, mode)]})
    assert str(error.value) == words
    path = rewrite(script(layout, "nand2_1"), tmp_path, cuts=[repr((record, mode))])
    one_error(check_cli("nand2_1", tmp_path), f"{path}: {words}", "nand2_1")


@pytest.mark.parametrize("drop", [["a_n_MN1_1"], ["a_n_MN1_1", "a_n_MN2_0"]])
def test_cut_that_leaves_a_slot_empty(layout, tmp_path, drop):
    found = read(layout, "nand2_1")
    record, mode = found["cuts"][0]
    assert all(name in record for name in drop)
    record = {name: value for name, value in record.items() if name not in drop}
    path = rewrite(script(layout, "nand2_1"), tmp_path, cuts=[repr((record, mode))])
    one_error(check_cli("nand2_1", tmp_path),
              f"{path}: cut 1 does not put every finger of the n row in a slot of its own", "nand2_1")


# placement proof

def spaced(layout):
    """nand2_1 in its own order with one more grid step of spacer in the n row, placed and routed anew."""
    found = read(layout, "nand2_1")
    pm, placement, _, _ = split("nand2_1", found["values"])
    record = pm.record(placement)
    model = PlacementModel(pm.cell)
    model.fix(record)
    model.model.add("test", lin(model.model.variables["sp_n_0"]), "==", placement["sp_n_0"] + 1)
    placed = cpsat.solve(model.model, tie_breaks=model.tie_breaks)
    assert placed["status"] == "optimal"
    wider = {name: placed["values"][name] for name in model.base_names}
    routed = cpsat.solve(RoutingModel(pm.cell, model.placement(wider)).model)
    assert routed["values"] is not None, routed.get("reason")
    found["values"] = {**wider, **routed["values"]}
    found["objective"] = None
    return found, record


def test_one_spacer_step_worse_is_found(layout):
    found, _ = spaced(layout)
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason == "z3 finds a placement outside the cuts that is lower than this one"


def test_one_spacer_step_worse_with_its_order_cut(layout):
    found, record = spaced(layout)
    found["cuts"].append((record, "Metal1"))
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason is not None and reason.startswith("cut 2 routes (Metal1) "), reason


def test_dropped_cut_is_found(layout):
    """nand2_1 tried one placement of its width before the chosen one; without that cut, proof 3 must see it."""
    found = read(layout, "nand2_1")
    assert len(found["cuts"]) == 1
    found["cuts"] = []
    reason = z3solve.check(cell_of("nand2_1"), found)
    caught = reason is not None and reason.startswith("z3 finds a placement outside the cuts ")
    # Listed miss: the dropped cut ties the chosen placement in width, Activ and spacers, the only terms
    # that the placement proof asks about, so the check passes (plan:placer:tie_proof). This assertion
    # fails once the proof sees the tie, and then the pending row goes.
    assert not caught, "the dropped cut is found now; take plan:placer:tie_proof off the pending list"
    print("listed miss: plan:placer:tie_proof: a dropped cut that ties on the proven terms passes the check")


def test_jumper_layout_of_a_loop_stopped_one_placement_early(stopped):
    """The first placement routes only with a jumper; the second, as wide and as long in Activ, routes in Metal1."""
    found = solution.read(stopped)
    assert solution.uses_metal2(found["values"]) and found["status"] == "feasible"
    reason = z3solve.check(cell_of("nand2_1"), found)
    assert reason is not None and reason.startswith("z3 finds a placement outside the cuts "), reason


# malformed scripts

@pytest.mark.parametrize("value, words", [("3.0", "SOLUTION entry 'sites' = 3.0 is garbled"),
                                          ("three", "SOLUTION is garbled")])
def test_garbled_solution_block(layout, tmp_path, value, words):
    assert read(layout, "inv_1")["values"]["sites"] == 3
    path = rewrite(script(layout, "inv_1"), tmp_path, swap=("    'sites': 3,", f"    'sites': {value},"))
    with pytest.raises(GestepError) as error:
        solution.read(path)
    assert str(error.value) == f"{path}: {words}"
    one_error(check_cli("inv_1", tmp_path), f"{path}: {words}", "inv_1")


@pytest.mark.parametrize("names, first", [(("gx_n_0", "cl_n_0"), "cl_n_0"), (("cl_n_0", "gx_n_0"), "cl_n_0"),
                                          (("on_Y_7", "lo_Y"), "lo_Y"), (("lo_Y", "on_Y_7"), "lo_Y")])
def test_solution_with_missing_variables(layout, names, first):
    found = read(layout, "inv_1")
    for name in names:
        del found["values"][name]
    with pytest.raises(GestepError) as error:
        z3solve.check(cell_of("inv_1"), found)
    assert str(error.value) == f"the solution block lacks 2 variables, first {first}"


@pytest.mark.parametrize("names", [("on_Y_8", "gx_n_1"), ("gx_n_1", "on_Y_8")])
def test_solution_with_unknown_variables(layout, names):
    found = read(layout, "inv_1")
    assert {"on_Y_7", "gx_n_0"} <= set(found["values"])
    for name in names:
        found["values"][name] = 0
    with pytest.raises(GestepError) as error:
        z3solve.check(cell_of("inv_1"), found)
    assert str(error.value) == "the solution block names gx_n_1, which is not in either model"


def test_missing_layout_script(tmp_path):
    path = script(tmp_path, "inv_1")
    one_error(check_cli("inv_1", tmp_path), f"no layout script {path}; run python -m gestep place first", "inv_1")


@pytest.mark.parametrize("swap, words", [(("STATUS = 'optimal'", "STATUS = 'Optimal'"),
                                          "{path}: STATUS 'Optimal' is neither optimal nor feasible"),
                                         (("STATUS = 'optimal'\n", ""), "{path} has no STATUS in its solution block")])
def test_status_garbled_or_missing(layout, tmp_path, swap, words):
    path = rewrite(script(layout, "inv_1"), tmp_path, swap=swap)
    line = words.format(path=path)
    with pytest.raises(GestepError) as error:
        solution.read(path)
    assert str(error.value) == line
    one_error(check_cli("inv_1", tmp_path), line, "inv_1")


def test_check_refuses_a_garbled_status(layout):
    found = read(layout, "inv_1")
    found["status"] = "Optimal"
    with pytest.raises(GestepError, match="^STATUS 'Optimal' is neither optimal nor feasible$"):
        z3solve.check(cell_of("inv_1"), found)


# resource limits

@pytest.mark.parametrize("short, what", [("nand2_1", "(cut 1|a cut placement)"), ("inv_1", "the placement optimum")])
def test_undecided_proof_fails(layout, short, what):
    with pytest.raises(z3solve.Undecided, match=f"^z3 did not decide {what} within rlimit 1000: "):
        z3solve.check(cell_of(short), read(layout, short), rlimit=1000)


def pending_check(tmp_path, monkeypatch, capsys, verdict, rows, *cells):
    """solve --check --pending, with each cell's z3 check replaced by verdict."""
    from gestep import cli
    from gestep.place import solve_cli

    def check_cell(short, *args, **settings):
        if isinstance(verdict, Exception):
            raise verdict
        return verdict

    monkeypatch.setattr(solve_cli, "check_cell", check_cell)
    argv = ["solve", *cells, "--check"]
    if rows is not None:
        pending = tmp_path / "pending"
        pending.write_text(rows)
        argv += ["--pending", str(pending)]
    code = cli.main(argv)
    captured = capsys.readouterr()
    return code, captured.out + captured.err


UNDECIDED = z3solve.Undecided("z3 did not decide optimality within rlimit 1000: canceled")
LISTED = "plan:place:gestep_nand2_1   its proof is open in this test\n"


@pytest.mark.parametrize("verdict", [UNDECIDED, "z3 finds a solution that scores 5, below the 6 of this one"])
def test_listed_open_proof_passes_solve(tmp_path, monkeypatch, capsys, verdict):
    code, text = pending_check(tmp_path, monkeypatch, capsys, verdict, LISTED, "nand2_1")
    assert code == 0, text
    assert "listed miss: nand2_1: its proof is open in this test" in text


@pytest.mark.parametrize("verdict, rows, cells", [
    (UNDECIDED, LISTED, ("inv_1",)),
    (UNDECIDED, LISTED, ("nand2_1", "inv_1")),
    (UNDECIDED, LISTED, ("inv_1", "nand2_1")),
    (UNDECIDED, None, ("nand2_1",)),
    ("constraint group coverage is violated", LISTED, ("nand2_1",)),
    ("the solution scores [5, 0], not the [4, 0] that its header claims", LISTED, ("nand2_1",)),
])
def test_solve_fails_what_the_pending_list_does_not_hold(tmp_path, monkeypatch, capsys, verdict, rows, cells):
    """An unlisted cell, or a listed one whose check finds a violation, still fails."""
    code, text = pending_check(tmp_path, monkeypatch, capsys, verdict, rows, *cells)
    assert code == 1, text


def test_shipped_wilson_is_a_listed_miss_of_make_z3():
    """make z3 on the shipped tree: the shifter's undecided proof passes through its pending row alone."""
    result = gestep("solve", "ls_wilson_1", "--solver", "z3", "--check", "--pending", "signoff/pending")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gestep_ls_wilson_1: z3 check open: z3 did not decide" in result.stdout
    assert "listed miss: ls_wilson_1: placed by the first release's single model" in result.stdout


@pytest.mark.parametrize("rows, words", [(None, "not found"), ("plan:place:gestep_nand2_1\n", "has no reason")])
def test_solve_pending_list_missing_or_garbled(tmp_path, monkeypatch, capsys, rows, words):
    from gestep import cli
    pending = tmp_path / "pending"
    if rows is not None:
        pending.write_text(rows)
    assert cli.main(["solve", "nand2_1", "--check", "--pending", str(pending)]) == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("spends", [(700, 300), (300, 700)])
def test_heaviest_query_is_kept_in_either_order(monkeypatch, spends):
    counts = iter(spends)
    monkeypatch.setattr(z3solve, "statistics", lambda solver: {"conflicts": 1, "rlimit": next(counts)})
    stats = {}
    for _ in spends:
        assert z3solve.decide(z3.Solver(), "a query", 1000, stats, "cuts") == z3.sat
    assert stats == {"cuts": {"conflicts": 2, "rlimit": 1000, "most": 700}}


# both solvers

def test_z3_from_scratch_matches_cpsat():
    # z3's search depends on the terms that the process built before it (tie alone takes about 85 CPU-s,
    # after the other three about 10), so the small cells run in one fresh process in this order
    small = ["fill_1", "tap", "inv_1", "tie"]
    result = gestep("solve", *small)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {line.split()[0]: line.split(" | ") for line in result.stdout.splitlines()[1:]}
    assert sorted(rows) == sorted(small)
    for short in small:
        _, ours, theirs, verdict = rows[short]
        assert ours.split()[0] == "optimal" and theirs.split()[0] == "optimal"
        assert re.fullmatch(r"equal \((\d+) and \1\)", verdict), verdict


def test_the_disagreement_fault(layout, tmp_path):
    patch = ROOT / "tests" / "faults" / "moved_track.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    copy = tmp_path / "copy"
    for part in ("gestep", "cells"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    placed = gestep("place", "nand2_1", "--solver", "cpsat", cwd=copy)
    assert placed.returncode == 0, placed.stdout + placed.stderr

    # net B moves to the next track in SOLUTION, and nothing else in the script changes
    faulty = solution.read(script(copy / "layout", "nand2_1"))["values"]
    honest = read(layout, "nand2_1")["values"]
    track = next(k for k in (5, 6) if honest[f"on_B_{k}"])
    moved = {**honest, f"on_B_{track}": 0, f"on_B_{track + 1}": 1}
    assert faulty == moved
    built = script(copy / "layout", "nand2_1").read_text().split("def build(")[1]
    assert built == script(layout, "nand2_1").read_text().split("def build(")[1]

    checked = gestep("solve", "nand2_1", "--solver", "z3", "--check", cwd=copy)
    assert checked.returncode == 1
    assert checked.stdout.splitlines() == ["gestep_nand2_1: z3 check failed: constraint group coverage is violated"]


def test_solution_with_an_empty_slot(layout):
    """A SOLUTION block that puts no finger in a slot fails on the order group, not with a traceback."""
    found = read(layout, "nand2_1")
    taken = sorted(name for name, value in found["values"].items() if name.startswith("a_n_") and value)
    found["values"][taken[0]] = 0
    assert z3solve.check(cell_of("nand2_1"), found) == "constraint group order is violated"
