"""Wide-line spacing: the space beside a wide metal line over a long parallel run.

| rule | layers | line wider than | run above | space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f, Mn.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The kit has no wide-line rule for TopMetal1 (its one space rule, TM1.b, holds for every line), so the check
does not look at TopMetal1 and says so for a cell that has it.

The wide part of a layer is what an opening by half the width leaves (shrink, then grow back): a line of exactly
the width vanishes, one a grid step wider stays. Every space below the limit between facing edges of the layer
is found with projection metrics, so the run is the length over which the two edges face each other; a space
counts where the part of the pair's edges that bounds a wide part is longer than the run. The check reports
the least such space of each rule and cell.

Usage: python -m checks.wide_space CELL...   (reads build/CELL/CELL.gds)
"""

import sys
from collections import namedtuple

import klayout.db as db

from checks.layout import CheckError, Layout, gds_path, main

Rule = namedtuple("Rule", "name layers width run space")

RULES = (
    Rule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    Rule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    Rule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    Rule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    Rule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)

Violation = namedtuple("Violation", "space run x y")


def wide_part(metal, width):
    """Parts of a merged region wider than width (database units, even)."""
    half = width // 2
    return (metal.sized(-half).sized(half)) & metal


def violations(metal, width, run, space):
    """Spaces below space beside parts of metal wider than width over a run above run (all in database units)."""
    wide = wide_part(metal, width)
    if wide.is_empty():
        return []
    bounds = wide.edges() & metal.edges()
    found = []
    pairs = metal.space_check(space, False, db.Metrics.Projection)
    for pair in pairs.each():
        longest = 0
        for edge in (pair.first, pair.second):
            part = db.Edges([edge]) & bounds
            longest = max([longest] + [piece.length() for piece in part.each()])
        if longest > run:
            box = pair.bbox()
            found.append(Violation(pair.distance(), longest, box.left, box.bottom))
    return found


def check_wide_space(report, cell, layout):
    layout.require("Metal1")
    for rule in RULES:
        width, run, space = (layout.units(value) for value in (rule.width, rule.run, rule.space))
        if width % 2:
            raise CheckError(f"{rule.name}: width {rule.width} um is an odd number of database units")
        present = [name for name in rule.layers if layout.has(name)]
        if not present:
            report.ok(cell, f"{rule.name}: no {' or '.join(rule.layers)}")
            continue
        worst = None
        lines = 0
        for name in present:
            metal = layout.region(name)
            lines += wide_part(metal, width).count()
            for found in violations(metal, width, run, space):
                report.fail(
                    cell,
                    f"{rule.name}: {name} space {layout.um(found.space):.3f} um beside a line wider than "
                    f"{rule.width:g} um over a run of {layout.um(found.run):.3f} um at "
                    f"({layout.um(found.x):.3f}, {layout.um(found.y):.3f}) um (limit {rule.space:g} um)",
                )
                worst = found if worst is None or found.space < worst.space else worst
        if worst is not None:
            report.note(cell, f"{rule.name}: least space {layout.um(worst.space):.3f} um (limit {rule.space:g} um)")
        else:
            report.ok(cell, f"{rule.name}: {lines} wide part(s) on {', '.join(present)}, no space below {rule.space:g} um over a run above {rule.run:g} um")
    check_unruled(report, cell, layout)


def check_unruled(report, cell, layout):
    if layout.has("TopMetal1"):
        report.ok(cell, "TopMetal1: the kit has no wide-line spacing rule for it (TM1.b holds for every line), so it is not looked at")


def check_cell(report, cell, build="build"):
    check_wide_space(report, cell, Layout(gds_path(cell, build), cell))


if __name__ == "__main__":
    sys.exit(main("wide_space", check_cell))
