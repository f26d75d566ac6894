import tomllib

import pytest

from checks.dummies import check_dummies
from checks.layout import CheckError, Layout, Report


@pytest.fixture(scope="module")
def cases(written):
    return written("dummies_cases")


def run(folder, name, gds=None):
    with (folder / f"{name}.toml").open("rb") as file:
        place = tomllib.load(file)
    report = Report("dummies")
    check_dummies(report, name, Layout(folder / f"{gds or name}.gds", place["cell"]), place)
    return report


def failed_with(report, text):
    return report.failed and any("FAIL" in line and text in line for line in report.lines)


def test_clean_row_passes(cases):
    report = run(cases, "row_ok")
    assert not report.failed, report.lines
    assert any("dummies at both ends (1 x, 4 g, 1 x)" in line for line in report.lines)


@pytest.mark.parametrize("name", ["left_dummy_missing", "right_dummy_missing", "finger_missing"])
def test_missing_stripe_fails(cases, name):
    report = run(cases, name)
    assert failed_with(report, "m1: no row with 4 finger stripes between 1 dummy stripe(s) at each end"), report.lines


def test_contact_of_0p16_passes_and_0p155_fails(cases):
    assert not run(cases, "row_ok").failed
    report = run(cases, "contact_0p155")
    assert failed_with(report, "Cont at (0.090, 0.920) um is 0.155 x 0.155 um, not a 0.16 um square"), report.lines


def test_oblong_contact_fails(cases):
    assert failed_with(run(cases, "contact_0p16x0p165"), "is 0.160 x 0.165 um")


def test_wide_via1_fails(cases):
    assert failed_with(run(cases, "via1_0p2"), "Via1 at (0.075, 0.950) um is 0.200 x 0.200 um")


def test_empty_gds_fails(cases):
    with pytest.raises(CheckError, match="empty"):
        run(cases, "empty")


def test_placement_naming_another_cell_fails(cases):
    with pytest.raises(CheckError, match="no cell other_cell"):
        run(cases, "other_cell", gds="row_ok")


def test_garbled_gds_fails(cases):
    with pytest.raises(CheckError, match="not a readable GDS"):
        Layout(cases / "garbled.gds")
