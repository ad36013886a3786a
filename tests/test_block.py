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
    assert done.returncode != 0
