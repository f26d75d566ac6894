import dataclasses
import itertools
from dataclasses import dataclass, field

import numpy as np

from . import budget, ceiling, corners, lna, network, replica, schematic, search, servo, sizes, spice, startup

# the locked corners at the temperatures and supplies of the binding rows, after the typical corner at its own point
NOMINAL = corners.nominal()
LOCKED = corners.crossings()
RESULT_CROSSINGS = (NOMINAL,) + LOCKED
SUPPLY_CROSSINGS = corners.supply_crossings()
BY_NAME = {crossing.name: crossing for crossing in RESULT_CROSSINGS}
HOT = BY_NAME["ss_85_585"]
COLD = BY_NAME["ss_fastpassives_0_585"]
COLD_FAST = BY_NAME["ff_0_715"]
SEARCH_CROSSINGS = (search.CROSSINGS[0], search.CROSSINGS[3])
# the retune runs where the gate loop and the passives cost the most margin
RETUNE_CROSSINGS = (NOMINAL, HOT, COLD, COLD_FAST)
BUDGET_CROSSINGS = (NOMINAL, HOT)
# slow vdd ramps look for a second bias state where the bias has the least and the most headroom
RAMP_CROSSINGS = (BY_NAME["ss_0_585"], BY_NAME["ss_fastpassives_0_585"], BY_NAME["ff_85_715"])
GATE_LOOPS = (0.25e-9, 0.5e-9)
INDUCTANCES = (0.0,) + GATE_LOOPS
# stack currents of the current attempt
RAISE_STEP = 0.1e-3
RAISE_TOP = 2.0e-3

# differential evolution: fixed seeds and a generation count
SEEDS = {"network": 20261224, "noise": 20261225, "retune": 20261226}
GENERATIONS = {"network": 20, "noise": 15, "retune": 12}
POPULATION = 4
# the retune aims inside the rows it holds, so that mismatch and the per-finger netlist keep them
RETUNE_S11_DB = -9.5
RETUNE_MU = 1.03

# the device study's design with the inductances of Table 1, the ported starting point
PORTED = schematic.Design()


@dataclass
class Attempt:
    name: str
    title: str
    design: schematic.Design
    results: dict = field(default_factory=dict)
    note: str = ""


def bias_grid(start, folder, crossings=search.CROSSINGS):
    """Corner-tracking bias of every stack current and CS width the search may pick, at each crossing."""
    pairs = list(itertools.product(network.CURRENTS, network.M2_FINGERS))
    designs = {pair: start.replace(current=pair[0], m2_fingers=pair[1]) for pair in pairs}
    solved = lna.solve_bias(list(designs.values()), crossings, folder)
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


def weigh_retune(results):
    """Cost of the retune: the least S21, with S11 and mu at 0 and 0.5 nH held inside their margins."""
    if not results or any(result is None for result in results):
        return 1e3
    excess = 0.0
    for result in results:
        for s11 in (result["s11_max_db"], result["s11_loop_max_db"]):
            excess += max(0.0, s11 - RETUNE_S11_DB)
        excess += 10 * max(0.0, RETUNE_MU - min(result["mu_min"], result["mu_loop_min"]))
        excess += max(0.0, result["nf_max_db"] - network.NF_MAX_DB) / len(results)
        excess += 10.0 * len(result.get("rail_faults", ()))
    return -min(result["s21_min_db"] for result in results) + 3 * excess


def searches(start, solved, retune_solved, folder):
    """The network search, the noise-first search from its design, and the retune at the locked crossings from that."""
    runs = {}
    first = None
    for name, seed in SEEDS.items():
        if name == "retune":
            found = network.Search(start, RETUNE_CROSSINGS, retune_solved, folder / name, seed, GENERATIONS[name], POPULATION,
                                   first, values=network.RETUNE_VALUES)
            found.score = weigh_retune
        else:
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


# every re-solved operating point of a study run, for its report
RESOLVED = []


