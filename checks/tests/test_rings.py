import tomllib

import pytest

from checks.layout import CheckError, Layout, Report
from checks.rings import check_rings, expected_rings


def run(folder, name):
    with (folder / f"{name}.toml").open("rb") as file:
        place = tomllib.load(file)
    report = Report("rings")
    check_rings(report, name, Layout(folder / f"{name}.gds", name), place)
    return report


@pytest.fixture(scope="module")
def cases(written):
    return written("rings_cases")


@pytest.mark.parametrize(
    "name",
    [
        "nmos_closed",
        "pmos_closed",
        "iso_closed",
        "guarded_closed",
        "pair_closed",
        "pair_two_rows_closed",
        "mirror_closed",
        "mirror_two_rows_closed",
    ],
)
def test_closed_rings_pass(cases, name):
    report = run(cases, name)
    assert not report.failed, report.lines


@pytest.mark.parametrize(
    "name, says",
    [
        ("nmos_gap", "P+ body ring not closed"),
        ("nmos_psd_gap", "P+ body ring not closed"),
        ("pmos_gap", "N+ body ring not closed"),
        ("pair_gap", "P+ body ring not closed"),
        ("pair_row_outside", "P+ body ring not closed: a gate at (1.800, 5.000) um lies in no closed ring"),
        ("mirror_gap", "N+ body ring not closed"),
        ("iso_nwell_gap", "NWell isolation ring not closed"),
        ("iso_tie_gap", "its N+ tie ring is not closed"),
        ("iso_body_gap", "the P+ ring inside it is not closed"),
        ("guarded_substrate_gap", "P+ body ring not closed: the placement file draws 2 around gates, and 1"),
        ("guarded_well_gap", "NWell isolation ring not closed"),
        ("guarded_tie_gap", "its N+ tie ring is not closed"),
        ("iso_nbulay_short", "nBuLay does not cover the ring's hole"),
        ("iso_nbulay_wide", "nBuLay reaches beyond the NWell ring's outer edge"),
        ("iso_no_substrate", "no closed P+ substrate ring"),
        ("iso_substrate_gap", "no closed P+ substrate ring"),
    ],
)
def test_opened_rings_fail(cases, name, says):
    report = run(cases, name)
    assert report.failed
    assert any("FAIL" in line and says in line for line in report.lines), report.lines


@pytest.mark.parametrize("name, says", [("iso_no_nbulay", "no shapes on nBuLay"), ("iso_no_nwell", "no shapes on NWell")])
def test_missing_layer_fails(cases, name, says):
    with pytest.raises(CheckError, match=says):
        run(cases, name)


def test_empty_gds_fails(cases):
    with pytest.raises(CheckError, match="empty"):
        run(cases, "empty")


def test_placement_without_ring_primitive_fails(cases):
    report = Report("rings")
    with pytest.raises(CheckError, match="names no primitive"):
        check_rings(report, "nmos_closed", Layout(cases / "nmos_closed.gds"), {"cell": "nmos_closed"})


@pytest.mark.parametrize(
    "primitive, says",
    [
        ({"name": "r1", "kind": "nokit_strip", "nets": {}}, "no ring rule for kind 'nokit_strip'"),
        ({"name": "m1", "kind": "mos_array", "device": "nokit_nmos", "nets": {}}, "no ring rule for device 'nokit_nmos'"),
        ({"name": "m1", "kind": "pair", "device": "nokit_nmos", "nets": {}}, "no ring rule for device 'nokit_nmos'"),
        ({"name": "m1", "kind": "mirror", "nets": {}}, "no ring rule for device ''"),
    ],
)
def test_primitive_without_ring_rule_fails(cases, primitive, says):
    with pytest.raises(CheckError, match=says):
        check_rings(Report("rings"), "nmos_closed", Layout(cases / "nmos_closed.gds"), {"primitive": [primitive]})


