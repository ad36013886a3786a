"""Tests of the klayout-pex netlist handling: capacitance per net, renaming, the device check, the runs."""

from pathlib import Path

import pytest

from gestep.char import kpex
from gestep.errors import GestepError
from gestep.netlist import read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kpex"
CELL = "gestep_buf_1"
PAIRS = {"$3": "N", "A": "A", "X": "X", "VDD": "VDD", "VSS": "VSS"}
PORTS = ["A", "X", "VDD", "VSS"]


def renamed(tmp_path, text=None, pairs=PAIRS):
    tmp_path.mkdir(parents=True, exist_ok=True)
    raw = tmp_path / "raw.spice"
    raw.write_text(text if text is not None else (CASES / "raw.spice").read_text())
    out = tmp_path / "renamed.spice"
    out.write_text(kpex.rename(raw, CELL, pairs, PORTS, "raw.spice"))
    return out


# capacitance per net

def test_capacitance_by_net_of_the_kpex_form():
    caps = kpex.net_capacitance(CASES / "raw.spice", CELL)
    assert caps["$3"] == pytest.approx(0.95e-15)
    assert caps["a"] == pytest.approx(0.35e-15)
    assert caps["vss"] == pytest.approx(0.5e-15)
    assert caps["vdd"] == pytest.approx(0.1e-15)
    assert caps["x"] == pytest.approx(0.2e-15)


def test_capacitance_by_net_of_the_magic_form():
    caps = kpex.net_capacitance(CASES / "magic.spice", CELL)
    assert caps == pytest.approx({"n": 8e-16, "a": 3e-16, "vss": 4e-16, "vdd": 0.0, "x": 1e-16})


