import math
import tomllib
import re
from pathlib import Path

import pytest

from sizing import mim, spice

RUNS = Path(__file__).resolve().parents[2] / "build" / "sizing" / "runs" / "mim"

# the subcircuit's own 1 aF from each pin to bn, there to carry an initial condition
CIC = 1e-18

LINE = re.compile(r"^X(\w+)_u(\d+) (\S+) (\S+) (\S+) cap_rfcmim w=([\d.]+)u l=([\d.]+)u wfeed=([\d.]+)u$")


def deck(title, body, hertz, names):
    lines = [title, spice.passives().rstrip(), ".temp 27", *body]
    lines += [".control", "set num_threads=1", f"ac lin 1 {hertz:g} {hertz:g}", *names, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("side", [7.0, 30.0, 75.0])
def test_bottom_plate_against_the_hand_calculation(side):
    # the top plate floats at AC and leaks to ground through 1 Tohm only for the operating point
    body = [
        f"Xc top bottom 0 cap_rfcmim w={side:g}u l={side:g}u wfeed={mim.FEED_UM:g}u",
        "rleak top 0 1e12",
        "vbottom bottom 0 dc 0 ac 1",
    ]
    names = ["let c_bottom = imag(-i(vbottom)) / (2 * pi * 1e9)", "print c_bottom"]
    folder = RUNS / f"bottom_{side:g}um"
    text = spice.run(folder, deck(f"bottom plate of a {side:g} um cap_rfcmim", body, 1e9, names))
    measured = spice.printed(text, ["c_bottom"])["c_bottom"]
    expected = mim.bottom_plate_capacitance(side, 1e9)
    print(f"\n{side:g} um at 1 GHz: ngspice {measured * 1e15:.4f} fF, hand {expected * 1e15:.4f} fF, "
          f"{(measured / expected - 1) * 100:+.3f} %, {folder}")
    assert measured == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("side", [7.0, 30.0, 75.0])
def test_main_capacitance_at_100_mhz(side):
    body = [
        f"Xc top bottom bottom cap_rfcmim w={side:g}u l={side:g}u wfeed={mim.FEED_UM:g}u",
        "vtop top 0 dc 0 ac 1",
        "vbottom bottom 0 dc 0",
    ]
    names = ["let c_main = imag(-i(vtop)) / (2 * pi * 100e6)", "print c_main"]
    folder = RUNS / f"main_{side:g}um"
    text = spice.run(folder, deck(f"main capacitance of a {side:g} um cap_rfcmim", body, 100e6, names))
    measured = spice.printed(text, ["c_main"])["c_main"]
    expected = mim.unit(side).capacitance + CIC
    print(f"\n{side:g} um at 100 MHz: ngspice {measured * 1e12:.5f} pF, model {expected * 1e12:.5f} pF, "
          f"{(measured / expected - 1) * 100:+.3f} %, {folder}")
    assert measured == pytest.approx(expected, rel=0.02)


def test_unit_values_from_the_model_card():
    one = mim.unit(75.0)
    assert one.capacitance == pytest.approx(1.5e-15 * 75**2 + 40e-18 * 300)
    assert one.area_um2 == pytest.approx(5625.0)
    assert one.cox == pytest.approx((0.48922 + 0.0965145 * 150 + 0.00610947 * 5625 + 0.17) * 1e-15)
    assert one.csub == pytest.approx((50.1021 + 0.277881 * 150 + 1.25023e-5 * 5625) * 1e-15)
    assert one.rsub == pytest.approx(610.132 - 1.11685 * 150 + 0.00434371 * 5625)


@pytest.mark.parametrize("farads", [2e-12, 8e-12, 19.2e-12])
def test_bank_meets_the_value(farads):
    made = mim.bank("cint", "a", "b", "0", farads)
    assert made.farads == pytest.approx(farads, rel=0.01)
    assert made.units * mim.unit(made.side_um).capacitance == pytest.approx(made.farads)
    assert made.area_um2 == pytest.approx(made.units * made.side_um**2)
    assert mim.MIN_SIDE_UM <= made.side_um <= mim.MAX_SIDE_UM
    assert round(made.side_um / mim.GRID_UM) * mim.GRID_UM == pytest.approx(made.side_um, abs=1e-9)
    assert len(made.lines) == made.units
    for index, line in enumerate(made.lines, start=1):
        found = LINE.match(line)
        assert found, line
        assert found.group(1, 2, 3, 4, 5) == ("cint", str(index), "a", "b", "0")
        assert float(found.group(6)) == float(found.group(7)) == made.side_um
    print(f"\n{farads * 1e12:g} pF: {made.units} x {made.side_um:g} um, {made.farads * 1e12:.4f} pF, {made.area_um2:.0f} um2")


def test_bank_takes_the_fewest_units():
    largest = mim.unit(75.0).capacitance
    assert mim.bank("c", "a", "b", "0", largest / 0.99 * (1 - 1e-9)).units == 1
    assert mim.bank("c", "a", "b", "0", largest / 0.99 * (1 + 1e-6)).units == 2
    assert mim.bank("c", "a", "b", "0", 19.2e-12).units == 3

    smaller = mim.bank("c", "a", "b", "0", 8e-12, max_side_um=40.0)
    assert smaller.units == 4
    assert smaller.side_um <= 40.0


def test_bank_refuses_values_below_the_smallest_unit():
    assert mim.bank("c", "a", "b", "0", mim.main_capacitance(7.0)).side_um == 7.0
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", "0", mim.main_capacitance(6.99))
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", "0", 1e-15)


@pytest.mark.parametrize("farads", [math.nan, math.inf, -math.inf, 0.0, -2e-12, "2p", None])
def test_bank_refuses_broken_values(farads):
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", "0", farads)


def test_bank_refuses_broken_names_and_sides():
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", "0", 2e-12, max_side_um=75.01)
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", "0", 2e-12, max_side_um=6.99)
    with pytest.raises(ValueError):
        mim.bank("c 1", "a", "b", "0", 2e-12)
    with pytest.raises(ValueError):
        mim.bank("c", "", "b", "0", 2e-12)
    with pytest.raises(ValueError):
        mim.bank("c", "a", "a", "0", 2e-12)
    with pytest.raises(ValueError):
        mim.bank("c", "a", "b", None, 2e-12)


def test_unit_and_hand_calculation_refuse_out_of_range():
    for side in (6.99, 75.01, math.nan, "seven"):
        with pytest.raises(ValueError):
            mim.unit(side)
    for hertz in (0.0, -1e9, math.inf, None):
        with pytest.raises(ValueError):
            mim.bottom_plate_capacitance(30.0, hertz)


def test_ideal_is_a_plain_capacitor():
    assert mim.ideal("cint", "a", "b", 19.2e-12) == "Ccint a b 1.92e-11"
    for farads in (0.0, math.nan, "19.2p"):
        with pytest.raises(ValueError):
            mim.ideal("cint", "a", "b", farads)
    with pytest.raises(ValueError):
        mim.ideal("cint", "a", "a", 1e-12)


def test_bottom_plate_costs_transmission_in_a_series_capacitor():
    made = mim.bank("cbank", "abank", "bbank", "0", 19.2e-12)
    body = [
        "vbank sbank 0 dc 0 ac 1",
        "rsbank sbank abank 50",
        *made.lines,
        "rlbank bbank 0 50",
        "videal sideal 0 dc 0 ac 1",
        "rsideal sideal aideal 50",
        mim.ideal("cideal", "aideal", "bideal", made.farads),
        "rlideal bideal 0 50",
    ]
    names = ["let s21_bank = db(2 * v(bbank))", "let s21_ideal = db(2 * v(bideal))", "print s21_bank s21_ideal"]
    folder = RUNS / "toy_series_19p2"
    text = spice.run(folder, deck("19.2 pF in series between 50 ohm ports", body, 10.6e9, names))
    s21 = spice.printed(text, ["s21_bank", "s21_ideal"])
    loss = s21["s21_ideal"] - s21["s21_bank"]
    print(f"\n10.6 GHz, {made.units} x {made.side_um:g} um: S21 {s21['s21_bank']:.3f} dB with the bottom plate, "
          f"{s21['s21_ideal']:.3f} dB ideal, loss {loss:.3f} dB, {folder}")
    assert loss > 0.1


def test_the_bank_cell_draws_the_study_units():
    place = tomllib.loads((Path(__file__).resolve().parents[2] / "cells" / "prim_cmim_2p" / "place.toml").read_text())
    (primitive,) = place["primitive"]
    bank = mim.bank("c1", "top", "bottom", "sub", 2e-12, max_side_um=18.5)
    assert primitive["rows"] * primitive["columns"] == bank.units
    assert primitive["width"] == primitive["length"] == pytest.approx(bank.side_um, abs=1e-9)
