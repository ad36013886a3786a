"""Tests of the gestep_ls_wilson_1 bench decks, run in plain ngspice on behavioural stub cells."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
HEADER = """* stub run of {bench}
.param vdd=3.3 vddl=1.2
.temp 25
{extra}
.include {stub}
"""


# helpers

def run_bench(tmp_path, bench, stub, extra=""):
    """Runs one deck on one stub; returns the exit code, the figures by name and the error lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = HEADER.format(bench=bench, extra=extra, stub=STUBS / f"{stub}.sp") + (BENCHES / f"{bench}.sp").read_text()
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(log)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            pytest.fail(f"unparsed figure line in {bench}: {line!r}")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    return done.returncode, figures, errors


def one(figures, name):
    assert len(figures.get(name, [])) == 1, figures
    return figures[name][0]


def ran_cleanly(code, errors):
    assert code == 0 and not errors, errors


# settled current

@pytest.mark.parametrize("stub, totals", [
    ("static_a0_worse", (35, 12)),
    ("static_a1_worse", (8, 47)),
])
def test_static_takes_the_worse_state(tmp_path, stub, totals):
    code, figures, errors = run_bench(tmp_path, "ls_wilson_static", stub)
    ran_cleanly(code, errors)
    assert one(figures, "idd_a0_pa") + one(figures, "iddl_a0_pa") == pytest.approx(totals[0], rel=1e-3)
    assert one(figures, "idd_a1_pa") + one(figures, "iddl_a1_pa") == pytest.approx(totals[1], rel=1e-3)
    assert one(figures, "idd_max_pa") == pytest.approx(max(totals), rel=1e-3)


# VDDL off

@pytest.mark.parametrize("stub, from_low, from_high", [
    ("off_latch_x", 0.2, 2.9),
    ("off_latch_mout", 2.0, 0.45),
    ("off_low", 0.05, 0.05),
])
def test_off_takes_the_higher_state(tmp_path, stub, from_low, from_high):
    code, figures, errors = run_bench(tmp_path, "ls_wilson_off", stub)
    ran_cleanly(code, errors)
    assert one(figures, "x_from_low_v") == pytest.approx(from_low, abs=1e-3)
    assert one(figures, "x_from_high_v") == pytest.approx(from_high, abs=1e-3)
    assert one(figures, "x_max_v") == pytest.approx(max(from_low, from_high), abs=1e-3)


# power-up

@pytest.mark.parametrize("stub, fast_higher", [("powerup_fast_high", True), ("powerup_slow_high", False)])
def test_powerup_takes_the_higher_end(tmp_path, stub, fast_higher):
    code, figures, errors = run_bench(tmp_path, "ls_wilson_powerup", stub)
    ran_cleanly(code, errors)
    fast, slow = one(figures, "x_fast_end_v"), one(figures, "x_slow_end_v")
    assert (fast > slow + 0.5) if fast_higher else (slow > fast + 0.5), figures
    assert one(figures, "x_end_v") == pytest.approx(max(fast, slow), abs=1e-4)


# lowest VDDL

@pytest.mark.parametrize("threshold, low, high", [(0.555, 0.555, 0.565), (1.195, 1.195, 1.2)])
def test_minvddl_brackets_the_threshold(tmp_path, threshold, low, high):
    code, figures, errors = run_bench(tmp_path, "ls_wilson_minvddl", "minvddl_threshold",
                                      f".param threshold={threshold}")
    ran_cleanly(code, errors)
    assert low < one(figures, "vddl_min_v") <= high


@pytest.mark.parametrize("glitch, low, high", [(0.705, 0.705, 0.715), (0.56, 0.56, 0.57)])
def test_minvddl_takes_a_dip_for_a_failure(tmp_path, glitch, low, high):
    code, figures, errors = run_bench(tmp_path, "ls_wilson_minvddl", "minvddl_glitch",
                                      f".param threshold=0.555 glitch={glitch}")
    ran_cleanly(code, errors)
    assert low < one(figures, "vddl_min_v") <= high


@pytest.mark.parametrize("stub, threshold, words", [
    ("minvddl_never", None, "does not follow A at the corner's own VDDL"),
    ("minvddl_threshold", 1.205, "does not follow A at the corner's own VDDL"),
    ("minvddl_threshold", 0.19, "follows A even at 0.2 V"),
])
def test_minvddl_refuses_a_figure_outside_its_range(tmp_path, stub, threshold, words):
    extra = "" if threshold is None else f".param threshold={threshold}"
    code, figures, errors = run_bench(tmp_path, "ls_wilson_minvddl", stub, extra)
    assert "vddl_min_v" not in figures
    assert len(errors) == 1 and words in errors[0], errors


# broken cells

@pytest.mark.parametrize("stub, bench", [
    ("missing_port", "ls_wilson_static"),
    ("garbled", "ls_wilson_static"),
    ("no_mout", "ls_wilson_off"),
])
def test_broken_stub_fails(tmp_path, stub, bench):
    code, figures, errors = run_bench(tmp_path, bench, stub)
    assert errors, (tmp_path / "run.log").read_text()
    assert not figures
