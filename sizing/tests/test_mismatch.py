import math
from pathlib import Path

import pytest

from sizing import inductor, lna, mismatch, sizes, spice
from sizing.device import Crossing

INPUTS = mismatch.CASES / "inputs"
TYPICAL, _ = mismatch.CROSSINGS[0]

HELD = {"im1": 1.0e-3, "s11_max_db": -9.0, "s21_min_db": -2.4, "nf_max_db": 8.3, "mu_min": 1.03, "idd_ma": 1.05,
        "ibody": 1e-9, "rail_faults": [], "op": {"g1": 0.47, "b1": 0.31}}


def sample(**changes):
    return dict(HELD, **changes)


# limits, each with a case just past it and one just inside

@pytest.mark.parametrize("changes, broken", [
    ({"s11_max_db": -7.99}, ["s11"]),
    ({"s11_max_db": -8.01}, []),
    ({"mu_min": 1.0}, ["mu"]),
    ({"mu_min": 1.001}, []),
    ({"idd_ma": 2.501}, ["idd"]),
    ({"idd_ma": 2.5}, []),
    ({"ibody": 2.001e-6}, ["ibody"]),
    ({"ibody": 2.0e-6}, []),
    ({"rail_faults": ["g1 at 0.5419 V is outside 0.05 V of the rails"]}, ["rails"]),
    ({"s21_min_db": -20.0, "nf_max_db": 15.0}, []),
])
def test_breaks_just_past_each_limit(changes, broken):
    assert mismatch.breaks(sample(**changes)) == broken


def test_a_run_without_an_operating_point_breaks_every_held_row():
    assert mismatch.breaks({"error": "no convergence"}) == list(mismatch.HELD) + [mismatch.NO_OP]


@pytest.mark.parametrize("changes", [{"s11_max_db": math.nan}, {"mu_min": "1.0"}, {"rail_faults": None}, {"idd_ma": True}])
def test_a_garbled_figure_fails(changes):
    with pytest.raises(ValueError):
        mismatch.breaks(sample(**changes))


def test_a_missing_figure_fails():
    found = sample()
    del found["mu_min"]
    with pytest.raises(ValueError):
        mismatch.breaks(found)


# worst values

@pytest.mark.parametrize("values, sense, index", [
    ([1.0, 3.0], "max", 1), ([3.0, 1.0], "max", 0),
    ([1.0, 3.0], "min", 0), ([3.0, 1.0], "min", 1),
    ([-5.0, 4.0], "abs", 0), ([4.0, -5.0], "abs", 1),
])
def test_worst_in_both_orders(values, sense, index):
    assert mismatch.worst(values, sense) == index


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        mismatch.worst([], "max")
    with pytest.raises(ValueError):
        mismatch.worst([1.0], "most")


