"""Tests of the stage delay estimator on a buffer of our own and on gestep_ls_wilson_1."""

import re
from pathlib import Path

import pytest

from gestep.char import sizing, spice
from gestep.cli import main
from gestep.errors import GestepError
from gestep.views.cdl import read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
LIMITS = ROOT / "signoff" / "gestep.limits.toml"
TYP = "typ_3p30V_25C"
CORNERS = {corner.name: corner for corner in spice.corners(LIMITS)}


# helpers

def buffer(tmp_path, change=None):
    """A cells folder holding the test buffer, edited by change(text)."""
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    text = (CASES / "gestep_buf_1.cdl").read_text()
    (cells / "gestep_buf_1.cdl").write_text(change(text) if change else text)
    return cells


def sizing_cli(tmp_path, capsys, cell, *options, cells=None):
    code = main(["sizing", cell, "--cells-dir", str(cells or ROOT / "cells"), "--limits", str(LIMITS),
                 "--out", str(tmp_path / "sizing.rst"), "--work", str(tmp_path / "work"), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def one_error(code, err, *words):
    lines = [line for line in err.splitlines() if line.strip()]
    assert code == 1 and len(lines) == 1 and lines[0].startswith("error: "), err
    for word in words:
        assert word in lines[0], lines[0]


def buffer_chains(tmp_path, change=None):
    subckt = read_cdl(buffer(tmp_path, change) / "gestep_buf_1.cdl")
    return subckt, sizing.read_chains(subckt)


# the command on the test buffer

def test_buffer_writes_report(tmp_path, capsys):
    code, out, err = sizing_cli(tmp_path, capsys, "gestep_buf_1", "--corner", TYP, cells=buffer(tmp_path))
    assert code == 0, err
    assert out.splitlines()[0] == TYP and out.splitlines()[-1] == f"wrote {tmp_path / 'sizing.rst'}"
    text = (tmp_path / "sizing.rst").read_text()
    assert text.startswith("Stage delays of gestep_buf_1\n")
    flat = " ".join(text.split())
    assert "python -m gestep sizing gestep_buf_1 " in flat and "--corner typ_3p30V_25C" in flat
    assert "never a pass mark" in text and "slow_3p00V_125C" not in text


# bad input

def test_unknown_cell(tmp_path, capsys):
    code, _, err = sizing_cli(tmp_path, capsys, "ls_nothing_1")
    one_error(code, err, "unknown cell ls_nothing_1")


def test_garbled_cdl(tmp_path, capsys):
    cells = buffer(tmp_path, lambda text: text.replace("w=0.74u l=0.45u ng=1 m=1\nMP1", "w=0.74x\nMP1"))
    code, _, err = sizing_cli(tmp_path, capsys, "buf_1", cells=cells)
    one_error(code, err, "gestep_buf_1.cdl:6", "unparsable parameter 'w=0.74x'")


def test_missing_stage_lines(tmp_path, capsys):
    cells = buffer(tmp_path, lambda text: re.sub(r"^\*\.STAGE.*\n", "", text, flags=re.M))
    code, _, err = sizing_cli(tmp_path, capsys, "buf_1", cells=cells)
    one_error(code, err, "no *.STAGE line")


@pytest.mark.parametrize("old, new, words", [
    ("A rise: N fall, X rise", "A rise N fall, X rise", ["garbled *.STAGE line"]),
    ("N fall, X rise", "N fall, Y rise", ["net Y is not in gestep_buf_1"]),
    ("N fall, X rise", "N fall, X up", ["edge 'up' is neither rise nor fall"]),
    ("A rise:", "A high:", ["edge 'high' is neither rise nor fall"]),
    ("A rise: N fall, X rise", "A rise: X rise", ["the first stage is not driven by A"]),
    ("A rise: N fall, X rise", "X rise: N fall", ["X is not an input"]),
    ("A rise: N fall, X rise", "A rise: N fall, VDD rise", ["VDD is an input or supply"]),
    ("A fall: N rise", "A rise: N rise", ["A rise follows another rise of A"]),
])
def test_garbled_stage_line(tmp_path, capsys, old, new, words):
    cells = buffer(tmp_path, lambda text: text.replace(old, new, 1))
    code, _, err = sizing_cli(tmp_path, capsys, "buf_1", cells=cells)
    one_error(code, err, *words)


def test_unknown_corner(tmp_path, capsys):
    code, _, err = sizing_cli(tmp_path, capsys, "ls_wilson_1", "--corner", "typ_1p20V_25C")
    one_error(code, err, "corner typ_1p20V_25C is not in", TYP)


def test_corner_without_vddl(tmp_path, capsys):
    code, _, err = sizing_cli(tmp_path, capsys, "ls_wilson_1", "--limits", str(CASES / "no_vddl.toml"))
    one_error(code, err, "gives no voltage for supply VDDL")


def test_failed_ngspice_run(tmp_path, capsys):
    cells = buffer(tmp_path, lambda text: text.replace("MN1 N A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1",
                                                       "MN1 N A VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=0"))
    code, _, err = sizing_cli(tmp_path, capsys, "buf_1", "--corner", TYP, cells=cells)
    one_error(code, err, "ngspice exited with 1")


# the current floor

def test_current_just_below_the_floor(tmp_path):
    subckt, chains = buffer_chains(tmp_path)
    corner = CORNERS[TYP]
    sized = sizing.estimate(subckt, chains, corner, tmp_path / "free", floor=0)
    weakest = min(sized.results, key=lambda result: result.current)

    sizing.estimate(subckt, chains, corner, tmp_path / "under", floor=weakest.current * 0.999)
    with pytest.raises(GestepError, match=f"stage {weakest.stage.label()}: .* below the floor.* does not switch"):
        sizing.estimate(subckt, chains, corner, tmp_path / "over", floor=weakest.current * 1.001)


def test_swapped_stage_edge_does_not_switch(tmp_path):
    subckt, chains = buffer_chains(tmp_path, lambda text: text.replace("A rise: N fall", "A rise: N rise"))
    with pytest.raises(GestepError, match=r"stage N rise: -\d.* uA toward the rise .* does not switch"):
        sizing.estimate(subckt, chains, CORNERS[TYP], tmp_path / "work")


# gestep_ls_wilson_1

def test_wilson_estimates_within_three_of_ngspice(tmp_path):
    subckt, chains, out = sizing.size(ROOT / "cells", "ls_wilson_1", LIMITS, [TYP], tmp_path)
    (sized,) = out
    assert [chain.label() for chain in chains] == ["A rise", "A fall"]
    assert chains[0].stages[-1].label() == "X rise" and chains[1].stages[-1].label() == "X fall"

    # each estimate is set beside the crossing of its own edge
    deck = (tmp_path / "ls_wilson_1" / TYP / "tran" / "tran.sp").read_text()
    for index, chain in enumerate(chains):
        for position, stage in enumerate(chain.stages):
            line = next(line for line in deck.splitlines() if line.startswith(f"meas tran d{index}_{position} "))
            half = sized.rails[stage.supply] / 2
            assert line.split(" targ ")[1].startswith(f"v({stage.net.lower()}) val={half:g} {stage.edge}=1"), line

    # stages that the estimate misses by more than 3 are listed with their reason and do not fail
    listed = {}
    for line in (CASES / "wilson_misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, reason = line.split(":", 1)
            listed[name.strip()] = reason.strip()
    off = {}
    for result in sized.results:
        if not 1 / 3 <= result.ratio <= 3:
            name = f"{result.stage.label()} after {result.chain.label()}"
            off[name] = f"estimate {result.estimate * 1e12:.0f} ps, ngspice {result.delay * 1e12:.0f} ps"
    for name in sorted(listed):
        print(f"listed miss: {name}: {off.get(name, 'now within 3')}; {listed[name]}")
    unexpected = {name: text for name, text in off.items() if name not in listed}
    fixed = [name for name in listed if name not in off]
    assert not unexpected, unexpected
    assert not fixed, f"stages now within a factor of 3; take them off wilson_misses.txt: {fixed}"
