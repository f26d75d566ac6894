import dataclasses
import math

import numpy as np
import pytest

from sizing import attempts, network, schematic


def result(s21=0.0, s11=-10.0, nf=5.0, mu=1.5, loop=1.5, faults=()):
    return {"s21_min_db": s21, "s11_max_db": s11, "nf_max_db": nf, "mu_min": mu, "mu_loop_min": loop, "rail_faults": list(faults)}


def test_penalty_starts_just_past_each_limit():
    assert network.penalty(result(s11=-8.01)) == 0
    assert network.penalty(result(s11=-7.99)) == pytest.approx(0.01)
    assert network.penalty(result(nf=5.99)) == 0
    assert network.penalty(result(nf=6.01)) == pytest.approx(0.01)
    assert network.penalty(result(mu=1.01)) == 0
    assert network.penalty(result(mu=0.99)) == pytest.approx(0.1)
    assert network.penalty(result(loop=0.99)) == pytest.approx(0.1)
    assert network.penalty(result(faults=["g1 at 0.6 V"])) == 10


def test_score_takes_the_least_s21_in_both_orders():
    low, high = result(s21=-3.0), result(s21=2.0)
    assert network.score([low, high]) == 3.0
    assert network.score([high, low]) == 3.0


def test_score_fails_a_missing_run():
    assert network.score([result(), None]) == 1e3
    assert network.score([]) == 1e3


def test_noise_cost_takes_the_largest_nf_in_both_orders():
    low, high = result(nf=4.0), result(nf=7.0)
    assert attempts.weigh_noise([low, high]) == 7.0
    assert attempts.weigh_noise([high, low]) == 7.0
    assert attempts.weigh_noise([low, None]) == 1e3


def test_vector_maps_to_a_design():
    start = schematic.Design()
    values = [math.log(sum(bounds) / 2) if name not in network.LINEAR else 50.0 for name, bounds in network.VALUES.items()]
    design = network.design_of(start, values + [1, 2, 0, 1])
    assert design.current == network.CURRENTS[1]
    assert design.m2_fingers == network.M2_FINGERS[2]
    assert not design.l_match and design.lo == 0 and design.cp == 0
    assert design.rd2_dc and design.rd2 == 50.0
    assert design.ls1 == pytest.approx(sum(network.VALUES["ls1"]) / 2)
    with_match = network.design_of(start, values + [0, 0, 1, 0])
    assert with_match.l_match and not with_match.rd2_dc


def test_bounds_and_choices_line_up():
    assert len(network.bounds()) == len(network.integrality()) == len(network.VALUES) + len(network.CHOICES)
    assert np.sum(network.integrality()) == len(network.CHOICES)


BASE = {"s21_min_db": 7.01, "s11_max_db": -8.01, "nf_max_db": 5.99, "idd_ma": 2.49, "mu_min": 1.01,
        "op": {"ibody1": 1.99e-6, "ibody2": 0.1e-6}, "rail_faults": []}


def crossing_results(design, henry=0.0, supply=None, **changes):
    """Runs just inside every row, with the last crossing's run at one inductance changed."""
    results, loops, supplies = {}, {}, {}
    for crossing in attempts.RESULT_CROSSINGS:
        results[design, crossing] = dict(BASE)
        for gate in attempts.GATE_LOOPS:
            loops[design, crossing, gate] = dict(BASE)
    last = attempts.RESULT_CROSSINGS[-1]
    (results[design, last] if henry == 0.0 else loops[design, last, henry]).update(changes)
    for crossing in attempts.SUPPLY_CROSSINGS:
        supplies[design, crossing] = {"idd_ma": 2.49, "rail_faults": [], "op": {}}
    if supply:
        supplies[design, attempts.SUPPLY_CROSSINGS[-1]].update(supply)
    return results, loops, supplies


def test_result_table_rows_just_inside_pass():
    design = schematic.Design()
    assert attempts.unmet(design, *crossing_results(design)) == {}


@pytest.mark.parametrize("henry", attempts.INDUCTANCES)
@pytest.mark.parametrize("changes, row", [
    ({"s21_min_db": 6.99}, "s21"), ({"s11_max_db": -7.99}, "s11"), ({"nf_max_db": 6.01}, "nf"),
    ({"mu_min": 1.0}, "mu"), ({"op": {"ibody1": 0.1e-6, "ibody2": 2.01e-6}}, "ibody"),
    ({"rail_faults": ["g1 at 0.6 V"]}, "rails"), ({"error": "no operating point"}, "s21"), ({"error": "no operating point"}, "mu"),
])
def test_result_table_rows_just_past_fail_at_every_inductance(changes, row, henry):
    design = schematic.Design()
    missed = attempts.unmet(design, *crossing_results(design, henry, **changes))
    assert list(missed) == [row] or "error" in changes
    assert row in missed
    assert missed[row] == [(f"{attempts.RESULT_CROSSINGS[-1].label}, {henry * 1e9:g} nH", missed[row][0][1])]


@pytest.mark.parametrize("supply, row", [({"idd_ma": 2.51}, "idd"), ({"rail_faults": ["b1 at -0.1 V"]}, "rails"),
                                         ({"error": "no operating point"}, "idd")])
def test_the_supply_runs_just_past_fail(supply, row):
    design = schematic.Design()
    missed = attempts.unmet(design, *crossing_results(design, supply=supply))
    assert list(missed) == [row]
    assert missed[row][0][0] == attempts.SUPPLY_CROSSINGS[-1].label


def test_the_supply_row_is_judged_at_0_65_v_only():
    design = schematic.Design()
    assert attempts.unmet(design, *crossing_results(design, idd_ma=3.0)) == {}
    assert {crossing.vdd for crossing in attempts.SUPPLY_CROSSINGS} == {0.65}


def test_vector_of_inverts_design_of():
    start = schematic.Design()
    values = [math.log(low * 1.5) if name not in network.LINEAR else 80.0 for name, (low, high) in network.VALUES.items()]
    for choices in ([0, 1, 1, 0], [2, 0, 0, 1]):
        design = network.design_of(start, values + choices)
        again = network.design_of(start, network.vector_of(design))
        for name, value in dataclasses.asdict(design).items():
            assert getattr(again, name) == pytest.approx(value, rel=1e-12), name
