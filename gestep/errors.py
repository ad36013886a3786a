class GestepError(Exception):
    """A user-facing failure: the message names the problem, the CLI exits 1."""
