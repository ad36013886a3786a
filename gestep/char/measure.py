"""Timing, pin capacitance, energy and leakage of one cell, from the extracted netlist."""

import math

from gestep.char import spice
from gestep.errors import GestepError

# table indices: input slew 20 % to 80 % (ns) and output load (pF); the shifters' at 3.3 V, and every cell's
# at a corner with a widened slew index, its slews times the scale
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0, 3.0]
LOADS = [0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06, 0.1, 0.15]
# A logic cell's fall at a slow input crosses 0 ps, where 2 ps is all that bilinear interpolation may miss
# between grid points, so at 3.3 V its slews lie 0.25 to 0.3 ns apart above 0.7 ns and its loads closer too.
LOGIC_SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.3, 1.6, 1.9, 2.2, 2.5, 2.75, 3.0]
LOGIC_LOADS = [0.001, 0.002, 0.0035, 0.005, 0.007, 0.01, 0.014, 0.02, 0.025, 0.032, 0.04, 0.056, 0.08, 0.11, 0.15]
LOW, HIGH = 0.2, 0.8
START = 0.1e-9
SETTLED = 0.01
# the input ramp is straight, so its measured slew is off the table index only by rounding
SLEW_MATCH = 0.01
# Liberty against ngspice: 5 % or 2 ps
AGREEMENT_PCT = 5.0
FLOOR_PS = 2.0
THRESHOLDS = {"input_threshold_pct": "50", "output_threshold_pct": "50",
              "slew_lower_threshold_pct": str(round(LOW * 100)), "slew_upper_threshold_pct": str(round(HIGH * 100))}


def error_pct(ngspice, liberty):
    """Signed error of one time (ns) in percent of the Liberty's, or 0 where the two lie within the floor. A delay
    can be below 0 where a slow input crosses its midpoint after a light output."""
    if not (math.isfinite(ngspice) and math.isfinite(liberty)):
        raise GestepError(f"{ngspice!r} ns against {liberty!r} ns is not a pair of times")
    if abs(ngspice - liberty) * 1e3 <= FLOOR_PS:
        return 0.0
    if liberty == 0:
        return math.copysign(math.inf, ngspice)
    return (ngspice - liberty) / abs(liberty) * 100


def check_thresholds(lib):
    """A Liberty whose thresholds are not the ones that our decks measure at fails."""
    for kind, value in THRESHOLDS.items():
        if lib.thresholds[kind] != value:
            raise GestepError(f"{lib.path}: {kind} is {lib.thresholds[kind]}, and this check measures at {value} %")


def index_scale(corner):
    scale = corner.params.get("index_scale", 1)
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale >= 1:
        raise GestepError(f"corner {corner.name}: index_scale {scale!r} is not a number of 1 or more")
    return scale


def slews(corner, cell):
    """The input slew index of a cell at a corner."""
    scale = index_scale(corner)
    if scale > 1:
        return [slew * scale for slew in SLEWS]
    return SLEWS if shifter(cell) else LOGIC_SLEWS


def loads(corner, cell):
    return LOADS if index_scale(corner) > 1 or shifter(cell) else LOGIC_LOADS


# Least supply current that we take from an .op, and the leakage check's floor. The tie, with no path
# from VDD to VSS, gives up to 0.007 fA of either sign, while the sign-off reproduces real states of
# 0.46 fA within 1 %, so 1 fA would swallow real leakage at -40 C. A state below it is written as that bound.
RESOLUTION_AMPS = 1e-16


def bound(volts):
    """Least leakage (pW) that the .op of one state resolves, for supplies that add up to volts."""
    return RESOLUTION_AMPS * volts * 1e12


def resolution(cell, corner):
    """The bound of a cell at a corner: 0.1 fA from each supply."""
    return bound(corner.vdd + (input_high(cell, corner) if shifter(cell) else 0.0))


class Unsettled(GestepError):
    """An output that has not settled, or not crossed, within its window."""


def in_window(attempt, scales, what):
    """attempt(scale) in the shortest of the window scales in which its output settles."""
    last = None
    for scale in scales:
        try:
            return attempt(scale)
        except GestepError as error:
            # a measure that finds no crossing in its window is the same miss as an unsettled output
            if not isinstance(error, Unsettled) and "out of interval" not in str(error):
                raise
            last = error
    raise GestepError(f"{what}: {last}, even in a window {scales[-1]} times the 3.3 V one")


def window(ramp, load, scale=1):
    """Time after an input edge starts by which the output has settled, generously at 3.3 V; a slow corner
    such as the standby supply takes a larger scale."""
    return ramp + (5e-9 + load * 1e-7) * scale


def shifter(cell):
    return "VDDL" in cell.ports


