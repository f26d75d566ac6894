import math
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import attempts, bias, budget, lna, resistor, spice, twoport
from .device import Crossing

# candidate ratios of M1 to its current replica, in order of rising supply current
RATIOS = (100, 50, 20, 10, 5)

SPREAD_CROSSINGS = (
    Crossing("tt_27_650", "tt", 27, 0.65, "typ", "typ", "tt"),
    Crossing("ss_fastpassives_0_585", "ss", 0, 0.585, "bcs", "bcs", "ss_fastpassives"),
    Crossing("ff_0_715", "ff", 0, 0.715, "bcs", "bcs", "ff"),
)
SEEDS = tuple(range(1, 61))
# nodes that a true operating point keeps between the supply rails
BOUNDED = ("g1", "g2", "b1", "b2", "vb1", "vb2")
SIGMAS = 3.0

GATE_LOOPS = (0.0, 0.25e-9, 0.5e-9)
# forced replica offsets in volts, about 1.2% of M1's current per mV
STEPS = (2e-3, 4e-3, 8e-3, 16e-3, 32e-3)
OFFSETS = (0.0,) + STEPS + tuple(-step for step in STEPS)

# the held rows, with their limits in attempts.LIMITS
ROWS = ("s11", "mu", "idd", "ibody", "rails")
SIDES = ("plus", "minus")

DONE = "done.txt"


# candidates

def candidates(design, ratios=RATIOS):
    """(ratio, reason) for each ratio; reason is None where the replica can be drawn at that ratio."""
    found = []
    for ratio in ratios:
        trial = lna.bias_design(design.replace(replica_ratio=ratio))
        try:
            trial.replica_fingers
            trial.units(trial.replica_current)
        except ValueError as error:
            found.append((ratio, str(error)))
            continue
        found.append((ratio, None))
    return found


def area(design):
    """Gate area of the replica and of its PMOS source, and the body area of its rppd source resistor, in um2."""
    trial = lna.bias_design(design)
    replica = trial.replica_fingers * trial.finger_width * trial.length
    width, length = trial.pmos_unit
    source = trial.units(trial.replica_current) * width * length
    strip = resistor.width("rppd", trial.replica_source, bias.STRIP_WIDTH)
    strip_area = strip * resistor.length("rppd", trial.replica_source, strip)
    return {"replica": replica, "source": source, "resistor": strip_area, "total": replica + source + strip_area}


def supply_current(design):
    """Stack and replica current drawn from vdd by the block's main branches, for ordering the candidates."""
    return design.current + design.current / design.replica_ratio


# mismatch spread

def spread(design, crossings, seeds, folder, guesses=None):
    """M1's current error over mismatch samples, op runs only, with an unforced nominal run at each crossing.

    A sample without an operating point, or with a node beyond the supply rails (a body below ground, which only a
    false op gives), is kept as unresolved and counted, never dropped. A gate inside the rails but within 0.05 V of one
    stays in the spread, because that is what a large M1 error does, and is listed.
    """
    folder = Path(folder)
    if guesses is None:
        guesses = lna.solve_bias([design], crossings, folder / "devices")[design]
    jobs, keys = [], []
    for crossing in crossings:
        for seed in (None,) + tuple(seeds):
            bench = lna.Bench(design, crossing, bias="circuit", seed=seed, solved=guesses[crossing])
            jobs.append((folder / bench.key, lna.op_deck(bench), ()))
            keys.append((crossing, seed))
    texts = spice.run_all(jobs, errors=True)

    found = {}
    for crossing in crossings:
        found[crossing] = {"errors": {}, "unresolved": {}, "off_rails": {}, "nominal": None, "nominal_op": None, "runs": []}
    for (crossing, seed), job, text in zip(keys, jobs, texts):
        entry = found[crossing]
        entry["runs"].append(job[0])
        error, op, reason = sample_error(text, design, crossing)
        if seed is None:
            if reason:
                raise spice.SpiceError(f"{job[0]}: the unforced run has {reason}")
            entry["nominal"], entry["nominal_op"] = error, op
            continue
        if reason:
            entry["unresolved"][seed] = reason
            continue
        entry["errors"][seed] = error
        if op["rail_faults"]:
            entry["off_rails"][seed] = op["rail_faults"]
    return summarize(found)


