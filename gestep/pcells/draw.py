"""Geometry of the gestep PCells, in integer nm, shared by the PCells and the placer."""

from dataclasses import dataclass, field

from gestep import template


@dataclass
class Shapes:
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def extend(self, other):
        self.boxes += other.boxes
        self.labels += other.labels
        return self


def row_span(kind, width, t=None, low=False):
    """Activ y range of a device of this width, flush with the gap; low puts a p device in the n row."""
    t = t or template.get()
    if kind == "n" or low:
        return t.n_activ_top - width, t.n_activ_top
    return t.p_activ_bottom, t.p_activ_bottom + width


def contact_rows(y0, y1, t=None):
    """Centres of a column of contacts inside Activ from y0 to y1."""
    t = t or template.get()
    size, space, enclosure = t.rule("Cnt.a"), t.rule("Cnt.b"), t.rule("Cnt.c")
    room = y1 - y0 - 2 * enclosure
    count = max(1, (room - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = y0 + enclosure + (room - span) // 2 // t.grid * t.grid + size // 2
    return [first + k * (size + space) for k in range(count)]


def contact_column(x, y0, y1, t=None):
    """Cont and Metal1 on diffusion, centred at x, inside Activ from y0 to y1."""
    t = t or template.get()
    out = Shapes()
    half = t.rule("Cnt.a") // 2
    centres = contact_rows(y0, y1, t)
    for y in centres:
        out.box("Cont", x - half, y - half, x + half, y + half)
    endcap = t.rule("M1.c1")
    side = half + t.rule("M1.c")
    out.box("Metal1", x - side, centres[0] - half - endcap, x + side, centres[-1] + half + endcap)
    return out


def metal1_extent(y0, y1, t=None):
    """y range of the Metal1 that contact_column draws."""
    t = t or template.get()
    centres = contact_rows(y0, y1, t)
    half = t.rule("Cnt.a") // 2
    return centres[0] - half - t.rule("M1.c1"), centres[-1] + half + t.rule("M1.c1")


def gate_contact(x, y, length, t=None):
    """Cont on GatPoly at (x, y) with its poly pad and a horizontal Metal1 pad."""
    t = t or template.get()
    out = Shapes()
    half = t.rule("Cnt.a") // 2
    pad = half + t.rule("Cnt.d")
    out.box("Cont", x - half, y - half, x + half, y + half)
    out.box("GatPoly", x - max(pad, length // 2), y - pad, x + max(pad, length // 2), y + pad)
    endcap = t.rule("M1.c1")
    side = half + t.rule("M1.c")
    out.box("Metal1", x - half - endcap, y - side, x + half + endcap, y + side)
    return out


def stack(kind, width, length, gates, contacts, left, right, t=None, low=False):
    """A row of hv devices of one type on one Activ strip."""
    t = t or template.get()
    out = Shapes()
    y0, y1 = row_span(kind, width, t, low)
    out.box("Activ", left, y0, right, y1)
    cap = t.rule("Gat.c")
    for x in gates:
        out.box("GatPoly", x - length // 2, y0 - cap, x + length // 2, y1 + cap)
    for x in contacts:
        out.extend(contact_column(x, y0, y1, t))
    return out


def tie_strip(kind, x0, y0, x1, y1, t=None, rail=True):
    """An N+ or P+ tie with a contact array, and Metal1 down or up to its rail unless rail is False."""
    t = t or template.get()
    out = Shapes()
    out.box("Activ", x0, y0, x1, y1)
    size = t.rule("Cnt.a")
    xs = contact_rows(x0, x1, t)
    ys = contact_rows(y0, y1, t)
    half = size // 2
    for x in xs:
        for y in ys:
            out.box("Cont", x - half, y - half, x + half, y + half)
    endcap = t.rule("M1.c1")
    mx0, mx1 = xs[0] - half - endcap, xs[-1] + half + endcap
    my0, my1 = ys[0] - half - endcap, ys[-1] + half + endcap
    if kind == "p":
        out.box("pSD", x0 - t.rule("pSD.c1"), y0 - t.rule("pSD.c1"),
                x1 + t.rule("pSD.c1"), y1 + t.rule("pSD.c1"))
    if not rail:
        out.box("Metal1", mx0, my0, mx1, my1)
    elif kind == "p":
        out.box("Metal1", mx0, 0, mx1, my1)
    else:
        out.box("Metal1", mx0, my0, mx1, t.row_height)
    return out


def frame(sites, psd=True, t=None, well_left=0, bridge=0, psd_gap=None):
    """Outline, ThickGateOx, NWell, pSD and the labelled rails of a cell.

    A shifter's VDD NWell starts at well_left, with a strip at the left edge that a bridge from y = bridge
    joins to it over the VDDL island, and its pSD leaves psd_gap (x0, y0, x1, y1) open for the N+ tie to VDD.
    """
    t = t or template.get()
    out = Shapes()
    width = sites * t.site_width
    height = t.row_height
    half = t.rail_width // 2
    out.box("prBoundary.boundary", 0, 0, width, height)
    out.box("ThickGateOx", 0, 0, width, height)
    if well_left:
        out.box("NWell", 0, t.nwell_bottom, t.well_strip, t.nwell_top)
        out.box("NWell", 0, bridge, well_left, t.nwell_top)
    out.box("NWell", well_left, t.nwell_bottom, width, t.nwell_top)
    if psd and psd_gap:
        x0, y0, x1, y1 = psd_gap
        out.box("pSD", 0, t.psd_bottom, x0, t.nwell_top)
        out.box("pSD", x1, t.psd_bottom, width, t.nwell_top)
        out.box("pSD", x0, t.psd_bottom, x1, y0)
        out.box("pSD", x0, y1, x1, t.nwell_top)
    elif psd:
        out.box("pSD", 0, t.psd_bottom, width, t.nwell_top)
    else:
        # a tap keeps pSD at its sides, so a neighbour's P+ Activ stays enclosed (pSD.c)
        strip = t.tap_psd_strip
        out.box("pSD", 0, t.psd_bottom, strip, t.nwell_top)
        out.box("pSD", width - strip, t.psd_bottom, width, t.nwell_top)
    for name, y in (("VSS", 0), ("VDD", height)):
        out.box("Metal1", 0, y - half, width, y + half)
        out.box("Metal1.pin", 0, y - half, width, y + half)
        out.label("Metal1.text", name, width // 2, y)
    return out