def test_capacitor_on_one_net_counts_on_none(tmp_path):
    path = tmp_path / "self.spice"
    text = (CASES / "raw.spice").read_text()
    assert "Cext_3 VSS.P0.nSD VSS 0.1f" in text
    path.write_text(text.replace("Cext_3 VSS.P0.nSD VSS 0.1f", "Cext_3 VSS.P0.nSD VSS 100f"))
    assert kpex.net_capacitance(path, CELL)["vss"] == pytest.approx(0.5e-15)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("Cext_4 A VDD 1e-16", "Cext_4 A VDD 1e-16 extra"), "unparsed line"),
    (lambda text: text.replace("Cext_4 A VDD 1e-16", "Cext_4 A VDD lots"), "unparsed line"),
    (lambda text: text.replace("Cext_4 A VDD 1e-16", "L1 A VDD 1n"), "unparsed line"),
    (lambda text: text.replace(".ENDS gestep_buf_1", ""), "has no .ends"),
    (lambda text: text.replace("gestep_buf_1", "gestep_other_1"), "no .subckt gestep_buf_1"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Cext")),
     "0 capacitors"),
    (lambda text: "", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, change, words):
    path = tmp_path / "bad.spice"
    path.write_text(change((CASES / "raw.spice").read_text()))
    with pytest.raises(GestepError, match=words):
        kpex.net_capacitance(path, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(GestepError, match="no netlist"):
        kpex.net_capacitance(tmp_path / "none.spice", CELL)


# renaming

def test_rename_takes_schematic_names_and_port_order(tmp_path):
    lines = renamed(tmp_path).read_text().splitlines()
    assert lines[0].startswith("* gestep_buf_1, extracted by klayout-pex")
    assert lines[1] == ".subckt gestep_buf_1 A X VDD VSS"
    assert "X$2 N.P0.pSD A.P1.GatPoly VDD VDD sg13_hv_pmos w=7.4e-07 l=4.5e-07 pre_layout=0" in lines
    assert "Cext_5 X.$1.Metal1 N.P1.GatPoly 2e-16" in lines
    assert not [line for line in lines if "$3" in line.split()[1:]]


def test_rename_keeps_a_given_pre_layout(tmp_path):
    text = (CASES / "raw.spice").read_text().replace("l=4.5e-07\nX$3", "l=4.5e-07 pre_layout=1\nX$3")
    lines = renamed(tmp_path, text).read_text().splitlines()
    device = next(line for line in lines if line.startswith("X$3 "))
    assert device.startswith("X$3 VDD.P0.pSD") and device.endswith("pre_layout=1")


def test_devices_come_out_in_one_order_whatever_order_kpex_wrote(tmp_path):
    text = (CASES / "raw.spice").read_text()
    # X$2 to X$5 stand on one line each, X$1 has a continuation line
    devices = [line for line in text.splitlines() if line.startswith("X$")][1:]
    capacitors = [line for line in text.splitlines() if line.startswith("Cext")]
    swapped = text.replace("\n".join(devices), "\n".join(reversed(devices)))
    swapped = swapped.replace("\n".join(capacitors), "\n".join(reversed(capacitors)))
    assert swapped.count("\n") == text.count("\n") and swapped.index("Cext_5") < swapped.index("Cext_1")
    first = renamed(tmp_path / "a", text).read_text()
    second = renamed(tmp_path / "b", swapped).read_text()
    assert first.split("\n", 1)[1] == second.split("\n", 1)[1]


def test_unpaired_net_fails(tmp_path):
    pairs = {key: value for key, value in PAIRS.items() if key != "$3"}
    with pytest.raises(GestepError, match="net \\$3, which LVS did not pair"):
        renamed(tmp_path, pairs=pairs)


def test_other_ports_fail(tmp_path):
    text = (CASES / "raw.spice").read_text().replace(".SUBCKT gestep_buf_1 VDD A X VSS",
                                                     ".SUBCKT gestep_buf_1 VDD A X")
    with pytest.raises(GestepError, match="not those of the schematic"):
        renamed(tmp_path, text)


# devices against the schematic

def test_fingers_join_into_the_schematic_device(tmp_path):
    assert kpex.check_devices(renamed(tmp_path), CELL, read_cdl(CASES / "gestep_buf_1.cdl")) == 5


@pytest.mark.parametrize("old, new, words", [
    ("X$4 X \\$3.P0.GatPoly VSS VSS", "X$4 X A VSS VSS", "extra"),
    ("X$5 X \\$3.P1.GatPoly VDD VDD sg13_hv_pmos w=1.48e-06", "X$5 X \\$3.P1.GatPoly VDD VDD sg13_hv_pmos w=1.2e-06",
     "other width"),
    ("X$3 \\$3.P0.pSD A.P1.GatPoly VDD VDD sg13_hv_pmos w=7.4e-07 l=4.5e-07\n", "", "other width"),
    ("l=4.5e-07\nX$3", "\nX$3", "gives no w or l"),
])
def test_device_mismatch_fails(tmp_path, old, new, words):
    text = (CASES / "raw.spice").read_text()
    assert old in text
    with pytest.raises(GestepError, match=words):
        kpex.check_devices(renamed(tmp_path, text.replace(old, new)), CELL, read_cdl(CASES / "gestep_buf_1.cdl"))


# the LVS database and the runs

def test_missing_lvsdb_fails(tmp_path):
    with pytest.raises(GestepError, match="cannot be read"):
        kpex.net_pairs(tmp_path / "none.lvsdb.gz", CELL)


def test_garbled_lvsdb_fails(tmp_path):
    path = tmp_path / "bad.lvsdb"
    path.write_text("#%lvsdb-klayout\nthis is not a database (\n")
    with pytest.raises(GestepError):
        kpex.net_pairs(path, CELL)


def test_missing_kpex_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("KPEX", str(tmp_path / "kpex"))
    with pytest.raises(GestepError, match="no kpex at"):
        kpex.executable()


def fake_kpex(tmp_path, monkeypatch, body):
    script = tmp_path / "kpex"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("KPEX", str(script))


def test_kpex_crash_fails(tmp_path, monkeypatch):
    fake_kpex(tmp_path, monkeypatch, "echo broken >&2\nexit 3\n")
    with pytest.raises(GestepError, match="exited with 3"):
        kpex.run_kpex(CELL, tmp_path / "a.gds", CASES / "gestep_buf_1.cdl", tmp_path / "run")


def test_kpex_without_netlist_fails(tmp_path, monkeypatch):
    # exits 0 and leaves an empty netlist, as a kpex that found no shapes might
    folder = tmp_path / "run" / f"{CELL}__{CELL}"
    fake_kpex(tmp_path, monkeypatch, f"mkdir -p {folder}\n: > {folder}/{CELL}_k25d_pex_netlist.spice\n"
                                     f"echo x > {folder}/{CELL}.lvsdb.gz\n")
    with pytest.raises(GestepError, match="wrote no gestep_buf_1_k25d_pex_netlist.spice"):
        kpex.run_kpex(CELL, tmp_path / "a.gds", CASES / "gestep_buf_1.cdl", tmp_path / "run")


def test_shifters_are_the_cells_with_vddl():
    assert kpex.shifters(ROOT / "cells") == [path.stem[len("gestep_"):]
                                             for path in sorted((ROOT / "cells").glob("gestep_ls_*.cdl"))]
    assert "ls_wilson_1" in kpex.shifters(ROOT / "cells")


def test_capacitance_by_pair_of_nets():
    pairs = kpex.pair_capacitance(CASES / "raw.spice", CELL)
    assert pairs == pytest.approx({("$3", "vss"): 0.5e-15, ("$3", "a"): 0.25e-15, ("a", "vdd"): 1e-16,
                                   ("$3", "x"): 2e-16})
