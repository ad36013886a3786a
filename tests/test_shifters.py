"""Tests of the shifter report's own code: loads, energy, differences, failing benches and netlists."""

import math
from pathlib import Path

import klayout.db as db
import pytest

from gestep.char import levelup, shifters, spice
from gestep.errors import GestepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = {corner.name: corner for corner in spice.corners(ROOT / "signoff" / "gestep.limits.toml")}
TYP = CORNERS["typ_3p30V_25C"]
CELL = "gestep_ls_wilson_1"
LIBERTY = ROOT / "lib" / "typ_3p30V_25C" / "gestep_typ_3p30V_25C.lib"


# loads

def test_load_sets_the_one_cload_line():
    text = "* t\nxdut a x vddl vdd vss cell\ncload x vss 5f\n.end\n"
    assert "cload x vss 20f" in shifters.with_load(text, 20e-15, "t.sp").splitlines()


@pytest.mark.parametrize("text, count", [
    ("* t\nxdut a x vddl vdd vss cell\n.end\n", 0),
    ("* t\ncload x vss 5f\ncload2 x vss 5f\n.end\n", 2),
])
def test_bench_without_one_cload_fails(text, count):
    with pytest.raises(GestepError, match=f"{count} cload lines"):
        shifters.with_load(text, 20e-15, "t.sp")


def test_every_shifter_bench_has_one_cload():
    for kind in shifters.LOADED:
        path = shifters.benches("ls_wilson_1")[kind]
        assert "cload x vss 20f" in shifters.with_load(path.read_text(), 20e-15, path)


def test_missing_bench_fails():
    with pytest.raises(GestepError, match="no edges bench"):
        shifters.benches("ls_nobench_1")


def test_missing_off_bench_fails(tmp_path):
    for kind in ("edges", "static", "minvddl"):
        (tmp_path / f"ls_case_{kind}.sp").write_text(shifters.benches("ls_wilson_1")[kind].read_text())
    with pytest.raises(GestepError, match=r"^ls_case_1 has no off bench \S+ls_case_off\.sp$"):
        shifters.benches("ls_case_1", tmp_path)


# off figure

def test_off_figure_from_a_log():
    names = levelup.figure_names(shifters.benches("ls_wilson_1")["off"].read_text())
    values = levelup.figures((CASES / "shifters" / "off.txt").read_text(), names, "run.sp")
    assert values["x_max_v"] == pytest.approx(2.15e-3)


def test_off_bench_runs_on_the_kit_without_a_load(tmp_path):
    # nothing pulls the kit's latch with VDDL off, so the .op started from X = 1 stays there
    path = shifters.benches("ls_wilson_1")["off"]
    run = shifters.Run(CELL, TYP, "kit", "off", None, tmp_path / "off")
    shifters.simulate(run, path.read_text(), None)
    assert run.values["x_from_low_v"] < 0.1
    assert run.values["x_max_v"] == run.values["x_from_high_v"] > 3.0


# areas

def test_area_from_a_case_lef():
    assert shifters.cell_area(CASES / "shifters", "gestep_ls_case_1") == pytest.approx(12.48 * 5.04)


@pytest.mark.parametrize("cell, words", [
    ("gestep_ls_garbled_1", "gestep_ls_garbled_1.lef has no SIZE"),
    ("gestep_ls_none_1", "no LEF .*gestep_ls_none_1.lef"),
])
def test_garbled_or_missing_lef_fails(cell, words):
    with pytest.raises(GestepError, match=words):
        shifters.cell_area(CASES / "shifters", cell)


def test_kit_area_from_the_kit_gds():
    width, height = shifters.kit_extent()
    assert (width, height) == (pytest.approx(4.75), pytest.approx(20.04))
    assert shifters.fmt(width * height, "um2") == "95.2"


def test_kit_gds_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sg13g2_Other")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "io.gds"
    layout.write(str(path))
    with pytest.raises(GestepError, match="io.gds has no cell sg13g2_LevelUp"):
        shifters.kit_extent(path)
    with pytest.raises(GestepError, match="kit file missing"):
        shifters.kit_extent(tmp_path / "none.gds")


# side by side

