"""Tests of the datasheet writer."""

import shutil
import struct
from decimal import Decimal
from pathlib import Path

import pytest

from gestep.cli import main
from gestep.char.measure import RESOLUTION_AMPS
from gestep.errors import GestepError
from gestep.logic import read_cell
from gestep.views import lef
from gestep.views.datasheet import CORNERS, HEADER, Liberty, figure, page

ROOT = Path(__file__).resolve().parents[1]
PAGES = sorted((ROOT / "doc" / "datasheets").glob("gestep_*.md"))
GDS = ROOT / "build" / "gds"
LOGIC = ("inv_1", "nand2_1", "tie")
# cells with a layout; a schematic still in design has no page
DRAWN = sorted(path.stem.removeprefix("gestep_") for path in (ROOT / "layout").glob("gestep_*.py"))
WILSON = ROOT / "cells" / "gestep_ls_wilson_1.cdl"
# the shifter characterised on its schematic with an area of 20 um2, until it has a layout
WILSON_LIBS = ROOT / "tests" / "cases" / "char" / "wilson_lib"


def write(tmp_path, libs=ROOT / "lib", gds=GDS, lef=ROOT / "lef", cells=()):
    out = tmp_path / "datasheets"
    code = main(["datasheet", *cells, "--libs", str(libs), "--gds-dir", str(gds), "--cells-dir", str(ROOT / "cells"),
                 "--lef-dir", str(lef), "--out", str(out)])
    return code, out


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def libraries(tmp_path, corners=CORNERS):
    """A copy of the committed Liberty for the given corners, under a folder named lib."""
    libs = tmp_path / "lib"
    for corner in corners:
        (libs / corner).mkdir(parents=True)
        shutil.copy(ROOT / "lib" / corner / f"gestep_{corner}.lib", libs / corner)
    return libs


def edit(libs, corner, old, new):
    path = libs / corner / f"gestep_{corner}.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    code, out = write(tmp_path_factory.mktemp("rebuilt"), cells=DRAWN)
    assert code == 0
    return out


def test_committed_pages_are_rebuilt_exactly(rebuilt):
    assert PAGES
    assert sorted(p.name for p in rebuilt.glob("*.md")) == [p.name for p in PAGES]
    for page in PAGES:
        assert (rebuilt / page.name).read_text() == page.read_text(), page.name


def test_every_page_has_its_picture(rebuilt):
    for page in PAGES:
        text = page.read_text()
        assert text.splitlines()[0] == HEADER
        assert f"![layout]({page.stem}.png)" in text
        width, height = png_size(rebuilt / f"{page.stem}.png")
        assert height == 400
        # the picture spans the rail below and the NWell above the outline, with 3 % of margin
        cell_width, _ = lef.size(ROOT / "lef", page.stem)
        drawn = 5.04 + 0.22 + 0.22
        margin = 0.03 * drawn
        assert abs(width - 400 * (float(cell_width) + 2 * margin) / (drawn + 2 * margin)) <= 1


def test_logic_pages_state_both_corners():
    for short in LOGIC:
        text = (ROOT / "doc" / "datasheets" / f"gestep_{short}.md").read_text()
        for corner in CORNERS:
            assert f"| {corner} (pW) |" in text, short
            assert f"`lib/{corner}/gestep_{corner}.lib`" in text, short
        assert "written by `python -m gestep lib`" in text


def test_inverter_figures_come_from_the_datasheet_point():
    text = (ROOT / "doc" / "datasheets" / "gestep_inv_1.md").read_text()
    assert "input slew of 0.1 ns and a load of 0.02 pF" in text
    assert "| A to Y | rise |" in text and "| A to Y | fall |" in text
    assert "| `!A` |" in text and "| `A` |" in text


def test_cells_without_logic_have_no_figures():
    for short in ("tap", "fill_1"):
        text = (ROOT / "doc" / "datasheets" / f"gestep_{short}.md").read_text()
        assert "## Timing" not in text and "## Leakage" not in text
        assert "um2" in text


def test_missing_liberty_fails(tmp_path, capsys):
    code, out = write(tmp_path, libs=libraries(tmp_path, CORNERS[:1]))
    assert code == 1
    assert f"no Liberty file {tmp_path / 'lib' / CORNERS[1]}" in capsys.readouterr().err
    assert not out.exists()


