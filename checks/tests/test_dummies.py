import tomllib

import klayout.db as db
import pytest

from checks.dummies import check_dummies, expected_patterns
from checks.layout import CheckError, Layout, Report


@pytest.fixture(scope="module")
def cases(written):
    return written("dummies_cases")


PAIR = {"name": "m1", "kind": "pair", "nets": {}, "pattern": ["ABAB"], "dummies": 1}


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


def test_dummies_joined_by_poly_read_as_fingers(cases):
    report = run(cases, "dummies_joined")
    assert failed_with(report, "the rows hold 6 strap and 0 lone stripes (6 g)"), report.lines


@pytest.mark.parametrize("name", ["pair_ok", "pair_two_rows", "mirror_reference_first", "mirror_reference_last", "mirror_two_rows"])
def test_pair_and_mirror_rows_with_two_straps_pass(cases, name):
    report = run(cases, name)
    assert not report.failed, report.lines


def test_pair_row_reads_both_straps_as_fingers(cases):
    report = run(cases, "pair_ok")
    assert any("m1: a row of 10 stripes, dummies at both ends (1 x, 8 g, 1 x)" in line for line in report.lines), report.lines


@pytest.mark.parametrize(
    "name, holds",
    [
        ("pair_left_dummy_missing", "(8 g, 1 x)"),
        ("pair_right_dummy_missing", "(1 x, 8 g)"),
        ("pair_extra_dummy", "(2 x, 8 g, 1 x)"),
        ("pair_finger_detached", "(1 x, 2 g, 1 x, 5 g, 1 x)"),
    ],
)
def test_pair_row_with_a_stripe_wrong_fails(cases, name, holds):
    report = run(cases, name)
    assert failed_with(report, "m1: no row with 8 finger stripes between 1 dummy stripe(s) at each end"), report.lines
    assert failed_with(report, holds), report.lines


def test_pattern_of_two_rows_expects_two_rows(cases):
    report = run(cases, "pair_two_rows")
    assert sum("m1 row" in line and "ok" in line for line in report.lines) == 2, report.lines
    report = run(cases, "pair_two_rows_of_one")
    assert failed_with(report, "m1 row 2: no row with 8 finger stripes"), report.lines


def test_row_that_the_pattern_does_not_name_fails(cases):
    report = run(cases, "pair_one_row_of_two")
    assert failed_with(report, "a row at (0.000, 0.000) um that no primitive places (1 x, 8 g, 1 x)"), report.lines


def test_expected_rows_of_a_pattern():
    assert expected_patterns(dict(PAIR, pattern=["BBABB", "BBABB"], dummies=2)) == [
        ("m1 row 1", "xx" + "g" * 10 + "xx"),
        ("m1 row 2", "xx" + "g" * 10 + "xx"),
    ]
    assert expected_patterns(dict(PAIR, kind="mirror", dummies=0)) == [("m1", "g" * 8)]


@pytest.mark.parametrize(
    "change, says",
    [
        ({"pattern": None}, "is not a list of rows"),
        ({"pattern": "ABAB"}, "is not a list of rows"),
        ({"pattern": []}, "is not a list of rows"),
        ({"pattern": ["ABAB", ""]}, "is not a list of rows"),
        ({"pattern": ["ABAC"]}, "is not a list of rows"),
        ({"dummies": -1}, "dummies -1 is not a count"),
        ({"dummies": "1"}, "dummies '1' is not a count"),
    ],
)
def test_garbled_pattern_or_dummies_fails(change, says):
    primitive = dict(PAIR, **change)
    if primitive["pattern"] is None:
        del primitive["pattern"]
    with pytest.raises(CheckError, match=says):
        expected_patterns(primitive)


def test_array_without_a_finger_count_fails():
    with pytest.raises(CheckError, match="fingers 0 is not a count"):
        expected_patterns({"name": "m1", "kind": "mos_array", "fingers": 0})


@pytest.fixture(scope="module")
def strips(written):
    return written("strip_cases")


