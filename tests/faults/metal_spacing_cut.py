# deliberate test bug: moves a Metal1 shape of a built GDS to 0.15 um from its neighbour, so that DRC must fail.
# It edits build/prim_nmos/prim_nmos.gds in place and is only run by sign-off in a copy of the project.
import sys

import klayout.db as db

GDS = "build/prim_nmos/prim_nmos.gds"
LABEL = "g"
GAP = 150

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
metal1 = layout.layer(8, 0)
text = layout.layer(8, 25)

anchor = next((shape.text for shape in top.shapes(text).each() if shape.is_text() and shape.text.string == LABEL), None)
if anchor is None:
    sys.exit(f"no Metal1 label {LABEL} in {GDS}")
moved = next((shape for shape in top.shapes(metal1).each() if shape.is_box() and shape.box.contains(anchor.trans.disp)), None)
if moved is None:
    sys.exit(f"no Metal1 box under the label {LABEL}")

# nearest Metal1 below the labelled shape that shares some of its x range
box = moved.box
below = [shape.box for shape in top.shapes(metal1).each()
         if shape.is_box() and shape.box.top <= box.bottom and shape.box.right > box.left and shape.box.left < box.right]
if not below:
    sys.exit("the labelled Metal1 shape has no neighbour below")
gap = box.bottom - max(other.top for other in below)
step = gap - GAP
if step <= 0:
    sys.exit(f"the gap below the labelled shape is already {gap} nm")
moved.box = box.moved(0, -step)
layout.write(GDS)
print(f"moved the Metal1 shape of {LABEL} down by {step} nm, leaving {GAP} nm to its neighbour")
