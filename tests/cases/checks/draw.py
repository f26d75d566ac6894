"""Small drawing helpers for the layout-check cases: boxes and rings on the kit's layers, in um."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from checks.layout import LAYERS  # noqa: E402


class Case:
    """One top cell on a 1 nm grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def region(self, layer):
        return db.Region(self.top.shapes(self.layout.layer(*LAYERS[layer])))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return self

    def ring(self, layer, x1, y1, x2, y2, width):
        """A closed ring with outer edge (x1, y1, x2, y2) and the given width."""
        outer = db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        inner = db.Region(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(self.layout.dbu))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(outer - inner)
        return self

    def cut(self, layer, x1, y1, x2, y2):
        """Removes a box from every shape of a layer."""
        shapes = self.top.shapes(self.layout.layer(*LAYERS[layer]))
        kept = db.Region(shapes) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        shapes.clear()
        shapes.insert(kept)
        return self

    def label(self, layer, text, x, y):
        """A port label on a metal's text purpose (datatype 25), as weave writes them."""
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))
        return self

    def polygon(self, layer, points):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
        return self

    def clear(self, layer):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).clear()
        return self

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def strip(case, x, y, width, length, rhigh=True):
    """One resistor strip as the kit's rppd or rhigh PCell draws it with b = 0, its body's lower left corner at
    (x, y): GatPoly heads 0.43 um long with a Cont bar 0.07 um in from the sides and 0.2 um from the body, Metal1
    heads, SalBlock 0.2 um beyond the body's sides, EXTBlock as the PCell draws it, pSD (and for rhigh nSD)
    0.18 um beyond poly and heads."""
    top = y + length
    case.box("PolyRes", x, y, x + width, top).box("HeatRes", x, y, x + width, top)
    case.box("GatPoly", x, y - 0.43, x + width, y).box("GatPoly", x, top, x + width, top + 0.43)
    case.box("Cont", x + 0.07, y - 0.36, x + width - 0.07, y - 0.2).box("Cont", x + 0.07, top + 0.2, x + width - 0.07, top + 0.36)
    inner, outer = (0.15, 0.41) if rhigh else (0.13, 0.43)
    case.box("Metal1", x + 0.02, y - outer, x + width - 0.02, y - inner)
    case.box("Metal1", x + 0.02, top + inner, x + width - 0.02, top + outer)
    case.box("SalBlock", x - 0.2, y, x + width + 0.2, top)
    case.box("EXTBlock", x - 0.18, y - 0.61, x + width + 0.18, top + 0.61).box("EXTBlock", x - 0.2, y, x + width + 0.2, top)
    case.box("pSD", x - 0.18, y - 0.61, x + width + 0.18, top + 0.61)
    if rhigh:
        case.box("nSD", x - 0.18, y - 0.61, x + width + 0.18, top + 0.61)
    return case


def tie_ring(case, x1, y1, x2, y2, width=0.3, net="sub"):
    """A P+ tie ring (Activ, pSD 0.03 um beyond it, Metal1, a contact on each side) labelled with net on Metal1."""
    case.ring("Activ", x1, y1, x2, y2, width).ring("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, width + 0.06)
    case.ring("Metal1", x1, y1, x2, y2, width)
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    edge = (width - 0.16) / 2
    for cx, cy in ((middle_x - 0.08, y1 + edge), (middle_x - 0.08, y2 - width + edge), (x1 + edge, middle_y - 0.08), (x2 - width + edge, middle_y - 0.08)):
        case.box("Cont", cx, cy, cx + 0.16, cy + 0.16)
    if net:
        case.label("Metal1", net, middle_x, y1 + width / 2)
    return case


def folder_from_argv():
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} OUTPUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    return folder
