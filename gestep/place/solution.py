"""Reads the solution block of a generated layout script without running it."""

import ast
from pathlib import Path

from gestep.errors import GestepError


def read(path):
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
            if node.targets[0].id in ("STATUS", "OBJECTIVE", "SOLUTION"):
                try:
                    found[node.targets[0].id] = ast.literal_eval(node.value)
                except ValueError:
                    raise GestepError(f"{path}: {node.targets[0].id} is garbled") from None
    for name in ("OBJECTIVE", "SOLUTION"):
        if name not in found:
            raise GestepError(f"{path} has no {name} in its solution block")
    values = found["SOLUTION"]
    if not isinstance(values, dict) or not values:
        raise GestepError(f"{path}: SOLUTION is not a table of values")
    for name, value in values.items():
        if not isinstance(name, str) or isinstance(value, bool) or not isinstance(value, int):
            raise GestepError(f"{path}: SOLUTION entry {name!r} = {value!r} is garbled")
    if isinstance(found["OBJECTIVE"], bool) or not isinstance(found["OBJECTIVE"], int):
        raise GestepError(f"{path}: OBJECTIVE is garbled")
    return values, found["OBJECTIVE"]


def uses_metal2(values):
    """A solution of the model that offers Metal2 jumpers names their tracks."""
    return any(name.startswith("m2j_") for name in values)


def status(path):
    """The STATUS that a solution block claims: optimal, or feasible within the solver's limits."""
    tree = ast.parse(Path(path).read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and getattr(node.targets[0], "id", "") == "STATUS":
            value = ast.literal_eval(node.value)
            if value not in ("optimal", "feasible"):
                raise GestepError(f"{path}: STATUS {value!r} is neither optimal nor feasible")
            return value
    raise GestepError(f"{path} has no STATUS in its solution block")
