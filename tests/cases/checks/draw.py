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

    def clear(self, layer):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).clear()
        return self

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def folder_from_argv():
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} OUTPUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    return folder
