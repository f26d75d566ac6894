"""What the own layout checks share: reading a cell's GDS and its placement file, the kit's layers, and the report."""

import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# layer map of the kit (sg13g2.lyp), drawing purpose unless named otherwise
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "HeatRes": (52, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopMetal2": (134, 0),
}

# primitive kinds of the placement files and the transistor kinds they draw
MOS_KINDS = ("mos_array", "isolated_nmos", "pair", "mirror")
PAIRED_KINDS = ("pair", "mirror")
# net keys of the gate and drain of each device of a pair or mirror
DEVICE_NETS = {"pair": {"A": ("ga", "da"), "B": ("gb", "db")}, "mirror": {"A": ("g", "g"), "B": ("g", "d")}}
# resistor strip kinds and the kit model of each strip
STRIP_MODELS = {"rppd_strip": "rppd", "rhigh_strip": "rhigh"}
BANK_KIND = "cmim_bank"


class CheckError(Exception):
    """An input that a check cannot read. It fails the check, like a violation."""


class Layout:
    """The flat shapes of one top cell of a GDS file."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: not a readable GDS ({error})") from None
        if cell is None:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                raise CheckError(f"{path}: {len(tops)} top cells; name the cell to check")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise CheckError(f"{path}: no cell {cell}")
        if self.top.bbox().empty():
            raise CheckError(f"{path}: cell {self.top.name} is empty")
        self.dbu = self.layout.dbu

    def has(self, name):
        return not self.region(name).is_empty()

    def region(self, name):
        """Merged shapes of a layer of LAYERS, flattened through the hierarchy."""
        number, datatype = LAYERS[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def require(self, *names):
        """Fails on a layer that a check needs and the GDS does not hold."""
        missing = [name for name in names if not self.has(name)]
        if missing:
            raise CheckError(f"{self.path}: no shapes on {', '.join(missing)}")

    def units(self, um):
        """Database units of a length in um, exact on the 1 nm grid."""
        value = um / self.dbu
        if abs(value - round(value)) > 1e-6:
            raise CheckError(f"{um} um is off the {self.dbu} um database grid")
        return round(value)

    def um(self, units):
        return units * self.dbu


def kit_root():
    """The ihp-sg13g2 folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def read_place(cell, root=ROOT):
    """The placement file of a cell as a dict."""
    path = Path(root) / "cells" / cell / "place.toml"
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        with path.open("rb") as file:
            place = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    if place.get("cell") != cell:
        raise CheckError(f"{path}: names cell {place.get('cell')!r}, not {cell!r}")
    primitives = place.get("primitive", [])
    for primitive in primitives:
        for key in ("name", "kind", "nets"):
            if key not in primitive:
                raise CheckError(f"{path}: a primitive has no {key}")
    return place


def pattern_rows(primitive):
    """The rows of a pair's or mirror's pattern, each a string of A and B units."""
    pattern = primitive.get("pattern")
    if (
        not isinstance(pattern, list)
        or not pattern
        or not all(isinstance(row, str) and row and set(row) <= {"A", "B"} for row in pattern)
    ):
        raise CheckError(f"primitive {primitive['name']}: pattern {pattern!r} is not a list of rows of A and B units")
    return pattern


def device_fingers(primitive):
    """Fingers of A and of B of a pair or mirror, two to a unit over all rows."""
    rows = pattern_rows(primitive)
    return {letter: 2 * sum(row.count(letter) for row in rows) for letter in "AB"}


def count(primitive, key, least=1):
    """A whole-number key of a primitive, at least least."""
    value = primitive.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CheckError(f"primitive {primitive['name']}: {key} {value!r} is not a count of at least {least}")
    return value


def size(primitive):
    """(width, length) in um of a strip or of a bank's unit."""
    found = []
    for key in ("width", "length"):
        value = primitive.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CheckError(f"primitive {primitive['name']}: {key} {value!r} is not a length in um")
        found.append(float(value))
    return tuple(found)


def net_of(primitive, key):
    nets = primitive["nets"]
    if not isinstance(nets, dict) or not isinstance(nets.get(key), str):
        raise CheckError(f"primitive {primitive['name']} names no {key} net")
    return nets[key]


def gds_path(cell, build="build"):
    return Path(build) / cell / f"{cell}.gds"


def circle(radius, points=None):
    """A polygon inscribed in a circle of radius database units.

    Its sagitta is radius (1 - cos(pi / points)). Without points, the corners are as many as keep the sagitta
    at most a quarter of a database unit (628 at 20 um on a 1 nm grid), and at least 16.
    """
    if points is None:
        points = 16
        if radius > 1:
            points = max(16, math.ceil(math.pi / math.acos(1 - 0.25 / radius)))
    return db.Polygon(
        [
            db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
            for k in range(points)
        ]
    )


class Report:
    """Lines of a check, and whether any failed. A check that could not run counts as failed."""

    def __init__(self, name):
        self.name = name
        self.failed = False
        self.lines = []

    def ok(self, cell, text):
        self.lines.append(f"{self.name}: {cell}: ok: {text}")

    def fail(self, cell, text):
        self.failed = True
        self.lines.append(f"{self.name}: {cell}: FAIL: {text}")

    def note(self, cell, text):
        self.lines.append(f"{self.name}: {cell}: {text}")

    def finish(self):
        for line in self.lines:
            print(line)
        verdict = "FAIL" if self.failed else "PASS"
        print(f"{self.name}: {verdict}")
        return 1 if self.failed else 0


def worker_count(wanted):
    """wanted, but no more than the cores this process may run on."""
    return max(1, min(wanted, len(os.sched_getaffinity(0))))


def placed_cells(place):
    """The cells that a placement file places (kind cell), as (instance, cell), in file order."""
    found = []
    for primitive in place.get("primitive", []):
        if primitive.get("kind") == "cell":
            if not isinstance(primitive.get("cell"), str):
                raise CheckError(f"placed cell {primitive.get('name')} names no cell")
            found.append((primitive["name"], primitive["cell"]))
    return found


def main(name, check_cell, argv=None, workers=1, descends=False):
    """Runs check_cell(report, cell) on every cell named on the command line and exits 1 on any failure.

    With workers above 1 the cells run side by side, each with a report of its own, printed in the order given.
    A cell that places other cells gets a note of how the check reads them: descended into, for a check that
    reads netlists, or flattened into the cell, for one that reads the layout.
    """
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(f"usage: python -m checks.{name} CELL...", file=sys.stderr)
        return 2

    def run(cell):
        report = Report(name)
        try:
            check_cell(report, cell)
            placed = placed_cells(read_place(cell))
        except CheckError as error:
            report.fail(cell, f"cannot check: {error}")
            return report
        if placed:
            how = "descends into" if descends else "reads flattened into the cell"
            report.note(cell, f"{how} the placed cells {', '.join(f'{instance} ({child})' for instance, child in placed)}; "
                              f"their own primitives are checked in their own cells")
        return report

    with ThreadPoolExecutor(max_workers=worker_count(workers)) as pool:
        reports = list(pool.map(run, argv))
    total = Report(name)
    for report in reports:
        total.lines += report.lines
        total.failed = total.failed or report.failed
    return total.finish()