def evaluate(designs, crossings, folder, bias="ideal", gate_loop=0.0, solved=None, noise=True, noiseless=False, names=None,
             op_only=False, resolve=True):
    """Full per-finger runs of each design at each crossing, in a folder per design (names, or d0, d1 and on); returns {(design, crossing): result}.

    With the transistor bias, a run whose op fails or leaves the rails is solved again from the end of a start-up
    transient; the re-solved run stands in for it, and one that stays unresolved is a failed run.
    """
    benches = []
    for design in designs:
        for crossing in crossings:
            given = solved[design][crossing] if solved else ()
            benches.append(lna.Bench(design, crossing, bias=bias, gate_loop=gate_loop, solved=given, noise=noise and not op_only,
                                     noiseless_source=noiseless))
    keyed = {}
    for index, design in enumerate(designs):
        keyed[design] = folder / (names[index] if names else f"d{index}")
    if bias == "circuit" and not op_only:
        benches = with_guesses(benches, [keyed[bench.design] / "guess" / bench.key for bench in benches])
    results = {}
    if op_only:
        jobs = [(keyed[bench.design] / bench.key, lna.op_deck(bench), ()) for bench in benches]
    else:
        jobs = [(keyed[bench.design] / bench.key, lna.deck(bench), lna.OUTPUTS if bench.noise else lna.QUIET_OUTPUTS) for bench in benches]
    texts = spice.run_all(jobs, errors=True)
    for bench, job, text in zip(benches, jobs, texts):
        # a run that finds no operating point is reported as such, in bold, and counts as a miss of every row
        if isinstance(text, spice.SpiceError):
            results[bench.design, bench.crossing] = {"run": job[0], "error": str(text).split(": ", 1)[-1]}
            continue
        if op_only:
            result = lna.read_op(text, bench.crossing.vdd)
        else:
            result = lna.read(job[0], text, bench.noiseless_source, bench.noise)
            result["rail_faults"] = lna.rail_faults(result["op"], bench.crossing.vdd)
        result["run"] = job[0]
        results[bench.design, bench.crossing] = result
    if bias == "circuit" and resolve:
        again = [(bench, results[bench.design, bench.crossing]) for bench in benches if startup.needed(results[bench.design, bench.crossing])]
        if again:
            redone = startup.resolve_all(again, folder / "resolve")
            for (bench, first), result in zip(again, redone):
                RESOLVED.append(result)
                if result["resolved"]:
                    results[bench.design, bench.crossing] = result
                else:
                    results[bench.design, bench.crossing] = {"run": first["run"], "error": "unresolved after a start-up transient: " + "; ".join(result["why"]),
                                                             "resolve": result}
    return results


def with_guesses(benches, folders):
    """Each bench with every node guessed from an op run of its own; a bench whose op run fails keeps the device runs' guesses.

    The full run solves its op once for each analysis, and from the device runs' four guesses that can take ngspice's
    fallbacks for minutes or fail on one analysis alone.
    """
    decks = [lna.guess_deck(bench) for bench in benches]
    keys = [dc_key(deck) for deck in decks]
    jobs = {}
    for key, deck, folder in zip(keys, decks, folders):
        if key not in GUESSES and key not in jobs:
            jobs[key] = (folder, deck, (lna.NODES,))
    for key, job, text in zip(jobs, jobs.values(), spice.run_all(list(jobs.values()), errors=True)):
        try:
            if isinstance(text, spice.SpiceError):
                raise text
            GUESSES[key] = tuple(lna.node_voltages(job[0] / lna.NODES).items())
        except spice.SpiceError:
            GUESSES[key] = ()
    return [dataclasses.replace(bench, nodes=GUESSES[key]) if GUESSES[key] else bench for bench, key in zip(benches, keys)]


# solved ops by the netlist that fixes them; the gate-loop inductance is a short at DC, so its value is left out
GUESSES = {}


