"""The gestep PCell library: HvStack, ContactRow, TapStrip and Frame."""

import functools
import math

try:
    import klayout.db as db
except ImportError:
    # inside KLayout itself
    try:
        import pya as db
    except ImportError:
        raise ModuleNotFoundError("No module named 'klayout'", name="klayout") from None

from gestep import rules, template
from gestep.errors import GestepError
from gestep.pcells import draw

LIBRARY = "gestep"


def um(value):
    return template.nm(round(value, 4))


def shown(value):
    """nm as um text."""
    return f"{value / 1000:g} um"


def example():
    """Default PCell parameters: a minimum n device of the template, in um."""
    t = template.get()
    length = t.rule("Gat.a3")
    width = t.rule("Cnt.a") + 2 * t.rule("Cnt.c")
    offset = t.rule("Cnt.f") + t.rule("Cnt.a") // 2 + length // 2
    left = t.activ_edge
    source = left + t.rule("Cnt.c") + t.rule("Cnt.a") // 2
    gate = source + offset
    drain = gate + offset
    right = drain + t.rule("Cnt.c") + t.rule("Cnt.a") // 2
    return {key: value / 1000 for key, value in dict(
        width=width, length=length, source=source, gate=gate, drain=drain, left=left, right=right,
        tie_left=t.tie_side, tie_bottom=t.tie_end, tie_right=t.tie_side + width, tie_top=t.ptie_top,
        pad_y=t.track_y(template.SHARED_GATE_TRACK)).items()}


def layer_index(layout, name):
    number, datatype = rules.load().layer(name)
    return layout.layer(number, datatype)


def insert(layout, cell, shapes):
    dbu = layout.dbu
    for name, (x0, y0, x1, y1) in shapes.boxes:
        cell.shapes(layer_index(layout, name)).insert(
            db.Box(*(round(v / 1000 / dbu) for v in (x0, y0, x1, y1))))
    for name, text, x, y in shapes.labels:
        cell.shapes(layer_index(layout, name)).insert(
            db.Text(text, db.Trans(round(x / 1000 / dbu), round(y / 1000 / dbu))))


def on_grid(value, step):
    """Whether value (um) lies on a multiple of step (nm), before um() rounds it away."""
    units = value * 1000 / step
    return abs(units - round(units)) < 1e-6


def span(least, most):
    if most is None:
        return f"at least {shown(least)}"
    if least is None:
        return f"at most {shown(most)}"
    return f"from {shown(least)} to {shown(most)}"


class Reader:
    """Reads the parameters of one PCell, in um, into nm and refuses the first bad one by name."""

    def __init__(self, pcell, params, t=None):
        self.pcell = pcell
        self.params = params
        self.t = t or template.get()

    def refuse(self, name, need, unit=" um"):
        value = self.params[name]
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            text = f"{value:g}{unit}"
        else:
            text = repr(value)
        raise GestepError(f"{self.pcell} {name} = {text}: {need}")

    def choice(self, name, options):
        if not isinstance(self.params[name], str) or self.params[name] not in options:
            self.refuse(name, " or ".join(options))
        return self.params[name]

    def flag(self, name):
        if not isinstance(self.params[name], bool):
            self.refuse(name, "True or False")
        return self.params[name]

    def number(self, name, least=None, most=None, why="", step=None, step_why=", the layout grid", zero=False):
        value = self.params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.refuse(name, "a number in um")
        if zero and value == 0:
            return 0
        if least is not None and um(value) < least or most is not None and um(value) > most:
            self.refuse(name, ("0, or " if zero else "") + span(least, most) + why)
        step = step or self.t.grid
        if not on_grid(value, step):
            self.refuse(name, f"a multiple of {shown(step)}{step_why}")
        return um(value)

    def positions(self, name, what):
        """A list of x in um, as a string, into nm on the grid."""
        text = self.params[name]
        try:
            values = [float(item) for item in text.replace(",", " ").split()]
        except (AttributeError, ValueError):
            values = None
        if values is None or not all(math.isfinite(value) for value in values):
            self.refuse(name, f"{what} in um, separated by spaces or commas")
        for value in values:
            if not on_grid(value, self.t.grid):
                self.refuse(name, f"on the {shown(self.t.grid)} layout grid ({value:g} um is not)")
        return [um(value) for value in values]

    def within(self, name, value, least, most, why, label=""):
        """One item of a list parameter."""
        if least is not None and value < least or most is not None and value > most:
            self.refuse(name, f"{label}{span(least, most)}{why} ({shown(value)} is not)")

    def increasing(self, name, values, spacing, why):
        for before, after in zip(values, values[1:]):
            if after - before < spacing:
                self.refuse(name, f"in increasing x, at least {shown(spacing)} apart{why} "
                                  f"({shown(before)} then {shown(after)} are not)")


