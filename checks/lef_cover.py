"""LEF cover: every metal shape of a cell's GDS lies under a PIN PORT or OBS rect of the same layer in the cell's
LEF macro.

The metals are the drawing purpose of Metal1 to Metal5, TopMetal1 and TopMetal2, flattened through the hierarchy
and merged. What is left of them outside the union of the macro's rects of their layer fails, piece by piece.
Nets are not compared. The LEF is read by a small reader of its own that takes the statements weave writes, one
to a line, and refuses any other.

Usage: python -m checks.lef_cover CELL...   (reads build/CELL/CELL.gds and build/CELL/CELL.lef)
"""

import re
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from checks.layout import CheckError, Layout, gds_path, main

# routing and cut layers of the kit's technology LEF (sg13g2_tech.lef)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# statements the reader takes in each block
TAKES = {
    "file": ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "END"),
    "MACRO": ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "PIN", "OBS", "END"),
    "PIN": ("DIRECTION", "USE", "SHAPE", "PROPERTY", "PORT", "END"),
    "PORT": ("LAYER", "RECT", "END"),
    "OBS": ("LAYER", "RECT", "END"),
}
KNOWN = {keyword for keywords in TAKES.values() for keyword in keywords}
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)")


def lef_path(cell, build="build"):
    return Path(build) / cell / f"{cell}.lef"


class Macro:
    """The PIN PORT and OBS rects of one LEF macro, by layer, in database units."""

    def __init__(self, name):
        self.name = name
        self.rects = {}

    def region(self, layer):
        region = db.Region()
        for box in self.rects.get(layer, []):
            region.insert(box)
        return region

    def count(self):
        return sum(len(boxes) for boxes in self.rects.values())


class LefReader:
    """The macros of a LEF file, with every coordinate on the database grid of dbu um."""

    def __init__(self, path, dbu):
        self.path = Path(path)
        self.grid = Decimal(repr(dbu))
        self.number = 0
        self.blocks = []
        self.layer = None
        self.macro = None
        self.macros = {}
        self.ended = False

    def error(self, text):
        return CheckError(f"{self.path}:{self.number}: {text}")

    def read(self):
        if not self.path.is_file():
            raise CheckError(f"{self.path}: no such file")
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"{self.path}: not readable ({error})") from None
        for number, line in enumerate(text.splitlines(), 1):
            self.number = number
            words = line.split("#", 1)[0].split()
            if words:
                self.statement(words[0], words[1:])
        if self.blocks:
            kind, name = self.blocks[-1]
            raise self.error(f"the file ends inside {kind} {name or ''}".rstrip())
        if not self.ended:
            raise CheckError(f"{self.path}: no END LIBRARY")
        return self.macros

    def statement(self, keyword, values):
        if self.ended:
            raise self.error(f"{keyword} after END LIBRARY")
        if keyword not in KNOWN:
            raise self.error(f"unknown statement {keyword}")
        context = self.blocks[-1][0] if self.blocks else "file"
        if keyword not in TAKES[context]:
            where = "the file" if context == "file" else f"{context} {self.blocks[-1][1] or ''}".rstrip()
            raise self.error(f"{keyword} is out of place in {where}")
        if keyword == "END":
            self.end(values)
            return
        if keyword in ("PORT", "OBS"):
            if values:
                raise self.error(f"{keyword} takes no values")
            self.blocks.append((keyword, None))
            self.layer = None
            return

        # weave ends MACRO with a semicolon, which LEF does not ask for
        if keyword == "MACRO" and values[-1:] == [";"]:
            values = values[:-1]
        if keyword in ("MACRO", "PIN"):
            if len(values) != 1:
                raise self.error(f"{keyword} takes one name")
            self.open(keyword, values[0])
            return

        if not values or values[-1] != ";":
            raise self.error(f"{keyword} does not end with ' ;'")
        values = values[:-1]
        if ";" in values:
            raise self.error("more than one statement on the line")
        getattr(self, f"take_{keyword.lower()}", self.take_words)(keyword, values)

    def open(self, keyword, name):
        if keyword == "MACRO":
            if name in self.macros:
                raise self.error(f"a second MACRO {name}")
            self.macro = Macro(name)
        self.blocks.append((keyword, name))

    def end(self, values):
        closing = " ".join(["END", *values])
        if not self.blocks:
            if values != ["LIBRARY"]:
                raise self.error(f"{closing} closes no block")
            self.ended = True
            return
        kind, name = self.blocks[-1]
        if kind in ("PORT", "OBS"):
            if values:
                raise self.error(f"{closing} does not close {kind}")
            self.layer = None
        elif values != [name]:
            raise self.error(f"{closing} does not close {kind} {name}")
        self.blocks.pop()
        if kind == "MACRO":
            self.macros[name] = self.macro
            self.macro = None

    def decimal(self, text):
        if not NUMBER.fullmatch(text):
            raise self.error(f"{text} is not a number")
        return Decimal(text)

    def units(self, text):
        value = self.decimal(text) / self.grid
        if value != value.to_integral_value():
            raise self.error(f"{text} um is off the {self.grid} um database grid")
        return int(value)

    def take_words(self, keyword, values):
        if not values:
            raise self.error(f"{keyword} takes a value")

    def take_version(self, keyword, values):
        if len(values) != 1:
            raise self.error("VERSION takes one number")
        self.decimal(values[0])

    def take_origin(self, keyword, values):
        if len(values) != 2:
            raise self.error("ORIGIN takes 2 numbers")
        if any(self.decimal(value) != 0 for value in values):
            raise self.error(f"ORIGIN {' '.join(values)} is not read; the check takes only ORIGIN 0 0")

    def take_foreign(self, keyword, values):
        if len(values) == 1:
            return
        if len(values) not in (3, 4):
            raise self.error("FOREIGN takes a name, and at most a point and an orientation")
        if any(self.decimal(value) != 0 for value in values[1:3]) or values[3:] not in ([], ["N"]):
            raise self.error(f"FOREIGN {' '.join(values)} is not read; the check takes only a name or 0 0 N after it")

    def take_size(self, keyword, values):
        if len(values) != 3 or values[1] != "BY":
            raise self.error("SIZE takes a width BY a height")
        self.decimal(values[0])
        self.decimal(values[2])

    def take_property(self, keyword, values):
        if len(values) < 2:
            raise self.error("PROPERTY takes a name and a value")

    def take_layer(self, keyword, values):
        if len(values) != 1:
            raise self.error("LAYER takes one name")
        if values[0] not in METALS + CUTS:
            raise self.error(f"unknown layer {values[0]}, not a routing or cut layer of the kit")
        self.layer = values[0]

    def take_rect(self, keyword, values):
        if self.layer is None:
            raise self.error("RECT before any LAYER")
        if len(values) != 4:
            raise self.error(f"RECT takes 4 numbers, not {len(values)}")
        left, bottom, right, top = (self.units(value) for value in values)
        box = db.Box(left, bottom, right, top)
        if box.width() == 0 or box.height() == 0:
            raise self.error("RECT has no area")
        self.macro.rects.setdefault(self.layer, []).append(box)


