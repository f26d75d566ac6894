"""PCell peer: each primitive's device, drawn again by the kit's SG13_dev PCell, extracts to the same sizes.

A mos_array or isolated_nmos of a cell's placement file is one device. A pair or mirror is two, A and B, each
with two fingers per unit of its letter over all rows of the pattern. For every device, checks/pcell_draw.py
draws the kit's nmos or pmos PCell with the same total width, length and finger count in `klayout -zz`
(KLAYOUT_PATH set to the kit's klayout folder, parameters as strings such as '16u'); the peer of an
isolated_nmos is the nmos PCell inside the kit's isolbox PCell. The kit's LVS deck extracts the cell and the
peer (run as in checks/kit_lvs.py), and the check compares the device's fingers with all fingers of the peer:
finger width, length and finger count within 1%. It also records the body net of each side.

The fingers of a device are found by their nets in the extraction:

| primitive | device | gate on | a diffusion on |
|---|---|---|---|
| mos_array, isolated_nmos | the array | g | not g (dummies have their gate on a diffusion net) |
| pair | A | ga | da |
| pair | B | gb | db |
| mirror | A, the diode-connected reference | g | g |
| mirror | B, the output | g | d |

A resistor strip primitive (rppd_strip, rhigh_strip) is held to the kit's rppd or rhigh PCell with its width
and length and b = 0, in two ways. The deck's extraction of every strip that conducts between `p` and `m`
(the strips reached from `p` through the strips' ends, never through `sub` or past `m`) has the peer's w and l
within 1%, and the strips number `strips`. And every strip of the cell, dummies included, drawn on PolyRes,
HeatRes, GatPoly, Cont, SalBlock, EXTBlock, pSD and nSD, equals the peer on each of those layers once moved
(and turned a quarter when its PolyRes lies across the peer's) so that its PolyRes lies on the peer's. A strip's
shapes are the shapes of those layers that touch the box of the peer's shapes so moved. A cmim_bank is held to
the kit's rfcmim PCell with the unit's width and length and wfeed = 2 um: every unit extracted between `top` and
`bottom` has the peer's w and l within 1%, the units number rows x columns, and every MIM shape equals the
peer's.

Usage: python -m checks.pcell_peer CELL...   (reads build/CELL/CELL.gds and cells/CELL/place.toml; run
folders under build/checks/pcell_peer/CELL, one per device: PRIMITIVE, or PRIMITIVE_A and PRIMITIVE_B)
"""

import os
import shutil
import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

from checks.kit_lvs import DECK_TIMEOUT_S, Unit, complaints, extract, fingers, holds, parse, units
from checks.layout import (
    BANK_KIND,
    DEVICE_NETS,
    MOS_KINDS,
    PAIRED_KINDS,
    ROOT,
    STRIP_MODELS,
    CheckError,
    Layout,
    count,
    device_fingers,
    gds_path,
    kit_root,
    main,
    net_of,
    read_place,
    size,
)

TOLERANCE = 0.01
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
STRIP_LAYERS = ("PolyRes", "HeatRes", "GatPoly", "Cont", "SalBlock", "EXTBlock", "pSD", "nSD")
MIM_MODEL = "cap_rfcmim"
FEED_UM = 2.0

# drain None: every finger on the gate net whose diffusions are not on it
Part = namedtuple("Part", "name gate drain fingers")


def draw(out, model, finger_width_um, length_um, count, isolated):
    """Writes the PCell peer of a MOS device to out with checks/pcell_draw.py in klayout -zz."""
    if model not in PCELLS:
        raise CheckError(f"no PCell peer for model {model!r}")
    values = {
        "device": PCELLS[model],
        "w": f"{finger_width_um * count:.6g}u",
        "l": f"{length_um:.6g}u",
        "ng": str(count),
        "isolated": "1" if isolated else "0",
    }
    return run_draw(out, values)


def draw_passive(out, device, width_um, length_um):
    """Writes the rppd, rhigh or rfcmim PCell peer to out; an rfcmim gets the feed width of a bank."""
    if device not in ("rppd", "rhigh", "rfcmim"):
        raise CheckError(f"no PCell peer for device {device!r}")
    values = {"device": device, "w": f"{width_um:.6g}u", "l": f"{length_um:.6g}u"}
    if device == "rfcmim":
        values["wfeed"] = f"{FEED_UM:g}u"
    return run_draw(out, values)


