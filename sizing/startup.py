import re
from pathlib import Path

import numpy as np

from . import bias, lna, servo, spice

# start-up of a re-solve: vdd over 10 us, then ibias over the next 10 us, then settling to 300 us
SUPPLY_RAMP_S = servo.RAMP_S
REFERENCE_RAMP_S = servo.RAMP_S
# on the full bench at ss, 0 C, 0.585 V, M1 turns on some 70 us after ibias is in place and has settled by 140 us
STARTUP_S = 300e-6
STARTUP_STEP = 100e-9
SETTLE_WINDOW_S = 100e-6
# over the last 100 us every net within 1 mV and M1 within 0.1% of the design current
SETTLE_VOLTS = 1e-3
SETTLE_CURRENT = 1e-3
# the start-up transient is solved with KLU: on the search bench at ss, 0 C, 0.54 V its first 20 us took 50.9 s
# with Sparse 1.3, the default of ngspice 45 here, 41 s of it in factoring, and 5.8 s with KLU, with every saved
# value within 4.3 uV and 11 nA of Sparse's; the op and the small-signal runs of the re-solve keep Sparse 1.3
STARTUP_SOLVER = ".options klu"

# slow ramps, vdd up and down over RAMP_S each with a hold between, and again at half the rate
# 5 ms is some 200 times the 23 us that the bias loops take to settle after the study's start-up ramp
RAMP_S = 5e-3
RATE_FACTOR = 2
RAMP_STEPS = 2000
# a 10 us step stopped a 20 ms ramp at the fold with a time step too small, so the step is capped
RAMP_STEP_MAX = 5e-6
HOLD_SHARE = 0.2
# ibias starts a tenth of the ramp time after vdd starts and is complete at a fifth, so it arrives with vdd
# at 10% and is in place at 20% of its top; the way down mirrors it
REFERENCE_START = 0.1
REFERENCE_FULL = 0.2
WINDOW = (0.9, 1.0)
SAMPLES = 21

# a second state: up and down differ by more than 1% of the design current in M1 or by more than 10 mV on a node
CURRENT_TOLERANCE = 0.01
NODE_TOLERANCE = 10e-3

# the ideal reference of bias.mirror, which the ramps replace
REFERENCE = "10u"

# bench names of the operating point and the nets that carry them
OP_NETS = {"g1": "xdut.g1", "g2": "lg2_b", "b1": "xdut.b1", "b2": "xdut.b2", "vb1": "xdut.vb1", "vb2": "xdut.vb2",
           "s1": "ls1", "d1": "ld1_a", "mid": "ld1_b", "d2": "ld2_a"}
RAMP_NETS = {name: OP_NETS[name] for name in ("g1", "g2", "mid", "b1", "b2")}
RAMP_COLUMNS = ("time", "supply", "im1", *RAMP_NETS)

# where each subcircuit's inner nets sit in the bench
PREFIXES = {"lna_cgcs": "xdut.", "lna_bias": "xdut.xbias."}
TWO_TERMINAL = re.compile(r"^[rlcvi]", re.IGNORECASE)


def run_name(path):
    return str(path).rsplit("build/", 1)[-1]


def netlist(bench):
    """The bench's netlist without its control block and its op guesses."""
    if bench.bias != "circuit":
        raise ValueError("a start-up needs the transistor bias")
    head = lna.deck(bench).split("\n.control\n")
    if len(head) != 2:
        raise ValueError("the bench deck has no single control block")
    return [line for line in head[0].splitlines() if not line.lower().startswith(".nodeset")]


def replace_line(lines, old, new):
    found = [index for index, line in enumerate(lines) if line == old]
    if len(found) != 1:
        raise ValueError(f"the bench deck holds {len(found)} lines '{old}'")
    lines = list(lines)
    lines[found[0]] = new
    return lines


def supply_line(bench):
    return f"vdd vdd 0 {bench.crossing.vdd:g}"


def reference_line(reference):
    return bias.mirror("ibias", reference)[0]


