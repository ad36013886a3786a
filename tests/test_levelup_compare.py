import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "levelup"
SCRIPT = ROOT / "benches" / "levelup_compare.py"

spec = importlib.util.spec_from_file_location("levelup_compare", SCRIPT)
levelup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levelup)


def rewritten(name):
    return levelup.rewrite((CASES / name).read_text(), 3.3, 1.2, levelup.kit_files()).splitlines()


# deck rewriting

def test_instances_take_the_kit_port_order():
    lines = rewritten("states.sp")
    assert lines[0].startswith("* gestep_ls_wilson_1")
    assert "xlow vddl vdd vss a0 x0 sg13g2_LevelUp" in lines
    assert "XHIGH vddl vdd vss a1 x1 sg13g2_LevelUp" in lines
    assert not [line for line in lines[1:] if "gestep_ls_wilson_1" in line]


def test_nodeset_names_the_kit_nets():
    lines = rewritten("states.sp")
    assert ".param vdd=3.3 vddl=1.2" in lines and ".temp 25" in lines
    assert [line for line in lines if line.startswith(".lib") and line.endswith("mos_tt")]
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(x0)=0 v(xlow.lvld_n)={vdd} v(xlow.lvld)={vdd-(vdd)} v(x1)={vdd} "
                       "v(xhigh.lvld_n)=0 v(xhigh.lvld)={vdd-(0)}"]


def test_deck_without_instance_fails():
    with pytest.raises(levelup.Failure, match="no instance line"):
        rewritten("no_instance.sp")


def test_probe_of_our_inner_net_fails():
    text = (CASES / "states.sp").read_text().replace('"x1_v = $&v(x1)"', '"x1_v = $&v(xhigh.diode)"')
    with pytest.raises(levelup.Failure, match="no net diode"):
        levelup.rewrite(text, 3.3, 1.2, levelup.kit_files())


# log parsing

def test_missing_figure_fails():
    with pytest.raises(levelup.Failure, match="no figure x1_v"):
        levelup.figures("x0_v = 1e-9\n", ["x0_v", "x1_v"], "run.sp")


@pytest.mark.parametrize("log, words", [
    ("x0_v = \nx1_v = 3.3\n", "unparsed line: x0_v ="),
    ("x0_v = 0\nError: measure tfall out of interval\nx1_v = 3.3\n", "Error: measure"),
])
def test_bad_log_fails(log, words):
    with pytest.raises(levelup.Failure, match=words):
        levelup.figures(log, ["x0_v", "x1_v"], "run.sp")


# runs

def test_each_state_settles_on_its_own(tmp_path):
    values = levelup.run(CASES / "states.sp", tmp_path)
    assert values["x0_v"] < 0.1 and values["x1_v"] > 3.2
    assert (tmp_path / "run.log").exists()


def test_missing_kit_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), str(CASES / "states.sp")],
                          capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "levelup_compare: error:" in done.stderr