def dc_key(deck):
    """The op deck without its title and its gate-loop inductor, which no op depends on."""
    lines = deck.splitlines()[1:]
    if sum(line.startswith("lgl ") for line in lines) != 1:
        raise ValueError("the bench has not one gate-loop inductor lgl")
    return "\n".join(line for line in lines if not line.startswith("lgl "))


def servo_figures(design, folder):
    """Loop gain and phase margin of the replica and servo loops, start-up at ss, 0 C, 0.585 V, and the clamp probe."""
    bias_design = lna.bias_design(design)
    stack = servo.Stack(ls1=design.ls1, ld1=design.ld1, ld2=design.ld2, cy=design.cy, c1=design.c1, cc=design.cc)
    loops = {}
    jobs = []
    cold = BY_NAME["ss_0_585"]
    cases = [(loop, crossing) for loop in ("replica", "servo") for crossing in (NOMINAL, cold)]
    for loop, crossing in cases:
        for kind in servo.bias.INJECTIONS:
            jobs.append(servo.loop_job(bias_design, crossing, loop, kind, folder / "loop", stack))
    jobs.append(servo.startup_job(bias_design, cold, folder, stack))
    clamps = (BY_NAME["ff_85_715"], BY_NAME["fs_85_715"])
    jobs += [servo.clamp_job(bias_design, crossing, folder / "clamp") for crossing in clamps]
    texts = spice.run_all(jobs)
    for index, case in enumerate(cases):
        frequency, voltage = servo.read_loop(jobs[2 * index][0])
        _, current = servo.read_loop(jobs[2 * index + 1][0])
        loops[case] = servo.margins(frequency, servo.combine(voltage, current)) + (jobs[2 * index][0],)
    startup_folder = jobs[2 * len(cases)][0]
    waves = servo.read_startup(startup_folder)
    settle = {name: servo.settling_time(waves["time"], waves[name]) for name in ("vmid", "id1")}
    clamp = {crossing: servo.read_op(text) for crossing, text in zip(clamps, texts[2 * len(cases) + 1:])}
    return {"loops": loops, "startup": (settle, startup_folder, waves, cold), "clamp": clamp}


LIMITS = {"s21": 7.0, "s11": -8.0, "nf": 6.0, "idd": 2.5, "mu": 1.0, "ibody": 2e-6}


def failed(result):
    return "error" in result


def runs_of(design, crossing, results, loops):
    """The runs of one crossing at 0 nH and at each gate-loop inductance, keyed by henry."""
    return {0.0: results[design, crossing], **{gate: loops[design, crossing, gate] for gate in GATE_LOOPS}}


def gate_loop_mu(design, crossing, results, loops):
    """Least mu over the gate-loop sweep; a sweep run without an operating point gives minus infinity."""
    return min(-np.inf if failed(run) else run["mu_min"] for run in runs_of(design, crossing, results, loops).values())


def body_current(result):
    name, amps, ok = budget.worst_body({"M1": result["op"]["ibody1"], "M2": result["op"]["ibody2"]})
    return name, amps, ok


def gate_loops(design, crossings, folder, guesses, name, noise=True):
    """A design's gate-loop sweep: full runs with each gate-loop inductance, keyed (design, crossing, henry)."""
    loops = {}
    for gate in GATE_LOOPS:
        swept = evaluate([design], crossings, folder / "circuit", bias="circuit", gate_loop=gate, solved=guesses, noise=noise, names=[name])
        for key, value in swept.items():
            loops[key + (gate,)] = value
    return loops


def supply(design, folder, devices, name):
    """The operating point at the supply-current row's own supply, at every locked corner and temperature."""
    guesses = lna.solve_bias([design], SUPPLY_CROSSINGS, devices)
    return evaluate([design], SUPPLY_CROSSINGS, folder / "supply", bias="circuit", solved=guesses, names=[name], op_only=True)