def input_high(cell, corner):
    """Level of a high input: VDDL for a cell with a VDDL port, VDD for any other cell."""
    if not shifter(cell):
        return corner.vdd
    if "vddl" not in corner.params:
        raise GestepError(f"corner {corner.name} has no vddl in its params, which {cell.name} needs for its VDDL port")
    value = corner.params["vddl"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GestepError(f"corner {corner.name}: vddl {value!r} is not a number")
    if not 0 < value <= corner.vdd:
        raise GestepError(f"corner {corner.name}: vddl {value:g} V is not above 0 V and at most vdd {corner.vdd:g} V")
    return float(value)


def ports_line(cell, nets):
    return f"xdut {' '.join(nets.get(p, p.lower()) for p in cell.ports)} {cell.name}"


def supplies(cell, corner):
    lines = ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    if shifter(cell):
        lines.append("vvddl vddl 0 {vddl}")
    return lines


def arc_deck(cell, corner, netlist, pin, output, sense, side, scale=1):
    """One ngspice run: the whole slew by load table of one arc, input rising then falling."""
    vdd = corner.vdd
    high_in = input_high(cell, corner)
    level = "{vddl}" if shifter(cell) else "{vdd}"
    lines = [spice.header(f"{cell.name} {pin} to {output} at {corner.name}", corner, netlist)]
    lines.append(ports_line(cell, {}))
    lines += supplies(cell, corner)
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {level if value else 0}")

    # idle is the input before the first edge, raised only for the .op of the high state
    lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {{idle}} {{t1}} {{idle}} {{t1+ramp}} {level} "
                 f"{{t2}} {level} {{t2+ramp}} {{idle}})")
    lines.append(f"cload {output.lower()} 0 {{cl}}")
    for other in cell.outputs:
        if other != output:
            lines.append(f"cidle_{other.lower()} {other.lower()} 0 1f")
    lines.append(".param ramp=1n cl=1f t1=1n t2=10n idle=0")
    # these transients also integrate supply and input currents, which ring under trapezoidal steps
    lines.append(".options method=gear")
    lines.append(".control")

    # static supply currents with the input high, then low
    for state, idle in (("high", high_in), ("low", 0)):
        lines += [f"alterparam idle = {idle:g}", "reset", "op",
                  f'echo "RESULT idd_{state} $&i(vvdd)"']
        if shifter(cell):
            lines.append(f'echo "RESULT iddl_{state} $&i(vvddl)"')

    first_rises = sense == "positive_unate"
    src, out = pin.lower(), output.lower()
    for i, slew in enumerate(slews(corner, cell)):
        for j, load in enumerate(loads(corner, cell)):
            ramp = slew * 1e-9 / (HIGH - LOW)
            t1 = START
            t2 = t1 + window(ramp, load, scale)
            stop = t2 + window(ramp, load, scale)
            # print step and largest time step; a corner with a wider slew index takes them wider too
            step = max(1e-12, min(5e-12 * index_scale(corner), ramp / 20))
            key = f"{i}_{j}"
            lines += [
                f"alterparam ramp = {ramp:.6e}",
                f"alterparam cl = {load * 1e-12:.6e}",
                f"alterparam t1 = {t1:.6e}",
                f"alterparam t2 = {t2:.6e}",
                "reset",
                f"tran {step:.3e} {stop:.6e}",
            ]

            # delays from 50 % of the input's own swing to 50 % of VDD, slews on each pin's own swing
            edges = [("rise" if first_rises else "fall", "rise"), ("fall" if first_rises else "rise", "fall")]
            for out_edge, in_edge in edges:
                lines += [
                    f"meas tran d_{out_edge} trig v({src}) val={high_in / 2:g} {in_edge}=1 "
                    f"targ v({out}) val={vdd / 2:g} {out_edge}=1",
                    f"meas tran s_{out_edge} trig v({out}) val={(LOW if out_edge == 'rise' else HIGH) * vdd:g} "
                    f"{out_edge}=1 targ v({out}) val={(HIGH if out_edge == 'rise' else LOW) * vdd:g} {out_edge}=1",
                    f"meas tran si_{in_edge} trig v({src}) val={(LOW if in_edge == 'rise' else HIGH) * high_in:g} "
                    f"{in_edge}=1 targ v({src}) val={(HIGH if in_edge == 'rise' else LOW) * high_in:g} {in_edge}=1",
                ]
            lines += [
                f"meas tran qin_1 integ i(v{src}) from={t1:.6e} to={t2:.6e}",
                f"meas tran qin_2 integ i(v{src}) from={t2:.6e} to={stop:.6e}",
                f"meas tran qdd_1 integ i(vvdd) from={t1:.6e} to={t2:.6e}",
                f"meas tran qdd_2 integ i(vvdd) from={t2:.6e} to={stop:.6e}",
                f"meas tran end_1 find v({out}) at={t2 - 1e-12:.6e}",
                f"meas tran end_2 find v({out}) at={stop - 1e-12:.6e}",
            ]
            names = ["d_rise", "s_rise", "d_fall", "s_fall", "si_rise", "si_fall", "qin_1", "qin_2",
                     "qdd_1", "qdd_2", "end_1", "end_2"]
            if shifter(cell):
                lines += [
                    f"meas tran qddl_1 integ i(vvddl) from={t1:.6e} to={t2:.6e}",
                    f"meas tran qddl_2 integ i(vvddl) from={t2:.6e} to={stop:.6e}",
                ]
                names += ["qddl_1", "qddl_2"]
            for name in names:
                lines.append(f'echo "RESULT {name}_{key} $&{name}"')
            lines.append(f'echo "RESULT window_{key} {t2 - t1:.6e}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def arc_tables(values, cell, corner, sense):
    """Tables in ns, pF-based energy (pJ) and pin charge, from one arc run's results."""
    vdd = corner.vdd
    high_in = input_high(cell, corner)
    vddl = high_in if shifter(cell) else 0.0
    first_rises = sense == "positive_unate"

    def read(name):
        return values[name] if name in values else _missing(name)

    def power(state):
        """Static power (W) with the input high or low, from both supplies."""
        total = -read(f"idd_{state}") * vdd
        if shifter(cell):
            total -= read(f"iddl_{state}") * vddl
        return total

    static = {"high": power("high"), "low": power("low")}
    tables = {name: [[None] * len(loads(corner, cell)) for _ in slews(corner, cell)] for name in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy",
               "cin_rise", "cin_fall")}
    for i, slew in enumerate(slews(corner, cell)):
        for j, load in enumerate(loads(corner, cell)):
            key = f"{i}_{j}"
            get = lambda name: read(f"{name}_{key}")
            ends = (get("end_1"), get("end_2"))
            wanted = (vdd, 0.0) if first_rises else (0.0, vdd)
            for end, target in zip(ends, wanted):
                if abs(end - target) > SETTLED * vdd:
                    raise Unsettled(f"output has not settled at slew {slew} ns, load {load} pF "
                                    f"({end:.3f} V against {target:g} V)")
            for edge in ("rise", "fall"):
                measured = get(f"si_{edge}") * 1e9
                if abs(measured - slew) > SLEW_MATCH * slew:
                    raise GestepError(f"input {edge} slew is {measured:.4g} ns at point {key}, "
                                      f"against {slew} ns in the table")
            tables["cell_rise"][i][j] = get("d_rise") * 1e9
            tables["cell_fall"][i][j] = get("d_fall") * 1e9
            tables["rise_transition"][i][j] = get("s_rise") * 1e9
            tables["fall_transition"][i][j] = get("s_fall") * 1e9

            # Internal energy of each half: what VDD and VDDL deliver, less the static power over the
            # half in the state it ends in, less the load's C VDD^2 in the half where VDD charges it.
            # The input source's own charge belongs to the driving cell and is not counted.
            span = get("window")
            supplied = []
            for half, state in ((1, "high"), (2, "low")):
                energy = -get(f"qdd_{half}") * vdd
                if shifter(cell):
                    energy -= get(f"qddl_{half}") * vddl
                supplied.append(energy - static[state] * span)
            rise_index = 0 if first_rises else 1
            charge = load * 1e-12 * vdd * vdd
            tables["rise_energy"][i][j] = (supplied[rise_index] - charge) * 1e12
            tables["fall_energy"][i][j] = supplied[1 - rise_index] * 1e12
            tables["cin_rise"][i][j] = get("qin_1") / high_in * -1e12
            tables["cin_fall"][i][j] = get("qin_2") / high_in * 1e12
    return tables


