import itertools
from dataclasses import dataclass, field

import numpy as np

from . import budget, ceiling, lna, network, schematic, search, servo, sizes, spice
from .device import Crossing

# the device study's crossings, and the hot fast ones where the body current peaks
HOT_FAST = (Crossing("ff_85", "ff", 85, 0.715), Crossing("fs_85", "fs", 85, 0.715))
RESULT_CROSSINGS = search.CROSSINGS + HOT_FAST
SEARCH_CROSSINGS = (search.CROSSINGS[0], search.CROSSINGS[3])
BUDGET_CROSSINGS = (search.CROSSINGS[0], search.CROSSINGS[3])
GATE_LOOPS = (0.25e-9, 0.5e-9)
# stack currents of the fourth attempt
RAISE_STEP = 0.1e-3
RAISE_TOP = 2.0e-3

# differential evolution: fixed seeds and a generation count
SEEDS = {"network": 20261224, "noise": 20261225}
GENERATIONS = {"network": 20, "noise": 15}
POPULATION = 4

# the device study's design with the inductances of Table 1, the ported starting point
PORTED = schematic.Design()


@dataclass
class Attempt:
    name: str
    title: str
    design: schematic.Design
    results: dict = field(default_factory=dict)
    note: str = ""


def bias_grid(start, folder):
    """Corner-tracking bias of every stack current and CS width the search may pick, at the five crossings."""
    pairs = list(itertools.product(network.CURRENTS, network.M2_FINGERS))
    designs = {pair: start.replace(current=pair[0], m2_fingers=pair[1]) for pair in pairs}
    solved = lna.solve_bias(list(designs.values()), search.CROSSINGS, folder)
    return {pair: solved[designs[pair]] for pair in pairs}


def weigh_noise(results):
    """Cost of the noise-first search: the largest NF over the crossings, with S11 and mu as penalties."""
    if not results or any(result is None for result in results):
        return 1e3
    worst = max(result["nf_max_db"] for result in results)
    excess = sum(max(0.0, result["s11_max_db"] - network.S11_MAX_DB) for result in results)
    excess += sum(10 * max(0.0, network.MU_MIN - min(result["mu_min"], result["mu_loop_min"])) for result in results)
    excess += sum(10.0 * len(result.get("rail_faults", ())) for result in results)
    return worst + 3 * excess


def searches(start, solved, folder):
    """The network search, then the noise-first search, which starts from the network search's design."""
    runs = {}
    first = None
    for name, seed in SEEDS.items():
        found = network.Search(start, SEARCH_CROSSINGS, solved, folder / name, seed, GENERATIONS[name], POPULATION, first)
        if name == "noise":
            found.score = weigh_noise
        best, cost = found.run()
        runs[name] = (found, best, cost)
        first = best
    return runs


def place_bottom_plates(design, solved, folder):
    """Puts each coupling capacitor's bottom plate on the side whose impedance, geometric mean over 3.1, 6.85 and 10.6 GHz, is lower."""
    bench = lna.Bench(design, search.TYPICAL, bias="circuit", solved=solved[design.current, design.m2_fingers][search.TYPICAL])
    impedances = lna.node_impedances(bench, folder)
    mean = {node: float(np.exp(np.mean(np.log(values)))) for node, values in impedances.items()}
    source, gate = lna.SIDES["cin"]
    drive, load = lna.SIDES["cc"]
    before, after = lna.SIDES["cout"]
    placed = design.replace(cin_bottom="in" if mean[source] <= mean[gate] else "out",
                            cc_bottom="in" if mean[drive] <= mean[load] else "out",
                            cout_bottom="out" if mean[after] <= mean[before] else "in")
    return placed, impedances


def evaluate(designs, crossings, folder, bias="ideal", gate_loop=0.0, solved=None, noise=True, noiseless=False, names=None):
    """Full per-finger runs of each design at each crossing, in a folder per design (names, or d0, d1 and on); returns {(design, crossing): result}."""
    benches = []
    for design in designs:
        for crossing in crossings:
            given = solved[design][crossing] if solved else ()
            benches.append(lna.Bench(design, crossing, bias=bias, gate_loop=gate_loop, solved=given, noise=noise, noiseless_source=noiseless))
    keyed = {}
    for index, design in enumerate(designs):
        keyed[design] = folder / (names[index] if names else f"d{index}")
    results = {}
    jobs = [(keyed[bench.design] / bench.key, lna.deck(bench), lna.OUTPUTS if noise else lna.QUIET_OUTPUTS) for bench in benches]
    texts = spice.run_all(jobs, errors=True)
    for bench, job, text in zip(benches, jobs, texts):
        # a run that finds no operating point is reported as such, in bold, and counts as a miss of every row
        if isinstance(text, spice.SpiceError):
            results[bench.design, bench.crossing] = {"run": job[0], "error": str(text).split(": ", 1)[-1]}
            continue
        result = lna.read(job[0], text, bench.noiseless_source, noise)
        result["run"] = job[0]
        result["rail_faults"] = lna.rail_faults(result["op"], bench.crossing.vdd)
        results[bench.design, bench.crossing] = result
    return results


