"""Tests of the standby study: transfer curves, criteria just past their limits, the search and V_sb."""

import math
from decimal import Decimal
from pathlib import Path

import pytest

from gestep import logic
from gestep.char import standby
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
INV = logic.read_cell(ROOT / "cells" / "gestep_inv_1.cdl")


# transfer curves

def tanh_curve(vdd=1.0, k=20.0, inverting=True):
    vin = [index * vdd / 400 for index in range(401)]
    vout = [vdd / 2 * (1 - math.tanh(k * (x - vdd / 2))) for x in vin]
    return vin, vout if inverting else [vdd - value for value in vout]


def test_unity_gain_by_hand():
    # |dVout/dVin| = (k V / 2) sech^2(k u) = 1 at cosh(k u) = sqrt(k V / 2), u = x - V/2
    u = math.acosh(math.sqrt(10)) / 20
    nml, nmh, vil, vih, vol, voh = standby.unity_gain(*tanh_curve())
    assert vil == pytest.approx(0.5 - u, abs=2e-4) and vih == pytest.approx(0.5 + u, abs=2e-4)
    assert voh == pytest.approx(0.5 * (1 + math.tanh(20 * u)), abs=2e-4)
    assert vol == pytest.approx(0.5 * (1 - math.tanh(20 * u)), abs=2e-4)
    assert nml == pytest.approx(vil - vol) and nmh == pytest.approx(voh - vih)


def test_unity_gain_of_a_buffer_matches_the_inverter():
    inverter = standby.unity_gain(*tanh_curve())
    buffer = standby.unity_gain(*tanh_curve(inverting=False))
    assert buffer == pytest.approx(inverter, abs=1e-9)


def test_curve_with_no_crossing_has_no_margins():
    vin = [index / 100 for index in range(101)]
    assert standby.unity_gain(vin, [1 - 0.5 * x for x in vin]) is None
    assert standby.unity_gain(vin, [0.3] * 101) is None


@pytest.mark.parametrize("vin, vout, words", [
    ([0, 0.5, 0.5, 1], [1, 0.9, 0.1, 0], "must rise"),
    ([0, 0.5, 1], [1, 0], "three or more"),
    ([0, 1], [1, 0], "three or more"),
])
def test_garbled_curve_fails(vin, vout, words):
    with pytest.raises(GestepError, match=words):
        standby.unity_gain(vin, vout)


def test_read_curve(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" 0.0 0.0 0.0 1.0\n 0.5 0.5 0.5 0.4\n 1.0 1.0 1.0 0.0\n")
    assert standby.read_curve(path) == ([0.0, 0.5, 1.0], [1.0, 0.4, 0.0])


@pytest.mark.parametrize("text, words", [
    (" 0.0 0.0 0.0 nan?\n", "unparsed line"),
    (" 0.0 0.0 0.0\n", "3 columns"),
    ("", "is empty"),
])
def test_garbled_curve_file_fails(tmp_path, text, words):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(GestepError, match=words):
        standby.read_curve(path)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(GestepError, match="no transfer curve"):
        standby.read_curve(tmp_path / "none.txt")


# criteria just past each limit

@pytest.mark.parametrize("point, failures", [
    (standby.Point(1.0, 0.2501, 0.2501, 1e-9, 1e-9), []),
    (standby.Point(1.0, 0.2499, 0.2501, 1e-9, 1e-9), ["NML"]),
    (standby.Point(1.0, 0.2501, 0.2499, 1e-9, 1e-9), ["NMH"]),
    (standby.Point(1.0, 0.2501, 0.2501, 0.999e-6, 1e-9), []),
    (standby.Point(1.0, 0.2501, 0.2501, 1e-9, 1.0e-6), ["delay"]),
    (standby.Point(1.0, 0.2501, 0.2501, math.inf, 1e-9), ["delay"]),
    (standby.Point(1.0, None, None, 1e-9, 1e-9), ["no unity-gain point"]),
])
def test_criteria_just_past_each_limit(point, failures):
    assert point.failures() == failures


def sweep(passing, arcs=("A to Y",)):
    """A sweep over 0.2, 0.25 and 0.3 V whose arcs pass where passing says so."""
    out = standby.Sweep("gestep_inv_1", "tt", 25, [])
    for label in arcs:
        out.points[label] = [standby.Point(vdd, 0.4 * vdd, 0.4 * vdd, 1e-9 if ok else math.inf, 1e-9)
                             for vdd, ok in zip((0.2, 0.25, 0.3), passing)]
    return out


