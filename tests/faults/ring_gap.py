# deliberate test bug: cuts a gap with clean ends into a ring of a built GDS, so that the ring check must fail.
# It edits build/CELL/CELL.gds in place and is only run by sign-off in a copy of the project.
#
#   python tests/faults/ring_gap.py isolation prim_isonmos   the NWell isolation ring: a 0.62 um gap (NW.a) across
#                                                            its left side, its N+ tie stopped 0.24 um short of
#                                                            the gap on both sides, the tie's contacts in that
#                                                            stretch removed; nBuLay and Metal1 stay
#   python tests/faults/ring_gap.py body prim_pmos           the N+ body ring: a 0.5 um gap in its Activ across
#                                                            its left side, contacts within 0.07 um of the cut
#                                                            removed; NWell and Metal1 stay
#
# Both are the gaps of the random fault draw (seed 20261223) that passed DRC and LVS.
import sys

import klayout.db as db

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)


def rings(region):
    """The polygons of a merged region with one hole."""
    return [polygon for polygon in region.each() if polygon.holes() == 1]


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def cut(top, layer, box):
    shapes = top.shapes(layer)
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def drop_contacts(top, layer, box):
    shapes = top.shapes(layer)
    doomed = [shape for shape in shapes.each() if shape.bbox().overlaps(box)]
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("isolation", "body"):
        sys.exit("usage: ring_gap.py isolation|body CELL")
    kind, cell = sys.argv[1:]
    gds = f"build/{cell}/{cell}.gds"
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    activ, psd, cont, nwell = (layout.layer(*pair) for pair in (ACTIV, PSD, CONT, NWELL))
    well = db.Region(top.shapes(nwell)).merged()
    nplus = (db.Region(top.shapes(activ)) - db.Region(top.shapes(psd))).merged() & well
    if kind == "isolation":
        (ring,) = rings(well) or sys.exit(f"no NWell ring in {gds}")
        outer, inner = ring.bbox(), hole_box(ring)
        middle = outer.center().y
        gap, stop = 620, 240
        cut(top, nwell, db.Box(outer.left - 10, middle - gap // 2, inner.left + 10, middle + gap // 2))
        tie = db.Box(outer.left, middle - gap // 2 - stop, inner.left, middle + gap // 2 + stop)
        cut(top, activ, tie)
        dropped = drop_contacts(top, cont, tie.enlarged(0, 70))
        what = f"a {gap} nm gap in the NWell ring, the N+ tie cut {gap + 2 * stop} nm"
    else:
        (ring,) = rings(nplus) or sys.exit(f"no N+ ring in {gds}")
        outer, inner = ring.bbox(), hole_box(ring)
        middle = outer.center().y
        gap = 500
        band = db.Box(outer.left - 10, middle - gap // 2, inner.left + 10, middle + gap // 2)
        cut(top, activ, band)
        dropped = drop_contacts(top, cont, band.enlarged(0, 70))
        what = f"a {gap} nm gap in the N+ body ring"
    layout.write(gds)
    print(f"{cell}: {what} at y {middle / 1000:.3f} um on the left side, {dropped} contacts removed")


main()