def holds_bias(result, design):
    """Every gate and body on its rails and M1 within 5% of its current, the transistor bias still in control."""
    if failed(result) or result["rail_faults"]:
        return False
    return abs(result["op"]["im1"] / design.current - 1) <= servo.CURRENT_TOLERANCE and body_current(result)[2]


def current_scan(design, folder, devices):
    """The stack currents from the design's up, each solved at every result crossing with the transistor bias."""
    designs = [design.replace(current=round(amps, 6)) for amps in np.arange(design.current, RAISE_TOP + 1e-9, RAISE_STEP)]
    guesses = lna.solve_bias(designs, RESULT_CROSSINGS, devices)
    # the scan looks for the current at which the bias gives way, so its failed points are not solved again
    results = evaluate(designs, RESULT_CROSSINGS, folder, bias="circuit", solved=guesses, op_only=True, resolve=False)
    held = {candidate: sum(holds_bias(results[candidate, crossing], candidate) for crossing in RESULT_CROSSINGS) for candidate in designs}
    whole = [candidate for candidate in designs if held[candidate] == len(RESULT_CROSSINGS)]
    best = max(whole, key=lambda candidate: candidate.current) if whole else design
    return best, [(candidate, held[candidate]) for candidate in designs]


def swept_cost(design, results, loops):
    """The search's cost on the per-finger runs of every crossing and gate-loop inductance."""
    chunk = []
    for crossing in RESULT_CROSSINGS:
        for run in runs_of(design, crossing, results, loops).values():
            if failed(run):
                return network.score([None])
            chunk.append(dict(run, mu_loop_min=run["mu_min"]))
    return network.score(chunk)