def side_study(cell, base, area):
    """A made-up study: Magic gives BASE, klayout-pex BASE + 1 and the kit BASE + 2, 5 more into 20 fF."""
    figures = {}
    for figure in shifters.FIGURES:
        for load in shifters.LOADS if figure.loaded else [None]:
            for offset, source in enumerate(["magic", "kpex", "kit"]):
                figures[(TYP.name, source, figure.name, load)] = base + offset + (5 if load == 20e-15 else 0)
    return shifters.Study(cell, None, [], [TYP], ["magic", "kpex", "kit"], {}, figures, {}, {}, Path("work"),
                          area=area)


def table_rows(lines):
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_table_of_two_cells_in_both_orders(order):
    studies = [side_study("gestep_ls_wilson_1", 300.0, 128.2), side_study("gestep_ls_xlatch_1", 200.0, 64.51)]
    first, second = (studies[index] for index in order)
    rows = table_rows(shifters.side_table([first, second], TYP, 4.75 * 20.04))
    header, body = rows[0], {(row[0], row[1]): row[3:] for row in rows[1:]}
    assert header == ["figure", "load", "bench", f"{first.cell}, Magic", f"{first.cell}, klayout-pex",
                      f"{second.cell}, Magic", f"{second.cell}, klayout-pex", "sg13g2_LevelUp"]
    assert len(rows) == 1 + len(shifters.SIDE_ROWS)

    one, two = (300, 200) if order == (0, 1) else (200, 300)
    assert body[("rise delay (ps)", "5 fF")] == [f"{one}", f"{one + 1}", f"{two}", f"{two + 1}", f"{one + 2}"]
    assert body[("fall transition (ps)", "20 fF")] == [f"{one + 5}", f"{one + 6}", f"{two + 5}", f"{two + 6}",
                                                       f"{one + 7}"]
    assert body[("lowest VDDL (V)", "5 fF")] == [f"{one}.000", f"{one + 1}.000", f"{two}.000", f"{two + 1}.000",
                                                 f"{one + 2}.000"]
    assert ("lowest VDDL (V)", "20 fF") not in body
    assert body[("X with VDDL off (V)", "")][-1] == f"{one + 2}.000"
    areas = ["128.2", "128.2", "64.5", "64.5"] if order == (0, 1) else ["64.5", "64.5", "128.2", "128.2"]
    assert body[("area (um2)", "")] == areas + ["95.2"]


def test_side_report_names_the_kit_decks():
    studies = [side_study("gestep_ls_xlatch_1", 200.0, 64.51), side_study("gestep_ls_wilson_1", 300.0, 128.2)]
    text = " ".join(shifters.side_report(studies, (4.75, 20.04)))
    assert "The shifters side by side" in text
    assert "``sg13g2_LevelUp`` column runs the decks of ``gestep_ls_xlatch_1``" in text
    assert "4.75 by 20.04 um" in text


# energy

def test_toggle_energy_by_hand():
    # 500 fJ a cycle; 5 fF at 3.3 V is 54.45 fJ; 10 nA from VDD for 100 ns is 3.3 fJ, 2 nA from VDDL 0.24 fJ
    edges = {"energy_fj": 500.0, "load_ff": 5.0, "a_low_ns": 100.0, "a_high_ns": 100.0}
    static = {"idd_a0_pa": 1e4, "iddl_a0_pa": 0.0, "idd_a1_pa": 0.0, "iddl_a1_pa": 2e3}
    assert shifters.toggle_energy(edges, static, TYP) == pytest.approx((500 - 54.45 - 3.3 - 0.24) / 2)


def test_toggle_energy_takes_each_state_for_its_own_time():
    static = {"idd_a0_pa": 1e6, "iddl_a0_pa": 0.0, "idd_a1_pa": 0.0, "iddl_a1_pa": 0.0}
    short = {"energy_fj": 100.0, "load_ff": 0.0, "a_low_ns": 10.0, "a_high_ns": 190.0}
    long = dict(short, a_low_ns=190.0, a_high_ns=10.0)
    # 1 uA at 3.3 V: 33 fJ over 10 ns and 627 fJ over 190 ns
    assert shifters.toggle_energy(short, static, TYP) == pytest.approx((100 - 33) / 2)
    assert shifters.toggle_energy(long, static, TYP) == pytest.approx((100 - 627) / 2)


def test_liberty_energy_of_the_shifter():
    mean, (rise, fall) = shifters.liberty_energy(LIBERTY, CELL, 0.1, 0.005)
    assert rise == pytest.approx(150.492) and fall == pytest.approx(269.419)
    assert mean == pytest.approx((150.492 + 269.419) / 2)


