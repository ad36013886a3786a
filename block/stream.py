"""Streams the routed aon_ctrl block to GDS with our cell layouts merged in, and draws its picture.

    build/venv/bin/python block/stream.py DEF GDS_DIR OUT_GDS [--png OUT_PNG]

Run from the project root. The DEF is read with the layer map of the flow's ihp-sg13g2 platform, every cell
that the DEF places takes its layout from GDS_DIR, and a cell with no layout stops the script.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb

DESIGN = "aon_ctrl"
CELLS = ["fill_1", "inv_1", "nand2_1", "tie", "tap", "ls_wilson_1", "ls_xlatch_1"]
PICTURE_HEIGHT = 500


def platform():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


def lef_files():
    # tech first, then site, then cells
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    files = [tech, Path("lef/gestep_site.lef")] + [Path(f"lef/gestep_{cell}.lef") for cell in CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SystemExit(f"stream: missing {' '.join(missing)}")
    return [str(path.resolve()) for path in files]


def stream(def_path, gds_dir, out_path):
    tech = kdb.Technology()
    tech.load(str(platform() / "sg13g2.lyt"))
    options = tech.load_layout_options
    options.lefdef_config.map_file = str(platform() / "sg13g2.map")
    options.lefdef_config.lef_files = lef_files()

    # block from DEF
    layout = kdb.Layout()
    layout.read(str(def_path), options)
    if layout.cell(DESIGN) is None:
        raise SystemExit(f"stream: {def_path} holds no {DESIGN}")

    # drop the LEF abstracts, keep the vias
    placed = []
    for cell in layout.each_cell():
        if cell.name != DESIGN and not cell.name.startswith("VIA_"):
            placed.append(cell.name)
            cell.clear()
    if not placed:
        raise SystemExit(f"stream: {def_path} places no cell")

    # layouts of the placed cells
    for name in placed:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"stream: no layout {path}")
        layout.read(str(path))

    # top tree only
    out = kdb.Layout()
    out.dbu = layout.dbu
    out.create_cell(DESIGN).copy_tree(layout.cell(DESIGN))

    # every cell must have a layout
    empty = [cell.name for cell in out.each_cell() if cell.is_empty()]
    if empty:
        raise SystemExit(f"stream: cells with no layout: {' '.join(empty)}")
    out.write(str(out_path))
    print(f"wrote {out_path}: {out.cells()} cells")


def picture(gds, out_png):
    from gestep import rules
    from gestep.views import datasheet

    pixels = datasheet.picture(Path(gds), DESIGN, rules.kit_root() / datasheet.LAYER_PROPERTIES,
                               height=PICTURE_HEIGHT)
    pixels.write_png(str(out_png))
    print(f"wrote {out_png}")


def main():
    parser = argparse.ArgumentParser(description=f"stream {DESIGN} to GDS")
    parser.add_argument("def_path")
    parser.add_argument("gds_dir")
    parser.add_argument("out")
    parser.add_argument("--png", help="picture of the block to write")
    args = parser.parse_args()
    stream(args.def_path, args.gds_dir, args.out)
    if args.png:
        picture(args.out, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