def driven(bench, supply, reference):
    """The netlist with the dc supply and the ideal reference replaced by PWL sources."""
    lines = netlist(bench)
    if reference_line(f"dc {REFERENCE}") not in lines:
        raise ValueError(f"the bench's reference is not dc {REFERENCE}")
    lines = replace_line(lines, supply_line(bench), f"vdd vdd 0 pwl({supply})")
    return replace_line(lines, reference_line(f"dc {REFERENCE}"), reference_line(f"pwl({reference})"))


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def nets(lines):
    """Every net of the bench by its flat name, in the order met; the first line is the deck's title."""
    found = []
    ports = {}
    scope = None
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            scope = tokens[1]
            ports[scope] = set(tokens[2:])
            continue
        if keyword == ".ends":
            scope = None
            continue
        if keyword.startswith("+"):
            raise ValueError("a continued instance line, whose nets the net list would miss")
        if keyword.startswith("."):
            continue
        if keyword.startswith("x"):
            terminals = [token for token in tokens[1:] if "=" not in token][:-1]
        elif TWO_TERMINAL.match(keyword):
            terminals = tokens[1:3]
        else:
            raise ValueError(f"an instance the net list does not know: {tokens[0]}")
        for net in terminals:
            if scope is None:
                name = net
            elif scope in PREFIXES and net not in ports[scope]:
                name = PREFIXES[scope] + net
            else:
                continue
            if name != "0" and name not in found:
                found.append(name)
    for name in PREFIXES:
        if name not in ports:
            raise ValueError(f"the bench deck has no subcircuit {name}")
    return found


# start-up transient

def startup_deck(bench):
    vdd = bench.crossing.vdd
    top = SUPPLY_RAMP_S
    full = SUPPLY_RAMP_S + REFERENCE_RAMP_S
    lines = driven(bench, pwl([(0, 0), (top, vdd)]), pwl([(0, 0), (top, 0)]) + f" {full:.6g} {REFERENCE}")
    watched = nets(lines)
    columns = " ".join(f"v({name})" for name in watched)
    lines += [
        STARTUP_SOLVER,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STARTUP_STEP:g} {STARTUP_S:g} {STARTUP_S - SETTLE_WINDOW_S:g}",
        "let im1 = i(v.xdut.vm1)",
        "let idd = -i(vdd)",
        f"wrdata startup.txt im1 idd {columns}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", watched


def read_startup(folder, watched):
    """The saved end of a start-up transient: {column: samples}, nets by their flat name."""
    path = Path(folder) / "startup.txt"
    expected = ["time", "im1", "idd", *(f"v({name})" for name in watched)]
    names, data = spice.table(path, len(expected))
    if names != expected:
        raise spice.SpiceError(f"{path}: columns {names[:4]} and on, expected {expected[:4]} and on")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise spice.SpiceError(f"{path}: time does not rise")
    if abs(time[-1] - STARTUP_S) > 1e-3 * STARTUP_S or time[0] > STARTUP_S - 0.9 * SETTLE_WINDOW_S:
        raise spice.SpiceError(f"{path}: the transient covers {time[0]:g} to {time[-1]:g} s")
    wave = {"time": time, "im1": data[:, 1], "idd": data[:, 2]}
    wave.update({name: data[:, 3 + index] for index, name in enumerate(watched)})
    return wave


def drift(wave, current):
    """Spread over the saved window of every net and of M1's current, and whether it is within the settling band."""
    volts = {name: float(np.ptp(values)) for name, values in wave.items() if name not in ("time", "im1", "idd")}
    worst = max(volts, key=volts.get)
    amps = float(np.ptp(wave["im1"]))
    held = volts[worst] <= SETTLE_VOLTS and amps <= SETTLE_CURRENT * current
    return {"net": worst, "volts": volts[worst], "amps": amps, "settled": held}


# re-solve from the end of the transient

def nodeset_lines(values):
    pairs = [f"v({name})={volts:.6f}" for name, volts in values.items()]
    return [".nodeset " + " ".join(pairs[:6])] + ["+ " + " ".join(pairs[start:start + 6]) for start in range(6, len(pairs), 6)]


def resolve_deck(bench, values):
    """The full bench deck with the start-up's end values as op guesses in place of its own."""
    text = lna.deck(bench)
    lines = [line for line in text.splitlines() if not line.lower().startswith(".nodeset")]
    index = lines.index(supply_line(bench))
    lines[index:index] = nodeset_lines(values)
    return "\n".join(lines) + "\n"


def outputs(bench):
    return lna.OUTPUTS if bench.noise else lna.QUIET_OUTPUTS


