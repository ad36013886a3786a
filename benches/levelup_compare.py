"""Our gestep_ls_wilson_1 benches, run on the kit's sg13g2_LevelUp at tt and 25 C."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gestep.char import spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/ls_wilson_edges.sp", "benches/ls_wilson_static.sp", "benches/ls_wilson_minvddl.sp"]
OURS = "gestep_ls_wilson_1"
KIT = "sg13g2_LevelUp"
PROCESS = "tt"
TEMP = 25
VDD = 3.3
VDDL = 1.2

INSTANCE = re.compile(rf"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{OURS}$", re.I)
INITIAL = re.compile(r"^\.(nodeset|ic)\s+(.*)$", re.I)
ENTRY = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.I)
PROBE = re.compile(r"\b(x\w+)\.(\w+)", re.I)
ECHO = re.compile(r'^\s*echo\s+"?(\w+)\s*=', re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"\b(error|fatal)\b", re.I)

# The kit's lvld_n drives its output inverter as our MOUT does, so MOUT maps onto lvld_n and
# lvld takes the other rail. Our other inner nets have no counterpart and are dropped.
KIT_NETS = {"lvld", "lvld_n", "i_n"}


class Failure(Exception):
    pass


def kit_files():
    try:
        root = spice.pdk_root() / "ihp-sg13g2"
    except GestepError as error:
        raise Failure(str(error)) from None
    files = {
        "lv": root / "libs.tech/ngspice/models/cornerMOSlv.lib",
        "hv": root / "libs.tech/ngspice/models/cornerMOShv.lib",
        "cells": root / "libs.ref/sg13g2_io/spice/sg13g2_io.spi",
    }
    osdi = [root / "libs.tech/ngspice/osdi" / name for name in spice.OSDI]
    for path in [*files.values(), *osdi]:
        if not path.is_file():
            raise Failure(f"kit file missing: {path}")
    if f".subckt {KIT.lower()} " not in files["cells"].read_text().lower():
        raise Failure(f"{files['cells']} has no {KIT}")
    return files


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def initial(line, duts):
    keyword, rest = INITIAL.match(line.strip()).groups()
    if ENTRY.sub("", rest).strip():
        raise Failure(f"unparsed line: {line.strip()}")
    entries = []
    for node, value in ENTRY.findall(rest):
        dut, _, net = node.lower().partition(".")
        if dut not in duts:
            entries.append(f"v({node})={value}")
        elif net == "mout":
            entries.append(f"v({dut}.lvld_n)={value}")
            entries.append(f"v({dut}.lvld)={{vdd-({value.strip('{}')})}}")
    return f".{keyword} {' '.join(entries)}" if entries else f"* .{keyword} had only our inner nets"


def rewrite(text, vdd, vddl, files):
    title, *body = logical_lines(text)

    # instances, in the kit's port order
    duts = set()
    lines = []
    for line in body:
        match = INSTANCE.match(line.strip())
        if match:
            name, a, x, low, high, ground = match.groups()
            duts.add(name.lower())
            line = f"{name} {low} {high} {ground} {a} {x} {KIT}"
        lines.append(line)
    if not duts:
        raise Failure(f"the deck has no instance line of {OURS}")

    # initial conditions and leftovers
    lines = [initial(line, duts) if INITIAL.match(line.strip()) else line for line in lines]
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        if OURS in line.lower():
            raise Failure(f"unparsed line: {line.strip()}")
        for dut, net in PROBE.findall(line):
            if dut.lower() in duts and net.lower() not in KIT_NETS:
                raise Failure(f"{KIT} has no net {net}: {line.strip()}")

    header = [
        f".lib {files['lv']} mos_{PROCESS}",
        f".lib {files['hv']} mos_{PROCESS}",
        f".include {files['cells']}",
        f".temp {TEMP}",
        f".param vdd={vdd:g} vddl={vddl:g}",
    ]
    return "\n".join([title, *header, *lines]) + "\n"


def figure_names(text):
    names = [match[1] for line in text.splitlines() if (match := ECHO.match(line))]
    if not names:
        raise Failure("the deck prints no figure")
    return names


def figures(log, names, where):
    for line in log.splitlines():
        if ERROR.search(line):
            raise Failure(f"{where}: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise Failure(f"{where}: unparsed line: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise Failure(f"{where}: no figure {', '.join(missing)}")
    return values


def run(deck, folder, vdd=VDD, vddl=VDDL):
    text = Path(deck).read_text()
    names = figure_names(text)
    log = spice.execute(rewrite(text, vdd, vddl, kit_files()), folder, "run")
    return figures(log, names, Path(folder) / "run.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"run {OURS} benches on {KIT}")
    parser.add_argument("decks", nargs="*", default=DECKS)
    parser.add_argument("--vddl", type=float, default=VDDL)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "levelup")
    args = parser.parse_args(argv)

    # each ngspice runs on one thread, so the decks run side by side
    folder = args.out / f"vddl_{args.vddl:g}"
    try:
        kit_files()
        with ThreadPoolExecutor(max_workers=min(len(args.decks), spice.workers())) as pool:
            jobs = [pool.submit(run, deck, folder / Path(deck).stem, VDD, args.vddl) for deck in args.decks]
            results = [job.result() for job in jobs]
    except (Failure, GestepError, OSError) as error:
        sys.exit(f"levelup_compare: error: {error}")

    print(f"{KIT} at {PROCESS}, {TEMP} C, VDD {VDD:g} V, VDDL {args.vddl:g} V; runs in {folder}")
    for deck, values in zip(args.decks, results):
        for name, value in values.items():
            print(f"{Path(deck).stem}.{name} = {value:g}")


if __name__ == "__main__":
    main()
