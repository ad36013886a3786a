"""Second computations of the gestep_ls_wilson_1 bench figures on the schematic at typ_3p30V_25C."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gestep.char import spice
from gestep.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gestep.toml"
LIMITS = ROOT / "signoff" / "gestep.limits.toml"
TYP = "typ_3p30V_25C"
CORNER = {corner.name: corner for corner in spice.corners(LIMITS)}[TYP]
VDD = CORNER.vdd
VDDL = CORNER.params["vddl"]
CELL = read_cdl(ROOT / "cells" / "gestep_ls_wilson_1.cdl")
BENCHES = ["ls_wilson_static", "ls_wilson_minvddl", "ls_wilson_off", "ls_wilson_powerdown", "ls_wilson_powerup",
           "ls_wilson_edges"]
TOP_NETS = {"A": "a", "X": "x", "VDDL": "vddl", "VDD": "vdd", "VSS": "vss"}
LOAD = 5e-15


# helpers

def instance(device, nets):
    params = device.params
    return (f"{' '.join(nets)} {device.type} w={params['w']:g}u l={params['l']:g}u "
            f"ng={params['ng']:g} m={params['m']:g}")


def subcircuit(ammeters=()):
    """The cell with every M device as a kit subcircuit; each device in ammeters gets its own source ammeter."""
    lines = [f".subckt {CELL.name} {' '.join(CELL.ports)}"]
    for device in CELL.devices:
        drain, gate, source, bulk = device.nets
        if device.name in ammeters:
            lines.append(f"v{device.name} {source}_{device.name} {source} 0")
            source = f"{source}_{device.name}"
        lines.append(f"X{device.name} {instance(device, (drain, gate, source, bulk))}")
    return "\n".join(lines + [".ends", ""])


def simulate(folder, body, name, ammeters=()):
    """Runs a deck of our own on the converted cell; returns its RESULT values."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    netlist.write_text(subcircuit(ammeters))
    deck = spice.header(f"gestep_ls_wilson_1 {name}", CORNER, netlist) + "\n".join(body + [".end", ""])
    return spice.run(deck, folder, name)


def results(names):
    return [f'echo "RESULT {name} $&{name}"' for name in names]


def probe(net):
    return f"v({TOP_NETS[net]})" if net in TOP_NETS else f"v(xdut.{net.lower()})"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The figures of each bench at the corner's own temperature and VDD, from one signoff run."""
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    out = tmp_path_factory.mktemp("signoff")
    done = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--corner", TYP, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    found = {}
    form = re.compile(rf"^(\S+) {TYP}(?: temp={CORNER.temp:g})?(?: vdd={CORNER.vdd:g})?: (.*)$")
    for line in done.stdout.splitlines():
        match = form.match(line)
        if match:
            found[match[1]] = dict(item.partition("=")[::2] for item in match[2].split(", "))
    missing = [bench for bench in BENCHES if bench not in found]
    assert not missing, f"signoff printed no figures for {missing}:\n{done.stdout}"
    return found


def figure(figures, bench, name):
    text = figures[bench].get(name)
    assert text is not None, f"{bench} printed no {name}: {figures[bench]}"
    try:
        return float(text)
    except ValueError:
        pytest.fail(f"{bench}.{name} is not one number: {text}")


# settled current

def full_op(folder, a_high):
    """Total supply current and every node voltage of the whole cell, with no nodeset."""
    inner = sorted({net for device in CELL.devices for net in device.nets} - set(CELL.ports))
    level = VDDL if a_high else 0.0
    body = [
        ".options gmin=1e-20 abstol=1e-18",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vvss vss 0 0",
        f"va a 0 {level}",
        "xdut a x vddl vdd vss gestep_ls_wilson_1",
        ".control",
        "op",
        "let total = -(i(vvdd) + i(vvddl))",
        'echo "RESULT total $&total"',
        *(f'echo "RESULT {net} $&{probe(net)}"' for net in inner + ["X"]),
        "quit",
        ".endc",
    ]
    values = simulate(folder, body, "op")
    voltages = {"A": level, "VDDL": VDDL, "VDD": VDD, "VSS": 0.0}
    voltages.update({net: values[net] for net in inner + ["X"]})
    return values["total"], voltages


def leaks(device, voltages):
    """Whether a device is off with voltage across its channel."""
    drain, gate, source, _ = (voltages[net] for net in device.nets)
    if device.type.endswith("nmos"):
        drive = gate - min(drain, source)
    else:
        drive = max(drain, source) - gate
    return drive < 0.3 and abs(drain - source) > 0.1