@pytest.mark.parametrize(
    "kind, device, ring",
    [
        ("pair", "sg13_lv_nmos", "P+ body"),
        ("pair", "sg13_lv_pmos", "N+ body"),
        ("mirror", "sg13_lv_nmos", "P+ body"),
        ("mirror", "sg13_lv_pmos", "N+ body"),
    ],
)
def test_pair_and_mirror_draw_one_body_ring(kind, device, ring):
    counts, wells = expected_rings({"primitive": [{"name": "m1", "kind": kind, "device": device, "nets": {}}]})
    assert counts == {ring: 1}
    assert wells == []


def test_body_rings_count_one_per_primitive():
    place = {
        "primitive": [
            {"name": "m1", "kind": "pair", "device": "sg13_lv_nmos", "nets": {}},
            {"name": "m2", "kind": "mirror", "device": "sg13_lv_pmos", "nets": {}},
            {"name": "m3", "kind": "mos_array", "device": "sg13_lv_nmos", "nets": {}},
        ]
    }
    assert expected_rings(place) == ({"P+ body": 2, "N+ body": 1}, [])


def test_second_pair_needs_a_second_ring(cases):
    place = {"primitive": [{"name": f"m{k}", "kind": "pair", "device": "sg13_lv_nmos", "nets": {}} for k in (1, 2)]}
    report = Report("rings")
    check_rings(report, "pair_two_rows_closed", Layout(cases / "pair_two_rows_closed.gds"), place)
    assert any("FAIL" in line and "draws 2 around gates, and 1" in line for line in report.lines), report.lines


@pytest.fixture(scope="module")
def strips(written):
    return written("strip_cases")


@pytest.mark.parametrize(
    "name, says",
    [
        ("strip_ok", "P+ tie ring around the resistor bodies (PolyRes) closed: every PolyRes shape lies in the one hole"),
        ("strip_rppd_ok", "(rings holding them: 1), on net sub"),
        ("strip_turned", "P+ tie ring around the resistor bodies (PolyRes) closed"),
        ("bank_ok", "P+ tie ring around the MIM units (MIM) closed: every MIM shape lies in the one hole of a closed tie ring (rings holding them: 4)"),
    ],
)
def test_closed_passive_rings_pass(strips, name, says):
    report = run(strips, name)
    assert not report.failed, report.lines
    assert any(says in line for line in report.lines), report.lines


@pytest.mark.parametrize(
    "name, says",
    [
        ("strip_ring_gap", "P+ tie ring around the resistor bodies (PolyRes) not closed: the placement file draws 1, and 0"),
        ("strip_ring_psd_gap", "P+ tie ring around the resistor bodies (PolyRes) not closed"),
        ("strip_body_outside", "not closed: PolyRes at (12.000, 0.000) um lies in no closed ring"),
        ("strip_ring_off_net", "P+ tie ring around the resistor bodies (PolyRes) at (-0.850, -1.260) um is on vss, not on sub"),
        ("bank_ring_gap", "P+ tie ring around the MIM units (MIM) not closed"),
        ("bank_shared_hole", "holds 4 MIM units, and each needs a ring of its own"),
    ],
)
def test_opened_passive_rings_fail(strips, name, says):
    report = run(strips, name)
    assert report.failed
    assert any("FAIL" in line and says in line for line in report.lines), report.lines


def test_strip_without_polyres_fails(strips):
    with pytest.raises(CheckError, match="no shapes on PolyRes"):
        run(strips, "strip_no_polyres")


def test_strip_and_bank_draw_one_tie_ring_each():
    place = {"primitive": [{"name": "r1", "kind": "rhigh_strip", "nets": {}}, {"name": "c1", "kind": "cmim_bank", "nets": {}}]}
    assert expected_rings(place) == ({"P+ strip tie": 1, "P+ bank tie": 1}, [])


def test_strip_ring_without_sub_label_fails(strips):
    place = run_place(strips, "strip_ok")
    place["primitive"][0]["nets"]["sub"] = "nosuch"
    with pytest.raises(CheckError, match="no label nosuch"):
        check_rings(Report("rings"), "strip_ok", Layout(strips / "strip_ok.gds", "strip_ok"), place)


def run_place(folder, name):
    with (folder / f"{name}.toml").open("rb") as file:
        return tomllib.load(file)