def bench_result(bench, folder, text):
    """A bench run read as attempts.evaluate reads it, with its run folder and rail faults; a failure gives its error."""
    if isinstance(text, spice.SpiceError):
        return {"run": folder, "error": str(text).split(": ", 1)[-1]}
    try:
        result = lna.read(folder, text, bench.noiseless_source, bench.noise)
        result["rail_faults"] = lna.rail_faults(result["op"], bench.crossing.vdd)
    except (spice.SpiceError, ValueError) as error:
        return {"run": folder, "error": str(error)}
    result["run"] = folder
    return result


def disagreement(op, end, current):
    """Where the re-solved op lies off the transient's end by more than the tolerances."""
    found = []
    for name, net in OP_NETS.items():
        if abs(op[name] - end[net]) > NODE_TOLERANCE:
            found.append(f"{name} is {(op[name] - end[net]) * 1e3:+.1f} mV from the start-up's end")
    if abs(op["im1"] - end["im1"]) > CURRENT_TOLERANCE * current:
        found.append(f"M1 is {(op['im1'] - end['im1']) * 1e6:+.1f} uA from the start-up's end")
    return found


def judge(bench, first, startup, resolved):
    """The resolve result: the re-solved run with the first run, the start-up's end and why it is unresolved, if it is."""
    why = []
    if "error" in startup:
        why.append(f"start-up: {startup['error']}")
    elif not startup["drift"]["settled"]:
        d = startup["drift"]
        why.append(f"the start-up has not settled: {d['net']} moves {d['volts'] * 1e3:.2f} mV, M1 {d['amps'] * 1e6:.2f} uA")
    if resolved is None:
        resolved = {"run": startup["run"]}
    elif "error" in resolved:
        why.append(f"re-solved op: {resolved['error']}")
    else:
        why += resolved["rail_faults"]
        if "end" in startup:
            why += disagreement(resolved["op"], startup["end"], bench.design.current)
    return dict(resolved, label=bench_label(bench), first=first, startup=startup, why=why, resolved=not why)


def needed(result):
    """A bench result whose op failed or left the rails, which must be solved again."""
    return "error" in result or bool(result["rail_faults"])


def unresolved(result):
    return not result["resolved"]


def resolve_all(cases, folder):
    """Re-solves each (bench, first result) pair; a first result of None runs the bench first.

    Every case comes back, unresolved ones included, in the order given.
    """
    folder = Path(folder)
    places = [folder / bench.key for bench, _ in cases]
    if len(set(places)) != len(places):
        places = [folder / f"{index:02d}_{bench.key}" for index, (bench, _) in enumerate(cases)]

    firsts = [first for _, first in cases]
    missing = [index for index, first in enumerate(firsts) if first is None]
    jobs = [(places[index] / "first", lna.deck(cases[index][0]), outputs(cases[index][0])) for index in missing]
    for index, job, text in zip(missing, jobs, spice.run_all(jobs, errors=True)):
        firsts[index] = bench_result(cases[index][0], job[0], text)

    decks = [startup_deck(bench) for bench, _ in cases]
    jobs = [(place / "startup", deck, ("startup.txt",)) for place, (deck, _) in zip(places, decks)]
    startups = []
    for job, (_, watched), text, (bench, _) in zip(jobs, decks, spice.run_all(jobs, errors=True), cases):
        if isinstance(text, spice.SpiceError):
            startups.append({"run": job[0], "error": str(text).split(": ", 1)[-1]})
            continue
        try:
            wave = read_startup(job[0], watched)
        except spice.SpiceError as error:
            startups.append({"run": job[0], "error": str(error)})
            continue
        end = {name: float(values[-1]) for name, values in wave.items() if name != "time"}
        startups.append({"run": job[0], "end": end, "drift": drift(wave, bench.design.current), "nets": watched})

    ready = [index for index, startup in enumerate(startups) if "end" in startup]
    jobs = []
    for index in ready:
        bench = cases[index][0]
        values = {name: startups[index]["end"][name] for name in startups[index]["nets"]}
        jobs.append((places[index] / "resolved", resolve_deck(bench, values), outputs(bench)))
    resolved = [None] * len(cases)
    for index, job, text in zip(ready, jobs, spice.run_all(jobs, errors=True)):
        resolved[index] = bench_result(cases[index][0], job[0], text)
    return [judge(bench, first, startup, again)
            for (bench, _), first, startup, again in zip(cases, firsts, startups, resolved)]


