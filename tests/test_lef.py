"""Tests of the CDL reader and the LEF writer."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gestep import rules
from gestep.cli import main
from gestep.errors import GestepError
from gestep.netlist import parse_value, read_cdl
from gestep.views.lef import antenna_lines, um

ROOT = Path(__file__).resolve().parents[1]
CDL = Path(__file__).parent / "cases" / "cdl"
TABLE = rules.load()

# inverter-like layout, nm
WIDTH = 1440
HEIGHT = 5040
VSS_RAIL = db.Box(0, -220, WIDTH, 220)
VDD_RAIL = db.Box(0, 4820, WIDTH, 5260)
VDD_DROP = db.Box(300, 3200, 500, 4820)
INPUT = db.Box(140, 1900, 400, 2700)
OUTPUT = db.Polygon([db.Point(800, 800), db.Point(800, 1040), db.Point(1000, 1040),
                     db.Point(1000, 4200), db.Point(1240, 4200), db.Point(1240, 800)])
INTERNAL = db.Box(560, 3300, 800, 3800)
VIA = db.Box(585, 3500, 775, 3690)
STRAP = db.Box(560, 3000, 790, 4000)

INVERTER_SHAPES = [
    ("Metal1.drawing", VSS_RAIL),
    ("Metal1.drawing", VDD_RAIL),
    ("Metal1.drawing", VDD_DROP),
    ("Metal1.pin", INPUT),
    ("Metal1.drawing", INPUT),
    ("Metal1.drawing", OUTPUT),
    ("Metal1.drawing", INTERNAL),
    ("Via1.drawing", VIA),
    ("Metal2.drawing", STRAP),
]
INVERTER_LABELS = [
    ("VSS", "Metal1.text", 700, 0),
    ("VDD", "Metal1.text", 700, 5040),
    ("A", "Metal1.text", 270, 2300),
    ("Y", "Metal1.text", 1120, 2500),
]


def write_gds(path, name, shapes, labels, width=WIDTH, height=HEIGHT, origin=(0, 0), boundary=True, reverse=False,
              dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    items = list(shapes)
    items += [(layer, db.Text(text, db.Trans(db.Vector(x, y)))) for text, layer, x, y in labels]
    if boundary:
        left, bottom = origin
        items.append(("prBoundary.boundary", db.Box(left, bottom, left + width, bottom + height)))
    if reverse:
        items.reverse()
    for layer, shape in items:
        cell.shapes(layout.layer(*TABLE.layer(layer))).insert(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def run_lef(tmp_path, cells, cells_dir=CDL):
    argv = ["lef", *cells, "--gds-dir", str(tmp_path / "gds"), "--cells-dir", str(cells_dir),
            "--out", str(tmp_path / "lef")]
    return main(argv)


def inverter(tmp_path, shapes=INVERTER_SHAPES, labels=INVERTER_LABELS, **options):
    return write_gds(tmp_path / "gds" / "gestep_inv_1.gds", "gestep_inv_1", shapes, labels, **options)


def block(text, start, end):
    """The lines from `start` to `end`, both included."""
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def rect(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def test_units():
    assert [um(value) for value in (0, 5, 480, 5040, -220, 12345)] == ["0", "0.005", "0.48", "5.04", "-0.22", "12.345"]


# CDL reader

def test_cdl_reads_ports_directions_and_devices():
    subckt = read_cdl(CDL / "gestep_inv_1.cdl")
    assert subckt.name == "gestep_inv_1"
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert subckt.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    nmos, pmos = subckt.devices
    assert (nmos.name, nmos.type, nmos.nets) == ("MN", "sg13_hv_nmos", ("Y", "A", "VSS", "VSS"))
    assert nmos.params == {"w": 0.74, "l": 0.45, "ng": 1.0, "m": 1.0}
    assert (pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("Y", "A", "VDD", "VDD")
    assert pmos.params["w"] == 1.48
    assert subckt.nets() == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, name, value", [
    ("0.45u", "l", 0.45),
    ("740n", "w", 0.74),
    ("7.4e-7", "w", 0.74),
    ("1.5um", "w", 1.5),
    ("0.2p", "as", 0.2),
    ("2", "m", 2.0),
    ("0.74x", "w", None),
    ("1.4.8u", "w", None),
    ("", "w", None),
])
def test_cdl_values(text, name, value):
    assert parse_value(text, name) == value


def test_cdl_device_without_parameters(tmp_path):
    path = tmp_path / "gestep_bare.cdl"
    path.write_text(".SUBCKT gestep_bare A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                    "MN Y A VSS VSS sg13_hv_nmos\n.ENDS\n")
    device, = read_cdl(path).devices
    assert (device.type, device.params) == ("sg13_hv_nmos", {})


def test_cdl_reads_every_cell_of_the_library():
    library = Path(__file__).parent.parent / "cells"
    paths = sorted(library.glob("gestep_*.cdl"))
    assert paths
    for path in paths:
        assert read_cdl(path).name == path.stem


@pytest.mark.parametrize("case, message", [
    ("gestep_no_ends", "gestep_no_ends.cdl:2: .SUBCKT gestep_no_ends has no .ENDS"),
    ("gestep_bad_param", "gestep_bad_param.cdl:5: device MP has an unparsable parameter 'w=1.4.8u'"),
    ("gestep_short_device", "gestep_short_device.cdl:4: device MN has 3 nets before its model sg13_hv_nmos"),
    ("gestep_stray_pininfo", "gestep_stray_pininfo.cdl:4: PININFO names B, which is not a port"),
    ("gestep_no_direction", "gestep_no_direction.cdl:2: port Y of gestep_no_direction has no PININFO direction"),
    ("gestep_bad_direction", "gestep_bad_direction.cdl:3: garbled PININFO entry 'A:X'"),
    ("gestep_no_subckt", "gestep_no_subckt.cdl: no .SUBCKT found"),
    ("gestep_missing", "CDL netlist not found"),
])
def test_cdl_errors(case, message):
    with pytest.raises(GestepError) as caught:
        read_cdl(CDL / f"{case}.cdl")
    assert message in str(caught.value)


# LEF of a good cell

def test_inverter_abstract(tmp_path):
    inverter(tmp_path)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    text = (tmp_path / "lef" / "gestep_inv_1.lef").read_text()
    lines = text.splitlines()

    assert lines[0].startswith("# Generated by `python -m gestep lef` from gestep_inv_1.gds")
    assert "VERSION 5.8 ;" in lines
    assert "  CLASS CORE ;" in lines
    assert "  FOREIGN gestep_inv_1 0 0 ;" in lines
    assert "  SIZE 1.44 BY 5.04 ;" in lines
    assert "  SYMMETRY X Y ;" in lines
    assert "  SITE gestep_hv ;" in lines
    assert lines[-1] == "END LIBRARY"

    expected = {
        "A": ("INPUT", "SIGNAL"),
        "Y": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    }
    pins = {}
    for port, (direction, use) in expected.items():
        pins[port] = block(text, f"  PIN {port}", f"  END {port}")
        assert f"    DIRECTION {direction} ;" in pins[port]
        assert f"    USE {use} ;" in pins[port]
        assert "      LAYER Metal1 ;" in pins[port]
    assert [line for line in lines if line.startswith("  PIN ")] == ["  PIN A", "  PIN Y", "  PIN VDD", "  PIN VSS"]

    # rails keep their true extent past the outline
    assert "        " + rect(VSS_RAIL) in pins["VSS"]
    assert "        POLYGON 0.3 3.2 0.3 4.82 0 4.82 0 5.26 1.44 5.26 1.44 4.82 0.5 4.82 0.5 3.2 ;" in pins["VDD"]
    assert "        " + rect(INPUT) in pins["A"]
    assert any(line.startswith("        POLYGON ") for line in pins["Y"])

    obstruction = block(text, "  OBS", "  END")
    assert obstruction == [
        "  OBS",
        "    LAYER Metal1 ;",
        "      " + rect(INTERNAL),
        "    LAYER Via1 ;",
        "      " + rect(VIA),
        "    LAYER Metal2 ;",
        "      " + rect(STRAP),
        "  END",
    ]
    for pin in pins.values():
        assert not any(rect(INTERNAL) in line for line in pin)


def test_site_abstract(tmp_path):
    inverter(tmp_path)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    lines = (tmp_path / "lef" / "gestep_site.lef").read_text().splitlines()
    assert lines[0].startswith("# Generated by `python -m gestep lef`")
    assert block("\n".join(lines), "SITE gestep_hv", "END gestep_hv") == [
        "SITE gestep_hv",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        "  SIZE 0.48 BY 5.04 ;",
        "END gestep_hv",
    ]


def test_output_is_deterministic(tmp_path):
    inverter(tmp_path)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    first = (tmp_path / "lef" / "gestep_inv_1.lef").read_bytes()
    assert run_lef(tmp_path, ["inv_1"]) == 0
    assert (tmp_path / "lef" / "gestep_inv_1.lef").read_bytes() == first

    # same layout with every shape inserted in the opposite order
    inverter(tmp_path, reverse=True)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    assert (tmp_path / "lef" / "gestep_inv_1.lef").read_bytes() == first


def test_labels_on_separate_shapes_join_one_pin(tmp_path):
    second_output = db.Box(1000, 4300, 1240, 4600)
    shapes = INVERTER_SHAPES + [("Metal1.drawing", second_output)]
    labels = INVERTER_LABELS + [("Y", "Metal1.text", 1120, 4450), ("Y", "Metal1.text", 1120, 900)]
    inverter(tmp_path, shapes=shapes, labels=labels)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    text = (tmp_path / "lef" / "gestep_inv_1.lef").read_text()
    pin = block(text, "  PIN Y", "  END Y")
    geometry = [line for line in pin if line.startswith("        ")]
    assert len(geometry) == 2
    assert "        " + rect(second_output) in geometry
    assert text.count("PIN Y") == 1



def test_ring_is_cut_into_pieces(tmp_path):
    ring = db.Region(db.Box(560, 2900, 900, 3900)) - db.Region(db.Box(660, 3000, 800, 3800))
    shapes = INVERTER_SHAPES[:6] + [("Metal1.drawing", polygon) for polygon in ring.each()]
    inverter(tmp_path, shapes=shapes)
    assert run_lef(tmp_path, ["inv_1"]) == 0
    obstruction = block((tmp_path / "lef" / "gestep_inv_1.lef").read_text(), "  OBS", "  END")
    boxes = []
    for line in obstruction[2:-1]:
        assert line.startswith("      RECT ")
        left, bottom, right, top = (round(float(value) * 1000) for value in line.split()[1:5])
        boxes.append(db.Box(left, bottom, right, top))
    assert len(boxes) > 1
    assert sum(box.area() for box in boxes) == ring.area()
    assert (db.Region(boxes) ^ ring).is_empty()

def test_vddl_is_a_metal2_power_pin(tmp_path):
    vddl = db.Box(600, 400, 840, 4600)
    shapes = [
        ("Metal1.drawing", VSS_RAIL), ("Metal1.drawing", VDD_RAIL),
        ("Metal1.drawing", INPUT), ("Metal1.drawing", OUTPUT),
        ("Metal2.drawing", vddl),
    ]
    labels = [
        ("VSS", "Metal1.text", 700, 0), ("VDD", "Metal1.text", 700, 5040),
        ("A", "Metal1.text", 270, 2300), ("X", "Metal1.text", 1120, 2500),
        ("VDDL", "Metal2.text", 720, 2500),
    ]
    write_gds(tmp_path / "gds" / "gestep_shifter.gds", "gestep_shifter", shapes, labels)
    assert run_lef(tmp_path, ["shifter"]) == 0
    text = (tmp_path / "lef" / "gestep_shifter.lef").read_text()
    assert block(text, "  PIN VDDL", "  END VDDL") == [
        "  PIN VDDL",
        "    DIRECTION INOUT ;",
        "    USE POWER ;",
        "    PORT",
        "      LAYER Metal2 ;",
        "        " + rect(vddl),
        "    END",
        "  END VDDL",
    ]
    assert "  OBS" not in text


def test_vddl_on_metal1_fails(tmp_path, capsys):
    shapes = [("Metal1.drawing", VSS_RAIL), ("Metal1.drawing", VDD_RAIL), ("Metal1.drawing", INPUT),
              ("Metal1.drawing", OUTPUT), ("Metal1.drawing", INTERNAL)]
    labels = [("VSS", "Metal1.text", 700, 0), ("VDD", "Metal1.text", 700, 5040),
              ("A", "Metal1.text", 270, 2300), ("X", "Metal1.text", 1120, 2500),
              ("VDDL", "Metal1.text", 680, 3500)]
    write_gds(tmp_path / "gds" / "gestep_shifter.gds", "gestep_shifter", shapes, labels)
    assert run_lef(tmp_path, ["shifter"]) == 1
    assert "VDDL must be a Metal2 pin" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


@pytest.mark.parametrize("short, kind", [("tap", "CORE WELLTAP"), ("fill_1", "CORE SPACER")])
def test_tap_and_filler_classes(tmp_path, short, kind):
    name = f"gestep_{short}"
    width = 480 if short == "fill_1" else 1920
    shapes = [("Metal1.drawing", db.Box(0, -220, width, 220)), ("Metal1.drawing", db.Box(0, 4820, width, 5260))]
    labels = [("VSS", "Metal1.text", 240, 0), ("VDD", "Metal1.text", 240, 5040)]
    write_gds(tmp_path / "gds" / f"{name}.gds", name, shapes, labels, width=width)
    assert run_lef(tmp_path, [short]) == 0
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    assert f"  CLASS {kind} ;" in text.splitlines()
    assert f"  SIZE {um(width)} BY 5.04 ;" in text.splitlines()
    assert "  OBS" not in text


def test_every_cell_by_default(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("gestep_inv_1", "gestep_fill_1"):
        shutil.copy(CDL / f"{name}.cdl", cells)
    inverter(tmp_path)
    shapes = [("Metal1.drawing", db.Box(0, -220, 480, 220)), ("Metal1.drawing", db.Box(0, 4820, 480, 5260))]
    labels = [("VSS", "Metal1.text", 240, 0), ("VDD", "Metal1.text", 240, 5040)]
    write_gds(tmp_path / "gds" / "gestep_fill_1.gds", "gestep_fill_1", shapes, labels, width=480)
    assert run_lef(tmp_path, [], cells_dir=cells) == 0
    assert sorted(path.name for path in (tmp_path / "lef").iterdir()) == [
        "gestep_fill_1.lef", "gestep_inv_1.lef", "gestep_site.lef"]


# failures end in an error, exit 1 and no LEF

def without_label(port):
    return [label for label in INVERTER_LABELS if label[0] != port]


FAILURES = {
    "port without a label": (
        dict(labels=without_label("Y")), "gestep_inv_1: port Y has no label"),
    "two ports without a label": (
        dict(labels=without_label("Y")[1:]), "gestep_inv_1: ports Y, VSS have no label"),
    "label that is no port": (
        dict(labels=INVERTER_LABELS + [("B", "Metal1.text", 680, 3500)]), "label B at (0.68, 3.5) on Metal1 is not a port"),
    "label off the metal": (
        dict(labels=without_label("A") + [("A", "Metal1.text", 270, 2705)]), "label A at (0.27, 2.705) on Metal1 does not lie on Metal1"),
    "label on the wrong layer": (
        dict(labels=without_label("A") + [("A", "Metal2.text", 270, 2300)]), "label A at (0.27, 2.3) on Metal2 does not lie on Metal2"),
    "two ports on one shape": (
        dict(labels=INVERTER_LABELS + [("A", "Metal1.text", 1120, 3000)]), "carries the labels A, Y"),
    "two prBoundary boxes": (
        dict(shapes=INVERTER_SHAPES + [("prBoundary.boundary", db.Box(1920, 0, 2400, 5040))]), "prBoundary is not one rectangle"),
    "no prBoundary": (
        dict(boundary=False), "has no prBoundary"),
    "width just off the site grid": (
        dict(width=WIDTH + 5), "1.445 um wide, which is not a whole number of 0.48 um sites"),
    "width below one site": (
        dict(width=475), "0.475 um wide"),
    "height just off the row": (
        dict(height=HEIGHT + 5), "5.045 um high, the row is 5.04 um"),
    "outline off the origin": (
        dict(origin=(5, 0)), "starts at (0.005, 0) um"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_layout_failures(tmp_path, capsys, case):
    options, message = FAILURES[case]
    inverter(tmp_path, **options)
    assert run_lef(tmp_path, ["inv_1"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ")
    assert message in error
    assert "gestep_inv_1" in error
    assert not (tmp_path / "lef").exists()


def test_missing_gds(tmp_path, capsys):
    assert run_lef(tmp_path, ["inv_1"]) == 1
    assert "GDS of gestep_inv_1 not found" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "gds" / "gestep_inv_1.gds"
    path.parent.mkdir()
    path.write_bytes(b"not a stream file\n")
    assert run_lef(tmp_path, ["inv_1"]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_gds_in_another_unit(tmp_path, capsys):
    inverter(tmp_path, dbu=0.0005)
    assert run_lef(tmp_path, ["inv_1"]) == 1
    assert "database unit of 0.0005 um" in capsys.readouterr().err


def test_gds_without_the_cell(tmp_path, capsys):
    write_gds(tmp_path / "gds" / "gestep_inv_1.gds", "other", INVERTER_SHAPES, INVERTER_LABELS)
    assert run_lef(tmp_path, ["inv_1"]) == 1
    assert "has no cell gestep_inv_1" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("no_ends", "has no .ENDS"),
    ("bad_param", "unparsable parameter"),
])
def test_garbled_cdl(tmp_path, capsys, case, message):
    write_gds(tmp_path / "gds" / f"gestep_{case}.gds", f"gestep_{case}", INVERTER_SHAPES, INVERTER_LABELS)
    assert run_lef(tmp_path, [case]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "lef" / f"gestep_{case}.lef").exists()


def test_one_failing_cell_leaves_the_others_written(tmp_path, capsys):
    inverter(tmp_path)
    output = tmp_path / "lef"
    output.mkdir()
    (output / "gestep_inv_1.lef").write_text("old\n")
    assert run_lef(tmp_path, ["inv_1", "tap"]) == 1
    assert sorted(path.name for path in output.iterdir()) == ["gestep_inv_1.lef", "gestep_site.lef"]
    assert (output / "gestep_inv_1.lef").read_text().startswith("# Generated")
    errors = capsys.readouterr().err.splitlines()
    assert errors[0].startswith("error: gestep_tap: ") and errors[-1] == "error: 1 of 2 cells failed: tap"


# antenna data

def drawn_lef(tmp_path, short):
    """The abstract of one of our cells, from the GDS of its committed layout script."""
    gds = tmp_path / "gds" / f"gestep_{short}.gds"
    gds.parent.mkdir(parents=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / f"gestep_{short}.py"), str(gds)], check=True,
                   capture_output=True)
    assert run_lef(tmp_path, [short], ROOT / "cells") == 0
    return (tmp_path / "lef" / f"gestep_{short}.lef").read_text()


def test_antenna_areas_of_the_inverter_by_hand(tmp_path):
    # gates of 0.74 and 1.48 um by 0.45 um on A; drains of the same widths, 0.34 um long, on Y
    text = drawn_lef(tmp_path, "inv_1")
    assert "    ANTENNAGATEAREA 0.999 ;" in block(text, "  PIN A", "  END A")
    assert "    ANTENNADIFFAREA 0.7548 ;" in block(text, "  PIN Y", "  END Y")
    assert 0.74 * 0.45 + 1.48 * 0.45 == pytest.approx(0.999)
    assert 0.74 * 0.34 + 1.48 * 0.34 == pytest.approx(0.7548)
    assert "ANTENNA" not in "\n".join(block(text, "  PIN VDD", "  END VDD"))


def test_antenna_area_of_a_shared_drain_by_hand(tmp_path):
    # nand2_1: Y takes the n drain (1.48 x 0.34 um) and the drain that both pMOS share (1.48 x 0.38 um)
    text = drawn_lef(tmp_path, "nand2_1")
    assert 1.48 * 0.34 + 1.48 * 0.38 == pytest.approx(1.0656)
    assert "    ANTENNADIFFAREA 1.0656 ;" in block(text, "  PIN Y", "  END Y")
    assert "    ANTENNAGATEAREA 1.332 ;" in block(text, "  PIN A", "  END A")


@pytest.mark.parametrize("direction, gate, diffusion, lines", [
    ("I", 0.999, 0.0, ["    ANTENNAGATEAREA 0.999 ;"]),
    ("O", 0.0, 0.7548, ["    ANTENNADIFFAREA 0.7548 ;"]),
    ("O", 0.333, 0.2516, ["    ANTENNAGATEAREA 0.333 ;", "    ANTENNADIFFAREA 0.2516 ;"]),
    ("B", 0.0, 1.0, []),
])
def test_antenna_lines(direction, gate, diffusion, lines):
    assert antenna_lines("gestep_x", "P", direction, gate, diffusion) == lines


@pytest.mark.parametrize("direction, words", [("I", "reaches no gate"), ("O", "reaches no diffusion")])
def test_pin_off_every_device_fails(direction, words):
    with pytest.raises(GestepError, match=words):
        antenna_lines("gestep_x", "P", direction, 0.0, 0.0)
