# deliberate test bug: deletes the gate stripe of the left dummy of prim_pmos in the built GDS, so that the
# dummies-and-cuts check must fail. It edits build/prim_pmos/prim_pmos.gds in place and is only run by
# sign-off in a copy of the project. The dummy's poly pad and its contact stay. This is draw 1 of the random
# fault draw (seed 20261223), which passed DRC and LVS because LVS drops shorted dummies.
import sys

import klayout.db as db

GDS = "build/prim_pmos/prim_pmos.gds"

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
activ = db.Region(top.shapes(layout.layer(1, 0))).merged()
poly = top.shapes(layout.layer(5, 0))
crossing = [shape for shape in poly.each() if shape.is_box() and not activ.interacting(db.Region(shape.box)).is_empty()]
if not crossing:
    sys.exit(f"no gate stripe crosses Activ in {GDS}")
left = min(crossing, key=lambda shape: shape.box.left)
box = left.box
poly.erase(left)
layout.write(GDS)
print(f"deleted the gate stripe at x {box.left / 1000:.3f} um, {box.width()} nm wide")