def resolve(bench, folder, first=None):
    return resolve_all([(bench, first)], folder)[0]


# slow ramps

def ramp_times(ramp_s):
    hold = HOLD_SHARE * ramp_s
    return hold, 2 * ramp_s + hold


def ramp_deck(bench, ramp_s):
    vdd = bench.crossing.vdd
    hold, stop = ramp_times(ramp_s)
    down = ramp_s + hold
    supply = pwl([(0, 0), (ramp_s, vdd), (down, vdd), (stop, 0)])
    reference = (pwl([(0, 0), (REFERENCE_START * ramp_s, 0)]) + f" {REFERENCE_FULL * ramp_s:.6g} {REFERENCE}"
                 + f" {down + (1 - REFERENCE_FULL) * ramp_s:.6g} {REFERENCE} "
                 + pwl([(down + (1 - REFERENCE_START) * ramp_s, 0)]))
    lines = driven(bench, supply, reference)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {min(ramp_s / RAMP_STEPS, RAMP_STEP_MAX):.6g} {stop:.6g}",
        "let supply = v(vdd)",
        "let im1 = i(v.xdut.vm1)",
        *(f"let {name} = v({net})" for name, net in RAMP_NETS.items()),
        f"wrdata ramp.txt {' '.join(RAMP_COLUMNS[1:])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fractions():
    return np.linspace(WINDOW[0], WINDOW[1], SAMPLES)


def read_ramp(folder, vdd, ramp_s):
    """M1's current and the ramp nets at each vdd of the window, on the way up and on the way down."""
    path = Path(folder) / "ramp.txt"
    names, data = spice.table(path, len(RAMP_COLUMNS))
    if tuple(names) != RAMP_COLUMNS:
        raise spice.SpiceError(f"{path}: columns {names}, expected {list(RAMP_COLUMNS)}")
    time = data[:, 0]
    hold, stop = ramp_times(ramp_s)
    if np.any(np.diff(time) <= 0):
        raise spice.SpiceError(f"{path}: time does not rise")
    if time[0] != 0 or abs(time[-1] - stop) > 1e-6 * stop:
        raise spice.SpiceError(f"{path}: the transient covers {time[0]:g} to {time[-1]:g} s, not 0 to {stop:g} s")
    share = fractions()
    times = {"up": share * ramp_s, "down": ramp_s + hold + (1 - share) * ramp_s}
    samples = {}
    for way, when in times.items():
        supply = np.interp(when, time, data[:, 1])
        if np.max(np.abs(supply - share * vdd)) > 1e-4 * vdd:
            raise spice.SpiceError(f"{path}: vdd on the way {way} is not where the ramp puts it")
        samples[way] = {name: np.interp(when, time, data[:, index]) for index, name in enumerate(RAMP_COLUMNS) if index > 1}
    return samples


def compare(first, second, current_limit, node_limit=NODE_TOLERANCE, keep=None):
    """Largest difference of M1's current and of any ramp net between two sample sets, at the same vdd points.

    Returns the current difference with its point, the node difference with its net and point, whether either exceeds
    its limit and the first and last point where one does. keep, a mask over the points, leaves the others out. A set
    with a missing net, a length mismatch or a value that is not a number fails, and so does a mask that keeps nothing.
    """
    names = ("im1", *RAMP_NETS)
    for samples in (first, second):
        missing = [name for name in names if name not in samples]
        if missing:
            raise ValueError(f"the samples miss {missing}")
    count = len(first["im1"])
    points = np.arange(count) if keep is None else np.nonzero(np.asarray(keep, dtype=bool))[0]
    if count == 0 or points.size == 0 or (keep is not None and len(keep) != count):
        raise ValueError("no sample point to compare")
    current = (0.0, None)
    node = (0.0, None, None)
    outside = np.zeros(points.size, dtype=bool)
    for name in names:
        a = np.asarray(first[name], dtype=float)
        b = np.asarray(second[name], dtype=float)
        if a.size != count or b.size != count:
            raise ValueError(f"{name}: the sample sets differ in length")
        if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
            raise ValueError(f"{name}: a sample is not a number")
        gaps = np.abs(a - b)[points]
        index = int(np.argmax(gaps))
        if name == "im1":
            current = (float(gaps[index]), int(points[index]))
            outside |= gaps > current_limit
        else:
            if gaps[index] > node[0] or node[1] is None:
                node = (float(gaps[index]), name, int(points[index]))
            outside |= gaps > node_limit
    past = points[outside]
    span = (int(past[0]), int(past[-1])) if past.size else None
    return {"current": current, "node": node, "exceeded": bool(past.size), "span": span}


