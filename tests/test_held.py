"""Tests of the check of a shifter's fall after its input was held high."""

import re
from argparse import Namespace
from pathlib import Path

import pytest

from gestep.char import held, measure, spice
from gestep.errors import GestepError
from gestep.libread import Liberty
from gestep.logic import read_cell

ROOT = Path(__file__).resolve().parents[1]
WILSON = read_cell(ROOT / "cells" / "gestep_ls_wilson_1.cdl")
TYP = "typ_3p30V_25C"
CORNERS = {corner.name: corner for corner in spice.corners(ROOT / "signoff" / "gestep.limits.toml")}


def point(ngspice, liberty):
    return (0.1, 0.02, ngspice, liberty)


# errors and the worst point

@pytest.mark.parametrize("ngspice, liberty, expected", [
    (1.0501, 1.0, 5.01),
    (1.0499, 1.0, 4.99),
    (0.9499, 1.0, -5.01),
    (0.0321, 0.030, 7.0),
    (0.0319, 0.030, 0.0),
    (0.0281, 0.030, 0.0),
    (0.0279, 0.030, -7.0),
])
def test_error_past_and_within_the_limits(ngspice, liberty, expected):
    assert held.error_pct(ngspice, liberty) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ngspice, liberty", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0),
                                              (1.0, float("inf"))])
def test_a_garbled_delay_fails(ngspice, liberty):
    with pytest.raises(GestepError, match="is not a delay"):
        held.error_pct(ngspice, liberty)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_error_in_either_order(order):
    points = [point(1.03, 1.0), point(0.94, 1.0), point(1.05, 1.0)][::order]
    found, error = held.worst(points)
    assert found[2] == 0.94 and error == pytest.approx(-6.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_between_two_positive_errors(order):
    points = [point(1.02, 1.0), point(1.07, 1.0)][::order]
    assert held.worst(points)[1] == pytest.approx(7.0)


def test_worst_of_nothing_fails():
    with pytest.raises(GestepError, match="no point"):
        held.worst([])


# reading a run

POINTS = [(0.02, 0.001), (3.0, 0.15)]


def values(**change):
    out = {"d_0": 1.2e-9, "before_0": 3.3, "end_0": 0.0, "d_1": 4.0e-9, "before_1": 3.29, "end_1": 0.02}
    out.update(change)
    return {key: value for key, value in out.items() if value is not None}


def test_delays_of_a_run():
    assert held.delays(values(), POINTS, 3.3) == pytest.approx([1.2, 4.0])


def test_a_missing_measurement_fails():
    with pytest.raises(GestepError, match="d_1 is missing"):
        held.delays(values(d_1=None), POINTS, 3.3)


@pytest.mark.parametrize("change", [{"before_0": 3.2}, {"end_1": 0.04}])
def test_an_output_that_has_not_settled_fails(change):
    with pytest.raises(measure.Unsettled):
        held.delays(values(**change), POINTS, 3.3)


# the environment and the Liberty

ENVIRONMENT = {"SIGNOFF_CORNER": TYP, "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
               "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2"}


@pytest.mark.parametrize("name", held.ENVIRONMENT)
def test_a_missing_variable_fails(monkeypatch, name):
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(name)
    with pytest.raises(GestepError, match=f"{name} is not set"):
        held.environment()


def test_a_garbled_supply_fails(monkeypatch):
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2V")
    with pytest.raises(GestepError, match="must be numbers"):
        held.environment()


def liberty_copy(tmp_path, change=lambda text: text, corner=TYP):
    folder = tmp_path / "lib" / corner
    folder.mkdir(parents=True)
    text = (ROOT / "lib" / corner / f"gestep_{corner}.lib").read_text()
    (folder / f"gestep_{corner}.lib").write_text(change(text))
    return Liberty(tmp_path / "lib", corner)


def test_the_table_is_the_committed_cell_fall(tmp_path):
    slews, loads, rows = held.table(liberty_copy(tmp_path), WILSON)
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
    assert rows[0][0] > 0.1


def test_other_slew_thresholds_fail(tmp_path):
    lib = liberty_copy(tmp_path, lambda text: re.sub(r"slew_lower_threshold_pct_(rise|fall) : 20",
                                                     r"slew_lower_threshold_pct_\1 : 10", text))
    with pytest.raises(GestepError, match="slew_lower_threshold_pct is 10"):
        held.table(lib, WILSON)


def test_a_cell_without_the_arc_fails(tmp_path):
    lib = liberty_copy(tmp_path, lambda text: text.replace("cell (gestep_ls_wilson_1)", "cell (gestep_other)"))
    with pytest.raises(GestepError, match="no cell gestep_ls_wilson_1"):
        held.table(lib, WILSON)


def test_a_table_that_does_not_match_its_index_fails(tmp_path):
    def drop_a_row(text):
        start = text.index("cell_fall", text.index("cell (gestep_ls_wilson_1)"))
        row = text.index('"', text.index("values (", start))
        end = text.index('"', text.index('"', row + 1) + 1)
        return text[:row] + text[end:]
    with pytest.raises(GestepError, match="does not match its indices"):
        held.table(liberty_copy(tmp_path, drop_a_row), WILSON)


# the decks

def test_the_settled_deck_starts_with_the_input_high():
    text = held.deck(WILSON, 3.3, 1.2, "h.spice", "n.spice", POINTS, None)
    assert text.count("alterparam idle = 1.2") == 2 and "alterparam idle = 0" not in text
    assert len(re.findall(r"^tran ", text, re.M)) == 2 and "fall=1 targ v(x) val=1.65 fall=1" in text


def test_a_held_deck_rises_from_low_and_waits():
    text = held.deck(WILSON, 3.3, 1.2, "h.spice", "n.spice", POINTS[:1], 1e-5)
    assert "alterparam idle = 0" in text
    ramp = 0.02e-9 / 0.6
    t2 = float(re.search(r"alterparam t2 = (\S+)", text).group(1))
    assert t2 == pytest.approx(measure.START + ramp + 1e-5)


# a run on the extracted netlist against a Liberty of one point

def one_point_liberty(tmp_path, slew, load, fall):
    """The committed typical library with the Wilson's cell_fall reduced to one grid point."""
    def change(text):
        start = text.index("cell_fall", text.index("cell (gestep_ls_wilson_1)"))
        end = text.index("}", start)
        block = (f'cell_fall (delay_5x5) {{\n          index_1 ("{slew}");\n          index_2 ("{load}");\n'
                 f'          values ("{fall}");\n        ')
        return text[:start] + block + text[end:]
    return liberty_copy(tmp_path, change)


def run_check(tmp_path, netlists, fall, monkeypatch, capsys):
    """The check in this process, its holds cut to the edges bench's 100 ns."""
    netlist = netlists / "gestep_ls_wilson_1.spice"
    one_point_liberty(tmp_path, 0.06, 0.005, fall)
    header = tmp_path / "header.spice"
    header.write_text(spice.header("held test", CORNERS[TYP], netlist).replace(f".include {netlist.resolve()}", ""))
    for key, value in dict(ENVIRONMENT, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                           SIGNOFF_DIR=str(tmp_path / "run")).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(held, "HOLDS", (100e-9,))
    capsys.readouterr()
    assert held.run(Namespace(cell="ls_wilson_1", cells_dir=str(ROOT / "cells"), libs=str(tmp_path / "lib"))) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+_error_pct) = (\S+)$", out, re.M)}


