import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gestep import pcells, template
from gestep.errors import GestepError
from gestep.pcells.builder import CellBuilder

ROOT = Path(__file__).resolve().parents[1]

# limits in nm, from the rule table through the template
T = template.get()
R = T.rule
CONTACT = R("Cnt.a") + 2 * R("Cnt.c")
ENCLOSURE = R("Cnt.a") // 2 + R("Cnt.c")
LENGTH = R("Gat.a3")
FIRST_GATE = T.activ_edge + LENGTH // 2 + R("Act.c")
STACK_GATE = pcells.um(float(pcells.defaults("HvStack")["gates"]))
STACK_RIGHT = pcells.um(pcells.defaults("HvStack")["right"])
LAST_GATE = STACK_RIGHT - LENGTH // 2 - R("Act.c")
GATE_PITCH = LENGTH + R("Gat.b1")
CONTACT_PITCH = R("Cnt.a") + max(R("Cnt.b"), R("M1.b") + 2 * R("M1.c"))
CLEAR = LENGTH // 2 + R("Cnt.f") + R("Cnt.a") // 2
TIE_LEFT = pcells.um(pcells.defaults("TapStrip")["x0"])
TIE_WIDTH = CONTACT
ACTIV_AREA = round(T.rules["Act.d"] * 1e6)
PSD_AREA = round(T.rules["pSD.k"] * 1e6)
RIM = 2 * R("pSD.c1")
SITES = 20
ISLAND_LEFT = T.island_left + R("NW.a") + R("NW.b1")
WELL_RIGHT = SITES * T.site_width - R("NW.a")
BRIDGE_LOW = T.n_activ_top + R("NW.c1") + R("NW.b1")
BRIDGE_HIGH = T.nwell_top - R("NW.a")
# the pSD opening of gestep_ls_wilson_1
GAP = (7690, 3110, 8050, 4670)


def um(value):
    return round(value / 1000, 4)


def text(*values):
    """nm as the text of a list parameter in um."""
    return " ".join(f"{um(value):g}" for value in values)


def tall(area, width, step=T.grid):
    """The least height on the grid that gives a strip of this width the area."""
    return math.ceil(area / width / step) * step


def gap(x0=GAP[0], y0=GAP[1], x1=GAP[2], y1=GAP[3]):
    return text(x0, y0, x1, y1)


# the cases that were drawn silently, or left an empty cell after an error inside KLayout
ISSUE = [
    ("HvStack", {"kind": "q"}, "kind", "n or p"),
    ("HvStack", {"w": 0.1}, "w", f"from {um(CONTACT):g} um to {um(T.max_width):g} um, the contact (Cnt.a) plus its "
                                 f"Activ enclosure (Cnt.c) on each side"),
    ("HvStack", {"w": -1}, "w", f"from {um(CONTACT):g} um to {um(T.max_width):g} um"),
    ("Frame", {"sites": 0}, "sites", "a whole number of sites, at least 1"),
    ("HvStack", {"gates": "abc"}, "gates", "gate centres x in um"),
]

