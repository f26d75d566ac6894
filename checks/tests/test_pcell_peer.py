from collections import Counter

import pytest

from checks import pcell_peer
from checks.kit_lvs import Finger, Unit, complaints, extract, fingers, parse, units
from checks.layout import CheckError, Layout
from checks.pcell_peer import Part, compare, draw, parts, selected

ARRAY = {"name": "m1", "kind": "mos_array", "fingers": 8, "nets": {"d": "d", "g": "g", "s": "s", "b": "b"}}
PRIMITIVE = parts(ARRAY)[0]
PAIR = {
    "name": "m1",
    "kind": "pair",
    "pattern": ["ABAB", "BABA"],
    "nets": {"da": "da", "db": "db", "ga": "ga", "gb": "gb", "s": "s", "b": "b"},
}
MIRROR = {"name": "m1", "kind": "mirror", "pattern": ["BBABB", "BBABB"], "nets": {"g": "g", "d": "d", "s": "s", "b": "b"}}


def cell(w=2000, l=130, count=8):
    counts = Counter({Finger("sg13_lv_nmos", w, l, "g", "b", ("d", "s")): count})
    counts[Finger("sg13_lv_nmos", w, l, "s", "b", ("s", "s"))] = 2  # dummies, left out of the comparison
    return counts


def peer(w=2000, l=130, count=8):
    return Counter({Finger("sg13_lv_nmos", w, l, f"$g{k}", "$1", (f"$a{k}", f"$b{k}")): 1 for k in range(count)})


def test_equal_sizes_pass():
    problems, record = compare(cell(), peer(), PRIMITIVE)
    assert problems == []
    assert "8 x 2 um, l 0.13 um against the PCell's 8 x 2 um" in record


@pytest.mark.parametrize("mine, theirs", [(2019, 2000), (2000, 2019)])
def test_width_within_one_percent_passes(mine, theirs):
    assert compare(cell(w=mine), peer(w=theirs), PRIMITIVE)[0] == []


@pytest.mark.parametrize("mine, theirs", [(2021, 2000), (2000, 2021)])
def test_width_past_one_percent_fails(mine, theirs):
    problems, _ = compare(cell(w=mine), peer(w=theirs), PRIMITIVE)
    assert any("finger width" in p for p in problems), problems


def test_length_past_one_percent_fails():
    problems, _ = compare(cell(l=132), peer(l=130), PRIMITIVE)
    assert any("length 0.132 um against the PCell's 0.13 um" in p for p in problems), problems


@pytest.mark.parametrize("mine, theirs", [(7, 8), (8, 7)])
def test_finger_count_differs_fails(mine, theirs):
    problems, _ = compare(cell(count=mine), peer(count=theirs), PRIMITIVE)
    assert any("finger count" in p for p in problems), problems


def test_no_finger_on_the_gate_fails():
    with pytest.raises(CheckError, match="no finger"):
        compare(cell(), peer(), Part("m1", "gate", None, 8))


def paired(a_count=8, b_count=8, a_gate="ga", a_drain="da", b_gate="gb", b_drain="db"):
    counts = Counter()
    counts[Finger("sg13_lv_nmos", 2000, 130, a_gate, "b", tuple(sorted((a_drain, "s"))))] = a_count
    counts[Finger("sg13_lv_nmos", 2000, 130, b_gate, "b", tuple(sorted((b_drain, "s"))))] = b_count
    counts[Finger("sg13_lv_nmos", 2000, 130, "s", "b", ("s", "s"))] = 4
    return +counts


def test_array_keeps_one_device_without_its_dummies():
    assert PRIMITIVE == Part("m1", "g", None, 8)
    counts = cell()
    counts[Finger("sg13_lv_nmos", 2000, 130, "g", "b", ("g", "s"))] = 3
    assert sum(selected(counts, PRIMITIVE).values()) == 8


def test_pair_has_two_devices_of_their_unit_counts():
    assert parts(PAIR) == [Part("m1_A", "ga", "da", 8), Part("m1_B", "gb", "db", 8)]
    assert [part.fingers for part in parts(dict(PAIR, pattern=["ABABABAB"]))] == [8, 8]


def test_mirror_has_a_reference_and_an_output():
    assert parts(MIRROR) == [Part("m1_A", "g", "g", 4), Part("m1_B", "g", "d", 16)]


