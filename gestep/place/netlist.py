"""The placer's view of a cell's netlist: fingers in two rows, the island device, and the pairs of gates
that may share a poly line."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from gestep import template as template_module
from gestep.errors import GestepError
from gestep.netlist import read_cdl

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
BODIES = {"n": "VSS", "p": "VDD"}
KNOWN_PARAMS = {"w", "l", "m", "ng"}
SUPPLIES = ("VDD", "VSS")


@dataclass
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int
    parent: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    fingers: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    pairs: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    internal: set = field(default_factory=set)
    ties: tuple = ()
    island: Finger = None
    island_body: str = ""


def on_grid(value_nm, step):
    if value_nm % step:
        raise GestepError(f"{value_nm} nm is off the {step} nm grid")
    return value_nm // step


def cdl_path(cells_dir, short):
    return Path(cells_dir) / f"gestep_{short}.cdl"


def read_cell(cells_dir, short, t=None):
    t = t or template_module.get()
    path = cdl_path(cells_dir, short)
    if not path.exists():
        raise GestepError(f"unknown cell {short}: no {path}")
    subckt = read_cdl(path)
    if subckt.name != f"gestep_{short}":
        raise GestepError(f"{path} defines {subckt.name}, not gestep_{short}")
    cell = Cell(subckt.name, list(subckt.ports))
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "*.TIES":
            cell.ties = tuple(words[1:])
            if cell.ties != SUPPLIES:
                raise GestepError(f"{path}: *.TIES must name VDD VSS, not {' '.join(cell.ties)}")
    for supply in SUPPLIES:
        if supply not in subckt.ports:
            raise GestepError(f"{subckt.name} has no {supply} port")
    for device in subckt.devices:
        model = device.type.lower()
        if model not in MODELS:
            raise GestepError(f"{subckt.name}: device {device.name} is a {device.type}; "
                              f"the template places only {', '.join(MODELS)}")
        kind = MODELS[model]
        island = kind == "p" and device.bulk in subckt.ports and device.bulk not in SUPPLIES
        if device.bulk != BODIES[kind] and not island:
            raise GestepError(f"{subckt.name}: device {device.name} has its body on {device.bulk}; "
                              f"the template puts {kind} bodies on {BODIES[kind]}, or a p body on a "
                              f"supply port of its own in a well island")
        for key in ("w", "l"):
            if key not in device.params:
                raise GestepError(f"{subckt.name}: device {device.name} has no {key}")
        unknown = sorted(set(device.params) - KNOWN_PARAMS)
        if unknown:
            raise GestepError(f"{subckt.name}: device {device.name} has parameter {unknown[0]}, "
                              f"which the placer does not know")
        if device.params.get("ng", 1) != 1:
            raise GestepError(f"{subckt.name}: device {device.name} has ng = {device.params['ng']}; "
                              f"give fingers as separate devices or a wider w, which the placer folds")
        multiplier = device.params.get("m", 1)
        if multiplier != int(multiplier) or multiplier < 1:
            raise GestepError(f"{subckt.name}: device {device.name} has m = {multiplier}, not a whole number")
        width = template_module.nm(round(device.params["w"], 4))
        length = template_module.nm(round(device.params["l"], 4))
        least = t.rule("Gat.a3" if kind == "n" else "Gat.a4")
        if length < least:
            raise GestepError(f"{subckt.name}: device {device.name} has l below {least / 1000} um")
        multiplier = int(multiplier)
        if island:
            # one p device in one island is all that a shifter's input inverter needs
            if cell.island is not None:
                raise GestepError(f"{subckt.name}: devices {cell.island.name} and {device.name} both have "
                                  f"their body on a well island; the placer draws one island device")
            if multiplier != 1 or width > t.max_width:
                raise GestepError(f"{subckt.name}: island device {device.name} must be one finger of at most "
                                  f"{t.max_width / 1000} um")
            if device.bulk not in (device.source, device.drain):
                raise GestepError(f"{subckt.name}: island device {device.name} must have its source or drain "
                                  f"on its body {device.bulk}")
            source, drain = ((device.source, device.drain) if device.source == device.bulk
                             else (device.drain, device.source))
            cell.island = Finger(device.name, "p", drain, device.gate, source, width, length, device.name)
            cell.island_body = device.bulk
            continue
        folds = math.ceil(width / t.max_width)
        if width % (folds * t.grid):
            raise GestepError(f"{subckt.name}: device {device.name} of w = {width / 1000} um "
                              f"does not fold into {folds} fingers on the {t.grid} nm grid")
        finger_width = width // folds
        if finger_width < t.rule("Cnt.a") + 2 * t.rule("Cnt.c"):
            raise GestepError(f"{subckt.name}: device {device.name} is too narrow for a contact")
        count = folds * multiplier
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_{index}"
            finger = Finger(name, kind, device.drain, device.gate, device.source, finger_width, length, device.name)
            cell.fingers[name] = finger
            cell.rows.setdefault(kind, []).append(name)
    cell.rows.setdefault("n", [])
    cell.rows.setdefault("p", [])

    supplies = SUPPLIES + ((cell.island_body,) if cell.island else ())
    everything = list(cell.fingers.values()) + ([cell.island] if cell.island else [])
    for supply in supplies:
        for finger in cell.fingers.values():
            if supply in (finger.drain, finger.source) and supply != BODIES[finger.kind]:
                raise GestepError(f"{subckt.name}: device {finger.name} connects diffusion to {supply}, "
                                  f"which the {finger.kind} row cannot reach")
        for finger in everything:
            if finger.gate in supplies:
                raise GestepError(f"{subckt.name}: device {finger.name} has its gate on {finger.gate}")
    if cell.island and cell.island.drain in supplies:
        raise GestepError(f"{subckt.name}: island device {cell.island.name} has both ends on supplies")

    nets = []
    for finger in everything:
        for net in (finger.drain, finger.gate, finger.source):
            if net not in supplies and net not in nets:
                nets.append(net)
    for port in cell.ports:
        if port not in supplies and port not in nets:
            raise GestepError(f"{subckt.name}: port {port} reaches no device")
    cell.nets = nets

    # a net between exactly two diffusions and nothing else needs no contact where they share
    for net in nets:
        terminals = [f for f in everything for n in (f.drain, f.source) if n == net]
        gates = [f for f in everything if f.gate == net]
        if net not in cell.ports and not gates and len(terminals) == 2:
            cell.internal.add(net)

    # an n and a p gate of one net and one length may share a poly line; placement picks the pairs
    for n_name in cell.rows["n"]:
        for p_name in cell.rows["p"]:
            n_finger, p_finger = cell.fingers[n_name], cell.fingers[p_name]
            if p_finger.gate == n_finger.gate and p_finger.length == n_finger.length:
                cell.pairs.append((n_name, p_name))
    return cell