def gate_length(read, name):
    # the gate is centred on its x, so half of it must lie on the grid too
    return read.number(name, least=read.t.rule("Gat.a3"), why=", the thick-oxide gate length (Gat.a3)",
                       step=2 * read.t.grid, step_why=", so that both gate edges lie on the layout grid")


def check_hv_stack(params, t=None):
    """The arguments of draw.stack in nm, or GestepError naming the first bad parameter."""
    read = Reader("HvStack", params, t)
    t, r = read.t, read.t.rule
    kind = read.choice("kind", ("n", "p"))
    low = read.flag("low")
    if low and kind != "p":
        read.refuse("low", "True only with kind p, a p device in the n row")
    least = r("Cnt.a") + 2 * r("Cnt.c")
    width = read.number("w", least=least, most=t.max_width,
                        why=", the contact (Cnt.a) plus its Activ enclosure (Cnt.c) on each side, "
                            "up to the height of an Activ row")
    length = gate_length(read, "l")
    left = read.number("left", least=t.activ_edge, why=", half of Act.b inside the cell edge")
    right = read.number("right", least=left + length + 2 * r("Act.c"),
                        why=", left plus one gate and Act.c of Activ on each side of it")

    gates = read.positions("gates", "gate centres x")
    if not gates:
        read.refuse("gates", "at least one gate centre x in um")
    half = length // 2
    read.increasing("gates", gates, length + r("Gat.b1"), ", the gate length plus Gat.b1")
    for x in gates:
        read.within("gates", x, left + half + r("Act.c"), right - half - r("Act.c"),
                    ", Act.c of Activ past each gate edge inside left and right", label="centres ")

    contacts = read.positions("contacts", "contact columns x")
    enclosure = r("Cnt.a") // 2 + r("Cnt.c")
    read.increasing("contacts", contacts, r("Cnt.a") + max(r("Cnt.b"), r("M1.b") + 2 * r("M1.c")),
                    ", so that the contacts keep Cnt.b and their Metal1 keeps M1.b")
    clear = half + r("Cnt.f") + r("Cnt.a") // 2
    for x in contacts:
        read.within("contacts", x, left + enclosure, right - enclosure,
                    ", Cnt.c of Activ around each contact inside left and right", label="columns ")
        for gate in gates:
            if abs(x - gate) < clear:
                read.refuse("contacts", f"at least {shown(clear)} from the centre of each gate, half the gate "
                                        f"length plus Cnt.f and half a contact ({shown(x)} is "
                                        f"{shown(abs(x - gate))} from the gate at {shown(gate)})")
    return dict(kind=kind, width=width, length=length, gates=gates, contacts=contacts,
                left=left, right=right, low=low)


