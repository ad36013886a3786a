import subprocess
import sys
from pathlib import Path

import pytest

from gestep.char import libread, logic, measure, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TYP = ROOT / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib"


@pytest.fixture(scope="module")
def netlists():
    folder = ROOT / "build" / "extracted"
    if not (folder / "gestep_inv_1.spice").exists():
        done = subprocess.run(["signoff", "extract", "signoff/gestep.toml"], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def typ():
    return next(c for c in spice.corners(ROOT / "signoff" / "gestep.limits.toml") if c.name == "typ_3p30V_25C")


# functions and arcs

def test_functions_and_arcs():
    nand = logic.read_cell(ROOT / "cells" / "gestep_nand2_1.cdl")
    assert [(pin, out, sense, sides) for pin, out, sense, sides in nand.arcs()] == [
        ("A", "Y", "negative_unate", [{"B": 1}]), ("B", "Y", "negative_unate", [{"A": 1}])]
    assert len(nand.states()) == 4
    tie = logic.read_cell(ROOT / "cells" / "gestep_tie.cdl")
    assert tie.arcs() == [] and tie.functions["HI"].value({}) == 1 and tie.functions["LO"].value({}) == 0


@pytest.mark.parametrize("text, value", [("!A", 0), ("!(A&B)", 0), ("A|B&!B", 1), ("A^B", 0), ("!A|!B", 0)])
def test_expressions(text, value):
    assert logic.Expression(text).value({"A": 1, "B": 1}) == value


@pytest.mark.parametrize("text", ["A&", "(A", "A B", "A+B", "", "!"])
def test_garbled_expressions(text):
    with pytest.raises(GestepError):
        logic.Expression(text)


@pytest.mark.parametrize("case, words", [
    ("gestep_nofunction.cdl", "has no *.FUNCTION"),
    ("gestep_badpin.cdl", "C is no input"),
    ("gestep_notoutput.cdl", "is not an output"),
])
def test_bad_function_lines(case, words):
    with pytest.raises(GestepError, match=words.replace("*", r"\*")):
        logic.read_cell(CASES / case)


def test_non_unate_arc_is_refused():
    with pytest.raises(GestepError, match="not unate"):
        logic.read_cell(CASES / "gestep_xor.cdl").arcs()


# runs that cannot measure

def test_unsettled_output_fails(netlists, monkeypatch, tmp_path):
    cell = logic.read_cell(ROOT / "cells" / "gestep_inv_1.cdl")
    pin, out, sense, sides = cell.arcs()[0]
    monkeypatch.setattr(measure, "window", lambda ramp, load: ramp + 20e-12)
    deck = measure.arc_deck(cell, typ(), netlists / "gestep_inv_1.spice", pin, out, sense, sides[0])
    with pytest.raises(GestepError):
        measure.arc_tables(spice.run(deck, tmp_path, "arc"), typ(), sense)


def test_missing_measurement_fails():
    with pytest.raises(GestepError, match="missing"):
        measure.arc_tables({}, typ(), "negative_unate")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(GestepError):
        spice.run("* broken\nxdut a b nosuchcell\n.end\n", tmp_path, "broken")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gestep", "lib", "inv_1", "--netlists", str(tmp_path),
                             "--out", str(tmp_path / "lib")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr
    assert not (tmp_path / "lib").exists()


# a second look at energy per edge, by a deck of its own

SECOND_LOOK = """\
* gestep_inv_1 energy per edge, one edge per run, supply current through a sense source
.lib {models} mos_tt
.temp 25
.include {netlist}
.options method=gear
xdut a y vdd vss gestep_inv_1
vsupply vdd_in 0 3.3
vsense vdd_in vdd 0
vvss vss 0 0
vin a 0 pwl(0 {start} 1n {start} {end_time} {finish})
cload y 0 {load}
.control
tran 2p 40n
meas tran charge integ i(vsense) from=1n to=40n
echo "RESULT charge $&charge"
quit
.endc
.end
"""


def supply_energy(netlists, tmp_path, rising):
    slew, load = measure.SLEWS[2], measure.LOADS[3]
    ramp = slew * 1e-9 / (measure.HIGH - measure.LOW)
    deck = SECOND_LOOK.format(models=spice.pdk_root() / spice.MODELS, netlist=netlists / "gestep_inv_1.spice",
                              start=0 if rising else 3.3, finish=3.3 if rising else 0, end_time=1e-9 + ramp,
                              load=f"{load}p")
    values = spice.run(deck, tmp_path / ("rise" if rising else "fall"), "energy")
    return values["charge"] * 3.3 * 1e12, load * 1e-12 * 3.3 ** 2 * 1e12


def test_energy_per_edge_against_a_second_simulation(netlists, tmp_path):
    """Input rising makes Y fall, so the supply gives little; input falling charges the load."""
    cell = libread.read(TYP).child("cell", "gestep_inv_1")
    power = cell.child("pin", "Y").child("internal_power")
    rise = libread.table(power.child("rise_power"))[2][2][3]
    fall = libread.table(power.child("fall_power"))[2][2][3]

    falling_output, _ = supply_energy(netlists, tmp_path, rising=True)
    rising_output, cv2 = supply_energy(netlists, tmp_path, rising=False)

    # the load's CV2 comes from the supply on the rising output only, so a swapped edge is off by CV2
    assert rising_output - cv2 == pytest.approx(rise, rel=0.2)
    assert falling_output == pytest.approx(fall, rel=0.2, abs=0.002)
    assert rising_output > 5 * abs(falling_output)


# corner tables with includes

def test_corners_merge_an_included_table():
    table = spice.corners(ROOT / "tests" / "cases" / "char" / "corners" / "config.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in table] == [
        ("typ", "tt", 3.3, 25), ("slow", "ss", 3.0, 125), ("cold", "sf", 3.6, -40)]
    assert table[0].params == {"vddl": 1.2}


@pytest.mark.parametrize("case, words", [
    ("lost_include.toml", "no corner table tests/cases/char/corners/nosuch.toml"),
    ("half.toml", "corner cold is incomplete"),
])
def test_corner_tables_that_fail(case, words):
    with pytest.raises(GestepError, match=words):
        spice.corners(ROOT / "tests" / "cases" / "char" / "corners" / case)