def _missing(name):
    raise GestepError(f"measurement {name} is missing")


def leakage_deck(cell, corner, netlist, states):
    """One .op for every input state; the supply current of each."""
    high_in = input_high(cell, corner)
    lines = [spice.header(f"{cell.name} leakage at {corner.name}", corner, netlist)]
    lines.append(ports_line(cell, {}))
    lines += supplies(cell, corner)
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{s_{pin.lower()}}}")
    if cell.inputs:
        lines.append(".param " + " ".join(f"s_{pin.lower()}=0" for pin in cell.inputs))
    for other in cell.outputs:
        lines.append(f"cidle_{other.lower()} {other.lower()} 0 1f")
    # Each state is solved from scratch (reset). An .op that starts from the last state's answer,
    # or one with abstol far below its default, settled on wrong points of tens of pW here; at the
    # default tolerances the supply current resolves to about 0.01 fA.
    lines.append(".control")
    for index, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alterparam s_{pin.lower()} = {high_in if value else 0:g}")
        lines += ["reset", "op"]
        lines.append(f'echo "RESULT idd_{index} $&i(vvdd)"')
        if shifter(cell):
            lines.append(f'echo "RESULT iddl_{index} $&i(vvddl)"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_power(values, cell, corner, count):
    """Leakage power (pW) of each state, from the supplies' currents."""
    vddl = input_high(cell, corner) if shifter(cell) else None
    out = []
    for index in range(count):
        key = f"idd_{index}"
        if key not in values:
            raise GestepError(f"leakage of state {index} is missing")
        power = -values[key] * corner.vdd
        if vddl is not None:
            if f"iddl_{index}" not in values:
                raise GestepError(f"VDDL current of leakage state {index} is missing")
            power += -values[f"iddl_{index}"] * vddl
        out.append(power * 1e12)
    return out