def test_pair_devices_pass_with_their_own_fingers():
    counts = paired(a_count=8, b_count=6)
    part_a, part_b = parts(PAIR)
    assert compare(counts, peer(count=8), part_a)[0] == []
    assert compare(counts, peer(count=6), part_b)[0] == []


@pytest.mark.parametrize("short", ["A", "B"])
def test_pair_device_with_a_finger_short_fails_alone(short):
    counts = paired(a_count=7 if short == "A" else 8, b_count=7 if short == "B" else 8)
    for part in parts(PAIR):
        problems, _ = compare(counts, peer(count=part.fingers), part)
        if part.name == f"m1_{short}":
            assert any("m1_" + short + ": finger count 7 against the PCell's 8" in p for p in problems), problems
        else:
            assert problems == []


def test_mirror_reference_is_its_diode_connected_fingers():
    counts = paired(a_count=4, b_count=16, a_gate="g", a_drain="g", b_gate="g", b_drain="d")
    reference, output = parts(MIRROR)
    assert compare(counts, peer(count=4), reference)[0] == []
    assert compare(counts, peer(count=16), output)[0] == []
    assert sum(selected(counts, Part("m1", "g", None, 16)).values()) == 16


def test_pair_device_with_no_finger_fails():
    counts = paired(b_count=0)
    with pytest.raises(CheckError, match=r"device m1_B \(gate gb, a diffusion on db\): no finger"):
        compare(counts, peer(), parts(PAIR)[1])


def test_mirror_without_its_reference_fails():
    counts = paired(a_count=0, b_count=16, a_gate="g", a_drain="g", b_gate="g", b_drain="d")
    with pytest.raises(CheckError, match="device m1_A .*: no finger"):
        compare(counts, peer(count=4), parts(MIRROR)[0])


@pytest.mark.parametrize(
    "primitive, says",
    [
        (dict(PAIR, pattern=["AAAA"]), "holds no unit of device B"),
        (dict(MIRROR, pattern=["BBBB"]), "holds no unit of device A"),
        (dict(PAIR, pattern=["ABXB"]), "is not a list of rows"),
        ({k: v for k, v in PAIR.items() if k != "pattern"}, "is not a list of rows"),
        (dict(PAIR, nets={"da": "da", "db": "db", "ga": "ga", "s": "s", "b": "b"}), "names no gb net"),
        (dict(MIRROR, nets={"g": "g", "s": "s", "b": "b"}), "names no d net"),
        ({k: v for k, v in ARRAY.items() if k != "fingers"}, "has no fingers"),
    ],
)
def test_garbled_primitive_fails(primitive, says):
    with pytest.raises(CheckError, match=says):
        parts(primitive)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(CheckError, match="no PCell peer"):
        draw(tmp_path / "peer.gds", "nokit_nmos", 2, 0.13, 8, False)


def test_isolated_pmos_is_refused(tmp_path):
    with pytest.raises(CheckError, match="only an nmos has an isolbox peer"):
        draw(tmp_path / "peer.gds", "sg13_lv_pmos", 2, 0.13, 8, True)


def test_drawn_peer_extracts_to_its_parameters(tmp_path):
    gds = draw(tmp_path / "peer.gds", "sg13_lv_nmos", 2, 0.13, 8, False)
    others = []
    counts = fingers(parse(extract(gds, "peer", tmp_path / "deck"), "peer", others))
    assert sum(counts.values()) == 8
    assert {(key.w, key.l) for key in counts} == {(2000, 130)}
    assert pcell_peer.taps(others)  # the ptap1 labelled sub


STRIP = {"name": "r1", "kind": "rhigh_strip", "width": 1.0, "length": 3.0, "strips": 2, "dummies": 1, "nets": {"p": "p", "m": "m", "sub": "sub"}}
BANK = {"name": "c1", "kind": "cmim_bank", "width": 5.0, "length": 5.0, "rows": 2, "columns": 2, "nets": {"top": "top", "bottom": "bottom", "sub": "sub"}}
STRIP_LAYERS = pcell_peer.STRIP_LAYERS


def strip_unit(a, b, w=1000, l=3000, model="rhigh"):
    return Unit(model, w, l, tuple(sorted((a, b))), "sub", (("b", 0),))


