"""Cell functions as written in the CDL (*.FUNCTION Y = !(A&B)), in Liberty syntax."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from gestep.errors import GestepError
from gestep.netlist import DIRECTIONS, read_cdl

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
SUPPLIES = ("VDD", "VSS", "VDDL")


def tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise GestepError(f"function {text!r}: unexpected {symbol!r}")
        out.append(name or constant or symbol)
        position = match.end()
    return out


class Expression:
    """A Boolean expression: ! binds tighter than &, then ^, then |."""

    def __init__(self, text):
        self.text = text.strip()
        self.items = tokens(text)
        if not self.items:
            raise GestepError("empty function")
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.items):
            raise GestepError(f"function {self.text!r}: unexpected {self.items[self.position]!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise GestepError(f"function {self.text!r} ends too early")
        self.position += 1
        return item

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() == "|":
            self.take()
            node = ("|", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.take()
            node = ("^", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() == "&":
            self.take()
            node = ("&", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.parse_not())
        item = self.take()
        if item == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise GestepError(f"function {self.text!r}: missing )")
            return node
        if item in "&|^)!":
            raise GestepError(f"function {self.text!r}: unexpected {item!r}")
        return item

    def names(self, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            return set() if node in "01" else {node}
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, inputs, node=None):
        node = self.tree if node is None else node
        if isinstance(node, str):
            if node in "01":
                return int(node)
            return int(inputs[node])
        if node[0] == "!":
            return 1 - self.value(inputs, node[1])
        left, right = self.value(inputs, node[1]), self.value(inputs, node[2])
        return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    functions: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return [p for p in self.ports if self.directions[p] == "input" and p not in SUPPLIES]

    @property
    def outputs(self):
        return [p for p in self.ports if self.directions[p] == "output"]

    def states(self):
        """Every assignment of the inputs, as dicts."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def arcs(self):
        """(input, output, sense, sensitising side states) for every timing arc."""
        out = []
        for output, function in self.functions.items():
            for pin in self.inputs:
                if pin not in function.names():
                    continue
                sides = []
                senses = set()
                others = [p for p in self.inputs if p != pin]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low = function.value({**side, pin: 0})
                    high = function.value({**side, pin: 1})
                    if low != high:
                        sides.append(side)
                        senses.add("positive_unate" if high > low else "negative_unate")
                if not sides:
                    continue
                if len(senses) > 1:
                    raise GestepError(f"{self.name}: {pin} to {output} is not unate; such arcs are not characterised yet")
                out.append((pin, output, senses.pop(), sides))
        return out


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def read_cell(path):
    path = Path(path)
    subckt = read_cdl(path)
    cell = Cell(subckt.name, list(subckt.ports), {p: DIRECTIONS[d] for p, d in subckt.directions.items()})
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].upper() != "*.FUNCTION":
            continue
        if len(words) < 2 or "=" not in words[1]:
            raise GestepError(f"{path}:{number}: a function line reads *.FUNCTION PIN = EXPRESSION")
        pin, text = (part.strip() for part in words[1].split("=", 1))
        if pin not in cell.outputs:
            raise GestepError(f"{path}:{number}: {pin} is not an output of {cell.name}")
        function = Expression(text)
        stray = function.names() - set(cell.inputs)
        if stray:
            raise GestepError(f"{path}:{number}: {', '.join(sorted(stray))} is no input of {cell.name}")
        cell.functions[pin] = function
    missing = [p for p in cell.outputs if p not in cell.functions]
    if missing:
        raise GestepError(f"{path}: output {missing[0]} of {cell.name} has no *.FUNCTION line")
    return cell