def test_missing_gds_fails(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(GDS / "gestep_inv_1.gds", gds)
    code, out = write(tmp_path, gds=gds, cells=["inv_1", "nand2_1"])
    assert code == 1
    assert "GDS of gestep_nand2_1 not found" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == ["gestep_inv_1.md", "gestep_inv_1.png"]


def test_gds_without_the_cell_fails(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(GDS / "gestep_tap.gds", gds / "gestep_inv_1.gds")
    code, _ = write(tmp_path, gds=gds, cells=["inv_1"])
    assert code == 1
    assert "has no cell gestep_inv_1" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "gestep_inv_1.gds").write_bytes(b"not a stream file")
    code, _ = write(tmp_path, gds=gds, cells=["inv_1"])
    assert code == 1
    assert "cannot be read" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    code, _ = write(tmp_path, lef=tmp_path, cells=["inv_1"])
    assert code == 1
    assert "no LEF" in capsys.readouterr().err


def test_point_off_the_grid_fails(tmp_path, capsys):
    libs = libraries(tmp_path)
    edit(libs, CORNERS[1], 'index_1 ("0.02, 0.05, 0.1, 0.2', 'index_1 ("0.02, 0.05, 0.11, 0.2')
    code, _ = write(tmp_path, libs=libs, cells=["inv_1"])
    assert code == 1
    assert "no grid point at 0.1 ns and 0.02 pF" in capsys.readouterr().err


def test_leakage_state_given_twice_fails(tmp_path, capsys):
    libs = libraries(tmp_path)
    edit(libs, CORNERS[0], 'when : "A&B";', 'when : "A&!B";')
    code, _ = write(tmp_path, libs=libs, cells=["nand2_1"])
    assert code == 1
    assert "leakage for A&!B twice" in capsys.readouterr().err


def test_missing_leakage_state_fails(tmp_path, capsys):
    libs = libraries(tmp_path)
    edit(libs, CORNERS[1], 'when : "!A";', 'when : "!B";')
    code, _ = write(tmp_path, libs=libs, cells=["inv_1"])
    assert code == 1
    assert "leakage states of gestep_inv_1 do not match its inputs (!A)" in capsys.readouterr().err


# the resolution at typ_3p30V_25C, in pW
BOUND = RESOLUTION_AMPS * 3.3 * 1e12


def test_tie_page_gives_the_bound():
    text = (ROOT / "doc" / "datasheets" / "gestep_tie.md").read_text()
    assert f"| any | < {figure(BOUND)} | < {figure(RESOLUTION_AMPS * 3.0 * 1e12)} |" in text
    assert "resolves (0.1 fA from the supply), so x is an upper bound rather than a measurement." in text


def inverter_leakage(tmp_path, value):
    """The inverter's page with its !A leakage at the typical corner set to value."""
    libs = libraries(tmp_path)
    path = libs / CORNERS[0] / f"gestep_{CORNERS[0]}.lib"
    text = path.read_text()
    start = text.index("cell (gestep_inv_1)")
    old = text[text.index('when : "!A";', start):]
    old = old[:old.index(";", old.index("value")) + 1]
    path.write_text(text.replace(old, f'when : "!A";\n      value : {value};', 1))
    cell = read_cell(ROOT / "cells" / "gestep_inv_1.cdl")
    width, height = lef.size(ROOT / "lef", cell.name)
    return page(cell, ROOT / "cells" / "gestep_inv_1.cdl", width, height, [Liberty(libs, c) for c in CORNERS])


@pytest.mark.parametrize("value, below", [(BOUND, True), (0.99 * BOUND, True), (0.0, True),
                                          (1.01 * BOUND, False), (0.292126, False)])
def test_leakage_around_the_resolution(tmp_path, value, below):
    text = inverter_leakage(tmp_path, f"{value:.6g}")
    shown = f"< {figure(BOUND)}" if below else figure(value)
    assert f"| `!A` | {shown} | {figure(20.3986)} |" in text
    assert ("so x is an upper bound" in text) == below


@pytest.mark.parametrize("value, words", [("-1.91947e-06", "negative leakage of -1.91947e-06 pW when !A"),
                                          ("0.0033x", "gives a leakage of '0.0033x', which is not a number"),
                                          ('"low"', "which is not a number")])
def test_negative_or_garbled_leakage_fails(tmp_path, value, words):
    with pytest.raises(GestepError, match=words):
        inverter_leakage(tmp_path, value)


def test_missing_leakage_value_fails(tmp_path, capsys):
    libs = libraries(tmp_path)
    path = libs / CORNERS[1] / f"gestep_{CORNERS[1]}.lib"
    text = path.read_text()
    start = text.index("cell (gestep_tie)")
    line = text.index("value :", start)
    path.write_text(text[:line] + text[text.index("\n", line) + 1:])
    code, _ = write(tmp_path, libs=libs, cells=["tie"])
    assert code == 1
    assert "gestep_tie has a leakage_power group with no value" in capsys.readouterr().err


def test_area_differing_from_the_lef_fails(tmp_path, capsys):
    libs = libraries(tmp_path)
    edit(libs, CORNERS[1], "area : 7.2576;", "area : 7.2577;")
    code, _ = write(tmp_path, libs=libs, cells=["inv_1"])
    assert code == 1
    assert "gestep_inv_1 has an area of 7.2577 um2" in capsys.readouterr().err


def test_other_units_fail(tmp_path, capsys):
    libs = libraries(tmp_path)
    edit(libs, CORNERS[0], 'time_unit : "1ns";', 'time_unit : "1ps";')
    code, _ = write(tmp_path, libs=libs, cells=["inv_1"])
    assert code == 1
    assert "time_unit is '1ps'" in capsys.readouterr().err


def shifter_page(libs=WILSON_LIBS):
    return page(read_cell(WILSON), WILSON, Decimal("4.00"), Decimal("5.00"), [Liberty(libs, c) for c in CORNERS])


def test_shifter_page_gives_both_supplies():
    text = shifter_page()
    assert ("The cell computes `X = A`. It is a level shifter. A is driven from VDDL and X from VDD, which are "
            "1.2 V and 3.3 V at typ_3p30V_25C and 1.08 V and 3 V at slow_3p00V_125C.") in text
    assert "Delays are measured from 50 % of VDDL at the input to 50 % of VDD at the output" in text
    assert "The figures are the power drawn from VDD and VDDL together." in text
    assert "| VDDL | inout |" in text and "| A to X | fall |" in text and "| `A` |" in text
    assert len(text.splitlines()) <= 45


def test_plain_page_says_nothing_of_vddl():
    cell = read_cell(ROOT / "cells" / "gestep_inv_1.cdl")
    width, height = lef.size(ROOT / "lef", cell.name)
    text = page(cell, ROOT / "cells" / "gestep_inv_1.cdl", width, height, [Liberty(ROOT / "lib", c) for c in CORNERS])
    assert "VDDL" not in text and "level shifter" not in text
    assert "Delays are measured at 50 % of the supply and slews from 20 % to 80 %." in text


@pytest.mark.parametrize("old, new, words", [
    ("related_power_pin : VDDL;", "related_power_pin : VDD;", "pin A is related to VDD, but a level shifter"),
    ("  voltage_map (VDDL, 1.08);\n", "", "has no voltage_map for VDDL"),
    ("voltage_map (VDDL, 1.08);", "voltage_map (VDDL, low);", "voltage_map for VDDL is"),
])
def test_shifter_page_needs_vddl_in_the_liberty(tmp_path, old, new, words):
    libs = tmp_path / "lib"
    shutil.copytree(WILSON_LIBS, libs)
    edit(libs, CORNERS[1], old, new)
    with pytest.raises(GestepError, match=words):
        shifter_page(libs)


@pytest.mark.parametrize("value, text", [(20.3986, "20.40"), (161.981, "162.0"), (1.104, "1.104"),
                                         (-4.36501e-05, "-0.00004365")])
def test_four_significant_digits(value, text):
    assert figure(value) == text


def test_wilson_page_bounds_the_input_edge():
    text = shifter_page()
    assert ("A must switch within the Liberty's max_transition of 3 ns. On much slower edges X crosses VDD/2 "
            "several times before it settles.") in text
    xlatch = ROOT / "cells" / "gestep_ls_xlatch_1.cdl"
    width, height = lef.size(ROOT / "lef", "gestep_ls_xlatch_1")
    other = page(read_cell(xlatch), xlatch, width, height, [Liberty(ROOT / "lib", c) for c in CORNERS])
    assert "max_transition" not in other


@pytest.mark.parametrize("old, new", [("      max_transition : 3;\n", ""),
                                      ("      max_transition : 3;", "      max_transition : x;"),
                                      ("      max_transition : 3;", "      max_transition : 2;")])
def test_wilson_page_needs_one_max_transition(tmp_path, old, new):
    libs = tmp_path / "lib"
    shutil.copytree(WILSON_LIBS, libs)
    edit(libs, CORNERS[1], old, new)
    with pytest.raises(GestepError, match="no single max_transition"):
        shifter_page(libs)