@pytest.mark.parametrize("name", ["strip_ok", "strip_rppd_ok", "strip_turned"])
def test_strip_row_with_tied_dummies_passes(strips, name):
    report = run(strips, name)
    assert not report.failed, report.lines
    assert any(
        "r1: a row of 4 PolyRes bodies of 1 x 3 um, 1 dummy strip(s) at each side of 2 strips, every dummy head on sub" in line
        for line in report.lines
    ), report.lines


def test_head_contacts_are_left_to_the_peer_check(strips):
    report = run(strips, "strip_ok")
    assert any("8 Cont shapes on the heads of resistor bodies" in line for line in report.lines), report.lines
    assert any("ok: 4 Cont shapes, each a 0.16 um square" in line for line in report.lines), report.lines


@pytest.mark.parametrize(
    "name, says",
    [
        ("strip_dummy_head_on_p", "r1: dummy 1 on the left at (0.000, 0.000) um: its top head at (0.000, 3.000) um is on p, not on sub"),
        ("strip_dummy_head_floating", "r1: dummy 1 on the right at (5.700, 0.000) um: its bottom head at (5.700, -0.430) um is on an unlabelled net"),
        ("strip_dummy_missing", "r1: no row of 4 PolyRes bodies of 1 x 3 um (1 dummy strip(s) at each side of 2 strips); the rows of that size hold 3"),
        ("strip_on_sub", "r1: the strip at (1.900, 0.000) um has both heads on sub, so it is a dummy in the place of one of its 2 strips"),
        ("strip_body_outside", "a PolyRes body at (12.000, 0.000) um that no strip primitive places"),
    ],
)
def test_strip_row_fault_fails(strips, name, says):
    assert failed_with(run(strips, name), says)


def test_bank_has_no_dummies(strips):
    report = run(strips, "bank_ok")
    assert not report.failed, report.lines
    assert any("ok: c1: a cmim_bank has no dummies" in line for line in report.lines), report.lines


def test_contact_bar_off_a_resistor_head_fails(strips, tmp_path):
    layout = Layout(strips / "strip_ok.gds", "strip_ok")
    layout.top.shapes(layout.layout.layer(6, 0)).insert(db.Box(20000, 0, 20860, 160))
    with open(strips / "strip_ok.toml", "rb") as file:
        place = tomllib.load(file)
    report = Report("dummies")
    check_dummies(report, "strip_ok", layout, place)
    assert failed_with(report, "Cont at (20.000, 0.000) um is 0.860 x 0.160 um, not a 0.16 um square"), report.lines


def test_strip_without_polyres_fails(strips):
    with pytest.raises(CheckError, match="no shapes on PolyRes"):
        run(strips, "strip_no_polyres")


@pytest.mark.parametrize(
    "change, says",
    [
        ({"dummies": -1}, "dummies -1 is not a count of at least 0"),
        ({"strips": 0}, "strips 0 is not a count of at least 1"),
        ({"width": "1u"}, "width '1u' is not a length in um"),
        ({"nets": {"p": "p", "m": "m"}}, "names no sub net"),
    ],
)
def test_garbled_strip_primitive_fails(strips, change, says):
    with open(strips / "strip_ok.toml", "rb") as file:
        place = tomllib.load(file)
    place["primitive"][0].update(change)
    with pytest.raises(CheckError, match=says):
        check_dummies(Report("dummies"), "strip_ok", Layout(strips / "strip_ok.gds", "strip_ok"), place)


def test_body_with_one_head_fails(strips):
    layout = Layout(strips / "strip_ok.gds", "strip_ok")
    shapes = layout.top.shapes(layout.layout.layer(5, 0))
    kept = db.Region(shapes) - db.Region(db.Box(1900, -430, 2900, 0))
    shapes.clear()
    shapes.insert(kept)
    with open(strips / "strip_ok.toml", "rb") as file:
        place = tomllib.load(file)
    report = Report("dummies")
    check_dummies(report, "strip_ok", layout, place)
    assert failed_with(report, "r1: the PolyRes body at (1.900, 0.000) um has 1 heads, not 2"), report.lines
