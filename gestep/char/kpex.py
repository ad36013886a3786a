"""A second extraction of the shifters with klayout-pex (kpex, 2.5D engine), named from its LVS."""

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from gestep.char import spice
from gestep.errors import GestepError
from gestep.netlist import PREFIX, cell_names, parse_value, read_cdl

GENERATOR = "python -m gestep kpex"
# klayout-pex needs Python 3.12; make pex installs it in a venv of its own
DEFAULT = Path("build/kpex-venv/bin/kpex")
PDK = "ihp-sg13g2"
MODE = "CC"
# a run that never ends is a failure; the shifter takes about 15 s
RUN_LIMIT_SECONDS = 1200


def executable():
    path = Path(os.environ.get("KPEX") or DEFAULT)
    if not path.is_file():
        raise GestepError(f"no kpex at {path}; make kpex-venv installs it, or set KPEX")
    return path


def shifters(cells_dir):
    """Every cell with a VDDL port: the shifters, whose second extraction the report compares."""
    out = []
    for path in sorted(Path(cells_dir).glob(f"{PREFIX}*.cdl")):
        if "VDDL" in read_cdl(path).ports:
            out.append(path.stem[len(PREFIX):])
    return out


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def subckt_body(path, cell):
    """The .subckt line's ports and the element lines of CELL in a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GestepError(f"no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GestepError(f"netlist {path} cannot be read: {error}") from None
    ports = None
    body = []
    for line in logical_lines(text):
        if line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise GestepError(f"{path}: a second .subckt inside {cell}")
            if len(words) < 2 or words[1] != cell:
                continue
            ports = words[2:]
        elif keyword == ".ends":
            if ports is not None:
                return ports, body
        elif ports is not None:
            body.append(line)
    if ports is None:
        raise GestepError(f"{path}: no .subckt {cell}")
    raise GestepError(f"{path}: .subckt {cell} has no .ends")


def net_of(node):
    """The net of a node; kpex names the pieces of a net NET.PIECE.LAYER and escapes a leading $."""
    return node.partition(".")[0].lstrip("\\")


def elements(path, cell):
    """Devices, resistors and capacitors of CELL: (name, nodes, rest) each."""
    ports, body = subckt_body(path, cell)
    devices, resistors, capacitors = [], [], []
    for line in body:
        words = line.split()
        letter = words[0][0].upper()
        if letter in "XM":
            positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if positional != 6:
                raise GestepError(f"{path}: unparsed device line: {line}")
            devices.append((words[0], words[1:5], words[5:]))
        elif letter in "RC":
            if len(words) != 4 or parse_value(words[3], "x") is None:
                raise GestepError(f"{path}: unparsed line: {line}")
            (resistors if letter == "R" else capacitors).append((words[0], words[1:3], words[3]))
        else:
            raise GestepError(f"{path}: unparsed line: {line}")
    return ports, devices, resistors, capacitors


def net_capacitance(path, cell):
    """Wiring capacitance on each net, by lower-case net name: every capacitor between two nets counts on
    both, and one between two pieces of the same net on neither."""
    ports, devices, _, capacitors = elements(path, cell)
    if not devices or not capacitors:
        raise GestepError(f"{path}: {cell} has {len(devices)} devices and {len(capacitors)} capacitors; "
                          f"an extracted netlist has both")
    nets = {net_of(node).lower(): 0.0 for _, nodes, _ in devices for node in nodes}
    nets.update({port.lower(): 0.0 for port in ports})
    for name, (first, second), value in capacitors:
        one, other = net_of(first).lower(), net_of(second).lower()
        if one == other:
            continue
        farads = parse_value(value, "c")
        for net in (one, other):
            nets[net] = nets.get(net, 0.0) + farads
    return nets


def pair_capacitance(path, cell):
    """Capacitance between each two nets, by the pair of lower-case net names."""
    _, _, _, capacitors = elements(path, cell)
    pairs = {}
    for _, (first, second), value in capacitors:
        one, other = net_of(first).lower(), net_of(second).lower()
        if one != other:
            key = tuple(sorted((one, other)))
            pairs[key] = pairs.get(key, 0.0) + parse_value(value, "c")
    return pairs


# devices against the schematic

def device_key(model, drain, gate, source, bulk, length):
    return (model, frozenset((drain, source)), gate, bulk, round(length, 4))


def merged(entries):
    """Total width of parallel devices, which LVS joins and the layout may draw as fingers."""
    widths = Counter()
    for key, width in entries:
        widths[key] += width
    return {key: round(value, 4) for key, value in widths.items()}


def params_of(words, where):
    out = {}
    for word in words:
        key, equals, text = word.partition("=")
        value = parse_value(text, key) if equals else None
        if value is None:
            raise GestepError(f"{where}: unparsed parameter {word!r}")
        out[key.lower()] = value
    return out


def check_devices(path, cell, subckt):
    """The extracted devices, parallel fingers joined, against the schematic's, terminal by terminal."""
    _, devices, _, _ = elements(path, cell)
    found = []
    for name, nodes, words in devices:
        model, *params = words
        values = params_of(params, f"{path}: {name}")
        if "w" not in values or "l" not in values:
            raise GestepError(f"{path}: device {name} gives no w or l")
        found.append((device_key(model, *(net_of(node).upper() for node in nodes), values["l"]), values["w"]))
    wanted = [(device_key(device.type, *(net.upper() for net in device.nets), device.params["l"]),
               device.params["w"] * device.params.get("m", 1)) for device in subckt.devices]
    have, want = merged(found), merged(wanted)
    if have != want:
        extra = sorted(str(describe(key, have[key])) for key in have.keys() - want.keys())
        short = sorted(str(describe(key, want[key])) for key in want.keys() - have.keys())
        wrong = sorted(f"{describe(key, have[key])} against w={want[key]:g}" for key in have.keys() & want.keys()
                       if have[key] != want[key])
        raise GestepError(f"{path}: the devices of {cell} do not match {subckt.path}: "
                          f"extra {extra or 'none'}; missing {short or 'none'}; other width {wrong or 'none'}")
    return len(devices)