def run_draw(out, values):
    kit = kit_root()
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # the kit's PCell library writes its preprocessed modules to the temporary folder under fixed names and
    # deletes them, so two KLayout runs that start together race there: each run gets a folder of its own
    scratch = out.parent / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"), TMPDIR=str(scratch.resolve()))
    if out.exists():
        out.unlink()
    command = ["klayout", "-zz", "-r", str(ROOT / "checks" / "pcell_draw.py")]
    for key, value in dict(values, out=str(out.resolve())).items():
        command += ["-rd", f"{key}={value}"]
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=DECK_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout did not end within {DECK_TIMEOUT_S} s drawing {out}") from None
    if done.returncode != 0 or not out.is_file():
        raise CheckError(f"klayout drew no peer ({done.returncode}): {done.stderr.strip() or done.stdout.strip()}")
    return out


def sizes(counts, label):
    """(finger width nm, length nm, finger count, body nets) of fingers that share one width and length."""
    if not counts:
        raise CheckError(f"{label}: no finger")
    shapes = {(key.w, key.l) for key in counts}
    if len(shapes) != 1:
        raise CheckError(f"{label}: fingers of {len(shapes)} sizes")
    (w, l), = shapes
    return w, l, sum(counts.values()), sorted({key.body for key in counts})


def close(mine, theirs):
    return abs(mine - theirs) <= TOLERANCE * abs(theirs)


def taps(others):
    """Label of each net that a ptap1 device of the peer ties to a labelled Metal1 net."""
    found = {}
    for fields in others:
        if "ptap1" in fields and len(fields) >= 3:
            label, net = (field.replace("\\", "") for field in fields[1:3])
            found[net] = label
    return found


def named(nets, tapped):
    def one(net):
        if net in tapped:
            return f"{net} (tied by a ptap1 to {tapped[net]})"
        return f"{net} (unlabelled)" if net.startswith("$") else net

    return ", ".join(one(net) for net in nets)


def parts(primitive):
    """The devices of a primitive, each compared with a PCell peer of its own."""
    name = primitive["name"]
    nets = primitive["nets"]

    def net(key):
        if key not in nets:
            raise CheckError(f"primitive {name} names no {key} net")
        return nets[key]

    if primitive["kind"] not in PAIRED_KINDS:
        if "fingers" not in primitive:
            raise CheckError(f"primitive {name} has no fingers")
        return [Part(name, net("g"), None, primitive["fingers"])]
    counts = device_fingers(primitive)
    ends = {letter: (net(gate), net(drain)) for letter, (gate, drain) in DEVICE_NETS[primitive["kind"]].items()}
    found = []
    for letter, (gate, drain) in ends.items():
        if not counts[letter]:
            raise CheckError(f"primitive {name}: the pattern holds no unit of device {letter}")
        found.append(Part(f"{name}_{letter}", gate, drain, counts[letter]))
    return found


def selected(counts, part):
    """The fingers of one device among a cell's extracted fingers."""
    if part.drain is None:
        return {key: count for key, count in counts.items() if key.gate == part.gate and part.gate not in key.diffusions}
    return {key: count for key, count in counts.items() if key.gate == part.gate and part.drain in key.diffusions}


def compare(cell_counts, peer_counts, part, tapped=None):
    """Lines of difference between a device's fingers and its peer's, and a line of record."""
    tapped = tapped or {}
    where = f"gate {part.gate}, a diffusion on {part.drain}" if part.drain is not None else f"gate {part.gate}"
    w, l, count, bodies = sizes(selected(cell_counts, part), f"device {part.name} ({where})")
    peer_w, peer_l, peer_count, peer_bodies = sizes(peer_counts, f"peer of {part.name}")
    problems = []
    for name, value, peer, unit in (
        ("finger width", w / 1000, peer_w / 1000, " um"),
        ("length", l / 1000, peer_l / 1000, " um"),
        ("finger count", count, peer_count, ""),
    ):
        if not close(value, peer):
            problems.append(f"{part.name}: {name} {value:g}{unit} against the PCell's {peer:g}{unit} (more than 1% apart)")
    record = (
        f"{part.name}: {count} x {w / 1000:g} um, l {l / 1000:g} um against the PCell's {peer_count} x "
        f"{peer_w / 1000:g} um, l {peer_l / 1000:g} um; body on {', '.join(bodies)} in the cell and on "
        f"{named(peer_bodies, tapped)} in the peer"
    )
    return problems, record