# (pcell, base parameters, parameter, value just past the limit, value just inside it, name in the message, text)
LIMITS = [
    ("HvStack", {}, "kind", "q", "p", "kind", "n or p"),
    ("HvStack", {}, "w", um(CONTACT - T.grid), um(CONTACT), "w", f"from {um(CONTACT):g} um"),
    ("HvStack", {}, "w", um(T.max_width + T.grid), um(T.max_width), "w", f"to {um(T.max_width):g} um"),
    ("HvStack", {}, "l", um(LENGTH - 2 * T.grid), um(LENGTH), "l", f"at least {um(LENGTH):g} um"),
    ("HvStack", {"contacts": ""}, "l", um(LENGTH + T.grid), um(LENGTH + 2 * T.grid), "l",
     f"a multiple of {um(2 * T.grid):g} um"),
    ("HvStack", {}, "left", um(T.activ_edge - T.grid), um(T.activ_edge), "left", f"at least {um(T.activ_edge):g} um"),
    ("HvStack", {"gates": text(FIRST_GATE), "contacts": ""}, "right",
     um(FIRST_GATE + LENGTH // 2 + R("Act.c") - T.grid), um(FIRST_GATE + LENGTH // 2 + R("Act.c")), "right",
     "left plus one gate and Act.c"),
    ("HvStack", {}, "low", True, False, "low", "True only with kind p"),
    ("HvStack", {"kind": "p"}, "low", "yes", True, "low", "True or False"),
    ("HvStack", {}, "gates", "", text(STACK_GATE), "gates", "at least one gate centre"),
    ("HvStack", {}, "gates", text(STACK_GATE + 1), text(STACK_GATE), "gates", f"on the {um(T.grid):g} um layout grid"),
    ("HvStack", {"contacts": ""}, "gates", text(FIRST_GATE - T.grid), text(FIRST_GATE), "gates",
     f"centres from {um(FIRST_GATE):g} um to {um(LAST_GATE):g} um"),
    ("HvStack", {"contacts": ""}, "gates", text(LAST_GATE + T.grid), text(LAST_GATE), "gates",
     f"centres from {um(FIRST_GATE):g} um to {um(LAST_GATE):g} um"),
    ("HvStack", {"contacts": "", "right": 3.0}, "gates", text(FIRST_GATE, FIRST_GATE + GATE_PITCH - T.grid),
     text(FIRST_GATE, FIRST_GATE + GATE_PITCH), "gates", f"at least {um(GATE_PITCH):g} um apart"),
    ("HvStack", {"contacts": "", "right": 3.0}, "gates", text(FIRST_GATE + GATE_PITCH, FIRST_GATE),
     text(FIRST_GATE, FIRST_GATE + GATE_PITCH), "gates", "in increasing x"),
    ("HvStack", {}, "contacts", text(T.activ_edge + ENCLOSURE - T.grid, STACK_RIGHT - ENCLOSURE),
     text(T.activ_edge + ENCLOSURE, STACK_RIGHT - ENCLOSURE), "contacts", "Cnt.c of Activ around each contact"),
    ("HvStack", {}, "contacts", text(T.activ_edge + ENCLOSURE, STACK_RIGHT - ENCLOSURE + T.grid),
     text(T.activ_edge + ENCLOSURE, STACK_RIGHT - ENCLOSURE), "contacts", f"to {um(STACK_RIGHT - ENCLOSURE):g} um"),
    ("HvStack", {"gates": "2.0", "right": 3.0}, "contacts",
     text(T.activ_edge + ENCLOSURE, T.activ_edge + ENCLOSURE + CONTACT_PITCH - T.grid),
     text(T.activ_edge + ENCLOSURE, T.activ_edge + ENCLOSURE + CONTACT_PITCH), "contacts",
     f"at least {um(CONTACT_PITCH):g} um apart"),
    ("HvStack", {}, "contacts", text(T.activ_edge + ENCLOSURE, STACK_GATE + CLEAR - T.grid),
     text(T.activ_edge + ENCLOSURE, STACK_GATE + CLEAR), "contacts",
     f"at least {um(CLEAR):g} um from the centre of each gate"),

    ("ContactRow", {"y0": 1.0, "y1": 1.5}, "on", "metal", "activ", "on", "poly or activ"),
    ("ContactRow", {}, "x", um(LENGTH // 2 + R("Gat.b") // 2 - T.grid), um(LENGTH // 2 + R("Gat.b") // 2), "x",
     "half of Gat.b inside the cell edge"),
    ("ContactRow", {"l": 2.0}, "x", um(1000 + R("Gat.b") // 2 - T.grid), um(1000 + R("Gat.b") // 2), "x",
     "half of Gat.b inside the cell edge"),
    ("ContactRow", {}, "y0", um(T.track_y(T.first_track) - T.grid), um(T.track_y(T.first_track)), "y0",
     "between the first and the last signal track"),
    ("ContactRow", {}, "y0", um(T.track_y(T.last_track) + T.grid), um(T.track_y(T.last_track)), "y0",
     f"to {um(T.track_y(T.last_track)):g} um"),
    ("ContactRow", {}, "l", um(LENGTH - 2 * T.grid), um(LENGTH), "l", "Gat.a3"),
    ("ContactRow", {"on": "activ", "y0": 1.0, "y1": 1.5}, "x", um(T.metal1_edge + R("Cnt.a") // 2 + R("M1.c") - T.grid),
     um(T.metal1_edge + R("Cnt.a") // 2 + R("M1.c")), "x", "Metal1 column"),
    ("ContactRow", {"on": "activ", "y1": 1.5}, "y0", um(T.tie_end - T.grid), um(T.tie_end), "y0",
     f"from {um(T.tie_end):g} um"),
    ("ContactRow", {"on": "activ", "y0": 1.0}, "y1", um(1000 + CONTACT - T.grid), um(1000 + CONTACT), "y1",
     f"from {um(1000 + CONTACT):g} um"),
    ("ContactRow", {"on": "activ", "y0": 1.0}, "y1", um(T.row_height - R("TGO.a") + T.grid),
     um(T.row_height - R("TGO.a")), "y1", "up to TGO.a below the cell's top edge"),

    ("TapStrip", {}, "kind", "q", "n", "kind", "n or p"),
    ("TapStrip", {}, "x0", um(T.activ_edge - T.grid), um(T.activ_edge), "x0", f"at least {um(T.activ_edge):g} um"),
    ("TapStrip", {}, "x1", um(TIE_LEFT + CONTACT - T.grid), um(TIE_LEFT + CONTACT), "x1",
     f"at least {um(TIE_LEFT + CONTACT):g} um"),
    ("TapStrip", {}, "y0", um(T.tie_end - T.grid), um(T.tie_end), "y0", "TGO.a above the cell's bottom edge"),
    ("TapStrip", {}, "y1", um(T.ptie_top + T.grid), um(T.ptie_top), "y1", "NW.f1 below the NWell"),
    ("TapStrip", {"kind": "n", "y0": um(T.ntie_bottom)}, "y1", um(T.row_height - R("TGO.a") + T.grid),
     um(T.row_height - R("TGO.a")), "y1", "TGO.a below the cell's top edge"),
    ("TapStrip", {"x1": 1.3}, "y1", um(T.tie_end + CONTACT - T.grid), um(T.tie_end + CONTACT), "y1",
     f"from {um(T.tie_end + CONTACT):g} um"),
    ("TapStrip", {"kind": "n", "y0": um(T.ntie_bottom)}, "y1",
     um(T.ntie_bottom + tall(ACTIV_AREA, TIE_WIDTH) - T.grid), um(T.ntie_bottom + tall(ACTIV_AREA, TIE_WIDTH)),
     "x0 y0 x1 y1", f"at least {ACTIV_AREA / 1e6:g} um2 of Activ (Act.d)"),
    ("TapStrip", {}, "y1", um(T.tie_end + tall(PSD_AREA, TIE_WIDTH + RIM) - RIM - T.grid),
     um(T.tie_end + tall(PSD_AREA, TIE_WIDTH + RIM) - RIM), "x0 y0 x1 y1",
     f"at least {PSD_AREA / 1e6:g} um2 of pSD (pSD.k)"),
    ("TapStrip", {}, "rail", "yes", False, "rail", "True or False"),

    ("Frame", {}, "sites", 0, 1, "sites", "at least 1"),
    ("Frame", {}, "sites", 1.5, 2, "sites", "a whole number of sites"),
    ("Frame", {}, "psd", "no", False, "psd", "True or False"),
    ("Frame", {"sites": SITES, "bridge": um(BRIDGE_LOW)}, "well_left", um(ISLAND_LEFT - T.grid), um(ISLAND_LEFT),
     "well_left", f"0, or from {um(ISLAND_LEFT):g} um to {um(WELL_RIGHT):g} um"),
    ("Frame", {"sites": SITES, "bridge": um(BRIDGE_LOW)}, "well_left", um(WELL_RIGHT + T.grid), um(WELL_RIGHT),
     "well_left", f"to {um(WELL_RIGHT):g} um"),
    ("Frame", {"sites": SITES, "well_left": 7.1}, "bridge", um(BRIDGE_LOW - T.grid), um(BRIDGE_LOW), "bridge",
     f"from {um(BRIDGE_LOW):g} um to {um(BRIDGE_HIGH):g} um"),
    ("Frame", {"sites": SITES, "well_left": 7.1}, "bridge", um(BRIDGE_HIGH + T.grid), um(BRIDGE_HIGH), "bridge",
     f"to {um(BRIDGE_HIGH):g} um"),
    ("Frame", {}, "bridge", um(T.grid), 0.0, "bridge", "0 unless well_left is set"),
    ("Frame", {"sites": 1}, "well_left", -1.0, 0.0, "well_left", "a VDDL island needs a frame of at least 12 sites"),
    ("Frame", {"sites": SITES}, "psd_gap", text(*GAP[:3]), gap(), "psd_gap", "four numbers x0 y0 x1 y1"),
    ("Frame", {"sites": SITES, "psd": False}, "psd_gap", gap(), "", "psd_gap", "empty unless psd is True"),
    ("Frame", {"sites": SITES}, "psd_gap", "7.69 3.11 x 4.67", gap(), "psd_gap", "x0 y0 x1 y1 of the opening in um"),
    ("Frame", {"sites": SITES}, "psd_gap", gap(x0=R("pSD.a") - T.grid), gap(x0=R("pSD.a")), "psd_gap",
     f"x0 from {um(R('pSD.a')):g} um"),
    ("Frame", {"sites": SITES}, "psd_gap", gap(x1=GAP[0] + R("pSD.b") - T.grid), gap(x1=GAP[0] + R("pSD.b")),
     "psd_gap", f"x1 from {um(GAP[0] + R('pSD.b')):g} um"),
    ("Frame", {"sites": SITES}, "psd_gap", gap(y0=T.psd_bottom + R("pSD.a") - T.grid),
     gap(y0=T.psd_bottom + R("pSD.a")), "psd_gap", f"y0 from {um(T.psd_bottom + R('pSD.a')):g} um"),
    ("Frame", {"sites": SITES}, "psd_gap", gap(y1=T.nwell_top - R("pSD.a") + T.grid),
     gap(y1=T.nwell_top - R("pSD.a")), "psd_gap", f"to {um(T.nwell_top - R('pSD.a')):g} um"),
]

REFUSED = ISSUE + [(pcell, {**base, param: past}, named, text)
                   for pcell, base, param, past, inside, named, text in LIMITS]
ACCEPTED = [(pcell, {**base, param: inside}) for pcell, base, param, past, inside, named, text in LIMITS]


def label(case):
    return f"{case[0]} {case[1]}"


def through_function(pcell, params):
    return pcells.CHECKS[pcell]({**pcells.defaults(pcell), **params})


def drawn(layout, cell):
    """Shapes on every layer of the layout; KLayout's error layer is not one of them."""
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def errors(layout, cell):
    return [shape.text_string for shape in cell.shapes(layout.error_layer()).each()]


@pytest.fixture(scope="module", autouse=True)
def library():
    return pcells.register()


@pytest.mark.parametrize("case", REFUSED, ids=[label(case) for case in REFUSED])
def test_refused_by_the_check(case):
    pcell, params, named, text = case
    with pytest.raises(GestepError) as error:
        through_function(pcell, params)
    message = str(error.value)
    assert message.startswith(f"{pcell} {named} = "), message
    assert text in message, message


@pytest.mark.parametrize("case", REFUSED, ids=[label(case) for case in REFUSED])
def test_refused_inside_klayout(case):
    pcell, params, named, text = case
    with pytest.raises(GestepError) as error:
        through_function(pcell, params)
    layout = db.Layout()
    cell = layout.create_cell(pcell, pcells.LIBRARY, params)
    assert drawn(layout, cell) == 0
    assert any(str(error.value) in line for line in errors(layout, cell)), errors(layout, cell)


@pytest.mark.parametrize("case", REFUSED, ids=[label(case) for case in REFUSED])
def test_refused_by_the_builder(case):
    pcell, params, named, text = case
    builder = CellBuilder("gestep_probe", sites=1)
    with pytest.raises(GestepError) as error:
        builder.place(pcell, **params)
    with pytest.raises(GestepError) as direct:
        through_function(pcell, params)
    assert str(error.value) == str(direct.value)
    assert builder.count == 0
    assert [cell.name for cell in builder.layout.each_cell()] == ["gestep_probe"]
    assert drawn(builder.layout, builder.top) == 0


@pytest.mark.parametrize("case", ACCEPTED, ids=[label(case) for case in ACCEPTED])
def test_accepted_just_inside(case):
    pcell, params = case
    through_function(pcell, params)
    layout = db.Layout()
    cell = layout.create_cell(pcell, pcells.LIBRARY, params)
    assert errors(layout, cell) == []
    assert drawn(layout, cell) > 0
    builder = CellBuilder("gestep_probe", sites=1)
    builder.place(pcell, **params)
    assert builder.count == 1


def test_defaults_are_accepted():
    for pcell in pcells.DECLARATIONS:
        through_function(pcell, {})


def test_editor_sees_the_refusal():
    # the PCell editor calls coerce_parameters on every change and shows what it raises
    declaration = pcells.register().layout().pcell_declaration("HvStack")
    values = [dict(pcells.defaults("HvStack"), w=0.1)[parameter.name] for parameter in declaration.get_parameters()]
    with pytest.raises(GestepError, match=r"^HvStack w = 0\.1 um: from "):
        declaration.coerce_parameters(db.Layout(), values)


def test_builder_refuses_unknown_names():
    builder = CellBuilder("gestep_probe", sites=1)
    with pytest.raises(GestepError, match=r"^HvStack has no parameter widht; it takes kind, w, l, "):
        builder.place("HvStack", widht=0.74)
    with pytest.raises(GestepError, match=r"^PCell Nope is not in library gestep"):
        builder.place("Nope")
    assert builder.count == 0


def test_builder_methods_pass_the_check():
    builder = CellBuilder("gestep_probe", sites=1)
    with pytest.raises(GestepError, match=r"^HvStack gates = '0\.67 0\.5': in increasing x"):
        builder.stack(kind="n", w=0.74, l=0.45, gates=[0.67, 0.5], contacts=[0.255], left=0.105, right=1.235)
    with pytest.raises(GestepError, match=r"^Frame sites = 0: "):
        CellBuilder("gestep_probe", sites=0).frame()


@pytest.mark.parametrize("script", sorted((ROOT / "layout").glob("gestep_*.py")), ids=lambda path: path.stem)
def test_committed_layouts_pass(tmp_path, script):
    gds = tmp_path / f"{script.stem}.gds"
    result = subprocess.run([sys.executable, str(script), str(gds)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert "ERROR" not in result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.each_cell()] == [script.stem]