def run(runs):
    """The stage and network study: searches, full runs of the attempts, the replica, stability, noise and bias figures."""
    folder = runs / "lna"
    devices = runs / "devices"
    start = PORTED.replace(ld1=5e-9, ld2=2e-9, cin=5e-12)
    solved = bias_grid(start, devices)
    retune_solved = bias_grid(start, devices, RETUNE_CROSSINGS)
    found = searches(start, solved, retune_solved, folder / "search")
    # sizes.toml holds values to 1 pH, 1 fF and 0.1 ohm, and every later run simulates what it holds
    sides = {}
    searched = {}
    for name in SEEDS:
        placed, sides[name] = place_bottom_plates(found[name][1], solved, folder / f"impedance_{name}")
        searched[name] = sizes.rounded(placed)
    attempts = [
        Attempt("ported", "Table 1 inductances and the device study's devices at 0.8 mA", PORTED),
        Attempt("network", "network search over four output networks, stack current and CS width", searched["network"]),
        Attempt("noise", "noise-first search from the network design, the largest NF over tt and ss, 85 C as the cost", searched["noise"]),
        Attempt("retune", "retune from the noise-first design with C1 and Cin free, S11 and mu at 0 and 0.5 nH at four locked crossings in the cost",
                searched["retune"]),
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

    # the current replica is sized against mismatch on the picked network
    sized = replica.size(picked.design, LOCKED, runs / "replica")
    chosen = picked.design.replace(replica_ratio=sized["ratio"])
    attempts.append(Attempt("replica", f"the {picked.name} design with M1's current replica at 1/{chosen.replica_ratio}, "
                                       "sized by forced offset against 3 sigma of mismatch", chosen))
    guesses.update(lna.solve_bias([chosen], RESULT_CROSSINGS, devices))
    results.update(evaluate([chosen], RESULT_CROSSINGS, folder / "circuit", bias="circuit", solved=guesses, names=["chosen"]))
    loops.update(gate_loops(chosen, RESULT_CROSSINGS, folder, guesses, "chosen"))
    supplies = supply(chosen, folder, devices, "chosen")

    raised, scan = current_scan(chosen, folder / "current", devices)
    if raised == chosen:
        title = f"the chosen design at {raised.current * 1e3:.2f} mA, because no higher current holds its transistor bias at every crossing"
    else:
        title = f"the chosen design at {raised.current * 1e3:.2f} mA, the largest current whose transistor bias holds at every crossing"
    attempts.append(Attempt("current", title, raised))
    ideal = chosen.replace(ideal_mim=True)
    guesses.update(lna.solve_bias([raised, ideal], RESULT_CROSSINGS, devices))
    results.update(evaluate([raised], RESULT_CROSSINGS, folder / "circuit", bias="circuit", solved=guesses, names=["current"]))
    ideal_caps = evaluate([ideal], (NOMINAL,), folder / "ideal_mim", bias="circuit", solved=guesses, noise=False)
    check = evaluate([chosen], (HOT,), folder / "noise_check", bias="circuit", solved=guesses, noiseless=True)[chosen, HOT]
    bound = ceiling.bound(chosen, results[chosen, HOT], runs / "ceiling", HOT)
    try:
        figures = servo_figures(chosen, folder / "bias")
    except (spice.SpiceError, ValueError) as error:
        figures = {"error": str(error)}
    ramps = startup.ramps_at(chosen, RAMP_CROSSINGS, runs / "startup" / "ramps")
    path = start_path(chosen, guesses, folder, devices, runs / "startup" / "ramps_start_path")
    return {
        "start": start, "solved": solved, "searches": found, "attempts": attempts, "chosen": chosen, "picked": picked.name,
        "costs": costs, "scan": scan, "results": results, "loops": loops, "ideal_caps": ideal_caps, "noise_check": check,
        "bias": figures, "sides": sides[picked.name], "ceiling": bound, "replica": sized, "supply": supplies,
        "ramps": ramps, "resolved": list(RESOLVED), "start_path": path,
    }


def start_path(design, guesses, folder, devices, ramp_folder):
    """The design with the bias block's start-up path: its ramps, and its op at every result crossing."""
    path = design.replace(start_units=1)
    before = len(RESOLVED)
    guesses.update(lna.solve_bias([path], RESULT_CROSSINGS, devices))
    ops = evaluate([path], RESULT_CROSSINGS, folder / "start_path", bias="circuit", solved=guesses, names=["start_path"], op_only=True)
    resolved = RESOLVED[before:]
    del RESOLVED[before:]
    return {"design": path, "ops": ops, "resolved": resolved, "ramps": startup.ramps_at(path, RAMP_CROSSINGS, ramp_folder)}


def unmet(design, results, loops, supplies=None):
    """Binding rows missed at some crossing and gate-loop inductance: {row: [(label, figure)]}."""
    missed = {}

    def miss(row, label, value):
        missed.setdefault(row, []).append((label, value))

    for crossing in RESULT_CROSSINGS:
        for henry, result in runs_of(design, crossing, results, loops).items():
            label = f"{crossing.label}, {henry * 1e9:g} nH"
            if failed(result):
                for row in ("s21", "s11", "nf", "mu", "ibody"):
                    miss(row, label, np.nan)
                continue
            if result["s21_min_db"] < LIMITS["s21"]:
                miss("s21", label, result["s21_min_db"])
            if result["s11_max_db"] > LIMITS["s11"]:
                miss("s11", label, result["s11_max_db"])
            if result["nf_max_db"] > LIMITS["nf"]:
                miss("nf", label, result["nf_max_db"])
            if result["mu_min"] <= LIMITS["mu"]:
                miss("mu", label, result["mu_min"])
            if not body_current(result)[2]:
                miss("ibody", label, body_current(result)[1])
            if result["rail_faults"]:
                miss("rails", label, len(result["rail_faults"]))
    for (_, crossing), result in (supplies or {}).items():
        if failed(result):
            miss("idd", crossing.label, np.nan)
            continue
        if result["idd_ma"] > LIMITS["idd"]:
            miss("idd", crossing.label, result["idd_ma"])
        if result["rail_faults"]:
            miss("rails", crossing.label, len(result["rail_faults"]))
    return missed
