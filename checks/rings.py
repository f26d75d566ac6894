"""The layout script, rings part: every tie ring and isolation ring that the placement file calls for is closed.

A ring is closed when its shape, after merging, is one polygon with one hole, and the hole holds the devices
it guards. For each primitive of the placement file:

- mos_array, pair or mirror of sg13_lv_nmos: a closed P+ body ring (Activ and pSD outside NWell) around its
  gates;
- mos_array, pair or mirror of sg13_lv_pmos: a closed N+ body ring (Activ without pSD, inside NWell) around
  its gates;
- isolated_nmos: a closed P+ body ring around its gates; a closed NWell ring whose hole holds that body ring;
  a closed N+ tie ring inside the NWell ring; nBuLay under the whole hole of the NWell ring and inside its
  outer edge; and a closed P+ substrate ring whose hole holds the NWell ring.
- substrate_ring: one more closed P+ ring around the gates.
- isolation_ring: a closed NWell ring around the gates with a closed P+ ring inside it and a closed N+ tie ring
  in it, and with nbulay = true the nBuLay of an isolated_nmos.
- rppd_strip or rhigh_strip: a closed P+ tie ring around its resistor bodies (PolyRes), on its `sub` net.
- cmim_bank: a closed P+ tie ring around each of its MIM units, on its `sub` net. The units share a tie grid, one
  merged shape with a hole for each unit, and no hole may hold two units, because the kit's LVS deck reads one
  rfcmim device from each PWell block with its substrate ring.

The P+ rings around gates must number at least those drawn, and the NWell rings that hold gates at least
those drawn; the NWell rings are taken, smallest first, for the primitives in the order of the placement file.
The same holds for the tie rings around resistor bodies and around MIM units, and the net of each such ring is
traced from its Activ through Cont to the Metal1 label of a `sub` net of those primitives.

Usage: python -m checks.rings CELL...   (reads cells/CELL/place.toml and build/CELL/CELL.gds)
"""

import sys
from collections import Counter

import klayout.db as db

from checks.layout import BANK_KIND, STRIP_MODELS, CheckError, Layout, gds_path, main, net_of, read_place
from checks.symmetry import Nets

BODY_RING_KINDS = ("mos_array", "pair", "mirror")
# the tie rings of the passive kinds: the count key, the layer they guard and what its shapes are
PASSIVE_RINGS = (("P+ strip tie", "PolyRes", "the resistor bodies"), ("P+ bank tie", "MIM", "the MIM units"))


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


def holes(region):
    """Every hole of every merged polygon of a region, each as (polygon, hole) regions."""
    found = []
    for polygon in region.each():
        for index in range(polygon.holes()):
            found.append((db.Region(polygon), db.Region(db.Polygon(list(polygon.each_point_hole(index))))))
    return found


def inside(inner, outer):
    """True when every part of region inner lies in region outer."""
    return (inner - outer).is_empty()


def expected_rings(place):
    """Counts of the tie rings, and the list of NWell rings, that the placement file's primitives draw."""
    counts = Counter()
    wells = []
    for primitive in place.get("primitive", []):
        kind = primitive["kind"]
        device = primitive.get("device", "")
        if kind in BODY_RING_KINDS and device == "sg13_lv_nmos":
            counts["P+ body"] += 1
        elif kind in BODY_RING_KINDS and device == "sg13_lv_pmos":
            counts["N+ body"] += 1
        elif kind == "isolated_nmos":
            counts["P+ body"] += 2
            wells.append({"name": primitive["name"], "nbulay": True, "substrate": True})
        elif kind == "substrate_ring":
            counts["P+ body"] += 1
        elif kind == "isolation_ring":
            wells.append({"name": primitive["name"], "nbulay": bool(primitive.get("nbulay", False)), "substrate": False})
        elif kind in STRIP_MODELS:
            counts["P+ strip tie"] += 1
        elif kind == BANK_KIND:
            counts["P+ bank tie"] += 1
        elif kind in BODY_RING_KINDS:
            raise CheckError(f"primitive {primitive['name']}: no ring rule for device {device!r}")
        else:
            raise CheckError(f"primitive {primitive['name']}: no ring rule for kind {kind!r}")
    return counts, wells


