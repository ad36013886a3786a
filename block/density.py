"""Reads the density table of the kit's DRC run on the block, whose rules fail on so small a block.

    build/venv/bin/python block/density.py LOG STATUS

STATUS is run_drc.py's exit status, which is 1 when a rule fails. The script prints the table and fails when the
run crashed, when a layer of the table is missing, or when a rule other than a density rule failed.
"""

import re
import sys
from pathlib import Path

LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "LBE"]
# every rule of the kit's density deck, the only ones that a density run may fail
DENSITY_RULES = {
    "AFil.g", "AFil.g1", "AFil.g2", "AFil.g3", "GFil.g", "LBE.i", "TM1.c", "TM1.d", "TM2.c", "TM2.d",
    *(f"M{n}.{rule}" for n in range(1, 6) for rule in ("j", "k")),
    *(f"M{n}Fil.{rule}" for n in range(1, 6) for rule in ("h", "k")),
    *(f"Slt.i_{layer}" for layer in ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2")),
}
ROW = re.compile(r"\b(\w+)\s+Density %\s*=\s*([\d.]+)%")
VIOLATED = re.compile(r"Violated rules are\s*:\s*\{(.*)\}")


def read(text, status):
    if status not in (0, 1):
        raise SystemExit(f"density: the DRC run exited with {status}")
    table = {}
    for line in text.splitlines():
        match = ROW.search(line)
        if match:
            table[match[1]] = float(match[2])
    missing = [layer for layer in LAYERS if layer not in table]
    if missing:
        raise SystemExit(f"density: no density of {', '.join(missing)} in the log")
    failed = set()
    for match in VIOLATED.finditer(text):
        failed |= {name.strip().strip("'\"") for name in match[1].split(",") if name.strip()}
    if status == 1 and not failed:
        raise SystemExit("density: the DRC run failed without naming a rule")
    other = sorted(failed - DENSITY_RULES)
    if other:
        raise SystemExit(f"density: rules other than density failed: {', '.join(other)}")
    return table, sorted(failed)


def main():
    log, status = sys.argv[1], int(sys.argv[2])
    table, failed = read(Path(log).read_text(), status)
    print("density of the block:")
    for layer in LAYERS:
        print(f"  {layer:<10} {table[layer]:6.2f} %")
    print(f"  failed: {', '.join(failed) if failed else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