def mim_unit(w=5000, l=5000, top="top", bottom="bottom"):
    return Unit("cap_rfcmim", w, l, (top, bottom), "sub", (("wfeed", 2000),))


def test_series_strips_are_reached_through_their_middle_net():
    counts = Counter({strip_unit("p", "$4"): 1, strip_unit("$4", "m"): 1, strip_unit("m", "q"): 1, strip_unit("sub", "sub"): 1})
    assert sum(pcell_peer.strip_units(counts, STRIP).values()) == 2


def test_parallel_strips_and_another_model_kept_apart():
    counts = Counter({strip_unit("p", "m"): 2, strip_unit("p", "m", model="rppd"): 1})
    assert pcell_peer.strip_units(counts, STRIP) == {strip_unit("p", "m"): 2}


@pytest.mark.parametrize("mine, theirs", [(1009, 1000), (1000, 1009)])
def test_strip_width_within_one_percent_passes(mine, theirs):
    problems, _ = pcell_peer.compare_units({strip_unit("p", "m", w=mine): 2}, Counter({strip_unit("$1", "$2", w=theirs): 1}), "r1", "rhigh strips", 2)
    assert problems == []


@pytest.mark.parametrize("mine, theirs", [(1011, 1000), (1000, 1011)])
def test_strip_width_past_one_percent_fails(mine, theirs):
    problems, _ = pcell_peer.compare_units({strip_unit("p", "m", w=mine): 2}, Counter({strip_unit("$1", "$2", w=theirs): 1}), "r1", "rhigh strips", 2)
    assert any(f"r1: w {mine / 1000:g} um of 2 extracted rhigh strips against the PCell's {theirs / 1000:g} um" in p for p in problems), problems


@pytest.mark.parametrize("mine, theirs", [(3031, 3000), (3000, 3031)])
def test_strip_length_past_one_percent_fails(mine, theirs):
    problems, _ = pcell_peer.compare_units({strip_unit("p", "m", l=mine): 2}, Counter({strip_unit("$1", "$2", l=theirs): 1}), "r1", "rhigh strips", 2)
    assert any("r1: l " in p for p in problems), problems


@pytest.mark.parametrize("found", [1, 3])
def test_strip_count_differs_fails(found):
    problems, _ = pcell_peer.compare_units({strip_unit("p", "m"): found}, Counter({strip_unit("$1", "$2"): 1}), "r1", "rhigh strips", 2)
    assert any(f"r1: the deck extracts {found} rhigh strips, where the placement file places 2" in p for p in problems), problems


def test_bank_units_between_top_and_bottom():
    counts = Counter({mim_unit(): 4, mim_unit(top="bottom", bottom="top"): 1})
    chosen = pcell_peer.bank_units(counts, BANK)
    problems, record = pcell_peer.compare_units(chosen, Counter({mim_unit(top="$5", bottom="$4"): 1}), "c1", "cap_rfcmim units", 4)
    assert problems == []
    assert "c1: 4 cap_rfcmim units (4 of w 5 um, l 5 um) against the PCell's w 5 um, l 5 um" in record


def test_bank_with_no_extracted_unit_fails():
    problems, _ = pcell_peer.compare_units({}, Counter({mim_unit(): 1}), "c1", "cap_rfcmim units", 4)
    assert problems == ["c1: the deck extracts 0 cap_rfcmim units, where the placement file places 4"]


def test_peer_of_two_devices_is_refused():
    with pytest.raises(CheckError, match="extracts to 2 devices, not one"):
        pcell_peer.compare_units({}, Counter({mim_unit(): 2}), "c1", "cap_rfcmim units", 4)


@pytest.fixture(scope="module")
def strips(written):
    return written("strip_cases")


def drawing(folder, name, peer, layers=STRIP_LAYERS, anchor="PolyRes", expected=4):
    cell = Layout(folder / f"{name}.gds", name)
    other = Layout(folder / f"{peer}.gds", peer)
    return pcell_peer.compare_drawing(
        pcell_peer.layer_regions(cell, layers), pcell_peer.layer_regions(other, layers), anchor, layers, expected, "r1", cell.um
    )


@pytest.mark.parametrize("name, peer", [("strip_ok", "peer_rhigh"), ("strip_rppd_ok", "peer_rppd"), ("strip_turned", "peer_rhigh")])
def test_strips_drawn_as_the_peer_pass(strips, name, peer):
    assert drawing(strips, name, peer) == ([], 4)