def worse(first, second):
    """The worse of two comparisons: exceeded before within, then the larger current, then the larger node difference."""
    rank = lambda found: (found["exceeded"], found["current"][0], found["node"][0])
    return second if rank(second) > rank(first) else first


def ramps_at(design, crossings, folder):
    """Slow up and down ramps of vdd on the full bench at each crossing, at RAMP_S and at RATE_FACTOR times it."""
    folder = Path(folder)
    rates = (RAMP_S, RATE_FACTOR * RAMP_S)
    cases = [(crossing, ramp_s) for crossing in crossings for ramp_s in rates]
    jobs = []
    for crossing, ramp_s in cases:
        bench = lna.Bench(design, crossing, bias="circuit", gate_loop=0.0, noise=False)
        jobs.append((folder / f"{crossing.name}_{ramp_s * 1e6:.0f}us", ramp_deck(bench, ramp_s), ("ramp.txt",)))
    texts = spice.run_all(jobs, errors=True)
    limit = CURRENT_TOLERANCE * design.current
    results = []
    for position, crossing in enumerate(crossings):
        runs = {ramp_s: jobs[len(rates) * position + offset][0] for offset, ramp_s in enumerate(rates)}
        found = {"crossing": crossing, "runs": runs, "samples": {}, "hysteresis": {}, "current_limit": limit}
        try:
            for offset, ramp_s in enumerate(rates):
                job = jobs[len(rates) * position + offset]
                text = texts[len(rates) * position + offset]
                if isinstance(text, spice.SpiceError):
                    raise text
                samples = read_ramp(job[0], crossing.vdd, ramp_s)
                found["samples"][ramp_s] = samples
                found["hysteresis"][ramp_s] = compare(samples["up"], samples["down"], limit)
            found["second_state"] = any(item["exceeded"] for item in found["hysteresis"].values())
            # the rate is judged where up and down agree, because the jump off a fold moves with the rate
            keep = np.ones(SAMPLES, dtype=bool)
            for item in found["hysteresis"].values():
                if item["span"]:
                    keep[item["span"][0]:item["span"][1] + 1] = False
            found["rate"] = None
            if keep.any():
                fast, slow = (found["samples"][ramp_s] for ramp_s in rates)
                found["rate"] = worse(compare(fast["up"], slow["up"], limit, keep=keep),
                                      compare(fast["down"], slow["down"], limit, keep=keep))
            found["quasi_static"] = found["rate"] is not None and not found["rate"]["exceeded"]
        except (spice.SpiceError, ValueError) as error:
            found["error"] = str(error)
        results.append(found)
    return results


def ramps(design, crossing, folder):
    return ramps_at(design, (crossing,), folder)[0]


def ramp_failed(result):
    """A ramp that did not run, is not quasi-static or shows a second state."""
    return "error" in result or not result["quasi_static"] or result["second_state"]


# doc/sizing.md

def bench_label(bench):
    label = bench.crossing.label
    if bench.seed is not None:
        label += f", seed {bench.seed}"
    if bench.offset is not None:
        label += f", replica offset {bench.offset * 1e3:+.1f} mV"
    return label


def first_text(first):
    if "error" in first:
        return f"no operating point ({first['error']})"
    return ", ".join(first["rail_faults"]) or "on the rails"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def ramp_rows(results):
    rows = []
    share = fractions()
    for result in results:
        label = result["crossing"].label
        vdd = result["crossing"].vdd
        if "error" in result:
            runs = ", ".join(run_name(path) for path in result["runs"].values())
            rows.append([label, "", f"**ramp failed: {result['error']}**", "", "", "", "**unknown, no run**", runs])
            continue
        rate = result["rate"]
        for ramp_s, found in result["hysteresis"].items():
            amps, at = found["current"]
            volts, net, where = found["node"]
            if found["exceeded"]:
                low, high = found["span"]
                span = f"{share[low] * vdd:.4f} to {share[high] * vdd:.4f}"
            else:
                span = "none"
            state = "**yes**" if found["exceeded"] else "no"
            if not result["quasi_static"]:
                state = "**yes, not quasi-static**" if found["exceeded"] else "**unknown, not quasi-static**"
            rows.append([
                label, f"{ramp_s * 1e3:g}",
                f"{amps * 1e6:.2f} at {share[at] * vdd:.4f} V",
                f"{volts * 1e3:.2f} ({net} at {share[where] * vdd:.4f} V)",
                span,
                (f"{rate['current'][0] * 1e6:.2f} uA, {rate['node'][0] * 1e3:.2f} mV ({rate['node'][1]})" if rate
                 else "**no point outside the span**"),
                state, run_name(result["runs"][ramp_s]),
            ])
    return rows


