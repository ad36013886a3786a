"""Tests of the deck rewriting that runs our shifter benches on the kit's sg13g2_LevelUp."""

from pathlib import Path

import pytest

from gestep.char import levelup, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "levelup"
CELL = "gestep_ls_wilson_1"
CORNERS = {corner.name: corner for corner in spice.corners(ROOT / "signoff" / "gestep.limits.toml")}
TYP = CORNERS["typ_3p30V_25C"]
SLOW = CORNERS["slow_3p00V_125C"]


def rewritten(name, corner=TYP):
    return levelup.rewrite((CASES / name).read_text(), CELL, corner, levelup.kit_files()).splitlines()


# deck rewriting

def test_instances_take_the_kit_port_order():
    lines = rewritten("states.sp")
    assert lines[0].startswith("* gestep_ls_wilson_1")
    assert "xlow vddl vdd vss a0 x0 sg13g2_LevelUp" in lines
    assert "XHIGH vddl vdd vss a1 x1 sg13g2_LevelUp" in lines
    assert not [line for line in lines[1:] if CELL in line]


def test_nodeset_names_the_kit_nets():
    lines = rewritten("states.sp")
    assert ".param vdd=3.3" in lines and ".param vddl=1.2" in lines and ".temp 25" in lines
    assert [line for line in lines if line.startswith(".lib") and line.endswith("mos_tt")]
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(x0)=0 v(xlow.lvld_n)={vdd} v(xlow.lvld)={vdd-(vdd)} v(x1)={vdd} "
                       "v(xhigh.lvld_n)=0 v(xhigh.lvld)={vdd-(0)}"]


def test_slow_corner_takes_its_models_and_supplies():
    lines = rewritten("states.sp", SLOW)
    assert ".param vdd=3" in lines and ".param vddl=1.08" in lines and ".temp 125" in lines
    libs = [line for line in lines if line.startswith(".lib")]
    assert len(libs) == 2 and all(line.endswith("mos_ss") for line in libs)


@pytest.mark.parametrize("stem, ours", [("ls_wilson", ["mout"]), ("ls_xlatch", ["mout", "moutb", "gh"])])
def test_off_bench_keeps_only_the_kit_nets(stem, ours):
    text = (ROOT / "benches" / f"{stem}_off.sp").read_text()
    for net in ours:
        assert f"xdut0.{net})" in text.lower()
    lines = levelup.rewrite(text, f"gestep_{stem}_1", TYP, levelup.kit_files()).splitlines()
    assert "xdut0 vddl vdd0 vss a x0 sg13g2_LevelUp" in lines
    assert "xdut1 vddl vdd1 vss a x1 sg13g2_LevelUp" in lines
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(x0)=0 v(xdut0.lvld_n)={vdd} v(xdut0.lvld)={vdd-(vdd)} v(x1)={vdd} "
                       "v(xdut1.lvld_n)=0 v(xdut1.lvld)={vdd-(0)}"]
    assert not [line for line in lines if line.startswith("+")]


def test_deck_without_instance_fails():
    with pytest.raises(GestepError, match="no instance line"):
        rewritten("no_instance.sp")


def test_probe_of_our_inner_net_fails():
    text = (CASES / "states.sp").read_text().replace('"x1_v = $&v(x1)"', '"x1_v = $&v(xhigh.diode)"')
    with pytest.raises(GestepError, match="no net diode"):
        levelup.rewrite(text, CELL, TYP, levelup.kit_files())


# log parsing

def test_missing_figure_fails():
    with pytest.raises(GestepError, match="no figure x1_v"):
        levelup.figures("x0_v = 1e-9\n", ["x0_v", "x1_v"], "run.sp")


@pytest.mark.parametrize("log, words", [
    ("x0_v = \nx1_v = 3.3\n", "unparsed line: x0_v ="),
    ("x0_v = 0\nError: measure tfall out of interval\nx1_v = 3.3\n", "Error: measure"),
])
def test_bad_log_fails(log, words):
    with pytest.raises(GestepError, match=words):
        levelup.figures(log, ["x0_v", "x1_v"], "run.sp")


def test_deck_without_figures_fails():
    with pytest.raises(GestepError, match="prints no figure"):
        levelup.figure_names("* title\n.end\n")


# runs

def test_each_state_settles_on_its_own(tmp_path):
    text = (CASES / "states.sp").read_text()
    log = spice.execute(levelup.rewrite(text, CELL, TYP, levelup.kit_files()), tmp_path, "run")
    values = levelup.figures(log, levelup.figure_names(text), tmp_path / "run.sp")
    assert values["x0_v"] < 0.1 and values["x1_v"] > 3.2
    assert (tmp_path / "run.log").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GestepError):
        levelup.kit_files()
