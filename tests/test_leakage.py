"""Tests of the leakage report's own code: Liberty leakage, ranking, ratios and failing runs."""

from pathlib import Path

import pytest

from gestep import logic
from gestep.char import leakage, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
OURS = ROOT / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib"
INV = logic.read_cell(ROOT / "cells" / "gestep_inv_1.cdl")


def kit_liberty():
    return spice.pdk_root() / leakage.KIT_LIBERTY


def test_kit_liberty_leakage_by_state():
    # 43.5374 pW with A low and 82.469 pW with A high
    found = leakage.liberty_leakage(kit_liberty(), "sg13g2_inv_1", ["A"])
    assert found[frozenset({("A", 0)})] == pytest.approx(43.5374e-12)
    assert found[frozenset({("A", 1)})] == pytest.approx(82.469e-12)


def test_kit_liberty_reads_star_as_and():
    found = leakage.liberty_leakage(kit_liberty(), "sg13g2_nand2_1", ["A", "B"])
    assert len(found) == 4


def test_our_liberty_leakage_by_state():
    found = leakage.liberty_leakage(OURS, "gestep_nand2_1", ["A", "B"])
    assert set(found) == {frozenset({("A", a), ("B", b)}) for a in (0, 1) for b in (0, 1)}
    assert all(0 < value < 1e-11 for value in found.values())


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("leakage_power_unit : \"1pW\";", "leakage_power_unit : \"1mW\";"), "is not read"),
    (lambda text: text.replace("when : \"!A\";", ""), "lacks when or value"),
    (lambda text: text.replace("when : \"!A\";", "when : \"!C\";"), "does not give every input"),
])
def test_garbled_liberty_fails(tmp_path, change, words):
    text = OURS.read_text()
    path = tmp_path / "bad.lib"
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(GestepError, match=words):
        leakage.liberty_leakage(path, "gestep_inv_1", ["A"])


def test_missing_cell_or_liberty_fails(tmp_path):
    with pytest.raises(GestepError, match="has no cell gestep_none_1"):
        leakage.liberty_leakage(OURS, "gestep_none_1", ["A"])
    with pytest.raises(GestepError, match="no Liberty file"):
        leakage.liberty_leakage(tmp_path / "none.lib", "gestep_inv_1", ["A"])


@pytest.mark.parametrize("entries", [[("a", 30.0), ("b", 28.1), ("c", 1000.0)],
                                     [("c", 1000.0), ("b", 28.1), ("a", 30.0)]])
def test_least_in_both_orders(entries):
    assert leakage.least(entries) == ("b", 28.1)


def test_least_of_nothing_and_ratio_of_zero_fail():
    with pytest.raises(GestepError, match="no entry"):
        leakage.least([])
    with pytest.raises(GestepError, match="gives no ratio"):
        leakage.ratio(1e-12, 0.0)
    assert leakage.ratio(2e-12, 1e-12) == pytest.approx(2.0)


def entry(tmp_path):
    return leakage.Entry("gestep_inv_1", "tt", 25, 1.2, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GestepError, match="exited with 1|none.spice"):
        leakage.measure(INV, entry(tmp_path), tmp_path / "none.spice", INV.states())


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt gestep_inv_1 A Y VDD VSS\nthis is no element\n.ends\n")
    with pytest.raises(GestepError, match="exited with 1"):
        leakage.measure(INV, entry(tmp_path), netlist, INV.states())


def test_cell_that_draws_nothing_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt gestep_inv_1 A Y VDD VSS\nR1 Y VSS 1k\n.ends\n")
    with pytest.raises(GestepError, match="draws"):
        leakage.measure(INV, entry(tmp_path), netlist, INV.states())


def test_standby_supply_from_the_configuration(tmp_path):
    path = tmp_path / "standby.toml"
    path.write_text('[[corner]]\nname = "typ_standby"\nprocess = "tt"\nvdd = 0.85\ntemp = 25\n')
    assert leakage.standby_supply(path) == 0.85
    path.write_text('[[corner]]\nname = "slow_standby"\nprocess = "ss"\nvdd = 0.765\ntemp = -40\n')
    with pytest.raises(GestepError, match="no corner typ_standby"):
        leakage.standby_supply(path)


@pytest.mark.parametrize("ratio, passes", [(0.71, True), (1.39, True), (0.69, False), (1.41, False), (2.0, False)])
def test_band_just_past_each_end(ratio, passes):
    rows = [("sg13g2_inv_1", "A", 1e-12, 1e-12), ("sg13g2_inv_1", "!A", 1e-12, ratio * 1e-12)]
    if passes:
        leakage.check_band(rows)
    else:
        with pytest.raises(GestepError, match="sg13g2_inv_1 when !A"):
            leakage.check_band(rows)


def test_power_counts_the_inputs_held_high(tmp_path, monkeypatch):
    log = {"idd_0": -1e-12, "iin_0_a": 0.0, "idd_1": -2e-12, "iin_1_a": -0.5e-12}
    monkeypatch.setattr(leakage.spice, "run", lambda *args: log)
    found = leakage.measure(INV, entry(tmp_path), tmp_path / "any.spice", INV.states())
    assert found.currents == pytest.approx([1e-12, 2e-12])
    assert found.powers == pytest.approx([1.2e-12, 1.2 * 2.5e-12])


def test_missing_input_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(leakage.spice, "run", lambda *args: {"idd_0": -1e-12, "idd_1": -2e-12})
    with pytest.raises(GestepError, match="no current of input A"):
        leakage.measure(INV, entry(tmp_path), tmp_path / "any.spice", INV.states())