def sample_error(text, design, crossing):
    """M1 error, op values and the reason a sample is unresolved (None where it has an operating point)."""
    if isinstance(text, spice.SpiceError):
        return math.nan, None, f"no operating point ({str(text).split(': ', 1)[-1]})"
    values = lna.read_op(text, crossing.vdd)
    error = values["op"]["im1"] / design.current - 1
    beyond = [f"{name} at {values['op'][name]:.4f} V" for name in BOUNDED
              if not -bias.RAIL_SLACK <= values["op"][name] <= crossing.vdd + bias.RAIL_SLACK]
    if beyond:
        return error, values, "beyond the supply rails: " + ", ".join(beyond)
    return error, values, None


def summarize(found):
    """Mean and sigma per crossing, the largest sigma, and the samples' mean less the nominal error on each side."""
    for entry in found.values():
        errors = list(entry["errors"].values())
        entry["mean"] = statistics.fmean(errors) if errors else math.nan
        entry["sigma"] = statistics.stdev(errors) if len(errors) > 1 else math.nan
        entry["shift"] = entry["mean"] - entry["nominal"] if entry["nominal"] is not None else math.nan
    entries = list(found.values())
    sigmas = [entry["sigma"] for entry in entries]
    shifts = [entry["shift"] for entry in entries]
    # a crossing without a figure makes the whole spread unusable
    usable = all(math.isfinite(value) for value in sigmas + shifts)
    return {
        "crossings": found,
        "sigma": max(sigmas) if usable else math.nan,
        "shift_plus": max(shifts) if usable else math.nan,
        "shift_minus": min(shifts) if usable else math.nan,
        "unresolved": sum(len(entry["unresolved"]) for entry in entries),
        "off_rails": sum(len(entry["off_rails"]) for entry in entries),
        "samples": sum(len(entry["errors"]) + len(entry["unresolved"]) for entry in entries),
    }


# forced offset sweep

def file_stem(index, loop_index=None):
    return f"p{index:02d}" if loop_index is None else f"p{index:02d}_l{loop_index}"


def op_lines(bench_text):
    """The deck's op value lets, from its op to its op print."""
    lines = bench_text.splitlines()
    marker = f"print {' '.join(lna.OP_NAMES)}"
    if lines.count("op") != 1 or lines.count(marker) != 1:
        raise ValueError("the bench's op and op print are not where the sweep takes its op values from")
    return lines[lines.index("op") + 1:lines.index(marker)]


def sweep_head(bench_text, nodes):
    """The bench's netlist up to its control block, with the nodesets of every node where a solved op gives them."""
    head = bench_text.split(".control\n")[0]
    for needed in ("lgl c1_ret 0 ", "vrepos g1 grep", "vp1 p1 0 dc 0 ac 1", "vp2 p2 0 dc 0 ac 0"):
        if needed not in head:
            raise ValueError(f"the bench has no {needed.strip()!r}, which the sweep alters")
    if not nodes:
        return head
    kept = [line for line in head.splitlines() if not line.startswith(".nodeset")]
    pairs = [f"v({name})={volts:.7g}" for name, volts in nodes.items()]
    kept += [".nodeset " + " ".join(pairs[start:start + 16]) for start in range(0, len(pairs), 16)]
    return "\n".join(kept) + "\n"