def rows(found):
    return {row["label"]: row for row in found["rows"]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_names_the_worst_sample_in_both_orders(order):
    figures = {"a": sample(s11_max_db=-8.5, mu_min=1.01, im1=1.1e-3), "b": sample(s11_max_db=-7.5, mu_min=1.05, im1=0.8e-3)}
    found = rows(mismatch.summary(sample(), [(name, figures[name]) for name in order]))
    assert found["S11 max (dB)"]["sample"] == "b"
    assert found["S11 max (dB)"]["worst"] == pytest.approx(-7.5)
    assert found["mu min"]["sample"] == "a"
    # -20% outweighs +10%
    assert found["M1 current error (%)"]["sample"] == "b"
    assert found["M1 current error (%)"]["worst"] == pytest.approx(-20.0)
    assert found["S11 max (dB)"]["breaks"] == 1
    assert found["mu min"]["breaks"] == 0


def test_summary_statistics():
    found = mismatch.summary(sample(), [("a", sample(s11_max_db=-9.0)), ("b", sample(s11_max_db=-11.0)),
                                        ("c", sample(s11_max_db=-10.0))])
    s11 = rows(found)["S11 max (dB)"]
    assert s11["mean"] == pytest.approx(-10.0)
    assert s11["sigma"] == pytest.approx(1.0)
    assert s11["nominal"] == pytest.approx(-9.0)


def test_a_sample_without_an_operating_point_is_counted_and_never_dropped():
    found = mismatch.summary(sample(), [("a", sample()), ("b", {"error": "no convergence"})])
    assert found["count"] == 2
    assert found["no_op"] == 1
    assert found["rails"] == 1
    for label in ("S11 max (dB)", "mu min", "supply (mA)", "largest body current (uA)"):
        assert rows(found)[label]["breaks"] == 1
    assert rows(found)["S11 max (dB)"]["mean"] == pytest.approx(-9.0)


def test_an_unresolved_sample_breaks_every_held_row_and_stays_in_the_statistics():
    stuck = sample(s11_max_db=-12.0, rail_faults=["g1 at 0.5375 V is outside 0.05 V of the rails"],
                   unresolved="g1 at 0.5375 V is outside 0.05 V of the rails")
    assert mismatch.breaks(stuck) == list(mismatch.HELD) + [mismatch.UNRESOLVED]
    found = mismatch.summary(sample(), [("a", sample()), ("b", stuck)])
    assert (found["no_op"], found["unresolved"], found["rails"]) == (0, 1, 1)
    assert rows(found)["mu min"]["breaks"] == 1
    assert rows(found)["S11 max (dB)"]["mean"] == pytest.approx(-10.5)
    lines = mismatch.table_lines(TYPICAL, 0.0, found, "build/sizing/runs/mismatch/tt_27_650")
    assert any("0 have no operating point, and 1 keep an operating point off the rails" in line for line in lines)


@pytest.mark.parametrize("why", ["", None, ["g1"]])
def test_an_unresolved_sample_that_does_not_say_why_fails(why):
    with pytest.raises(ValueError):
        mismatch.breaks(sample(unresolved=why))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_gate_and_body_shifts_take_the_largest_move_in_both_orders(order):
    figures = {"a": sample(op={"g1": 0.4800, "b1": 0.3000}), "b": sample(op={"g1": 0.4550, "b1": 0.3150})}
    found = rows(mismatch.summary(sample(), [(name, figures[name]) for name in order]))
    # g1: +10 mV against -15 mV; b1: -10 mV against +5 mV
    assert (found["g1 shift (mV)"]["sample"], found["g1 shift (mV)"]["worst"]) == ("b", pytest.approx(-15.0))
    assert (found["b1 shift (mV)"]["sample"], found["b1 shift (mV)"]["worst"]) == ("a", pytest.approx(-10.0))
    assert found["g1 shift (mV)"]["nominal"] == 0
    lines = mismatch.table_lines(TYPICAL, 0.0, mismatch.summary(sample(), [("a", figures["a"])]), "runs")
    assert any(line.startswith("| g1 shift (mV) |") and line.endswith("| no limit |") for line in lines)


@pytest.mark.parametrize("op", [None, {"g1": 0.47}, {"g1": "0.47", "b1": 0.31}, {"g1": math.nan, "b1": 0.31}])
def test_a_missing_or_garbled_node_voltage_fails(op):
    with pytest.raises(ValueError):
        mismatch.summary(sample(), [("a", sample(op=op))])


def test_every_sample_without_an_operating_point_still_gives_a_table():
    found = mismatch.summary(sample(), [("a", {"error": "no convergence"})])
    assert found["no_op"] == 1
    assert "mean" not in rows(found)["S11 max (dB)"]
    lines = mismatch.table_lines(TYPICAL, 0.0, found, "build/sizing/runs/mismatch/tt_27_650")
    assert any("1 have no operating point" in line for line in lines)


def test_a_nominal_without_an_operating_point_fails():
    with pytest.raises(ValueError):
        mismatch.summary({"error": "no convergence"}, [("a", sample())])


# drawn-values files

DRAWN = {
    "c.xdut.xcin_u1.cmim": {"scale": 0.9998024170434, "capacitance": 4.499334970695e-12},
    "n.xdut.xm1_f1.nsg13_lv_nmos": {"delvto": 0.004774223, "factuo": 1.013807, "w": 1.997763e-06, "l": 1.289122e-07},
    "n.xdut.xbias.xrrep.nr1": {"nsmm_rsh": 1.14995, "nsmm_w": 0.08274, "nsmm_l": 2.634, "r0": 1564.575},
}


def test_drawn_values_round_trip(tmp_path):
    path = mismatch.write_drawn(tmp_path, TYPICAL, 0.0, 7, DRAWN)
    assert path.read_text().startswith(mismatch.MADE_BY)
    assert mismatch.load(path)["drawn"] == DRAWN


@pytest.mark.parametrize("name", ["garbled.toml", "missing_parameter.toml", "text_value.toml", "absent.toml"])
def test_a_missing_or_garbled_drawn_file_fails(name):
    with pytest.raises(ValueError):
        mismatch.load(INPUTS / name)


def test_a_drawn_file_with_an_unknown_device_fails(tmp_path):
    path = tmp_path / "drawn.toml"
    path.write_text('[drawn]\n"n.xdut.xq2.qpnpmpa" = { area = 1.0 }\n')
    with pytest.raises(ValueError):
        mismatch.load(path)


DEVICES = [("n.xdut.xm1_f1.nsg13_lv_nmos", "sg13_lv_nmos"), ("n.xdut.xbias.xrrep.nr1", "rppd")]
PRINTED = """@n.xdut.xm1_f1.nsg13_lv_nmos[delvto] = 4.774223e-03
@n.xdut.xm1_f1.nsg13_lv_nmos[factuo] = 1.013807e+00
@n.xdut.xm1_f1.nsg13_lv_nmos[w] = 1.997763e-06
@n.xdut.xm1_f1.nsg13_lv_nmos[l] = 1.289122e-07
@n.xdut.xbias.xrrep.nr1[nsmm_rsh] = 1.149950e+00
@n.xdut.xbias.xrrep.nr1[nsmm_w] = 8.274184e-02
@n.xdut.xbias.xrrep.nr1[nsmm_l] = 2.634045e+00
@n.xdut.xbias.xrrep.nr1[r0] = 1.564575e+03
"""


def test_read_drawn_takes_every_printed_value():
    drawn = mismatch.read_drawn(PRINTED, DEVICES)
    assert drawn["n.xdut.xm1_f1.nsg13_lv_nmos"]["w"] == pytest.approx(1.997763e-06)
    assert drawn["n.xdut.xbias.xrrep.nr1"]["r0"] == pytest.approx(1564.575)
    # without an operating point the resolved values are not asked for
    early = "\n".join(line for line in PRINTED.splitlines() if "[r0]" not in line)
    assert "r0" not in mismatch.read_drawn(early, DEVICES, resolved=False)["n.xdut.xbias.xrrep.nr1"]


@pytest.mark.parametrize("text", [
    PRINTED.replace("@n.xdut.xm1_f1.nsg13_lv_nmos[l] = 1.289122e-07\n", ""),
    PRINTED + "@n.xdut.xm1_f1.nsg13_lv_nmos[l] = 1.289122e-07\n",
    PRINTED.replace("1.289122e-07", "nan"),
    "",
])
def test_read_drawn_fails_on_a_missing_doubled_or_garbled_value(text):
    with pytest.raises(spice.SpiceError):
        mismatch.read_drawn(text, DEVICES)


# decks

def test_flatten_finds_the_kit_devices_inside_the_subcircuits():
    deck = "\n".join([
        "title", ".subckt inner a b", "Xr1 a b vss rppd w=0.5u l=3u b=0", "Xq1 c b a pnpMPA a=1p p=4u", ".ends inner",
        ".subckt outer a b", "Xin a b inner", "Xm1 a b a a sg13_lv_nmos w=2u l=0.13u ng=1", ".ends outer",
        "Xdut a b outer", "Xc1 a 0 0 cap_rfcmim w=7u l=7u", ".control", "Xnot a b sg13_lv_pmos", ".endc", ".end",
    ])
    assert mismatch.flatten(deck) == [
        ("n.xdut.xin.xr1.nr1", "rppd"), ("n.xdut.xm1.nsg13_lv_nmos", "sg13_lv_nmos"), ("c.xc1.cmim", "cap_rfcmim"),
    ]


def test_flatten_fails_on_a_cell_it_does_not_know():
    with pytest.raises(ValueError):
        mismatch.flatten("title\nXd a b nokit_diode\n.end\n")


def test_alters_come_ahead_of_op_and_switch_the_resistor_mismatch_on():
    deck = "\n".join(["title", "r1 a 0 1", ".control", "op", f"print {' '.join(lna.OP_NAMES)}", "ac lin 2 1 2", ".endc", ".end"])
    text = mismatch.with_readout(deck, DEVICES, mismatch.alter_lines(mismatch.read_drawn(PRINTED, DEVICES))).split("\n")
    op = text.index("op")
    assert text.index("alter @n.xdut.xbias.xrrep.nr1[sw_mman] = 1") < op
    assert text.index("alter @n.xdut.xm1_f1.nsg13_lv_nmos[delvto] = 0.004774223") < op
    assert text.index("print @n.xdut.xm1_f1.nsg13_lv_nmos[l]") < op
    assert text.index("print @n.xdut.xbias.xrrep.nr1[r0]") > text.index(f"print {' '.join(lna.OP_NAMES)}")
    with pytest.raises(ValueError):
        mismatch.with_readout(deck.replace("op\n", "op\nop\n"), DEVICES)


def test_case_names_count_up_by_crossing_and_row():
    taken = {}
    first = mismatch.case_name(TYPICAL, ["s11", "mu"], taken)
    taken[first] = ""
    assert first == "tt_27_650_s11_mu_1.toml"
    assert mismatch.case_name(TYPICAL, ["s11", "mu"], taken) == "tt_27_650_s11_mu_2.toml"
    assert mismatch.case_name(TYPICAL, ["mu"], taken) == "tt_27_650_mu_1.toml"


# the report's section

BEFORE = "# Sizing study\n\n## Stages\n\ntext with a trailing space \n\n| a |\n|---|\n"


def test_the_section_is_appended_and_the_rest_kept_byte_for_byte():
    new = f"{mismatch.HEADING}\n\nsamples\n"
    once = mismatch.replace_section(BEFORE, new)
    assert once == BEFORE + "\n" + new
    again = mismatch.replace_section(once, f"{mismatch.HEADING}\n\nother samples\n")
    assert again.startswith(BEFORE + "\n")
    assert again[len(BEFORE) + 1:] == f"{mismatch.HEADING}\n\nother samples\n"
    assert mismatch.replace_section(BEFORE.rstrip("\n"), new) == BEFORE.rstrip("\n") + "\n\n" + new


def test_a_heading_that_only_starts_alike_is_not_the_section():
    text = BEFORE + f"{mismatch.HEADING} of an older design\n"
    assert mismatch.replace_section(text, f"{mismatch.HEADING}\n").startswith(text)


def test_two_section_headings_fail():
    text = BEFORE + f"{mismatch.HEADING}\n\none\n\n{mismatch.HEADING}\n\ntwo\n"
    with pytest.raises(ValueError):
        mismatch.replace_section(text, f"{mismatch.HEADING}\n")


# hand figure

def test_hand_error_by_hand():
    drawn = {
        "n.xdut.xbias.xmrep_f1.nsg13_lv_nmos": {"delvto": 0.010},
        "n.xdut.xm1_f1.nsg13_lv_nmos": {"delvto": 0.001},
        "n.xdut.xm1_f2.nsg13_lv_nmos": {"delvto": 0.003},
        "n.xdut.xm1_dl.nsg13_lv_nmos": {"delvto": 0.5},
    }
    # 16 /V x (10 - 2) mV / (1 + 0.016 S x 18.75 ohm) = 0.128 / 1.3
    assert mismatch.hand_error(drawn, 16.0, 0.016, 18.75) == pytest.approx(0.128 / 1.3)
    with pytest.raises(ValueError):
        mismatch.hand_error({"n.xdut.xm1_f1.nsg13_lv_nmos": {"delvto": 0.001}}, 16.0, 0.016, 18.75)


# runs: run pinned to the study's cores, e.g. taskset -c 4,5

def written_cases():
    return sorted(path for path in mismatch.CASES.glob("*.toml") if path.read_text().startswith(mismatch.MADE_BY))


def test_a_case_reproduces_its_sample(tmp_path):
    cases = written_cases()
    assert cases, f"no case written by make sizing-mismatch in {mismatch.CASES}"
    case, result, drawn = mismatch.run_case(cases[0], tmp_path / "case")
    figures = case["figures"]
    assert result["op"]["im1"] == pytest.approx(figures["im1"], rel=1e-3), cases[0].name
    assert abs(result["s11_max_db"] - figures["s11_max_db"]) <= 0.05, cases[0].name
    # the g1 and b1 of the sample, from which the shift rows are taken, come back within 0.5 mV
    for net in ("g1", "b1"):
        assert result["op"][net] == pytest.approx(figures[net], abs=0.5e-3), (cases[0].name, net)
    for path, values in case["drawn"].items():
        assert drawn[path] == pytest.approx(values, rel=1e-9), path


# seed 21 at tt, 27 C, 0.65 V draws -4.72 mV on average over the 20 fingers of the replica mrep (about 2.8 sigma of that
# mean) against +0.30 mV on M1's fingers, so the replica's shift dominates; mrsrc, the reference mirror and the replica's
# own length and mobility still move M1's current by a percent or so, which is why the band is 30% and the seed is not
# any other
HAND_SEED = 21


def test_m1_current_error_agrees_with_the_hand_figure(tmp_path):
    design = sizes.read()
    nominal, _, small = mismatch.op_point(lna.Bench(design, TYPICAL, bias="circuit"), tmp_path / "nominal")
    shifted, drawn, _ = mismatch.op_point(lna.Bench(design, TYPICAL, bias="circuit", seed=HAND_SEED), tmp_path / "sample")
    assert nominal["rail_faults"] == [] and shifted["rail_faults"] == []
    replica, fingers = mismatch.shifts(drawn)
    assert abs(replica) > 4e-3 and abs(fingers) < 0.1 * abs(replica), \
        f"seed {HAND_SEED} no longer draws a replica-dominated part on this netlist ({replica * 1e3:.2f} mV, M1 {fingers * 1e3:.2f} mV)"
    error = shifted["op"]["im1"] / nominal["op"]["im1"] - 1
    gm = small["gm"] * design.m1_fingers
    hand = mismatch.hand_error(drawn, small["gm"] / small["ids"], gm, inductor.resistance(design.ls1))
    assert abs(error) > 0.04
    assert math.copysign(1, hand) == math.copysign(1, error)
    assert hand == pytest.approx(error, rel=0.3)


PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"


def test_every_breaking_case_is_a_listed_miss_and_every_listed_case_is_kept():
    rows = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")}
    broken = {f"miss:case:{path.stem}" for path in written_cases() if mismatch.load_case(path)["broke"]}
    stems = {path.stem for path in written_cases()}
    listed = {row for row in rows if row.startswith("miss:case:") and row.removeprefix("miss:case:").startswith(
        tuple(f"{crossing.name}_" for crossing, _ in mismatch.CROSSINGS))}
    assert broken <= rows, sorted(broken - rows)
    assert {row.removeprefix("miss:case:") for row in listed} <= stems, sorted(listed)


def test_a_case_carries_the_gate_and_body_of_its_sample(tmp_path):
    found = sample(rail_faults=["g1 at 0.5375 V is outside 0.05 V of the rails"], op={"g1": 0.5375, "b1": 0.3721},
                   unresolved="g1 at 0.5375 V is outside 0.05 V of the rails")
    solved = (("g1", 0.52), ("b1", 0.5), ("g2", 0.06), ("b2", 0.05))
    text = mismatch.case_text(sizes.read(), TYPICAL, 0.0, solved, 3, found, 1e-3, mismatch.breaks(found), DRAWN)
    path = tmp_path / "case.toml"
    path.write_text(text)
    case = mismatch.load_case(path)
    assert (case["figures"]["g1"], case["figures"]["b1"]) == (0.5375, 0.3721)
    assert case["figures"]["unresolved"] == "g1 at 0.5375 V is outside 0.05 V of the rails"
    assert case["broke"][-1] == mismatch.UNRESOLVED