def resolve_rows(resolved):
    rows = []
    for result in resolved:
        bench_run = result["first"]["run"]
        if result["resolved"]:
            again = f"M1 {result['op']['im1'] * 1e3:.4f} mA, on the rails"
        elif "op" in result:
            again = f"M1 {result['op']['im1'] * 1e3:.4f} mA, " + "; ".join(result["why"])
        else:
            again = "; ".join(result["why"])
        end = result["startup"].get("end")
        rows.append([
            result["label"],
            first_text(result["first"]),
            f"{end['im1'] * 1e3:.4f}" if end else "none",
            again,
            "yes" if result["resolved"] else "**no**",
            f"{run_name(bench_run)}, {run_name(Path(result['startup']['run']).parent)}",
        ])
    return rows


def section(ramp_results, resolved=()):
    """Lines of doc/sizing.md on the start-up and second states, from ramps_at and resolve_all results."""
    lines = ["### Start-up and second states", ""]
    lines.append(
        f"A second bias state is looked for with slow ramps of vdd on the full bench (transistor bias, 0 nH). vdd rises "
        f"from 0 to the crossing's supply in {RAMP_S * 1e3:g} ms, is held for {HOLD_SHARE * RAMP_S * 1e3:g} ms and falls "
        f"to 0 in {RAMP_S * 1e3:g} ms. ibias starts to rise when vdd reaches {REFERENCE_START:.0%} of its top and is in "
        f"place at {REFERENCE_FULL:.0%}, and on the way down it falls between the same two points. M1's current and g1, g2, mid, "
        f"b1 and b2 are compared at {SAMPLES} values of vdd from {WINDOW[0]:g} to {WINDOW[1]:g} of the supply. A "
        f"difference of more than {CURRENT_TOLERANCE:.0%} of the design current in M1 or more than "
        f"{NODE_TOLERANCE * 1e3:g} mV on a net is a second state. The ramps are run again at half the rate. Where up "
        f"and down agree at both rates, a change beyond the same limits means that the ramp is not quasi-static and that "
        f"the absence of a second state is unknown. Inside the span where they differ, the jump off the fold moves with "
        f"the rate, so that span is left out of the rate check."
    )
    lines.append("")
    header = ["crossing", "ramp (ms)", "M1 up/down (uA)", "largest node up/down (mV)", "up and down differ (V)",
              "change at half the rate", "second state", "run"]
    lines += table(header, ramp_rows(ramp_results))
    lines.append("")
    lines.append(
        f"An operating point that fails or leaves the rails is solved again. A start-up transient of the same deck "
        f"ramps vdd in {SUPPLY_RAMP_S * 1e6:g} us, then ibias in {REFERENCE_RAMP_S * 1e6:g} us, and runs to "
        f"{STARTUP_S * 1e6:g} us, solved with KLU (the op and the small-signal runs keep ngspice's default Sparse 1.3). "
        f"Its end values are the op guesses of every net of the bench. The point is resolved "
        f"when the transient has settled (every net within {SETTLE_VOLTS * 1e3:g} mV and M1 within "
        f"{SETTLE_CURRENT:.1%} of the design current over its last {SETTLE_WINDOW_S * 1e6:g} us), the new op holds the "
        f"rails and it lies within the ramp limits of the transient's end. An unresolved point is a failure of its bench."
    )
    lines.append("")
    if resolved:
        header = ["bench", "first result", "start-up end, M1 (mA)", "re-solved", "resolved", "runs"]
        lines += table(header, resolve_rows(resolved))
    else:
        lines.append("No operating point was solved again.")
    lines.append("")
    return lines