@pytest.mark.parametrize("cell, slew, load, words", [
    ("gestep_none_1", 0.1, 0.005, "no cell gestep_none_1"),
    (CELL, 0.15, 0.005, "no point at 0.15 ns"),
    (CELL, 0.1, 0.03, "no point at 0.1 ns and 0.03 pF"),
    ("gestep_tie", 0.1, 0.005, "0 internal_power groups"),
])
def test_liberty_energy_without_its_point_fails(cell, slew, load, words):
    with pytest.raises(GestepError, match=words):
        shifters.liberty_energy(LIBERTY, cell, slew, load)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(GestepError, match="no Liberty file"):
        shifters.liberty_energy(tmp_path / "none.lib", CELL, 0.1, 0.005)


# differences

def test_difference_in_both_orders():
    assert shifters.difference(100.0, 115.0) == pytest.approx(0.15)
    assert shifters.difference(115.0, 100.0) == pytest.approx(-15 / 115)
    assert shifters.difference(0.0, 0.0) == 0.0
    assert shifters.difference(0.0, 1.0) == math.inf
    assert shifters.difference(-2.0, -1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("entries", [
    [("a", 0.10), ("b", -0.20), ("c", 0.05)],
    [("c", 0.05), ("b", -0.20), ("a", 0.10)],
])
def test_largest_in_both_orders(entries):
    assert shifters.largest(entries) == ("b", -0.20)


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(GestepError, match="no difference"):
        shifters.largest([])
    with pytest.raises(GestepError, match="not a number"):
        shifters.largest([("a", 0.1), ("b", math.nan)])


def fake_study(kpex_rise):
    figures = {}
    for figure in shifters.FIGURES:
        for load in shifters.LOADS if figure.loaded else [None]:
            for source in shifters.EXTRACTIONS:
                figures[(TYP.name, source, figure.name, load)] = 100.0
    figures[(TYP.name, "kpex", "rise_delay_ps", shifters.LOADS[0])] = kpex_rise
    return shifters.Study(CELL, None, [], [TYP], list(shifters.EXTRACTIONS), {}, figures,
                          {"magic": {}, "kpex": {}}, {}, Path("work"))


@pytest.mark.parametrize("kpex_rise, rows", [
    (115.1, [f"plan:kpex:{CELL}:typ_3p30V_25C:rise_delay_ps_5fF"]),
    (84.9, [f"plan:kpex:{CELL}:typ_3p30V_25C:rise_delay_ps_5fF"]),
    (114.9, []),
    (85.1, []),
])
def test_pending_rows_just_past_the_bound(kpex_rise, rows):
    assert shifters.pending_rows([fake_study(kpex_rise)]) == rows


def test_vddl_off_state_is_not_compared_between_extractions():
    study = fake_study(100.0)
    study.figures[(TYP.name, "magic", "x_max_v", None)] = 1e-10
    study.figures[(TYP.name, "kpex", "x_max_v", None)] = 3e-10
    assert shifters.pending_rows([study]) == []
    assert all(key[1].name != "x_max_v" for key, _ in shifters.comparisons(study))


# benches that fail

def never_flips(tmp_path):
    """A stand-in for the shifter whose output never leaves ground."""
    path = tmp_path / "never.spice"
    path.write_text(f"* a shifter that never flips, for the tests\n.subckt {CELL} A X VDDL VDD VSS\n"
                    "R1 X VSS 1k\nC1 A VSS 1f\nR2 VDD VSS 1meg\nR3 VDDL VSS 1meg\n.ends\n")
    return path


@pytest.mark.parametrize("kind, words", [("edges", "out of interval"), ("minvddl", "does not follow A")])
def test_bench_that_never_flips_fails(tmp_path, kind, words):
    path = shifters.benches("ls_wilson_1")[kind]
    run = shifters.Run(CELL, TYP, "magic", kind, 5e-15, tmp_path / kind)
    with pytest.raises(GestepError, match=words):
        shifters.simulate(run, path.read_text(), never_flips(tmp_path))
    assert run.values == {}


def test_study_with_garbled_netlist_fails(tmp_path):
    folder = tmp_path / "magic"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(f".subckt {CELL} A X VDDL VDD VSS\nthis is no element\n.ends\n")
    with pytest.raises(GestepError, match="unparsed line"):
        shifters.study("ls_wilson_1", ROOT / "cells", {"magic": folder}, [TYP], ["magic"], tmp_path / "work", 1)


def test_study_with_missing_netlist_fails(tmp_path):
    with pytest.raises(GestepError, match="no netlist"):
        shifters.study("ls_wilson_1", ROOT / "cells", {"kpex": tmp_path}, [TYP], ["kpex"], tmp_path / "work", 1)


@pytest.mark.parametrize("magic, other, listed", [
    (1.0, 1.151, True),
    (1.0, 1.149, False),
    (1.0, 0.849, True),
    (1.0, 0.851, False),
    (0.0, 0.1, True),
])
def test_wiring_just_past_the_bound(magic, other, listed):
    study = fake_study(100.0)
    study.capacitance = {"magic": {"mout": magic * 1e-15, "x": 2e-15}, "kpex": {"mout": other * 1e-15, "x": 2e-15}}
    assert [net for net, _ in shifters.wiring_beyond(study)] == (["mout"] if listed else [])
    assert (f"plan:kpex:{CELL}:wiring" in shifters.pending_rows([study])) == listed


def test_liberty_input_capacitance_of_the_shifter():
    assert shifters.liberty_input_capacitance(LIBERTY, CELL) == {"A": pytest.approx(12.5441)}


def test_liberty_input_without_capacitance_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text(LIBERTY.read_text().replace("capacitance : 0.0125441;", ""))
    with pytest.raises(GestepError, match="pin A has no capacitance"):
        shifters.liberty_input_capacitance(path, CELL)


@pytest.mark.parametrize("magic, other", [
    ({("a", "b"): 1.0, ("b", "c"): 2.0, ("a", "c"): 3.0}, {("a", "b"): 0.5, ("b", "c"): 2.1, ("a", "c"): 2.0}),
    ({("a", "c"): 3.0, ("b", "c"): 2.0, ("a", "b"): 1.0}, {("a", "c"): 2.0, ("b", "c"): 2.1, ("a", "b"): 0.5}),
])
def test_largest_pairs_in_both_orders(magic, other):
    study = fake_study(100.0)
    study.pairs = {"magic": magic, "kpex": other}
    assert [key for key, _, _ in shifters.largest_pairs(study, 2)] == [("a", "c"), ("a", "b")]


def test_pending_list_holds_each_difference(tmp_path):
    row = f"plan:kpex:{CELL}:wiring"
    path = tmp_path / "pending"
    path.write_text(f"# list\n{row}  the reason\nplan:kpex:gestep_other_1:wiring  another cell\n")
    shifters.check_pending([row], path, [CELL])
    with pytest.raises(GestepError, match=f"lacks plan:kpex:{CELL}:typ"):
        shifters.check_pending([row, f"plan:kpex:{CELL}:typ_3p30V_25C:idd_a0_pa"], path, [CELL])
    with pytest.raises(GestepError, match="no longer differs"):
        shifters.check_pending([], path, [CELL])
    with pytest.raises(GestepError, match="no pending list"):
        shifters.check_pending([row], tmp_path / "none", [CELL])


def test_explanation_names_the_nets_of_the_edge():
    from gestep.char import sizing
    from gestep.netlist import read_cdl
    study = fake_study(130.0)
    study.chains = sizing.read_chains(read_cdl(ROOT / "cells" / f"{CELL}.cdl"))
    study.capacitance = {"magic": {"mout": 4.3e-15, "x": 3.4e-15}, "kpex": {"mout": 2.9e-15, "x": 2.7e-15}}
    rise = next(figure for figure in shifters.FIGURES if figure.name == "rise_delay_ps")
    text = shifters.explanation(study, (TYP.name, rise, 5e-15), 0.30)
    assert "rise delay at ``typ_3p30V_25C`` into 5 fF: klayout-pex gives +30 % against Magic." in text
    assert "MOUT 2.90 fF against 4.30 fF; X 2.70 fF against 3.40 fF" in text
    static = next(figure for figure in shifters.FIGURES if figure.name == "idd_a0_pa")
    assert "wiring" not in shifters.explanation(study, (TYP.name, static, None), 0.5)


def test_percent_of_a_difference_that_rounds_to_zero_has_no_sign():
    assert shifters.percent(-0.004) == "+0 %"
    assert shifters.percent(0.004) == "+0 %"
    assert shifters.percent(-0.006) == "-1 %"
    assert shifters.percent(0.006) == "+1 %"
    assert shifters.percent(-0.15) == "-15 %"
    assert shifters.percent(math.inf) == "inf"