def strip_units(counts, primitive):
    """The extracted strips of a strip primitive: those of its model reached from p through their ends."""
    model = STRIP_MODELS[primitive["kind"]]
    start, end, substrate = (net_of(primitive, key) for key in ("p", "m", "sub"))
    reached = {start}
    chosen = {}
    grown = True
    while grown:
        grown = False
        for key, number in counts.items():
            if not isinstance(key, Unit) or key.model != model or key in chosen or not reached & set(key.ends):
                continue
            chosen[key] = number
            reached |= set(key.ends) - {end, substrate}
            grown = True
    return chosen


def bank_units(counts, primitive):
    ends = (net_of(primitive, "top"), net_of(primitive, "bottom"))
    return {key: number for key, number in counts.items() if isinstance(key, Unit) and key.model == MIM_MODEL and key.ends == ends}


def compare_units(chosen, peer_counts, name, noun, expected):
    """Lines of difference between a primitive's extracted strips or units and the peer's one device, and a
    line of record."""
    peers = [key for key in peer_counts if isinstance(key, Unit)]
    if len(peers) != 1 or peer_counts[peers[0]] != 1:
        raise CheckError(f"the PCell peer of {name} extracts to {sum(peer_counts.values())} devices, not one")
    peer = peers[0]
    problems = []
    total = sum(chosen.values())
    if total != expected:
        problems.append(f"{name}: the deck extracts {total} {noun}, where the placement file places {expected}")
    for key in sorted(chosen):
        for label, value, theirs in (("w", key.w, peer.w), ("l", key.l, peer.l)):
            if not close(value, theirs):
                problems.append(
                    f"{name}: {label} {value / 1000:g} um of {chosen[key]} extracted {noun} against the PCell's "
                    f"{theirs / 1000:g} um (more than 1% apart)"
                )
    grouped = Counter()
    for key, number in chosen.items():
        grouped[(key.w, key.l)] += number
    shapes = ", ".join(f"{number} of w {w / 1000:g} um, l {l / 1000:g} um" for (w, l), number in sorted(grouped.items()))
    record = f"{name}: {total} {noun} ({shapes or 'none'}) against the PCell's w {peer.w / 1000:g} um, l {peer.l / 1000:g} um"
    return problems, record


def compare_drawing(cell, peer, anchor, layers, expected, name, um):
    """Lines of difference between each anchor shape of the cell, with its shapes on layers, and the peer
    moved onto it; cell and peer map each layer to its merged region, and um turns database units to um."""
    anchors = list(peer[anchor].each())
    if len(anchors) != 1 or not anchors[0].is_box():
        raise CheckError(f"the PCell peer of {name} has {len(anchors)} {anchor} shapes, not one box")
    box = anchors[0].bbox()
    window = db.Box()
    for layer in layers:
        window += peer[layer].bbox()

    def span(part):
        return f"({um(part.left):.3f}, {um(part.bottom):.3f}; {um(part.right):.3f}, {um(part.top):.3f}) um"

    problems = []
    found = 0
    for polygon in cell[anchor].each():
        here = polygon.bbox()
        if not polygon.is_box():
            continue
        if (here.width(), here.height()) == (box.width(), box.height()):
            turn = db.Trans()
        elif (here.width(), here.height()) == (box.height(), box.width()):
            turn = db.Trans(db.Trans.R90, db.Vector())
        else:
            continue
        found += 1
        turned = box.transformed(turn)
        move = db.Trans(db.Vector(here.left - turned.left, here.bottom - turned.bottom)) * turn
        area = db.Region(window.transformed(move))
        for layer in layers:
            mine = cell[layer].interacting(area)
            theirs = peer[layer].transformed(move)
            extra, missing = mine - theirs, theirs - mine
            parts = []
            if not extra.is_empty():
                parts.append(f"more at {span(extra.bbox())}")
            if not missing.is_empty():
                parts.append(f"less at {span(missing.bbox())}")
            if parts:
                problems.append(f"{name}: {layer} of the {anchor} shape at {span(here)} differs from the PCell's: {' and '.join(parts)}")
    if found != expected:
        problems.append(f"{name}: {found} {anchor} shapes of the PCell's size, where the placement file places {expected}")
    return problems, found


def layer_regions(layout, layers):
    return {layer: layout.region(layer) for layer in layers}


