import pytest

from sizing import stack
from sizing.device import Crossing, Point

SLOW_COLD = Crossing("ss_0", "ss", 0, 0.585)


def candidate(kind, tracking=True, current=0.8e-3):
    return stack.Candidate("x", "x", current, 0.3, f"sg13_lv_{kind}", 100, 0.3, tracking=tracking)


def point(request, vgs):
    return Point(request, vgs, request.forward, 1e-2, 2e-3, 1e-3, 3e-13, 2e-13, 2e-13, 7e9, 0.0)


def test_a_stack_without_headroom_is_refused():
    with pytest.raises(ValueError):
        stack.bias(candidate("pmos", current=6e-3), 100, 3.6e-9, 0.5, SLOW_COLD)


def test_gates_to_ground_of_each_kind():
    nmos = stack.bias(candidate("nmos"), 100, 3.6e-9, 0.5, SLOW_COLD)
    pmos = stack.bias(candidate("pmos"), 100, 3.6e-9, 0.5, SLOW_COLD)
    assert stack.terminal(nmos, "m2", 0.4) == pytest.approx(nmos.vmid + 0.4)
    assert stack.terminal(pmos, "m2", 0.4) == pytest.approx(0.585 - 0.4)
    assert stack.terminal(pmos, "m1", 0.4) == pytest.approx(pmos.vs1 + 0.4)


def test_tracking_holds_a_pmos_gate_only_below_its_hold():
    pmos = stack.bias(candidate("pmos"), 100, 3.6e-9, 0.5, SLOW_COLD)
    low = stack.retrack(pmos, "m2", point(pmos.m2, 0.585 - stack.GATE_HOLD + 0.001))
    assert low is not None and low.vgs == pytest.approx(0.585 - stack.GATE_HOLD)
    assert stack.retrack(pmos, "m2", point(pmos.m2, 0.585 - stack.GATE_HOLD - 0.001)) is None


def test_tracking_holds_m1_only_above_its_hold():
    pmos = stack.bias(candidate("pmos"), 100, 3.6e-9, 0.5, SLOW_COLD)
    hold = 0.585 - stack.GATE_HOLD - pmos.vs1
    assert stack.retrack(pmos, "m1", point(pmos.m1, hold + 0.001)).vgs == pytest.approx(round(hold, 3))
    assert stack.retrack(pmos, "m1", point(pmos.m1, hold - 0.001)) is None
    assert stack.retrack(pmos, "m1", None) is not None


def test_a_fixed_bias_never_tracks():
    fixed = stack.bias(candidate("pmos", tracking=False), 100, 3.6e-9, 0.5, SLOW_COLD)
    assert stack.retrack(fixed, "m1", point(fixed.m1, 0.9)) is None