def test_lowest_takes_the_first_point_where_every_arc_passes():
    two = sweep((False, True, True), arcs=("A to Y", "B to Y"))
    two.points["B to Y"][1].rise = math.inf
    assert standby.lowest(two) == (2, 0.3)
    assert standby.deciding(two, 2) == {"B to Y": ["delay"]}


def test_search_that_reaches_the_top_fails():
    with pytest.raises(GestepError, match="at no supply up to 3.3 V"):
        standby.lowest(sweep((False, False, False)))


def test_pass_at_the_bottom_of_the_sweep_fails():
    with pytest.raises(GestepError, match="bottom of the sweep"):
        standby.deciding(sweep((True, True, True)), 0)


def test_pass_just_above_the_bottom_is_a_result():
    first = sweep((False, True, True))
    assert standby.lowest(first) == (1, 0.25)
    assert standby.deciding(first, 1) == {"A to Y": ["delay"]}


# second simulations, just past each tolerance

@pytest.mark.parametrize("gain, level, words", [
    (-1.09, 0.836, None),
    (-0.91, 0.836, None),
    (-1.11, 0.836, "gain of -1.11"),
    (-0.89, 0.836, "gain of -0.89"),
    (-2.0, 0.836, "gain of -2"),
    (-1.0, 0.8409, None),
    (-1.0, 0.8411, "0.8411 V at the output"),
    (-1.0, 0.8309, "0.8309 V at the output"),
])
def test_unity_gain_point_against_the_second_simulation(gain, level, words):
    if words is None:
        standby.judge_point("VIL", gain, level, 0.836)
    else:
        with pytest.raises(GestepError, match=words):
            standby.judge_point("VIL", gain, level, 0.836)


@pytest.mark.parametrize("fine, coarse, passes", [
    (3.0e-9, 2.71e-9, True), (3.0e-9, 3.29e-9, True), (3.0e-9, 2.69e-9, False), (3.0e-9, 3.31e-9, False),
    (3.0e-9, 6.0e-9, False), (math.inf, 3.0e-9, False),
])
def test_sweep_delay_against_the_fine_step_run(fine, coarse, passes):
    if passes:
        standby.judge_delay("rise", fine, coarse)
    else:
        with pytest.raises(GestepError, match="largest step"):
            standby.judge_delay("rise", fine, coarse)


@pytest.mark.parametrize("entries", [[("a", 0.6), ("b", 0.65), ("c", 0.55)], [("c", 0.55), ("b", 0.65), ("a", 0.6)]])
def test_worst_in_both_orders(entries):
    assert standby.worst(entries) == ("b", 0.65)


def test_worst_of_nothing_fails():
    with pytest.raises(GestepError, match="no cell"):
        standby.worst([])


# the supply

@pytest.mark.parametrize("highest, wanted", [(0.65, "0.85"), (0.8, "1.00"), (0.805, "1.05"), (0.2, "0.35")])
def test_standby_supply_by_hand(highest, wanted):
    assert standby.standby_supply(highest) == Decimal(wanted)


@pytest.mark.parametrize("highest", [2.826, 2.87, 2.875])
def test_standby_supply_on_or_above_the_top_fails(highest):
    # from 2.826 V up V_sb rounds to 3.30 V, the top of the sweep
    with pytest.raises(GestepError, match="on or above the sweep"):
        standby.standby_supply(highest)


def test_standby_supply_just_below_the_top():
    assert standby.standby_supply(2.825) == Decimal("3.25")


@pytest.mark.parametrize("delay, scale", [(1.0, 1), (1.01, 2), (16.0, 16), (16.1, 32)])
def test_index_scale_just_past_each_power(delay, scale):
    assert standby.index_scale(delay, 1.0) == scale


def test_index_scale_without_a_delay_fails():
    with pytest.raises(GestepError, match="no slew index scale"):
        standby.index_scale(math.inf, 1.0)


def checks(cold, hot):
    out = []
    for temp, delay in ((-40, cold), (125, hot)):
        sweep = standby.Sweep("gestep_inv_1", "ss", temp, [])
        sweep.points["A to Y"] = [standby.Point(0.765, 0.3, 0.3, delay, 1e-9)]
        out.append(sweep)
    return out


@pytest.mark.parametrize("cold, hot, temp", [(2e-8, 5e-9, -40), (5e-9, 2e-8, 125)])
def test_slower_temperature_in_both_orders(cold, hot, temp):
    assert standby.slower(checks(cold, hot), Decimal("0.765"))[0] == temp