def check_passive(report, cell, layout, counts, said, folder, primitives, primitive):
    """The PCell peer of one strip primitive or bank, held to the extraction and to the drawing."""
    name = primitive["name"]
    width, length = size(primitive)
    strip = primitive["kind"] in STRIP_MODELS
    device = STRIP_MODELS[primitive["kind"]] if strip else "rfcmim"
    peer_gds = draw_passive(folder / name / "peer.gds", device, width, length)
    deck = folder / name / "deck"
    peer_counts = units(parse(extract(peer_gds, "peer", deck), "peer", []))
    left = complaints(peer_gds, deck)
    if left:
        raise CheckError(f"the kit deck left a device of the PCell peer of {name} out: {'; '.join(left)}")
    peer = Layout(peer_gds, "peer")
    if strip:
        expected = count(primitive, "strips")
        chosen = strip_units(counts, primitive)
        noun = f"{device} strips"
        anchor, layers = "PolyRes", STRIP_LAYERS
        alike = [other for other in primitives if other["kind"] == primitive["kind"] and size(other) == (width, length)]
        drawn = sum(count(other, "strips") + 2 * count(other, "dummies", 0) for other in alike)
    else:
        expected = count(primitive, "rows") * count(primitive, "columns")
        chosen = bank_units(counts, primitive)
        noun = f"{MIM_MODEL} units"
        anchor, layers = "MIM", ("MIM",)
        alike = [other for other in primitives if other["kind"] == BANK_KIND and size(other) == (width, length)]
        drawn = sum(count(other, "rows") * count(other, "columns") for other in alike)
    problems, record = compare_units(chosen, peer_counts, name, noun, expected)
    if problems and said:
        problems = [f"{problem}; the deck logged: {'; '.join(said)}" for problem in problems]
    drawing, found = compare_drawing(
        layer_regions(layout, layers), layer_regions(peer, layers), anchor, layers, drawn, name, layout.um
    )
    for problem in problems + drawing:
        report.fail(cell, problem)
    if not drawing and strip:
        record += f"; the drawing of each of the {found} {device} strips of its size, dummies included, equals the PCell's on {', '.join(layers)}"
    elif not drawing:
        record += f"; each of the {found} MIM shapes of its size equals the PCell's"
    if problems or drawing:
        report.note(cell, record)
    else:
        report.ok(cell, record)


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    folder = Path(build) / "checks" / "pcell_peer" / cell
    everything = place.get("primitive", [])
    primitives = [p for p in everything if p["kind"] in MOS_KINDS]
    passives = [p for p in everything if p["kind"] in STRIP_MODELS or p["kind"] == BANK_KIND]
    if not primitives and not passives:
        raise CheckError(f"placement file of {cell} names no primitive with a PCell peer")
    devices = []
    for primitive in primitives:
        for key in ("device", "finger_width", "length"):
            if key not in primitive:
                raise CheckError(f"primitive {primitive['name']} has no {key}")
        devices += [(primitive, part) for part in parts(primitive)]
    for primitive in passives:
        size(primitive)
        strip = primitive["kind"] in STRIP_MODELS
        for key, least in (("strips", 1), ("dummies", 0)) if strip else (("rows", 1), ("columns", 1)):
            count(primitive, key, least)
        for key in ("p", "m", "sub") if strip else ("top", "bottom", "sub"):
            net_of(primitive, key)
    gds = gds_path(cell, build)
    text = extract(gds, cell, folder / "cell")
    said = complaints(gds, folder / "cell")
    extracted = parse(text, cell) if holds(text, cell) or primitives else []
    cell_counts = fingers(extracted)
    for primitive, part in devices:
        peer_gds = folder / part.name / "peer.gds"
        draw(
            peer_gds,
            primitive["device"],
            primitive["finger_width"],
            primitive["length"],
            part.fingers,
            primitive["kind"] == "isolated_nmos",
        )
        others = []
        peer_counts = fingers(parse(extract(peer_gds, "peer", folder / part.name / "deck"), "peer", others))
        problems, record = compare(cell_counts, peer_counts, part, taps(others))
        wells = [fields for fields in others if "isolbox" in fields]
        for fields in wells:
            nets = [field.replace("\\", "") for field in fields[1:4]]
            record += f"; the peer's isolbox device joins {nets[0]} (p-well), {nets[1]} (n-isolation) and {nets[2]} (substrate)"
        for problem in problems:
            report.fail(cell, problem)
        if not problems:
            report.ok(cell, record)
        else:
            report.note(cell, record)
    if passives:
        layout = Layout(gds, cell)
        counts = units(extracted)
        for primitive in passives:
            check_passive(report, cell, layout, counts, said, folder, passives, primitive)


if __name__ == "__main__":
    sys.exit(main("pcell_peer", check_cell, workers=4))
