import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["Makefile", "pyproject.toml", "cells", "layout", "gestep", "signoff", "block", "lef", "lib", "verilog"]
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C", "typ_standby", "slow_standby"]
FOLDERS = ["venv", "layout", "gds", "lef", "extracted", "standby", "reports", "verilog", "datasheets", "block"] + \
    [f"lib/{corner}" for corner in CORNERS]


def environment(**settings):
    """This process's environment, less the level and flags of a make test around it."""
    outer = {name: value for name, value in os.environ.items()
             if name not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")}
    return {**outer, **settings}


def make(tree, *args, env=None):
    command = [shutil.which("make"), "--no-print-directory", f"PYTHON={sys.executable}", *args]
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300,
                          env=environment(**(env or {})))


def touch(tree, name):
    """A time newer than any file of the tree, without waiting for the clock."""
    newest = max(path.stat().st_mtime_ns for path in tree.rglob("*"))
    os.utime(tree / name, ns=(newest + 1000, newest + 1000))


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources with every target of make brought up to date by make -t."""
    copy = tmp_path / "tree"
    copy.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    for folder in FOLDERS:
        (copy / "build" / folder).mkdir(parents=True)
    touched = make(copy, "-t")
    assert touched.returncode == 0, touched.stdout + touched.stderr
    return copy


def commands(result):
    """The commands of a dry run, continued lines joined, without the checks before each recipe."""
    lines = result.stdout.replace("\\\n", " ").splitlines()
    return [line for line in lines if not line.startswith(("test ", "for ", "make: "))]


def one_error(result, *words):
    """The run stopped with a single error: line that names each word, and no traceback."""
    assert result.returncode != 0, result.stdout + result.stderr
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    assert len(errors) == 1, text
    assert "Traceback" not in text, text
    for word in words:
        assert word in errors[0], text
    return errors[0]


def test_unchanged_tree_rebuilds_nothing(tree):
    dry = make(tree, "-n")
    assert dry.returncode == 0, dry.stderr
    # make's own status line is all that a dry run prints
    assert dry.stdout.splitlines() == ["make: Nothing to be done for 'all'."], dry.stdout


def test_changed_cdl_rebuilds_that_cell(tree):
    touch(tree, "cells/gestep_inv_1.cdl")
    run = commands(make(tree, "-n"))
    text = "\n".join(run)
    for step in ("gestep place inv_1 ", "build/layout/gestep_inv_1.py build/gds/gestep_inv_1.gds",
                 "gestep lef inv_1 ", "signoff extract signoff/gestep.toml gestep_inv_1",
                 "--corner typ_3p30V_25C", "--corner slow_3p00V_125C", "gestep standby ",
                 "--corner typ_standby", "--corner slow_standby", "gestep verilog inv_1 ", "gestep datasheet inv_1 "):
        assert step in text, text
    for other in ("place nand2_1", "gestep_nand2_1.gds", "lef nand2_1", "extract signoff/gestep.toml gestep_nand2_1"):
        assert other not in text, text


def test_changed_source_rebuilds_its_step_only(tree):
    touch(tree, "gestep/views/verilog.py")
    run = commands(make(tree, "-n"))
    assert run and all(" -m gestep verilog " in line for line in run), run


def test_hint_file_is_a_prerequisite(tree):
    touch(tree, "cells/gestep_ls_wilson_1.hints.toml")
    assert "gestep place ls_wilson_1 " in "\n".join(commands(make(tree, "-n", "place")))


def test_removed_hint_file_places_its_cell_again(tree):
    (tree / "cells" / "gestep_ls_wilson_1.hints.toml").unlink()
    run = "\n".join(commands(make(tree, "-n", "place")))
    assert "gestep place ls_wilson_1 " in run and "place inv_1 " not in run, run


def test_removed_cell_characterises_again(tree):
    (tree / "layout" / "gestep_tap.py").unlink()
    run = "\n".join(commands(make(tree, "-n")))
    for step in ("--corner typ_3p30V_25C", "--corner slow_3p00V_125C", "gestep standby "):
        assert step in run, run
    assert " tap " not in run.split("--corner typ_3p30V_25C")[0].splitlines()[-1], run


def test_step_sources_cover_their_imports(tree):
    """Each step's source list holds every gestep module that its entry module imports, however deep."""
    steps = {"PLACE_SOURCES": "gestep.place.cli", "PCELL_SOURCES": "gestep.pcells.builder",
             "LEF_SOURCES": "gestep.views.lef", "CHAR_SOURCES": "gestep.char.cli",
             "STUDY_SOURCES": "gestep.char.standby", "VERILOG_SOURCES": "gestep.views.verilog",
             "DATASHEET_SOURCES": "gestep.views.datasheet"}
    for variable, module in steps.items():
        shown = subprocess.run(["make", "--no-print-directory", "-f", "Makefile", "-f", "-", "show"],
                               input=f"show:\n\t@echo $({variable})\n", cwd=tree, capture_output=True, text=True,
                               env=environment())
        listed = set(shown.stdout.split())
        assert listed, shown.stderr
        for path in imported(tree, module):
            assert path in listed, f"{variable} lacks {path}, which {module} imports"


