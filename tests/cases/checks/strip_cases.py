"""Writes the resistor strip and MIM bank cases of the own checks into a folder: CASE.gds and CASE.toml for each.

Run by the tests of checks/rings.py, checks/dummies.py, checks/pcell_peer.py, checks/latchup.py and
checks/symmetry.py; python tests/cases/checks/strip_cases.py OUTPUT_FOLDER.
Lengths in um. A row holds 1 x 3 um rhigh strips (draw.strip) 0.9 um apart, a dummy at each end of 2 strips,
inside a 0.3 um P+ tie ring labelled sub 0.35 um beyond the outermost resistor layer. A dummy's heads are tied to
the ring by Metal1 straps. The strips' own heads are left unlabelled, since no check here traces them. A bank
holds 2 x 2 MIM units of 5 um, 7.5 um apart, each in a hole of a P+ tie grid 3.6 um beyond it: a ring around the
bank with a tie line between neighbouring units. The peer_* files stand in for a PCell peer: one strip or one MIM
unit alone.
"""

import klayout.db as db

from draw import Case, folder_from_argv, strip, tie_ring

STRIP = """# written by tests/cases/checks/strip_cases.py
cell = "{name}"
ports = ["p", "m", "sub"]

[[primitive]]
name = "r1"
kind = "{kind}"
width = 1.0
length = 3.0
strips = 2
connection = "parallel"
dummies = 1
nets = {{ p = "p", m = "m", sub = "sub" }}
"""

BANK = """# written by tests/cases/checks/strip_cases.py
cell = "{name}"
ports = ["top", "bottom", "sub"]

[[primitive]]
name = "c1"
kind = "cmim_bank"
width = 5.0
length = 5.0
rows = 2
columns = 2
nets = {{ top = "top", bottom = "bottom", sub = "sub" }}
"""

PITCH = 1.9
WIDTH, LENGTH = 1.0, 3.0
UNIT, GAP = 5.0, 7.5


def row(name, rhigh=True, bodies=4, skip=(), ring=True, net="sub", tied=((0, "bottom"), (0, "top"), (3, "bottom"), (3, "top"))):
    """A row of bodies, each at x = 1.9 k, with the heads named in tied strapped to the ring."""
    case = Case(name)
    for index in range(bodies):
        if index not in skip:
            strip(case, PITCH * index, 0, WIDTH, LENGTH, rhigh)
    right = PITCH * (bodies - 1) + WIDTH
    if ring:
        tie_ring(case, -0.85, -1.26, right + 0.85, LENGTH + 1.26, net=net)
    for index, end in tied:
        x = PITCH * index
        if end == "bottom":
            case.box("Metal1", x + 0.02, -0.96, x + WIDTH - 0.02, -0.41)
        else:
            case.box("Metal1", x + 0.02, LENGTH + 0.41, x + WIDTH - 0.02, LENGTH + 0.96)
    return case


def bank(name, gap=GAP, lines=True):
    case = Case(name)
    for i in range(2):
        for j in range(2):
            x, y = i * (UNIT + gap), j * (UNIT + gap)
            case.box("MIM", x, y, x + UNIT, y + UNIT)
            case.box("Metal5", x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)
    side = 2 * UNIT + gap
    if lines:
        low, high = UNIT + 3.6, UNIT + 3.9
        for x1, y1, x2, y2 in ((low, -3.6, high, side + 3.6), (-3.6, low, side + 3.6, high)):
            case.box("Activ", x1, y1, x2, y2).box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03).box("Metal1", x1, y1, x2, y2)
    return tie_ring(case, -3.9, -3.9, side + 3.9, side + 3.9)


def strips():
    yield row("strip_ok"), "rhigh_strip"
    yield row("strip_rppd_ok", rhigh=False), "rppd_strip"
    yield row("strip_ring_gap").cut("Activ", -0.9, 1.2, -0.5, 1.6), "rhigh_strip"
    yield row("strip_ring_psd_gap").cut("pSD", -0.95, 1.2, -0.5, 1.6), "rhigh_strip"
    # the ring carries vss, and the label sub sits on a pad of its own
    yield row("strip_ring_off_net", net="vss").box("Metal1", 10, 0, 11, 1).label("Metal1", "sub", 10.5, 0.5), "rhigh_strip"
    yield strip(row("strip_body_outside"), 12, 0, WIDTH, LENGTH), "rhigh_strip"
    yield row("strip_dummy_head_on_p", tied=((0, "bottom"), (3, "bottom"), (3, "top"))).label("Metal1", "p", 0.5, 3.28), "rhigh_strip"
    yield row("strip_dummy_head_floating", tied=((0, "bottom"), (0, "top"), (3, "top"))), "rhigh_strip"
    yield row("strip_dummy_missing", skip=(0,), tied=((3, "bottom"), (3, "top"))), "rhigh_strip"
    yield row("strip_on_sub", tied=((0, "bottom"), (0, "top"), (1, "bottom"), (1, "top"), (3, "bottom"), (3, "top"))), "rhigh_strip"
    yield row("strip_no_polyres").clear("PolyRes"), "rhigh_strip"
    turned = row("strip_turned")
    turned.top.transform(db.Trans(db.Trans.R90, db.Vector()))
    yield turned, "rhigh_strip"
    # one strip's pSD 5 nm wider on its right, one Cont bar 5 nm short, one SalBlock gone
    yield row("strip_psd_wide").box("pSD", PITCH + 1.18, -0.61, PITCH + 1.185, LENGTH + 0.61), "rhigh_strip"
    yield row("strip_cont_short").cut("Cont", 2 * PITCH + 0.925, -0.4, 2 * PITCH + 0.95, -0.1), "rhigh_strip"
    yield row("strip_no_salblock").cut("SalBlock", PITCH - 0.25, 0, PITCH + 1.25, LENGTH), "rhigh_strip"


def banks():
    yield bank("bank_ok")
    yield bank("bank_ring_gap").cut("Activ", -4.0, 2.0, -3.5, 3.0)
    # four units in the one hole of a ring, as the kit's LVS deck can't read them
    yield bank("bank_shared_hole", gap=1.0, lines=False)
    # one unit 5 nm wider than the others
    yield bank("bank_mim_wide").box("MIM", UNIT, 0, UNIT + 0.005, UNIT)


def peers():
    yield strip(Case("peer_rhigh"), 0, 0, WIDTH, LENGTH)
    yield strip(Case("peer_rppd"), 0, 0, WIDTH, LENGTH, rhigh=False)
    yield strip(strip(Case("peer_two"), 0, 0, WIDTH, LENGTH), PITCH, 0, WIDTH, LENGTH)
    yield Case("peer_mim").box("MIM", 0, 0, UNIT, UNIT).box("Metal5", -0.6, -0.6, UNIT + 0.6, UNIT + 0.6)


def main():
    folder = folder_from_argv()
    for case, kind in strips():
        case.write(folder)
        (folder / f"{case.name}.toml").write_text(STRIP.format(name=case.name, kind=kind))
    for case in banks():
        case.write(folder)
        (folder / f"{case.name}.toml").write_text(BANK.format(name=case.name))
    for case in peers():
        case.write(folder)


if __name__ == "__main__":
    main()
