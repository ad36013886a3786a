"""The command line under bad input: one clear error line and a non-zero exit."""

import argparse
import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gestep import cli
from gestep.char import spice
from gestep.errors import GestepError, missing_module
from gestep.netlist import cell_names, read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"
TYP = ROOT / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib"
GOOD = ("inv_1", "tap")


def gestep(*args, python=(sys.executable,), env=None, cwd=ROOT):
    return subprocess.run([*python, "-m", "gestep", *map(str, args)], cwd=cwd, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def one_error(result, *words):
    """Exactly one line on stderr, an error that holds every word, and a non-zero exit."""
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode != 0, result.stdout
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("error: "), lines[0]
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def tree_state():
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    diff = subprocess.run(["git", "diff", "HEAD", "--binary"], cwd=ROOT, capture_output=True, check=True)
    return status.stdout, hashlib.sha256(diff.stdout).hexdigest()


@pytest.fixture(autouse=True)
def committed_files_unchanged():
    before = tree_state()
    yield
    assert tree_state() == before, "a test of the command line changed the work tree"


@pytest.fixture
def mixed(tmp_path):
    """Good cells and one garbled CDL in one folder."""
    cells = tmp_path / "cells"
    cells.mkdir()
    for short in GOOD:
        shutil.copy(ROOT / "cells" / f"gestep_{short}.cdl", cells)
    shutil.copy(CASES / "gestep_garbled.cdl", cells)
    return cells


def kit_env(**changes):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


# 1: a Python without the packages that make install brings

def test_layout_script_without_klayout(tmp_path):
    gds = tmp_path / "inv.gds"
    result = subprocess.run([sys.executable, "-S", "layout/gestep_inv_1.py", gds], cwd=ROOT, capture_output=True,
                            text=True)
    one_error(result, "klayout", "make install")
    assert not gds.exists()


@pytest.mark.parametrize("args, module", [
    (("lef", "--out", "{tmp}/lef"), "klayout"),
    (("place", "nand2_1", "--out", "{tmp}/layout"), "ortools"),
    (("datasheet", "--out", "{tmp}/sheets"), "klayout"),
])
def test_command_without_package(tmp_path, args, module):
    result = gestep(*(arg.format(tmp=tmp_path) for arg in args), python=(sys.executable, "-S"))
    one_error(result, f"module {module}", "make install")
    assert not list(tmp_path.iterdir())


def test_other_missing_modules_keep_their_traceback(monkeypatch):
    error = ModuleNotFoundError("No module named 'nosuch'", name="nosuch")
    assert missing_module(error) is None

    def broken(args):
        raise error

    monkeypatch.setattr(cli, "cmd_lef", broken)
    with pytest.raises(ModuleNotFoundError):
        cli.main(["lef"])


# 2: a device line with a net missing

def test_device_with_a_missing_net(tmp_path):
    with pytest.raises(GestepError, match=r"gestep_missing_net.cdl:5: device MN has 3 nets before its model "
                                          r"sg13_hv_nmos; an M device expects 4 nets \(d g s b\)"):
        read_cdl(CASES / "gestep_missing_net.cdl")
    result = gestep("place", "missing_net", "--cells-dir", CASES, "--out", tmp_path / "layout")
    one_error(result, "gestep_missing_net.cdl:5", "expects 4 nets (d g s b)")


def test_device_with_an_extra_net(tmp_path):
    text = (CASES / "gestep_missing_net.cdl").read_text().replace("MN Y A VSS sg13", "MN Y A VSS VSS VSS sg13")
    path = tmp_path / "gestep_missing_net.cdl"
    path.write_text(text)
    with pytest.raises(GestepError, match="device MN has 5 nets"):
        read_cdl(path)


# 3: a gate that nothing drives

def test_floating_gate(tmp_path):
    with pytest.raises(GestepError, match="gestep_floating_gate.cdl:5: device MN has its gate on B, .* floats"):
        read_cdl(CASES / "gestep_floating_gate.cdl")
    result = gestep("place", "floating_gate", "--cells-dir", CASES, "--out", tmp_path / "layout")
    one_error(result, "gate on B", "floats")
    assert not (tmp_path / "layout").exists()


def test_gate_on_a_port_or_a_drain_is_driven():
    for short in ("inv_1", "nand2_1", "tie"):
        read_cdl(ROOT / "cells" / f"gestep_{short}.cdl")


# 4 and 5: causes that void a whole run of ngspice

@pytest.mark.parametrize("command", ["leakcheck", "lib"])
@pytest.mark.parametrize("root", [None, ""])
def test_pdk_root_unset(tmp_path, command, root):
    result = gestep(command, "--work", tmp_path / "work", *(("--out", tmp_path / "lib") if command == "lib" else ()),
                    env=kit_env(PDK_ROOT=root))
    one_error(result, "PDK_ROOT is not set")


@pytest.mark.parametrize("command", ["leakcheck", "lib"])
def test_pdk_root_without_the_kit(tmp_path, command):
    result = gestep(command, "--work", tmp_path / "work", *(("--out", tmp_path / "lib") if command == "lib" else ()),
                    env=kit_env(PDK_ROOT=str(tmp_path)))
    one_error(result, "hv models are not under PDK_ROOT")


@pytest.mark.parametrize("command", ["leakcheck", "lib"])
def test_no_ngspice_on_path(tmp_path, command):
    result = gestep(command, "--work", tmp_path / "work", *(("--out", tmp_path / "lib") if command == "lib" else ()),
                    env=kit_env(PATH=str(tmp_path)))
    one_error(result, "ngspice is not on PATH")


def test_leakcheck_without_liberty_folder(tmp_path):
    result = gestep("leakcheck", "--libs", tmp_path / "nosuchdir", "--work", tmp_path / "work")
    one_error(result, "no Liberty folder")
    assert not (tmp_path / "work").exists()


# 6: make targets that run our Python build the environment first

@pytest.mark.parametrize("target", ["place", "cells", "lef", "lib", "verilog", "datasheet", "leakcheck", "z3", "test"])
def test_make_targets_install_first(tmp_path, target):
    result = subprocess.run(["make", "-n", target, f"VENV={tmp_path}/venv"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"-m venv {tmp_path}/venv" in result.stdout


# 7: one bad cell among good ones

def test_place_all_with_a_garbled_cell(tmp_path, mixed):
    result = gestep("place", "--all", "--cells-dir", mixed, "--out", tmp_path / "layout")
    assert result.returncode == 1
    assert "not closed: garbled:" in result.stdout and "0.7x4u" in result.stdout
    assert sorted(path.name for path in (tmp_path / "layout").iterdir()) == ["gestep_inv_1.py", "gestep_tap.py"]


def test_solve_check_all_with_a_garbled_cell(mixed):
    result = gestep("solve", "--all", "--check", "--cells-dir", mixed, "--layout-dir", ROOT / "layout")
    assert result.returncode == 1
    assert "gestep_inv_1: z3 confirms" in result.stdout and "gestep_tap: z3 confirms" in result.stdout
    errors = result.stderr.splitlines()
    assert errors[0].startswith("error: gestep_garbled: ") and "0.7x4u" in errors[0]
    assert errors[-1] == "error: 1 of 3 cells failed: garbled"


def test_lef_with_a_garbled_cell(tmp_path, mixed):
    result = gestep("lef", "--cells-dir", mixed, "--gds-dir", ROOT / "build" / "gds", "--out", tmp_path / "lef")
    assert result.returncode == 1
    assert "error: gestep_garbled: " in result.stderr and "0.7x4u" in result.stderr
    assert sorted(path.name for path in (tmp_path / "lef").iterdir()) == [
        "gestep_inv_1.lef", "gestep_site.lef", "gestep_tap.lef"]
    assert (tmp_path / "lef" / "gestep_inv_1.lef").read_text() == (ROOT / "lef" / "gestep_inv_1.lef").read_text()


def test_verilog_with_a_garbled_cell(tmp_path, mixed):
    result = gestep("verilog", "--cells-dir", mixed, "--lib", TYP, "--out", tmp_path / "verilog")
    assert result.returncode == 1
    blame = [line for line in result.stderr.splitlines() if line.startswith("error: gestep_garbled: ")]
    assert len(blame) == 1 and "0.7x4u" in blame[0] and "Liberty" not in blame[0]
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == ["gestep_inv_1.v", "gestep_tap.v"]


def test_datasheet_with_a_garbled_cell(tmp_path, mixed):
    result = gestep("datasheet", "--cells-dir", mixed, "--gds-dir", ROOT / "build" / "gds",
                    "--out", tmp_path / "sheets")
    assert result.returncode == 1
    assert "error: gestep_garbled: " in result.stderr
    assert sorted(path.name for path in (tmp_path / "sheets").iterdir()) == [
        "gestep_inv_1.md", "gestep_inv_1.png", "gestep_tap.md", "gestep_tap.png"]


def test_lib_with_a_garbled_cell(tmp_path, mixed):
    netlists = ROOT / "build" / "extracted"
    if not (netlists / "gestep_inv_1.spice").exists():
        pytest.fail("build/extracted lacks gestep_inv_1.spice; run make lib first")
    result = gestep("lib", "--cells-dir", mixed, "--corner", "typ_3p30V_25C", "--netlists", netlists,
                    "--out", tmp_path / "lib", "--work", tmp_path / "work", "--jobs", 2)
    assert result.returncode == 1
    assert "typ_3p30V_25C gestep_inv_1: done" in result.stdout
    assert "error: gestep_garbled: " in result.stderr
    text = (tmp_path / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib").read_text()
    assert "cell (gestep_inv_1)" in text and "gestep_tap" in text and "gestep_garbled" not in text


def test_all_and_named_cells_together(tmp_path):
    result = gestep("place", "inv_1", "--all", "--out", tmp_path / "layout")
    assert result.returncode == 2
    assert "name cells or give --all, not both" in result.stderr


# 8: place names what it wrote

def test_place_prints_the_path(tmp_path):
    result = gestep("place", "nand2_1", "--out", tmp_path / "layout")
    assert result.returncode == 0, result.stderr
    assert f"wrote {tmp_path / 'layout' / 'gestep_nand2_1.py'}" in result.stdout.splitlines()


# 9: worker counts

def test_jobs_follow_the_usable_cpus(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert spice.workers() == 3
    parser = cli.parser()
    assert parser.parse_args(["lib"]).jobs == 3
    assert parser.parse_args(["leakcheck"]).jobs == 3


def test_jobs_under_taskset():
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "gestep", "lib", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "(default: 1)" in " ".join(result.stdout.split())


@pytest.mark.parametrize("command", ["lib", "leakcheck"])
@pytest.mark.parametrize("value", ["0", "-1", "x"])
def test_bad_job_counts(command, value):
    result = gestep(command, "--jobs", value)
    assert result.returncode == 2
    assert "argument --jobs" in result.stderr


# 10: help and cell names

def subcommands():
    parser = cli.parser()
    action = next(a for a in parser._actions if isinstance(a, argparse._SubParsersAction))
    return action.choices


def test_every_option_has_help_and_shows_its_default():
    for name, sub in subcommands().items():
        text = sub.format_help()
        for action in sub._actions:
            assert action.help, f"{name} {action.dest} has no help"
            if action.default not in (None, False, argparse.SUPPRESS) and action.option_strings:
                assert f"{action.option_strings[-1]}" in text
                assert "(default: " in action.help, f"{name} {action.dest} hides its default"


@pytest.mark.parametrize("command", [(), *((name,) for name in
                                         ("rules", "place", "solve", "lef", "lib", "verilog", "datasheet",
                                          "leakcheck"))])
def test_help_runs(command):
    result = gestep(*command, "--help")
    assert result.returncode == 0 and result.stdout.startswith("usage: python -m gestep")


def test_full_cell_name_is_taken(tmp_path):
    assert cell_names(ROOT / "cells", ["gestep_nand2_1", "inv_1"]) == ["nand2_1", "inv_1"]
    result = gestep("place", "gestep_nand2_1", "--out", tmp_path / "layout")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "layout" / "gestep_nand2_1.py").exists()


def test_unknown_cell_lists_the_known_ones(tmp_path):
    result = gestep("lef", "nand2", "--out", tmp_path / "lef")
    one_error(result, "unknown cell nand2", "short names", "nand2_1")
    assert not (tmp_path / "lef").exists()
