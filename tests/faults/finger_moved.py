# deliberate test bug: moves one gate finger of device B of prim_pair_cc by 5 nm along its length, away from its
# poly strap, so that the symmetry check must fail. It edits build/prim_pair_cc/prim_pair_cc.gds in place and is
# only run by sign-off in a copy of the project. The finger is found through the symmetry check's own nets (its
# gate on gb, a side on db). The move is along the finger because the diffusion columns sit at the kit's minimum
# contact-to-gate spacing (Cnt.f, 0.11 um), so a move across the row would fail DRC. Along its length the finger
# still overlaps its strap and covers the whole channel over Activ, so W and L stay the same and only the gate
# wiring of B loses its half-turn symmetry. DRC and LVS of the moved layout are left to sign-off.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from checks.layout import CheckError, Layout, read_place  # noqa: E402
from checks.symmetry import Nets, devices, lowest  # noqa: E402

CELL = "prim_pair_cc"
GDS = f"build/{CELL}/{CELL}.gds"
STEP = 5

try:
    layout = Layout(GDS, CELL)
    pairs = [primitive for primitive in read_place(CELL)["primitive"] if primitive["kind"] == "pair"]
    if not pairs:
        sys.exit(f"{CELL} places no pair")
    fingers, _, _ = devices(Nets(layout), pairs[0])
except CheckError as error:
    sys.exit(f"cannot find the fingers of B: {error}")
if not fingers["B"]:
    sys.exit(f"no finger of device B in {GDS}")
finger = lowest(fingers["B"]).bbox()

poly = layout.top.shapes(layout.layout.layer(5, 0))
activ = db.Region(layout.top.shapes(layout.layout.layer(1, 0)))
channels = db.Region(poly) & activ
holding = [shape for shape in poly.each() if shape.is_box() and finger.inside(shape.box)]
if len(holding) != 1:
    sys.exit(f"{len(holding)} GatPoly boxes hold the finger at {finger}, not one")
box = holding[0].box
straps = [shape.box for shape in poly.each() if shape.is_box() and shape.box != box and shape.box.overlaps(box)]
if len(straps) != 1:
    sys.exit(f"the finger box {box} overlaps {len(straps)} other GatPoly boxes, not one strap")
strap = straps[0]

# away from the strap, along the finger's long side
if box.height() > box.width():
    step = db.Vector(0, STEP if strap.center().y < box.center().y else -STEP)
else:
    step = db.Vector(STEP if strap.center().x < box.center().x else -STEP, 0)
moved = box.moved(step)
poly.replace(holding[0], moved)
if not moved.overlaps(strap) or not ((db.Region(poly) & activ) ^ channels).is_empty():
    sys.exit(f"moving {box} by {step} would leave its strap or change a channel")
layout.layout.write(GDS)
print(f"moved the GatPoly box of a finger of B from {box} to {moved} (nm), {STEP} nm away from its strap at {strap}")
