import math

import pytest

from sizing import budget


@pytest.mark.parametrize("vdd", [0.585, 0.65, 0.715])
def test_gate_budget_edges(vdd):
    top = vdd - 0.05
    assert not budget.gate_on_rails(top + 0.001, vdd)
    assert budget.gate_on_rails(top - 0.001, vdd)
    assert not budget.gate_on_rails(0.049, vdd)
    assert budget.gate_on_rails(0.051, vdd)
    assert not budget.gate_on_rails(math.inf, vdd)


def test_worst_picks_in_both_orders():
    assert budget.worst({"ss": 1.0, "ff": 3.0}, "min") == ("ss", 1.0)
    assert budget.worst({"ff": 3.0, "ss": 1.0}, "min") == ("ss", 1.0)
    assert budget.worst({"ss": 1.0, "ff": 3.0}, "max") == ("ff", 3.0)
    assert budget.worst({"ff": 3.0, "ss": 1.0}, "max") == ("ff", 3.0)


def test_worst_takes_a_missing_value_and_refuses_nothing():
    assert budget.worst({"tt": 2.0, "ss": None}, "max") == ("ss", None)
    with pytest.raises(ValueError):
        budget.worst({}, "min")
    with pytest.raises(ValueError):
        budget.worst({"tt": 1.0}, "least")


def test_body_current_limit():
    assert not budget.body_current_ok(2.01e-6)
    assert budget.body_current_ok(1.99e-6)
    with pytest.raises(ValueError):
        budget.body_current_ok(math.nan)


def test_input_resistance_by_hand():
    # ro 494 ohm, gmT 19.4 mS and ZL of 0 and 200 ohm
    assert budget.rin(494.0, 19.4e-3, 0.0) == pytest.approx(494 / 10.5836, rel=1e-9)
    assert budget.rin(494.0, 19.4e-3, 200.0) == pytest.approx(694 / 10.5836, rel=1e-9)


def test_real_window_is_the_s11_row():
    assert budget.rin_window_real() == pytest.approx(116.1, abs=0.1)
    # no capacitance and a choke far above the band: S11 of the bare Rin
    assert budget.s11_db(budget.rin_window_real(), 0.0, 1.0, [6.85e9])[0] == pytest.approx(-8.0, abs=0.01)


def test_gain_window_by_hand():
    # ZL = 116 x 10.5836 - 494 = 733.7 ohm, gain 733.7 / 116
    assert budget.cg_gain_window(494.0, 19.4e-3, 116.0) == pytest.approx((116 * 10.5836 - 494) / 116, rel=1e-9)
    assert budget.cg_gain_window(494.0, 1e-3, 30.0) == 0.0
    assert budget.cg_gain_window(494.0, 19.4e-3, None) is None


def test_capacitance_narrows_the_window():
    choke = budget.centre_inductance(0.2e-12)
    narrow = budget.rin_window(0.3e-12, budget.centre_inductance(0.3e-12))
    wide = budget.rin_window(0.2e-12, choke)
    assert narrow < wide < budget.rin_window_real()
    assert budget.rin_window(1e-12, budget.centre_inductance(1e-12)) is None


def test_inductor_resistance_for_q_10():
    assert budget.inductor_resistance(8.90e-9) == pytest.approx(38.3, abs=0.05)


def test_s21_bound_by_hand():
    # 5 x 0.3 x 200 / 150 = 2, so 6.02 dB
    assert budget.s21_bound_db(5.0, 0.3, 100.0) == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert budget.s21_bound_db(0.0, 0.3, 100.0) == -math.inf


def test_body_current_check_at_the_row():
    assert budget.worst_body({"m1": 0.1e-6, "m2": 2.01e-6}) == ("m2", 2.01e-6, False)
    assert budget.worst_body({"m1": 0.1e-6, "m2": 1.99e-6}) == ("m2", 1.99e-6, True)


def test_body_current_worst_of_two_in_both_orders():
    assert budget.worst_body({"m1": 1.5e-6, "m2": 2.5e-6})[:2] == ("m2", 2.5e-6)
    assert budget.worst_body({"m2": 2.5e-6, "m1": 1.5e-6})[:2] == ("m2", 2.5e-6)
    assert budget.worst_body({"m1": 2.5e-6, "m2": 1.5e-6})[:2] == ("m1", 2.5e-6)
    # a body current is a magnitude, so a negative reading counts by its size
    assert budget.worst_body({"m1": -2.5e-6, "m2": 1.5e-6})[:2] == ("m1", 2.5e-6)


def test_body_current_check_refuses_a_missing_value():
    with pytest.raises(ValueError):
        budget.worst_body({"m1": 1e-6, "m2": float("nan")})
    with pytest.raises(ValueError):
        budget.worst_body({})
