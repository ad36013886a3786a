import sys

# import name: the package that make install brings
PACKAGES = {"klayout": "klayout", "ortools": "ortools", "z3": "z3-solver"}


class GestepError(Exception):
    """A user-facing failure: the message names the problem, the CLI exits 1."""


def missing_module(error):
    """One line for a missing package that make install provides, or None for any other module."""
    top = (error.name or "").split(".")[0]
    if top not in PACKAGES:
        return None
    return (f"Python module {top} (package {PACKAGES[top]}) is missing from {sys.executable}; "
            f"run make install and use build/venv/bin/python")
