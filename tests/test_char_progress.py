"""Progress lines of python -m gestep lib, from made-up runs on threads instead of ngspice."""

import io
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import pytest

from gestep import logic
from gestep.char import cli, measure, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CORNERS = spice.corners(ROOT / "signoff" / "gestep.limits.toml")
CELLS = [logic.read_cell(ROOT / "cells" / f"gestep_{name}.cdl") for name in ("inv_1", "nand2_1", "tie")]
AREAS = {cell.name: 10.0 for cell in CELLS}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy", "cin_rise",
          "cin_fall")
GROUPS = [(corner.name, cell.name) for corner in CORNERS for cell in CELLS]


def made_up(*words):
    return sum(map(ord, " ".join(words))) / 1000


class Runs:
    """Arc and leakage runs that note, as each starts, how many lines have been printed."""

    def __init__(self, printed, fail=None):
        self.printed = printed
        self.fail = fail
        self.started = []

    def start(self, cell, corner):
        self.started.append(((corner.name, cell.name), self.printed.getvalue().splitlines()))
        if (corner.name, cell.name) == self.fail:
            raise GestepError(f"{cell.name} at {corner.name}: ngspice exited with 1")

    def arc(self, job):
        cell, corner, _, pin, output, *_ = job
        self.start(cell, corner)
        value = made_up(corner.name, cell.name, pin, output)
        return {name: [[value + j for j in range(len(measure.loads(corner, cell)))] for _ in measure.slews(corner, cell)]
                for name in TABLES}

    def leakage(self, job):
        cell, corner, _, states, _ = job
        self.start(cell, corner)
        return [made_up(corner.name, cell.name, str(state)) for state in states]


class Inline:
    """A pool that runs each call as it is handed in, so that the order of runs and lines is fixed."""

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except GestepError as error:
            future.set_exception(error)
        return future


def characterise(tmp_path, monkeypatch, jobs, fail=None, executor=ThreadPoolExecutor):
    printed = io.StringIO()
    monkeypatch.setattr(sys, "stdout", printed)
    runs = Runs(printed, fail)
    out = tmp_path / f"lib{jobs}"
    try:
        written, _, _, count = cli.characterise(CORNERS, CELLS, AREAS, tmp_path, out, tmp_path / "work", jobs,
                                                executor, runs.arc, runs.leakage)
    finally:
        monkeypatch.undo()
    return runs, printed.getvalue().splitlines(), written, count


def line(group):
    return f"{group[0]} {group[1]}: done"


def test_each_line_comes_out_before_the_next_cell_starts(tmp_path, monkeypatch):
    runs, lines, _, count = characterise(tmp_path, monkeypatch, 1)
    assert lines == [line(group) for group in GROUPS]
    assert count == len(runs.started) == 12
    for group, seen in runs.started:
        assert seen == lines[:GROUPS.index(group)]


def test_first_line_before_the_last_cell_starts_on_three_workers(tmp_path, monkeypatch):
    runs, lines, _, _ = characterise(tmp_path, monkeypatch, 3, executor=Inline)
    assert lines == [line(group) for group in GROUPS]
    last = [seen for group, seen in runs.started if group == GROUPS[-1]]
    assert len(last) == 1 and line(GROUPS[0]) in last[0]


def test_three_workers_write_the_same_liberty_as_one(tmp_path, monkeypatch):
    _, lines, written, _ = characterise(tmp_path, monkeypatch, 3)
    assert sorted(lines) == sorted(line(group) for group in GROUPS)
    _, _, alone, _ = characterise(tmp_path, monkeypatch, 1)
    assert [path.name for path in written] == [f"gestep_{corner.name}.lib" for corner in CORNERS]
    assert [path.read_text() for path in written] == [path.read_text() for path in alone]


@pytest.mark.parametrize("jobs", [1, 3])
def test_failing_run_stops_the_run_with_its_error(tmp_path, monkeypatch, jobs):
    with pytest.raises(GestepError, match="gestep_nand2_1 at typ_3p30V_25C: ngspice exited with 1"):
        characterise(tmp_path, monkeypatch, jobs, fail=GROUPS[1])
    assert not (tmp_path / f"lib{jobs}").exists()


def test_failing_run_starts_no_later_cell(tmp_path, monkeypatch):
    printed = io.StringIO()
    monkeypatch.setattr(sys, "stdout", printed)
    runs = Runs(printed, GROUPS[1])
    with pytest.raises(GestepError):
        cli.characterise(CORNERS, CELLS, AREAS, tmp_path, tmp_path / "lib", tmp_path / "work", 1,
                         ThreadPoolExecutor, runs.arc, runs.leakage)
    monkeypatch.undo()
    assert [group for group, _ in runs.started] == [GROUPS[0], GROUPS[0], GROUPS[1]]
    assert printed.getvalue().splitlines() == [line(GROUPS[0])]