def device_current(folder, device, voltages):
    """Current through one device alone, each terminal held at its node voltage in the whole cell."""
    nets = list(dict.fromkeys(device.nets))
    nodes = {net: f"n{index}" for index, net in enumerate(nets)}
    body = [
        ".options gmin=1e-20 abstol=1e-18",
        *(f"v{nodes[net]} {nodes[net]} 0 {voltages[net]:.9g}" for net in nets),
        f"xdevice {instance(device, [nodes[net] for net in device.nets])}",
        ".control",
        "op",
        *(f'echo "RESULT {nodes[net]} $&i(v{nodes[net]})"' for net in nets),
        "quit",
        ".endc",
    ]
    values = simulate(folder, body, device.name)
    # a source that feeds the device has a negative current, and what flows in flows out again
    return sum(max(-values[nodes[net]], 0.0) for net in nets)


def test_static_current_against_each_leaking_device(figures, tmp_path):
    bench = {a_high: figure(figures, "ls_wilson_static", f"idd_a{int(a_high)}_pa")
             + figure(figures, "ls_wilson_static", f"iddl_a{int(a_high)}_pa") for a_high in (False, True)}
    most = figure(figures, "ls_wilson_static", "idd_max_pa")

    sums = {}
    for a_high in (False, True):
        state = f"a{int(a_high)}"
        total, voltages = full_op(tmp_path / state, a_high)
        assert voltages["X"] == pytest.approx(VDD if a_high else 0.0, abs=0.01), voltages
        leaking = [device for device in CELL.devices if leaks(device, voltages)]
        with ThreadPoolExecutor(spice.workers()) as pool:
            currents = list(pool.map(lambda device: device_current(tmp_path / state / device.name, device, voltages),
                                     leaking))
        sums[a_high] = sum(currents) * 1e12
        listing = ", ".join(f"{device.name} {current * 1e12:.4g}" for device, current in zip(leaking, currents))
        print(f"\nstatic A={int(a_high)}: bench {bench[a_high]:.4g} pA, whole cell {total * 1e12:.4g} pA, "
              f"leaking devices {sums[a_high]:.4g} pA ({listing})")
        assert sums[a_high] == pytest.approx(bench[a_high], rel=0.2)

    print(f"static: idd_max_pa {most:.4g} pA, larger sum {max(sums.values()):.4g} pA")
    assert most == pytest.approx(max(sums.values()), rel=0.2)
    assert most == pytest.approx(max(bench.values()), rel=1e-3)


# lowest VDDL

def follows(folder, level):
    """X 100 ns after A rises and 100 ns after it falls, with A and VDDL at level."""
    body = [
        ".options method=gear",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vvddl vddl 0 {level:.6g}",
        f"va a 0 pwl(0 0 10n 0 10.1n {level:.6g} 110n {level:.6g} 110.1n 0)",
        "xdut a x vddl vdd vss gestep_ls_wilson_1",
        "cload x vss 5f",
        ".control",
        "tran 50p 210n",
        "meas tran high find v(x) at=110n",
        "meas tran low find v(x) at=210n",
        *results(["high", "low"]),
        "wrdata wave.txt v(x)",
        "quit",
        ".endc",
    ]
    values = simulate(folder, body, "follow")

    # crossings of VDD/2 in each half, counted here from the waveform rather than in ngspice
    points = [tuple(map(float, line.split()[:2])) for line in (Path(folder) / "wave.txt").read_text().splitlines()
              if line.strip()]
    assert len(points) > 100, "no waveform written"
    for name, start, end in (("rise_crossings", 10e-9, 110e-9), ("fall_crossings", 110e-9, 210e-9)):
        window = [v > VDD / 2 for t, v in points if start <= t <= end]
        values[name] = sum(a != b for a, b in zip(window, window[1:]))
    return values


def clean(run):
    return (run["high"] > 0.9 * VDD and run["low"] < 0.1 * VDD and run["rise_crossings"] == 1
            and run["fall_crossings"] == 1)


def test_minvddl_against_two_transients(figures, tmp_path):
    level = figure(figures, "ls_wilson_minvddl", "vddl_min_v")
    below = level - 0.011
    with ThreadPoolExecutor(2) as pool:
        at_figure, under = pool.map(follows, [tmp_path / "at", tmp_path / "below"], [level, below])
    for name, run in ((f"{level:.6g} V", at_figure), (f"{below:.6g} V", under)):
        print(f"\nminvddl: {name} gives X {run['high']:.4g} V after the rise and {run['low']:.4g} V after the fall, "
              f"{run['rise_crossings']} and {run['fall_crossings']} crossings of VDD/2")
    assert clean(at_figure)
    assert not clean(under)


# VDDL off

def test_off_state_against_powerdown(figures):
    highest = figure(figures, "ls_wilson_off", "x_max_v")
    before = figure(figures, "ls_wilson_powerdown", "x_before_v")
    after = figure(figures, "ls_wilson_powerdown", "x_end_v")
    print(f"\noff: x_max_v {highest:.4g} V, powerdown x_end_v {after:.4g} V, x_before_v {before:.4g} V")
    assert highest == pytest.approx(after, abs=0.003)
    assert before == pytest.approx(VDD, abs=0.01 * VDD)


