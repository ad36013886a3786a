"""Tests of the block's GDS streamer on a one-cell DEF written for them."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
STREAM = ROOT / "block" / "stream.py"


def stream(def_path, gds_dir, out):
    return subprocess.run([sys.executable, str(STREAM), str(def_path), str(gds_dir), str(out)], cwd=ROOT,
                          capture_output=True, text=True)


def inverter_gds(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    subprocess.run([sys.executable, str(ROOT / "layout" / "gestep_inv_1.py"), str(folder / "gestep_inv_1.gds")],
                   check=True, capture_output=True)
    return folder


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
