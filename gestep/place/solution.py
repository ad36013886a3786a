"""Reads the solution block of a generated layout script without running it."""

import ast
from pathlib import Path

from gestep.errors import GestepError

NAMES = ("STATUS", "OBJECTIVE", "LOOP", "SOLUTION", "CUTS")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def table(value):
    return isinstance(value, dict) and all(isinstance(k, str) and whole(v) for k, v in value.items())


def assignments(path, names):
    """The literal values that a layout script assigns to these names, read without running it."""
    path = Path(path)
    if not path.exists():
        raise GestepError(f"no layout script {path}; run python -m gestep place first")
    try:
        tree = ast.parse(path.read_text())
    except SyntaxError as error:
        raise GestepError(f"{path} is not valid Python: {error}") from None
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in names:
                try:
                    found[node.targets[0].id] = ast.literal_eval(node.value)
                except ValueError:
                    raise GestepError(f"{path}: {node.targets[0].id} is garbled") from None
    for name in names:
        if name not in found:
            raise GestepError(f"{path} has no {name} in its solution block")
    return found


def values_of(path, found):
    """SOLUTION, checked to be a table of whole numbers."""
    values = found["SOLUTION"]
    if not isinstance(values, dict) or not values:
        raise GestepError(f"{path}: SOLUTION is not a table of values")
    for name, value in values.items():
        if not isinstance(name, str) or not whole(value):
            raise GestepError(f"{path}: SOLUTION entry {name!r} = {value!r} is garbled")
    return values


def read(path):
    """The solution block: values, objective, status, loop counts and cuts, each checked for its form."""
    found = assignments(path, NAMES)
    values = values_of(path, found)
    objective = found["OBJECTIVE"]
    if not isinstance(objective, list) or len(objective) != 2 or not all(whole(v) for v in objective):
        raise GestepError(f"{path}: OBJECTIVE is garbled; it holds the placement and the routing score")
    if found["STATUS"] not in ("optimal", "feasible"):
        raise GestepError(f"{path}: STATUS {found['STATUS']!r} is neither optimal nor feasible")
    loop = found["LOOP"]
    if not table(loop) or set(loop) != {"placements", "chosen"}:
        raise GestepError(f"{path}: LOOP is garbled")
    cuts = found["CUTS"]
    if not isinstance(cuts, list):
        raise GestepError(f"{path}: CUTS is not a list")
    for index, cut in enumerate(cuts, start=1):
        if (not isinstance(cut, tuple) or len(cut) != 2 or not table(cut[0]) or not cut[0]
                or cut[1] not in ("Metal1", "jumpers")):
            raise GestepError(f"{path}: cut {index} is garbled")
    return {"values": values, "objective": objective, "status": found["STATUS"], "loop": loop, "cuts": cuts}


def uses_metal2(values):
    """A solution of the routing model that offers Metal2 jumpers names their tracks."""
    return any(name.startswith("m2j_") for name in values)