def test_standby_point_that_misses_fails():
    with pytest.raises(GestepError, match="gestep_inv_1 A to Y at ss 125 C, 0.765 V \\(delay\\)"):
        standby.check_points(checks(2e-8, math.inf), [Decimal("0.765")])


# run output

def test_results_read_never_as_no_crossing():
    log = "RESULT rise_0 1.5e-09\nRESULT fall_0 never\n"
    assert standby.results(log, 1, "run.sp") == {("rise", 0): 1.5e-09, ("fall", 0): math.inf}


@pytest.mark.parametrize("log, words", [
    ("RESULT rise_0 1e-9\n", "no delay for fall 0"),
    ("RESULT rise_0 soon\nRESULT fall_0 1e-9\n", "unparsed line"),
    ("RESULT rise_0 -1e-9\nRESULT fall_0 1e-9\n", "delay of -1e-09"),
    ("RESULT slope_0 1e-9\n", "unparsed line"),
])
def test_garbled_results_fail(log, words):
    with pytest.raises(GestepError, match=words):
        standby.results(log, 1, "run.sp")


# runs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GestepError, match="no extracted netlist"):
        standby.sweep_all([INV], tmp_path, tmp_path / "work", 1, ["tt"], [25], [Decimal("1.0")])


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "gestep_inv_1.spice").write_text(".subckt gestep_inv_1 A Y VDD VSS\nthis is no element\n.ends\n")
    with pytest.raises(GestepError, match="exited with 1"):
        standby.sweep_all([INV], tmp_path, tmp_path / "work", 1, ["tt"], [25], [Decimal("1.0")])


def never_flips(tmp_path):
    path = tmp_path / "gestep_inv_1.spice"
    path.write_text("* an inverter whose output never moves, for the tests\n.subckt gestep_inv_1 A Y VDD VSS\n"
                    "R1 Y VSS 1k\nC1 A VSS 1f\n.ends\n")
    return tmp_path


def test_output_that_never_crosses_is_never(tmp_path):
    sweeps = standby.sweep_all([INV], never_flips(tmp_path), tmp_path / "work", 1, ["tt"], [25], [Decimal("1.0")])
    point = sweeps[0].points["A to Y"][0]
    assert point.rise == math.inf and point.fall == math.inf
    assert point.failures() == ["no unity-gain point", "delay"]


def test_inverter_at_one_supply(tmp_path):
    netlists = ROOT / "build" / "extracted"
    if not (netlists / "gestep_inv_1.spice").is_file():
        pytest.fail("no extracted netlist of gestep_inv_1; run signoff extract first")
    sweeps = standby.sweep_all([INV], netlists, tmp_path, 1, ["tt"], [25], [Decimal("1.0")])
    point = sweeps[0].points["A to Y"][0]
    assert point.failures() == []
    assert 0.3 < point.nml < 0.5 and 0.3 < point.nmh < 0.5
    assert 1e-10 < point.rise < 1e-7 and 1e-10 < point.fall < 1e-7


def test_configuration_holds_both_standby_corners():
    import tomllib
    result = standby.Study([INV], [], {}, (("gestep_inv_1", "ss -40 C"), 0.65), Decimal("0.85"), [], -40, {}, {},
                           scales={"typ_standby": 16, "slow_standby": 256})
    data = tomllib.loads(standby.configuration(result, ["gestep_inv_1", "gestep_tie"]))
    assert data["kind"] == "models" and data["name"] == "gestep_standby"
    typ, slow = data["corner"]
    assert (typ["name"], typ["process"], typ["vdd"], typ["temp"], typ["params"]) == (
        "typ_standby", "tt", 0.85, 25, {"index_scale": 16})
    assert (slow["name"], slow["process"], slow["vdd"], slow["temp"], slow["params"]) == (
        "slow_standby", "ss", 0.765, -40, {"index_scale": 256})
    assert data["library"]["cells"] == ["gestep_inv_1", "gestep_tie"]
    assert standby.configuration(result, []).splitlines()[0].startswith("# Generated by `python -m gestep standby`")


def test_liberty_cells_are_every_cell_with_an_output_and_no_vddl():
    cells = standby.liberty_cells(ROOT / "cells")
    assert {"gestep_inv_1", "gestep_nand2_1", "gestep_tie"} <= set(cells)
    assert not {"gestep_ls_wilson_1", "gestep_fill_1", "gestep_tap"} & set(cells)
