"""The kit's sg13g2_LevelUp on our shifter benches: each instance of a shifter becomes the kit cell."""

import re

from gestep.char import spice
from gestep.errors import GestepError

KIT = "sg13g2_LevelUp"

INITIAL = re.compile(r"^\.(nodeset|ic)\s+(.*)$", re.I)
ENTRY = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\{[^}]*\}|[^\s{}]+)", re.I)
PROBE = re.compile(r"\b(x\w+)\.(\w+)", re.I)
ECHO = re.compile(r'^\s*echo\s+"?(\w+)\s*=', re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"\b(error|fatal)\b", re.I)

# The kit's lvld_n drives its output inverter as our MOUT does, so MOUT maps onto lvld_n and
# lvld takes the other rail. Our other inner nets have no counterpart and are dropped.
KIT_NETS = {"lvld", "lvld_n", "i_n"}


def kit_files():
    root = spice.pdk_root() / "ihp-sg13g2"
    files = {
        "lv": root / "libs.tech/ngspice/models/cornerMOSlv.lib",
        "hv": root / "libs.tech/ngspice/models/cornerMOShv.lib",
        "cells": root / "libs.ref/sg13g2_io/spice/sg13g2_io.spi",
    }
    osdi = [root / "libs.tech/ngspice/osdi" / name for name in spice.OSDI]
    for path in [*files.values(), *osdi]:
        if not path.is_file():
            raise GestepError(f"kit file missing: {path}")
    if f".subckt {KIT.lower()} " not in files["cells"].read_text().lower():
        raise GestepError(f"{files['cells']} has no {KIT}")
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
        raise GestepError(f"unparsed line: {line.strip()}")
    entries = []
    for node, value in ENTRY.findall(rest):
        dut, _, net = node.lower().partition(".")
        if dut not in duts:
            entries.append(f"v({node})={value}")
        elif net == "mout":
            entries.append(f"v({dut}.lvld_n)={value}")
            entries.append(f"v({dut}.lvld)={{vdd-({value.strip('{}')})}}")
    return f".{keyword} {' '.join(entries)}" if entries else f"* .{keyword} had only our inner nets"


def header(corner, files):
    return [
        f".lib {files['lv']} mos_{corner.process}",
        f".lib {files['hv']} mos_{corner.process}",
        f".include {files['cells']}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".param {key}={value:g}" for key, value in corner.params.items()),
    ]


def rewrite(text, cell, corner, files):
    """Our deck with every instance of CELL in the kit's port order, at the corner's models and supplies."""
    title, *body = logical_lines(text)
    instance = re.compile(rf"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{re.escape(cell)}$", re.I)

    # instances, in the kit's port order: vdd iovdd vss i o
    duts = set()
    lines = []
    for line in body:
        match = instance.match(line.strip())
        if match:
            name, a, x, low, high, ground = match.groups()
            duts.add(name.lower())
            line = f"{name} {low} {high} {ground} {a} {x} {KIT}"
        lines.append(line)
    if not duts:
        raise GestepError(f"the deck has no instance line of {cell}")

    # initial conditions and leftovers
    lines = [initial(line, duts) if INITIAL.match(line.strip()) else line for line in lines]
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        if cell.lower() in line.lower():
            raise GestepError(f"unparsed line: {line.strip()}")
        for dut, net in PROBE.findall(line):
            if dut.lower() in duts and net.lower() not in KIT_NETS:
                raise GestepError(f"{KIT} has no net {net}: {line.strip()}")
    return "\n".join([title, *header(corner, files), *lines]) + "\n"


def figure_names(text):
    names = [match[1] for line in text.splitlines() if (match := ECHO.match(line))]
    if not names:
        raise GestepError("the deck prints no figure")
    return names


def figures(log, names, where):
    """The figures that a deck echoes; any error line, unparsed value or missing figure fails."""
    for line in log.splitlines():
        if ERROR.search(line):
            raise GestepError(f"{where}: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise GestepError(f"{where}: unparsed line: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise GestepError(f"{where}: no figure {', '.join(missing)}")
    return values
