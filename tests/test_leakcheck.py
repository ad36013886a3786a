"""Tests of the leakage check against the committed Liberty and mutated copies of it."""

import re
import shutil
from pathlib import Path

import pytest

from gestep import logic
from gestep.char import leakcheck, measure, spice
from gestep.cli import main
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gestep.limits.toml"
TYP = "typ_3p30V_25C"
SLOW = "slow_3p00V_125C"
CORNERS = {corner.name: corner for corner in spice.corners(LIMITS)}
WILSON = ROOT / "cells" / "gestep_ls_wilson_1.cdl"
# the shifter characterised on its schematic, until it has a layout
WILSON_LIBS = ROOT / "tests" / "cases" / "char" / "wilson_lib"


@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    """ngspice power (pW) of every committed entry, by (corner, cell, when)."""
    entries = leakcheck.check(LIMITS, ROOT / "lib", ROOT / "cells", netlists, tmp_path_factory.mktemp("work"))
    assert all(entry.passed() for entry in entries), [leakcheck.verdict(e) for e in entries if not e.passed()]
    return {(entry.corner.name, entry.cell, entry.when): entry.ngspice for entry in entries}


# helpers

def one_corner(folder, name):
    corner = CORNERS[name]
    params = ", ".join(f"{key} = {value}" for key, value in corner.params.items())
    path = folder / f"{name}.toml"
    path.write_text(f'[[corner]]\nname = "{name}"\nprocess = "{corner.process}"\nvdd = {corner.vdd}\n'
                    f"temp = {corner.temp}\nparams = {{{params}}}\n")
    return path


