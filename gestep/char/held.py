"""A shifter's fall after its input was held high, beside the Liberty's cell_fall; a signoff command bench."""

import math
import os
from pathlib import Path

from gestep.char import measure, spice
from gestep.char.cli import SCALES_AT_3V3, WINDOW_SCALES
from gestep.errors import GestepError
from gestep.libread import Liberty
from gestep.logic import read_cell

# input held high before the fall, between the characteriser's window and DC
HOLDS = (100e-9, 10e-6)
# breakpoint spacing on the edges of a hold, in the characteriser's steps
GRID = 16
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
               "SIGNOFF_VDDL")


def error_pct(ngspice, liberty):
    if not (math.isfinite(ngspice) and math.isfinite(liberty)) or ngspice <= 0 or liberty <= 0:
        raise GestepError(f"a delay of {ngspice!r} ns against {liberty!r} ns is not a delay")
    return measure.error_pct(ngspice, liberty)


def worst(points):
    """The point [(slew, load, ngspice, liberty)] of the largest error, with that error in percent."""
    if not points:
        raise GestepError("no point was measured")
    found = None
    for point in points:
        error = error_pct(point[2], point[3])
        if found is None or abs(error) > abs(found[1]):
            found = (point, error)
    return found


def ramp(slew):
    """0 to 100 % time of a straight input edge whose 20 to 80 % time is slew (ns), in s."""
    return slew * 1e-9 / (measure.HIGH - measure.LOW)


def deck(cell, vdd, vddl, header, netlist, points, hold, scale=1):
    """One ngspice run of every point, the fall starting from DC with A high (hold None) or after A has
    been high for hold seconds since its rise from DC with A low; the output settles within the
    characteriser's window times scale."""
    pin, output = cell.inputs[0], cell.outputs[0]
    src, out = pin.lower(), output.lower()
    when = "settled" if hold is None else f"after {hold:g} s high"
    lines = [f"* {cell.name} {pin} falling {when}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             measure.ports_line(cell, {}),
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvddl vddl 0 {vddl}",
             f"v{src} {src} 0 pwl(0 {{idle}} {{t1}} {{idle}} {{t1+ramp}} {{vddl}} {{t2}} {{vddl}} {{t2+ramp}} 0)",
             f"cload {out} 0 {{cl}}"]
    if hold is not None:
        # A hold takes coarse steps, and pulse trains over both edges put a breakpoint every 0.45 grid
        # there, so that each edge is as accurate as with the characteriser's fine steps throughout
        # (tests/test_held.py). ngspice drops the breakpoints of a pulse whose width is 0.
        lines += [f"vgrid{edge} grid{edge} 0 pulse(0 1 {{{start}}} {{0.45*grid}} {{0.45*grid}} {{0.1*grid}} {{grid}} "
                  f"{{n{edge}}})" for edge, start in (("rise", "t1"), ("fall", "t2"))]
    lines += [".param ramp=1n cl=1f t1=0 t2=1n idle=0 grid=20p nrise=1 nfall=1", ".options method=gear", ".control"]
    for index, (slew, load) in enumerate(points):
        edge = ramp(slew)
        fine = max(1e-12, min(5e-12, edge / 20))
        settle = measure.window(edge, load, scale)
        if hold is None:
            idle, t1, t2 = vddl, 0.0, measure.START + edge
            step = fine
        else:
            idle, t1 = 0.0, measure.START
            t2 = t1 + edge + hold
            grid = GRID * fine
            step = max(grid, min(hold / 500, 10e-9))
            lines += [f"alterparam grid = {grid:.12g}",
                      f"alterparam nrise = {math.ceil(measure.window(edge, load) / grid)}",
                      f"alterparam nfall = {math.ceil(settle / grid)}"]
        stop = t2 + settle
        lines += [f"alterparam ramp = {edge:.12g}", f"alterparam cl = {load * 1e-12:.12g}",
                  f"alterparam t1 = {t1:.12g}", f"alterparam t2 = {t2:.12g}", f"alterparam idle = {idle:g}",
                  "reset", f"tran {step:.3e} {stop:.12g}",
                  f"meas tran d_{index} trig v({src}) val={vddl / 2:g} fall=1 targ v({out}) val={vdd / 2:g} fall=1",
                  f"meas tran before_{index} find v({out}) at={t2:.12g}",
                  # ngspice reads an at= of a control line to about seven digits
                  f"meas tran end_{index} find v({out}) at={stop * (1 - 1e-5):.12g}"]
        lines += [f'echo "RESULT {name}_{index} $&{name}_{index}"' for name in ("d", "before", "end")]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cell, vdd, vddl, env, points, hold):
    """Fall delays (ns) of one run, in the shortest of the characteriser's 3.3 V windows in which they settle."""
    tag = "settled" if hold is None else f"held_{hold:g}"

    def attempt(scale):
        text = deck(cell, vdd, vddl, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], points, hold, scale)
        return delays(spice.run(text, env["SIGNOFF_DIR"], tag), points, vdd)
    return measure.in_window(attempt, WINDOW_SCALES[:SCALES_AT_3V3], cell.name)


def delays(values, points, vdd):
    """Fall delays (ns) of a run, after checking that X was high before the fall and low at the end."""
    out = []
    for index, (slew, load) in enumerate(points):
        names = [f"{name}_{index}" for name in ("d", "before", "end")]
        missing = [name for name in names if name not in values]
        if missing:
            raise GestepError(f"measurement {missing[0]} is missing (slew {slew} ns, load {load} pF)")
        delay, before, end = (values[name] for name in names)
        if before < (1 - measure.SETTLED) * vdd or end > measure.SETTLED * vdd:
            raise measure.Unsettled(f"output is {before:.3f} V before the fall and {end:.3f} V after it at "
                                    f"slew {slew} ns, load {load} pF")
        out.append(delay * 1e9)
    return out


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise GestepError(f"{missing[0]} is not set; run this as a signoff command bench")
    try:
        vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    except ValueError:
        raise GestepError("SIGNOFF_VDD and SIGNOFF_VDDL must be numbers") from None
    return {name: os.environ[name] for name in ENVIRONMENT}, vdd, vddl


def table(lib, cell):
    measure.check_thresholds(lib)
    return lib.table(cell.name, cell.inputs[0], cell.outputs[0], "cell_fall")


def run(args):
    cell = read_cell(Path(args.cells_dir) / f"gestep_{args.cell.removeprefix('gestep_')}.cdl")
    if len(cell.inputs) != 1 or len(cell.outputs) != 1 or "VDDL" not in cell.ports:
        raise GestepError(f"{cell.name} is not a shifter with one input and one output")
    env, vdd, vddl = environment()
    slews, loads, rows = table(Liberty(args.libs, env["SIGNOFF_CORNER"]), cell)
    points = [(slew, load) for slew in slews for load in loads]
    liberty = [rows[i][j] for i in range(len(slews)) for j in range(len(loads))]

    spice.ready()
    figures = {}
    for name, holds in (("settled", [None]), ("held", HOLDS)):
        measured = []
        for hold in holds:
            measured += [(slew, load, delay, lib) for (slew, load), delay, lib in
                         zip(points, simulate(cell, vdd, vddl, env, points, hold), liberty)]
        (slew, load, ngspice, lib), error = worst(measured)
        print(f"worst {name} fall: slew {slew:g} ns, load {load:g} pF, ngspice {ngspice:.4f} ns against "
              f"Liberty {lib:.4f} ns ({error:+.2f} %)")
        figures[name] = abs(error)
    for name, value in figures.items():
        print(f"{name}_error_pct = {value:.3f}")
    return 0
