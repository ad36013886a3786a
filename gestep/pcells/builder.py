"""What a generated layout script calls: PCell instances, wires and pins, flattened into one GDS cell."""

from pathlib import Path

from gestep import pcells, template
from gestep.pcells import draw, um

db = pcells.db


class CellBuilder:
    def __init__(self, name, sites):
        self.library = pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.sites = sites
        self.top = self.layout.create_cell(name)
        self.count = 0

    def place(self, pcell, **params):
        # KLayout turns an error inside a PCell into a text in an empty cell and goes on, so a bad call stops here
        pcells.check(pcell, params)
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} is not in library {pcells.LIBRARY}")
        self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        self.count += 1

    def frame(self, psd=True, well_left=0.0, bridge=0.0, psd_gap=()):
        self.place("Frame", sites=self.sites, psd=psd, well_left=well_left, bridge=bridge,
                   psd_gap=" ".join(map(str, psd_gap)))

    def stack(self, kind, w, l, gates, contacts, left, right, low=False):
        self.place("HvStack", kind=kind, w=w, l=l, gates=" ".join(map(str, gates)),
                   contacts=" ".join(map(str, contacts)), left=left, right=right, low=low)

    def gate_contact(self, x, y, l):
        self.place("ContactRow", on="poly", x=x, y0=y, y1=y, l=l)

    def tap_strip(self, kind, x0, y0, x1, y1, rail=True):
        self.place("TapStrip", kind=kind, x0=x0, y0=y0, x1=x1, y1=y1, rail=rail)

    def well(self, x0, y0, x1, y1):
        self.shape("NWell", x0, y0, x1, y1)

    def implant(self, x0, y0, x1, y1):
        self.shape("pSD", x0, y0, x1, y1)

    def metal2(self, net, x0, y0, x1, y1):
        self.shape("Metal2", x0, y0, x1, y1)

    def via1(self, x0, y0, x1, y1):
        self.shape("Via1", x0, y0, x1, y1)

    def shape(self, layer, x0, y0, x1, y1):
        shapes = draw.Shapes()
        shapes.box(layer, um(x0), um(y0), um(x1), um(y1))
        pcells.insert(self.layout, self.top, shapes)

    def poly(self, x0, y0, x1, y1):
        self.shape("GatPoly", x0, y0, x1, y1)

    def metal1(self, net, x0, y0, x1, y1):
        self.shape("Metal1", x0, y0, x1, y1)

    def pin(self, net, x0, y0, x1, y1, layer="Metal1"):
        self.shape(f"{layer}.pin", x0, y0, x1, y1)
        shapes = draw.Shapes()
        step = template.get().grid
        shapes.label(f"{layer}.text", net, (um(x0) + um(x1)) // 2 // step * step,
                     (um(y0) + um(y1)) // 2 // step * step)
        pcells.insert(self.layout, self.top, shapes)

    def write(self, path):
        self.top.flatten(True)
        for index in list(self.layout.each_cell_top_down()):
            if index != self.top.cell_index():
                self.layout.delete_cell(index)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        # a generated script has no handler of its own, so an unwritable folder ends it with one line
        try:
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            # opened here first, so that a read-only folder fails before KLayout warns about its backup
            with open(path, "ab"):
                pass
            self.layout.write(str(path), options)
        except OSError as error:
            raise SystemExit(f"error: cannot write {path}: {error.strerror}") from None
        except RuntimeError as error:
            raise SystemExit(f"error: cannot write {path}: {error}") from None
        return path
