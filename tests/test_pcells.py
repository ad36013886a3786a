import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from gestep import pcells, rules

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["ContactRow", "Frame", "HvStack", "TapStrip"]


def klayout_env(tmp_path):
    """KLayout makes its folders under KLAYOUT_HOME at start, so each run gets a home of its own."""
    return dict(os.environ, KLAYOUT_HOME=str(tmp_path / "klayout"))


def test_klayout_registers_the_library(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-r", "gestep/pcells/load.py", "-rd", "lib=gestep"],
                            cwd=ROOT, env=klayout_env(tmp_path), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert f"library gestep: {' '.join(NAMES)}" in result.stdout


def test_klayout_refuses_another_library_name(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-r", "gestep/pcells/load.py", "-rd", "lib=nolib"],
                            cwd=ROOT, env=klayout_env(tmp_path), capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "registers library gestep, not nolib" in result.stderr
    assert "library gestep:" not in result.stdout


def test_standalone_module_builds_every_pcell():
    library = pcells.register()
    assert sorted(library.layout().pcell_names()) == NAMES
    layout = db.Layout()
    table = rules.load()
    cases = {
        "HvStack": {"kind": "n", "w": 0.74, "l": 0.45, "gates": "0.67", "contacts": "0.255 1.085",
                    "left": 0.105, "right": 1.235},
        "ContactRow": {"on": "poly", "x": 0.67, "y0": 2.52, "y1": 2.52, "l": 0.45},
        "TapStrip": {"kind": "p", "x0": 0.62, "y0": 0.27, "x1": 1.30, "y1": 1.90},
        "Frame": {"sites": 3, "psd": True},
    }
    expected = {
        "HvStack": ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"],
        "ContactRow": ["GatPoly.drawing", "Cont.drawing", "Metal1.drawing"],
        "TapStrip": ["Activ.drawing", "Cont.drawing", "Metal1.drawing", "pSD.drawing"],
        "Frame": ["ThickGateOx.drawing", "NWell.drawing", "pSD.drawing", "Metal1.drawing", "prBoundary.boundary"],
    }
    for name, params in cases.items():
        cell = layout.create_cell(name, pcells.LIBRARY, params)
        assert cell is not None, name
        for layer in expected[name]:
            index = layout.layer(*table.layer(layer))
            assert not cell.bbox_per_layer(index).empty(), f"{name} draws nothing on {layer}"


def test_frame_outline_and_rails():
    layout = db.Layout()
    cell = layout.create_cell("Frame", pcells.LIBRARY, {"sites": 2, "psd": True})
    table = rules.load()
    outline = cell.bbox_per_layer(layout.layer(*table.layer("prBoundary.boundary")))
    assert (outline.width(), outline.height()) == (960, 5040)
    metal = cell.bbox_per_layer(layout.layer(*table.layer("Metal1.drawing")))
    assert (metal.bottom, metal.top) == (-220, 5260)


def test_layout_script_writes_one_flat_cell(tmp_path):
    out = tmp_path / "gestep_inv_1.gds"
    result = subprocess.run([sys.executable, "layout/gestep_inv_1.py", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert [c.name for c in layout.each_cell()] == ["gestep_inv_1"]
    labels = {shape.text_string for shape in layout.top_cell().each_shape(layout.layer(*rules.load().layer("Metal1.text")))}
    assert labels == {"A", "Y", "VDD", "VSS"}
