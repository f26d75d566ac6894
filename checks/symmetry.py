"""The layout script, symmetry part: the two devices of every pair and mirror are drawn symmetric.

Only the GDS and its port labels are read, with the kinds, patterns and net names of the placement file. Nets
are traced from diffusion (Activ outside GatPoly) and GatPoly through Cont, Metal1, Via1, Metal2 and up to
TopMetal2, and a label (datatype 25 on a metal) names the net of the shape it lies on. A gate finger is GatPoly
over Activ. In a pair, A's fingers have their gate on `ga` and a side on `da`, B's on `gb` and `db`. In a
mirror every finger has its gate on `g`, and A (the reference) has a side on `g`, B (the output) on `d`.
Fingers with their gate on `s` are dummies. The wiring of a device is every shape of its gate and drain nets
(for a mirror, `g` for A and `g` with `d` for B).

In an interdigitated pair, A's fingers must become B's both when reflected about the vertical line through the
centre of all fingers and when turned by a half-turn about that centre. Its wiring is held to the half-turn
only, because two interleaved nets that each span the row cannot be wired mirror symmetric (a wire of A across
the axis would meet its own image, which is B's). The half-turn moves each finger where the reflection does
as long as the fingers are symmetric about the row's long axis.

In a common-centroid pair or a mirror, the area-weighted centroids of A's and B's fingers must be the same
point, compared exactly in database units, and twice that point must lie on the 5 nm grid so that the
half-turn about it maps the grid onto itself. Under that half-turn each device's fingers must map onto its
own, and each device's wiring onto its own or the other device's.

Usage: python -m checks.symmetry CELL...   (reads cells/CELL/place.toml and build/CELL/CELL.gds)
"""

import sys
from collections import namedtuple

import klayout.db as db

from checks.layout import DEVICE_NETS, PAIRED_KINDS, CheckError, Layout, device_fingers, gds_path, main, read_place

# the kit's conducting layers, bottom up; Activ stands for diffusion, Activ outside GatPoly
CONDUCTORS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# cut layers with the conductors they join below and above
CUTS = {
    "Cont": ((6, 0), ("Activ", "GatPoly"), "Metal1"),
    "Via1": ((19, 0), ("Metal1",), "Metal2"),
    "Via2": ((29, 0), ("Metal2",), "Metal3"),
    "Via3": ((49, 0), ("Metal3",), "Metal4"),
    "Via4": ((66, 0), ("Metal4",), "Metal5"),
    "TopVia1": ((125, 0), ("Metal5",), "TopMetal1"),
    "TopVia2": ((133, 0), ("TopMetal1",), "TopMetal2"),
}

WIRING = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
TEXT_DATATYPE = 25
GRID_UM = 0.005
BUCKET_UM = 2.0

PAIR_NETS = ("da", "db", "ga", "gb", "s")
MIRROR_NETS = ("g", "d", "s")
ARRANGEMENTS = ("interdigitated", "common_centroid")

Finger = namedtuple("Finger", "polygon gate sides")


def key(polygon):
    """A polygon as a value that equal polygons share."""
    return tuple((point.x, point.y) for point in polygon.each_point_hull()), tuple(
        tuple((point.x, point.y) for point in polygon.each_point_hole(hole)) for hole in range(polygon.holes())
    )


def lowest(polygons):
    return min(polygons, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left, key(polygon)))


