import pytest

from checks import kit_lvs
from checks.kit_lvs import complaints, compare, extract, fingers, holds, number, parse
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


def built(cell):
    return (ROOT / "build" / cell / f"{cell}.spice").read_text()


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def strips_extracted(tmp_path_factory):
    """The kit deck's extractions of the built prim_rhigh_10k and prim_rppd_1k (make cells builds them)."""
    folder = tmp_path_factory.mktemp("strips")
    return {
        cell: extract(ROOT / "build" / cell / f"{cell}.gds", cell, folder / cell) for cell in ("prim_rhigh_10k", "prim_rppd_1k")
    }


@pytest.mark.parametrize("cell", ["prim_rhigh_10k", "prim_rppd_1k"])
def test_built_strips_agree_without_their_dummies(strips_extracted, cell):
    notes = []
    assert compare(built(cell), strips_extracted[cell], cell, read_place(cell), notes) == []
    assert any("left out of the own netlist, because the deck purges" in note and "Xr1_dl1" in note and "Xr1_dr1" in note for note in notes)


def test_series_middle_net_pairs_with_the_unlabelled_net(strips_extracted):
    notes = []
    compare(built("prim_rhigh_10k"), strips_extracted["prim_rhigh_10k"], "prim_rhigh_10k", read_place("prim_rhigh_10k"), notes)
    assert any(note.startswith("the own net r1_n1, no port, is the extraction's unlabelled $") for note in notes), notes


def test_device_lines_in_either_order_agree(strips_extracted):
    lines = strips_extracted["prim_rhigh_10k"].splitlines()
    devices = [line for line in lines if line.startswith("R$")]
    assert len(devices) == 2
    swapped = []
    for line in lines:
        if line == devices[0]:
            swapped += devices[::-1]
        elif line not in devices:
            swapped.append(line)
    assert compare(built("prim_rhigh_10k"), "\n".join(swapped), "prim_rhigh_10k", read_place("prim_rhigh_10k")) == []


def test_deck_cannot_see_dummies(strips_extracted):
    # the deck purges a device with every terminal on one net, so an own netlist without its dummies agrees too;
    # checks/dummies.py holds the dummy strips
    assert compare(case("prim_rhigh_10k_no_dummies.spice"), strips_extracted["prim_rhigh_10k"], "prim_rhigh_10k", read_place("prim_rhigh_10k")) == []


@pytest.mark.parametrize(
    "cell, name, says",
    [
        ("prim_rhigh_10k", "length", "1 device(s) in the own netlist and 0 in the extraction: rhigh w 1 um l 3.28 um, ends $"),
        ("prim_rhigh_10k", "parallel", "2 device(s) in the own netlist and 0 in the extraction: rhigh w 1 um l 3.275 um, ends m/p"),
        ("prim_rhigh_10k", "split", "the own netlist's unlabelled net(s) r1_n1, r1_n2 pair with no unlabelled nets of the extraction"),
        ("prim_rhigh_10k", "sub_on_m", "1 device(s) in the own netlist and 0 in the extraction: rhigh w 1 um l 3.275 um, ends p/"),
        ("prim_rppd_1k", "bends", "1 device(s) in the own netlist and 0 in the extraction: rppd w 1 um l 7.51 um, ends m/p, substrate sub, b 1"),
    ],
)
def test_strip_differences_fail(strips_extracted, cell, name, says):
    problems = compare(case(f"{cell}_{name}.spice"), strips_extracted[cell], cell, read_place(cell))
    assert any(says in p for p in problems), problems


def test_strip_without_substrate_net_fails(strips_extracted):
    with pytest.raises(CheckError, match="Xr1_s1: expected three nets and a model before the parameters"):
        compare(case("prim_rppd_1k_garbled.spice"), strips_extracted["prim_rppd_1k"], "prim_rppd_1k", read_place("prim_rppd_1k"))


def test_mim_units_agree_under_the_deck_name():
    notes = []
    assert compare(built("prim_cmim_2p"), case("prim_cmim_2p_extracted.cir"), "prim_cmim_2p", read_place("prim_cmim_2p"), notes) == []
    assert notes == []


@pytest.mark.parametrize(
    "change, says",
    [
        (("wfeed=2u", "wfeed=2.5u"), "4 device(s) in the own netlist and 0 in the extraction: cap_rfcmim w 18.205 um l 18.205 um, top top, bottom bottom, substrate sub, wfeed 2 um"),
        (("top bottom sub rfcmim", "bottom top sub rfcmim"), "4 device(s) in the own netlist and 0 in the extraction: cap_rfcmim w 18.205 um l 18.205 um, top top"),
        (("m=1 wfeed", "m=2 wfeed"), "4 device(s) in the own netlist and 8 in the extraction"),
    ],
)
def test_mim_differences_fail(change, says):
    extracted = case("prim_cmim_2p_extracted.cir").replace(*change)
    problems = compare(built("prim_cmim_2p"), extracted, "prim_cmim_2p", read_place("prim_cmim_2p"))
    assert any(says in p for p in problems), problems