def test_powerup_ends_in_the_off_state(figures):
    highest = figure(figures, "ls_wilson_off", "x_max_v")
    ends = [figure(figures, "ls_wilson_powerup", name) for name in ("x_fast_end_v", "x_slow_end_v", "x_end_v")]
    print(f"\npowerup: fast end {ends[0]:.4g} V, slow end {ends[1]:.4g} V, x_end_v {ends[2]:.4g} V; off {highest:.4g} V")
    assert ends[2] == max(ends[:2])
    for end in ends:
        assert end == pytest.approx(highest, abs=0.003)


# edges

def deck_measure(text, figure_name):
    """Signal and edge of the trigger and of the target behind one of the deck's delay figures."""
    scale = re.search(rf"^let {figure_name} = (\w+) \* 1e12$", text, re.M)
    assert scale, f"no let line for {figure_name}"
    line = re.search(rf"^meas tran {scale[1]} trig (.*) targ (.*)$", text, re.M)
    assert line, f"no trig-targ measure {scale[1]} behind {figure_name}"
    ends = []
    for side in line.groups():
        signal, *options = side.split()
        edges = [option.split("=")[0] for option in options if option.split("=")[0] in ("rise", "fall", "cross")]
        assert len(edges) == 1, side
        ends += [signal, edges[0]]
    return tuple(ends)


def test_edges_energy_and_delays(figures, tmp_path):
    energy = figure(figures, "ls_wilson_edges", "energy_fj")
    rise = figure(figures, "ls_wilson_edges", "rise_delay_ps")
    fall = figure(figures, "ls_wilson_edges", "fall_delay_ps")

    deck = (ROOT / "benches" / "ls_wilson_edges.sp").read_text()
    assert deck_measure(deck, "rise_delay_ps") == ("v(a)", "rise", "v(x)", "rise")
    assert deck_measure(deck, "fall_delay_ps") == ("v(a)", "fall", "v(x)", "fall")

    # every pMOS fed from VDD has its own ammeter, so the mirror's charge is seen apart from the output's
    fed = [device.name for device in CELL.devices if device.nets[2] == "VDD"]
    charges = ["vdd_charge", "vddl_charge", *(f"{name}_charge" for name in fed)]
    body = [
        ".options method=gear",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vvss vss 0 0",
        "va a 0 pwl(0 0 10n 0 10.1n {vddl} 110n {vddl} 110.1n 0)",
        "xdut a x vddl vdd vss gestep_ls_wilson_1",
        "cload x vss 5f",
        ".control",
        "tran 5p 210n",
        "meas tran vdd_charge integ i(vvdd) from=5n to=210n",
        "meas tran vddl_charge integ i(vvddl) from=5n to=210n",
        *(f"meas tran {name}_charge integ i(v.xdut.v{name}) from=5n to=210n" for name in fed),
        f"meas tran a_rises when v(a)={VDDL / 2:g} rise=1",
        f"meas tran a_falls when v(a)={VDDL / 2:g} fall=1",
        f"meas tran x_rises when v(x)={VDD / 2:g} rise=1",
        f"meas tran x_falls when v(x)={VDD / 2:g} fall=1",
        "let rise = x_rises - a_rises",
        "let fall = x_falls - a_falls",
        *results([*charges, "rise", "fall"]),
        "quit",
        ".endc",
    ]
    values = simulate(tmp_path / "edges", body, "edges", ammeters=fed)

    # supplies give charge, so their integrals are negative
    drawn = {name: -values[f"{name}_charge"] * VDD * 1e15 for name in fed}
    input_side = -values["vddl_charge"] * VDDL * 1e15
    second = -values["vdd_charge"] * VDD * 1e15 + input_side
    load = LOAD * VDD ** 2 * 1e15
    mirror = drawn["MPD"] + drawn["MPM"]
    listing = ", ".join(f"{name} {value:.4g}" for name, value in drawn.items())
    print(f"\nedges: energy_fj {energy:.4g} fJ, second run {second:.4g} fJ, load CV2 {load:.4g} fJ, "
          f"mirror {mirror:.4g} fJ, load and mirror {load + mirror:.4g} fJ; by device {listing}, VDDL {input_side:.4g} fJ")
    print(f"edges: rise {rise:.4g} ps against {values['rise'] * 1e12:.4g} ps, "
          f"fall {fall:.4g} ps against {values['fall'] * 1e12:.4g} ps")

    assert drawn["MPO"] > load
    assert energy > load + mirror
    assert sum(drawn.values()) == pytest.approx(-values["vdd_charge"] * VDD * 1e15, rel=0.01)
    assert energy == pytest.approx(second, rel=0.005)
    assert values["rise"] > 0 and values["fall"] > 0
    assert rise == pytest.approx(values["rise"] * 1e12, rel=0.02)
    assert fall == pytest.approx(values["fall"] * 1e12, rel=0.02)
