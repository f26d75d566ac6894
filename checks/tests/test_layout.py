import pytest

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
