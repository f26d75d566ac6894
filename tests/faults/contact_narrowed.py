# deliberate test bug: narrows one contact of the body ring of prim_isonmos to 0.105 x 0.16 um in the built GDS,
# so that the dummies-and-cuts check must fail. It edits build/prim_isonmos/prim_isonmos.gds in place and is
# only run by sign-off in a copy of the project. This is draw 14 of the random fault draw (seed 20261223),
# which passed the kit's DRC decks because they apply Cnt.a to square contacts only.
import sys

import klayout.db as db

GDS = "build/prim_isonmos/prim_isonmos.gds"
WIDTH = 105

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
region = lambda number: db.Region(top.shapes(layout.layer(number, 0))).merged()  # noqa: E731
nwell = region(31)
pplus = (region(1) & region(14)) - nwell
# the body ring is the P+ ring inside the hole of the NWell ring
holes = [db.Polygon(list(p.each_point_hole(0))) for p in nwell.each() if p.holes() == 1]
if len(holes) != 1:
    sys.exit(f"no single NWell ring in {GDS}")
body = pplus & db.Region(holes[0])
contacts = top.shapes(layout.layer(6, 0))
on_body = [shape for shape in contacts.each() if shape.is_box() and not body.interacting(db.Region(shape.box)).is_empty()]
if not on_body:
    sys.exit("no contact on the body ring")
chosen = min(on_body, key=lambda shape: (shape.box.bottom, shape.box.left))
box = chosen.box
chosen.box = db.Box(box.left, box.bottom, box.left + WIDTH, box.top)
layout.write(GDS)
print(f"narrowed the body-ring contact at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um to {WIDTH} x {box.height()} nm")
