import pytest

from checks import layout
from checks.layout import CheckError, Layout, read_place


@pytest.mark.parametrize("script", ["rings_cases", "latchup_cases", "wide_space_cases"])
def test_garbled_gds_fails(written, script):
    with pytest.raises(CheckError, match="not a readable GDS"):
        Layout(written(script) / "garbled.gds")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        Layout(tmp_path / "none.gds")


def test_unknown_cell_fails(written):
    with pytest.raises(CheckError, match="no cell nocell"):
        Layout(written("rings_cases") / "nmos_closed.gds", "nocell")


def test_off_grid_length_fails(written):
    layout = Layout(written("rings_cases") / "nmos_closed.gds")
    assert layout.units(0.22) == 220
    with pytest.raises(CheckError, match="off the"):
        layout.units(0.2205)


def test_missing_and_garbled_placement_fail(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        read_place("nocell", root=tmp_path)
    folder = tmp_path / "cells" / "case"
    folder.mkdir(parents=True)
    (folder / "place.toml").write_text('cell = "case"\nports = [\n')
    with pytest.raises(CheckError, match="place.toml"):
        read_place("case", root=tmp_path)
    (folder / "place.toml").write_text('cell = "other"\n')
    with pytest.raises(CheckError, match="names cell 'other'"):
        read_place("case", root=tmp_path)


# cells placed in a cell

PLACING = {"cell": "top", "primitive": [{"name": "m1", "kind": "mos_array", "nets": {}},
                                        {"name": "l1", "kind": "cell", "cell": "leaf", "nets": {}},
                                        {"name": "l2", "kind": "cell", "cell": "leaf", "nets": {}}]}


def test_placed_cells_are_found_in_file_order_and_one_without_a_name_fails():
    assert layout.placed_cells(PLACING) == [("l1", "leaf"), ("l2", "leaf")]
    assert layout.placed_cells({"primitive": [{"name": "m1", "kind": "mos_array"}]}) == []
    with pytest.raises(layout.CheckError):
        layout.placed_cells({"primitive": [{"name": "l1", "kind": "cell"}]})


@pytest.mark.parametrize("descends, says", [(False, "reads flattened into the cell"), (True, "descends into")])
def test_a_check_says_how_it_reads_the_placed_cells(monkeypatch, capsys, descends, says):
    monkeypatch.setattr(layout, "read_place", lambda cell: PLACING)
    assert layout.main("probe", lambda report, cell: report.ok(cell, "fine"), ["top"], descends=descends) == 0
    assert f"probe: top: {says} the placed cells l1 (leaf), l2 (leaf)" in capsys.readouterr().out


def test_a_flat_cell_gets_no_note(monkeypatch, capsys):
    monkeypatch.setattr(layout, "read_place", lambda cell: {"primitive": [{"name": "m1", "kind": "mos_array"}]})
    layout.main("probe", lambda report, cell: report.ok(cell, "fine"), ["top"])
    assert "placed cells" not in capsys.readouterr().out
