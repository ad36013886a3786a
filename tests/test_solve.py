import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gestep.errors import GestepError
from gestep.place import cpsat, solution, z3solve
from gestep.place.cell import CellModel, read_cell
from gestep.place.model import lin

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["fill_1", "inv_1", "nand2_1", "tap", "tie"]


def model_of(short):
    return CellModel(read_cell(ROOT / "cells", short))


def committed(short):
    return solution.read(ROOT / "layout" / f"gestep_{short}.py")


def rewrite(tmp_path, short, values, objective=None):
    """A copy of the committed script with another solution block."""
    source = (ROOT / "layout" / f"gestep_{short}.py").read_text()
    block = "SOLUTION = {\n" + "".join(f"    {k!r}: {v},\n" for k, v in sorted(values.items())) + "}"
    text = re.sub(r"SOLUTION = \{.*?\n\}", block, source, flags=re.S)
    if objective is not None:
        text = re.sub(r"OBJECTIVE = -?\d+", f"OBJECTIVE = {objective}", text)
    path = tmp_path / f"gestep_{short}.py"
    path.write_text(text)
    return path


def check_cli(short, layout_dir):
    return subprocess.run([sys.executable, "-m", "gestep", "solve", short, "--solver", "z3", "--check",
                           "--layout-dir", str(layout_dir)], cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("short", CELLS)
def test_committed_solutions_pass(short):
    values, objective = committed(short)
    assert z3solve.check(model_of(short).model, values, objective) is None


def test_cli_confirms_and_fails(tmp_path):
    assert check_cli("inv_1", ROOT / "layout").returncode == 0
    values, objective = committed("inv_1")
    values["m2_A"] += 1
    values["m2_Y"] += 1
    rewrite(tmp_path, "inv_1", values)
    result = check_cli("inv_1", tmp_path)
    assert result.returncode == 1
    assert result.stdout.strip().count("\n") == 0
    assert "z3 check failed" in result.stdout


def test_metal2_track_just_past_its_range(tmp_path):
    model = model_of("nand2_1")
    values, objective = committed("nand2_1")
    values["m2_Y"] = model.model.variables["m2_Y"].hi + 1
    reason = z3solve.check(model.model, values, objective)
    assert reason == f"variable m2_Y = {values['m2_Y']} lies outside 0..{values['m2_Y'] - 1}"


def test_two_nets_on_one_track_segment():
    model = model_of("nand2_1")
    values, objective = committed("nand2_1")
    y_track = next(k for k in (5, 6, 7) if values[f"on_Y_{k}"])
    a_track = next(k for k in (5, 6, 7) if values[f"on_A_{k}"])
    assert y_track != a_track
    values[f"on_Y_{y_track}"] = 0
    values[f"on_Y_{a_track}"] = 1
    assert values["lo_Y"] <= values["hi_A"] and values["lo_A"] <= values["hi_Y"]
    reason = z3solve.check(model.model, values, None)
    assert reason is not None and reason.startswith("constraint group ")


def test_legal_but_worse_solution_fails_on_optimality():
    """A legal layout with another track choice passes feasibility, so only the second step can catch it."""
    model = model_of("nand2_1")
    values, objective = committed("nand2_1")
    track = next(k for k in (5, 6, 7) if values[f"on_Y_{k}"])
    model.model.add("test", lin(model.model.variables[f"on_Y_{track}"]), "==", 0)
    worse = cpsat.solve(model.model)
    assert worse["status"] == "optimal" and worse["objective"] > objective
    fresh = model_of("nand2_1")
    reason = z3solve.check(fresh.model, worse["values"], worse["objective"])
    assert reason.startswith("z3 finds a solution that scores ")
    assert reason.endswith(f", below the {worse['objective']} of this one")


def test_claimed_objective_must_match():
    model = model_of("inv_1")
    values, objective = committed("inv_1")
    reason = z3solve.check(model.model, values, objective + 1)
    assert reason == f"the solution scores {objective}, not the {objective + 1} that its header claims"


def test_garbled_solution_block(tmp_path):
    source = (ROOT / "layout" / "gestep_inv_1.py").read_text()
    path = tmp_path / "gestep_inv_1.py"
    path.write_text(source.replace("'sites': 3,", "'sites': three,"))
    with pytest.raises(GestepError, match="garbled"):
        solution.read(path)
    result = check_cli("inv_1", tmp_path)
    assert result.returncode == 1 and "garbled" in result.stderr


def test_solution_with_a_missing_variable(tmp_path):
    values, _ = committed("inv_1")
    del values["gx_n_0"]
    with pytest.raises(GestepError, match="lacks 1 variables, first gx_n_0"):
        z3solve.check(model_of("inv_1").model, values)


def test_solution_with_an_unknown_variable():
    values, _ = committed("inv_1")
    values["on_Y_8"] = 1
    with pytest.raises(GestepError, match="on_Y_8, which is not in the model"):
        z3solve.check(model_of("inv_1").model, values)


def test_missing_layout_script(tmp_path):
    result = check_cli("inv_1", tmp_path)
    assert result.returncode == 1
    assert "no layout script" in result.stderr


def test_undecided_proof_fails():
    values, objective = committed("nand2_1")
    with pytest.raises(GestepError, match="did not decide"):
        z3solve.check(model_of("nand2_1").model, values, objective, rlimit=1000)


@pytest.mark.parametrize("short", ["inv_1", "tie"])
def test_z3_from_scratch_matches_cpsat(short):
    model = model_of(short)
    ours = cpsat.solve(model.model)
    theirs = z3solve.solve(model.model)
    assert theirs["status"] == "optimal"
    assert theirs["objective"] == ours["objective"]


def test_the_disagreement_fault(tmp_path):
    copy = tmp_path / "copy"
    for part in ("gestep", "cells", "layout"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "moved_track.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    placed = subprocess.run([sys.executable, "-m", "gestep", "place", "nand2_1", "--solver", "cpsat"], cwd=copy,
                            capture_output=True, text=True, timeout=600)
    assert placed.returncode == 0, placed.stderr
    checked = subprocess.run([sys.executable, "-m", "gestep", "solve", "nand2_1", "--solver", "z3", "--check"],
                             cwd=copy, capture_output=True, text=True, timeout=600)
    assert checked.returncode == 1
    assert "z3 check failed: constraint group coverage is violated" in checked.stdout


def wilson():
    values, objective = committed("ls_wilson_1")
    return CellModel(read_cell(ROOT / "cells", "ls_wilson_1"), metal2=solution.uses_metal2(values)), values, objective


def test_wilson_claims_feasibility_and_holds_it():
    model, values, objective = wilson()
    assert solution.status(ROOT / "layout" / "gestep_ls_wilson_1.py") == "feasible"
    assert solution.uses_metal2(values) and model.metal2
    assert model.model.violated(values) == []
    # a feasible claim still asks for a lower score, and an undecided answer fails
    with pytest.raises(GestepError, match="did not decide optimality"):
        z3solve.check(model.model, values, objective, rlimit=1000, claimed="feasible")


def test_feasible_claim_fails_on_a_lower_score():
    model = model_of("nand2_1")
    values, objective = committed("nand2_1")
    track = next(k for k in (5, 6, 7) if values[f"on_Y_{k}"])
    model.model.add("test", lin(model.model.variables[f"on_Y_{track}"]), "==", 0)
    worse = cpsat.solve(model.model)
    reason = z3solve.check(model_of("nand2_1").model, worse["values"], worse["objective"], claimed="feasible")
    assert reason.startswith("z3 finds a solution that scores ")


def test_feasible_claim_still_fails_two_jumpers_on_one_track():
    model, values, objective = wilson()
    jumped = sorted(net for net, (jump, _) in model.jump.items() if values[jump.name])
    assert len(jumped) >= 2
    values[f"m2j_{jumped[1]}"] = values[f"m2j_{jumped[0]}"]
    reason = z3solve.check(model.model, values, None, claimed="feasible")
    assert reason == "constraint group mn_b_metal2 is violated" or reason.startswith("constraint group via1_landing")


def test_feasible_claim_still_fails_a_wrong_score():
    model, values, objective = wilson()
    reason = z3solve.check(model.model, values, objective - 1, claimed="feasible")
    assert reason == f"the solution scores {objective}, not the {objective - 1} that its header claims"


@pytest.mark.parametrize("text, words", [("STATUS = 'maybe'", "neither optimal nor feasible"), ("", "no STATUS")])
def test_status_garbled_or_missing(tmp_path, text, words):
    source = (ROOT / "layout" / "gestep_inv_1.py").read_text()
    path = tmp_path / "gestep_inv_1.py"
    path.write_text(source.replace("STATUS = 'optimal'", text))
    with pytest.raises(GestepError, match=words):
        solution.status(path)