def read_macro(path, cell, dbu):
    """The macro of the cell's name in a LEF file."""
    macros = LefReader(path, dbu).read()
    if cell not in macros:
        holds = f" (it holds {', '.join(sorted(macros))})" if macros else ""
        raise CheckError(f"{path}: no MACRO {cell}{holds}")
    return macros[cell]


def metal_regions(layout):
    """The merged shapes of every metal layer that the GDS draws on."""
    drawn = {name: layout.region(name) for name in METALS}
    drawn = {name: region for name, region in drawn.items() if not region.is_empty()}
    if not drawn:
        raise CheckError(f"{layout.path}: no shapes on any metal layer")
    return drawn


def uncovered(layout, macro, metals=None):
    """(layer, polygon) of every merged piece of metal outside the macro's rects of its layer."""
    pieces = []
    for name, region in (metals or metal_regions(layout)).items():
        rest = region - macro.region(name)
        polygons = sorted(rest.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        pieces += [(name, polygon) for polygon in polygons]
    return pieces


def check_cover(report, cell, layout, macro):
    grid = Decimal(repr(layout.dbu))
    metals = metal_regions(layout)
    pieces = uncovered(layout, macro, metals)
    for name, polygon in pieces:
        area = format((polygon.area() * grid * grid).normalize(), "f")
        box = polygon.bbox()
        where = ", ".join(f"{layout.um(value):.3f}" for value in (box.left, box.bottom)) + "; "
        where += ", ".join(f"{layout.um(value):.3f}" for value in (box.right, box.top))
        report.fail(cell, f"{name}: {area} um2 at ({where}) um under no PIN or OBS")
    if not pieces:
        report.ok(cell, f"{', '.join(metals)} wholly under PIN or OBS ({macro.count()} rects in the LEF)")


def check_cell(report, cell, build="build"):
    layout = Layout(gds_path(cell, build), cell)
    macro = read_macro(lef_path(cell, build), cell, layout.dbu)
    check_cover(report, cell, layout, macro)


if __name__ == "__main__":
    sys.exit(main("lef_cover", check_cell))
