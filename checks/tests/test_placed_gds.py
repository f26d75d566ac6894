"""weave's GDS of a cell that places another, read by KLayout: the placed cell sits where KLayout's own
transformation of the child's layout puts it, for R0 and for MY."""
import re
import subprocess

import klayout.db as db

from checks.layout import ROOT

WEAVE = ROOT / "target" / "release" / "weave"
CELLS = ROOT / "tests" / "cases" / "place" / "cells"


def build(cell, folder):
    done = subprocess.run([str(WEAVE), "build", str(CELLS / cell / "place.toml"), "--out", str(folder)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    return layout


def region(layout, cell, layer, trans=db.Trans()):
    index = layout.find_layer(*layer)
    return db.Region(layout.cell(cell).begin_shapes_rec(index)).transformed(trans)


def outline_width(folder, cell):
    """The width of a cell's outline in nm, from the SIZE of its LEF; the drawn shapes stop short of it."""
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", (folder / f"{cell}.lef").read_text())
    assert match, "the LEF has no SIZE"
    return round(float(match.group(1)) * 1000)


def test_the_placed_cells_land_where_klayout_puts_them(tmp_path):
    top = build("top_ok", tmp_path / "top")
    leaf = build("leaf", tmp_path / "leaf")
    assert [cell.name for cell in top.top_cells()] == ["top_ok"]
    assert top.cell("top_ok").child_cells() == 1
    width = outline_width(tmp_path / "leaf", "leaf")
    # l1 at the origin as drawn; l2 mirrored about the y axis (MY), its outline (0 to width) then running from
    # x 6 um to 6 um + width
    l2 = db.Trans(db.Trans.M90, 6000 + width, 0)
    for layer in [(8, 0), (10, 0), (1, 0), (5, 0), (6, 0)]:
        expected = region(leaf, "leaf", layer) + region(leaf, "leaf", layer, l2)
        assert not expected.is_empty(), f"the leaf draws nothing on {layer}"
        # the top's own wire and vias lie over the placed cells, so only what the placed cells must hold is compared
        assert (expected - region(top, "top_ok", layer)).is_empty(), f"layer {layer}: the placed cells lack shapes that KLayout puts there"
    leaf_box = leaf.cell("leaf").bbox()
    assert top.cell("top_ok").bbox() == db.Box(leaf_box.left, leaf_box.bottom, 6000 + width - leaf_box.left, leaf_box.top)


def test_the_kit_deck_extracts_the_placed_cells_as_the_own_netlist_places_them(tmp_path):
    from checks import kit_lvs

    build("top_ok", tmp_path / "top")
    extracted = kit_lvs.extract(tmp_path / "top" / "top_ok.gds", "top_ok", tmp_path / "deck")
    own = (tmp_path / "top" / "top_ok.spice").read_text()
    placed = []
    kit_lvs.parse(own, "top_ok", descended=placed)
    assert placed == [("Xl1", "leaf"), ("Xl2", "leaf")]
    assert kit_lvs.compare(own, extracted, "top_ok", {}) == []
    # with l2's gate on l1's, which no metal of the layout joins, the two disagree
    joined = own.replace("Xl2 d2 g2 s b leaf", "Xl2 d2 g1 s b leaf")
    assert kit_lvs.compare(joined, extracted, "top_ok", {}) != []