def describe(key, width):
    model, ends, gate, bulk, length = key
    return f"{model} {'/'.join(sorted(ends))} gate {gate} bulk {bulk} w={width:g} l={length:g}"


# renaming

def net_pairs(lvsdb, cell):
    """Layout net name to schematic net name, from the cross-reference of kpex's own LVS run."""
    try:
        import klayout.db as db
    except ImportError:
        raise GestepError("the klayout module is missing; make install provides it") from None
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise GestepError(f"{lvsdb} cannot be read: {error}") from None
    xref = lvs.xref()
    if xref is None:
        raise GestepError(f"{lvsdb} holds no cross-reference")
    pairs = {}
    for circuits in xref.each_circuit_pair():
        if circuits.first() is None or circuits.first().name != cell:
            continue
        for nets in xref.each_net_pair(circuits):
            layout, schematic = nets.first(), nets.second()
            if layout is None or schematic is None:
                which = layout.expanded_name() if layout else schematic.expanded_name()
                raise GestepError(f"{lvsdb}: net {which} of {cell} has no partner in the other netlist")
            pairs[layout.expanded_name()] = schematic.expanded_name().upper()
    if not pairs:
        raise GestepError(f"{lvsdb} has no nets of {cell}")
    if len(set(pairs.values())) != len(pairs):
        raise GestepError(f"{lvsdb}: two layout nets of {cell} pair with one schematic net")
    return pairs


def renamed(node, pairs, where):
    net, dot, rest = node.lstrip("\\").partition(".")
    if net not in pairs:
        raise GestepError(f"{where}: node {node} is on net {net}, which LVS did not pair")
    return pairs[net] + dot + rest


