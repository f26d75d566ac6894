from collections import Counter

import pytest

from checks import pcell_peer
from checks.kit_lvs import Finger, extract, fingers, parse
from checks.layout import CheckError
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
