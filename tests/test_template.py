import math

import pytest

from gestep import rules, template
from gestep.errors import GestepError

# design choices of the template, in nm
SITE = 480
PITCH = 420
TRACKS = 12
RAIL = 440


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def t(table):
    return template.check(template.derive(table))


def rule(table, name):
    """A rule value in nm, which must lie on the 5 nm grid."""
    value = table[name] * 1000
    assert value == pytest.approx(round(value)) and round(value) % 5 == 0, name
    return round(value)


def half_up_to_grid(value):
    return math.ceil(value / 2 / 5) * 5


def broken(error):
    message = str(error)
    prefix = "row template breaks: "
    assert message.startswith(prefix), message
    return message[len(prefix):].split("; ")


# derivations from the rule table

def test_site_and_row(t):
    assert t.site_width == SITE
    assert t.track_pitch == PITCH
    assert t.rail_width == RAIL
    assert t.row_height == TRACKS * PITCH == 5040


def test_tracks(t):
    assert [t.track_y(k) for k in (0, 5, 6, 7, 12)] == [0, 2100, 2520, 2940, 5040]
    assert t.m2_offset == SITE // 2 == 240
    assert [t.m2_track_x(k) for k in range(3)] == [240, 720, 1200]


def test_first_signal_track(table, t):
    pad = max(rule(table, "M1.a"), rule(table, "V1.a") + 2 * rule(table, "V1.c"))
    clear = [k for k in range(TRACKS)
             if k * PITCH - pad / 2 - rule(table, "M1.b") >= RAIL / 2]
    assert clear[0] == 2
    assert (t.first_track, t.last_track) == (2, TRACKS - 2) == (2, 10)


def test_track_pitch_holds_pads(table):
    space = rule(table, "M1.b")
    assert rule(table, "V1.a") + 2 * rule(table, "V1.c") + space <= PITCH
    assert rule(table, "Cnt.a") + space <= PITCH


def test_n_activ_top(table, t):
    expected = 5 * PITCH - rule(table, "Cnt.a") / 2 - rule(table, "Cnt.e")
    assert expected == 1880
    assert t.n_activ_top == expected


def test_p_activ_bottom(table, t):
    expected = 7 * PITCH + rule(table, "Cnt.a") / 2 + rule(table, "Cnt.e")
    assert expected == 3160
    assert t.p_activ_bottom == expected


def test_nwell_top(t):
    expected = TRACKS * PITCH + RAIL / 2
    assert expected == 5260
    assert t.nwell_top == expected


def test_p_activ_top(table, t):
    expected = TRACKS * PITCH + RAIL / 2 - rule(table, "NW.c1")
    assert expected == 4640
    assert t.p_activ_top == expected


def test_n_activ_bottom(table, t):
    expected = TRACKS * PITCH - (TRACKS * PITCH + RAIL / 2 - rule(table, "NW.c1"))
    assert expected == 400
    assert t.n_activ_bottom == expected
    assert expected >= rule(table, "TGO.a")


def test_rows_are_equal(t):
    assert t.n_activ_top - t.n_activ_bottom == t.p_activ_top - t.p_activ_bottom == 1480
    assert t.max_width == 1480


def test_nwell_and_psd_lower_edge(table, t):
    expected = 6 * PITCH
    assert expected == 2520
    assert t.nwell_bottom == t.psd_bottom == expected
    assert expected - 1880 >= max(rule(table, "NW.d1"), rule(table, "pSD.j1"))
    assert 3160 - expected >= max(rule(table, "NW.c1"), rule(table, "pSD.i1"))


def test_edge_keep_outs(table, t):
    assert half_up_to_grid(rule(table, "Act.b")) == t.activ_edge == 105
    assert half_up_to_grid(rule(table, "M1.b")) == t.metal1_edge == 90
    assert 2 * t.activ_edge >= rule(table, "Act.b")
    assert 2 * t.metal1_edge >= rule(table, "M1.b")


def test_edge_keep_out_rounds_up_to_the_grid(table):
    moved = template.derive(table.with_rule("Act.b", 0.215))
    assert moved.activ_edge == half_up_to_grid(215) == 110


def test_tap_ties(table, t):
    assert t.tie_side == max(rule(table, "NW.e1"), rule(table, "NW.f1")) == 620
    assert t.tie_end == rule(table, "TGO.a") == 270
    assert t.ptie_top == 6 * PITCH - rule(table, "NW.f1") == 1900
    assert t.ntie_bottom == 6 * PITCH + rule(table, "NW.e1") == 3140
    top = min(TRACKS * PITCH + RAIL / 2 - rule(table, "NW.e1"),
              TRACKS * PITCH - rule(table, "TGO.a"))
    assert t.ntie_top == top == 4640


def test_tap_psd_strips(table, t):
    strip = rule(table, "pSD.a")
    assert t.tap_psd_strip == strip == 310
    assert strip + half_up_to_grid(rule(table, "Act.b")) >= rule(table, "pSD.c")
    assert max(rule(table, "NW.e1"), rule(table, "NW.f1")) - strip >= rule(table, "pSD.d1")


def test_committed_template_passes(t):
    assert all(ok for _, ok in t.checks)


# greatest and least, both orders

@pytest.mark.parametrize("e1, f1", [(0.70, 0.62), (0.62, 0.70)])
def test_tie_side_takes_the_greater_well_rule(table, e1, f1):
    moved = template.derive(table.with_rule("NW.e1", e1).with_rule("NW.f1", f1))
    assert moved.tie_side == 700