def rename(raw, cell, pairs, ports, source):
    """The kpex netlist with schematic net names and the schematic's port order."""
    found, devices, resistors, capacitors = elements(raw, cell)
    names = [pairs.get(port.lstrip("\\"), port) for port in found]
    if sorted(names) != sorted(ports):
        raise GestepError(f"{raw}: ports {' '.join(found)} of {cell} are not those of the schematic, "
                          f"{' '.join(ports)}")
    lines = [f"* {cell}, extracted by klayout-pex ({PDK}, 2.5D, {MODE}); written by {GENERATOR} from {source}",
             f".subckt {cell} {' '.join(ports)}"]
    # kpex writes the devices in an order that changes from run to run, and ngspice's last digits follow it,
    # so every element is sorted and numbered afresh
    body = []
    for _, nodes, rest in devices:
        # the kit's models add estimated wiring charge unless told that the netlist is extracted
        if not any(word.lower().startswith("pre_layout=") for word in rest):
            rest = [*rest, "pre_layout=0"]
        body.append(" ".join([*(renamed(node, pairs, raw) for node in nodes), *rest]))
    lines += [f"X${index} {text}" for index, text in enumerate(sorted(body), start=1)]
    for prefix, group in (("Rext_", resistors), ("Cext_", capacitors)):
        body = sorted(" ".join([*(renamed(node, pairs, raw) for node in nodes), value]) for _, nodes, value in group)
        lines += [f"{prefix}{index} {text}" for index, text in enumerate(body, start=1)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


# runs

def run_kpex(cell, gds, cdl, folder):
    """kpex on one cell; its raw netlist and LVS database."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [str(executable()), "extract", "--pdk", PDK, "--2.5D", "--mode", MODE, "--threads", "1",
               "--gds", str(gds), "--schematic", str(cdl), "--cell", cell, "--out-dir", str(folder)]
    env = {**os.environ, "PDK_ROOT": str(spice.pdk_root()), "PDK": PDK}
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS, env=env,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GestepError(f"kpex on {cell} did not finish") from None
    (folder / "kpex.out").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise GestepError(f"kpex on {cell} exited with {done.returncode}; see {folder / 'kpex.out'}")
    run = folder / f"{Path(gds).stem}__{cell}"
    netlist = run / f"{cell}_k25d_pex_netlist.spice"
    lvsdb = run / f"{cell}.lvsdb.gz"
    for path in (netlist, lvsdb):
        if not path.is_file() or path.stat().st_size == 0:
            raise GestepError(f"kpex on {cell} wrote no {path.name}; see {folder / 'kpex.out'}")
    return netlist, lvsdb


def extract(cell, gds_dir, cells_dir, out, work):
    name = f"{PREFIX}{cell}"
    gds = Path(gds_dir) / f"{name}.gds"
    if not gds.is_file():
        raise GestepError(f"no layout {gds}; run make cells")
    return extract_cell(name, gds, Path(cells_dir) / f"{name}.cdl", read_cdl(Path(cells_dir) / f"{name}.cdl"),
                        out, Path(work) / cell)


def extract_cell(name, gds, cdl, subckt, out, work):
    """kpex on one cell of a GDS against its CDL (which may hold other cells), renamed and checked."""
    raw, lvsdb = run_kpex(name, gds, cdl, work)
    pairs = net_pairs(lvsdb, name)
    path = Path(out) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rename(raw, name, pairs, [port.upper() for port in subckt.ports], raw))
    devices = check_devices(path, name, subckt)
    capacitance = net_capacitance(path, name)
    return path, devices, capacitance


def run(args):
    names = cell_names(args.cells_dir, args.cells) if args.cells else shifters(args.cells_dir)
    if not names:
        raise GestepError(f"no shifter in {args.cells_dir}")
    executable()
    for cell in names:
        path, devices, capacitance = extract(cell, args.gds_dir, args.cells_dir, args.out, args.work)
        print(f"wrote {path}: {devices} devices, {sum(capacitance.values()) / 2 * 1e15:.2f} fF between nets")
    return 0