def check_rings(report, cell, layout, place):
    """Proves the rings of one cell; each finding goes to report."""
    expected, wells = expected_rings(place)
    if not expected and not wells:
        raise CheckError(f"placement file of {cell} names no primitive with rings")
    passive = any(expected[key] for key, _, _ in PASSIVE_RINGS)
    if passive:
        check_passive_rings(report, cell, layout, place, expected)
    if not (expected["P+ body"] or expected["N+ body"] or wells):
        return
    layout.require("Activ", "GatPoly", "Cont")
    if expected["P+ body"]:
        layout.require("pSD")
    if expected["N+ body"] or wells:
        layout.require("NWell")
    if any(well["nbulay"] for well in wells):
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
        if len(guarding) < need:
            report.fail(
                cell,
                f"{label} ring not closed: the placement file draws {need} around gates, and {len(guarding)} tie "
                "shape(s) have one hole that holds gates",
            )
            continue
        if not loose.is_empty():
            box = loose.bbox()
            report.fail(
                cell,
                f"{label} ring not closed: a gate at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um "
                "lies in no closed ring (the tie's shape has no single hole around it)",
            )
            continue
        report.ok(cell, f"{label} ring closed: every gate lies in the one hole of a closed tie ring (rings holding gates: {len(guarding)})")

    if not wells:
        return
    found = []
    for ring, hole, hull in wrings:
        held = ngates & hole
        if not held.is_empty():
            found.append((ring, hole, hull, held))
    if len(found) < len(wells):
        report.fail(
            cell,
            f"NWell isolation ring not closed: the placement file draws {len(wells)}, and {len(found)} NWell shape(s) "
            "have one hole that holds gates",
        )
        return
    found.sort(key=lambda item: item[2].area())
    for well, (ring, hole, hull, held) in zip(wells, found):
        box = hull.bbox()
        where = f"NWell ring of {well['name']} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um"
        inner = [p for p in prings if inside(p[2], hole) and not (held & p[1]).is_empty()]
        if not inside(held, sum((p[1] for p in inner), db.Region())):
            report.fail(cell, f"{where}: the P+ ring inside it is not closed around its gates")
        else:
            report.ok(cell, f"{where}: closed P+ ring inside it around its gates")
        ties = [n for n in nrings if inside(n[0], ring) and inside(hole, n[1])]
        if not ties:
            report.fail(cell, f"{where}: its N+ tie ring is not closed")
        else:
            report.ok(cell, f"{where}: N+ tie ring closed inside it")
        if well["nbulay"]:
            buried = nbulay & hull
            if not inside(hole, nbulay):
                report.fail(cell, f"{where}: nBuLay does not cover the ring's hole, so the p-well is open to the substrate below")
            elif not inside(nbulay.interacting(hole), hull):
                report.fail(cell, f"{where}: nBuLay reaches beyond the NWell ring's outer edge")
            else:
                report.ok(cell, f"{where}: nBuLay covers its hole ({buried.area() * um2:.2f} um2) and lies inside its outer edge")
        if well["substrate"]:
            if not [p for p in prings if inside(hull, p[1])]:
                report.fail(cell, f"{where}: no closed P+ substrate ring around it")
            else:
                report.ok(cell, f"{where}: closed P+ substrate ring around it")
    report.ok(cell, f"NWell rings closed: {len(found)} with one hole around gates, for {len(wells)} drawn")


def check_passive_rings(report, cell, layout, place, expected):
    """The tie rings around resistor bodies and MIM units, each closed and on a sub net of its primitives."""
    layout.require("Activ", "Cont", "pSD")
    pplus = (layout.region("Activ") & layout.region("pSD")) - layout.region("NWell")
    rings = closed_rings(pplus)
    nets = Nets(layout)
    for key, layer, what in PASSIVE_RINGS:
        need = expected[key]
        if not need:
            continue
        layout.require(layer)
        guarded = layout.region(layer)
        label = f"P+ tie ring around {what} ({layer})"
        guarding = [ring for ring in rings if not (guarded & ring[1]).is_empty()]
        if layer == "MIM":
            guarding = []
            shared = False
            for polygon, hole in holes(pplus):
                units = (guarded & hole).count()
                if units > 1:
                    box = hole.bbox()
                    report.fail(
                        cell,
                        f"{label} not closed around each unit: the hole at ({layout.um(box.left):.3f}, "
                        f"{layout.um(box.bottom):.3f}) um holds {units} MIM units, and each needs a ring of its own",
                    )
                    shared = True
                elif units == 1:
                    guarding.append((polygon, hole, hole))
            if shared:
                continue
        loose = guarded - sum((ring[1] for ring in guarding), db.Region())
        if len(guarding) < need:
            report.fail(
                cell,
                f"{label} not closed: the placement file draws {need}, and {len(guarding)} tie shape(s) have one hole "
                f"that holds {what}",
            )
            continue
        if not loose.is_empty():
            box = loose.bbox()
            report.fail(
                cell,
                f"{label} not closed: {layer} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um lies in no "
                "closed ring (the tie's shape has no single hole around it)",
            )
            continue
        kinds = tuple(STRIP_MODELS) if layer == "PolyRes" else (BANK_KIND,)
        names = sorted({net_of(primitive, "sub") for primitive in place.get("primitive", []) if primitive["kind"] in kinds})
        allowed = {nets.net(name): name for name in names}
        wrong = False
        for ring, _, hull in guarding:
            roots = set()
            for polygon in ring.each():
                roots |= {nets.root[nets.nodes["Activ"][number]] for number in nets.near("Activ", polygon, touching=False)}
            strays = [root for root in roots if root not in allowed]
            if strays:
                wrong = True
                box = hull.bbox()
                found = ", ".join("|".join(nets.names(root)) or "an unlabelled net" for root in strays)
                report.fail(
                    cell,
                    f"{label} at ({layout.um(box.left):.3f}, {layout.um(box.bottom):.3f}) um is on {found}, not on "
                    f"{' or '.join(names)}",
                )
        if not wrong:
            report.ok(
                cell,
                f"{label} closed: every {layer} shape lies in the one hole of a closed tie ring (rings holding them: "
                f"{len(guarding)}), on net {' or '.join(names)}",
            )


def check_cell(report, cell, build="build"):
    check_rings(report, cell, Layout(gds_path(cell, build), cell), read_place(cell))


if __name__ == "__main__":
    sys.exit(main("rings", check_cell))
