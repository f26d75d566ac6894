"""The layout script, rings part: every tie ring and isolation ring that the placement file calls for is closed.

A ring is closed when its shape, after merging, is one polygon with one hole, and the hole holds the devices
it guards. For each primitive of the placement file:

- mos_array of sg13_lv_nmos: a closed P+ body ring (Activ and pSD outside NWell) around its gates;
- mos_array of sg13_lv_pmos: a closed N+ body ring (Activ without pSD, inside NWell) around its gates;
- isolated_nmos: a closed P+ body ring around its gates; a closed NWell ring whose hole holds that body ring;
  a closed N+ tie ring inside the NWell ring; nBuLay under the whole hole of the NWell ring and inside its
  outer edge; and a closed P+ substrate ring whose hole holds the NWell ring.

Usage: python -m checks.rings CELL...   (reads cells/CELL/place.toml and build/CELL/CELL.gds)
"""

import sys
from collections import Counter

import klayout.db as db

from checks.layout import CheckError, Layout, gds_path, main, read_place


def closed_rings(region):
    """Polygons of a merged region with exactly one hole, each as (ring, hole, hull) regions."""
    rings = []
    for polygon in region.each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        rings.append((db.Region(polygon), hole, hull))
    return rings


def inside(inner, outer):
    """True when every part of region inner lies in region outer."""
    return (inner - outer).is_empty()


def expected_rings(place):
    """Counts of the rings that the placement file's primitives draw."""
    counts = Counter()
    for primitive in place.get("primitive", []):
        kind = primitive["kind"]
        device = primitive.get("device", "")
        if kind == "mos_array" and device == "sg13_lv_nmos":
            counts["P+ body"] += 1
        elif kind == "mos_array" and device == "sg13_lv_pmos":
            counts["N+ body"] += 1
        elif kind == "isolated_nmos":
            counts["P+ body"] += 1
            counts["NWell isolation"] += 1
        elif kind == "mos_array":
            raise CheckError(f"primitive {primitive['name']}: no ring rule for device {device!r}")
        else:
            raise CheckError(f"primitive {primitive['name']}: no ring rule for kind {kind!r}")
    return counts


def check_rings(report, cell, layout, place):
    """Proves the rings of one cell; each finding goes to report."""
    expected = expected_rings(place)
    if not expected:
        raise CheckError(f"placement file of {cell} names no primitive with rings")
    layout.require("Activ", "GatPoly", "Cont")
    if expected["P+ body"]:
        layout.require("pSD")
    if expected["N+ body"] or expected["NWell isolation"]:
        layout.require("NWell")
    if expected["NWell isolation"]:
        layout.require("nBuLay")

    activ = layout.region("Activ")
    psd = layout.region("pSD")
    nwell = layout.region("NWell")
    nbulay = layout.region("nBuLay")
    gates = layout.region("GatPoly") & activ
    if gates.is_empty():
        raise CheckError(f"{layout.path}: no gate, so no device for a ring to guard")
    pplus = (activ & psd) - nwell
    nplus = (activ - psd) & nwell
    ngates = gates - nwell
    pgates = gates & nwell
    prings = closed_rings(pplus)
    nrings = closed_rings(nplus)
    wrings = closed_rings(nwell)
    um2 = layout.dbu * layout.dbu

    def holds_gates(rings, gates_of):
        return [ring for ring in rings if not (gates_of & ring[1]).is_empty()]

    # body rings: every gate lies in the hole of a closed tie ring of its polarity
    for label, rings, gates_of, need in (
        ("P+ body", prings, ngates, expected["P+ body"]),
        ("N+ body", nrings, pgates, expected["N+ body"]),
    ):
        if not need:
            continue
        guarding = holds_gates(rings, gates_of)
        if gates_of.is_empty():
            report.fail(cell, f"{label} ring: the placement file draws {need}, but the GDS has no gate of that polarity")
            continue
        loose = gates_of - sum((ring[1] for ring in guarding), db.Region())
        if not loose.is_empty():
            box = loose.bbox()
            report.fail(
                cell,
                f"{label} ring not closed: a gate at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um "
                "lies in no closed ring (the tie's shape has no single hole around it)",
            )
            continue
        report.ok(cell, f"{label} ring closed: every gate lies in the one hole of a closed tie ring (rings holding gates: {len(guarding)})")

    isolations = expected["NWell isolation"]
    if not isolations:
        return
    found = 0
    for ring, hole, hull in wrings:
        held = ngates & hole
        if held.is_empty():
            continue
        found += 1
        box = hull.bbox()
        where = f"NWell ring at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um"
        bodies = [p for p in prings if inside(p[2], hole) and not (held & p[1]).is_empty()]
        if not inside(held, sum((p[1] for p in bodies), db.Region())):
            report.fail(cell, f"{where}: the P+ body ring inside it is not closed around its gates")
        else:
            report.ok(cell, f"{where}: closed P+ body ring inside it around its gates")
        ties = [n for n in nrings if inside(n[0], ring) and inside(hole, n[1])]
        if not ties:
            report.fail(cell, f"{where}: its N+ tie ring is not closed")
        else:
            report.ok(cell, f"{where}: N+ tie ring closed inside it")
        buried = nbulay & hull
        if not inside(hole, nbulay):
            report.fail(cell, f"{where}: nBuLay does not cover the ring's hole, so the p-well is open to the substrate below")
        elif not inside(nbulay.interacting(hole), hull):
            report.fail(cell, f"{where}: nBuLay reaches beyond the NWell ring's outer edge")
        else:
            report.ok(cell, f"{where}: nBuLay covers its hole ({buried.area() * um2:.2f} um2) and lies inside its outer edge")
        outer = [p for p in prings if inside(hull, p[1])]
        if not outer:
            report.fail(cell, f"{where}: no closed P+ substrate ring around it")
        else:
            report.ok(cell, f"{where}: closed P+ substrate ring around it")
    if found < isolations:
        report.fail(
            cell,
            f"NWell isolation ring not closed: the placement file draws {isolations}, and {found} NWell shape(s) have "
            "one hole that holds gates",
        )
    else:
        report.ok(cell, f"NWell isolation ring closed: {found} with one hole around gates")


def check_cell(report, cell, build="build"):
    check_rings(report, cell, Layout(gds_path(cell, build), cell), read_place(cell))


if __name__ == "__main__":
    sys.exit(main("rings", check_cell))
