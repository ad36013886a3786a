"""ngspice decks and runs for the characteriser, with the kit's hv models."""

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, field
from pathlib import Path

from gestep import rules
from gestep.errors import GestepError

LIMITS = Path("signoff/gestep.limits.toml")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
# a run that never ends is a failure, not a pass; no deck of ours comes near this
RUN_LIMIT_SECONDS = 3600


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


def read_table(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise GestepError(f"no corner table {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise GestepError(f"{path} is garbled: {error}") from None


def corner_entries(path):
    """The [[corner]] tables of a file and of the files it includes, merged by name as signoff merges them."""
    data = read_table(path)
    included = data.get("include", [])
    entries = {}
    for other in [included] if isinstance(included, str) else included:
        for entry in corner_entries(other):
            entries[entry.get("name")] = dict(entry)
    for entry in data.get("corner", []):
        entries.setdefault(entry.get("name"), {}).update(entry)
    return list(entries.values())


def corners(path=LIMITS):
    out = []
    for entry in corner_entries(path):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise GestepError(f"{path}: corner {entry.get('name', '?')} is incomplete: {error}") from None
        if corner.process not in PROCESSES:
            raise GestepError(f"{path}: corner {corner.name} has process {corner.process!r}")
        out.append(corner)
    if not out:
        raise GestepError(f"{path} has no [[corner]]")
    return out


def pdk_root():
    root = rules.kit_root().parent
    if not (root / MODELS).exists():
        raise GestepError(f"the kit's hv models are not under PDK_ROOT={root}: no {MODELS}")
    return root


def workers():
    """The CPUs this process may run on, which a container or taskset can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def ready():
    """Stops a run that could not simulate anything, before it makes a deck."""
    pdk_root()
    if shutil.which("ngspice") is None:
        raise GestepError("ngspice is not on PATH")


def header(title, corner, netlist):
    root = pdk_root()
    return "\n".join([
        f"* {title}",
        f".lib {root / MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *(f".param {key}={value:g}" for key, value in corner.params.items()),
        f".include {Path(netlist).resolve()}",
        "",
    ])


def spiceinit():
    root = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
                     + [f"osdi {root / name}" for name in OSDI]) + "\n"


def execute(deck, folder, name="deck"):
    """Run one deck in its own folder; return ngspice's log, or fail on any error it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_SECONDS, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GestepError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GestepError(f"{path}: ngspice did not finish") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise GestepError(f"{path}: ngspice exited with {done.returncode}; see {name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise GestepError(f"{path}: {errors[0].strip()}")
    return log


def run(deck, folder, name="deck"):
    """Run one deck in its own folder; return the RESULT values by name."""
    path = Path(folder) / f"{name}.sp"
    values = {}
    for line in execute(deck, folder, name).splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        key, text = match.groups()
        try:
            values[key] = float(text)
        except ValueError:
            raise GestepError(f"{path}: measurement {key} failed ({text})") from None
    return values


def run_groups(pool, groups, slots, finished):
    """Every call of every group, [(key, [(function, *arguments)])], in order: {key: results}.

    finished(key, results) is called as a group's last call ends. No more than slots calls are handed to the
    pool at a time, so that a group's line is printed before the groups far behind it start and the first
    failure leaves nothing queued.
    """
    calls = [(key, index, call) for key, group in groups for index, call in enumerate(group)]
    results = {key: [None] * len(group) for key, group in groups}
    left = {key: len(group) for key, group in groups}
    running = {}
    position = 0
    while position < len(calls) or running:
        while position < len(calls) and len(running) < slots:
            key, index, call = calls[position]
            running[pool.submit(*call)] = (position, key, index)
            position += 1
        done, _ = wait(running, return_when=FIRST_COMPLETED)
        for future in sorted(done, key=lambda future: running[future][0]):
            _, key, index = running.pop(future)
            results[key][index] = future.result()
            left[key] -= 1
            if not left[key]:
                finished(key, results[key])
    return results