def servo_figures(design, folder):
    """Loop gain and phase margin of the replica and servo loops, start-up at ss, 0 C, 0.585 V, and the clamp probe."""
    bias_design = lna.bias_design(design)
    stack = servo.Stack(ls1=design.ls1, ld1=design.ld1, ld2=design.ld2, cy=design.cy, c1=design.c1, cc=design.cc)
    loops = {}
    jobs = []
    cases = [(loop, name) for loop in ("replica", "servo") for name in ("tt27", "ss0")]
    for loop, name in cases:
        for kind in servo.bias.INJECTIONS:
            jobs.append(servo.loop_job(bias_design, servo.BY_NAME[name], loop, kind, folder / "loop", stack))
    jobs.append(servo.startup_job(bias_design, servo.BY_NAME["ss0"], folder, stack))
    clamps = ("ff85", "fs85")
    jobs += [servo.clamp_job(bias_design, servo.BY_NAME[name], folder / "clamp") for name in clamps]
    texts = spice.run_all(jobs)
    for index, case in enumerate(cases):
        frequency, voltage = servo.read_loop(jobs[2 * index][0])
        _, current = servo.read_loop(jobs[2 * index + 1][0])
        loops[case] = servo.margins(frequency, servo.combine(voltage, current)) + (jobs[2 * index][0],)
    startup_folder = jobs[2 * len(cases)][0]
    waves = servo.read_startup(startup_folder)
    settle = {name: servo.settling_time(waves["time"], waves[name]) for name in ("vmid", "id1")}
    clamp = {name: servo.read_op(text) for name, text in zip(clamps, texts[2 * len(cases) + 1:])}
    return {"loops": loops, "startup": (settle, startup_folder, waves), "clamp": clamp}


LIMITS = {"s21": 7.0, "s11": -8.0, "nf": 6.0, "idd": 2.5, "mu": 1.0, "ibody": 2e-6}


def failed(result):
    return "error" in result


def gate_loop_mu(design, crossing, results, loops):
    """Least mu over the gate-loop sweep; a sweep run without an operating point gives minus infinity."""
    runs = [results[design, crossing]] + [loops[design, crossing, gate] for gate in GATE_LOOPS]
    return min(-np.inf if failed(run) else run["mu_min"] for run in runs)


def body_current(result):
    name, amps, ok = budget.worst_body({"M1": result["op"]["ibody1"], "M2": result["op"]["ibody2"]})
    return name, amps, ok


def gate_loops(design, crossings, folder, guesses, name):
    """A design's stability sweep: runs with each gate-loop inductance, keyed (design, crossing, henry)."""
    loops = {}
    for gate in GATE_LOOPS:
        swept = evaluate([design], crossings, folder / f"gate_loop_{gate * 1e12:.0f}p", bias="circuit", gate_loop=gate, solved=guesses, noise=False, names=[name])
        for key, value in swept.items():
            loops[key + (gate,)] = value
    return loops


def holds_bias(result, design):
    """Every gate and body on its rails and M1 within 5% of its current, the transistor bias still in control."""
    if failed(result) or result["rail_faults"]:
        return False
    return abs(result["op"]["im1"] / design.current - 1) <= servo.CURRENT_TOLERANCE and body_current(result)[2]


def current_scan(design, folder, devices):
    """The stack currents from the design's up, each run at the seven crossings with the transistor bias."""
    designs = [design.replace(current=round(amps, 6)) for amps in np.arange(design.current, RAISE_TOP + 1e-9, RAISE_STEP)]
    guesses = lna.solve_bias(designs, RESULT_CROSSINGS, devices)
    results = evaluate(designs, RESULT_CROSSINGS, folder, bias="circuit", solved=guesses, noise=False)
    held = {candidate: sum(holds_bias(results[candidate, crossing], candidate) for crossing in RESULT_CROSSINGS) for candidate in designs}
    whole = [candidate for candidate in designs if held[candidate] == len(RESULT_CROSSINGS)]
    best = max(whole, key=lambda candidate: candidate.current) if whole else design
    return best, [(candidate, held[candidate]) for candidate in designs]


def swept_cost(design, results, loops):
    """The search's cost on the per-finger runs at every crossing, with mu taken over the gate-loop sweep."""
    chunk = []
    for crossing in RESULT_CROSSINGS:
        result = results[design, crossing]
        if failed(result):
            return network.score([None])
        chunk.append(dict(result, mu_loop_min=gate_loop_mu(design, crossing, results, loops)))
    return network.score(chunk)