@pytest.mark.parametrize("e1, tgo, expected", [
    (0.62, 0.45, 4590),
    (0.80, 0.27, 4460),
])
def test_n_tie_top_takes_the_lower_limit(table, e1, tgo, expected):
    moved = template.derive(table.with_rule("NW.e1", e1).with_rule("TGO.a", tgo))
    assert moved.ntie_top == expected


@pytest.mark.parametrize("m1a, v1a", [(0.30, 0.19), (0.16, 0.28)])
def test_first_track_takes_the_wider_pad(table, m1a, v1a):
    # with M1.b at 0.06 only a 0.30 um pad keeps track 1 off the rail
    base = table.with_rule("M1.b", 0.06)
    assert template.derive(base).first_track == 1
    moved = template.derive(base.with_rule("M1.a", m1a).with_rule("V1.a", v1a))
    assert moved.first_track == 2


# rules moved past their limits

MOVES = [
    ("LU.a", 14.615, 14.62, "taps every 14 um keep diffusion within LU.a and LU.b"),
    ("LU.b", 14.615, 14.62, "taps every 14 um keep diffusion within LU.a and LU.b"),
    ("TGO.f", 1.925, 1.92, "a tap's ThickGateOx stands alone at a row end"),
    ("NW.a", 1.925, 1.92, "a tap's NWell stands alone at a row end"),
    ("NW.b1", 3.015, 3.01, "a VDDL island holds a contacted p device"),
    # every template number is a multiple of 10 nm, so the first grid that breaks them is 20 nm
    ("grid", 0.02, 0.01, "template numbers lie on the grid"),
    ("NW.d1", 0.645, 0.64, "NW.d1 from n Activ to the NWell edge"),
    ("NW.c1", 0.645, 0.64, "NW.c1 below p Activ"),
    ("pSD.j1", 0.645, 0.64, "pSD.j1 from the n gates"),
    ("pSD.i1", 0.645, 0.64, "pSD.i1 below the p gates"),
    ("M1.b", 0.215, 0.21, "track pitch holds a via pad and M1.b"),
    ("M1.b", 0.095, 0.10, "first signal track is 2"),
    ("Mn.a", 0.275, 0.27, "site width holds a Metal2 wire and its space"),
    ("Mn.b", 0.285, 0.28, "site width holds a Metal2 wire and its space"),
    ("TGO.a", 0.405, 0.40, "TGO.a below n Activ in a lone cell"),
    ("Cnt.a", 0.25, 0.24, "track pitch holds a contact pad and M1.b"),
    ("Cnt.c", 0.665, 0.66, "rows hold a contacted device"),
    ("NW.f1", 1.955, 1.95, "p tie fits between TGO.a and NW.f1"),
    ("NW.e1", 1.225, 1.22, "n tie fits inside NW.e1"),
    ("pSD.c", 0.42, 0.415, "tap pSD strips enclose a neighbour's P+ Activ"),
    ("pSD.d1", 0.315, 0.31, "tap pSD strips clear the N+ tie"),
    ("M1.a", 0.445, 0.44, "rail is a legal Metal1 wire"),
    ("NW.a", 0.51, 0.515, "a shifter's well strip encloses a neighbour's p Activ"),
    ("Cnt.b", 0.355, 0.35, "Act.b and Cnt.c keep contacts of two stacks Cnt.b apart"),
    ("Mn.c", 0.01, 0.005, "a Metal2 wire holds a Via1 with Mn.c"),
    ("V1.b", 0.235, 0.23, "Via1 on adjacent tracks keep V1.b"),
]


def test_every_check_has_a_move(t):
    # n and p rows mirror each other about the row centre, so no rule can break that check
    names = {name for name, _ in t.checks} - {"n and p rows are equal"}
    assert names == {derivation for *_, derivation in MOVES}


@pytest.mark.parametrize("name, past, limit, derivation", MOVES)
def test_rule_past_its_limit_breaks_the_template(table, name, past, limit, derivation):
    with pytest.raises(GestepError) as caught:
        template.check(template.derive(table.with_rule(name, past)))
    assert broken(caught.value) == [derivation]


@pytest.mark.parametrize("name, past, limit, derivation", MOVES)
def test_rule_at_its_limit_passes(table, name, past, limit, derivation):
    template.check(template.derive(table.with_rule(name, limit)))


@pytest.mark.parametrize("space", [0.52, 4.30])
def test_wide_metal1_space_breaks_the_template(table, space):
    # 0.52 um pushes the first clear track to 3, and 4.30 um leaves none at all
    with pytest.raises(GestepError) as caught:
        template.check(template.derive(table.with_rule("M1.b", space)))
    assert "first signal track is 2" in broken(caught.value)


def test_off_grid_rule_is_refused(table):
    with pytest.raises(GestepError, match="template numbers lie on the grid"):
        template.check(template.derive(table.with_rule("Cnt.e", 0.1425)))


def test_missing_rule_is_named(table):
    values = {name: value for name, value in table.rules.items() if name != "Cnt.e"}
    with pytest.raises(GestepError, match=r"Cnt\.e"):
        template.derive(rules.RuleTable(values, table.layers))


def test_tap_and_island(table, t):
    tie = rule(table, "Cnt.a") + 2 * rule(table, "Cnt.c")
    side = max(rule(table, "NW.e1"), rule(table, "NW.f1"))
    assert t.tap_width == math.ceil((2 * side + tie) / SITE) * SITE == 1920
    assert t.island_top == TRACKS * PITCH - RAIL // 2 - rule(table, "NW.b1") == 3020
    assert t.tap_distance + side <= min(rule(table, "LU.a"), rule(table, "LU.b"))
