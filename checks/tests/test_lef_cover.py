import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from checks.layout import LAYERS, CheckError, Layout, Report
from checks.lef_cover import check_cell, read_macro, uncovered

ROOT = Path(__file__).resolve().parents[2]
CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/place.toml"))

LEF = """VERSION 5.8 ;
MACRO case ;
    CLASS BLOCK ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.000 BY 3.000 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.000 1.000 3.000 2.000 ;
        END
    END a
END case
END LIBRARY
"""


def write_gds(folder, shapes, child=None, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if child is not None:
        (layer, box), (x, y) = child
        cell = layout.create_cell("child")
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    (folder / name).mkdir(exist_ok=True)
    layout.write(str(folder / name / f"{name}.gds"))


def write_lef(folder, text, name="case"):
    (folder / name).mkdir(exist_ok=True)
    (folder / name / f"{name}.lef").write_text(text)


def body(*blocks):
    """A LEF of the macro case with the given PIN and OBS blocks, each (pin name or None, layer, rects)."""
    lines = ["VERSION 5.8 ;", "MACRO case ;", "    ORIGIN 0.000 0.000 ;"]
    for pin, layer, rects in blocks:
        lines += [f"    PIN {pin}", "        PORT"] if pin else ["    OBS"]
        lines.append(f"            LAYER {layer} ;")
        lines += [f"                RECT {' '.join(f'{value:.3f}' for value in rect)} ;" for rect in rects]
        lines += ["        END", f"    END {pin}"] if pin else ["    END"]
    return "\n".join(lines + ["END case", "END LIBRARY", ""])


def run(folder, name="case"):
    report = Report("lef_cover")
    check_cell(report, name, build=folder)
    return report


def failures(report):
    return [line for line in report.lines if "FAIL" in line]


# built cells

def test_cells_are_found():
    assert CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(cell):
    report = run(ROOT / "build", cell)
    assert not report.failed, report.lines


# edges and unions

@pytest.mark.parametrize("right, passes", [(3.0, True), (3.001, False)])
def test_piece_on_the_edge_passes_and_past_it_fails(tmp_path, right, passes):
    write_gds(tmp_path, [("Metal1", (1, 1, right, 2))])
    write_lef(tmp_path, LEF)
    report = run(tmp_path)
    assert report.failed != passes, report.lines
    if not passes:
        assert failures(report) == ["lef_cover: case: FAIL: Metal1: 0.001 um2 at (3.000, 1.000; 3.001, 2.000) um under no PIN or OBS"]


def test_union_of_two_rects_covers(tmp_path):
    write_gds(tmp_path, [("Metal2", (1, 1, 5, 2))])
    write_lef(tmp_path, body(("a", "Metal2", [(1, 1, 3, 2)]), (None, "Metal2", [(3, 1, 5, 2)])))
    assert not run(tmp_path).failed

    write_lef(tmp_path, body(("a", "Metal2", [(1, 1, 3, 2)])))
    assert failures(run(tmp_path)) == ["lef_cover: case: FAIL: Metal2: 2 um2 at (3.000, 1.000; 5.000, 2.000) um under no PIN or OBS"]


def test_rect_of_another_layer_does_not_cover(tmp_path):
    write_gds(tmp_path, [("Metal1", (1, 1, 3, 2)), ("Metal2", (1, 1, 3, 2))])
    write_lef(tmp_path, LEF)
    assert failures(run(tmp_path)) == ["lef_cover: case: FAIL: Metal2: 2 um2 at (1.000, 1.000; 3.000, 2.000) um under no PIN or OBS"]


def test_child_cell_counts_where_it_is_placed(tmp_path):
    write_gds(tmp_path, [("Metal1", (1, 1, 3, 2))], child=(("Metal1", (0, 0, 1, 1)), (3, 1)))
    write_lef(tmp_path, LEF)
    assert failures(run(tmp_path)) == ["lef_cover: case: FAIL: Metal1: 1 um2 at (3.000, 1.000; 4.000, 2.000) um under no PIN or OBS"]


# draw 47 of the fault draw (seed 20261225)

@pytest.fixture
def moved(tmp_path):
    shutil.copytree(ROOT / "build" / "prim_mirror_p", tmp_path / "build" / "prim_mirror_p")
    script = ROOT / "tests" / "faults" / "metal3_bar_moved.py"
    subprocess.run([sys.executable, str(script)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path, script


def test_moved_metal3_bar_fails(moved):
    folder, _ = moved
    report = run(folder / "build", "prim_mirror_p")
    assert failures(report) == [
        "lef_cover: prim_mirror_p: FAIL: Metal3: 0.147 um2 at (18.420, 7.020; 19.020, 7.265) um under no PIN or OBS"
    ]

    layout = Layout(folder / "build" / "prim_mirror_p" / "prim_mirror_p.gds", "prim_mirror_p")
    macro = read_macro(folder / "build" / "prim_mirror_p" / "prim_mirror_p.lef", "prim_mirror_p", layout.dbu)
    ((layer, piece),) = uncovered(layout, macro)
    box = piece.bbox()
    assert layer == "Metal3"
    assert piece.area() * layout.dbu**2 == pytest.approx(0.6 * 0.245)
    assert [layout.um(value) for value in (box.left, box.bottom, box.right, box.top)] == pytest.approx([18.42, 7.02, 19.02, 7.265])


def test_fault_script_refuses_a_moved_bar(moved):
    folder, script = moved
    result = subprocess.run([sys.executable, str(script)], cwd=folder, capture_output=True, text=True)
    assert result.returncode != 0
    assert "0 Metal3 boxes" in result.stderr


# inputs the check cannot read

@pytest.mark.parametrize(
    "old, new, says",
    [
        ("RECT 1.000 1.000 3.000 2.000 ;", "RECT 1.000 1.000 3.000 ;", r"case\.lef:11: RECT takes 4 numbers, not 3"),
        ("RECT 1.000 1.000 3.000 2.000 ;", "RECT 1.000 1.000 3.000 2.0x0 ;", r"case\.lef:11: 2\.0x0 is not a number"),
        ("RECT 1.000 1.000 3.000 2.000 ;", "RECT 1.000 1.000 3.000 2.000", r"case\.lef:11: RECT does not end with ' ;'"),
        ("RECT 1.000 1.000 3.000 2.000 ;", "RECT 1.0005 1.000 3.000 2.000 ;", r"case\.lef:11: 1\.0005 um is off the 0\.001 um database grid"),
        ("USE SIGNAL ;", "ANTENNAGATEAREA 0.5 ;", r"case\.lef:8: unknown statement ANTENNAGATEAREA"),
        ("LAYER Metal1 ;", "LAYER Metal9 ;", r"case\.lef:10: unknown layer Metal9"),
        ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.500 0.000 ;", r"case\.lef:4: ORIGIN 0\.500 0\.000 is not read"),
        ("        PORT\n", "", r"case\.lef:9: LAYER is out of place in PIN a"),
        ("    END a\n", "", r"case\.lef:13: END case does not close PIN a"),
        ("END case\nEND LIBRARY\n", "", r"case\.lef:13: the file ends inside MACRO case"),
        ("END LIBRARY\n", "", r"case\.lef: no END LIBRARY"),
        ("MACRO case ;", "MACRO other ;", r"case\.lef:14: END case does not close MACRO other"),
    ],
)
def test_unreadable_lef_fails(tmp_path, old, new, says):
    write_gds(tmp_path, [("Metal1", (1, 1, 3, 2))])
    assert old in LEF
    write_lef(tmp_path, LEF.replace(old, new))
    with pytest.raises(CheckError, match=says):
        run(tmp_path)


def test_missing_macro_fails(tmp_path):
    write_gds(tmp_path, [("Metal1", (1, 1, 3, 2))])
    write_lef(tmp_path, LEF.replace("case", "other"))
    with pytest.raises(CheckError, match=r"case\.lef: no MACRO case \(it holds other\)"):
        run(tmp_path)


def test_missing_lef_fails(tmp_path):
    write_gds(tmp_path, [("Metal1", (1, 1, 3, 2))])
    with pytest.raises(CheckError, match=r"case\.lef: no such file"):
        run(tmp_path)


def test_missing_gds_fails(tmp_path):
    write_lef(tmp_path, LEF)
    with pytest.raises(CheckError, match=r"case\.gds: no such file"):
        run(tmp_path)


def test_gds_without_metal_fails(tmp_path):
    write_gds(tmp_path, [("Activ", (1, 1, 3, 2))])
    write_lef(tmp_path, LEF)
    with pytest.raises(CheckError, match="no shapes on any metal layer"):
        run(tmp_path)
