"""Writes the cases of the dummies-and-cuts check (checks/dummies.py) into a folder: CASE.gds and CASE.toml.

Run by checks/tests/test_dummies.py; python tests/cases/checks/dummies_cases.py OUTPUT_FOLDER.
Lengths in um. A row of 4 fingers and a dummy at each end: 0.13 um gates at a 0.51 um pitch across a 2 um
Activ, the fingers joined by a poly strap above the Activ, each dummy a poly stripe of its own. The rows of a
pair or mirror have the same pitch, two fingers to a unit, device A's strap above the row and B's below it.
"""

from draw import Case, folder_from_argv

PLACE = """# written by tests/cases/checks/dummies_cases.py
cell = "{cell}"
ports = ["d", "g", "s", "b"]

[[primitive]]
name = "m1"
kind = "mos_array"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
fingers = 4
dummies = 1
nets = {{ d = "d", g = "g", s = "s", b = "b" }}
"""

PAIR = """# written by tests/cases/checks/dummies_cases.py
cell = "{cell}"
ports = ["da", "db", "ga", "gb", "s", "b"]

[[primitive]]
name = "m1"
kind = "{kind}"
device = "sg13_lv_nmos"
finger_width = 2.0
length = 0.13
pattern = {pattern}
dummies = 1
nets = {{ da = "da", db = "db", ga = "ga", gb = "gb", s = "s", b = "b" }}
"""

PITCH, LENGTH = 0.51, 0.13


def row(name, skip=(), contact=(0.16, 0.16), via=0.19):
    case = Case(name).box("Activ", 0, 0, 3.36, 2)
    for index in range(6):
        if index in skip:
            continue
        x = 0.34 + index * PITCH
        if index in (0, 5):
            case.box("GatPoly", x, -0.5, x + LENGTH, 2.18)
        else:
            case.box("GatPoly", x, -0.18, x + LENGTH, 2.3)
    case.box("GatPoly", 0.34 + PITCH, 2.3, 0.34 + 4 * PITCH + LENGTH, 2.6)
    width, height = contact
    case.box("Cont", 0.09, 0.92, 0.09 + width, 0.92 + height).box("Cont", 0.09, 0.4, 0.25, 0.56)
    case.box("Metal1", 0.04, 0.35, 0.3, 1.2).box("Via1", 0.075, 0.95, 0.075 + via, 0.95 + via)
    return case


def pair_row(case, units, y=0.0, skip=(), detached=(), dummies=(1, 1)):
    """A row of units at height y; skip leaves stripes out and detached cuts fingers off their strap."""
    left, right = dummies
    letters = "x" * left + "".join(letter * 2 for letter in units) + "x" * right
    case.box("Activ", 0, y, 0.68 + (len(letters) - 1) * PITCH + LENGTH, y + 2)
    spans = {}
    for index, letter in enumerate(letters):
        x = 0.34 + index * PITCH
        if letter != "x":
            spans.setdefault(letter, []).append(x)
        if index in skip:
            continue
        if letter == "A" and index not in detached:
            case.box("GatPoly", x, y - 0.18, x + LENGTH, y + 2.3)
        elif letter == "B" and index not in detached:
            case.box("GatPoly", x, y - 0.3, x + LENGTH, y + 2.18)
        else:
            case.box("GatPoly", x, y - 0.18, x + LENGTH, y + 2.18)
    if "A" in spans:
        case.box("GatPoly", min(spans["A"]), y + 2.3, max(spans["A"]) + LENGTH, y + 2.6)
    if "B" in spans:
        case.box("GatPoly", min(spans["B"]), y - 0.6, max(spans["B"]) + LENGTH, y - 0.3)
    case.box("Cont", 0.09, y + 0.92, 0.25, y + 1.08).box("Metal1", 0.04, y + 0.35, 0.3, y + 1.2)
    case.box("Via1", 0.075, y + 0.95, 0.265, y + 1.14)
    return case


def pair_cases():
    """(case, kind, pattern of the placement file) of each pair and mirror case."""
    yield pair_row(Case("pair_ok"), "ABAB"), "pair", ["ABAB"]
    yield pair_row(Case("pair_left_dummy_missing"), "ABAB", skip=(0,)), "pair", ["ABAB"]
    yield pair_row(Case("pair_right_dummy_missing"), "ABAB", skip=(9,)), "pair", ["ABAB"]
    yield pair_row(Case("pair_extra_dummy"), "ABAB", dummies=(2, 1)), "pair", ["ABAB"]
    yield pair_row(Case("pair_finger_detached"), "ABAB", detached=(3,)), "pair", ["ABAB"]
    yield pair_row(pair_row(Case("pair_two_rows"), "ABAB"), "BABA", y=-4), "pair", ["ABAB", "BABA"]
    yield pair_row(pair_row(Case("pair_one_row_of_two"), "ABAB"), "BABA", y=-4), "pair", ["ABAB"]
    yield pair_row(Case("pair_two_rows_of_one"), "ABAB"), "pair", ["ABAB", "BABA"]
    yield pair_row(Case("mirror_reference_first"), "ABBBB"), "mirror", ["ABBBB"]
    yield pair_row(Case("mirror_reference_last"), "BBBBA"), "mirror", ["BBBBA"]
    yield pair_row(pair_row(Case("mirror_two_rows"), "BBABB"), "BBABB", y=-4), "mirror", ["BBABB", "BBABB"]


def cases():
    yield row("row_ok")
    yield row("left_dummy_missing", skip=(0,))
    yield row("right_dummy_missing", skip=(5,))
    yield row("finger_missing", skip=(2,))
    yield row("contact_0p155", contact=(0.155, 0.155))
    yield row("contact_0p16x0p165", contact=(0.16, 0.165))
    yield row("via1_0p2", via=0.2)
    yield Case("empty")


def main():
    folder = folder_from_argv()
    for case in cases():
        case.write(folder)
        (folder / f"{case.name}.toml").write_text(PLACE.format(cell=case.name))
    joined = row("dummies_joined").box("GatPoly", 0.34, -0.8, 0.34 + 5 * PITCH + LENGTH, -0.5)
    joined.write(folder)
    (folder / "dummies_joined.toml").write_text(PLACE.format(cell="dummies_joined"))
    for case, kind, pattern in pair_cases():
        case.write(folder)
        text = "[" + ", ".join(f'"{units}"' for units in pattern) + "]"
        (folder / f"{case.name}.toml").write_text(PAIR.format(cell=case.name, kind=kind, pattern=text))
    (folder / "other_cell.toml").write_text(PLACE.format(cell="other_cell"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02")


if __name__ == "__main__":
    main()
