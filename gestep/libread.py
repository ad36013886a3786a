"""A small Liberty reader: groups, simple and complex attributes, nothing evaluated."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from gestep.errors import GestepError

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
