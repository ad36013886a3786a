"""LEF abstracts of the cells, read from their GDS and CDL."""

import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from gestep import rules
from gestep import template as row_template
from gestep.errors import GestepError
from gestep.netlist import DIRECTIONS, PREFIX, cell_names, each_cell, failures, read_cdl
from gestep.views import antenna

SITE = "gestep_hv"
DBU = 0.001

# The kit's technology LEF names these layers as its layer map does.
PIN_LAYERS = ("Metal1", "Metal2")
OBS_LAYERS = ("Metal1", "Via1", "Metal2")

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND", "VDDL": "POWER"}
RAILS = {"VDD", "VSS"}
METAL2_PINS = {"VDDL"}


def um(value):
    """Integer nm as um, with no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}".rstrip("0").rstrip(".")


def macro_class(name):
    if name == f"{PREFIX}tap":
        return "CORE WELLTAP"
    if name.startswith(f"{PREFIX}fill_"):
        return "CORE SPACER"
    return "CORE"


def read_gds(path, name):
    if not path.is_file():
        raise GestepError(f"GDS of {name} not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GestepError(f"GDS {path} cannot be read: {error}") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise GestepError(f"GDS {path} has a database unit of {layout.dbu} um; gestep cells use {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise GestepError(f"GDS {path} has no cell {name}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = [(text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    return sorted(found)


def polygon_key(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, [(point.x, point.y) for point in polygon.each_point_hull()])


def merged(region):
    return sorted((polygon.dup() for polygon in region.merged().each()), key=polygon_key)


def outline(layout, cell, table, row, path):
    boundary = merged(shapes(layout, cell, table.layer("prBoundary.boundary")))
    if not boundary:
        raise GestepError(f"{path} has no prBoundary, so the cell outline is unknown")
    if len(boundary) > 1 or not boundary[0].is_box():
        raise GestepError(f"{path}: the prBoundary is not one rectangle")
    box = boundary[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise GestepError(f"{path}: the prBoundary starts at ({um(box.left)}, {um(box.bottom)}) um, not at the origin")
    if box.height() != row.row_height:
        raise GestepError(f"{path}: the prBoundary is {um(box.height())} um high, the row is {um(row.row_height)} um")
    if box.width() % row.site_width:
        raise GestepError(f"{path}: the prBoundary is {um(box.width())} um wide, "
                          f"which is not a whole number of {um(row.site_width)} um sites")
    return box.width(), box.height()


def geometry(polygons):
    """RECT and POLYGON statements; LEF has no holes, so a ring is cut into convex pieces."""
    pieces = []
    for polygon in polygons:
        if polygon.holes():
            pieces += [db.Polygon(piece) for piece in polygon.decompose_convex()]
        else:
            pieces.append(polygon)
    statements = []
    for piece in sorted(pieces, key=polygon_key):
        if piece.is_box():
            box = piece.bbox()
            statements.append(f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
            statements.append(f"POLYGON {points} ;")
    return statements


def find_pins(layout, cell, table, subckt, name, path):
    metal = {}
    owners = {}
    for layer in PIN_LAYERS:
        drawn = shapes(layout, cell, table.layer(f"{layer}.drawing")) + shapes(layout, cell, table.layer(f"{layer}.pin"))
        metal[layer] = merged(drawn)

        for text, x, y in labels(layout, cell, table.layer(f"{layer}.text")):
            where = f"label {text} at ({um(x)}, {um(y)}) on {layer}"
            if text not in subckt.ports:
                raise GestepError(f"{path}: {where} is not a port of {name} in {subckt.path}")
            if text in METAL2_PINS and layer != "Metal2":
                raise GestepError(f"{path}: {where}; {text} must be a Metal2 pin")
            hits = [index for index, polygon in enumerate(metal[layer]) if polygon.inside(db.Point(x, y))]
            if not hits:
                raise GestepError(f"{path}: {where} does not lie on {layer}")
            for index in hits:
                owners.setdefault((layer, index), set()).add(text)

    for (layer, index), names in sorted(owners.items()):
        if len(names) > 1:
            box = metal[layer][index].bbox()
            raise GestepError(f"{path}: one {layer} shape at ({um(box.left)}, {um(box.bottom)}) um "
                              f"carries the labels {', '.join(sorted(names))}")

    missing = [port for port in subckt.ports if not any(port in names for names in owners.values())]
    if missing:
        ports = f"port {missing[0]} has" if len(missing) == 1 else f"ports {', '.join(missing)} have"
        raise GestepError(f"{name}: {ports} no label on Metal1 or Metal2 in {path}")

    pins = {port: {layer: [] for layer in PIN_LAYERS} for port in subckt.ports}
    for (layer, index), names in sorted(owners.items()):
        pins[next(iter(names))][layer].append(metal[layer][index])
    obstructions = {
        layer: [polygon for index, polygon in enumerate(metal[layer]) if (layer, index) not in owners]
        for layer in PIN_LAYERS
    }
    obstructions["Via1"] = merged(shapes(layout, cell, table.layer("Via1.drawing")))
    return pins, obstructions


def header(source):
    return [
        f"# Generated by `python -m gestep lef` from {source}. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def abstract(name, subckt, path, table, row):
    layout, cell = read_gds(path, name)
    width, height = outline(layout, cell, table, row, path)
    pins, obstructions = find_pins(layout, cell, table, subckt, name, path)
    gates, diffusions, devices = antenna.areas(layout, cell, table)

    lines = header(path.name) + [
        f"MACRO {name}",
        f"  CLASS {macro_class(name)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    for port in subckt.ports:
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {DIRECTIONS[subckt.directions[port]].upper()} ;",
            f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;",
        ]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        # a cell with no transistor (a tap, a filler) has no antenna data
        if devices:
            lines += antenna_lines(name, port, subckt.directions[port], gates.get(port, 0.0),
                                   diffusions.get(port, 0.0))
        lines.append("    PORT")
        for layer in PIN_LAYERS:
            if pins[port][layer]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {statement}" for statement in geometry(pins[port][layer])]
        lines += ["    END", f"  END {port}"]

    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in OBS_LAYERS:
            if obstructions[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {statement}" for statement in geometry(obstructions[layer])]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def antenna_lines(name, port, direction, gate, diffusion):
    """Gate area on an input and diffusion area on an output, for the router's antenna check; an input on no
    gate or an output on no diffusion is an error of the layout."""
    lines = []
    if direction == "I":
        if gate <= 0:
            raise GestepError(f"{name}: input {port} reaches no gate in the layout")
        lines.append(f"    ANTENNAGATEAREA {area(gate)} ;")
    elif direction == "O":
        if diffusion <= 0:
            raise GestepError(f"{name}: output {port} reaches no diffusion in the layout")
        if gate > 0:
            lines.append(f"    ANTENNAGATEAREA {area(gate)} ;")
        lines.append(f"    ANTENNADIFFAREA {area(diffusion)} ;")
    return lines


def area(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def site(row):
    lines = header("the row template") + [
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(row.site_width)} BY {um(row.row_height)} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def run(args):
    table = rules.load()
    row = row_template.get()
    cells_dir = Path(args.cells_dir)
    gds_dir = Path(args.gds_dir)
    out = Path(args.out)

    names = cell_names(cells_dir, args.cells)

    def build(short):
        name = PREFIX + short
        subckt = read_cdl(cells_dir / f"{name}.cdl")
        if subckt.name != name:
            raise GestepError(f"{subckt.path} defines {subckt.name}, expected {name}")
        return abstract(name, subckt, gds_dir / f"{name}.gds", table, row)

    views, failed = each_cell(names, build)
    views = {f"{PREFIX}{short}": text for short, text in views.items()}
    if views:
        views[f"{PREFIX}site"] = site(row)
        out.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        path = out / f"{name}.lef"
        path.write_text(text)
        print(f"wrote {path}")
    if failed:
        raise failures(failed, names)


def size(lef_dir, name):
    """Width and height of a written abstract, as Decimals in um."""
    path = Path(lef_dir) / f"{name}.lef"
    if not path.is_file():
        raise GestepError(f"no LEF {path}, which gives the cell's size")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise GestepError(f"{path} has no SIZE")
    return Decimal(match.group(1)), Decimal(match.group(2))
