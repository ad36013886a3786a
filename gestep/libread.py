"""A small Liberty reader: groups, simple and complex attributes, nothing evaluated."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from gestep.errors import GestepError

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def child(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.names and group.names[0] == name)):
                return group
        return None


def lex(text, path):
    out = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise GestepError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        comment, string, continuation, symbol, word = match.groups()
        line += text.count("\n", position, match.end())
        position = match.end()
        if comment or continuation:
            continue
        if string is not None:
            out.append(("string", string[1:-1], line))
        elif symbol is not None:
            out.append((symbol, symbol, line))
        elif word is not None:
            out.append(("word", word, line))
    return out


def parse(text, path="<liberty>"):
    items = lex(text, path)
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(items) or items[position][0] != kind:
            found = items[position][1] if position < len(items) else "the end"
            line = items[position][2] if position < len(items) else items[-1][2]
            raise GestepError(f"{path}:{line}: expected {kind!r}, found {found!r}")
        position += 1
        return items[position - 1]

    def values():
        nonlocal position
        out = []
        expect("(")
        while items[position][0] != ")":
            kind, value, _ = items[position]
            if kind in ("string", "word"):
                out.append(value)
            elif kind != ",":
                raise GestepError(f"{path}:{items[position][2]}: unexpected {value!r} in a list")
            position += 1
        expect(")")
        return out

    def statement(into):
        nonlocal position
        kind, name, line = expect("word")
        if items[position][0] == ":":
            position += 1
            value_kind, value, _ = items[position]
            if value_kind not in ("word", "string"):
                raise GestepError(f"{path}:{line}: {name} has no value")
            position += 1
            parts = [value]
            while items[position][0] == "word":
                parts.append(items[position][1])
                position += 1
            expect(";")
            into.attributes.append((name, " ".join(parts)))
            return
        arguments = values()
        if items[position][0] == "{":
            position += 1
            group = Group(name, arguments, line=line)
            while items[position][0] != "}":
                statement(group)
            position += 1
            into.groups.append(group)
            return
        if items[position][0] == ";":
            position += 1
        into.attributes.append((name, arguments))

    root = Group("root", [])
    try:
        while position < len(items):
            statement(root)
    except IndexError:
        raise GestepError(f"{path}: the library ends inside a group") from None
    libraries = root.children("library")
    if len(libraries) != 1:
        raise GestepError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.exists():
        raise GestepError(f"no Liberty file {path}")
    return parse(path.read_text(), str(path))


def numbers(text, what="values"):
    try:
        return [float(v) for v in str(text).replace('"', "").split(",") if v.strip()]
    except ValueError:
        raise GestepError(f"garbled {what}: {text!r}") from None


def table(group):
    """(index_1, index_2, rows) of a table group."""
    index_1 = numbers(group.attribute("index_1")[0], "index_1")
    index_2 = numbers(group.attribute("index_2")[0], "index_2")
    rows = [numbers(row) for row in group.attribute("values")]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise GestepError(f"table {group.kind} does not match its indices")
    return index_1, index_2, rows


def same(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


class Liberty:
    """One corner's library, with the unit and threshold checks done once."""

    def __init__(self, libs, corner):
        self.corner = corner
        self.path = Path(libs) / corner / f"gestep_{corner}.lib"
        self.shown = f"{Path(libs).resolve().name}/{corner}/gestep_{corner}.lib"
        self.library = read(self.path)
        match = re.search(r"Generated by `([^`]+)`", self.path.read_text().split("\n", 1)[0])
        if not match:
            raise GestepError(f"{self.path} does not say in its first line which run wrote it")
        self.generator = match.group(1)
        for name, unit in UNITS.items():
            if self.library.attribute(name) != unit:
                raise GestepError(f"{self.path}: {name} is {self.library.attribute(name)!r}, expected {unit!r}")
        if self.library.attribute("capacitive_load_unit") != ["1", "pf"]:
            raise GestepError(f"{self.path}: capacitive_load_unit is not (1, pf)")
        self.thresholds = {}
        for kind in THRESHOLDS:
            rise, fall = (self.library.attribute(f"{kind}_{edge}") for edge in ("rise", "fall"))
            if rise is None or rise != fall:
                raise GestepError(f"{self.path}: {kind}_rise and {kind}_fall must both be given and equal")
            self.thresholds[kind] = rise

    def cell(self, name):
        group = self.library.child("cell", name)
        if group is None:
            raise GestepError(f"{self.path} has no cell {name}")
        return group

    def area(self, name):
        value = self.cell(name).attribute("area")
        if value is None:
            raise GestepError(f"{self.path}: {name} has no area")
        return float(value)

    def capacitance(self, name, pin):
        group = self.cell(name).child("pin", pin)
        value = group.attribute("capacitance") if group is not None else None
        if value is None:
            raise GestepError(f"{self.path}: {name} has no capacitance for {pin}")
        return float(value)

    def table(self, name, pin, output, kind):
        """(slews, loads, rows) of one table of the arc from pin to output."""
        group = self.cell(name).child("pin", output)
        timings = [t for t in (group.children("timing") if group is not None else [])
                   if str(t.attribute("related_pin", "")).split() == [pin]]
        if len(timings) != 1:
            raise GestepError(f"{self.path}: {name} has {len(timings)} arcs from {pin} to {output}, expected one")
        found = timings[0].child(kind)
        if found is None:
            raise GestepError(f"{self.path}: {name} {pin} to {output} has no {kind}")
        return table(found)

    def point(self, name, pin, output, kind, slew, load):
        """One table entry of the arc from pin to output, at a grid point."""
        slews, loads, rows = self.table(name, pin, output, kind)
        row = [i for i, value in enumerate(slews) if same(value, slew)]
        column = [j for j, value in enumerate(loads) if same(value, load)]
        if not row or not column:
            raise GestepError(f"{self.path}: {name} {pin} to {output} {kind} has no grid point at "
                              f"{slew} ns and {load} pF")
        return rows[row[0]][column[0]]

    def voltage(self, rail):
        """The voltage_map of a supply rail, in V."""
        for key, value in self.library.attributes:
            if key == "voltage_map" and isinstance(value, list) and value[:1] == [rail]:
                try:
                    return float(value[1])
                except (IndexError, ValueError):
                    raise GestepError(f"{self.path}: voltage_map for {rail} is {value}") from None
        raise GestepError(f"{self.path} has no voltage_map for {rail}")

    def supply(self, name, pin):
        group = self.cell(name).child("pin", pin)
        value = group.attribute("related_power_pin") if group is not None else None
        if value is None:
            raise GestepError(f"{self.path}: {name} gives no related_power_pin for {pin}")
        return value

    def leakage(self, name):
        """{when: pW}, with None as the key of a state-independent value."""
        out = {}
        for group in self.cell(name).children("leakage_power"):
            state = group.attribute("when")
            if state in out:
                raise GestepError(f"{self.path}: {name} gives leakage for {state or 'no state'} twice")
            value = group.attribute("value")
            if value is None:
                raise GestepError(f"{self.path}: {name} has a leakage_power group with no value")
            try:
                out[state] = float(value)
            except (TypeError, ValueError):
                out[state] = math.nan
            if not math.isfinite(out[state]):
                raise GestepError(f"{self.path}: {name} gives a leakage of {value!r}, which is not a number")
        return out
