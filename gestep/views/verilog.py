"""Verilog models of the cells: logic from the CDL, path delays from the typical Liberty."""

from decimal import Decimal
from pathlib import Path

from gestep import libread
from gestep.errors import GestepError
from gestep.logic import SUPPLIES, Expression, read_cell
from gestep.netlist import PREFIX, cell_names, each_cell, failures

GENERATOR = "python -m gestep verilog"

# specify delays: the typical tables at this input slew (ns) and load (pF)
SLEW, LOAD = 0.4, 0.02

# binding strength in Verilog, which orders the operators as the CDL reader does
STRENGTH = {"|": 1, "^": 2, "&": 3}


def verilog_expression(node):
    if isinstance(node, str):
        return {"1": "1'b1", "0": "1'b0"}.get(node, node)
    if node[0] == "!":
        operand = verilog_expression(node[1])
        return f"~({operand})" if isinstance(node[1], tuple) and node[1][0] != "!" else f"~{operand}"
    operator, left, right = node
    parts = []
    for side, child in (("left", left), ("right", right)):
        text = verilog_expression(child)

        # keep the CDL's grouping on the right, even where the operator would allow dropping it
        if isinstance(child, tuple) and child[0] != "!":
            weaker = STRENGTH[child[0]] < STRENGTH[operator]
            if weaker or (side == "right" and STRENGTH[child[0]] == STRENGTH[operator]):
                text = f"({text})"
        parts.append(text)
    return f" {operator} ".join(parts)


def nanoseconds(value):
    """Four significant digits, trailing zeros kept, never in exponent form."""
    return format(Decimal(f"{value:#.4g}".rstrip(".")), "f")


def at_point(group, name, where):
    """The table at the specify point, which every index of the library holds."""
    table = group.child(name)
    if table is None:
        raise GestepError(f"{where} has no {name} table")
    index_1, index_2, rows = libread.table(table)
    row = [i for i, value in enumerate(index_1) if libread.same(value, SLEW)]
    column = [j for j, value in enumerate(index_2) if libread.same(value, LOAD)]
    if not row or not column:
        raise GestepError(f"{where}: {name} has no grid point at {SLEW} ns and {LOAD} pF")
    value = rows[row[0]][column[0]]
    if value < 0:
        raise GestepError(f"{where}: {name} is {value} ns at {SLEW} ns and {LOAD} pF; a path delay cannot be negative")
    return value


def liberty_arcs(group, cell):
    """{(input, output): (rise, fall)} of one Liberty cell, checked against the CDL."""
    arcs = {}
    for pin in group.children("pin"):
        output = pin.names[0]
        for timing in pin.children("timing"):
            related = str(timing.attribute("related_pin", "")).split()
            if len(related) != 1:
                raise GestepError(f"{cell.name}: a timing arc of {output} has related_pin {related!r}; "
                                  "one input is expected")
            source = related[0]
            if output not in cell.outputs or source not in cell.inputs:
                raise GestepError(f"{cell.name}: Liberty has an arc from {source} to {output}, "
                                  "which are not an input and an output in the CDL")
            kind = timing.attribute("timing_type", "combinational")
            if kind != "combinational":
                raise GestepError(f"{cell.name}: {source} to {output} is a {kind} arc; "
                                  "only combinational arcs are written to Verilog")
            where = f"{cell.name} {source} to {output}"
            if (source, output) in arcs:
                raise GestepError(f"{where}: Liberty gives this arc twice")
            arcs[source, output] = (at_point(timing, "cell_rise", where), at_point(timing, "cell_fall", where))
    return arcs


def check_functions(group, cell):
    for output, function in cell.functions.items():
        pin = group.child("pin", output)
        text = pin.attribute("function") if pin is not None else None
        if text is None:
            raise GestepError(f"{cell.name}: Liberty has no function for {output}")
        written = Expression(text)
        for state in cell.states():
            if written.value(state) != function.value(state):
                raise GestepError(f"{cell.name}: Liberty gives {output} = {text}, the CDL {function.text}")


def paths(cell, library):
    """(input, output, rise, fall) for every arc of the CDL, from the Liberty."""
    expected = [(pin, output) for pin, output, _, _ in cell.arcs()]
    group = library.child("cell", cell.name)
    if group is None:
        if expected:
            raise GestepError(f"{cell.name} has timing arcs but is not in the Liberty")
        return []
    found = liberty_arcs(group, cell)
    check_functions(group, cell)
    for pin, output in expected:
        if (pin, output) not in found:
            raise GestepError(f"{cell.name}: Liberty has no arc from {pin} to {output}")
    for pin, output in found:
        if (pin, output) not in expected:
            raise GestepError(f"{cell.name}: Liberty has an arc from {pin} to {output}, "
                              f"but {output} = {cell.functions[output].text} does not depend on {pin}")
    return [(pin, output, *found[pin, output]) for pin, output in expected]


def ports(cell):
    signals = [p for p in cell.ports if p not in SUPPLIES]
    supplies = [p for p in cell.ports if p in SUPPLIES]
    if not supplies:
        raise GestepError(f"{cell.name} has no supply port")
    if not signals:
        lines = ["`ifdef USE_POWER_PINS"]
        lines += [f"    inout wire {p}," for p in supplies]
        lines[-1] = lines[-1].rstrip(",")
        return lines + ["`endif"]
    lines = [f"    {cell.directions[p]:<6} wire {p}," for p in signals]
    lines[-1] = lines[-1].rstrip(",")
    lines += ["`ifdef USE_POWER_PINS", "    ,"]
    lines += [f"    inout  wire {p}," for p in supplies]
    lines[-1] = lines[-1].rstrip(",")
    return lines + ["`endif"]


def model(cell, delays, source):
    lines = [f"// Generated by `{GENERATOR}` from {cell.name}.cdl and the typical Liberty ({source}). Do not edit.",
             "`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ("]
    lines += ports(cell)
    lines.append(");")
    if cell.functions:
        lines.append("")
        lines += [f"    assign {output} = {verilog_expression(function.tree)};"
                  for output, function in cell.functions.items()]
    if delays:
        lines += ["", "    specify"]
        lines += [f"        ({pin} => {output}) = ({nanoseconds(rise)}, {nanoseconds(fall)});"
                  for pin, output, rise, fall in delays]
        lines.append("    endspecify")
    if cell.functions or delays:
        lines.append("")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def run(args):
    cells_dir = Path(args.cells_dir)
    out = Path(args.out)
    library = libread.read(args.lib)

    names = cell_names(cells_dir, args.cells)

    def build(short):
        name = PREFIX + short
        cell = read_cell(cells_dir / f"{name}.cdl")
        if cell.name != name:
            raise GestepError(f"{cells_dir / f'{name}.cdl'} defines {cell.name}, expected {name}")
        return model(cell, paths(cell, library), Path(args.lib).name)

    views, failed = each_cell(names, build)
    if views:
        out.mkdir(parents=True, exist_ok=True)
    for short, text in views.items():
        path = out / f"{PREFIX}{short}.v"
        path.write_text(text)
        print(f"wrote {path}")
    if failed:
        raise failures(failed, names)
