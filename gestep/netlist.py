"""Reader for the hand-written CDL netlists of the cells."""

import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from gestep.errors import GestepError

PREFIX = "gestep_"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

SCALES = {
    "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6",
    "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18",
}

# Lengths come back in um and areas in um2, however the netlist spells them.
LENGTHS = {"w", "l", "ps", "pd"}
AREAS = {"as", "ad"}

# Letters may follow a scale factor (0.74um) but not a bare number, so 0.74x is refused.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|mil|[tgkmunpfa])[a-z]*)?$")


@dataclass
class Device:
    name: str
    type: str
    nets: tuple
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def bulk(self):
        return self.nets[3]


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict
    devices: list
    path: Path = None

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nets))
        return list(seen)


def parse_value(text, name):
    """A SPICE number; lengths in um, areas in um2, anything else as written."""
    match = NUMBER.match(text.lower())
    if not match:
        return None

    # decimal arithmetic keeps 0.45u at exactly 0.45
    value = Decimal(match.group(1))
    if match.group(2):
        value *= Decimal(SCALES[match.group(2)])
    key = name.lower()
    if key in LENGTHS:
        value = value.scaleb(6)
    elif key in AREAS:
        value = value.scaleb(12)
    return float(value)


def statements(path, text):
    """Logical lines with the number of their first physical line."""
    result = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.upper().startswith("*.PININFO"):
            result.append([number, line])
            continue
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result or result[-1][1].upper().startswith("*.PININFO"):
                raise GestepError(f"{path}:{number}: continuation line with nothing to continue")
            result[-1][1] += " " + line[1:].strip()
            continue
        result.append([number, line])
    return result


def read_pininfo(path, number, line, directions, lines):
    for entry in line.split()[1:]:
        name, colon, letter = entry.rpartition(":")
        if not colon or not name or letter.upper() not in DIRECTIONS:
            raise GestepError(f"{path}:{number}: garbled PININFO entry {entry!r}; expected NAME:I, NAME:O or NAME:B")
        if name in directions:
            raise GestepError(f"{path}:{number}: PININFO gives {name} twice")
        directions[name] = letter.upper()
        lines[name] = number


def read_device(path, number, line):
    fields = line.split()
    if fields[0][0] not in "Mm":
        raise GestepError(f"{path}:{number}: element {fields[0]} is not a MOSFET; cell netlists hold M devices only")
    # the model is the last field before the first parameter
    positional = next((index for index, entry in enumerate(fields) if "=" in entry), len(fields))
    if positional != 6:
        nets = max(positional - 2, 0)
        model = f" before its model {fields[positional - 1]}" if positional > 1 else ""
        raise GestepError(f"{path}:{number}: device {fields[0]} has {nets} nets{model}; "
                          f"an M device expects 4 nets (d g s b) and a model")
    params = {}
    for entry in fields[6:]:
        key, equals, text = entry.partition("=")
        value = parse_value(text, key) if equals and key else None
        if value is None:
            raise GestepError(f"{path}:{number}: device {fields[0]} has an unparsable parameter {entry!r}")
        if key.lower() in params:
            raise GestepError(f"{path}:{number}: device {fields[0]} gives {key} twice")
        params[key.lower()] = value
    return Device(fields[0], fields[5], tuple(fields[1:5]), params, number)


def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GestepError(f"CDL netlist not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GestepError(f"CDL netlist {path} cannot be read: {error}") from None

    name = None
    ports = []
    subckt_line = None
    ended = False
    directions = {}
    pininfo_lines = {}
    devices = []

    for number, line in statements(path, text):
        keyword = line.split()[0].upper()
        if keyword == "*.PININFO":
            read_pininfo(path, number, line, directions, pininfo_lines)
        elif keyword == ".SUBCKT":
            if name is not None:
                raise GestepError(f"{path}:{number}: a second .SUBCKT; one cell per netlist")
            fields = line.split()
            if len(fields) < 2:
                raise GestepError(f"{path}:{number}: .SUBCKT without a name")
            name, subckt_line = fields[1], number
            ports = [port for port in fields[2:] if "=" not in port]
            for port in ports:
                if ports.count(port) > 1:
                    raise GestepError(f"{path}:{number}: port {port} is listed twice")
        elif keyword == ".ENDS":
            if name is None:
                raise GestepError(f"{path}:{number}: .ENDS before any .SUBCKT")
            if ended:
                raise GestepError(f"{path}:{number}: a second .ENDS")
            ended = True
        elif keyword == ".END" and ended:
            break
        elif keyword.startswith(".") or name is None or ended:
            problem = "is outside the .SUBCKT" if name is None or ended else "is not supported inside a .SUBCKT"
            raise GestepError(f"{path}:{number}: {line.split()[0]} {problem}")
        else:
            device = read_device(path, number, line)
            if any(other.name == device.name for other in devices):
                raise GestepError(f"{path}:{number}: device {device.name} is defined twice")
            devices.append(device)

    if name is None:
        raise GestepError(f"{path}: no .SUBCKT found")
    if not ended:
        raise GestepError(f"{path}:{subckt_line}: .SUBCKT {name} has no .ENDS")
    for pin, number in pininfo_lines.items():
        if pin not in ports:
            raise GestepError(f"{path}:{number}: PININFO names {pin}, which is not a port of {name}")
    for port in ports:
        if port not in directions:
            raise GestepError(f"{path}:{subckt_line}: port {port} of {name} has no PININFO direction")

    # a gate on a net that nothing drives floats, and LVS would match it all the same
    driven = set(ports) | {net for device in devices for net in (device.drain, device.source)}
    for device in devices:
        if device.gate not in driven:
            raise GestepError(f"{path}:{device.line}: device {device.name} has its gate on {device.gate}, "
                              f"which is no port and no drain or source of any device, so it floats")

    return Subckt(name, ports, {port: directions[port] for port in ports}, devices, path)


def cell_names(cells_dir, wanted=None):
    """Short names of the cells asked for, or of every gestep_*.cdl in the folder."""
    known = sorted(path.stem.removeprefix(PREFIX) for path in Path(cells_dir).glob(f"{PREFIX}*.cdl"))
    if not wanted:
        if not known:
            raise GestepError(f"no cells: {cells_dir} holds no {PREFIX}*.cdl")
        return known

    # the full name is taken too, so place gestep_nand2_1 means nand2_1
    names = [name.removeprefix(PREFIX) for name in wanted]
    unknown = [name for name in names if name not in known]
    if unknown:
        listing = ", ".join(known) if known else "no cells"
        raise GestepError(f"unknown cell {unknown[0]}: no {Path(cells_dir) / f'{PREFIX}{unknown[0]}.cdl'}; "
                          f"cells take short names, and {cells_dir} holds {listing}")
    return names


def each_cell(names, work):
    """work(short) for every cell; a cell that fails is reported and the others go on."""
    results = {}
    failed = []
    for short in names:
        try:
            results[short] = work(short)
        except GestepError as error:
            print(f"error: {PREFIX}{short}: {error}", file=sys.stderr)
            failed.append(short)
    return results, failed


def failures(failed, names):
    """The closing error of a run in which some cells failed."""
    return GestepError(f"{len(failed)} of {len(names)} cells failed: {', '.join(failed)}")
