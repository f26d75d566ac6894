"""Writes the cases of the symmetry check (checks/symmetry.py) into a folder: CASE.gds and CASE.toml for each.

Run by checks/tests/test_symmetry.py; python tests/cases/checks/symmetry_cases.py OUTPUT_FOLDER.
Lengths in nm. A row is 0.13 um gates at a 0.51 um pitch across a 2 um Activ, each unit two fingers about a
drain column, a dummy at each end tied to the source on Metal1. Every column has six contacts, a Metal1 strip
and a Via1; the sources are joined on Metal3. Device A's fingers reach up to its poly strap and Metal1 gate bar
above the row, with its Metal2 drain bus above them; B's are the same below the row. Two-row cases turn the
second row by a half-turn about the array centre, join A in the middle and B by bars at the left and right.
"""

import json

import klayout.db as db
from draw import Case, folder_from_argv

from checks.layout import LAYERS

LAYER = dict(LAYERS, Via2=(29, 0))
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

WIDTH, LENGTH, COLUMN, ENDCAP = 2000, 130, 380, 180
PITCH = COLUMN + LENGTH
MIDDLE = WIDTH + 1300

PAIR = """# written by tests/cases/checks/symmetry_cases.py
cell = "{name}"
ports = ["da", "db", "ga", "gb", "s", "b"]

[[primitive]]
name = "m1"
kind = "pair"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
arrangement = "{arrangement}"
pattern = {pattern}
dummies = 1
nets = {{ da = "da", db = "db", ga = "ga", gb = "gb", s = "s", b = "b" }}
"""

MIRROR = """# written by tests/cases/checks/symmetry_cases.py
cell = "{name}"
ports = ["g", "d", "s", "b"]

[[primitive]]
name = "m1"
kind = "mirror"
device = "sg13_lv_pmos"
finger_width = 2.0
length = 0.13
pattern = {pattern}
dummies = 1
nets = {{ g = "g", d = "d", s = "s", b = "b" }}
"""

ARRAY = """# written by tests/cases/checks/symmetry_cases.py
cell = "{name}"
ports = ["d", "g", "s", "b"]

[[primitive]]
name = "m1"
kind = "mos_array"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
fingers = 16
dummies = 1
nets = {{ d = "d", g = "g", s = "s", b = "b" }}
"""


class Drawing:
    """Boxes and labels, written to a GDS under one transformation."""

    def __init__(self):
        self.shapes = []
        self.texts = []

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.Box(x1, y1, x2, y2)))

    def extend(self, shapes, trans=db.Trans()):
        self.shapes += [(layer, box.transformed(trans)) for layer, box in shapes]

    def label(self, layer, text, point):
        self.texts.append((layer, text, point))

    def bbox(self):
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        return box

    def write(self, folder, name, trans=db.Trans()):
        case = Case(name)
        for layer, box in self.shapes:
            case.top.shapes(case.layout.layer(*LAYER[layer])).insert(box.transformed(trans))
        for layer, text, (x, y) in self.texts:
            point = trans * db.Point(x, y)
            case.top.shapes(case.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(point.x, point.y)))
        case.write(folder)


