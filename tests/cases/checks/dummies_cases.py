"""Writes the cases of the dummies-and-cuts check (checks/dummies.py) into a folder: CASE.gds and CASE.toml.

Run by checks/tests/test_dummies.py; python tests/cases/checks/dummies_cases.py OUTPUT_FOLDER.
Lengths in um. A row of 4 fingers and a dummy at each end: 0.13 um gates at a 0.51 um pitch across a 2 um
Activ, the fingers joined by a poly strap above the Activ, each dummy a poly stripe of its own.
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
    (folder / "other_cell.toml").write_text(PLACE.format(cell="other_cell"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02")


if __name__ == "__main__":
    main()
