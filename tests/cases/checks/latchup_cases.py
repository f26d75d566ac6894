"""Writes the cases of the latch-up tie check (checks/latchup.py) into a folder, one CASE.gds each.

Run by checks/tests/test_latchup.py; python tests/cases/checks/latchup_cases.py OUTPUT_FOLDER.
Lengths in um. A substrate tie is a 1 x 4 um P+ Activ at x 0 to 1 with a contact; the N+ Activ beside it
is 1 um tall, so its farthest part is its far edge.
"""

from draw import Case, folder_from_argv


def tie(case, x=0.0, y=0.0, contact=True):
    case.box("Activ", x, y, x + 1, y + 4).box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 4.2)
    if contact:
        case.box("Cont", x + 0.42, y + 1.92, x + 0.58, y + 2.08)
    return case


def nplus(case, x1, x2, y=1.5):
    return case.box("Activ", x1, y, x2, y + 1)


def cases():
    # the far edge of the N+ Activ 19.99 and 20.01 um from the tie's edge at x 1
    yield tie(nplus(Case("tie_19p99"), 3, 20.99))
    yield tie(nplus(Case("tie_20p01"), 3, 21.01))
    # two N+ areas, 15 and 18 um from the tie on its left and right, and the same mirrored
    yield tie(nplus(nplus(Case("worst_right"), 3, 16), -18, -2))
    yield tie(nplus(nplus(Case("worst_left"), 3, 19), -15, -2))
    # a hand calculation: the far corner (13, 13) of an N+ square from the tie's corner (1, 4)
    yield tie(Case("diagonal").box("Activ", 5, 8, 13, 13))
    # an uncontacted P+ Activ is no tie
    yield tie(nplus(Case("no_contact"), 3, 8), contact=False)
    # N+ in a p-well isolated by an NWell ring over nBuLay; the tie is outside the ring, then inside it
    outside = Case("isolated_tie_outside")
    outside.ring("NWell", -1, -1, 12, 8, 1.25).box("nBuLay", -0.6, -0.6, 11.6, 7.6)
    nplus(outside, 3, 6)
    tie(outside, x=-4.0)
    yield outside
    inside = Case("isolated_tie_inside")
    inside.ring("NWell", -1, -1, 12, 8, 1.25).box("nBuLay", -0.6, -0.6, 11.6, 7.6)
    nplus(inside, 3, 6)
    tie(inside, x=1.0)
    yield inside
    # the same ring without nBuLay: the p-region inside joins the substrate below, so the outer tie counts
    open_ring = Case("ring_without_nbulay")
    open_ring.ring("NWell", -1, -1, 12, 8, 1.25)
    nplus(open_ring, 3, 6)
    tie(open_ring, x=-4.0)
    yield open_ring
    # N+ inside NWell only (an N+ tie): nothing outside a well
    yield Case("nwell_only").box("NWell", -1, -1, 5, 5).box("Activ", 0, 0, 1, 1).box("Cont", 0.42, 0.42, 0.58, 0.58)
    yield Case("no_activ").box("Metal1", 0, 0, 1, 1)


def main():
    folder = folder_from_argv()
    for case in cases():
        case.write(folder)
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x1c")


if __name__ == "__main__":
    main()
