"""Tests of the check of every delay and slew table between its grid points."""

import math
import re
from argparse import Namespace
from pathlib import Path

import pytest

from gestep.char import between, measure, spice
from gestep.errors import GestepError
from gestep.libread import Liberty
from gestep.logic import read_cell

ROOT = Path(__file__).resolve().parents[1]
TYP = "typ_3p30V_25C"
CORNERS = {corner.name: corner for corner in spice.corners(ROOT / "signoff" / "gestep.limits.toml")}
INV = read_cell(ROOT / "cells" / "gestep_inv_1.cdl")


# the middle points and the interpolation

def test_middles_are_geometric_means():
    assert between.middles([0.1, 0.4, 1.6]) == pytest.approx([0.2, 0.8])


@pytest.mark.parametrize("index, words", [([0.1], "fewer than two"), ([0.1, 0.1], "does not rise"),
                                          ([0.4, 0.1], "does not rise"), ([0.0, 0.1], "not above 0"),
                                          ([0.1, math.nan], "not above 0")])
def test_a_garbled_index_fails(index, words):
    with pytest.raises(GestepError, match=words):
        between.middles(index)


ROWS = [[1.0, 2.0], [3.0, 8.0]]


def test_bilinear_by_hand():
    # x = y = 0.5: the mean of the four corners
    assert between.bilinear([1.0, 3.0], [10.0, 20.0], ROWS, 2.0, 15.0) == pytest.approx(3.5)
    # x = 0.25, y = 0.75: 0.1875 * 1 + 0.5625 * 2 + 0.0625 * 3 + 0.1875 * 8
    assert between.bilinear([1.0, 3.0], [10.0, 20.0], ROWS, 1.5, 17.5) == pytest.approx(3.0)


def test_bilinear_gives_the_grid_values():
    assert [between.bilinear([1.0, 3.0], [10.0, 20.0], ROWS, s, c) for s in (1.0, 3.0) for c in (10.0, 20.0)] \
        == pytest.approx([1.0, 2.0, 3.0, 8.0])


def test_bilinear_outside_the_index_fails():
    with pytest.raises(GestepError, match="outside the index"):
        between.bilinear([1.0, 3.0], [10.0, 20.0], ROWS, 3.5, 15.0)


# the limits

def table(rows, slews=(0.1, 0.4), loads=(0.005, 0.02), kind="cell_fall"):
    return between.Table(CORNERS[TYP], "gestep_inv_1", "A", "Y", kind, list(slews), list(loads), rows)


def flat(value):
    """A table whose interpolated value is value everywhere."""
    return table([[value, value], [value, value]])


@pytest.mark.parametrize("liberty, ngspice, miss", [
    (1.0, 1.0501, True), (1.0, 1.0499, False), (1.0, 0.9499, True), (1.0, 0.9501, False),
    (0.030, 0.0321, True), (0.030, 0.0319, False), (0.030, 0.0279, True), (0.030, 0.0281, False),
    # delays below 0, where a slow input crosses its midpoint after a light output
    (-0.020, -0.0125, True), (-0.020, -0.0215, False), (-0.100, -0.1051, True),
    (0.0, 0.0021, True), (0.0, -0.0019, False),
])
def test_a_point_just_past_each_limit(liberty, ngspice, miss):
    found = flat(liberty)
    found.measured = {point: ngspice for point in found.points()}
    assert verdict(found, {}).startswith("FAIL") == miss


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_in_either_order(order):
    found = table([[1.0, 1.0, 1.0], [1.0, 1.0, 1.0]], loads=(0.005, 0.02, 0.08))
    points = found.points()
    found.measured = dict(zip(points, [1.03, 0.93][::order]))
    slew, load, ngspice, liberty, error = found.worst()
    assert ngspice == 0.93 and error == pytest.approx(-7.0) and (slew, load) == points[::order][1]
    assert found.misses() == 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_side_state_is_kept(order):
    found = flat(1.0)
    point = found.points()[0]
    runs = [{("fall", "delay") + point: value} for value in (1.02, 1.09)][::order]
    for values in runs:
        between.record([found], values, [point])
    assert found.measured[point] == 1.09


def test_a_missing_point_fails():
    found = flat(1.0)
    assert between.verdicts([found], {})[0][0][3].startswith("FAIL: no ngspice value")


# reading the Liberty

def liberty_copy(tmp_path, change=lambda text: text, corner=TYP):
    folder = tmp_path / "lib" / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "lib" / corner / f"gestep_{corner}.lib").read_text()
    (folder / f"gestep_{corner}.lib").write_text(change(text))
    return Liberty(tmp_path / "lib", corner)


def tables_of(lib, name):
    return between.cell_tables(lib, CORNERS[TYP], ROOT / "cells", name)


