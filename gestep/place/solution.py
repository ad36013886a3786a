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
