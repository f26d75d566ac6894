import pytest

from checks import kit_lvs
from checks.kit_lvs import compare, extract, fingers, number, parse
from checks.layout import ROOT, CheckError, read_place

CASES = ROOT / "tests" / "cases" / "checks" / "kit_lvs"
GDS = ROOT / "build" / "prim_isonmos" / "prim_isonmos.gds"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The kit deck's extraction of the built prim_isonmos (make cells builds it)."""
    return extract(GDS, "prim_isonmos", tmp_path_factory.mktemp("deck") / "run")


@pytest.fixture(scope="module")
def place():
    return read_place("prim_isonmos")


def own(name):
    return (CASES / f"prim_isonmos_{name}.spice").read_text()


def test_built_netlist_agrees(extracted, place):
    built = (ROOT / "build" / "prim_isonmos" / "prim_isonmos.spice").read_text()
    assert compare(built, extracted, "prim_isonmos", place) == []


def test_per_finger_form_agrees(extracted, place):
    assert compare(own("per_finger"), extracted, "prim_isonmos", place) == []


def test_extraction_has_every_finger(extracted):
    counts = fingers(parse(extracted, "prim_isonmos"))
    assert sum(counts.values()) == 22
    assert {key.w for key in counts} == {2000} and {key.l for key in counts} == {130}


def test_one_finger_fewer_fails(extracted, place):
    problems = compare(own("finger_fewer"), extracted, "prim_isonmos", place)
    assert any("19 finger(s) in the own netlist and 20 in the extraction" in p for p in problems), problems


def test_body_tied_to_substrate_fails(extracted, place):
    problems = compare(own("body_sub"), extracted, "prim_isonmos", place)
    assert any("puts the body of Xm1 on sub, not on its own net b" in p for p in problems), problems


@pytest.mark.parametrize(
    "name, says",
    [
        ("extra_dummy", "3 finger(s) in the own netlist and 2 in the extraction"),
        ("length", "20 finger(s) in the own netlist and 0 in the extraction: sg13_lv_nmos w 2 um l 0.14 um"),
        ("width", "20 finger(s) in the own netlist and 0 in the extraction: sg13_lv_nmos w 2.005 um"),
    ],
)
def test_other_differences_fail(extracted, place, name, says):
    problems = compare(own(name), extracted, "prim_isonmos", place)
    assert any(says in p for p in problems), problems


def test_extracted_body_on_substrate_fails(extracted, place):
    # the extraction of a layout whose body and substrate ties are one net names it b|sub
    shorted = extracted.replace(" b sg13_lv_nmos", " b|sub sg13_lv_nmos")
    problems = compare(own("body_sub").replace(" sub sg13", " b|sub sg13"), shorted, "prim_isonmos", place)
    assert any("joins the labels b, sub" in p for p in problems), problems
    assert any("the substrate net sub" in p for p in problems), problems


def test_garbled_line_fails(extracted, place):
    with pytest.raises(CheckError, match="cannot read 'ng==1'|not a number"):
        compare(own("garbled"), extracted, "prim_isonmos", place)


def test_cut_short_extraction_fails(place):
    with pytest.raises(CheckError, match="cut short"):
        compare(own("per_finger"), (CASES / "extracted_cut_short.cir").read_text(), "prim_isonmos", place)


def test_missing_subcircuit_fails():
    with pytest.raises(CheckError, match="missing or cut short"):
        parse(own("per_finger"), "prim_nmos")


def test_numbers():
    assert number("2u") == pytest.approx(2e-6)
    assert number("0.13u") == pytest.approx(1.3e-7)
    assert number("1e-20") == 1e-20
    assert number("1meg") == pytest.approx(1e6)
    with pytest.raises(CheckError):
        number("2uu")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        extract(tmp_path / "none.gds", "prim_isonmos", tmp_path / "run")


def test_deck_error_fails(tmp_path):
    with pytest.raises(CheckError, match="exited with"):
        extract(GDS, "nocell", tmp_path / "run")


@pytest.mark.parametrize(
    "body, timeout, says",
    [("import sys\nsys.exit(0)\n", None, "wrote no netlist"), ("import time\ntime.sleep(30)\n", 1, "did not end")],
)
def test_deck_stand_in_fails(tmp_path, monkeypatch, body, timeout, says):
    # a stand-in for run_lvs.py that exits without a netlist, or does not end
    stub = tmp_path / "deck.py"
    stub.write_text(body)
    monkeypatch.setattr(kit_lvs, "run_deck", lambda: stub)
    if timeout:
        monkeypatch.setattr(kit_lvs, "DECK_TIMEOUT_S", timeout)
    with pytest.raises(CheckError, match=says):
        extract(GDS, "prim_isonmos", tmp_path / "run")


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError, match="PDK_ROOT is not set"):
        kit_lvs.run_deck()
