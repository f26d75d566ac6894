"""Latch-up ties, rule LU.b: every part of an N+ active area outside a well lies within 20 um of a substrate tie.

N+ active is Activ without pSD (and without nSD's block purpose). It is outside a well where it lies outside
NWell and outside PWell's block purpose, that is in the p-type substrate or in a p-well isolated by an NWell
ring over nBuLay. A substrate tie is P+ active (Activ and pSD) in the same p-region, with a contact on it.
The p-regions are the parts of the cell outside NWell: a part wholly over nBuLay is an isolated p-well of its
own, and every other part is the one substrate, so a tie on the far side of an isolation ring does not count.

The distance is Euclidean: the check grows the ties by a polygon inscribed in a circle of 20 um, at most
0.25 nm short of the circle (layout.circle), and fails on any N+ active left outside. It reports the worst
distance of each cell, found by bisection to 1 nm.

Usage: python -m checks.latchup CELL...   (reads build/CELL/CELL.gds)
"""

import math
import sys

import klayout.db as db

from checks.layout import Layout, circle, gds_path, main

LU_B_UM = 20.0


def regions(layout):
    """(N+ active, substrate ties) of each p-region of the cell."""
    layout.require("Activ")
    activ = layout.region("Activ")
    psd = layout.region("pSD")
    nwell = layout.region("NWell")
    frame = db.Region(layout.top.bbox().enlarged(layout.units(1.0)))
    pwell = frame - nwell - layout.region("PWell.block")
    nbulay = layout.region("nBuLay")
    nactive = activ - psd - layout.region("nSD.block")
    ties = (activ & psd).interacting(layout.region("Cont"))
    substrate = db.Region()
    groups = []
    for polygon in pwell.each():
        part = db.Region(polygon)
        if (part - nbulay).is_empty():
            groups.append(("isolated p-well", part))
        else:
            substrate += part
    groups.insert(0, ("substrate", substrate))
    found = []
    for name, part in groups:
        found.append((name, nactive & part, ties & part))
    return found


def uncovered(nactive, ties, radius, points=None, scale=1.0):
    """The part of nactive farther than radius (database units) from ties.

    The ties grow by a polygon of points corners (by default, those of layout.circle) with its corners at
    radius times scale.
    """
    if radius <= 0:
        return nactive - ties
    return nactive - (ties.minkowski_sum(circle(radius * scale, points)) + ties)


def covered(nactive, ties, radius, points=None, scale=1.0):
    """True when every part of nactive lies within radius (database units) of ties."""
    return uncovered(nactive, ties, radius, points, scale).is_empty()


def bisect(test, low, high):
    """Least value in (low, high] for which test holds, given that it fails at low and holds at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def worst_distance(nactive, ties, limit):
    """Greatest distance in database units from nactive to ties, to 1 unit, or None beyond limit.

    Coarse polygons of 64 corners bracket the distance first: one inscribed in the circle covers less than the
    circle, and one around it (corners at radius / cos(pi / 64)) covers more. The fine polygon of layout.circle
    then settles the bracket.
    """
    if not covered(nactive, ties, limit):
        return None
    if covered(nactive, ties, 0):
        return 0
    coarse = 64
    outside = 1 / math.cos(math.pi / coarse)
    upper = bisect(lambda r: covered(nactive, ties, r, coarse), 0, limit)
    lower = bisect(lambda r: covered(nactive, ties, r, coarse, outside), 0, upper) - 1
    return bisect(lambda r: covered(nactive, ties, r), lower, upper)


def check_latchup(report, cell, layout):
    limit = layout.units(LU_B_UM)
    checked = 0
    worst = None
    for name, nactive, ties in regions(layout):
        if nactive.is_empty():
            continue
        checked += 1
        if ties.is_empty():
            box = nactive.bbox()
            report.fail(
                cell,
                f"LU.b: N+ active in the {name} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um "
                "has no contacted substrate tie in its p-region",
            )
            continue
        far = uncovered(nactive, ties, limit)
        if not far.is_empty():
            box = far.bbox()
            distance = worst_distance(nactive, ties, 4 * limit)
            text = f"{layout.um(distance):.3f} um" if distance is not None else f"more than {4 * LU_B_UM:g} um"
            report.fail(
                cell,
                f"LU.b: N+ active in the {name} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um "
                f"lies {text} from a substrate tie (limit {LU_B_UM:g} um)",
            )
            continue
        distance = worst_distance(nactive, ties, limit)
        worst = distance if worst is None else max(worst, distance)
        report.ok(cell, f"LU.b: N+ active in the {name}: worst distance to a tie {layout.um(distance):.3f} um (limit {LU_B_UM:g} um)")
    if not checked:
        report.ok(cell, "LU.b: no N+ active outside a well")
    elif worst is not None:
        report.note(cell, f"LU.b worst distance {layout.um(worst):.3f} um")


def check_cell(report, cell, build="build"):
    check_latchup(report, cell, Layout(gds_path(cell, build), cell))


if __name__ == "__main__":
    sys.exit(main("latchup", check_cell))