class Row:
    """One row in its own coordinates, Activ from (0, 0); changes names the faults to draw in it:
    ("finger", gate index) and ("drain via", unit) give a shift (dx, dy), ("no stub", unit) leaves out a drain
    stub and ("no strap", letter) a device's poly strap with its contacts. A shift of dy moves B's shapes by -dy,
    so a negative dy moves any finger away from its strap."""

    def __init__(self, pattern, joined=False, changes=None):
        changes = changes or {}
        self.shapes = []
        self.anchors = {}
        units = len(pattern)
        gates = 2 * units + 2
        self.right = gates * PITCH + COLUMN
        right = self.right
        self.add("Activ", 0, 0, right, WIDTH)

        fingers = {"A": [], "B": []}
        for gate in range(1, gates - 1):
            x = COLUMN + gate * PITCH
            letter = pattern[(gate - 1) // 2]
            dx, dy = changes.get(("finger", gate), (0, 0))
            self.side("GatPoly", x + dx, x + LENGTH + dx, -ENDCAP + dy, WIDTH + 550 + dy, letter)
            fingers[letter].append(x)

        # dummies, both tied on the A side to the outer strips
        for gate, column in ((0, 0), (gates - 1, gates)):
            x = COLUMN + gate * PITCH
            centre = x + LENGTH // 2
            strip = column * PITCH
            self.add("GatPoly", x, -ENDCAP, x + LENGTH, WIDTH + 550)
            self.add("GatPoly", centre - 150, WIDTH + 400, centre + 150, WIDTH + 700)
            self.add("Cont", centre - 80, WIDTH + 470, centre + 80, WIDTH + 630)
            self.add("Metal1", min(centre - 130, strip + 80), WIDTH + 420, max(centre + 130, strip + 300), WIDTH + 680)

        drains = {"A": [], "B": []}
        for column in range(gates + 1):
            x = column * PITCH
            centre = x + COLUMN // 2
            for index in range(6):
                self.add("Cont", x + 110, 70 + index * 340, x + 270, 230 + index * 340)
            self.add("Metal1", x + 80, 20, x + 300, WIDTH + 680 if column in (0, gates) else WIDTH - 20)
            if column % 2 == 0 and column not in (0, gates):
                unit = column // 2 - 1
                letter = pattern[unit]
                dx, dy = changes.get(("drain via", unit), (0, 0))
                self.side("Via1", centre - 95 + dx, centre + 95 + dx, 1700 + dy, 1890 + dy, letter)
                if ("no stub", unit) not in changes:
                    self.side("Metal2", centre - 115, centre + 115, 1650, WIDTH + 1200, letter)
                drains[letter].append(centre)
            else:
                self.add("Via1", centre - 95, 905, centre + 95, 1095)
                self.add("Metal2", centre - 115, 855, centre + 115, 1145)
                self.add("Via2", centre - 95, 905, centre + 95, 1095)
        self.add("Metal3", 0, 800, right, 1200)
        self.anchors["s"] = ("Metal3", (right // 2, 1000))

        # straps, gate bars and drain buses; in two rows B's bar and bus reach the side bars
        for letter in "AB":
            starts = fingers[letter]
            left, far = starts[0] - 85, starts[-1] + LENGTH + 85
            if ("no strap", letter) not in changes:
                self.side("GatPoly", left, far, WIDTH + 400, WIDTH + 700, letter)
                for x in starts:
                    self.side("Cont", x - 15, x + 145, WIDTH + 470, WIDTH + 630, letter)
            outer = joined and letter == "B"
            self.side("Metal1", -700 if outer else left, right + 700 if outer else far, WIDTH + 420, WIDTH + 680, letter)
            first, last = drains[letter][0] - 115, drains[letter][-1] + 115
            self.side("Metal2", -1300 if outer else first, right + 1300 if outer else last, WIDTH + 900, WIDTH + 1200, letter)
            level = 1 if letter == "A" else -1
            self.anchors["gate " + letter] = ("Metal1", ((left + far) // 2, WIDTH // 2 + level * (WIDTH // 2 + 550)))
            self.anchors["drain " + letter] = ("Metal2", ((first + last) // 2, WIDTH // 2 + level * (WIDTH // 2 + 1050)))

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, db.Box(x1, y1, x2, y2)))

    def side(self, layer, x1, x2, y1, y2, letter):
        """A box drawn for A above the row, or its mirror image across the row for B."""
        if letter == "A":
            self.add(layer, x1, y1, x2, y2)
        else:
            self.add(layer, x1, WIDTH - y2, x2, WIDTH - y1)


def body_ring(drawing, pmos=False):
    """A tie ring 0.6 um outside everything drawn, 0.4 um wide, with contacts along its bottom side."""
    box = drawing.bbox().enlarged(600, 600)
    for x1, y1, x2, y2 in (
        (box.left - 400, box.bottom - 400, box.right + 400, box.bottom),
        (box.left - 400, box.top, box.right + 400, box.top + 400),
        (box.left - 400, box.bottom, box.left, box.top),
        (box.right, box.bottom, box.right + 400, box.top),
    ):
        drawing.add("Activ", x1, y1, x2, y2)
        drawing.add("Metal1", x1, y1, x2, y2)
    for x in range(box.left + 200, box.right - 360, 1000):
        drawing.add("Cont", x, box.bottom - 280, x + 160, box.bottom - 120)
    drawing.label("Metal1", "b", (box.center().x, box.bottom - 200))
    outer = box.enlarged(600, 600)
    if pmos:
        drawing.add("NWell", outer.left, outer.bottom, outer.right, outer.top)
        drawing.add("pSD", box.left + 200, box.bottom + 200, box.right - 200, box.top - 200)
    else:
        drawing.add("pSD", outer.left, outer.bottom, outer.right, outer.top)
    return drawing


def labels(drawing, row, names):
    """Labels at a row's anchors: names maps an anchor to the text, or leaves it unlabelled."""
    for anchor, text in names.items():
        layer, point = row.anchors[anchor]
        drawing.label(layer, text, point)


PAIR_LABELS = {"gate A": "ga", "drain A": "da", "gate B": "gb", "drain B": "db", "s": "s"}
SWAPPED = {"gate A": "gb", "drain A": "db", "gate B": "ga", "drain B": "da", "s": "s"}


def interdigitated(pattern="ABABABAB", names=PAIR_LABELS, changes=None):
    drawing = Drawing()
    row = Row(pattern, changes=changes)
    drawing.extend(row.shapes)
    labels(drawing, row, names)
    return body_ring(drawing)


def two_rows(rows, names=PAIR_LABELS, changes=(None, None), mirror=False):
    """Row 1 as drawn and row 2 (read left to right) as the half-turn of the reversed pattern, joined."""
    drawing = Drawing()
    first = Row(rows[0], joined=True, changes=changes[0])
    second = Row(rows[1][::-1], joined=True, changes=changes[1])
    right = first.right
    centre = right // 2
    drawing.extend(first.shapes)
    drawing.extend(second.shapes, db.Trans(db.Trans.R180, db.Vector(right, 2 * MIDDLE)))

    # A in the middle, B at both sides
    drawing.add("Metal1", centre - 115, WIDTH + 420, centre + 115, 2 * MIDDLE - WIDTH - 420)
    drawing.add("Metal2", centre - 115, WIDTH + 900, centre + 115, 2 * MIDDLE - WIDTH - 900)
    drawing.add("Metal3", centre - 150, 800, centre + 150, 2 * MIDDLE - 800)
    for x1, x2, bottom, layer in ((-700, -470, -680, "Metal1"), (-1300, -1070, -1200, "Metal2")):
        drawing.add(layer, x1, bottom, x2, 2 * MIDDLE - bottom)
        drawing.add(layer, right - x2, bottom, right - x1, 2 * MIDDLE - bottom)
    if mirror:
        # the reference's drain onto the common gate, and B's gate bars onto it
        drawing.add("Via1", centre - 95, MIDDLE - 95, centre + 95, MIDDLE + 95)
        drawing.add("Metal1", -700, MIDDLE - 115, right + 700, MIDDLE + 115)
    labels(drawing, first, names)
    return body_ring(drawing, pmos=mirror)


def common_centroid(rows=("ABAB", "BABA"), names=PAIR_LABELS, changes=(None, None)):
    return two_rows(rows, names, changes)


def mirror(changes=(None, None)):
    return two_rows(("BBABB", "BBABB"), {"gate A": "g", "drain B": "d", "s": "s"}, changes, mirror=True)


def placement(template, pattern=(), **fields):
    """The placement file of a case, given its name."""
    return lambda name: template.format(name=name, pattern=json.dumps(list(pattern)), **fields)


def cases():
    """(name, drawing, placement file text, transformation) of every case."""
    ident = db.Trans()
    pair_id = placement(PAIR, arrangement="interdigitated", pattern=["ABABABAB"])
    pair_cc = placement(PAIR, arrangement="common_centroid", pattern=["ABAB", "BABA"])
    mirror_place = placement(MIRROR, pattern=["BBABB", "BBABB"])

    yield "id_ok", interdigitated(), pair_id, ident
    yield "id_ok_swapped", interdigitated(names=SWAPPED), pair_id, ident
    yield "id_rotated", interdigitated(), pair_id, db.Trans(db.Trans.R90, db.Vector(0, 0))
    # gate 5 is the first finger of unit 2, an A unit; its strap is above the row
    yield "id_finger_across", interdigitated(changes={("finger", 5): (5, 0)}), pair_id, ident
    yield "id_finger_across_swapped", interdigitated(names=SWAPPED, changes={("finger", 5): (5, 0)}), pair_id, ident
    yield "id_finger_along", interdigitated(changes={("finger", 5): (0, -5)}), pair_id, ident
    yield "id_via_moved", interdigitated(changes={("drain via", 2): (5, 0)}), pair_id, ident
    yield "id_via_moved_swapped", interdigitated(names=SWAPPED, changes={("drain via", 2): (5, 0)}), pair_id, ident
    yield "id_no_stub", interdigitated(changes={("no stub", 2): None}), pair_id, ident
    yield "id_no_b_strap", interdigitated(changes={("no strap", "B"): None}), pair_id, ident
    yield "id_pattern_short", interdigitated(), placement(PAIR, arrangement="interdigitated", pattern=["ABABAB"]), ident
    yield "id_mos_labels", interdigitated(names={"gate A": "g", "drain A": "d", "s": "s"}), pair_id, ident
    yield "id_labels_shorted", shorted(), pair_id, ident
    yield "id_label_off", off_shape(), pair_id, ident
    yield "id_no_arrangement", interdigitated(), placement(PAIR, arrangement="nokit", pattern=["ABABABAB"]), ident
    yield "array_only", interdigitated(names={"gate A": "g", "drain A": "d", "s": "s"}), placement(ARRAY), ident

    yield "cc_ok", common_centroid(), pair_cc, ident
    yield "cc_ok_swapped", common_centroid(names=SWAPPED), pair_cc, ident
    yield "cc_unit_swapped", common_centroid(rows=("ABAB", "BAAB")), pair_cc, ident
    # one of A's eight fingers 40 nm to the right moves A's centroid by exactly 5 nm
    yield "cc_centroid_5nm", common_centroid(changes=({("finger", 5): (40, 0)}, None)), pair_cc, ident
    yield "cc_centroid_5nm_swapped", common_centroid(names=SWAPPED, changes=({("finger", 5): (40, 0)}, None)), pair_cc, ident
    # two of B's fingers 5 nm apart in opposite directions keep its centroid
    yield "cc_fingers_opposed", common_centroid(changes=({("finger", 3): (5, 0), ("finger", 7): (-5, 0)}, None)), pair_cc, ident
    # gate 3 is B's, its strap below the row
    yield "cc_finger_along", common_centroid(changes=({("finger", 3): (0, -5)}, None)), pair_cc, ident
    yield "cc_shift_1nm", common_centroid(), pair_cc, db.Trans(db.Vector(1, 0))
    yield "cc_shift_5nm", common_centroid(), pair_cc, db.Trans(db.Vector(5, 0))

    yield "mirror_ok", mirror(), mirror_place, ident
    yield "mirror_finger_across", mirror(changes=({("finger", 1): (5, 0)}, None)), mirror_place, ident
    yield "mirror_finger_along", mirror(changes=({("finger", 1): (0, -5)}, None)), mirror_place, ident
    yield "mirror_drain_via", mirror(changes=({("drain via", 0): (0, 5)}, None)), mirror_place, ident


def shorted():
    """The ga label moved onto A's drain bus."""
    drawing = interdigitated(names={"drain A": "da", "gate B": "gb", "drain B": "db", "s": "s"})
    layer, (x, y) = Row("ABABABAB").anchors["drain A"]
    drawing.label(layer, "ga", (x + 500, y))
    return drawing


def off_shape():
    """The ga label 0.5 um above A's gate bar, where no Metal1 is."""
    drawing = interdigitated(names={"drain A": "da", "gate B": "gb", "drain B": "db", "s": "s"})
    layer, (x, y) = Row("ABABABAB").anchors["gate A"]
    drawing.label(layer, "ga", (x, y + 500))
    return drawing


def main():
    folder = folder_from_argv()
    for name, drawing, place, trans in cases():
        drawing.write(folder, name, trans)
        (folder / f"{name}.toml").write_text(place(name))
    (folder / "garbled.gds").write_bytes(b"this is not a GDS file\n")


if __name__ == "__main__":
    main()
