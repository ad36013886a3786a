"""Progress lines of the standby study, from made-up sweeps on threads instead of ngspice."""

import io
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from gestep import logic
from gestep.char import standby
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CELLS = [logic.read_cell(ROOT / "cells" / f"gestep_{name}.cdl") for name in ("inv_1", "nand2_1")]
PROCESSES = ["tt", "ss"]
TEMPS = [25, 125]
VDDS = [Decimal("0.5"), Decimal("0.55"), Decimal("0.6")]
SWEEPS = [(cell.name, process, temp) for cell in CELLS for process in PROCESSES for temp in TEMPS]

# lowest passing supply of each made-up sweep; None passes nowhere
LOWEST = {("gestep_inv_1", "tt", 25): 0.55, ("gestep_inv_1", "ss", 125): None}


class Runs:
    """Arc runs that note, as each starts, the lines printed so far."""

    def __init__(self, printed, fail=None):
        self.printed = printed
        self.fail = fail
        self.started = []

    def __call__(self, cell, arc, process, temp, vdds, netlist, folder):
        key = (cell.name, process, temp)
        self.started.append((key, arc.label(), self.printed.getvalue().splitlines()))
        if key == self.fail:
            raise GestepError(f"{folder / 'sweep.sp'}: ngspice exited with 1")
        bottom = LOWEST.get(key, 0.6)
        points = []
        for vdd in vdds:
            vdd = float(vdd)
            passes = bottom is not None and vdd >= bottom
            points.append(standby.Point(vdd, 0.4 * vdd, 0.4 * vdd, 1e-8 if passes else 1e-5, 1e-8))
        return points


def sweep(tmp_path, monkeypatch, jobs, finished, fail=None):
    for cell in CELLS:
        (tmp_path / f"{cell.name}.spice").write_text(f"* {cell.name}\n")
    printed = io.StringIO()
    monkeypatch.setattr(sys, "stdout", printed)
    runs = Runs(printed, fail)
    try:
        sweeps = standby.sweep_all(CELLS, tmp_path, tmp_path / "work", jobs, PROCESSES, TEMPS, VDDS, finished,
                                   runs)
    finally:
        monkeypatch.undo()
    return runs, printed.getvalue().splitlines(), sweeps


def swept_line(key):
    bottom = LOWEST.get(key, 0.6)
    found = f"lowest supply {bottom:g} V" if bottom else "no passing supply up to 3.3 V"
    return f"sweep {key[0]} {key[1]} {key[2]} C: {found}"


def test_a_sweep_line_as_each_sweep_ends(tmp_path, monkeypatch):
    runs, lines, _ = sweep(tmp_path, monkeypatch, 1, standby.swept)
    assert lines == [swept_line(key) for key in SWEEPS]
    assert lines[0] == "sweep gestep_inv_1 tt 25 C: lowest supply 0.55 V"
    assert "sweep gestep_inv_1 ss 125 C: no passing supply up to 3.3 V" in lines

    # nand2_1 has two arcs, so eight sweeps take twelve runs
    assert len(runs.started) == 12
    for key, _, seen in runs.started:
        assert seen == lines[:SWEEPS.index(key)]


def test_check_lines_on_three_workers(tmp_path, monkeypatch):
    runs, lines, sweeps = sweep(tmp_path, monkeypatch, 3, standby.checked)
    assert sorted(lines) == sorted(f"check {key[0]} {key[1]} {key[2]} C: done" for key in SWEEPS)
    assert len(runs.started) == 12

    # arcs keep their order whatever order the runs end in
    assert [list(item.points) for item in sweeps] == [[arc.label() for arc in item.arcs] for item in sweeps]
    assert [(item.cell, item.process, item.temp) for item in sweeps] == SWEEPS


def test_sweeps_without_a_listener_print_nothing(tmp_path, monkeypatch):
    _, lines, sweeps = sweep(tmp_path, monkeypatch, 2, None)
    assert lines == [] and len(sweeps) == len(SWEEPS)


@pytest.mark.parametrize("jobs", [1, 3])
def test_failing_run_stops_the_sweeps_with_its_error(tmp_path, monkeypatch, jobs):
    with pytest.raises(GestepError, match=r"gestep_inv_1/ss_25/arc0/sweep.sp: ngspice exited with 1"):
        sweep(tmp_path, monkeypatch, jobs, standby.swept, fail=SWEEPS[2])


def test_failing_run_starts_no_later_sweep(tmp_path, monkeypatch):
    for cell in CELLS:
        (tmp_path / f"{cell.name}.spice").write_text(f"* {cell.name}\n")
    printed = io.StringIO()
    monkeypatch.setattr(sys, "stdout", printed)
    runs = Runs(printed, SWEEPS[2])
    with pytest.raises(GestepError):
        standby.sweep_all(CELLS, tmp_path, tmp_path / "work", 1, PROCESSES, TEMPS, VDDS, standby.swept, runs)
    monkeypatch.undo()
    assert [key for key, _, _ in runs.started] == SWEEPS[:3]
    assert printed.getvalue().splitlines() == [swept_line(key) for key in SWEEPS[:2]]