class Nets:
    """The conducting shapes of a layout, joined into nets through their cuts, and the nets that labels name."""

    def __init__(self, layout):
        self.layout = layout
        self.bucket = layout.units(BUCKET_UM)
        activ = self.read(CONDUCTORS["Activ"])
        poly = self.read(CONDUCTORS["GatPoly"])
        self.gates = list((poly & activ).each())
        self.polygons = {}
        for name, layer in CONDUCTORS.items():
            region = activ - poly if name == "Activ" else poly if name == "GatPoly" else self.read(layer)
            self.polygons[name] = list(region.each())
        for name, (layer, _, _) in CUTS.items():
            self.polygons[name] = list(self.read(layer).each())

        self.nodes = {}
        self.index = {}
        count = 0
        for name, polygons in self.polygons.items():
            self.nodes[name] = range(count, count + len(polygons))
            count += len(polygons)
            buckets = {}
            for number, polygon in enumerate(polygons):
                for cell in self.cells(polygon.bbox()):
                    buckets.setdefault(cell, []).append(number)
            self.index[name] = buckets
        self.parent = list(range(count))

        for name, (_, below, above) in CUTS.items():
            for number, cut in enumerate(self.polygons[name]):
                for layer in below + (above,):
                    for other in self.near(layer, cut, touching=False):
                        self.join(self.nodes[name][number], self.nodes[layer][other])
        self.root = [self.find(node) for node in range(count)]
        self.labels = self.read_labels()

    def read(self, layer):
        index = self.layout.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.layout.top.begin_shapes_rec(index)).merged()

    def cells(self, box):
        size = self.bucket
        columns = range(box.left // size, box.right // size + 1)
        return [(i, j) for i in columns for j in range(box.bottom // size, box.top // size + 1)]

    def near(self, layer, polygon, touching):
        """Numbers of the polygons of a layer that overlap the polygon, or with touching, overlap or touch it."""
        box = polygon.bbox()
        seen = set()
        found = []
        for cell in self.cells(box):
            for number in self.index[layer].get(cell, ()):
                if number in seen:
                    continue
                seen.add(number)
                other = self.polygons[layer][number]
                if touching:
                    if not other.bbox().touches(box):
                        continue
                    if not (polygon.is_box() and other.is_box()) and db.Region(other).interacting(db.Region(polygon)).is_empty():
                        continue
                else:
                    if not other.bbox().overlaps(box):
                        continue
                    if not (polygon.is_box() and other.is_box()) and (db.Region(other) & db.Region(polygon)).is_empty():
                        continue
                found.append(number)
        return found

    def at(self, layer, point):
        """Numbers of the polygons of a layer that hold a point, on their edge or inside."""
        cell = (point.x // self.bucket, point.y // self.bucket)
        return [number for number in self.index[layer].get(cell, ()) if self.polygons[layer][number].inside(point)]

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def read_labels(self):
        """Each label text as a list of (position, layer, net or None when it lies on no shape)."""
        labels = {}
        for layer in LABELLED:
            number = CONDUCTORS[layer][0]
            index = self.layout.layout.find_layer(number, TEXT_DATATYPE)
            if index is None:
                continue
            iterator = self.layout.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    point = db.Point(text.x, text.y)
                    under = self.at(layer, point)
                    net = self.root[self.nodes[layer][under[0]]] if under else None
                    labels.setdefault(text.string, []).append((point, layer, net))
                iterator.next()
        return labels

    def net(self, name):
        """The net of a label; it must be in the GDS, on a shape, and on one net only."""
        if name not in self.labels:
            raise CheckError(f"{self.layout.path}: no label {name} in the GDS")
        places = self.labels[name]
        for point, layer, net in places:
            if net is None:
                raise CheckError(f"{self.layout.path}: label {name} at {self.where(point)} lies on no {layer} shape")
        nets = {net for _, _, net in places}
        if len(nets) > 1:
            raise CheckError(f"{self.layout.path}: the labels {name} lie on {len(nets)} unconnected nets")
        return nets.pop()

    def names(self, net):
        return sorted(name for name, places in self.labels.items() if any(place[2] == net for place in places))

    def fingers(self):
        """Every gate finger with the net of its gate and the nets of the diffusion beside it."""
        found = []
        for polygon in self.gates:
            under = self.near("GatPoly", polygon, touching=False)
            gate = self.root[self.nodes["GatPoly"][under[0]]]
            sides = frozenset(self.root[self.nodes["Activ"][number]] for number in self.near("Activ", polygon, touching=True))
            found.append(Finger(polygon, gate, sides))
        return found

    def wiring(self, nets):
        """The shapes of some nets on each traced layer, merged."""
        found = {}
        for layer in WIRING:
            region = db.Region()
            for number, polygon in enumerate(self.polygons[layer]):
                if self.root[self.nodes[layer][number]] in nets:
                    region.insert(polygon)
            found[layer] = region.merged()
        return found

    def where(self, point):
        return f"({self.layout.um(point.x):.3f}, {self.layout.um(point.y):.3f}) um"

    def span(self, box):
        um = self.layout.um
        return f"({um(box.left):.3f}, {um(box.bottom):.3f}; {um(box.right):.3f}, {um(box.top):.3f}) um"


def device_nets(primitive):
    """The net keys of a pair or a mirror, and for A and B their gate key, drain key and wiring keys."""
    keys = PAIR_NETS if primitive["kind"] == "pair" else MIRROR_NETS
    ends = DEVICE_NETS[primitive["kind"]]
    return keys, {letter: (gate, drain, tuple(dict.fromkeys((gate, drain)))) for letter, (gate, drain) in ends.items()}


def devices(nets, primitive):
    """The fingers of A and B of a pair or mirror, the wiring of each, and the device-gate fingers that fit neither."""
    name = primitive["name"]
    keys, rules = device_nets(primitive)
    labels = primitive["nets"]
    missing = [net for net in keys if net not in labels]
    if missing:
        raise CheckError(f"primitive {name}: the placement file gives no net for {', '.join(missing)}")
    found = {net: nets.net(labels[net]) for net in keys}
    for first in keys:
        for second in keys:
            if first < second and labels[first] != labels[second] and found[first] == found[second]:
                raise CheckError(f"primitive {name}: the labels {labels[first]} and {labels[second]} lie on one net")

    fingers = {"A": [], "B": []}
    loose = []
    gates = {found[gate] for gate, _, _ in rules.values()}
    for finger in nets.fingers():
        if finger.gate not in gates:
            continue
        fits = [letter for letter, (gate, drain, _) in rules.items() if finger.gate == found[gate] and found[drain] in finger.sides]
        if len(fits) == 1:
            fingers[fits[0]].append(finger.polygon)
        else:
            loose.append(finger)
    wiring = {letter: nets.wiring({found[net] for net in rule[2]}) for letter, rule in rules.items()}
    return fingers, wiring, loose


def arrangement_of(primitive):
    if primitive["kind"] == "mirror":
        return "mirror"
    arrangement = primitive.get("arrangement")
    if arrangement not in ARRANGEMENTS:
        raise CheckError(f"primitive {primitive['name']}: arrangement {arrangement!r} is neither {' nor '.join(ARRANGEMENTS)}")
    return arrangement


def moments(polygons):
    """Twice the area and six times the first moments in x and y of some polygons, exact integers."""
    area = moment_x = moment_y = 0
    for polygon in polygons:
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            a = mx = my = 0
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                a += cross
                mx += (here.x + there.x) * cross
                my += (here.y + there.y) * cross
            sign = 1 if a > 0 else -1
            if number:
                sign = -sign
            area += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    return area, moment_x, moment_y


def compare_shapes(sources, targets, transform):
    """Sources whose image is no target, and targets that are no source's image, each the lowest one or None."""
    images = {key(polygon.transformed(transform)) for polygon in sources}
    wanted = {key(polygon) for polygon in targets}
    lost = [polygon for polygon in sources if key(polygon.transformed(transform)) not in wanted]
    stray = [polygon for polygon in targets if key(polygon) not in images]
    return (lowest(lost) if lost else None), (lowest(stray) if stray else None)


def first_part(difference, wiring):
    """The lowest part of a difference: the whole shape of the wiring it belongs to when that is a box, else the part."""
    if difference.is_empty():
        return None
    part = lowest(list(difference.each()))
    shapes = list(wiring.interacting(db.Region(part)).each())
    if len(shapes) == 1 and shapes[0].is_box():
        return shapes[0]
    return part


def compare_wiring(source, target, transform):
    """Counts the layers that hold either wiring and those on which the image of source is not target, and gives
    the first of the latter as (layer, part of source whose image is missing, part of target that is no image)."""
    layers = differ = 0
    first = None
    for layer in WIRING:
        if source[layer].is_empty() and target[layer].is_empty():
            continue
        layers += 1
        image = source[layer].transformed(transform)
        if (image ^ target[layer]).is_empty():
            continue
        differ += 1
        if first is None:
            lost = (image - target[layer]).transformed(transform.inverted())
            first = (layer, first_part(lost, source[layer]), first_part(target[layer] - image, target[layer]))
    return layers, differ, first


def mismatch(nets, what, layer, letter, target, lost, stray):
    """One sentence naming the first shapes that break a mapping."""
    if target == letter and lost is not None and stray is not None and lost.bbox() == stray.bbox():
        return f"{layer} of {letter} at {nets.span(lost.bbox())} has no counterpart of {letter}"
    parts = []
    if lost is not None:
        parts.append(f"{layer} of {letter} at {nets.span(lost.bbox())} maps onto no {what} of {target}")
    if stray is not None:
        parts.append(f"{layer} of {target} at {nets.span(stray.bbox())} is the image of no {what} of {letter}")
    return ", and ".join(parts)


class Checker:
    """The symmetry findings of one pair or mirror."""

    def __init__(self, report, cell, nets, primitive):
        self.report = report
        self.cell = cell
        self.nets = nets
        self.name = primitive["name"]
        self.arrangement = arrangement_of(primitive)
        self.expected = device_fingers(primitive)
        self.fingers, self.wiring, self.loose = devices(nets, primitive)
        self.labels = primitive["nets"]
        self.failed = False

    def fail(self, text):
        self.failed = True
        self.report.fail(self.cell, f"{self.name}: {text}")

    def run(self):
        nets = self.nets
        for finger in self.loose:
            gate = "|".join(nets.names(finger.gate)) or "an unlabelled net"
            sides = ", ".join("|".join(nets.names(side)) or "an unlabelled net" for side in sorted(finger.sides))
            self.fail(
                f"the finger at {nets.span(finger.polygon.bbox())} has its gate on {gate} and its sides on "
                f"{sides or 'no diffusion'}, so it fits neither device"
            )
        for letter in "AB":
            if not self.fingers[letter]:
                self.fail(f"device {letter} has no finger (no gate finger on the nets of its labels)")
        if self.failed:
            return
        counts = {letter: len(self.fingers[letter]) for letter in "AB"}
        if counts != self.expected:
            self.fail(
                f"{counts['A']} fingers of A and {counts['B']} of B, where the pattern places {self.expected['A']} and "
                f"{self.expected['B']}"
            )
        if self.arrangement == "interdigitated":
            self.interdigitated()
        else:
            self.centred()

    def device(self, letter):
        if self.arrangement == "mirror":
            return {"A": "A (reference)", "B": "B (output)"}[letter]
        return letter

    def interdigitated(self):
        a, b = self.fingers["A"], self.fingers["B"]
        box = db.Box()
        for polygon in a + b:
            box += polygon.bbox()
        twice_x, twice_y = box.left + box.right, box.bottom + box.top
        um = self.nets.layout.um
        # fingers taller than wide stand in a row along x
        upright = [polygon.bbox().height() > polygon.bbox().width() for polygon in a + b]
        if all(upright):
            reflection = db.Trans(db.Trans.M90, db.Vector(twice_x, 0))
            axis = f"x = {um(twice_x / 2):.4f} um"
        elif not any(upright) and all(polygon.bbox().height() != polygon.bbox().width() for polygon in a + b):
            reflection = db.Trans(db.Trans.M0, db.Vector(0, twice_y))
            axis = f"y = {um(twice_y / 2):.4f} um"
        else:
            raise CheckError(f"primitive {self.name}: its fingers are not all oriented alike, so its row has no direction")
        turn = db.Trans(db.Trans.R180, db.Vector(twice_x, twice_y))
        centre = f"({um(twice_x / 2):.4f}, {um(twice_y / 2):.4f}) um"

        for transform, mapping in ((reflection, f"the reflection about {axis}"), (turn, f"the half-turn about {centre}")):
            lost, stray = compare_shapes(a, b, transform)
            if lost is not None or stray is not None:
                detail = mismatch(self.nets, "finger", "GatPoly over Activ", "A", "B", lost, stray)
                self.fail(f"under {mapping} the fingers of A do not map onto B's: {detail}")
        layers = self.map_wiring(turn, centre, prefer_own=False)
        if not self.failed:
            self.report.ok(
                self.cell,
                f"{self.name}: {len(a)} fingers of A and {len(b)} of B map A onto B under the reflection about {axis} and under the "
                f"half-turn; {layers}",
            )

    def centred(self):
        a, b = self.fingers["A"], self.fingers["B"]
        um = self.nets.layout.um
        area_a, x_a, y_a = moments(a)
        area_b, x_b, y_b = moments(b)
        centroid_a = (um(x_a / (3 * area_a)), um(y_a / (3 * area_a)))
        centroid_b = (um(x_b / (3 * area_b)), um(y_b / (3 * area_b)))
        if x_a * area_b != x_b * area_a or y_a * area_b != y_b * area_a:
            self.fail(
                f"the centroids of A at ({centroid_a[0]:.4f}, {centroid_a[1]:.4f}) um and of B at ({centroid_b[0]:.4f}, "
                f"{centroid_b[1]:.4f}) um differ by ({(centroid_b[0] - centroid_a[0]) * 1000:.2f}, "
                f"{(centroid_b[1] - centroid_a[1]) * 1000:.2f}) nm"
            )
            return
        centre = f"({centroid_a[0]:.4f}, {centroid_a[1]:.4f}) um"
        grid = self.nets.layout.units(GRID_UM)
        twice = []
        for moment in (x_a, y_a):
            if (2 * moment) % (3 * area_a) or ((2 * moment) // (3 * area_a)) % grid:
                self.fail(
                    f"twice the common centroid {centre} is off the {GRID_UM * 1000:g} nm grid, so the half-turn about it "
                    "leaves the grid"
                )
                return
            twice.append((2 * moment) // (3 * area_a))
        turn = db.Trans(db.Trans.R180, db.Vector(*twice))

        for letter in "AB":
            lost, stray = compare_shapes(self.fingers[letter], self.fingers[letter], turn)
            if lost is not None or stray is not None:
                self.fail(
                    f"under the half-turn about {centre} the fingers of {letter} do not map onto their own: "
                    f"{mismatch(self.nets, 'finger', 'GatPoly over Activ', letter, letter, lost, stray)}"
                )
        layers = self.map_wiring(turn, centre, prefer_own=True)
        if not self.failed:
            self.report.ok(
                self.cell,
                f"{self.name}: {len(a)} fingers of {self.device('A')} and {len(b)} of {self.device('B')} share their "
                f"centroid {centre}, and under the half-turn about it each device's fingers map onto its own; {layers}",
            )

    def map_wiring(self, turn, centre, prefer_own):
        """Holds each device's wiring, turned, to its own or the other device's, and says on how many layers."""
        found = {}
        counted = 0
        for letter, other in (("A", "B"), ("B", "A")):
            targets = [letter, other] if prefer_own else [other, letter]
            results = [(target, compare_wiring(self.wiring[letter], self.wiring[target], turn)) for target in targets]
            good = [(target, layers) for target, (layers, differ, _) in results if not differ]
            if good:
                target, layers = good[0]
                found[letter] = "its own" if target == letter else f"{target}'s"
                counted = max(counted, layers)
                continue
            target, (layers, differ, (layer, lost, stray)) = results[0]
            more = f" ({differ} of {layers} layers differ)" if differ > 1 else ""
            self.fail(
                f"under the half-turn about {centre} the wiring of {letter} maps onto neither {other}'s nor its own: "
                f"{mismatch(self.nets, layer, layer, letter, target, lost, stray)}{more}"
            )
        if len(found) < 2:
            return None
        return f"the wiring of A maps onto {found['A']} and of B onto {found['B']} on {counted} layers"


def check_symmetry(report, cell, layout, place):
    primitives = [primitive for primitive in place.get("primitive", []) if primitive["kind"] in PAIRED_KINDS]
    if not primitives:
        report.ok(cell, "no pair or mirror in the placement file, nothing to hold symmetric")
        return
    nets = Nets(layout)
    for primitive in primitives:
        Checker(report, cell, nets, primitive).run()


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    check_symmetry(report, cell, Layout(gds_path(cell, build), cell), place)


if __name__ == "__main__":
    sys.exit(main("symmetry", check_cell))
