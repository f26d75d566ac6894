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
- A resistor strip primitive (rppd_strip, rhigh_strip) with `dummies` = N must have a row of `strips` + 2N
  PolyRes bodies of its width and length, and the N bodies at each end are dummies: both their heads (the
  GatPoly that touches a body at each end) lie on the net labelled with the primitive's `sub`, the net of its
  tie ring. A strip between them with both heads on that net is a dummy in the place of a strip. No body may
  be left over. A cmim_bank has no dummies.
- Every contact (Cont) is a 0.16 um square and every Via1 a 0.19 um square, exactly. The Cont bars on the
  heads of resistor bodies are left to checks/pcell_peer.py, which holds them to the kit's PCell.

Usage: python -m checks.dummies CELL...   (reads cells/CELL/place.toml and build/CELL/CELL.gds)
"""

import sys
from collections import namedtuple

import klayout.db as db

from checks.layout import (
    BANK_KIND,
    LAYERS,
    MOS_KINDS,
    PAIRED_KINDS,
    STRIP_MODELS,
    CheckError,
    Layout,
    count,
    gds_path,
    main,
    net_of,
    pattern_rows,
    read_place,
    size,
)
from checks.symmetry import Nets

CUTS = (("Cont", 0.16), ("Via1", 0.19))

Row = namedtuple("Row", "box pattern")
# one resistor body and its heads, each head as (side, GatPoly polygon, net root)
Body = namedtuple("Body", "box heads")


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


def bodies(layout, nets):
    """Every PolyRes body of the cell with its heads, the GatPoly shapes that touch it."""
    found = []
    for polygon in layout.region("PolyRes").each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"PolyRes at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um is not a box")
        upright = box.height() >= box.width()
        heads = []
        for number in nets.near("GatPoly", polygon, touching=True):
            head = nets.polygons["GatPoly"][number]
            centre = head.bbox().center()
            if upright:
                side = "top" if centre.y > box.center().y else "bottom"
            else:
                side = "right" if centre.x > box.center().x else "left"
            heads.append((side, head, nets.root[nets.nodes["GatPoly"][number]]))
        found.append(Body(box, sorted(heads, key=lambda head: head[0])))
    return found


def strip_rows(found, width, length):
    """Rows of bodies of a size: bodies of width across and length along a row's strips, grouped by their span
    across the row and sorted along it; strips standing along y make rows along x, and turned ones rows along y."""
    rows = {}
    for body in found:
        box = body.box
        if (box.width(), box.height()) == (width, length):
            rows.setdefault(("x", box.bottom, box.top), []).append(body)
        elif (box.width(), box.height()) == (length, width):
            rows.setdefault(("y", box.left, box.right), []).append(body)
    return [sorted(row, key=lambda body: body.box.left if along == "x" else body.box.bottom) for (along, _, _), row in rows.items()]


def check_strips(report, cell, layout, place):
    primitives = [p for p in place.get("primitive", []) if p["kind"] in STRIP_MODELS]
    for primitive in place.get("primitive", []):
        if primitive["kind"] == BANK_KIND:
            report.ok(cell, f"{primitive['name']}: a cmim_bank has no dummies")
    if not primitives:
        return
    layout.require("PolyRes", "GatPoly")
    nets = Nets(layout)
    found = bodies(layout, nets)
    left = list(found)

    def where(box):
        return f"({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um"

    for primitive in primitives:
        name = primitive["name"]
        width, length = (layout.units(value) for value in size(primitive))
        strips = count(primitive, "strips")
        dummies = count(primitive, "dummies", 0)
        wanted = strips + 2 * dummies
        shape = f"{layout.um(width):g} x {layout.um(length):g} um"
        rows = [row for row in strip_rows(left, width, length) if len(row) == wanted]
        if not rows:
            seen = ", ".join(str(len(row)) for row in strip_rows(left, width, length))
            report.fail(
                cell,
                f"{name}: no row of {wanted} PolyRes bodies of {shape} ({dummies} dummy strip(s) at each side of {strips} strips); "
                f"the rows of that size hold {seen or 'none'}",
            )
            continue
        row = rows[0]
        left = [body for body in left if body not in row]
        substrate_name = net_of(primitive, "sub")
        substrate = nets.net(substrate_name)
        faults = 0
        for index, body in enumerate(row):
            if len(body.heads) != 2:
                report.fail(cell, f"{name}: the PolyRes body at {where(body.box)} has {len(body.heads)} heads, not 2")
                faults += 1
                continue
            on_substrate = [net == substrate for _, _, net in body.heads]
            if index < dummies or index >= dummies + strips:
                ends = ("left", "right") if body.box.height() >= body.box.width() else ("bottom", "top")
                side = ends[0] if index < dummies else ends[1]
                number = index + 1 if index < dummies else len(row) - index
                for (end, head, net), tied in zip(body.heads, on_substrate):
                    if tied:
                        continue
                    faults += 1
                    names = "|".join(nets.names(net)) or "an unlabelled net"
                    report.fail(
                        cell,
                        f"{name}: dummy {number} on the {side} at {where(body.box)}: its {end} head at "
                        f"{where(head.bbox())} is on {names}, not on {substrate_name}",
                    )
            elif all(on_substrate):
                faults += 1
                report.fail(
                    cell,
                    f"{name}: the strip at {where(body.box)} has both heads on {substrate_name}, so it is a dummy in the "
                    f"place of one of its {strips} strips",
                )
        if not faults:
            report.ok(
                cell,
                f"{name}: a row of {wanted} PolyRes bodies of {shape}, {dummies} dummy strip(s) at each side of {strips} strips, "
                f"every dummy head on {substrate_name}",
            )
    for body in left:
        report.fail(cell, f"a PolyRes body at {where(body.box)} that no strip primitive places")


def head_cuts(layout):
    """The Cont of the heads of resistor bodies, as a region."""
    if not layout.has("PolyRes"):
        return db.Region()
    heads = layout.region("GatPoly").interacting(layout.region("PolyRes"))
    return layout.region("Cont") & heads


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
    bars = head_cuts(layout)
    for name, size_um in CUTS:
        size_dbu = layout.units(size_um)
        cuts = cut_boxes(layout, name)
        if name == "Cont" and not bars.is_empty():
            kept = [(square, box) for square, box in cuts if not (db.Region(box) - bars).is_empty()]
            report.ok(cell, f"{len(cuts) - len(kept)} Cont shapes on the heads of resistor bodies, held to the kit's PCell by pcell_peer")
            cuts = kept
        wrong = [box for square, box in cuts if not square or box.width() != size_dbu or box.height() != size_dbu]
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
    kinds = [primitive["kind"] for primitive in place.get("primitive", [])]
    if not any(kind in MOS_KINDS or kind in STRIP_MODELS or kind == BANK_KIND for kind in kinds):
        raise CheckError(f"placement file of {cell} names no array")
    if any(kind in MOS_KINDS for kind in kinds):
        check_rows(report, cell, layout, place)
    check_strips(report, cell, layout, place)
    check_cuts(report, cell, layout)


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    check_dummies(report, cell, Layout(gds_path(cell, build), place["cell"]), place)


if __name__ == "__main__":
    sys.exit(main("dummies", check_cell))
