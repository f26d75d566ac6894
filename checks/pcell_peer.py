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

Usage: python -m checks.pcell_peer CELL...   (reads build/CELL/CELL.gds and cells/CELL/place.toml; run
folders under build/checks/pcell_peer/CELL, one per device: PRIMITIVE, or PRIMITIVE_A and PRIMITIVE_B)
"""

import os
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

from checks.kit_lvs import DECK_TIMEOUT_S, extract, fingers, parse
from checks.layout import DEVICE_NETS, MOS_KINDS, PAIRED_KINDS, ROOT, CheckError, device_fingers, gds_path, kit_root, main, read_place

TOLERANCE = 0.01
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# drain None: every finger on the gate net whose diffusions are not on it
Part = namedtuple("Part", "name gate drain fingers")


def draw(out, model, finger_width_um, length_um, count, isolated):
    """Writes the PCell peer to out with checks/pcell_draw.py in klayout -zz."""
    kit = kit_root()
    if model not in PCELLS:
        raise CheckError(f"no PCell peer for model {model!r}")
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
    values = {
        "out": str(out.resolve()),
        "device": PCELLS[model],
        "w": f"{finger_width_um * count:.6g}u",
        "l": f"{length_um:.6g}u",
        "ng": str(count),
        "isolated": "1" if isolated else "0",
    }
    command = ["klayout", "-zz", "-r", str(ROOT / "checks" / "pcell_draw.py")]
    for key, value in values.items():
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


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    folder = Path(build) / "checks" / "pcell_peer" / cell
    primitives = [p for p in place.get("primitive", []) if p["kind"] in MOS_KINDS]
    if not primitives:
        raise CheckError(f"placement file of {cell} names no MOS primitive")
    devices = []
    for primitive in primitives:
        for key in ("device", "finger_width", "length"):
            if key not in primitive:
                raise CheckError(f"primitive {primitive['name']} has no {key}")
        devices += [(primitive, part) for part in parts(primitive)]
    cell_counts = fingers(parse(extract(gds_path(cell, build), cell, folder / "cell"), cell))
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


if __name__ == "__main__":
    sys.exit(main("pcell_peer", check_cell, workers=4))
