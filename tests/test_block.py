"""Tests of the block's GDS streamer, shifter columns and density table."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
STREAM = ROOT / "block" / "stream.py"
FLOW = ROOT / "block" / "flow.tcl"
RTL = ROOT / "block" / "aon_ctrl.v"


def stream(def_path, gds_dir, out):
    return subprocess.run([sys.executable, str(STREAM), str(def_path), str(gds_dir), str(out)], cwd=ROOT,
                          capture_output=True, text=True)


def cell_gds(tmp_path, cells):
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in cells:
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(folder / f"{cell}.gds")],
                       check=True, capture_output=True)
    return folder


def inverter_gds(tmp_path):
    return cell_gds(tmp_path, ["gestep_inv_1"])


def test_placed_cell_takes_its_layout(tmp_path):
    done = stream(CASES / "one_inverter.def", inverter_gds(tmp_path), tmp_path / "block.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "block.gds"))
    top = layout.cell("aon_ctrl")
    instances = [inst for inst in top.each_inst()]
    assert [inst.cell.name for inst in instances] == ["gestep_inv_1"]
    assert instances[0].trans.disp == kdb.Vector(1920, 5040)
    assert not instances[0].cell.is_empty()


def test_both_shifters_take_their_layouts(tmp_path):
    # a flipped instance lands one row too low unless its LEF gives the streamer its height
    text = (CASES / "one_inverter.def").read_text()
    start, end = text.index("COMPONENTS 1 ;"), text.index("END COMPONENTS")
    components = ("COMPONENTS 2 ;\n"
                  "    - u1 gestep_ls_wilson_1 + FIXED ( 1920 5040 ) N ;\n"
                  "    - u2 gestep_ls_xlatch_1 + FIXED ( 27360 5040 ) FS ;\n")
    shifters = tmp_path / "shifters.def"
    shifters.write_text(text[:start] + components + text[end:])
    gds = cell_gds(tmp_path, ["gestep_ls_wilson_1", "gestep_ls_xlatch_1"])
    done = stream(shifters, gds, tmp_path / "block.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "block.gds"))
    placed = {inst.cell.name: inst for inst in layout.cell("aon_ctrl").each_inst()}
    assert sorted(placed) == ["gestep_ls_wilson_1", "gestep_ls_xlatch_1"]
    assert placed["gestep_ls_wilson_1"].trans == kdb.Trans(0, False, 1920, 5040)
    assert placed["gestep_ls_xlatch_1"].trans == kdb.Trans(kdb.Trans.M0, 27360, 10080)
    assert not any(inst.cell.is_empty() for inst in placed.values())


def test_cell_without_layout_fails(tmp_path):
    empty = tmp_path / "gds"
    empty.mkdir()
    done = stream(CASES / "one_inverter.def", empty, tmp_path / "block.gds")
    assert done.returncode != 0 and "no layout" in done.stdout + done.stderr
    assert not (tmp_path / "block.gds").exists()


def test_def_of_another_design_fails(tmp_path):
    other = tmp_path / "other.def"
    other.write_text((CASES / "one_inverter.def").read_text().replace("DESIGN aon_ctrl", "DESIGN other"))
    done = stream(other, inverter_gds(tmp_path), tmp_path / "block.gds")
    assert done.returncode != 0 and "holds no aon_ctrl" in done.stdout + done.stderr


def test_garbled_def_fails(tmp_path):
    garbled = tmp_path / "garbled.def"
    garbled.write_text("this is no DEF\n")
    done = stream(garbled, tmp_path, tmp_path / "block.gds")
    assert done.returncode != 0 and "holds no aon_ctrl" in done.stdout + done.stderr


def test_def_without_components_fails(tmp_path):
    text = (CASES / "one_inverter.def").read_text()
    start, end = text.index("COMPONENTS 1 ;"), text.index("END COMPONENTS") + len("END COMPONENTS")
    empty = tmp_path / "empty.def"
    empty.write_text(text[:start] + "COMPONENTS 0 ;\nEND COMPONENTS" + text[end:])
    done = stream(empty, inverter_gds(tmp_path), tmp_path / "block.gds")
    assert done.returncode != 0 and "places no cell" in done.stdout + done.stderr


# shifter columns of the flow

def flow_columns():
    text = FLOW.read_text()
    shifters = re.search(r"^set shifters \{([^}]*)\}", text, re.M).group(1).split()
    columns = int(re.search(r"^set shifter_columns (\d+)", text, re.M).group(1))
    return shifters, columns


def rtl_shifters():
    found = re.findall(r"^\s*(gestep_ls_\w+)\s+(u_\w+)", RTL.read_text(), re.M)
    return {name: cell for cell, name in found}


def test_flow_places_every_shifter_of_the_rtl():
    shifters, columns = flow_columns()
    assert sorted(shifters) == sorted(rtl_shifters())
    assert len(shifters) == 2 * columns


def test_both_rows_of_a_column_hold_one_shifter():
    shifters, columns = flow_columns()
    cells = rtl_shifters()
    rows = [[cells[name] for name in shifters[start:start + columns]] for start in range(0, len(shifters), columns)]
    assert rows == [["gestep_ls_wilson_1", "gestep_ls_xlatch_1"]] * 2


# density table

sys.path.insert(0, str(ROOT / "block"))
import density  # noqa: E402

TABLE = "\n".join(f"x : {layer:<10} Density % = {value:5.2f}%  [Min = 35.00%]"
                   for layer, value in zip(density.LAYERS, [9.68, 5.98, 12.7, 8.07, 11.65, 0.08, 0, 0, 0, 0]))
FAILED = "x | ERROR | Violated rules are : {'M5.j', 'AFil.g', 'TM1.c'}"


def test_density_table_with_density_misses():
    table, failed = density.read(TABLE + "\n" + FAILED + "\n", 1)
    assert table["Activ"] == pytest.approx(9.68) and table["LBE"] == 0
    assert failed == ["AFil.g", "M5.j", "TM1.c"]


@pytest.mark.parametrize("text, status, words", [
    (TABLE + "\n" + FAILED, 2, "exited with 2"),
    ("\n".join(TABLE.splitlines()[:-1]) + "\n" + FAILED, 1, "no density of LBE"),
    (TABLE + "\nx | ERROR | Violated rules are : {'M1.j', 'M1.b'}", 1, "other than density failed: M1.b"),
    (TABLE, 1, "without naming a rule"),
    ("", 1, "no density of Activ"),
])
def test_density_run_that_went_wrong_fails(text, status, words):
    with pytest.raises(SystemExit, match=words):
        density.read(text, status)
