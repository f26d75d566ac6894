import math

import numpy as np
import pytest

from sizing import ceiling, schematic

FORWARD = np.arange(0, 0.6001, 0.005)


def exponential(saturation):
    return saturation * np.exp(FORWARD / 0.03)


def test_the_last_point_within_the_limit_is_taken():
    current = exponential(1e-14)
    index = int(np.nonzero(current > ceiling.BODY_CURRENT_MAX)[0][0])
    assert ceiling.largest_forward(FORWARD, current) == pytest.approx(FORWARD[index - 1])
    # a limit just below the current at that point moves the bias one step down
    assert ceiling.largest_forward(FORWARD, current, current[index - 1] * 0.999) == pytest.approx(FORWARD[index - 2])


def test_a_sweep_within_the_limit_ends_at_its_top_and_one_past_it_at_zero_fails():
    assert ceiling.largest_forward(FORWARD, np.full(FORWARD.size, 1e-9)) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        ceiling.largest_forward(FORWARD, np.full(FORWARD.size, 3e-6))


def test_a_garbled_sweep_fails():
    current = exponential(1e-14)
    with pytest.raises(ValueError):
        ceiling.largest_forward(FORWARD[::-1], current)
    with pytest.raises(ValueError):
        ceiling.largest_forward(FORWARD[1:], current[1:])
    with pytest.raises(ValueError):
        ceiling.largest_forward(FORWARD, np.where(FORWARD > 0.3, np.nan, current))
    with pytest.raises(ValueError):
        ceiling.largest_forward(FORWARD, current[:-1])


def test_s21_bound_against_the_hand_calculation():
    # fT at the frequency is unity gain; twice the frequency is 6.02 dB, half of it -6.02 dB
    assert ceiling.s21_bound_db(10.6e9) == pytest.approx(0.0, abs=1e-12)
    assert ceiling.s21_bound_db(21.2e9) == pytest.approx(20 * math.log10(2))
    assert ceiling.s21_bound_db(5.3e9) == pytest.approx(-20 * math.log10(2))
    for bad in (0.0, -1e9, math.nan):
        with pytest.raises(ValueError):
            ceiling.s21_bound_db(bad)


def test_drain_voltages_off_the_rails_fail():
    design = schematic.Design()
    good = {"d1": 0.33, "s1": 0.01, "d2": 0.40}
    asked = ceiling.requests(design, good)
    assert asked["M1"].vds == pytest.approx(0.32)
    assert asked["M2"].vds == pytest.approx(0.185)
    assert asked["M1"].vgs == asked["M2"].vgs == pytest.approx(0.535)
    for change in ({"d2": 0.7}, {"d1": 0.0}, {"d1": math.nan}):
        with pytest.raises(ValueError):
            ceiling.requests(design, dict(good, **change))