def test_the_committed_liberty_gives_four_tables_an_arc(tmp_path):
    lib = liberty_copy(tmp_path)
    _, arcs, found = tables_of(lib, "gestep_nand2_1")
    assert sorted((pin, sense) for pin, _, sense, _ in arcs) == [("A", "negative_unate"), ("B", "negative_unate")]
    assert sorted(t.kind for t in found if t.pin == "A") == sorted(between.KINDS.values())
    assert [sides for pin, _, _, sides in arcs if pin == "A"] == [[{"B": 1}]]


def inv_text(text):
    start = text.index("cell (gestep_inv_1)")
    return start, text.index("cell (", start + 1)


def in_inv(old, new, count=1):
    def change(text):
        start, end = inv_text(text)
        part = text[start:end]
        assert old in part
        return text[:start] + part.replace(old, new, count) + text[end:]
    return change


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"variable_1 : input_net_transition;\n(\s*)variable_2 : total_output_net_capacitance;",
                         r"variable_1 : total_output_net_capacitance;\n\1variable_2 : input_net_transition;",
                         text, count=1), "uses template"),
    (in_inv("cell_fall (", "cell_fell ("), "no cell_fall"),
    (in_inv("timing_type : combinational;", "timing_type : rising_edge;"), "rising_edge is not one"),
    (in_inv("timing_sense : negative_unate;", "timing_sense : non_unate;"), "non_unate is not one"),
    (in_inv("timing_sense : negative_unate;", "timing_sense : positive_unate;"), "not those of its CDL"),
    (in_inv('related_pin : "A";', 'related_pin : "A B";'), "is not one pin"),
])
def test_a_liberty_that_the_check_cannot_read_fails(tmp_path, change, words):
    with pytest.raises(GestepError, match=words):
        tables_of(liberty_copy(tmp_path, change), "gestep_inv_1")


def test_a_garbled_value_fails(tmp_path):
    change = in_inv("values ( \\\n            \"", "values ( \\\n            \"x")
    with pytest.raises(GestepError, match="garbled"):
        tables_of(liberty_copy(tmp_path, change), "gestep_inv_1")


# the deck and its results

POINTS = [(0.2, 0.01), (1.549, 0.0316)]


def test_the_deck_runs_both_edges_from_dc():
    text = between.deck(INV, CORNERS[TYP], "n.spice", "A", "Y", "negative_unate", {}, POINTS)
    assert len(re.findall(r"^tran ", text, re.M)) == 4 and len(re.findall(r"^reset$", text, re.M)) == 4
    assert "meas tran d_rise_0 trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1" in text
    assert "meas tran d_fall_1 trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1" in text


def results(**change):
    out = {}
    for index in range(len(POINTS)):
        slew = POINTS[index][0]
        for edge, start, end in (("rise", 3.3, 0.0), ("fall", 0.0, 3.3)):
            out.update({f"d_{edge}_{index}": 0.1e-9, f"s_{edge}_{index}": 0.2e-9, f"si_{edge}_{index}": slew * 1e-9,
                        f"start_{edge}_{index}": start, f"end_{edge}_{index}": end})
    out.update(change)
    return {key: value for key, value in out.items() if value is not None}


def test_the_figures_of_a_run():
    found = between.figures(results(d_rise_1=0.3e-9), POINTS, 3.3, "negative_unate")
    assert found[("fall", "delay", 1.549, 0.0316)] == pytest.approx(0.3)
    assert found[("rise", "slew", 0.2, 0.01)] == pytest.approx(0.2) and len(found) == 8


@pytest.mark.parametrize("change, error", [
    ({"s_fall_0": None}, "s_fall_0 is missing"),
    ({"start_rise_1": 3.2}, "before the input rises"),
    ({"si_fall_0": 0.203e-9}, "input fall slew"),
])
def test_a_garbled_run_fails(change, error):
    with pytest.raises(GestepError, match=error):
        between.figures(results(**change), POINTS, 3.3, "negative_unate")


def test_an_output_that_has_not_settled_is_retried():
    with pytest.raises(measure.Unsettled):
        between.figures(results(end_fall_0=3.2), POINTS, 3.3, "negative_unate")


# the pending list

def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(GestepError, match="no pending list"):
        between.listed(tmp_path / "pending")


def test_a_row_without_a_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("plan:between:typ_3p30V_25C:gestep_inv_1:A-Y:cell_fall\n")
    with pytest.raises(GestepError, match="has no reason"):
        between.listed(tmp_path / "pending")


def verdict(found, rows):
    return between.verdicts([found], rows)[0][0][3]


