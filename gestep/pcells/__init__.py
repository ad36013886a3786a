"""The gestep PCell library: HvStack, ContactRow, TapStrip and Frame."""

try:
    import klayout.db as db
except ImportError:
    import pya as db

from gestep import rules, template
from gestep.pcells import draw

LIBRARY = "gestep"


def um(value):
    return template.nm(round(value, 4))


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
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=0.74)
        self.param("l", self.TypeDouble, "Gate length (um)", default=0.45)
        self.param("gates", self.TypeString, "Gate centres x (um)", default="0.67")
        self.param("contacts", self.TypeString, "Contact columns x (um)", default="0.255 1.085")
        self.param("left", self.TypeDouble, "Activ left (um)", default=0.105)
        self.param("right", self.TypeDouble, "Activ right (um)", default=1.235)

    def display_text_impl(self):
        return f"HvStack({self.kind}, w={self.w}, l={self.l})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.stack(
            self.kind, um(self.w), um(self.l), floats(self.gates), floats(self.contacts),
            um(self.left), um(self.right)))


class ContactRow(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("on", self.TypeString, "activ or poly", default="activ")
        self.param("x", self.TypeDouble, "Centre x (um)", default=0.0)
        self.param("y0", self.TypeDouble, "Activ bottom, or contact centre on poly (um)", default=0.0)
        self.param("y1", self.TypeDouble, "Activ top (um)", default=0.0)
        self.param("l", self.TypeDouble, "Gate length under a poly contact (um)", default=0.45)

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
        self.param("kind", self.TypeString, "n (NWell tie) or p (substrate tie)", default="p")
        self.param("x0", self.TypeDouble, "Left (um)", default=0.62)
        self.param("y0", self.TypeDouble, "Bottom (um)", default=0.27)
        self.param("x1", self.TypeDouble, "Right (um)", default=1.30)
        self.param("y1", self.TypeDouble, "Top (um)", default=1.90)

    def display_text_impl(self):
        return f"TapStrip({self.kind})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.tie_strip(
            self.kind, um(self.x0), um(self.y0), um(self.x1), um(self.y1)))


class Frame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("psd", self.TypeBoolean, "pSD over the p row", default=True)

    def display_text_impl(self):
        return f"Frame({self.sites})"

    def produce_impl(self):
        insert(self.layout, self.cell, draw.frame(self.sites, self.psd))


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