def copy_libs(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", libs)
    return libs


def lib_path(libs, corner=TYP):
    return libs / corner / f"gestep_{corner}.lib"


def edit(libs, change, corner=TYP):
    path = lib_path(libs, corner)
    path.write_text(change(path.read_text()))


def cell_block(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return start, len(text) if end < 0 else end


def in_cell(cell, change):
    def apply(text):
        start, end = cell_block(text, cell)
        return text[:start] + change(text[start:end]) + text[end:]
    return apply


def set_value(cell, when, value):
    head = f'when : "{when}";' if when != "-" else "leakage_power () {"
    pattern = re.compile(re.escape(head) + r"(\s*value : )[^;]+;")

    def change(block):
        block, count = pattern.subn(lambda match: f"{head}{match.group(1)}{value!r};", block, count=1)
        assert count == 1
        return block
    return in_cell(cell, change)


def run(tmp_path, capsys, netlists, libs=None, corner=TYP):
    limits = one_corner(tmp_path, corner) if corner else LIMITS
    code = main(["leakcheck", "--libs", str(libs or ROOT / "lib"), "--cells-dir", str(ROOT / "cells"),
                 "--netlists", str(netlists), "--limits", str(limits),
                 "--work", str(tmp_path / "work")])
    return code, capsys.readouterr().out


def row(out, cell, when, corner=TYP):
    rows = [line for line in out.splitlines() if line.split()[:3] == [cell, corner, when]]
    assert len(rows) == 1, out
    return rows[0]


# the committed Liberty

def test_committed_liberty_passes_at_both_corners(netlists, tmp_path, capsys):
    code, out = run(tmp_path, capsys, netlists, corner=None)
    assert code == 0, out
    lines = out.splitlines()
    assert re.fullmatch(r"leakcheck: (\d+) entries at 2 corners, \1 pass, 0 fail", lines[-1]), out
    for corner in (TYP, SLOW):
        assert row(out, "gestep_nand2_1", "A&!B", corner).endswith("pass")
        assert row(out, "gestep_tie", "-", corner).endswith("pass")
    deck = (tmp_path / "work" / SLOW / "gestep_nand2_1" / "A1_B0" / "leakage.sp").read_text()
    assert ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-12" in deck
    assert "vin_a a 0 3\n" in deck and "vin_b b 0 0\n" in deck
    assert re.findall(r"^(?:op|\.op|alter\w*|reset)\b", deck, re.M) == ["op"]


# mutations of one entry

def test_doubled_value_fails(simulated, netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, set_value("gestep_inv_1", "A", 2 * simulated[TYP, "gestep_inv_1", "A"]))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "FAIL" in row(out, "gestep_inv_1", "A")
    assert row(out, "gestep_inv_1", "!A").endswith("pass")
    assert out.splitlines()[-1].endswith(" 1 fail")


def test_zeroed_value_fails(simulated, netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, set_value("gestep_nand2_1", "A&B", 0.0))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "FAIL" in row(out, "gestep_nand2_1", "A&B")


def test_swapped_states_fail(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    swap = lambda block: block.replace('"!A&!B"', '"@"').replace('"!A&B"', '"!A&!B"').replace('"@"', '"!A&B"')
    edit(libs, in_cell("gestep_nand2_1", swap))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "FAIL" in row(out, "gestep_nand2_1", "!A&!B")
    assert "FAIL" in row(out, "gestep_nand2_1", "!A&B")
    assert row(out, "gestep_nand2_1", "A&B").endswith("pass")


def test_missing_state_is_named(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    drop = lambda block: re.sub(r'\s*leakage_power \(\) \{\s*when : "A&B";[^}]*\}', "", block)
    edit(libs, in_cell("gestep_nand2_1", drop))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert row(out, "gestep_nand2_1", "A&B").endswith("FAIL: no entry for this state")


def test_repeated_state_fails(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, in_cell("gestep_nand2_1", lambda block: block.replace('"A&B"', '"A&!B"')))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert re.search(r"^gestep_nand2_1 .* A&!B .*FAIL: line \d+: state A&!B is on line \d+ already$", out, re.M)
    assert "no entry for this state" in row(out, "gestep_nand2_1", "A&B")


@pytest.mark.parametrize("change, words", [
    (lambda block: block.replace("leakage_power () {", 'leakage_power () {\n      when : "A";'), "takes no when"),
    (lambda block: re.sub(r"\s*leakage_power \(\) \{[^}]*\}", "", block), "no entry for this state"),
])
def test_cell_without_inputs_has_one_plain_entry(netlists, tmp_path, capsys, change, words):
    libs = copy_libs(tmp_path)
    edit(libs, in_cell("gestep_tie", change))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert words in out and "FAIL" in next(line for line in out.splitlines() if line.startswith("gestep_tie "))


def test_unparsed_line_fails(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    path = lib_path(libs)
    lines = path.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines) if '"!A&B"' in line) + 1
    lines.insert(number, "      value 0.3\n")
    path.write_text("".join(lines))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert f"FAIL: {path}:{number + 1}:" in out
    assert not any(line.endswith("pass") for line in out.splitlines())


def test_unknown_pin_in_when_fails(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, in_cell("gestep_nand2_1", lambda block: block.replace('"!A&!B"', '"!A&!C"')))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "names C, which is not an input" in row(out, "gestep_nand2_1", "!A&!C")
    assert "no entry for this state" in row(out, "gestep_nand2_1", "!A&!B")


def test_value_that_is_not_a_number_fails(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, in_cell("gestep_inv_1", lambda block: re.sub(r'("!A";\s*value : )[^;]+;', r"\1low;", block)))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "is not a number" in row(out, "gestep_inv_1", "!A")


def test_default_of_a_physical_cell_is_checked(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    edit(libs, lambda text: text.replace("default_cell_leakage_power : 0;", "default_cell_leakage_power : 5;"))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert "FAIL" in row(out, "gestep_tap", "(default)")


# limits

@pytest.mark.parametrize("factor, passes", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_five_percent_limit(simulated, netlists, tmp_path, capsys, factor, passes):
    reference = simulated[TYP, "gestep_nand2_1", "A&B"]
    assert reference * 0.05 > 10 * leakcheck.FLOOR_AMPS * CORNERS[TYP].vdd * 1e12
    libs = copy_libs(tmp_path)
    edit(libs, set_value("gestep_nand2_1", "A&B", reference * factor))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == (0 if passes else 1), out
    assert row(out, "gestep_nand2_1", "A&B").endswith("pass") == passes


# states below the .op resolution, which the Liberty gives as its bound of 0.1 fA per supply

def bound(corner=TYP):
    return measure.RESOLUTION_AMPS * CORNERS[corner].vdd * 1e12


def test_committed_tie_is_at_the_bound(simulated):
    for corner in (TYP, SLOW):
        text = lib_path(ROOT / "lib", corner).read_text()
        start, end = cell_block(text, "gestep_tie")
        assert f"value : {bound(corner):g}; /*" in text[start:end]
        assert abs(simulated[corner, "gestep_tie", "-"]) < bound(corner)


def sourced_tie(tmp_path, netlists, amps):
    """The extracted netlists with the tie replaced by a current source from VDD to VSS."""
    folder = tmp_path / "extracted"
    shutil.copytree(netlists, folder)
    (folder / "gestep_tie.spice").write_text(
        "* gestep_tie as a set current\n.subckt gestep_tie HI LO VDD VSS\n"
        f"isource VDD VSS {amps:.6g}\nrhi HI VDD 1meg\nrlo LO VSS 1meg\n.ends\n")
    return folder


@pytest.mark.parametrize("share, passes", [(0.99, True), (-0.99, True), (0, True), (1.01, False), (-1.01, False)])
def test_bound_entry_against_its_op(netlists, tmp_path, capsys, share, passes):
    amps = share * measure.RESOLUTION_AMPS
    code, out = run(tmp_path, capsys, sourced_tie(tmp_path, netlists, amps))
    line = row(out, "gestep_tie", "-")
    assert float(line.split()[4]) == pytest.approx(amps * CORNERS[TYP].vdd * 1e12, rel=1e-4, abs=1e-12)
    assert code == (0 if passes else 1), out
    assert line.endswith("pass" if passes else f"FAIL: .op is not below the resolution bound of {bound():.3g} pW")


@pytest.mark.parametrize("value, words", [
    (0.5 * bound(), f"below the .op resolution, which the Liberty must give as its bound of {bound():.3g} pW"),
    (2e-5, "below the .op resolution, which the Liberty must give as its bound"),
    (-1.91947e-06, "negative leakage"),
    (0.0, "below the .op resolution"),
])
def test_tie_below_the_resolution_must_be_the_bound(netlists, tmp_path, capsys, value, words):
    libs = copy_libs(tmp_path)
    edit(libs, set_value("gestep_tie", "-", value))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert f"FAIL: {words}" in row(out, "gestep_tie", "-")


def test_bound_on_a_cell_that_leaks_more_fails(simulated, netlists, tmp_path, capsys):
    assert simulated[TYP, "gestep_nand2_1", "!A&!B"] > 10 * bound()
    libs = copy_libs(tmp_path)
    edit(libs, set_value("gestep_nand2_1", "!A&!B", bound()))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert row(out, "gestep_nand2_1", "!A&!B").endswith(f"FAIL: .op is not below the resolution bound of {bound():.3g} pW")
    assert row(out, "gestep_nand2_1", "A&B").endswith("pass")


@pytest.mark.parametrize("change, words", [
    (lambda block: re.sub(r"value : [^;]+;", "value : 0.00033e;", block, count=1), "'0.00033e' is not a number"),
    (lambda block: re.sub(r"value : [^;]+;", "value : ;", block, count=1), "value has no value"),
    (lambda block: re.sub(r"\s*value : [^;]+;[^\n]*", "", block, count=1), "leakage_power has no value"),
])
def test_garbled_or_missing_tie_value_fails(netlists, tmp_path, capsys, change, words):
    libs = copy_libs(tmp_path)
    edit(libs, in_cell("gestep_tie", change))
    code, out = run(tmp_path, capsys, netlists, libs)
    assert code == 1
    assert words in out
    assert not any(line.startswith("gestep_tie ") and line.endswith("pass") for line in out.splitlines())


@pytest.mark.parametrize("share, passes", [(4.4, True), (-4.4, True), (4.6, False)])
def test_shifter_bound_takes_both_supplies(share, passes):
    """An .op above VDD's own resolution but below that of VDD and VDDL together."""
    corner = CORNERS[TYP]
    resolution = measure.resolution(logic.read_cell(WILSON), corner)
    assert resolution == pytest.approx(bound() / 3.3 * 4.5)
    ngspice = share / 4.5 * resolution
    entry = leakcheck.Entry(corner, "gestep_ls_wilson_1", "A", liberty=float(f"{resolution:.6g}"), state={"A": 1},
                            ngspice=ngspice, bound=resolution)
    assert entry.passed() == passes


# inputs that are missing or broken

def test_missing_netlist_fails(netlists, tmp_path, capsys):
    folder = tmp_path / "extracted"
    shutil.copytree(netlists, folder)
    (folder / "gestep_inv_1.spice").unlink()
    code, out = run(tmp_path, capsys, folder)
    assert code == 1
    assert f"no extracted netlist {folder / 'gestep_inv_1.spice'}" in row(out, "gestep_inv_1", "A")


def test_ngspice_failure_fails(netlists, tmp_path, capsys):
    folder = tmp_path / "extracted"
    shutil.copytree(netlists, folder)
    (folder / "gestep_inv_1.spice").write_text("* broken\n.subckt gestep_inv_1 A Y VDD VSS\nX0 Y A\n.ends\n")
    code, out = run(tmp_path, capsys, folder)
    assert code == 1
    assert "ngspice run in" in row(out, "gestep_inv_1", "A")


def test_missing_liberty_fails(netlists, tmp_path, capsys):
    libs = copy_libs(tmp_path)
    lib_path(libs, SLOW).unlink()
    code, out = run(tmp_path, capsys, netlists, libs, corner=None)
    assert code == 1
    assert f"FAIL: no Liberty file {lib_path(libs, SLOW)}" in out
    assert row(out, "gestep_nand2_1", "A&B", TYP).endswith("pass")


@pytest.mark.parametrize("text, words", [
    ("A&!B", None),
    (" !B & A ", None),
    ("A|B", "not a product"),
    ("A&&B", "not a product"),
    ("A*!B", "not a product"),
    ("A&!A", "names A twice"),
    ("A", "leaves out B"),
    ("A&C", "names C, which is not an input"),
])
def test_when_strings(text, words):
    if words is None:
        assert leakcheck.parse_when(text, ["A", "B"]) == {"A": 1, "B": 0}
        return
    with pytest.raises(GestepError, match=words):
        leakcheck.parse_when(text, ["A", "B"])


# the shifter: both decks drive a high input at VDDL

@pytest.fixture
def schematic(tmp_path):
    """The shifter's schematic as a stand-in for its extracted netlist, with the kit's devices as subcircuits."""
    folder = tmp_path / "schematic"
    folder.mkdir()
    text = re.sub(r"^M", "X", WILSON.read_text(), flags=re.M)
    (folder / "gestep_ls_wilson_1.spice").write_text(text)
    return folder


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_shifter_decks_agree_on_the_input_level(corner):
    cell = logic.read_cell(WILSON)
    states = cell.states()
    ours = measure.leakage_deck(cell, CORNERS[corner], WILSON, states)
    levels = [float(line.split("=")[1]) for line in ours.splitlines() if line.startswith("alterparam s_a")]
    theirs = []
    for state in states:
        entry = leakcheck.Entry(CORNERS[corner], cell.name, logic.when(state), state=state)
        deck = leakcheck.deck(cell, CORNERS[corner], WILSON, entry)
        (line,) = [line for line in deck.splitlines() if line.startswith("vin_a ")]
        theirs.append(float(line.split()[-1]))
        assert f"vvddl vddl 0 {CORNERS[corner].params['vddl']:g}" in deck.splitlines()
    assert levels == theirs == [0, CORNERS[corner].params["vddl"]]


def test_shifter_liberty_passes_on_its_schematic(schematic, tmp_path):
    entries = leakcheck.check(LIMITS, WILSON_LIBS, ROOT / "cells", schematic, tmp_path / "work", jobs=4)
    assert [(entry.corner.name, entry.when) for entry in entries] == [(TYP, "!A"), (TYP, "A"), (SLOW, "!A"), (SLOW, "A")]
    assert all(entry.passed() for entry in entries), [leakcheck.verdict(entry) for entry in entries]


@pytest.mark.parametrize("params, words", [({}, "corner typ has no vddl for gestep_ls_wilson_1"),
                                           ({"vddl": "1.2"}, "vddl '1.2' is not a number")])
def test_shifter_deck_without_a_usable_vddl_fails(params, words):
    cell = logic.read_cell(WILSON)
    corner = spice.Corner("typ", "tt", 3.3, 25, params)
    with pytest.raises(GestepError, match=words):
        leakcheck.deck(cell, corner, WILSON, leakcheck.Entry(corner, cell.name, "A", state={"A": 1}))
