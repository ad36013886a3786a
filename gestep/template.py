"""Row template of the gestep_hv site, derived from the rule table."""

from dataclasses import dataclass, field

from gestep import rules as rule_table
from gestep.errors import GestepError

NM = 1000

# Design choices; everything else below is derived from them and the rules.
SITE_WIDTH = 0.48
TAP_DISTANCE = 14.0
TRACK_PITCH = 0.42
TRACKS = 12
RAIL_WIDTH = 0.44
N_GATE_TRACK = 5
SHARED_GATE_TRACK = 6
P_GATE_TRACK = 7
WELL_TRACK = 6
# a shifter's VDDL pin: the second Metal2 track from the left edge
VDDL_M2_TRACK = 1


def band_tracks(band, t=None):
    """Metal1 tracks that a vertical piece of a row can reach: its own row and the gap."""
    t = t or get()
    if band == "n":
        return tuple(range(t.first_track, P_GATE_TRACK + 1))
    if band == "p":
        return tuple(range(N_GATE_TRACK, t.last_track + 1))
    # a shared gate's pad stays in the gap
    return tuple(range(N_GATE_TRACK, P_GATE_TRACK + 1))


def nm(value):
    """um to integer nm."""
    return round(value * NM)


def snap_up(value, grid):
    return -(-value // grid) * grid


@dataclass
class Template:
    rules: object
    grid: int = 0
    site_width: int = 0
    row_height: int = 0
    track_pitch: int = 0
    rail_width: int = 0
    first_track: int = 0
    last_track: int = 0
    n_activ_top: int = 0
    n_activ_bottom: int = 0
    p_activ_bottom: int = 0
    p_activ_top: int = 0
    max_width: int = 0
    nwell_bottom: int = 0
    nwell_top: int = 0
    psd_bottom: int = 0
    activ_edge: int = 0
    metal1_edge: int = 0
    m2_offset: int = 0
    tie_side: int = 0
    tie_end: int = 0
    ptie_top: int = 0
    ntie_bottom: int = 0
    ntie_top: int = 0
    tap_psd_strip: int = 0
    tap_distance: int = 0
    tap_width: int = 0
    island_top: int = 0
    well_strip: int = 0
    island_left: int = 0
    checks: list = field(default_factory=list)

    def rule(self, name):
        return nm(self.rules[name])

    def track_y(self, track):
        return track * self.track_pitch

    def m2_track_x(self, index):
        return self.m2_offset + index * self.site_width


def derive(rules=None):
    rules = rules or rule_table.load()
    t = Template(rules)
    r = t.rule

    t.grid = r("grid")
    t.site_width = nm(SITE_WIDTH)
    t.track_pitch = nm(TRACK_PITCH)
    t.rail_width = nm(RAIL_WIDTH)
    t.row_height = TRACKS * t.track_pitch
    t.m2_offset = t.site_width // 2

    # signal tracks clear the rails by M1.b, also where a via pad widens them
    via_pad = r("V1.a") + 2 * r("V1.c")
    half = max(r("M1.a"), via_pad) // 2
    t.first_track = next((k for k in range(1, TRACKS)
                          if k * t.track_pitch - half - r("M1.b") >= t.rail_width // 2), TRACKS)
    t.last_track = TRACKS - t.first_track

    # gate contacts on tracks 5 and 7 keep Cnt.e to the Activ rows
    t.n_activ_top = t.track_y(N_GATE_TRACK) - r("Cnt.a") // 2 - r("Cnt.e")
    t.p_activ_bottom = t.track_y(P_GATE_TRACK) + r("Cnt.a") // 2 + r("Cnt.e")

    # NWell flush with the outer edge of the VDD rail, merging with the flipped row
    t.nwell_top = t.row_height + t.rail_width // 2
    t.p_activ_top = t.nwell_top - r("NW.c1")
    t.n_activ_bottom = t.row_height - t.p_activ_top
    t.max_width = min(t.p_activ_top - t.p_activ_bottom, t.n_activ_top - t.n_activ_bottom)
    t.nwell_bottom = t.track_y(WELL_TRACK)
    t.psd_bottom = t.nwell_bottom

    # abutment: half the spacing rule on each side of the cell edge
    t.activ_edge = snap_up(r("Act.b") // 2 + r("Act.b") % 2, t.grid)
    t.metal1_edge = snap_up(r("M1.b") // 2 + r("M1.b") % 2, t.grid)

    # tap ties stand alone: wells from the sides, ThickGateOx from top and bottom
    t.tie_side = max(r("NW.e1"), r("NW.f1"))
    t.tie_end = r("TGO.a")
    t.ptie_top = t.nwell_bottom - r("NW.f1")
    t.ntie_bottom = t.nwell_bottom + r("NW.e1")
    t.ntie_top = min(t.nwell_top - r("NW.e1"), t.row_height - r("TGO.a"))
    t.tap_psd_strip = r("pSD.a")
    tie_least = r("Cnt.a") + 2 * r("Cnt.c")
    t.tap_width = -(-(2 * t.tie_side + tie_least) // t.site_width) * t.site_width

    # tapcell -distance 14 staggers the taps, so each row has one every 28 um
    t.tap_distance = nm(TAP_DISTANCE)

    # a shifter's VDDL island keeps NW.b1 to the NWell that the flipped row above brings in
    t.island_top = t.row_height - t.rail_width // 2 - r("NW.b1")

    # A shifter keeps a strip of VDD NWell at its left edge, so a neighbour's p Activ there still
    # has NW.c1. The island then starts NW.b1 further in.
    t.well_strip = r("NW.a")
    t.island_left = t.well_strip + r("NW.b1")

    t.checks = [
        ("site width holds a Metal2 wire and its space", t.site_width >= r("Mn.a") + r("Mn.b")),
        ("track pitch holds a via pad and M1.b", t.track_pitch >= via_pad + r("M1.b")),
        ("track pitch holds a contact pad and M1.b", t.track_pitch >= r("Cnt.a") + r("M1.b")),
        ("NW.d1 from n Activ to the NWell edge", t.nwell_bottom - t.n_activ_top >= r("NW.d1")),
        ("NW.c1 below p Activ", t.p_activ_bottom - t.nwell_bottom >= r("NW.c1")),
        ("pSD.j1 from the n gates", t.psd_bottom - t.n_activ_top >= r("pSD.j1")),
        ("pSD.i1 below the p gates", t.p_activ_bottom - t.psd_bottom >= r("pSD.i1")),
        ("TGO.a below n Activ in a lone cell", t.n_activ_bottom >= r("TGO.a")),
        ("n and p rows are equal", t.p_activ_top - t.p_activ_bottom == t.n_activ_top - t.n_activ_bottom),
        ("rows hold a contacted device", t.max_width >= r("Cnt.a") + 2 * r("Cnt.c")),
        # the placer drops Cnt.b between stacks, because this makes it hold
        ("Act.b and Cnt.c keep contacts of two stacks Cnt.b apart",
         r("Act.b") + 2 * r("Cnt.c") + r("Cnt.a") >= r("Cnt.a") + r("Cnt.b")),
        ("p tie fits between TGO.a and NW.f1", t.ptie_top - t.tie_end >= r("Cnt.a") + 2 * r("Cnt.c")),
        ("n tie fits inside NW.e1", t.ntie_top - t.ntie_bottom >= r("Cnt.a") + 2 * r("Cnt.c")),
        ("tap pSD strips enclose a neighbour's P+ Activ", t.tap_psd_strip + t.activ_edge >= r("pSD.c")),
        ("tap pSD strips clear the N+ tie", t.tie_side - t.tap_psd_strip >= r("pSD.d1")),
        ("taps every 14 um keep diffusion within LU.a and LU.b",
         t.tap_distance + t.tie_side <= min(r("LU.a"), r("LU.b"))),
        ("a tap's ThickGateOx stands alone at a row end", t.tap_width >= r("TGO.f")),
        ("a tap's NWell stands alone at a row end", min(t.tap_width, t.nwell_top - t.nwell_bottom) >= r("NW.a")),
        ("a VDDL island holds a contacted p device",
         t.island_top - 2 * r("NW.c1") - tie_least >= t.tie_end),
        ("a shifter's well strip encloses a neighbour's p Activ", t.well_strip + t.activ_edge >= r("NW.c1")),
        ("a Metal2 wire holds a Via1 with Mn.c", r("Mn.a") >= r("V1.a") + 2 * r("Mn.c")),
        ("Via1 on adjacent tracks keep V1.b", t.track_pitch - r("V1.a") >= r("V1.b")),
        ("rail is a legal Metal1 wire", t.rail_width >= r("M1.a")),
        ("first signal track is 2", t.first_track == 2),
    ]
    counts = ("grid", "first_track", "last_track")
    numbers = {name: value for name, value in vars(t).items() if isinstance(value, int) and name not in counts}
    off = [name for name, value in numbers.items() if t.grid <= 0 or value % t.grid]
    t.checks.append(("template numbers lie on the grid", not off))
    return t


def check(template):
    failed = [name for name, ok in template.checks if not ok]
    if failed:
        raise GestepError("row template breaks: " + "; ".join(failed))
    return template


_cached = None


def get():
    global _cached
    if _cached is None:
        _cached = check(derive())
    return _cached