def sweep_control(bench_text, gate_loops, offsets):
    """Control block: at each offset an op and its values, then both drives at each gate-loop inductance."""
    sweep = f"ac lin {lna.AC_POINTS} {lna.AC_START:g} {lna.AC_STOP:g}"
    lets = op_lines(bench_text)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, volts in enumerate(offsets):
        # every analysis starts from an empty plot list, so that a failed one leaves no stale vectors to write
        lines += ["destroy all", f"alter v.xdut.xbias.vrepos dc = {volts:.6g}", "op", *lets,
                  f"print {' '.join(lna.OP_NAMES)} > {file_stem(index)}_op.txt"]
        for loop_index, henry in enumerate(gate_loops):
            stem = file_stem(index, loop_index)
            lines += [f"alter lgl = {max(henry, 1e-15):.6g}",
                      "destroy all", "alter vp1 ac = 1", "alter vp2 ac = 0", sweep,
                      f"wrdata {stem}_drive1.txt v(rfin) v(rfout)",
                      "destroy all", "alter vp1 ac = 0", "alter vp2 ac = 1", sweep,
                      f"wrdata {stem}_drive2.txt v(rfin) v(rfout)"]
    lines += [f"echo finished > {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(design, crossings, gate_loops, offsets, folder, guesses=None):
    """Forced replica offsets: one run per crossing over every offset and gate-loop inductance; returns the points.

    Each run starts from the nodesets of every node at the crossing's unforced op, which cuts an op from about 800
    Newton iterations to about 10. The unforced point of the sweep is compared with that op to catch a second state.
    A crossing whose unforced op fails is not swept: its zero point would be the same failed op, which breaks every
    row at zero on both sides whatever the forced points give, and each failed op costs minutes of ngspice's
    fallbacks. Its points are all failed.
    """
    folder = Path(folder)
    if 0.0 not in offsets:
        raise ValueError("the offsets must hold the unforced point 0")
    if guesses is None:
        guesses = lna.solve_bias([design], crossings, folder / "devices")[design]
    benches = [lna.Bench(design, crossing, bias="circuit", offset=0.0, solved=guesses[crossing], noise=False) for crossing in crossings]
    starts = [(folder / bench.key / "start", lna.guess_deck(bench), (lna.NODES,)) for bench in benches]
    started = spice.run_all(starts, errors=True)

    jobs = []
    notes = []
    points = []
    swept = []
    for bench, start, text in zip(benches, starts, started):
        if not isinstance(text, spice.SpiceError):
            beyond = sample_error(text, design, bench.crossing)[2]
            text = spice.SpiceError(f"{start[0]}: {beyond}") if beyond else text
        if isinstance(text, spice.SpiceError):
            notes.append(f"{bench.crossing.label}: no unforced operating point ({str(text).split(': ', 1)[-1]}), "
                         f"so every row breaks at zero ({run_path(start[0])})")
            points += [{"crossing": bench.crossing, "gate_loop": henry, "offset": volts, "run": start[0], "failed": True}
                       for volts in offsets for henry in gate_loops]
            continue
        full = lna.deck(bench)
        head = sweep_head(full, lna.node_voltages(start[0] / lna.NODES))
        jobs.append((folder / bench.key / "sweep", head + sweep_control(full, gate_loops, offsets), ()))
        swept.append((bench, text))
    texts = spice.run_all(jobs, errors=True)

    for (bench, start), text, job in zip(swept, texts, jobs):
        found = read_sweep(job[0], design, bench.crossing, gate_loops, offsets, text)
        zero = [point for point in found if point["offset"] == 0.0 and not point["failed"]]
        if zero:
            unforced = spice.printed(start, lna.OP_NAMES)["im1"]
            if abs(zero[0]["im1"] / unforced - 1) > 1e-3:
                notes.append(f"{bench.crossing.label}: the sweep's unforced M1 current {zero[0]['im1'] * 1e3:.4f} mA differs "
                             f"from the bench's {unforced * 1e3:.4f} mA")
        forced = [point["im1"] for point in found if point["offset"] != 0.0 and not point["failed"]]
        if zero and forced and max(abs(amps / zero[0]["im1"] - 1) for amps in forced) < 1e-4:
            raise spice.SpiceError(f"{job[0]}: the replica offset does not move M1's current")
        points += found
    return {"points": points, "notes": notes, "runs": [job[0] for job in jobs]}


def read_sweep(folder, design, crossing, gate_loops, offsets, text=None):
    """Points of one sweep run. An op that ngspice could not solve gives a failed point; a missing or garbled file raises.

    The AC analyses repeat the op that the point has already solved, so a drive file missing after a solved op is
    an output fault and not a failed op.
    """
    folder = Path(folder)
    if not (folder / DONE).is_file():
        raise spice.SpiceError(f"{folder}: the sweep did not finish" + (f": {text}" if text is not None else ""))
    if isinstance(text, spice.SpiceError) and ("exited with" in str(text) or "did not finish" in str(text)):
        raise text
    points = []
    failed = 0
    for index, volts in enumerate(offsets):
        path = folder / f"{file_stem(index)}_op.txt"
        if not path.is_file():
            raise spice.SpiceError(f"{path}: no op file")
        written = path.read_text()
        for loop_index, henry in enumerate(gate_loops):
            point = {"crossing": crossing, "gate_loop": henry, "offset": volts, "run": folder}
            if not written.strip():
                points.append(dict(point, failed=True))
                continue
            stem = folder / file_stem(index, loop_index)
            points.append(dict(point, failed=False, **figures(written, stem, design, crossing, path)))
        failed += not written.strip()
    if failed or isinstance(text, spice.SpiceError):
        failures(folder, failed, 1 + 2 * len(gate_loops))
    return points


# ngspice's lines after an op it could not solve, and after the lets and prints that then find no vectors
OP_FAILURE = ("transient op failed", "operating point could not be simulated", 'rhs "', "no such vector")
ABORTED = "simulation(s) aborted"


def failures(folder, failed, analyses):
    """Every error line of a sweep run must come from its failed ops, and each failed op must abort all its analyses."""
    text = "\n".join((folder / name).read_text() for name in ("stdout.txt", "stderr.txt") if (folder / name).is_file())
    for line in text.splitlines():
        if spice.ERROR_LINE.search(line) and not any(words in line.lower() for words in OP_FAILURE):
            raise spice.SpiceError(f"{folder}: {line.strip()}")
    aborted = sum(ABORTED in line for line in text.splitlines())
    if aborted != failed * analyses:
        raise spice.SpiceError(f"{folder}: {aborted} analyses aborted, but {failed} ops failed")


def figures(written, stem, design, crossing, where):
    try:
        op = spice.printed(written, lna.OP_NAMES)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{where}: {error}") from error
    frequencies, s = s_matrices(Path(f"{stem}_drive1.txt"), Path(f"{stem}_drive2.txt"))
    band = lna.in_band(frequencies)
    return {
        "im1": op["im1"],
        "error": op["im1"] / design.current - 1,
        "s11": float(np.max(20 * np.log10(np.abs(s[band, 0, 0])))),
        "mu": float(np.min(twoport.mu(s))),
        "idd": op["idd"] * 1e3,
        "ibody": max(op["ibody1"], op["ibody2"]),
        "rail_faults": lna.rail_faults(op, crossing.vdd),
        "rail_margin": rail_margin(op, crossing.vdd),
    }


def s_matrices(first_path, second_path):
    _, first = spice.table(first_path, 5)
    _, second = spice.table(second_path, 5)
    frequencies, (v1a, v2a) = lna.complex_columns(first, 2)
    check, (v1b, v2b) = lna.complex_columns(second, 2)
    if frequencies.size != lna.AC_POINTS or not np.allclose(frequencies, check):
        raise spice.SpiceError(f"{first_path}: the two drives do not share the {lna.AC_POINTS} point sweep")
    return frequencies, twoport.s_from_port_voltages(v1a, v2a, v1b, v2b)


def rail_margin(op, vdd):
    """Least distance of a gate to its 0.05 V band or of a body to its rails, in volts; negative off the rails."""
    margins = [min(op[name] - budget.RAIL_MARGIN, vdd - budget.RAIL_MARGIN - op[name]) for name in bias.GATES]
    margins += [min(op[name] + bias.RAIL_SLACK, vdd + bias.RAIL_SLACK - op[name]) for name in bias.BODIES]
    return min(margins)


# breaks

def row_margin(point, row):
    """Signed margin of a held row at a point: zero or more holds, except mu, which must stay above 1."""
    limits = attempts.LIMITS
    if row == "s11":
        return limits["s11"] - point["s11"]
    if row == "mu":
        return point["mu"] - limits["mu"]
    if row == "idd":
        return limits["idd"] - point["idd"]
    if row == "ibody":
        return limits["ibody"] - point["ibody"]
    if row == "rails":
        return point["rail_margin"]
    raise ValueError(f"unknown row {row!r}")


def holds(point, row):
    if point["failed"]:
        return False
    if row == "mu":
        return point["mu"] > attempts.LIMITS["mu"]
    if row == "rails":
        return not point["rail_faults"]
    return row_margin(point, row) >= 0


@dataclass(frozen=True)
class Break:
    # M1 error at the break, counted from the crossing's unforced point, as a fraction of the design current
    error: float
    # the row holds nowhere on this side, not even unforced
    at_zero: bool = False
    # the row holds over the whole grid, and error is the largest reached
    bound: bool = False
    # the breaking point has no operating point
    no_op: bool = False


def side_break(zero, side, row, sign):
    """The break of one row on one side: side holds the forced points in order of rising offset magnitude."""
    if not holds(zero, row):
        return Break(0.0, at_zero=True, no_op=zero["failed"])
    base = zero["error"]
    last = zero
    for point in side:
        if holds(point, row):
            last = point
            continue
        if point["failed"]:
            return Break(last["error"] - base, no_op=True)
        held, broken = row_margin(last, row), row_margin(point, row)
        fraction = held / (held - broken) if held != broken else 1.0
        fraction = min(max(fraction, 0.0), 1.0)
        return Break(last["error"] - base + fraction * (point["error"] - last["error"]))
    reached = [sign * (point["error"] - base) for point in side]
    return Break(sign * max(reached), bound=True)


def breaks(points):
    """{(crossing, gate loop): {row: {"plus": Break, "minus": Break}}} from the points of a sweep."""
    groups = {}
    for point in points:
        groups.setdefault((point["crossing"], point["gate_loop"]), []).append(point)
    found = {}
    for key, group in groups.items():
        offsets = [point["offset"] for point in group]
        if len(set(offsets)) != len(offsets):
            raise ValueError(f"{key[0].label}, {key[1] * 1e9:g} nH: an offset is given twice")
        zeros = [point for point in group if point["offset"] == 0.0]
        if not zeros:
            raise ValueError(f"{key[0].label}, {key[1] * 1e9:g} nH: no unforced point")
        plus = sorted((point for point in group if point["offset"] > 0), key=lambda point: point["offset"])
        minus = sorted((point for point in group if point["offset"] < 0), key=lambda point: -point["offset"])
        if not plus or not minus:
            raise ValueError(f"{key[0].label}, {key[1] * 1e9:g} nH: the offsets must reach both sides")
        found[key] = {row: {"plus": side_break(zeros[0], plus, row, 1.0), "minus": side_break(zeros[0], minus, row, -1.0)} for row in ROWS}
    return found


def least(found, unforced=True):
    """The least break on each side over every crossing, inductance and row, with where it is.

    Without unforced, rows broken unforced are left out, which ranks replicas on the rows the network holds.
    """
    picked = {}
    for side in SIDES:
        entries = [(rows[row][side], key, row) for key, rows in found.items() for row in ROWS
                   if unforced or not rows[row][side].at_zero]
        if not entries:
            picked[side] = (Break(0.0, at_zero=True), None, None)
            continue
        # the least break in magnitude; on the minus side the errors are negative
        sign = 1.0 if side == "plus" else -1.0
        picked[side] = min(entries, key=lambda entry: (not entry[0].at_zero, sign * entry[0].error))
    return picked


def first_breaks(rows):
    """The break that comes first on each side at one crossing and inductance, with every row that breaks there."""
    picked = {}
    for side in SIDES:
        sign = 1.0 if side == "plus" else -1.0
        entry = min((rows[row][side] for row in ROWS), key=lambda entry: (not entry.at_zero, sign * entry.error))
        picked[side] = (entry, tuple(row for row in ROWS if rows[row][side] == entry))
    return picked


# the margin rule

def margin(spread_result, found, unforced=True):
    """Whether the least break on each side lies beyond 3 sigma of the spread, with the margin of each side."""
    sigma = spread_result["sigma"]
    picked = least(found, unforced)
    limits = {"plus": spread_result["shift_plus"] + SIGMAS * sigma, "minus": spread_result["shift_minus"] - SIGMAS * sigma}
    sides = {}
    for side in SIDES:
        entry, key, row = picked[side]
        amount = entry.error - limits[side] if side == "plus" else limits[side] - entry.error
        # a lower bound beyond the limit proves the side as well as a break there
        ok = math.isfinite(amount) and amount > 0 and not entry.at_zero
        sides[side] = {"break": entry, "where": key, "row": row, "limit": limits[side], "margin": amount, "met": ok}
    resolved = spread_result["unresolved"] == 0
    met = resolved and all(sides[side]["met"] for side in SIDES)
    verdict = {"met": met, "resolved": resolved, "sides": sides,
               "least": min(sides[side]["margin"] if math.isfinite(sides[side]["margin"]) else -math.inf for side in SIDES)}
    if unforced:
        verdict["held"] = margin(spread_result, found, unforced=False)
    return verdict


def pick_ratio(ordered, verdicts):
    """The first ratio that meets the margin; failing that, the first that meets it on the rows held unforced, with its
    unresolved samples set aside; failing that, the largest least margin on those rows."""
    for ratio in ordered:
        if verdicts[ratio]["met"]:
            return ratio
    for ratio in ordered:
        if all(verdicts[ratio]["held"]["sides"][side]["met"] for side in SIDES):
            return ratio
    return max(ordered, key=lambda ratio: verdicts[ratio]["held"]["least"])


# sizing

def size(design, crossings, folder, ratios=RATIOS, spread_crossings=SPREAD_CROSSINGS, seeds=SEEDS,
         gate_loops=GATE_LOOPS, offsets=OFFSETS):
    """The current replica's ratio: the least supply current whose least break on each side lies beyond 3 sigma.

    The breaks of every candidate are taken from a sweep with the design's present ratio, and the pick is confirmed
    by a sweep with its own ratio, because its gates load g1 otherwise.
    """
    folder = Path(folder)
    everywhere = tuple(dict.fromkeys(tuple(spread_crossings) + tuple(crossings)))
    guesses = lna.solve_bias([design], everywhere, folder / "devices")[design]
    listed = candidates(design, ratios)
    usable = sorted((ratio for ratio, reason in listed if reason is None),
                    key=lambda ratio: supply_current(design.replace(replica_ratio=ratio)))
    if not usable:
        raise ValueError("no candidate ratio can be drawn")

    spreads = {ratio: spread(design.replace(replica_ratio=ratio), spread_crossings, seeds, folder / f"spread_{ratio}", guesses)
               for ratio in usable}
    present = design.replica_ratio
    sweeps = {present: sweep(design, crossings, gate_loops, offsets, folder / f"sweep_{present}", guesses)}
    found = {present: breaks(sweeps[present]["points"])}

    def judged(ratio):
        measured = ratio if ratio in found else present
        return margin(spreads[ratio], found[measured]), measured

    pick = pick_ratio(usable, {ratio: judged(ratio)[0] for ratio in usable})
    if pick not in sweeps:
        picked = design.replace(replica_ratio=pick)
        sweeps[pick] = sweep(picked, crossings, gate_loops, offsets, folder / f"sweep_{pick}", guesses)
        found[pick] = breaks(sweeps[pick]["points"])

    table = []
    for ratio, reason in listed:
        if reason is not None:
            table.append({"ratio": ratio, "skipped": reason})
            continue
        trial = design.replace(replica_ratio=ratio)
        check, measured = judged(ratio)
        table.append({"ratio": ratio, "design": trial, "bias": lna.bias_design(trial), "area": area(trial),
                      "spread": spreads[ratio], "margin": check, "measured": measured})
    verdict, _ = judged(pick)
    return {"ratio": pick, "met": verdict["met"], "margin": verdict, "candidates": table, "breaks": found[pick],
            "sweeps": sweeps, "folder": folder, "present": present, "gate_loops": tuple(gate_loops), "offsets": tuple(offsets),
            "seeds": len(seeds), "spread_crossings": tuple(spread_crossings)}


# report

def percent(fraction, digits=1, sign=True):
    if fraction is None or not math.isfinite(fraction):
        return "none"
    return f"{fraction * 100:{'+' if sign else ''}.{digits}f}%"


def break_text(entry):
    if entry.at_zero:
        return "broken unforced" + (", no op" if entry.no_op else "")
    text = percent(entry.error)
    if entry.bound:
        return f"beyond {text}"
    return text + (", no op" if entry.no_op else "")


def rows_text(entry, rows):
    return "none" if entry.bound else ", ".join(rows)


def place(key):
    crossing, henry = key
    return f"{crossing.label}, {henry * 1e9:g} nH"


def run_path(folder):
    return str(folder).rsplit("build/", 1)[-1]


def nominal_supply(entry):
    typical = [crossing for crossing in entry["spread"]["crossings"] if crossing.process == "tt"]
    op = entry["spread"]["crossings"][typical[0]]["nominal_op"] if typical else None
    return f"{op['idd_ma']:.3f}" if op else "none"


def candidate_row(entry):
    if "skipped" in entry:
        return [entry["ratio"], *(["none"] * 12), f"skipped: {entry['skipped']}"]
    found = entry["spread"]
    means = [crossing["mean"] for crossing in found["crossings"].values()]
    sides = entry["margin"]["sides"]
    cells = []
    for side in SIDES:
        least_break = sides[side]["break"]
        where = place(sides[side]["where"]) if least_break.bound else f"{sides[side]['row']}, {place(sides[side]['where'])}"
        cells.append(f"{break_text(least_break)} ({where})")
    return [
        entry["ratio"], entry["bias"].replica_fingers, f"{entry['bias'].replica_current * 1e6:g}", nominal_supply(entry),
        f"{entry['area']['total']:.0f}", " to ".join(dict.fromkeys([percent(min(means)), percent(max(means))])),
        percent(found["sigma"], sign=False), percent(SIGMAS * found["sigma"], sign=False),
        f"{found['unresolved']} of {found['samples']}", *cells, f"1/{entry['measured']}",
        "yes" if entry["margin"]["met"] else "**no**", held_text(entry["margin"]["held"]),
    ]


def held_text(verdict):
    sides = verdict["sides"]
    if all(sides[side]["met"] for side in SIDES):
        return "yes"
    return "**no**, " + ", ".join(f"{side} {percent(sides[side]['margin'])}" for side in SIDES if not sides[side]["met"])


def spoken(items, separator=", "):
    return items[0] if len(items) == 1 else separator.join(items[:-1]) + " and " + items[-1]


def section(result):
    """The replica margin section of doc/sizing.md."""
    pick = result["ratio"]
    folder = run_path(result["folder"])
    steps = spoken([f"{volts * 1e3:g}" for volts in sorted(set(abs(value) for value in result["offsets"])) if volts > 0])
    loops = spoken([f"{henry * 1e9:g}" for henry in result["gate_loops"]])
    places = spoken([crossing.label for crossing in result["spread_crossings"]], "; ")
    out = ["", "### Replica margin", ""]
    out.append(
        f"M1's current is set by a replica that carries 1/ratio of M1's fingers and current, so that mismatch between the "
        f"two spreads M1's current. The replica is sized so that no held row (S11, mu, supply and body current, the rails) "
        f"breaks within 3 sigma of that spread. The spread is taken from operating-point runs over {result['seeds']} seeds "
        f"at {places}, and sigma is the largest of these crossings. A source in series with the replica's gate then forces "
        f"its threshold by plus and minus {steps} mV at every locked crossing, with {loops} nH in C1's return. The M1 error "
        f"at which a row breaks is interpolated linearly between the last offset at which it holds and the first at which "
        f"it breaks."
    )
    out.append("")
    out.append(
        "Breaks are counted from the crossing's unforced operating point, as a fraction of the design current. The plus side "
        "is met where the least break lies above the samples' mean shift from their unforced run plus 3 sigma, and the minus "
        "side likewise below. A row that is broken without any offset, or a sample without a resolved operating point, leaves "
        "the margin unmet. A row that holds over the whole grid counts with the largest error reached. The supply row is read "
        "at each crossing's own supply rather than at 0.65 V, which is pessimistic at 0.715 V."
    )
    out.append("")
    header = ["ratio", "replica fingers", "replica current (uA)", "supply at tt (mA)", "area (um2)", "mean M1 error",
              "sigma", "3 sigma", "unresolved", "least break, plus", "least break, minus", "breaks from", "met",
              "met on rows held unforced"]
    out.append(table(header, [candidate_row(entry) for entry in result["candidates"]]))
    out.append("")
    out.append(
        "The area is the gate area of the replica and of its PMOS source (4 by 2 um units, one per 0.5 uA) plus the body of "
        "its rppd source resistor. The supply at tt is that of the unforced run at the typical crossing. A candidate whose "
        "breaks come from another ratio was not swept itself. The last column applies the rule to the rows that hold "
        "without any offset, with unresolved samples set aside, and gives the margin of a side that misses."
    )
    out.append("")
    verdict = result["margin"]
    state = "meets" if verdict["met"] else "**does not meet**"
    broken = sum(any(sides[side].at_zero for sides in rows.values() for side in SIDES) for rows in result["breaks"].values())
    out.append(
        f"The chosen ratio is 1/{pick}, which {state} the margin. Its least margin to the 3 sigma limits is "
        f"{percent(verdict['least'])} of the design current. A row is broken unforced at {broken} of the "
        f"{len(result['breaks'])} pairs of crossing and inductance. Its breaks are listed below."
    )
    if not verdict["met"]:
        out[-1] += (" No replica mends a row that is broken unforced, so the ratio is chosen as the first that meets the "
                    "rule on the rows held unforced, or else the one with the largest margin on them.")
    out.append("")
    rows = []
    for key, found in result["breaks"].items():
        first = first_breaks(found)
        rows.append([place(key), *(cell for side in SIDES for cell in (rows_text(*first[side]), break_text(first[side][0])))])
    out.append(table(["crossing and inductance", "first row, plus", "break, plus", "first row, minus", "break, minus"], rows))
    out.append("")
    sweeps = ", ".join(f"{folder}/sweep_{ratio}" for ratio in result["sweeps"])
    spreads = ", ".join(f"{folder}/spread_{entry['ratio']}" for entry in result["candidates"] if "skipped" not in entry)
    out.append(f"The mismatch samples are in {spreads} and the forced offsets in {sweeps}.")
    notes = [note for found in result["sweeps"].values() for note in found["notes"]]
    if notes:
        out.append("")
        out += [f"- {note}" for note in notes]
    out.append("")
    return out


def table(header, rows):
    lines = ["| " + " | ".join(str(cell) for cell in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
