import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gestep import libread, logic
from gestep.char import cli, liberty, measure, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TYP = ROOT / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib"
WILSON = ROOT / "cells" / "gestep_ls_wilson_1.cdl"
INVERTER = ROOT / "cells" / "gestep_inv_1.cdl"


def corner(name):
    return next(c for c in spice.corners(ROOT / "signoff" / "gestep.limits.toml") if c.name == name)


def typ():
    return corner("typ_3p30V_25C")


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
    monkeypatch.setattr(measure, "window", lambda ramp, load, scale=1: ramp + 20e-12)
    deck = measure.arc_deck(cell, typ(), netlists / "gestep_inv_1.spice", pin, out, sense, sides[0])
    with pytest.raises(GestepError):
        measure.arc_tables(spice.run(deck, tmp_path, "arc"), cell, typ(), sense)


def arc_job(tmp_path, corner=None):
    cell = logic.read_cell(ROOT / "cells" / "gestep_inv_1.cdl")
    pin, out, sense, sides = cell.arcs()[0]
    corner = corner or spice.Corner("typ_standby", "tt", 0.85, 25, {"index_scale": 16})
    return (cell, corner, tmp_path / "none.spice", pin, out, sense, sides[0], tmp_path)


@pytest.mark.parametrize("misses, scale", [(0, 1), (1, 4), (3, 64)])
def test_arc_window_grows_until_it_settles(monkeypatch, tmp_path, misses, scale):
    scales = []

    def deck(*args):
        scales.append(args[-1])
        return "deck"

    def tables(values, *args):
        if len(scales) <= misses:
            raise measure.Unsettled("output has not settled")
        return {"scale": scales[-1]}

    monkeypatch.setattr(measure, "arc_deck", deck)
    monkeypatch.setattr(spice, "run", lambda *args: {})
    monkeypatch.setattr(measure, "arc_tables", tables)
    assert cli.arc_task(arc_job(tmp_path)) == {"scale": scale}
    assert scales == list(cli.WINDOW_SCALES[:misses + 1])


def test_arc_that_never_settles_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(measure, "arc_deck", lambda *args: "deck")
    monkeypatch.setattr(spice, "run", lambda *args: (_ for _ in ()).throw(
        GestepError("arc.sp: Error: measure  d_rise  trig(TARG) : out of interval")))
    with pytest.raises(GestepError, match="even in a window 64 times"):
        cli.arc_task(arc_job(tmp_path))


