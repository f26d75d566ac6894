import math
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import lna, spice

S11_MAX_DB = -8.0
NF_MAX_DB = 6.0
MU_MIN = 1.0

# stack currents and CS finger counts the search may pick; each pair has its bias solved once
CURRENTS = (0.8e-3, 1.0e-3, 1.2e-3)
M2_FINGERS = (100, 150, 200)

# network values with their ranges; inductances and capacitances are searched on a log scale
VALUES = {
    "ls1": (1.5e-9, 8e-9),
    "ld1": (1e-9, 12e-9),
    "lg2": (0.3e-9, 8e-9),
    "ld2": (0.3e-9, 8e-9),
    "rd2": (20.0, 300.0),
    "cc": (0.3e-12, 6e-12),
    "cout": (0.3e-12, 6e-12),
    "lo": (0.3e-9, 8e-9),
    "cp": (0.08e-12, 2e-12),
    "crd": (0.3e-12, 6e-12),
    "rc1": (1.0, 40.0),
}
# the retune also moves C1 and Cin, which the first searches hold
RETUNE_VALUES = dict(VALUES, c1=(1e-12, 20e-12), cin=(1e-12, 10e-12))
LINEAR = ("rd2",)
# choices: index of the current, index of the CS finger count, output L-match, Rd2 in the DC path
CHOICES = {"current": len(CURRENTS), "m2": len(M2_FINGERS), "l_match": 2, "rd2_dc": 2}

NETWORKS = {
    (False, True): "shunt-peaked CS load, Rd2 in the DC path",
    (False, False): "shunt-peaked CS load, Rd2 out of the DC path",
    (True, True): "output L-match, Rd2 in the DC path",
    (True, False): "output L-match, Rd2 out of the DC path",
}


def bounds(values=VALUES):
    ranges = [(low, high) if name in LINEAR else (math.log(low), math.log(high)) for name, (low, high) in values.items()]
    # an integer choice k of n is searched over [0, n - 1]
    return ranges + [(0, count - 1) for count in CHOICES.values()]


def integrality(values=VALUES):
    return [False] * len(values) + [True] * len(CHOICES)


def design_of(start, vector, values=VALUES):
    vector = list(vector)
    changes = {}
    for name, value in zip(values, vector):
        changes[name] = float(value) if name in LINEAR else float(math.exp(value))
    current, m2, l_match, rd2_dc = (int(round(value)) for value in vector[len(values):])
    if not l_match:
        changes["lo"] = 0.0
        changes["cp"] = 0.0
    return start.replace(current=CURRENTS[current], m2_fingers=M2_FINGERS[m2], rd2_dc=bool(rd2_dc), **changes)


def vector_of(design, values=VALUES):
    """The search vector of a design, the inverse of design_of."""
    vector = []
    for name, (low, high) in values.items():
        value = getattr(design, name)
        if name in ("lo", "cp") and not design.l_match:
            value = low
        value = min(max(value, low), high)
        vector.append(value if name in LINEAR else math.log(value))
    vector += [CURRENTS.index(design.current), M2_FINGERS.index(design.m2_fingers), int(design.l_match), int(design.rd2_dc)]
    return vector


def network_of(design):
    return design.l_match, design.rd2_dc


def penalty(result):
    """How far one crossing's figures lie outside the binding rows other than S21, in dB and mu."""
    excess = max(0.0, result["s11_max_db"] - S11_MAX_DB) + max(0.0, result["nf_max_db"] - NF_MAX_DB)
    mu = min(result["mu_min"], result["mu_loop_min"]) if math.isfinite(result["mu_loop_min"]) else result["mu_min"]
    excess += 10 * max(0.0, MU_MIN - mu)
    return excess + 10.0 * len(result.get("rail_faults", ()))


def score(results):
    """Cost of a design over its crossings, lower is better: the least S21 less three times the penalties."""
    if not results or any(result is None for result in results):
        return 1e3
    s21 = min(result["s21_min_db"] for result in results)
    return -s21 + 3 * sum(penalty(result) for result in results)


def run_quiet(benches, folders):
    """Runs every bench; one whose run or tables fail gives None, and the caller counts it."""
    jobs = [(folder, lna.deck(bench), lna.OUTPUTS) for bench, folder in zip(benches, folders)]
    results = []
    for folder, text in zip(folders, spice.run_all(jobs, errors=True)):
        try:
            results.append(None if isinstance(text, spice.SpiceError) else lna.read(folder, text))
        except spice.SpiceError:
            results.append(None)
    return results


class Search:
    def __init__(self, start, crossings, solved, folder, seed, generations, population, first=None, values=VALUES):
        self.start = start
        self.values = values
        self.crossings = crossings
        # solved bias of each (current, CS fingers) pair at each crossing
        self.solved = solved
        self.folder = Path(folder)
        self.seed = seed
        self.generations = generations
        self.population = population
        # a design the population starts from, as one of its members
        self.first = first
        self.evaluations = 0
        self.failed = 0
        self.unbiased = 0
        self.log = []
        self.score = score
        self.rails = {}
        for pair, by_crossing in solved.items():
            faults = []
            for crossing, values in by_crossing.items():
                values = dict(values)
                lost = [name for name, volts in values.items() if not math.isfinite(volts)]
                if lost:
                    faults += [f"{crossing.name}: {name} not reached" for name in lost]
                    continue
                faults += [f"{crossing.name}: {fault}" for fault in lna.rail_faults(values, crossing.vdd)]
            self.rails[pair] = faults

    def batch(self, vectors):
        vectors = np.atleast_2d(np.asarray(vectors).T)
        designs = [design_of(self.start, vector, self.values) for vector in vectors]
        benches, folders, places = [], [], []
        for index, design in enumerate(designs):
            for crossing in self.crossings:
                solved = self.solved[design.current, design.m2_fingers][crossing]
                # a stack whose devices cannot carry the current at this crossing is not run
                if all(math.isfinite(volts) for _, volts in solved):
                    benches.append(lna.Bench(design, crossing, solved=solved, full=False))
                    folders.append(self.folder / f"e{self.evaluations + index:05d}_{crossing.name}")
                    places.append(len(self.crossings) * index + self.crossings.index(crossing))
                else:
                    self.unbiased += 1
        ran = run_quiet(benches, folders)
        self.failed += sum(result is None for result in ran)
        results = [None] * (len(designs) * len(self.crossings))
        for place, result in zip(places, ran):
            results[place] = result
        width = len(self.crossings)
        costs = []
        for index, design in enumerate(designs):
            chunk = results[index * width:(index + 1) * width]
            # the lumped devices move the gates, so the rails are judged on the per-finger bias of every crossing
            for result in chunk:
                if result is not None:
                    result["rail_faults"] = self.rails[design.current, design.m2_fingers]
            cost = self.score(chunk)
            costs.append(cost)
            self.log.append((design, cost, chunk))
        self.evaluations += len(designs)
        return np.array(costs)

    def run(self):
        found = differential_evolution(
            self.batch, bounds(self.values), seed=self.seed, maxiter=self.generations, popsize=self.population,
            tol=0, atol=0, polish=False, updating="deferred", vectorized=True,
            integrality=integrality(self.values), x0=None if self.first is None else vector_of(self.first, self.values),
        )
        return design_of(self.start, found.x, self.values), float(found.fun)

    def best_by_network(self):
        best = {}
        for design, cost, chunk in self.log:
            key = network_of(design)
            if key not in best or cost < best[key][1]:
                best[key] = (design, cost, chunk)
        return best
