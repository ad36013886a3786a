"""Shifters in the two rows of a flipped pair, run through the kit's DRC deck as the abutment check runs it."""

import re
import sys
import subprocess
from pathlib import Path

import pytest

import klayout.db as db

from gestep import rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "abutment"
SITE = 0.48
ROW = 5.04
ROW_SITES = 160
PAIR_PITCH = 4 * ROW
# offsets in sites of the upper shifter against the lower one: aligned, each side of the band that
# the kit's deck flags, and past it
OFFSETS = (0, -20, -19, -15, -14, 14, 15, 19, 20, 30)


def listed():
    out = {}
    for line in (CASES / "misses.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            low, high, offset, reason = line.split(None, 3)
            out[(low, high, int(offset))] = reason
    return out


def build_cells(folder):
    for short in ("ls_wilson_1", "ls_xlatch_1", "fill_1", "tap"):
        subprocess.run([sys.executable, str(ROOT / "layout" / f"gestep_{short}.py"), str(folder / f"gestep_{short}.gds")],
                       check=True, capture_output=True, text=True, cwd=ROOT)


def row(top, cells, widths, shifter, start, y, trans):
    """A row of taps at both ends, fill, and one shifter at START sites."""
    x = 0
    while x < ROW_SITES:
        if x == 0 or x >= ROW_SITES - widths["tap"]:
            name = "tap"
        elif x == start:
            name = shifter
        else:
            name = "fill_1"
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(trans, db.DVector(x * SITE, y))))
        x += widths[name]


def arrangement(folder, pairs):
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("checked")
    cells, widths = {}, {}
    for short in ("ls_wilson_1", "ls_xlatch_1", "fill_1", "tap"):
        layout = db.Layout()
        layout.read(str(folder / f"gestep_{short}.gds"))
        cell = out.create_cell(f"gestep_{short}")
        cell.copy_tree(layout.top_cell())
        cells[short] = cell
        widths[short] = round(layout.top_cell().dbbox().width() / SITE)
    for index, (low, high, offset) in enumerate(pairs):
        y = index * PAIR_PITCH
        row(top, cells, widths, low, 60, y, db.DTrans.R0)
        row(top, cells, widths, high, 60 + offset, y + 2 * ROW, db.DTrans.M0)
    path = folder / "checked.gds"
    out.write(str(path))
    return path


def nbl_pairs(report):
    """The indices of the pairs where NBL.b is flagged."""
    text = report.read_text()
    found = set()
    for item in re.findall(r"<item>.*?</item>", text, re.S):
        if "'NBL.b'" not in item:
            continue
        match = re.search(r"<value>[a-z-]+: \(([-0-9.]+),([-0-9.]+)", item)
        if match is None:
            raise AssertionError(f"unparsed NBL.b item: {item[:200]}")
        found.add(int(float(match[2]) // PAIR_PITCH))
    return found


def test_shifters_across_a_flipped_pair(tmp_path):
    deck = rules.kit_root() / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    assert deck.is_file(), deck
    build_cells(tmp_path)
    kinds = ("ls_wilson_1", "ls_xlatch_1")
    pairs = [(low, high, offset) for low in kinds for high in kinds for offset in OFFSETS]
    path = arrangement(tmp_path, pairs)
    report = tmp_path / "front.lyrdb"
    done = subprocess.run(
        ["klayout", "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}", "-rd", "topcell=checked",
         "-rd", "top_cell=checked", "-rd", "thr=1", "-rd", "run_mode=deep", "-rd", "no_beol=true",
         "-rd", "no_offgrid=true", "-rd", "no_angle=true", "-rd", "no_pin=true", "-rd", "no_forbidden=true"],
        capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0 and report.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    flagged = {pairs[index] for index in nbl_pairs(report)}
    misses = listed()
    for key in sorted(misses):
        print(f"listed miss: {' '.join(map(str, key))}: {misses[key]}")
    unexpected = sorted(flagged - set(misses))
    fixed = sorted(key for key in misses if key in pairs and key not in flagged)
    assert not unexpected, f"shifter pairs newly flagged NBL.b: {unexpected}"
    assert not fixed, f"shifter pairs now clean; take them off misses.txt: {fixed}"


@pytest.mark.parametrize("text", ["ls_wilson_1 ls_wilson_1 x  reason", "ls_wilson_1 16  reason"])
def test_garbled_miss_list_fails(tmp_path, monkeypatch, text):
    (tmp_path / "misses.txt").write_text(text + "\n")
    monkeypatch.setattr(__import__(__name__), "CASES", tmp_path)
    with pytest.raises(ValueError):
        listed()