def test_unsettled_arc_at_a_3v3_corner_is_retried_once(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(measure, "arc_deck", lambda *args: calls.append(args) or "deck")
    monkeypatch.setattr(spice, "run", lambda *args: {})
    monkeypatch.setattr(measure, "arc_tables", lambda *args: (_ for _ in ()).throw(measure.Unsettled("not settled")))
    with pytest.raises(GestepError, match="not settled, even in a window 4 times"):
        cli.arc_task(arc_job(tmp_path, typ()))
    assert [call[-1] for call in calls] == [1, 4]


def test_arc_at_a_3v3_corner_settles_in_the_second_window(monkeypatch, tmp_path):
    scales = []
    monkeypatch.setattr(measure, "arc_deck", lambda *args: scales.append(args[-1]) or "deck")
    monkeypatch.setattr(spice, "run", lambda *args: {})

    def tables(values, *args):
        if len(scales) == 1:
            raise measure.Unsettled("output has not settled")
        return {"scale": scales[-1]}

    monkeypatch.setattr(measure, "arc_tables", tables)
    assert cli.arc_task(arc_job(tmp_path, typ())) == {"scale": 4}


def test_other_arc_errors_are_not_retried(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(measure, "arc_deck", lambda *args: calls.append(args) or "deck")
    monkeypatch.setattr(spice, "run", lambda *args: (_ for _ in ()).throw(GestepError("ngspice exited with 1")))
    with pytest.raises(GestepError, match="exited with 1"):
        cli.arc_task(arc_job(tmp_path))
    assert len(calls) == 1


@pytest.mark.parametrize("scale, words", [(0.5, "1 or more"), ("16", "not a number"), (True, "not a number")])
def test_bad_index_scale_fails(scale, words):
    corner = spice.Corner("standby", "tt", 0.85, 25, {"index_scale": scale})
    with pytest.raises(GestepError, match=words):
        measure.slews(corner, logic.read_cell(INVERTER))


def test_index_scale_widens_the_slew_index_and_its_liberty():
    corner = spice.Corner("standby", "tt", 0.85, 25, {"index_scale": 16})
    inverter, shifter = logic.read_cell(INVERTER), logic.read_cell(WILSON)
    assert measure.slews(corner, inverter) == pytest.approx([0.32, 0.8, 1.6, 3.2, 6.4, 11.2, 19.2, 32.0, 48.0])
    assert measure.loads(corner, inverter) == measure.LOADS
    assert liberty.template("delay", corner, inverter) == "delay_9x9"


def test_logic_cells_take_the_closer_index_at_3v3():
    inverter, shifter = logic.read_cell(INVERTER), logic.read_cell(WILSON)
    assert measure.slews(typ(), inverter) == measure.LOGIC_SLEWS and measure.loads(typ(), inverter) == measure.LOGIC_LOADS
    assert measure.slews(typ(), shifter) == measure.SLEWS and measure.loads(typ(), shifter) == measure.LOADS
    assert liberty.template("delay", typ(), inverter) == "delay_14x15"
    assert liberty.template("energy", typ(), shifter) == "energy_9x9"
    # the datasheets and the Verilog models read these points of every table
    for cell in (inverter, shifter):
        assert {0.1, 0.4} <= set(measure.slews(typ(), cell)) and {0.005, 0.02} <= set(measure.loads(typ(), cell))


def test_two_indices_of_one_size_fail(monkeypatch):
    inverter, shifter = logic.read_cell(INVERTER), logic.read_cell(WILSON)
    monkeypatch.setattr(liberty, "slews", lambda corner, cell: [0.1, 0.2] if cell is inverter else [0.1, 0.3])
    monkeypatch.setattr(liberty, "loads", lambda corner, cell: [0.001, 0.01])
    with pytest.raises(GestepError, match="share the template delay_2x2"):
        liberty.templates(typ(), [inverter, shifter])


def test_missing_measurement_fails():
    with pytest.raises(GestepError, match="missing"):
        measure.arc_tables({}, logic.read_cell(INVERTER), typ(), "negative_unate")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(GestepError):
        spice.run("* broken\nxdut a b nosuchcell\n.end\n", tmp_path, "broken")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gestep", "lib", "inv_1", "--netlists", str(tmp_path),
                             "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr
    assert not (tmp_path / "lib").exists()


# a second look at energy per edge, by a deck of its own

def at_point(table, slew, load):
    slews, loads, rows = table
    return rows[slews.index(slew)][loads.index(load)]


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


ENERGY_POINT = (0.4, 0.04)


def supply_energy(netlists, tmp_path, rising):
    slew, load = ENERGY_POINT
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
    rise, fall = (at_point(libread.table(power.child(name)), *ENERGY_POINT) for name in ("rise_power", "fall_power"))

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


# shifters: the input swings on VDDL

def deck_line(deck, start):
    (line,) = [line for line in deck.splitlines() if line.startswith(start)]
    return line


def test_shifter_input_swings_and_is_measured_on_vddl():
    cell = logic.read_cell(WILSON)
    vddl = typ().params["vddl"]
    deck = measure.arc_deck(cell, typ(), WILSON, "A", "X", "positive_unate", {})
    source = deck_line(deck, "va ")
    assert "{vddl} {t2} {vddl}" in source and "{vdd}" not in source
    assert f".param vddl={vddl:g}" in deck and "vvddl vddl 0 {vddl}" in deck
    assert f"trig v(a) val={vddl / 2:g} rise=1 targ v(x) val={3.3 / 2:g} rise=1" in deck
    assert f"trig v(a) val={0.2 * vddl:g} rise=1 targ v(a) val={0.8 * vddl:g} rise=1" in deck
    assert f"trig v(a) val={0.8 * vddl:g} fall=1 targ v(a) val={0.2 * vddl:g} fall=1" in deck
    assert f"alterparam idle = {vddl:g}" in deck
    assert "integ i(vvddl)" in deck and 'echo "RESULT iddl_high $&i(vvddl)"' in deck


def test_cell_without_vddl_swings_on_vdd():
    cell = logic.read_cell(INVERTER)
    deck = measure.arc_deck(cell, typ(), INVERTER, "A", "Y", "negative_unate", {})
    assert "{vdd} {t2} {vdd}" in deck_line(deck, "va ")
    assert "trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1" in deck
    assert "trig v(a) val=0.66 rise=1 targ v(a) val=2.64 rise=1" in deck
    assert "alterparam idle = 3.3" in deck
    assert "vvddl" not in deck and "{vddl}" not in deck


def test_side_inputs_of_a_plain_cell_sit_at_vdd():
    cell = logic.read_cell(ROOT / "cells" / "gestep_nand2_1.cdl")
    deck = measure.arc_deck(cell, typ(), INVERTER, "A", "Y", "negative_unate", {"B": 1})
    assert "vb b 0 {vdd}" in deck.splitlines()


@pytest.mark.parametrize("name", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_shifter_leakage_states_sit_at_vddl(name):
    cell = logic.read_cell(WILSON)
    deck = measure.leakage_deck(cell, corner(name), WILSON, cell.states())
    assert [line for line in deck.splitlines() if line.startswith("alterparam")] == [
        "alterparam s_a = 0", f"alterparam s_a = {corner(name).params['vddl']:g}"]


@pytest.mark.parametrize("params, words", [
    ({}, "corner typ has no vddl in its params, which gestep_ls_wilson_1 needs"),
    ({"vddl": "1.2"}, "vddl '1.2' is not a number"),
    ({"vddl": math.nan}, "is not a number"),
    ({"vddl": True}, "is not a number"),
    ({"vddl": 0}, "is not above 0 V"),
    ({"vddl": 3.31}, "at most vdd 3.3 V"),
])
def test_bad_vddl_fails(params, words):
    with pytest.raises(GestepError, match=words):
        measure.input_high(logic.read_cell(WILSON), spice.Corner("typ", "tt", 3.3, 25, params))


@pytest.mark.parametrize("vddl", [3.3, 0.001])
def test_vddl_at_its_limits_passes(vddl):
    assert measure.input_high(logic.read_cell(WILSON), spice.Corner("typ", "tt", 3.3, 25, {"vddl": vddl})) == vddl


def test_corner_without_vddl_stops_the_run(tmp_path):
    cell = logic.read_cell(WILSON)
    with pytest.raises(GestepError) as error:
        cli.characterise([spice.Corner("typ", "tt", 3.3, 25)], [cell], {cell.name: 20.0}, tmp_path,
                         tmp_path / "lib", tmp_path / "work", 1)
    assert "\n" not in str(error.value) and "has no vddl" in str(error.value)
    assert not (tmp_path / "work").exists() and not (tmp_path / "lib").exists()


# arc tables from made-up results

def results(cell, sense, **changes):
    """A full set of arc results that passes every check, before the changes."""
    vdd = typ().vdd
    values = {"idd_high": -2e-9, "idd_low": -1e-9, "iddl_high": -4e-10, "iddl_low": -3e-10}
    for i, slew in enumerate(measure.slews(typ(), cell)):
        for j in range(len(measure.loads(typ(), cell))):
            key = f"{i}_{j}"
            for name, value in {"d_rise": 4e-10, "d_fall": 1.6e-9, "s_rise": 2e-10, "s_fall": 4e-10,
                                "si_rise": slew * 1e-9, "si_fall": slew * 1e-9, "qin_1": -1.2e-14, "qin_2": 1.2e-14,
                                "qdd_1": -1e-13, "qdd_2": -3e-13, "qddl_1": -2e-14, "qddl_2": -5e-14,
                                "end_1": vdd if sense == "positive_unate" else 0.0,
                                "end_2": 0.0 if sense == "positive_unate" else vdd, "window": 1e-8}.items():
                values[f"{name}_{key}"] = value
    values.update(changes)
    return values


@pytest.mark.parametrize("factor, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_input_slew_must_match_the_table(factor, passes):
    cell = logic.read_cell(WILSON)
    values = results(cell, "positive_unate", si_fall_2_3=measure.SLEWS[2] * 1e-9 * factor)
    if passes:
        measure.arc_tables(values, cell, typ(), "positive_unate")
    else:
        with pytest.raises(GestepError, match="input fall slew .* at point 2_3"):
            measure.arc_tables(values, cell, typ(), "positive_unate")


def test_shifter_energy_counts_both_supplies_less_leakage_and_load():
    cell = logic.read_cell(WILSON)
    tables = measure.arc_tables(results(cell, "positive_unate"), cell, typ(), "positive_unate")
    load = measure.LOADS[3] * 1e-12
    high = 2e-9 * 3.3 + 4e-10 * 1.2
    low = 1e-9 * 3.3 + 3e-10 * 1.2
    rise = 1e-13 * 3.3 + 2e-14 * 1.2 - high * 1e-8 - load * 3.3 ** 2
    fall = 3e-13 * 3.3 + 5e-14 * 1.2 - low * 1e-8
    assert tables["rise_energy"][2][3] == pytest.approx(rise * 1e12)
    assert tables["fall_energy"][2][3] == pytest.approx(fall * 1e12)
    assert tables["cin_rise"][2][3] == pytest.approx(1.2e-14 / 1.2 * 1e12)
    assert tables["cin_fall"][2][3] == pytest.approx(1.2e-14 / 1.2 * 1e12)


def test_inverter_energy_charges_the_load_on_the_second_half():
    cell = logic.read_cell(INVERTER)
    tables = measure.arc_tables(results(cell, "negative_unate"), cell, typ(), "negative_unate")
    load = measure.loads(typ(), cell)[3] * 1e-12
    assert tables["rise_energy"][2][3] == pytest.approx((3e-13 * 3.3 - 1e-9 * 3.3 * 1e-8 - load * 3.3 ** 2) * 1e12)
    assert tables["fall_energy"][2][3] == pytest.approx((1e-13 * 3.3 - 2e-9 * 3.3 * 1e-8) * 1e12)
    assert tables["cin_rise"][2][3] == pytest.approx(1.2e-14 / 3.3 * 1e12)


def test_shifter_without_vddl_current_fails():
    cell = logic.read_cell(WILSON)
    values = results(cell, "positive_unate")
    del values["qddl_2_4_4"]
    with pytest.raises(GestepError, match="qddl_2_4_4 is missing"):
        measure.arc_tables(values, cell, typ(), "positive_unate")
    with pytest.raises(GestepError, match="VDDL current of leakage state 1 is missing"):
        measure.leakage_power({"idd_0": -1e-12, "iddl_0": -1e-12, "idd_1": -1e-12}, cell, typ(), 2)


def test_shifter_leakage_adds_both_supplies():
    cell = logic.read_cell(WILSON)
    power = measure.leakage_power({"idd_0": -1e-12, "iddl_0": -2e-12}, cell, typ(), 1)
    assert power == [pytest.approx(3.3 + 2 * 1.2)]


# Liberty of a shifter

def made_up_rows(name, cell):
    return [[0.1 * (i + 1) + j for j in range(len(measure.loads(corner(name), cell)))]
            for i in range(len(measure.slews(corner(name), cell)))]


def library(tmp_path, name):
    """A Liberty of the inverter and the shifter at one corner, with made-up tables."""
    cells = [logic.read_cell(INVERTER), logic.read_cell(WILSON)]
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")
    results = {cell.name: {"leakage": [(state, 1.0) for state in cell.states()],
                           "arcs": [(pin, out, sense, {n: made_up_rows(name, cell) for n in names})
                                    for pin, out, sense, _ in cell.arcs()],
                           "cin": {pin: (0.012, 0.011) for pin in cell.inputs}} for cell in cells}
    path = tmp_path / f"gestep_{name}.lib"
    path.write_text(liberty.write(corner(name), cells, results, {cell.name: 20.0 for cell in cells}, "test"))
    return path


@pytest.mark.parametrize("name", ["typ_3p30V_25C", "slow_3p00V_125C"])
def test_shifter_liberty_attributes(tmp_path, name):
    vdd, vddl = corner(name).vdd, corner(name).params["vddl"]
    group = libread.read(library(tmp_path, name))
    maps = [value for key, value in group.attributes if key == "voltage_map"]
    assert maps == [["VDD", f"{vdd:g}"], ["VDDL", f"{vddl:g}"], ["VSS", "0"]]

    cell = group.child("cell", "gestep_ls_wilson_1")
    assert cell.attribute("is_level_shifter") == "true" and cell.attribute("level_shifter_type") == "LH"
    assert cell.attribute("input_voltage_range") == [f"{vddl:g}"] * 2
    assert cell.attribute("output_voltage_range") == [f"{vdd:g}"] * 2
    rails = {pin.names[0]: dict(pin.attributes) for pin in cell.children("pg_pin")}
    assert rails["VDDL"] == {"voltage_name": "VDDL", "pg_type": "primary_power", "std_cell_main_rail": "false"}
    assert rails["VDD"]["std_cell_main_rail"] == "true"
    pin = cell.child("pin", "A")
    assert (pin.attribute("related_power_pin"), pin.attribute("related_ground_pin"),
            pin.attribute("level_shifter_data_pin")) == ("VDDL", "VSS", "true")
    assert cell.child("pin", "X").attribute("related_power_pin") == "VDD"

    plain = group.child("cell", "gestep_inv_1")
    assert plain.attribute("is_level_shifter") is None and plain.attribute("input_voltage_range") is None
    assert plain.child("pin", "A").attribute("related_power_pin") == "VDD"
    assert [pin.names[0] for pin in plain.children("pg_pin")] == ["VDD", "VSS"]
    assert "std_cell_main_rail" not in dict(plain.child("pg_pin", "VDD").attributes)


def test_library_without_a_shifter_maps_no_vddl():
    results = {"gestep_inv_1": {"cin": {"A": (0.004, 0.004)}}}
    text = liberty.write(typ(), [logic.read_cell(INVERTER)], results, {"gestep_inv_1": 7.0}, "test")
    assert "voltage_map (VDD, 3.3);\n  voltage_map (VSS, 0);\n" in text and "VDDL" not in text


@pytest.mark.parametrize("kind, clean", [("LH", True), ("XY", False)])
def test_shifter_liberty_reads_in_opensta_without_warning(tmp_path, kind, clean):
    """The XY case shows that OpenSTA does report a bad level shifter attribute."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH, so the Liberty cannot be read"
    path = library(tmp_path, "slow_3p00V_125C")
    path.write_text(path.read_text().replace("level_shifter_type : LH;", f"level_shifter_type : {kind};"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell gestep_slow_3p00V_125C/gestep_ls_wilson_1\nexit\n")
    done = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert " VDDL power" in log and " A input" in log, log
    assert ("Warning" not in log and "Error" not in log) == clean, log


def test_shifter_liberty_reads_in_yosys(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH, so the Liberty cannot be read"
    path = library(tmp_path, "typ_3p30V_25C")
    # Yosys writes a history file under XDG_STATE_HOME, so we point that into tmp_path and away from the home folder
    state = dict(os.environ, XDG_STATE_HOME=str(tmp_path / "state"))
    done = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], env=state, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "Imported 2 cell types" in log and "warning" not in log.lower(), log


# leakage below the .op resolution

TIE = ROOT / "cells" / "gestep_tie.cdl"
# the resolution at typ_3p30V_25C, in pW
BOUND = measure.RESOLUTION_AMPS * 3.3 * 1e12


def test_resolution_is_counted_per_supply():
    assert measure.RESOLUTION_AMPS == 1e-16
    assert measure.resolution(logic.read_cell(INVERTER), typ()) == pytest.approx(BOUND)
    assert measure.resolution(logic.read_cell(WILSON), typ()) == pytest.approx(BOUND / 3.3 * 4.5)
    assert measure.resolution(logic.read_cell(WILSON), corner("slow_3p00V_125C")) == pytest.approx(BOUND / 3.3 * 4.08)


def leakage_lines(cell, values, name="typ_3p30V_25C"):
    text = "".join(liberty.leakage_groups(cell, corner(name), list(zip(cell.states(), values))))
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("cell_leakage_power", "value"))]


def written(value, below):
    figure = liberty.number(value)
    return f"{figure}; {liberty.BELOW}" if below else f"{figure};"


@pytest.mark.parametrize("share, below", [(-0.99, True), (0.0, True), (0.99, True), (1.01, False), (2.0, False)])
def test_tie_leakage_around_the_resolution(share, below):
    lines = leakage_lines(logic.read_cell(TIE), [share * BOUND])
    figure = written(BOUND if below else share * BOUND, below)
    assert lines == [f"cell_leakage_power : {figure}", f"value : {figure}"]


@pytest.mark.parametrize("value, words", [(-BOUND, "negative beyond the .op resolution of 0.00033 pW"),
                                          (-1.0, "negative beyond"),
                                          (None, "leakage None of state - is not a number"),
                                          (math.nan, "is not a number"), ("0.2", "is not a number")])
def test_negative_or_missing_leakage_is_not_written(value, words):
    with pytest.raises(GestepError, match=words):
        leakage_lines(logic.read_cell(TIE), [value])


@pytest.mark.parametrize("values", [[0.5 * BOUND, 1.0], [1.0, 0.5 * BOUND]])
def test_mean_over_a_state_below_the_resolution_is_an_upper_bound(values):
    lines = leakage_lines(logic.read_cell(INVERTER), values)
    assert lines[0] == (f"cell_leakage_power : {liberty.number((BOUND + 1.0) / 2)}; "
                        "/* upper bound: 1 of 2 states below the .op resolution */")
    assert lines[1:] == [f"value : {written(1.0, False)}" if value == 1.0 else f"value : {written(BOUND, True)}"
                         for value in values]


@pytest.mark.parametrize("values", [[1.01 * BOUND, 1.0], [1.0, 1.01 * BOUND]])
def test_mean_of_states_above_the_resolution_has_no_note(values):
    lines = leakage_lines(logic.read_cell(INVERTER), values)
    assert lines == [f"cell_leakage_power : {liberty.number((1.01 * BOUND + 1.0) / 2)};"] + \
        [f"value : {written(value, False)}" for value in values]


def test_shifter_bound_takes_both_supplies():
    # above VDD's own resolution, but below what VDD and VDDL resolve together
    lines = leakage_lines(logic.read_cell(WILSON), [1.2 * BOUND, 1.0])
    assert lines[1] == f"value : {written(BOUND / 3.3 * 4.5, True)}"


def test_missing_leakage_current_fails():
    with pytest.raises(GestepError, match="leakage of state 0 is missing"):
        measure.leakage_power({}, logic.read_cell(TIE), typ(), 1)


@pytest.mark.parametrize("tool", ["sta", "yosys"])
def test_bound_with_its_comment_reads_without_warning(tmp_path, tool):
    cells = [logic.read_cell(INVERTER), logic.read_cell(TIE)]
    rows = made_up_rows("typ_3p30V_25C", cells[0])
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")
    results = {"gestep_inv_1": {"leakage": [({"A": 0}, 1e-4), ({"A": 1}, 0.5)],
                                "arcs": [("A", "Y", "negative_unate", {n: rows for n in names})],
                                "cin": {"A": (0.004, 0.004)}},
               "gestep_tie": {"leakage": [({}, -2e-6)]}}
    path = tmp_path / "gestep_typ_3p30V_25C.lib"
    path.write_text(liberty.write(typ(), cells, results, {cell.name: 7.0 for cell in cells}, "test"))
    assert libread.read(path).child("cell", "gestep_tie").child("leakage_power").attribute("value") == "0.00033"

    program = shutil.which(tool)
    assert program, f"{tool} is not on PATH, so the Liberty cannot be read"
    if tool == "sta":
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nreport_lib_cell gestep_typ_3p30V_25C/gestep_tie\nexit\n")
        command, env = [program, "-no_init", "-exit", str(script)], None
    else:
        command, env = [program, "-p", f"read_liberty -lib {path}"], dict(os.environ, XDG_STATE_HOME=str(tmp_path))
    done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
