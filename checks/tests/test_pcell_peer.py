from collections import Counter

import pytest

from checks import pcell_peer
from checks.kit_lvs import Finger, extract, fingers, parse
from checks.layout import CheckError
from checks.pcell_peer import compare, draw

PRIMITIVE = {"name": "m1", "nets": {"d": "d", "g": "g", "s": "s", "b": "b"}}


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
        compare(cell(), peer(), {"name": "m1", "nets": {"g": "gate"}})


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