@pytest.fixture(scope="module")
def edges_fall(netlists, tmp_path_factory):
    """The fall of benches/ls_wilson_edges.sp on the extracted netlist: A ramps in 100 ps (a 60 ps slew), is
    high for 100 ns and falls into 5 fF, as the check's 100 ns hold does."""
    corner = CORNERS[TYP]
    deck = (ROOT / "benches" / "ls_wilson_edges.sp").read_text().split("\n", 1)[1]
    text = spice.header("edges", corner, netlists / "gestep_ls_wilson_1.spice") + deck
    log = spice.execute(text, tmp_path_factory.mktemp("edges"))
    return float(re.search(r"^fall_delay_ps = (\S+)", log, re.M).group(1)) / 1000


def test_a_second_simulation_agrees_after_100_ns(tmp_path, netlists, edges_fall, monkeypatch, capsys):
    """The edges bench's fall as the table gives a held error of a fraction of a percent."""
    figures = run_check(tmp_path, netlists, f"{edges_fall:.5f}", monkeypatch, capsys)
    assert figures["held_error_pct"] < 1.0


def test_a_table_10_percent_fast_fails(tmp_path, netlists, edges_fall, monkeypatch, capsys):
    figures = run_check(tmp_path, netlists, f"{edges_fall / 1.10:.5f}", monkeypatch, capsys)
    assert figures["settled_error_pct"] > 5 and figures["held_error_pct"] > 5


def test_a_hold_is_as_accurate_as_fine_steps_throughout(tmp_path, netlists):
    """At the slow corner with a 3 ns slew, where a hold in 1 ns steps came out 186 ps short, the grid of
    breakpoints gives the fall of a run in the characteriser's 5 ps steps from start to end."""
    corner = CORNERS["slow_3p00V_125C"]
    netlist = netlists / "gestep_ls_wilson_1.spice"
    header = tmp_path / "header.spice"
    header.write_text(spice.header("held test", corner, netlist).replace(f".include {netlist.resolve()}", ""))
    text = held.deck(WILSON, corner.vdd, corner.params["vddl"], header, netlist, [(3.0, 0.02)], 100e-9)
    fine = re.sub(r"^tran \S+ ", "tran 5e-12 ", text, flags=re.M)
    fine = "\n".join(line for line in fine.splitlines() if not line.startswith("vgrid"))
    assert fine != text and "vgrid" in text
    gridded = spice.run(text, tmp_path / "grid")["d_0"]
    reference = spice.run(fine, tmp_path / "fine")["d_0"]
    assert gridded == pytest.approx(reference, rel=1e-3)