def run(runs):
    """The stage and network study: searches, full runs of the attempts, stability, noise and bias figures."""
    folder = runs / "lna"
    devices = runs / "devices"
    start = PORTED.replace(ld1=5e-9, ld2=2e-9, cin=5e-12)
    solved = bias_grid(start, devices)
    found = searches(start, solved, folder / "search")
    # sizes.toml holds values to 1 pH, 1 fF and 0.1 ohm, and every later run simulates what it holds
    sides = {}
    network_design, sides["network"] = place_bottom_plates(found["network"][1], solved, folder / "impedance")
    network_design = sizes.rounded(network_design)
    quiet, sides["noise"] = place_bottom_plates(found["noise"][1], solved, folder / "impedance_noise")
    quiet = sizes.rounded(quiet)
    attempts = [
        Attempt("ported", "Table 1 inductances and the device study's devices at 0.8 mA", PORTED),
        Attempt("network", "network search over four output networks, stack current and CS width", network_design),
        Attempt("noise", "noise-first search from the network design, the largest NF over tt and ss, 85 C as the cost", quiet),
    ]
    # the device runs give the equation (5) values and the starting point of each operating point
    guesses = lna.solve_bias([attempt.design for attempt in attempts], RESULT_CROSSINGS, devices)
    results = evaluate([attempt.design for attempt in attempts], RESULT_CROSSINGS, folder / "circuit", bias="circuit",
                       solved=guesses, names=[attempt.name for attempt in attempts])
    loops = {}
    for attempt in attempts[1:]:
        loops.update(gate_loops(attempt.design, RESULT_CROSSINGS, folder, guesses, attempt.name))
    costs = {attempt.name: swept_cost(attempt.design, results, loops) for attempt in attempts[1:]}
    picked = min(attempts[1:], key=lambda attempt: costs[attempt.name])
    chosen = picked.design

    raised, scan = current_scan(chosen, folder / "current", devices)
    attempts.append(Attempt("current", f"the chosen design at {raised.current * 1e3:.2f} mA, the largest current whose transistor bias holds at every crossing", raised))
    ideal = chosen.replace(ideal_mim=True)
    guesses.update(lna.solve_bias([raised, ideal], RESULT_CROSSINGS, devices))
    results.update(evaluate([raised], RESULT_CROSSINGS, folder / "circuit", bias="circuit", solved=guesses, names=["current"]))
    ideal_caps = evaluate([ideal], (search.TYPICAL,), folder / "ideal_mim", bias="circuit", solved=guesses, noise=False)
    hot = search.CROSSINGS[3]
    check = evaluate([chosen], (hot,), folder / "noise_check", bias="circuit", solved=guesses, noiseless=True)[chosen, hot]
    bound = ceiling.bound(chosen, results[chosen, hot], runs / "ceiling")
    try:
        figures = servo_figures(chosen, folder / "bias")
    except (spice.SpiceError, ValueError) as error:
        figures = {"error": str(error)}
    return {
        "start": start, "solved": solved, "searches": found, "attempts": attempts, "chosen": chosen, "picked": picked.name,
        "costs": costs, "scan": scan, "results": results, "loops": loops, "ideal_caps": ideal_caps, "noise_check": check,
        "bias": figures, "sides": sides[picked.name], "ceiling": bound,
    }


def unmet(design, results, loops):
    """Binding rows missed at some crossing: {row: [(crossing label, figure)]}."""
    missed = {}

    def miss(row, crossing, value):
        missed.setdefault(row, []).append((crossing.label, value))

    for crossing in RESULT_CROSSINGS:
        result = results[design, crossing]
        if failed(result):
            for row in ("s21", "s11", "nf", "idd", "mu", "ibody"):
                miss(row, crossing, np.nan)
            continue
        if result["s21_min_db"] < LIMITS["s21"]:
            miss("s21", crossing, result["s21_min_db"])
        if result["s11_max_db"] > LIMITS["s11"]:
            miss("s11", crossing, result["s11_max_db"])
        if result["nf_max_db"] > LIMITS["nf"]:
            miss("nf", crossing, result["nf_max_db"])
        if result["idd_ma"] > LIMITS["idd"]:
            miss("idd", crossing, result["idd_ma"])
        mu = gate_loop_mu(design, crossing, results, loops)
        if mu <= LIMITS["mu"]:
            miss("mu", crossing, mu)
        if not body_current(result)[2]:
            miss("ibody", crossing, body_current(result)[1])
        if result["rail_faults"]:
            miss("rails", crossing, len(result["rail_faults"]))
    return missed
