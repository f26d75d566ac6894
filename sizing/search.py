import dataclasses

from . import budget, device, stack
from .device import Crossing

CROSSINGS = (
    Crossing("tt_27", "tt", 27, 0.65),
    Crossing("ss_0", "ss", 0, 0.585),
    Crossing("fs_0", "fs", 0, 0.585),
    Crossing("ss_85", "ss", 85, 0.585),
    Crossing("ff_0", "ff", 0, 0.715),
)
TYPICAL = CROSSINGS[0]

M1_FINGERS = tuple(range(40, 201, 20))
SPLITS = tuple(round(0.35 + 0.05 * index, 2) for index in range(7))
SCAN_SPLIT = 0.5

CANDIDATES = (
    stack.Candidate("nmos_cs", "NMOS CS on an isolated body", 1.5e-3, 0.30, "sg13_lv_nmos", 100, 0.30),
    stack.Candidate("pmos_cs", "PMOS CS", 1.5e-3, 0.30, "sg13_lv_pmos", 100, 0.30),
    stack.Candidate("low_nmos", "1 mA stack, wide M1 at 0.45 V forward bias, NMOS CS", 1.0e-3, 0.45, "sg13_lv_nmos", 100, 0.30),
    stack.Candidate("low_pmos", "1 mA stack, wide M1 at 0.45 V forward bias, PMOS CS", 1.0e-3, 0.45, "sg13_lv_pmos", 100, 0.30),
    stack.Candidate("track_nmos", "0.8 mA stack, body bias raised at M1's gate limit, NMOS CS", 0.8e-3, 0.30, "sg13_lv_nmos", 100, 0.30, tracking=True),
    stack.Candidate("track_pmos", "0.8 mA stack, body bias raised at M1's gate limit, PMOS CS", 0.8e-3, 0.30, "sg13_lv_pmos", 100, 0.30, tracking=True),
)


def settle(biases, runs):
    """Evaluates every device of the biases, with a second pass for M1 where a tracking bias holds its gate."""
    requests = [request for entry in biases.values() for request in (entry.m1, entry.m2)]
    points = device.evaluate(requests, runs)
    settled = {}
    second = {}
    for key, entry in biases.items():
        changes = {}
        for name in ("m1", "m2"):
            tracked = stack.retrack(entry, name, points[getattr(entry, name)])
            if tracked is not None:
                changes[name] = tracked
                second[key, name] = tracked
        settled[key] = dataclasses.replace(entry, **changes)
    points.update(device.evaluate(list(second.values()), runs))
    return settled, points


def rank(budgets, figure):
    """Crossings that hold the rails first, then the worst figure over the crossings."""
    held = sum(1 for entry in budgets if entry.rails_ok)
    return (held, min(figure(entry) for entry in budgets))


def width_scan(candidate, runs):
    """M1's finger count for the candidate's current and body bias: the widest CG gain window over the crossings."""
    table = {}
    biases = {}
    for fingers in M1_FINGERS:
        for crossing in CROSSINGS:
            biases[fingers, crossing] = stack.bias(candidate, fingers, stack.TABLE1_HENRY["ls1"], SCAN_SPLIT, crossing)
    biases, points = settle(biases, runs)
    for fingers in M1_FINGERS:
        typical = points[biases[fingers, TYPICAL].m1]
        ls1 = round(budget.centre_inductance(typical.csource), 11) if typical else stack.TABLE1_HENRY["ls1"]
        rows = []
        for crossing in CROSSINGS:
            point = points[biases[fingers, crossing].m1]
            stack_bias = biases[fingers, crossing]
            g1 = stack.terminal(stack_bias, "m1", point.vgs) if point else float("inf")
            rin_max = budget.rin_window(point.csource, ls1) if point else None
            window = budget.cg_gain_window(point.ro, point.gmt, rin_max) if point else None
            body1 = stack.terminal(stack_bias, "m1", point.forward) if point else float("inf")
            held = budget.gate_on_rails(g1, crossing.vdd) and budget.body_on_rails(body1, crossing.vdd)
            # a width whose input cannot meet the S11 row does not hold the crossing either
            held = held and bool(point) and budget.body_current_ok(point.ibody) and bool(window)
            rows.append({"crossing": crossing, "point": point, "g1": g1, "body1": body1, "held": held,
                         "rin_max": rin_max, "window": window or 0.0})
        table[fingers] = {"ls1": ls1, "rows": rows}

    def score(fingers):
        rows = table[fingers]["rows"]
        return (sum(row["held"] for row in rows), min(row["window"] for row in rows))

    best = max(M1_FINGERS, key=score)
    return best, table


def split_scan(candidate, m1_fingers, ls1, runs):
    """Headroom split of the candidate: the best worst-crossing S21 bound with every rail held."""
    biases = {(split, crossing): stack.bias(candidate, m1_fingers, ls1, split, crossing) for split in SPLITS for crossing in CROSSINGS}
    biases, points = settle(biases, runs)
    results = {}
    for split in SPLITS:
        results[split] = [stack.assess(biases[split, crossing], points) for crossing in CROSSINGS]
    best = max(SPLITS, key=lambda split: rank(results[split], lambda entry: entry.s21_bound))
    return best, results