@pytest.mark.parametrize(
    "name, says",
    [
        ("strip_psd_wide", "r1: pSD of the PolyRes shape at (1.900, 0.000; 2.900, 3.000) um differs from the PCell's: more at (3.080, -0.610; 3.085, 3.610) um"),
        ("strip_cont_short", "r1: Cont of the PolyRes shape at (3.800, 0.000; 4.800, 3.000) um differs from the PCell's: less at (4.725, -0.360; 4.730, -0.200) um"),
        ("strip_no_salblock", "r1: SalBlock of the PolyRes shape at (1.900, 0.000; 2.900, 3.000) um differs from the PCell's: less at"),
    ],
)
def test_strip_drawn_off_the_peer_fails(strips, name, says):
    problems, _ = drawing(strips, name, "peer_rhigh")
    assert any(says in p for p in problems), problems


def test_rhigh_drawn_against_the_rppd_peer_fails_on_nsd(strips):
    problems, _ = drawing(strips, "strip_ok", "peer_rppd")
    assert len(problems) == 4 and all("nSD of the PolyRes shape" in p for p in problems), problems


@pytest.mark.parametrize("expected", [3, 5])
def test_strip_count_of_the_drawing_fails(strips, expected):
    problems, found = drawing(strips, "strip_ok", "peer_rhigh", expected=expected)
    assert found == 4
    assert f"r1: 4 PolyRes shapes of the PCell's size, where the placement file places {expected}" in problems


def test_peer_of_two_strips_is_refused(strips):
    with pytest.raises(CheckError, match="has 2 PolyRes shapes, not one box"):
        drawing(strips, "strip_ok", "peer_two")


@pytest.mark.parametrize("name, found", [("bank_ok", 4), ("bank_mim_wide", 3)])
def test_mim_shapes_of_a_bank(strips, name, found):
    problems, count = drawing(strips, name, "peer_mim", layers=("MIM",), anchor="MIM", expected=4)
    assert count == found
    assert (problems == []) == (found == 4), problems


def test_unknown_passive_fails(tmp_path):
    with pytest.raises(CheckError, match="no PCell peer for device 'nokit_res'"):
        pcell_peer.draw_passive(tmp_path / "peer.gds", "nokit_res", 1, 3)


def test_peer_without_its_feed_width_fails(tmp_path):
    with pytest.raises(CheckError, match="missing -rd wfeed"):
        pcell_peer.run_draw(tmp_path / "peer.gds", {"device": "rfcmim", "w": "5u", "l": "5u"})


@pytest.mark.parametrize(
    "device, w, l, extra",
    [("rppd", 1.0, 7.51, ("b", 0)), ("rhigh", 0.5, 3.275, ("b", 0)), ("rfcmim", 18.205, 10.0, ("wfeed", 2000))],
)
def test_drawn_passive_peer_extracts_to_its_parameters(tmp_path, device, w, l, extra):
    gds = pcell_peer.draw_passive(tmp_path / "peer.gds", device, w, l)
    counts = units(parse(extract(gds, "peer", tmp_path / "deck"), "peer", []))
    (key,) = counts
    assert counts[key] == 1
    assert (key.w, key.l, key.extra) == (round(w * 1000), round(l * 1000), (extra,))
    assert complaints(gds, tmp_path / "deck") == []


@pytest.mark.parametrize(
    "primitive, says",
    [
        ({"name": "g", "kind": "substrate_ring", "nets": {}}, "names no primitive with a PCell peer"),
        ({k: v for k, v in STRIP.items() if k != "length"}, "length None is not a length in um"),
        (dict(STRIP, strips=0), "strips 0 is not a count of at least 1"),
        (dict(STRIP, nets={"p": "p", "sub": "sub"}), "names no m net"),
        (dict(BANK, rows=1.5), "rows 1.5 is not a count of at least 1"),
        (dict(BANK, nets={"top": "top", "bottom": "bottom"}), "names no sub net"),
    ],
)
def test_garbled_passive_placement_fails(monkeypatch, tmp_path, primitive, says):
    monkeypatch.setattr(pcell_peer, "read_place", lambda cell: {"cell": cell, "primitive": [primitive]})
    with pytest.raises(CheckError, match=says):
        pcell_peer.check_cell(None, "nocell", build=tmp_path)