def imported(tree, module):
    """Every file of the package that a module reaches through gestep imports.

    Empty __init__ files and the package's own, which holds only its version, are left out.
    """
    script = (f"import json, sys; import {module}; "
              "print(json.dumps([m.__file__ for n, m in sys.modules.items() if n.split('.')[0] == 'gestep']))")
    done = subprocess.run([sys.executable, "-c", script], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = [Path(path).resolve() for path in json.loads(done.stdout)]
    assert all(path.is_relative_to(tree.resolve()) for path in found), found
    names = sorted(str(path.relative_to(tree.resolve())) for path in found if path.stat().st_size)
    return [name for name in names if name != "gestep/__init__.py"]


def test_z3_target_passes_the_pending_list(tree):
    assert "--check --pending signoff/pending" in make(tree, "-n", "z3").stdout


@pytest.mark.parametrize("target, touched", [("lib", "signoff/gestep.toml"), ("block", "block/flow.tcl"),
                                             ("drc", None), ("lvs", None)])
def test_wrong_pdk_root_stops_with_one_line(tree, target, touched):
    if touched:
        touch(tree, touched)
    (tree / "build" / "block" / "flow.log").write_text("an earlier run\n")
    before = sorted(p.name for p in (tree / "build" / "extracted").iterdir())
    result = make(tree, target, "PDK_ROOT=/nonexistent/nokit")
    one_error(result, "PDK_ROOT=/nonexistent/nokit", "ihp-sg13g2")
    assert sorted(p.name for p in (tree / "build" / "extracted").iterdir()) == before
    assert (tree / "build" / "block" / "flow.log").read_text() == "an earlier run\n"


def test_missing_tool_stops_with_one_line(tree, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("sh", "mkdir", "signoff"):
        found = shutil.which(name)
        assert found, f"{name} is not on PATH"
        (tools / name).symlink_to(found)
    result = make(tree, "lvs", env={"PATH": str(tools)})
    one_error(result, "magic is not on PATH")


def read_only(tree, command):
    """command in a mount namespace of its own, where tree/build is mounted read-only."""
    if shutil.which("unshare") is None:
        pytest.fail("unshare, which mounts build/ read-only for this test, is not on PATH")
    script = f"mount --bind -o ro build build && {command}"
    done = subprocess.run(["unshare", "--map-root-user", "--mount", "sh", "-c", script], cwd=tree, capture_output=True, text=True,
                          timeout=300, env=environment())
    assert "mount:" not in done.stderr, f"could not mount build/ read-only: {done.stderr}"
    return done


@pytest.fixture
def drawn(tree):
    """The tree with a real layout script and GDS for inv_1, older than make -t's files."""
    script = tree / "build" / "layout" / "gestep_inv_1.py"
    gds = tree / "build" / "gds" / "gestep_inv_1.gds"
    times = {path: path.stat().st_mtime_ns for path in (script, gds)}
    shutil.copy(tree / "layout" / "gestep_inv_1.py", script)
    built = subprocess.run([sys.executable, str(script), str(gds)], cwd=tree, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    for path, time in times.items():
        os.utime(path, ns=(time, time))
    return tree


@pytest.mark.parametrize("command, touched, path", [
    ("{python} -m gestep place inv_1 --out build/layout", None, "build/layout"),
    ("{python} -m gestep place inv_1 --check --pending signoff/pending --out build/layout", None, "build/layout"),
    ("make PYTHON={python} place", "cells/gestep_inv_1.cdl", "build/layout"),
    ("make PYTHON={python} cells", "build/layout/gestep_inv_1.py", "build/gds"),
    ("{python} build/layout/gestep_inv_1.py build/gds/gestep_inv_1.gds", None, "build/gds/gestep_inv_1.gds"),
    ("make PYTHON={python} lef", "build/gds/gestep_inv_1.gds", "build/lef"),
    ("{python} -m gestep lef inv_1 --gds-dir build/gds --out build/lef", None, "build/lef/gestep_inv_1.lef"),
    ("make PYTHON={python} lib", "signoff/gestep.toml", "build/extracted"),
    ("make PYTHON={python} drc", None, "build/signoff"),
])
def test_read_only_build_stops_with_one_line(drawn, command, touched, path):
    if touched:
        touch(drawn, touched)
    result = read_only(drawn, command.format(python=sys.executable))
    one_error(result, path)


# the README

def readme_targets():
    rows = {}
    for line in (ROOT / "README.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0].startswith("`") and cells[0] != "target":
            rows[cells[0].strip("`")] = cells[2]
    assert rows, "README.md has no table of make targets with what each needs"
    needs = {}
    for target, text in rows.items():
        if text.startswith("as `"):
            text = rows[text.removeprefix("as `").rstrip("`")]
        needs[target] = {word.strip() for word in text.split(",") if word.strip()}
    return needs


def needs_of(tree, target):
    """The kit and tools that every recipe under a target checks, from a dry run that remakes everything."""
    found = set()
    for line in make(tree, "-n", "-B", target).stdout.splitlines():
        if line.startswith("test -d") and "ihp-sg13g2" in line:
            found.add("kit")
        if "klayout-pex needs" in line:
            found.add("Python 3.12")
        if line.startswith("for tool in ") and "; do command -v" in line:
            found.update(line.removeprefix("for tool in ").split(";")[0].split())
    return found


def test_readme_gives_what_each_target_needs(tree):
    needs = readme_targets()
    for target in ("place", "cells", "lef", "lib", "standby", "verilog", "datasheet", "update", "z3", "leakcheck",
                   "drc", "lvs", "pex", "leakage", "shifters", "block", "test"):
        assert target in needs, f"README.md's table lacks make {target}"
        assert needs[target] == needs_of(tree, target), target


def test_readme_names_commands_that_write_committed_folders():
    from gestep import cli
    text = " ".join((ROOT / "README.md").read_text().split())
    start = text.index("these commands write into committed folders by default")
    paragraph = text[start:text.index(". ", text.index("(`doc/reports/standby.rst`", start))]
    parser = cli.parser()
    commands = next(action for action in parser._actions if action.dest == "command").choices
    writers = []
    for name, sub in commands.items():
        for action in sub._actions:
            # rules has no default path: it rewrites the package's own rule table
            if action.dest in ("out", "config") and not str(action.default).startswith("build/"):
                writers.append(name)
    assert "place" in writers and "rules" in writers
    for name in set(writers):
        assert f"`{name}`" in paragraph, f"README.md does not say that {name} writes into a committed folder"
