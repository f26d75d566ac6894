# deliberate test bug: moves the right Metal3 bar of prim_mirror_p's source frame up by 0.245 um in the built GDS,
# so that the LEF cover check must fail. It edits build/prim_mirror_p/prim_mirror_p.gds in place and is only run
# by sign-off in a copy of the project. This is draw 47 of the random fault draw (seed 20261225). It leaves a
# 0.6 x 0.245 um piece of Metal3 under no PIN or OBS of the LEF, which sign-off's lef check passed.
import sys

import klayout.db as db

GDS = "build/prim_mirror_p/prim_mirror_p.gds"
BAR = db.Box(18420, 2580, 19020, 7020)
STEP = 245

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
metal3 = top.shapes(layout.layer(30, 0))

found = [shape for shape in metal3.each() if shape.is_box() and shape.box == BAR]
if len(found) != 1:
    sys.exit(f"{len(found)} Metal3 boxes at (18.420, 2.580; 19.020, 7.020) um in {GDS}, not exactly 1")

found[0].box = BAR.moved(0, STEP)
layout.write(GDS)
print(f"moved the Metal3 bar at (18.420, 2.580; 19.020, 7.020) um up by {STEP} nm")