def test_listed_and_stale_rows():
    miss, good = flat(1.0), flat(1.0)
    miss.measured = {point: 1.2 for point in miss.points()}
    good.measured = {point: 1.0 for point in good.points()}
    assert verdict(miss, {}) == "FAIL: not on the pending list"
    assert verdict(miss, {miss.key(): "why"}) == "listed miss"
    assert verdict(good, {good.key(): "why"}).startswith("FAIL: passes")
    other = "plan:between:typ_3p30V_25C:gestep_inv_1:A-Y:cell_rise"
    assert between.verdicts([miss], {miss.key(): "why", other: "why"})[1] == [other]


# runs on the extracted netlists

def test_a_second_simulation_agrees_at_grid_points(netlists, tmp_path):
    """The check's own decks at one grid point of the committed typical Liberty, for an inverter and a
    shifter: each table within 1 %, which a swapped edge or sense would break."""
    lib = Liberty(ROOT / "lib", TYP)
    corner = CORNERS[TYP]
    for name, output, sense in (("gestep_inv_1", "Y", "negative_unate"), ("gestep_ls_xlatch_1", "X", "positive_unate")):
        cell = read_cell(ROOT / "cells" / f"{name}.cdl")
        point = (0.4, 0.02)
        job = (cell, corner, netlists / f"{name}.spice", "A", output, sense, {}, [point], tmp_path / name)
        values = between.simulate(job)
        for (edge, figure), kind in between.KINDS.items():
            assert values[(edge, figure) + point] == pytest.approx(lib.point(name, "A", output, kind, *point),
                                                                    rel=0.01), (name, kind)


def inv_only(tmp_path, corner=TYP):
    """The typical library with gestep_inv_1 alone, its tables cut to the 2 by 2 grid around 0.2 ns, 10 fF."""
    lib = Liberty(ROOT / "lib", corner)
    slews, loads = [0.1, 0.4], [0.005, 0.02]

    def change(text):
        start, end = inv_text(text)
        part = text[start:end]
        template = re.search(r"lu_table_template \((\w+)\)", text).group(1)
        for kind in between.KINDS.values():
            rows = [[lib.point("gestep_inv_1", "A", "Y", kind, s, c) for c in loads] for s in slews]
            block = (f'{kind} ({template}) {{\n          index_1 ("0.1, 0.4");\n          index_2 ("0.005, 0.02");\n'
                     "          values (" + ", ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows)
                     + ");\n        }")
            first = part.index(f"{kind} (")
            part = part[:first] + block + part[part.index("}", first) + 1:]
        library_end = text.index("  cell (")
        return text[:library_end] + part + "}\n"
    liberty_copy(tmp_path, change, corner)
    limits = tmp_path / "limits.toml"
    c = CORNERS[corner]
    limits.write_text(f'[[corner]]\nname = "{c.name}"\nprocess = "{c.process}"\nvdd = {c.vdd}\ntemp = {c.temp}\n')
    return limits


def test_the_coarse_grid_of_the_inverter_fails(netlists, tmp_path, capsys):
    """Between 0.1 and 0.4 ns and 5 and 20 fF the inverter's fall bends, so the middle of that cell misses,
    as it did in the 3.3 V Liberty of five points a side."""
    limits = inv_only(tmp_path)
    args = Namespace(limits=str(limits), libs=str(tmp_path / "lib"), cells_dir=str(ROOT / "cells"),
                     netlists=str(netlists), work=str(tmp_path / "run"), jobs=1, pending=None)
    assert between.run(args) == 1
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if " cell_fall " in line)
    assert "FAIL: not on the pending list" in line and float(line.split()[8]) > 5

    pending = tmp_path / "pending"
    rows = [f"plan:between:{TYP}:gestep_inv_1:A-Y:{kind}" for kind in re.findall(
        r"A-Y\s+(\w+) .*FAIL: not on the pending list", out)]
    pending.write_text("".join(f"{row} a coarse grid\n" for row in rows))
    assert between.run(Namespace(**{**vars(args), "pending": str(pending)})) == 0


def test_a_missing_netlist_fails(tmp_path, capsys):
    limits = inv_only(tmp_path)
    (tmp_path / "none").mkdir()
    args = Namespace(limits=str(limits), libs=str(tmp_path / "lib"), cells_dir=str(ROOT / "cells"),
                     netlists=str(tmp_path / "none"), work=str(tmp_path / "run"), jobs=1, pending=None)
    assert between.run(args) == 1
    assert "FAIL: no extracted netlist" in capsys.readouterr().out


def test_a_corner_without_its_liberty_fails(tmp_path):
    inv_only(tmp_path)
    with pytest.raises(GestepError, match="slow_3p00V_125C: no Liberty file"):
        between.check(ROOT / "signoff" / "gestep.limits.toml", tmp_path / "lib", ROOT / "cells", tmp_path,
                      tmp_path / "run", 1)
