"""The gestep PCell library: HvStack, ContactRow, TapStrip and Frame."""

try:
    import klayout.db as db
except ImportError:
    # inside KLayout itself
    try:
        import pya as db
    except ImportError:
        raise ModuleNotFoundError("No module named 'klayout'", name="klayout") from None

from gestep import rules, template
from gestep.pcells import draw

LIBRARY = "gestep"


def um(value):
    return template.nm(round(value, 4))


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


def floats(text):
    return [um(float(item)) for item in str(text).replace(",", " ").split()]


class HvStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        e = example()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=e["width"])
        self.param("l", self.TypeDouble, "Gate length (um)", default=e["length"])
        self.param("gates", self.TypeString, "Gate centres x (um)", default=str(e["gate"]))
        self.param("contacts", self.TypeString, "Contact columns x (um)", default=f"{e['source']} {e['drain']}")
        self.param("left", self.TypeDouble, "Activ left (um)", default=e["left"])
        self.param("right", self.TypeDouble, "Activ right (um)", default=e["right"])
        self.param("low", self.TypeBoolean, "p device in the n row (a VDDL island)", default=False)

    def display_text_impl(self):
        return f"HvStack({self.kind}, w={self.w}, l={self.l})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.stack(
            self.kind, um(self.w), um(self.l), floats(self.gates), floats(self.contacts),
            um(self.left), um(self.right), low=self.low))


class ContactRow(db.PCellDeclarationHelper):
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
        if self.on == "poly":
            shapes = draw.gate_contact(um(self.x), um(self.y0), um(self.l))
        else:
            shapes = draw.contact_column(um(self.x), um(self.y0), um(self.y1))
        insert(self.layout, self.cell, shapes)


class TapStrip(db.PCellDeclarationHelper):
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
        insert(self.layout, self.cell, draw.tie_strip(
            self.kind, um(self.x0), um(self.y0), um(self.x1), um(self.y1), rail=self.rail))


class Frame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("psd", self.TypeBoolean, "pSD over the p row", default=True)
        self.param("well_left", self.TypeDouble, "VDD NWell left edge, past a VDDL island (um)", default=0.0)
        self.param("bridge", self.TypeDouble, "Bottom of the NWell bridge over a VDDL island (um)", default=0.0)
        self.param("psd_gap", self.TypeString, "pSD opening x0 y0 x1 y1 for an N+ tie (um)", default="")

    def display_text_impl(self):
        return f"Frame({self.sites})"

    def produce_impl(self):
        gap = floats(self.psd_gap) or None
        insert(self.layout, self.cell, draw.frame(self.sites, self.psd, well_left=um(self.well_left),
                                                  bridge=um(self.bridge), psd_gap=gap))


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "gestep thick-oxide cells"
        for name, declaration in (("HvStack", HvStack), ("ContactRow", ContactRow),
                                  ("TapStrip", TapStrip), ("Frame", Frame)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


def register():
    library = db.Library.library_by_name(LIBRARY)
    return library if library is not None else Library()