def test_mim_without_feed_width_fails():
    own = built("prim_cmim_2p").replace(" wfeed=2u", "")
    with pytest.raises(CheckError, match="Xc1_u1: no wfeed"):
        compare(own, case("prim_cmim_2p_extracted.cir"), "prim_cmim_2p", read_place("prim_cmim_2p"))


def test_element_letter_must_fit_the_model():
    own = built("prim_rppd_1k").replace("Xr1_s1", "Mr1_s1")
    with pytest.raises(CheckError, match="Mr1_s1: a rppd is no M element"):
        parse(own, "prim_rppd_1k")


def test_deck_complaint_is_read_from_its_log(tmp_path):
    (tmp_path / "prim_cmim_2p.log").write_text(case("prim_cmim_2p_deck_log.txt"))
    assert complaints(tmp_path / "prim_cmim_2p.gds", tmp_path) == ["No. of ports exist for rfcmim topmetal is 4, should be 1"]
    with pytest.raises(CheckError, match="wrote no log"):
        complaints(tmp_path / "prim_rppd_1k.gds", tmp_path)


def test_netlist_without_the_cell_holds_nothing():
    assert not holds("* Extracted by KLayout with SG13G2 LVS runset\n", "prim_cmim_2p")
    assert holds(case("prim_cmim_2p_extracted.cir"), "prim_cmim_2p")


def test_pairing_of_unlabelled_nets_is_bounded(strips_extracted, monkeypatch):
    monkeypatch.setattr(kit_lvs, "MATCH_TRIES", 0)
    with pytest.raises(CheckError, match="more than 0 ways to pair"):
        compare(built("prim_rhigh_10k"), strips_extracted["prim_rhigh_10k"], "prim_rhigh_10k", read_place("prim_rhigh_10k"))


# a netlist that places a subcircuit of its own, as weave writes a cell that places another cell

PLACED = """* top places leaf twice
.subckt leaf d g s b
Xm1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1
Xm2 d g n1 b sg13_lv_nmos w=2u l=0.13u ng=1
.ends leaf
.subckt top d1 d2 g s b
Xl1 d1 g s b leaf
Xl2 d2 g s b leaf
.ends top
"""

FLAT = """.subckt top d1 d2 g s b
M1 d1 g s b sg13_lv_nmos w=2u l=0.13u
M2 d1 g $5 b sg13_lv_nmos w=2u l=0.13u
M3 d2 g s b sg13_lv_nmos w=2u l=0.13u
M4 d2 g $6 b sg13_lv_nmos w=2u l=0.13u
.ends top
"""


def test_a_placed_subcircuit_is_descended_into_with_its_ports_on_the_x_lines_nets():
    placed = []
    devices = parse(PLACED, "top", descended=placed)
    assert placed == [("Xl1", "leaf"), ("Xl2", "leaf")]
    assert [(item.name, item.nets) for item in devices] == [
        ("Xl1/Xm1", ("d1", "g", "s", "b")),
        ("Xl1/Xm2", ("d1", "g", "Xl1/n1", "b")),
        ("Xl2/Xm1", ("d2", "g", "s", "b")),
        ("Xl2/Xm2", ("d2", "g", "Xl2/n1", "b")),
    ]


# the extraction of a deck that keeps the hierarchy
EXTRACTED_PLACED = """.subckt leaf d g s b
M$1 d g s b sg13_lv_nmos w=2u l=0.13u
M$2 d g $3 b sg13_lv_nmos w=2u l=0.13u
.ends leaf
.subckt top d1 d2 g s b
X$1 d1 g s b leaf
X$2 d2 g s b leaf
.ends top
"""


@pytest.mark.parametrize("extracted", [FLAT, EXTRACTED_PLACED])
def test_a_placed_netlist_agrees_with_a_flat_or_a_placed_extraction(extracted):
    notes = []
    assert compare(PLACED, extracted, "top", {}, notes) == []
    assert any("the own net Xl1/n1, no port, is the extraction's unlabelled" in note for note in notes), notes


def test_a_placed_cell_with_a_finger_fewer_fails():
    problems = compare(PLACED.replace("Xm2 d g n1 b sg13_lv_nmos w=2u l=0.13u ng=1\n", ""), FLAT, "top", {})
    assert any("0 finger(s) in the own netlist and 1 in the extraction" in problem for problem in problems), problems


@pytest.mark.parametrize("text, says", [
    (PLACED.replace("Xl2 d2 g s b leaf", "Xl2 d2 g s leaf"), "3 nets for the 4 ports of leaf"),
    (PLACED.replace("Xm2 d g n1 b sg13_lv_nmos w=2u l=0.13u ng=1", "Xself d g s b leaf"), "subcircuit leaf places itself"),
    (PLACED.replace(".ends leaf\n", ""), "subcircuit leaf is missing or cut short"),
    (PLACED.replace("Xl2 d2 g s b leaf", "Xl2 d2 g s b nosuchcell"), "model nosuchcell is not one the agreement check reads"),
])
def test_a_broken_placement_fails(text, says):
    with pytest.raises(CheckError, match=says):
        parse(text, "top")