def check_contact_row(params, t=None):
    """on, x, y0, y1 and the gate length of a ContactRow in nm, or GestepError naming the first bad parameter."""
    read = Reader("ContactRow", params, t)
    t, r = read.t, read.t.rule
    on = read.choice("on", ("poly", "activ"))
    half = r("Cnt.a") // 2
    if on == "poly":
        length = gate_length(read, "l")
        # the poly pad, or a longer gate, keeps half of Gat.b to the cell edge; that is always past the Metal1 pad
        poly = max(half + r("Cnt.d"), length // 2)
        x = read.number("x", least=max(poly + r("Gat.b") // 2, t.metal1_edge + half + r("M1.c1")),
                        why=", half of Gat.b inside the cell edge for the poly pad or the gate")
        y = read.number("y0", least=t.track_y(t.first_track), most=t.track_y(t.last_track),
                        why=", between the first and the last signal track")
        return dict(on=on, x=x, y0=y, y1=y, length=length)
    least = r("Cnt.a") + 2 * r("Cnt.c")
    top = t.row_height - r("TGO.a")
    x = read.number("x", least=t.metal1_edge + half + r("M1.c"),
                    why=", half of M1.b inside the cell edge for the Metal1 column")
    y0 = read.number("y0", least=t.tie_end, most=top - least,
                     why=", TGO.a above the cell's bottom edge, with room for a contact up to TGO.a below its top edge")
    y1 = read.number("y1", least=y0 + least, most=top,
                     why=", y0 plus a contact (Cnt.a) and its Activ enclosure (Cnt.c) on each side, "
                         "up to TGO.a below the cell's top edge")
    return dict(on=on, x=x, y0=y0, y1=y1, length=None)


def check_tap_strip(params, t=None):
    """The arguments of draw.tie_strip in nm, or GestepError naming the first bad parameter."""
    read = Reader("TapStrip", params, t)
    t, r = read.t, read.t.rule
    kind = read.choice("kind", ("n", "p"))
    rail = read.flag("rail")
    least = r("Cnt.a") + 2 * r("Cnt.c")
    if kind == "p":
        top, limit = t.ptie_top, "NW.f1 below the NWell"
    else:
        top, limit = t.row_height - r("TGO.a"), "TGO.a below the cell's top edge"
    x0 = read.number("x0", least=t.activ_edge, why=", half of Act.b inside the cell edge")
    x1 = read.number("x1", least=x0 + least,
                     why=", x0 plus a contact (Cnt.a) and its Activ enclosure (Cnt.c) on each side")
    y0 = read.number("y0", least=t.tie_end, most=top - least,
                     why=f", TGO.a above the cell's bottom edge, with room for a contact up to {limit}")
    y1 = read.number("y1", least=y0 + least, most=top,
                     why=f", y0 plus a contact (Cnt.a) and its Activ enclosure (Cnt.c) on each side, "
                         f"up to {limit}")

    # the minimum areas are in um2 in the rule table
    area = (x1 - x0) * (y1 - y0)
    rim = 2 * r("pSD.c1")
    implant = (x1 - x0 + rim) * (y1 - y0 + rim)
    for rule, value, what in (("Act.d", area, "Activ"), ("pSD.k", implant if kind == "p" else None, "pSD")):
        need = round(t.rules[rule] * 1e6)
        if value is not None and value < need:
            raise GestepError(f"TapStrip x0 y0 x1 y1 = {' '.join(f'{v / 1000:g}' for v in (x0, y0, x1, y1))} um: "
                              f"at least {need / 1e6:g} um2 of {what} ({rule}), not {value / 1e6:g} um2")
    return dict(kind=kind, x0=x0, y0=y0, x1=x1, y1=y1, rail=rail)


def check_frame(params, t=None):
    """The arguments of draw.frame in nm, or GestepError naming the first bad parameter."""
    read = Reader("Frame", params, t)
    t, r = read.t, read.t.rule
    sites = params["sites"]
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        read.refuse("sites", "a whole number of sites, at least 1", unit="")
    psd = read.flag("psd")
    width = sites * t.site_width

    # a VDDL island lies left of well_left, over the n row, and the bridge joins the edge strip over it
    least = t.island_left + r("NW.a") + r("NW.b1")
    if params["well_left"] != 0 and least > width - r("NW.a"):
        read.refuse("well_left", f"0, because a VDDL island needs a frame of at least "
                                 f"{-(-(least + r('NW.a')) // t.site_width)} sites")
    well_left = read.number("well_left", least=least, most=width - r("NW.a"),
                            zero=True, why=", room for an island NWell (NW.a) with NW.b1 on each side, "
                                           "and NW.a of VDD NWell right of it inside the cell")
    if well_left:
        bridge = read.number("bridge", least=t.n_activ_top + r("NW.c1") + r("NW.b1"), most=t.nwell_top - r("NW.a"),
                             why=", NW.b1 above the NWell of an island over the n row, "
                                 "and NW.a below the top of the VDD NWell")
    else:
        bridge = read.number("bridge")
        if bridge:
            read.refuse("bridge", "0 unless well_left is set, as only a frame with a VDDL island has a bridge")

    gap = read.positions("psd_gap", "x0 y0 x1 y1 of the opening")
    if gap and not psd:
        read.refuse("psd_gap", "empty unless psd is True")
    if gap and len(gap) != 4:
        read.refuse("psd_gap", "four numbers x0 y0 x1 y1 in um, or empty")
    if gap:
        x0, y0, x1, y1 = gap
        space, least = r("pSD.b"), r("pSD.a")
        read.within("psd_gap", x0, least, width - least - space, ", pSD.a of pSD left of the opening", label="x0 ")
        read.within("psd_gap", x1, x0 + space, width - least,
                    ", pSD.b past x0 and pSD.a of pSD right of the opening", label="x1 ")
        read.within("psd_gap", y0, t.psd_bottom + least, t.nwell_top - least - space,
                    ", pSD.a of pSD below the opening", label="y0 ")
        read.within("psd_gap", y1, y0 + space, t.nwell_top - least,
                    ", pSD.b past y0 and pSD.a of pSD above the opening", label="y1 ")
    return dict(sites=sites, psd=psd, well_left=well_left, bridge=bridge, psd_gap=gap or None)


class Declaration(db.PCellDeclarationHelper):
    def values(self):
        return {parameter.name: getattr(self, parameter.name) for parameter in self.get_parameters()}

    def coerce_parameters_impl(self):
        # KLayout shows this error in the PCell editor, and in the cell as a text on its error layer
        CHECKS[type(self).__name__](self.values())


class HvStack(Declaration):
    def __init__(self):
        super().__init__()
        e = example()
        t = template.get()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=e["width"], min_value=e["width"],
                   max_value=t.max_width / 1000)
        self.param("l", self.TypeDouble, "Gate length (um)", default=e["length"], min_value=e["length"])
        self.param("gates", self.TypeString, "Gate centres x (um)", default=str(e["gate"]))
        self.param("contacts", self.TypeString, "Contact columns x (um)", default=f"{e['source']} {e['drain']}")
        self.param("left", self.TypeDouble, "Activ left (um)", default=e["left"])
        self.param("right", self.TypeDouble, "Activ right (um)", default=e["right"])
        self.param("low", self.TypeBoolean, "p device in the n row (a VDDL island)", default=False)

    def display_text_impl(self):
        return f"HvStack({self.kind}, w={self.w}, l={self.l})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.stack(**check_hv_stack(self.values())))


class ContactRow(Declaration):
    def __init__(self):
        super().__init__()
        e = example()
        self.param("on", self.TypeString, "activ or poly", default="poly")
        self.param("x", self.TypeDouble, "Centre x (um)", default=e["gate"])
        self.param("y0", self.TypeDouble, "Activ bottom, or contact centre on poly (um)", default=e["pad_y"])
        self.param("y1", self.TypeDouble, "Activ top (um)", default=e["pad_y"])
        self.param("l", self.TypeDouble, "Gate length under a poly contact (um)", default=e["length"])

    def display_text_impl(self):
        return f"ContactRow({self.on}, x={self.x})"

    def produce_impl(self):
        row = check_contact_row(self.values())
        if row["on"] == "poly":
            shapes = draw.gate_contact(row["x"], row["y0"], row["length"])
        else:
            shapes = draw.contact_column(row["x"], row["y0"], row["y1"])
        insert(self.layout, self.cell, shapes)


class TapStrip(Declaration):
    def __init__(self):
        super().__init__()
        e = example()
        self.param("kind", self.TypeString, "n (NWell tie) or p (substrate tie)", default="p")
        self.param("x0", self.TypeDouble, "Left (um)", default=e["tie_left"])
        self.param("y0", self.TypeDouble, "Bottom (um)", default=e["tie_bottom"])
        self.param("x1", self.TypeDouble, "Right (um)", default=e["tie_right"])
        self.param("y1", self.TypeDouble, "Top (um)", default=e["tie_top"])
        self.param("rail", self.TypeBoolean, "Metal1 up or down to the rail", default=True)

    def display_text_impl(self):
        return f"TapStrip({self.kind})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.tie_strip(**check_tap_strip(self.values())))


class Frame(Declaration):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1, min_value=1)
        self.param("psd", self.TypeBoolean, "pSD over the p row", default=True)
        self.param("well_left", self.TypeDouble, "VDD NWell left edge, past a VDDL island (um)", default=0.0)
        self.param("bridge", self.TypeDouble, "Bottom of the NWell bridge over a VDDL island (um)", default=0.0)
        self.param("psd_gap", self.TypeString, "pSD opening x0 y0 x1 y1 for an N+ tie (um)", default="")

    def display_text_impl(self):
        return f"Frame({self.sites})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.frame(**check_frame(self.values())))


DECLARATIONS = {"HvStack": HvStack, "ContactRow": ContactRow, "TapStrip": TapStrip, "Frame": Frame}
CHECKS = {"HvStack": check_hv_stack, "ContactRow": check_contact_row, "TapStrip": check_tap_strip,
          "Frame": check_frame}


@functools.cache
def defaults(pcell):
    return {parameter.name: parameter.default for parameter in DECLARATIONS[pcell]().get_parameters()}


def check(pcell, params):
    """Refuses a bad call of a PCell before KLayout makes it; params may leave out those that keep their default."""
    if pcell not in DECLARATIONS:
        raise GestepError(f"PCell {pcell} is not in library {LIBRARY}, which holds {', '.join(DECLARATIONS)}")
    known = defaults(pcell)
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise GestepError(f"{pcell} has no parameter {unknown[0]}; it takes {', '.join(known)}")
    return CHECKS[pcell]({**known, **params})


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "gestep thick-oxide cells"
        for name, declaration in DECLARATIONS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


def register():
    library = db.Library.library_by_name(LIBRARY)
    return library if library is not None else Library()
