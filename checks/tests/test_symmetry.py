import tomllib

import pytest

from checks.layout import CheckError, Layout, Report
from checks.symmetry import check_cell, check_symmetry


@pytest.fixture(scope="module")
def cases(written):
    return written("symmetry_cases")


def placement(folder, name):
    with (folder / f"{name}.toml").open("rb") as file:
        return tomllib.load(file)


def run(folder, name, place=None, gds=None):
    report = Report("symmetry")
    check_symmetry(report, name, Layout(folder / f"{gds or name}.gds"), place or placement(folder, name))
    return report


def failed_with(report, text):
    return report.failed and any("FAIL" in line and text in line for line in report.lines)


@pytest.mark.parametrize(
    "name, says",
    [
        ("id_ok", "8 fingers of A and 8 of B map A onto B under the reflection about x = 4.7800 um and under the half-turn"),
        ("id_ok_swapped", "the wiring of A maps onto B's and of B onto A's on 6 layers"),
        ("id_rotated", "under the reflection about y = 4.7800 um"),
        ("cc_ok", "8 fingers of A and 8 of B share their centroid (2.7400, 3.3000) um"),
        ("cc_ok_swapped", "the wiring of A maps onto its own and of B onto its own on 6 layers"),
        ("cc_shift_5nm", "share their centroid (2.7450, 3.3000) um"),
        ("mirror_ok", "4 fingers of A (reference) and 16 of B (output) share their centroid (3.2500, 3.3000) um"),
    ],
)
def test_symmetric_cases_pass(cases, name, says):
    report = run(cases, name)
    assert not report.failed, report.lines
    assert any(says in line for line in report.lines), report.lines


@pytest.mark.parametrize(
    "name, says",
    [
        (
            "id_finger_across",
            "under the reflection about x = 4.7800 um the fingers of A do not map onto B's: GatPoly over Activ of A at "
            "(2.935, 0.000; 3.065, 2.000) um maps onto no finger of B",
        ),
        ("id_finger_across_swapped", "GatPoly over Activ of B at (2.935, 0.000; 3.065, 2.000) um is the image of no finger of A"),
        (
            "id_finger_along",
            "the wiring of A maps onto neither B's nor its own: GatPoly of A at (2.930, -0.185; 3.060, -0.180) um maps onto no GatPoly of B",
        ),
        ("id_via_moved", "Via1 of A at (3.160, 1.700; 3.350, 1.890) um maps onto no Via1 of B"),
        ("id_via_moved_swapped", "Via1 of B at (3.160, 1.700; 3.350, 1.890) um is the image of no Via1 of A"),
        ("id_no_stub", "(2.930, 0.000; 3.060, 2.000) um has its gate on ga and its sides on s, an unlabelled net, so it fits neither device"),
        ("id_no_b_strap", "device B has no finger"),
        ("id_pattern_short", "8 fingers of A and 8 of B, where the pattern places 6 and 6"),
        ("cc_unit_swapped", "differ by (510.00, 0.00) nm"),
        ("cc_centroid_5nm", "the centroids of A at (2.7450, 3.3000) um and of B at (2.7400, 3.3000) um differ by (-5.00, 0.00) nm"),
        ("cc_centroid_5nm_swapped", "the centroids of A at (2.7400, 3.3000) um and of B at (2.7450, 3.3000) um differ by (5.00, 0.00) nm"),
        ("cc_fingers_opposed", "the fingers of B do not map onto their own: GatPoly over Activ of B at (1.915, 0.000; 2.045, 2.000) um"),
        ("cc_finger_along", "the wiring of B maps onto neither A's nor its own: GatPoly of B at (1.910, 2.180; 2.040, 2.185) um"),
        ("cc_shift_1nm", "twice the common centroid (2.7410, 3.3000) um is off the 5 nm grid"),
        ("mirror_finger_across", "differ by (0.31, 0.00) nm"),
        ("mirror_finger_along", "GatPoly of B at (0.890, 2.180; 1.020, 2.185) um has no counterpart of B"),
        ("mirror_drain_via", "the wiring of B maps onto neither A's nor its own: Via1 of B at (1.115, 0.105; 1.305, 0.295) um"),
    ],
)
def test_broken_symmetry_fails(cases, name, says):
    assert failed_with(run(cases, name), says), run(cases, name).lines


@pytest.mark.parametrize("name", ["id_ok", "id_finger_across", "id_via_moved", "cc_ok", "cc_centroid_5nm"])
def test_exchanged_devices_give_the_same_verdict(cases, name):
    plain = run(cases, name)
    swapped = run(cases, f"{name}_swapped")
    assert plain.failed == swapped.failed
    assert len(plain.lines) == len(swapped.lines)


@pytest.mark.parametrize(
    "name, says",
    [
        ("id_mos_labels", "no label da in the GDS"),
        ("id_label_off", r"label ga at \(4.270, 3.050\) um lies on no Metal1 shape"),
        ("id_labels_shorted", "the labels da and ga lie on one net"),
        ("id_no_arrangement", "arrangement 'nokit' is neither interdigitated nor common_centroid"),
    ],
)
def test_unreadable_placement_or_labels_fail(cases, name, says):
    with pytest.raises(CheckError, match=says):
        run(cases, name)


def test_placement_without_a_net_fails(cases):
    place = placement(cases, "id_ok")
    del place["primitive"][0]["nets"]["gb"]
    with pytest.raises(CheckError, match="gives no net for gb"):
        run(cases, "id_ok", place)


def test_pattern_that_is_no_list_of_rows_fails(cases):
    place = placement(cases, "id_ok")
    place["primitive"][0]["pattern"] = "ABABABAB"
    with pytest.raises(CheckError, match="is not a list of rows of A and B"):
        run(cases, "id_ok", place)


def test_garbled_gds_fails(cases):
    with pytest.raises(CheckError, match="not a readable GDS"):
        run(cases, "id_ok", gds="garbled")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_cell(Report("symmetry"), "prim_nmos", build=tmp_path)


def test_cell_without_pair_passes(cases):
    report = run(cases, "array_only")
    assert not report.failed
    assert report.lines == ["symmetry: array_only: ok: no pair or mirror in the placement file, nothing to hold symmetric"]


@pytest.mark.parametrize("name", ["strip_ok", "bank_ok"])
def test_passive_cells_have_nothing_to_hold_symmetric(written, name):
    report = run(written("strip_cases"), name)
    assert not report.failed, report.lines
    assert any("ok: no pair or mirror in the placement file, nothing to hold symmetric" in line for line in report.lines)
