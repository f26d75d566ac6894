"""Dummies and cuts: every array row holds its fingers and its dummies, and every contact and Via1 is square.

Sign-off LVS drops shorted dummies, so it passes a row that has lost one; and the kit's decks apply Cnt.a to
square contacts only. This check reads the placement file and the GDS:

- A row is an Activ polygon with gates on it (GatPoly over Activ). The stripes of a row are the parts of that
  overlap, in order along the row. A stripe is a finger when its poly polygon holds more than one stripe of the
  row (a gate strap), and a dummy when it is the only one. A mos_array or isolated_nmos has one strap. A pair
  has two per row, one for each device, on opposite sides of the row, and a mirror one or two. Each mos_array
  or isolated_nmos of the placement file must have a row with its finger count of finger stripes between its
  dummy count of lone stripes at each end. Each row of a pair's or mirror's pattern must have such a row with
  two finger stripes per unit. No row may be left over.
- Every contact (Cont) is a 0.16 um square and every Via1 a 0.19 um square, exactly.

Usage: python -m checks.dummies CELL...   (reads cells/CELL/place.toml and build/CELL/CELL.gds)
"""

import sys
from collections import namedtuple

import klayout.db as db

from checks.layout import LAYERS, MOS_KINDS, PAIRED_KINDS, CheckError, Layout, gds_path, main, pattern_rows, read_place

CUTS = (("Cont", 0.16), ("Via1", 0.19))

Row = namedtuple("Row", "box pattern")


def rows(layout):
    """Each row of the cell: its Activ box and the pattern of its stripes along it, 'g' for a stripe whose poly
    polygon holds other stripes of the row (a finger) and 'x' for a lone one (a dummy)."""
    layout.require("Activ", "GatPoly")
    activ = layout.region("Activ")
    poly = layout.region("GatPoly")
    strips = poly & activ
    components = [db.Region(part) for part in poly.each()]
    found = []
    for polygon in activ.each():
        row = db.Region(polygon)
        stripes = list((strips & row).each())
        if not stripes:
            continue
        box = polygon.bbox()
        along_x = box.width() >= box.height()
        stripes.sort(key=lambda stripe: stripe.bbox().center().x if along_x else stripe.bbox().center().y)
        owners = []
        for stripe in stripes:
            touching = [index for index, part in enumerate(components) if not part.interacting(db.Region(stripe)).is_empty()]
            if len(touching) != 1:
                raise CheckError(f"a gate stripe at {stripe.bbox()} lies on {len(touching)} poly polygons")
            owners.append(touching[0])
        pattern = "".join("g" if owners.count(owner) > 1 else "x" for owner in owners)
        found.append(Row(box, pattern))
    return found


def runs(pattern):
    """A stripe pattern written short: xggggx as 1 x, 4 g, 1 x."""
    parts = []
    for letter in pattern:
        if parts and parts[-1][0] == letter:
            parts[-1][1] += 1
        else:
            parts.append([letter, 1])
    return ", ".join(f"{count} {letter}" for letter, count in parts)


def expected_patterns(primitive):
    """(label, stripe pattern) of each row that a primitive draws."""
    name = primitive["name"]
    dummies = primitive.get("dummies", 1)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise CheckError(f"primitive {name}: dummies {dummies!r} is not a count")
    if primitive["kind"] in PAIRED_KINDS:
        pattern = pattern_rows(primitive)
        labels = [name] if len(pattern) == 1 else [f"{name} row {index}" for index in range(1, len(pattern) + 1)]
        return [(label, "x" * dummies + "g" * (2 * len(units)) + "x" * dummies) for label, units in zip(labels, pattern)]
    fingers = primitive.get("fingers")
    if fingers is None:
        raise CheckError(f"primitive {name} has no fingers in the placement file")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CheckError(f"primitive {name}: fingers {fingers!r} is not a count")
    return [(name, "x" * dummies + "g" * fingers + "x" * dummies)]


def check_rows(report, cell, layout, place):
    wanted = [row for p in place.get("primitive", []) if p["kind"] in MOS_KINDS for row in expected_patterns(p)]
    if not wanted:
        raise CheckError(f"placement file of {cell} names no array")
    found = rows(layout)
    left = list(found)
    for name, pattern in wanted:
        match = next((row for row in left if row.pattern == pattern), None)
        if match is None:
            seen = ", ".join(f"{row.pattern.count('g')} strap and {row.pattern.count('x')} lone stripes ({runs(row.pattern)})" for row in left)
            report.fail(
                cell,
                f"{name}: no row with {pattern.count('g')} finger stripes between {pattern.index('g')} dummy stripe(s) "
                f"at each end ({runs(pattern)}); the rows hold {seen or 'nothing'}",
            )
            continue
        left.remove(match)
        report.ok(cell, f"{name}: a row of {len(pattern)} stripes, dummies at both ends ({runs(pattern)})")
    for row in left:
        report.fail(cell, f"a row at ({layout.um(row.box.left):.3f}, {layout.um(row.box.bottom):.3f}) um that no primitive places ({runs(row.pattern)})")


def cut_boxes(layout, name):
    """Each shape of a cut layer as (is a box, its bounding box), flattened through the hierarchy."""
    number, datatype = LAYERS[name]
    index = layout.layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    iterator = layout.top.begin_shapes_rec(index)
    while not iterator.at_end():
        polygon = iterator.shape().polygon.transformed(iterator.trans())
        found.append((polygon.is_box(), polygon.bbox()))
        iterator.next()
    return found


def check_cuts(report, cell, layout):
    layout.require("Cont")
    for name, size_um in CUTS:
        size = layout.units(size_um)
        cuts = cut_boxes(layout, name)
        wrong = [box for square, box in cuts if not square or box.width() != size or box.height() != size]
        for box in wrong[:5]:
            report.fail(
                cell,
                f"{name} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um is {layout.um(box.width()):.3f} x "
                f"{layout.um(box.height()):.3f} um, not a {size_um:g} um square",
            )
        if len(wrong) > 5:
            report.fail(cell, f"{len(wrong) - 5} more {name} shapes are not {size_um:g} um squares")
        if not wrong:
            report.ok(cell, f"{len(cuts)} {name} shapes, each a {size_um:g} um square")


def check_dummies(report, cell, layout, place):
    check_rows(report, cell, layout, place)
    check_cuts(report, cell, layout)


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    check_dummies(report, cell, Layout(gds_path(cell, build), place["cell"]), place)


if __name__ == "__main__":
    sys.exit(main("dummies", check_cell))
