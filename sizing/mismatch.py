import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from . import attempts, budget, lna, sizes, spice, startup
from .device import Crossing

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sizing" / "runs" / "mismatch"
CASES = ROOT / "tests" / "cases" / "mismatch"
REPORT = ROOT / "doc" / "sizing.md"
HEADING = "## Mismatch samples"
MADE_BY = "# written by make sizing-mismatch (sizing/mismatch.py)"

# crossings with the gate-loop inductance of C1's return, and the seeds
# the typical corner, the crossing of least mu with the most gate-loop inductance and that of the largest S11
CROSSINGS = ((attempts.NOMINAL, 0.0), (attempts.COLD, 0.5e-9), (attempts.HOT, 0.0))
SEEDS = tuple(range(1, 61))

# kit cells that draw mismatch: ngspice prefix and name of the inner instance, the parameters a sample sets, and the
# values they resolve to, which are read back only
MOS_SET = ("delvto", "factuo", "w", "l")
RESISTOR_SET = ("nsmm_rsh", "nsmm_w", "nsmm_l")
DRAWN = {
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", MOS_SET, ()),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", MOS_SET, ()),
    "rhigh": ("n", "nr1", RESISTOR_SET, ("r0",)),
    "rppd": ("n", "nr1", RESISTOR_SET, ("r0",)),
    "rsil": ("n", "nr1", RESISTOR_SET, ("r0",)),
    "cap_rfcmim": ("c", "cmim", ("scale",), ("capacitance",)),
    "cap_cmim": ("c", "c1", ("scale",), ("capacitance",)),
}
# the parameters of a written device, by the name of its inner instance
PARAMETERS = {inner: (given, resolved) for _, inner, given, resolved in DRAWN.values()}
# the pnpMPA draws nothing in hbt_*_mismatch, and the diode library has no mismatch section
UNDRAWN = ("pnpMPA", "isolbox")

# rows the design is to hold under mismatch; a run without an operating point breaks every one
HELD = ("s11", "mu", "rails", "ibody", "idd")
NO_OP = "op"
# an operating point that a re-solve from a start-up transient leaves off the rails
UNRESOLVED = "unresolved"


def parse_netlist(text, definitions, top):
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("+"):
            raise ValueError(f"a continuation line, which the flattening does not join: {line.strip()}")
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            definitions[current] = []
        elif head == ".ends":
            if current is None:
                raise ValueError("an .ends without its .subckt")
            current = None
        elif head == ".control":
            break
        elif head.startswith("x"):
            (top if current is None else definitions[current]).append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")


def flatten(deck):
    """Every instance of a drawing kit cell in the deck, as (ngspice path, cell), in netlist order.

    Subcircuits come from the deck and from the files it includes; the kit's own cells are leaves.
    """
    definitions = {}
    top = []
    parse_netlist(deck, definitions, top)
    for text, _ in spice.included(deck):
        parse_netlist(text, definitions, [])
    found = []

    def expand(lines, prefix, trail):
        for words in lines:
            plain = [word for word in words if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"instance line without a subcircuit: {' '.join(words)}")
            name, cell = plain[0].lower(), plain[-1]
            path = f"{prefix}.{name}" if prefix else name
            if cell in DRAWN:
                kind, inner = DRAWN[cell][:2]
                found.append((f"{kind}.{path}.{inner}", cell))
            elif cell in UNDRAWN:
                continue
            elif cell.lower() in definitions:
                if cell.lower() in trail:
                    raise ValueError(f"subcircuit {cell} contains itself")
                expand(definitions[cell.lower()], path, trail + (cell.lower(),))
            else:
                raise ValueError(f"{name} is a {cell}, which is neither in the deck nor a known kit cell")

    expand(top, "", ())
    return found


def inner_of(path):
    inner = path.rsplit(".", 1)[-1]
    if inner not in PARAMETERS:
        raise ValueError(f"{path} is no drawing kit device")
    return inner


def print_lines(devices, resolved):
    """print lines of every set parameter of the devices, or with resolved of the values they resolve to."""
    lines = []
    for path, cell in devices:
        names = DRAWN[cell][3] if resolved else DRAWN[cell][2]
        lines += [f"print @{path}[{name}]" for name in names]
    return lines


def alter_lines(drawn):
    """alter lines that set every drawn value of a sample on a deck with the nominal libraries."""
    lines = []
    for path, values in drawn.items():
        given, _ = PARAMETERS[inner_of(path)]
        # the nominal resistor models have the r3_cmc mismatch switch off, which leaves nsmm_* unused
        if given == RESISTOR_SET:
            lines.append(f"alter @{path}[sw_mman] = 1")
        lines += [f"alter @{path}[{name}] = {values[name]!r}" for name in given]
    return lines


def with_readout(deck, devices, alters=()):
    """The deck with the drawn values printed: the set ones ahead of op, so that a run without an operating point has
    them too, and the resolved ones after the op values."""
    lines = deck.split("\n")
    control = [index for index, line in enumerate(lines) if line == ".control"]
    ops = [index for index, line in enumerate(lines) if line == "op"]
    marker = f"print {' '.join(lna.OP_NAMES)}"
    printed = [index for index, line in enumerate(lines) if line == marker]
    if len(control) != 1 or len(ops) != 1 or len(printed) != 1 or not control[0] < ops[0] < printed[0]:
        raise ValueError("the bench has not one op and one op print in its control block")
    # twelve digits, because print's default six would move a drawn width by up to 1 pm
    before = [*alters, "set numdgt=12", *print_lines(devices, False)]
    after = print_lines(devices, True)
    out = lines[:ops[0]] + before + lines[ops[0]:printed[0] + 1] + after + lines[printed[0] + 1:]
    return "\n".join(out)


def sample_deck(bench):
    deck = lna.deck(bench)
    return with_readout(deck, flatten(deck))


def drawn_deck(bench):
    """The sample's netlist with only its set values printed, for a run that ended before it printed them."""
    deck = lna.deck(bench)
    lines = deck.split("\n")
    if lines.count("op") != 1:
        raise ValueError("the bench has not one op in its control block")
    head = lines[:lines.index("op")]
    # batch mode fails a deck that runs no analysis, unless the control block quits first
    return "\n".join(head + ["set numdgt=12", *print_lines(flatten(deck), False), "quit 0", ".endc", ".end"]) + "\n"


DRAWN_LINE = re.compile(rf"^\s*@([\w.]+)\[(\w+)\]\s*=\s*({spice.NUMBER})\s*$")


def read_drawn(text, devices, resolved=True):
    """{path: {parameter: value}} of a run's output; every value must be printed exactly once and be a number."""
    wanted = {(path, name) for path, cell in devices for name in DRAWN[cell][2] + (DRAWN[cell][3] if resolved else ())}
    found = {}
    for line in text.splitlines():
        match = DRAWN_LINE.match(line)
        if not match or (match.group(1), match.group(2)) not in wanted:
            continue
        key = (match.group(1), match.group(2))
        if key in found:
            raise spice.SpiceError(f"@{key[0]}[{key[1]}] is printed twice")
        value = float(match.group(3))
        if not math.isfinite(value):
            raise spice.SpiceError(f"@{key[0]}[{key[1]}] is not a number")
        found[key] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise spice.SpiceError(f"{len(missing)} drawn values not printed, first @{missing[0][0]}[{missing[0][1]}]")
    drawn = {path: {} for path, _ in devices}
    for (path, name), value in found.items():
        drawn[path][name] = value
    return drawn


def drawn_text(drawn):
    lines = ["[drawn]"]
    for path, values in drawn.items():
        inner_of(path)
        pairs = ", ".join(f"{name} = {value!r}" for name, value in values.items())
        lines.append(f'"{path}" = {{ {pairs} }}')
    return "\n".join(lines) + "\n"


def check_drawn(data, where):
    """The [drawn] table of a parsed file: each device with exactly its parameters, each a number."""
    drawn = data.get("drawn")
    if not isinstance(drawn, dict) or not drawn:
        raise ValueError(f"{where}: no [drawn] table")
    for path, values in drawn.items():
        try:
            given, resolved = PARAMETERS[inner_of(path)]
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from error
        if not isinstance(values, dict) or set(values) not in (set(given), set(given + resolved)):
            raise ValueError(f"{where}: {path} has {sorted(values) if isinstance(values, dict) else values!r}, not {list(given + resolved)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{where}: {path} {name} is not a number: {value!r}")
    return {path: {name: float(value) for name, value in values.items()} for path, values in drawn.items()}


def load(path):
    """A drawn-values file or a case; a missing, unreadable or garbled file fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    data["drawn"] = check_drawn(data, path)
    return data


def write_drawn(folder, crossing, gate_loop, seed, drawn):
    head = [
        f"{MADE_BY}: the values that seed {seed} drew in deck.sp of this folder",
        "[sample]",
        f'crossing = "{crossing.name}"',
        f"gate_loop_nh = {gate_loop * 1e9:g}",
        f"seed = {seed}",
        "",
    ]
    path = Path(folder) / "drawn.toml"
    path.write_text("\n".join(head) + drawn_text(drawn))
    return path


# figures of a sample, as the tables and the cases hold them
FIGURES = ("im1", "s11_max_db", "s21_min_db", "nf_max_db", "mu_min", "idd_ma", "ibody")


def figures(result):
    """A run's figures; a run without an operating point gives {"error": ...}."""
    if attempts.failed(result):
        return {"error": result["error"]}
    op = result["op"]
    return {
        "im1": op["im1"],
        "s11_max_db": result["s11_max_db"],
        "s21_min_db": result["s21_min_db"],
        "nf_max_db": result["nf_max_db"],
        "mu_min": result["mu_min"],
        "idd_ma": result["idd_ma"],
        "ibody": max(abs(op["ibody1"]), abs(op["ibody2"])),
        "rail_faults": list(result["rail_faults"]),
        "op": {net: op[net] for net in SHIFTS.values()},
        **({"unresolved": result["unresolved"]} if "unresolved" in result else {}),
    }


def number(found, name):
    value = found.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def breaks(found):
    """The held rows a sample breaks; without an operating point, or with one left unresolved, it breaks every one."""
    if "error" in found:
        return list(HELD) + [NO_OP]
    if "unresolved" in found:
        if not isinstance(found["unresolved"], str) or not found["unresolved"]:
            raise ValueError(f"unresolved does not say why: {found['unresolved']!r}")
        return list(HELD) + [UNRESOLVED]
    limits = attempts.LIMITS
    broken = []
    if number(found, "s11_max_db") > limits["s11"]:
        broken.append("s11")
    if number(found, "mu_min") <= limits["mu"]:
        broken.append("mu")
    faults = found.get("rail_faults")
    if not isinstance(faults, list):
        raise ValueError(f"rail_faults is not a list: {faults!r}")
    if faults:
        broken.append("rails")
    if not budget.body_current_ok(number(found, "ibody")):
        broken.append("ibody")
    if number(found, "idd_ma") > limits["idd"]:
        broken.append("idd")
    return broken


def case_name(crossing, broken, taken):
    """File name of a case: the crossing, what broke and a count, so that the name does not hang on a seed."""
    stem = f"{crossing.name}_{'_'.join(broken)}"
    count = 1
    while f"{stem}_{count}.toml" in taken:
        count += 1
    return f"{stem}_{count}.toml"


def case_text(design, crossing, gate_loop, solved, seed, found, nominal_im1, broken, drawn):
    lines = [
        f"{MADE_BY}: a mismatch sample with every drawn value set by alter on the nominal libraries",
        "[case]",
        *(f'{key} = "{getattr(crossing, key)}"' for key in ("name", "process", "res", "cap", "corner")),
        f"temp = {crossing.temp!r}",
        f"vdd = {crossing.vdd!r}",
        f"gate_loop_nh = {gate_loop * 1e9:g}",
        f"broke = [{', '.join(repr(row).replace(chr(39), chr(34)) for row in broken)}]",
        f"drawn_with_seed = {seed}",
        "",
        "[solved]",
        *(f"{name} = {value!r}" for name, value in solved),
        "",
        "[figures]",
        f"nominal_im1 = {nominal_im1!r}",
    ]
    if "error" in found:
        lines.append("operating_point = false")
    else:
        lines += [f"{name} = {found[name]!r}" for name in FIGURES]
        # the gate and body that the shift rows read, so that a run of the case checks them too
        lines += [f"{net} = {found['op'][net]!r}" for net in SHIFTS.values()]
        lines.append(f"rail_faults = {json.dumps(found['rail_faults'])}")
        if "unresolved" in found:
            lines.append(f"unresolved = {json.dumps(found['unresolved'])}")
    lines += ["", "[design]", f"sizes = '''\n{sizes.text(design)}'''", ""]
    return "\n".join(lines) + drawn_text(drawn)


def load_case(path):
    data = load(path)
    where = str(path)
    try:
        case = data["case"]
        crossing = Crossing(case["name"], case["process"], case["temp"], case["vdd"], case["res"], case["cap"], case["corner"])
        design = sizes.parse(data["design"]["sizes"], where)
        solved = tuple((name, number(data["solved"], name)) for name in ("g1", "b1", "g2", "b2"))
        gate_loop = number(case, "gate_loop_nh") * 1e-9
        found = data["figures"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{where}: no {error}") from error
    return {"crossing": crossing, "design": design, "solved": solved, "gate_loop": gate_loop, "figures": found,
            "drawn": data["drawn"], "broke": case.get("broke")}


def case_bench(case):
    return lna.Bench(case["design"], case["crossing"], bias="circuit", solved=case["solved"], gate_loop=case["gate_loop"])


def case_deck(case):
    """The case's bench on the nominal libraries, every drawn value set by alter ahead of op and printed back."""
    deck = lna.deck(case_bench(case))
    devices = flatten(deck)
    paths = {path for path, _ in devices}
    if paths != set(case["drawn"]):
        extra = sorted(paths - set(case["drawn"]))[:1] + sorted(set(case["drawn"]) - paths)[:1]
        raise ValueError(f"the case's devices are not the bench's: {extra}")
    return with_readout(deck, devices, alter_lines(case["drawn"])), devices


def run_case(path, folder):
    """Runs a case; returns the run's result and the drawn values it read back."""
    case = load_case(path)
    deck, devices = case_deck(case)
    text = spice.run(folder, deck, lna.OUTPUTS)
    result = lna.read(folder, text)
    result["rail_faults"] = lna.rail_faults(result["op"], case["crossing"].vdd)
    return case, result, read_drawn(text, devices)



REPLICA = re.compile(r"^n\.xdut\.xbias\.xmrep_f\d+\.nsg13_lv_nmos$")
M1 = re.compile(r"^n\.xdut\.xm1_f\d+\.nsg13_lv_nmos$")
M1_FINGER = "n.xdut.xm1_f1.nsg13_lv_nmos"


def shifts(drawn):
    """Mean drawn threshold shift of M1's current replica and of M1's fingers, dummies left out."""
    replica = [values["delvto"] for path, values in drawn.items() if REPLICA.match(path)]
    fingers = [values["delvto"] for path, values in drawn.items() if M1.match(path)]
    if not replica or not fingers:
        raise ValueError("the drawn values hold no replica or no M1 finger")
    return statistics.fmean(replica), statistics.fmean(fingers)


def hand_error(drawn, gm_over_id, gm, r_source):
    """M1's current error by hand: the replica's shift less M1's, times gm/Id, over the source degeneration."""
    replica, fingers = shifts(drawn)
    return gm_over_id * (replica - fingers) / (1 + gm * r_source)


def op_point(bench, folder):
    """An op-only run of the bench: its op values, the drawn values of a sample, and gm and Id of M1's first finger."""
    deck = lna.op_deck(bench)
    devices = flatten(deck)
    deck = with_readout(deck, devices if bench.seed is not None else [])
    deck = deck.replace("\n.endc\n", f"\nprint @{M1_FINGER}[gm] @{M1_FINGER}[ids]\n.endc\n", 1)
    text = spice.run(folder, deck)
    values = {}
    for line in text.splitlines():
        match = DRAWN_LINE.match(line)
        if match and match.group(1) == M1_FINGER and match.group(2) in ("gm", "ids"):
            values[match.group(2)] = float(match.group(3))
    if set(values) != {"gm", "ids"}:
        raise spice.SpiceError(f"{folder}: gm and ids of {M1_FINGER} not printed")
    drawn = read_drawn(text, devices) if bench.seed is not None else None
    return lna.read_op(text, bench.crossing.vdd), drawn, values


# table rows: figure, label, the sense of its worst value, and the held row it breaks, if any
ROWS = (
    ("m1_error_pct", "M1 current error (%)", "abs", None),
    ("s11_max_db", "S11 max (dB)", "max", "s11"),
    ("s21_min_db", "S21 min (dB)", "min", None),
    ("nf_max_db", "NF max (dB)", "max", None),
    ("mu_min", "mu min", "min", "mu"),
    ("idd_ma", "supply (mA)", "max", "idd"),
    ("ibody_ua", "largest body current (uA)", "max", "ibody"),
    ("g1_shift_mv", "g1 shift (mV)", "abs", None),
    ("b1_shift_mv", "b1 shift (mV)", "abs", None),
)
# rows without a limit of their own: the rails row holds g1 and b1
NO_LIMIT = ("m1_error_pct", "g1_shift_mv", "b1_shift_mv")
SHIFTS = {"g1_shift_mv": "g1", "b1_shift_mv": "b1"}


def op_value(found, net):
    op = found.get("op")
    if not isinstance(op, dict):
        raise ValueError(f"op is not a table of node voltages: {op!r}")
    return number(op, net)


def row_value(found, name, nominal):
    if name == "m1_error_pct":
        return (number(found, "im1") / number(nominal, "im1") - 1) * 100
    if name == "ibody_ua":
        return number(found, "ibody") * 1e6
    if name in SHIFTS:
        return (op_value(found, SHIFTS[name]) - op_value(nominal, SHIFTS[name])) * 1e3
    return number(found, name)


def worst(values, sense):
    """Index of the worst value: the greatest, the least or the greatest magnitude; the first of equal ones."""
    if not values:
        raise ValueError("no values to pick the worst of")
    keys = {"max": lambda value: value, "min": lambda value: -value, "abs": abs}
    if sense not in keys:
        raise ValueError(f"unknown sense {sense!r}")
    best = 0
    for index, value in enumerate(values):
        if keys[sense](value) > keys[sense](values[best]):
            best = index
    return best


def summary(nominal, samples):
    """Statistics of one crossing: samples are (name, figures) in seed order, the nominal the unseeded run's figures.

    Every sample counts in the breaks; the statistics are over the samples with an operating point, unresolved
    ones included.
    """
    if "error" in nominal:
        raise ValueError(f"the nominal run has no operating point: {nominal['error']}")
    nominal_im1 = number(nominal, "im1")
    if nominal_im1 <= 0:
        raise ValueError(f"the nominal M1 current {nominal_im1!r} is not positive")
    broken = [breaks(found) for _, found in samples]
    biased = [(name, found) for name, found in samples if "error" not in found]
    rows = []
    for name, label, sense, held in ROWS:
        values = [row_value(found, name, nominal) for _, found in biased]
        entry = {"name": name, "label": label, "nominal": row_value(nominal, name, nominal), "breaks": None}
        if held:
            entry["breaks"] = sum(held in rows_broken for rows_broken in broken)
        if values:
            index = worst(values, sense)
            entry.update(mean=statistics.fmean(values), worst=values[index], sample=biased[index][0],
                         sigma=statistics.stdev(values) if len(values) > 1 else math.nan)
        rows.append(entry)
    return {
        "rows": rows,
        "rails": sum("rails" in rows_broken for rows_broken in broken),
        "no_op": sum(NO_OP in rows_broken for rows_broken in broken),
        "unresolved": sum(UNRESOLVED in rows_broken for rows_broken in broken),
        "nominal_breaks": breaks(nominal),
        "count": len(samples),
    }


def cell(value, digits):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def crossing_title(crossing, gate_loop):
    return f"{crossing.label}, {gate_loop * 1e9:g} nH"


def table_lines(crossing, gate_loop, found, folder):
    lines = [
        f"### {crossing_title(crossing, gate_loop)}",
        "",
        "| figure | nominal | mean | sigma | worst | worst sample | samples that break the row |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in found["rows"]:
        digits = {"mu min": 3, "largest body current (uA)": 4}.get(row["label"], 2)
        held = "not held" if row["breaks"] is None else str(row["breaks"])
        if row["name"] in NO_LIMIT:
            held = "no limit"
        lines.append(f"| {row['label']} | {cell(row['nominal'], digits)} | {cell(row.get('mean'), digits)} | "
                     f"{cell(row.get('sigma'), digits)} | {cell(row.get('worst'), digits)} | {row.get('sample', '')} | {held} |")
    nominal = ", ".join(found["nominal_breaks"]) if found["nominal_breaks"] else "none"
    lines += [
        "",
        f"Of {found['count']} samples, {found['rails']} put a gate within 0.05 V of a rail or a body outside the rails, "
        f"{found['no_op']} have no operating point, and {found['unresolved']} keep an operating point off the rails after "
        f"a re-solve from a start-up transient. A sample of either of the last two kinds breaks every held row; one "
        f"without an operating point is left out of the statistics, and one left off the rails is in them. The nominal "
        f"run breaks these held rows: {nominal}. "
        f"The runs are in {folder}.",
    ]
    return lines


def section(summaries, seeds=SEEDS):
    """The report's mismatch section; summaries are (crossing, gate_loop, summary, folder)."""
    names = []
    for crossing, gate_loop, _, _ in summaries:
        passives = "typical passives" if crossing.res == "typ" else f"{crossing.res} passives"
        names.append(f"{crossing_title(crossing, gate_loop)} with {passives}")
    libraries = [f"mos_{crossing.process}_mismatch, res_{crossing.res}_mismatch, cap_{crossing.cap}_mismatch and "
                 f"hbt_{crossing.res}_mismatch at {crossing.corner or crossing.process}" for crossing, *_ in summaries]
    lines = [
        HEADING,
        "",
        f"The chosen design of cells/lna_cgcs/sizes.toml is run with {len(seeds)} mismatch samples, seeds {seeds[0]} to "
        f"{seeds[-1]} by `.options seed=N`, at {len(summaries)} crossings: {'; '.join(names)}. "
        f"Each sample loads the kit's mismatch sections of its corner ({'; '.join(libraries)}), "
        "and the nominal is the same bench on the corner's sections without mismatch. "
        "The samples confirm the 3-sigma margin of M1's current replica, and they are not its criterion. "
        "The M1 current error is taken against the nominal run at the same crossing.",
        "",
        "The values that each sample drew are in drawn.toml of its run folder. A sample that breaks a held row "
        "(S11, mu, the rails, a body current or the supply) is kept in tests/cases/mismatch, named by crossing and row, with every "
        "drawn value set explicitly, and the table names it by that case. A sample without an operating point breaks every held row "
        "and is left out of the statistics only. S21 and NF are out of reach for this topology and are listed without a count.",
    ]
    for crossing, gate_loop, found, folder in summaries:
        lines += [""] + table_lines(crossing, gate_loop, found, folder)
        if found.get("resolved"):
            lines += ["", "Operating points solved again from the end of a start-up transient:", ""]
            lines += startup.table(["bench", "first result", "start-up end, M1 (mA)", "re-solved", "resolved", "runs"],
                                   startup.resolve_rows(found["resolved"]))
    return "\n".join(lines) + "\n"


def replace_section(text, new):
    """The report with its mismatch section, from the heading to the end, replaced, or appended where it has none."""
    starts = [match.start() for match in re.finditer(rf"^{re.escape(HEADING)}$", text, re.MULTILINE)]
    if len(starts) > 1:
        raise ValueError(f"the report has {len(starts)} headings {HEADING!r}")
    if starts:
        return text[:starts[0]] + new
    if not text:
        return new
    return text + ("\n" if text.endswith("\n") else "\n\n") + new


def clear_cases(folder):
    """Removes the cases an earlier run wrote; files without the header stay."""
    for path in sorted(Path(folder).glob("*.toml")):
        if path.read_text().startswith(MADE_BY):
            path.unlink()


def sample_name(seed, case):
    return case[:-len(".toml")] if case else f"seed {seed}"


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run(design, seeds=SEEDS, crossings=CROSSINGS, runs=RUNS, cases=CASES):
    """Runs the nominal and every seed at each crossing; writes each sample's drawn values and the breaking cases."""
    guesses = lna.solve_bias([design], [crossing for crossing, _ in crossings], runs / "devices")
    benches = []
    for crossing, gate_loop in crossings:
        solved = guesses[design][crossing]
        for seed in (None,) + tuple(seeds):
            benches.append(lna.Bench(design, crossing, bias="circuit", seed=seed, gate_loop=gate_loop, solved=solved))
    benches = attempts.with_guesses(benches, [runs / bench.crossing.name / "guess" / bench.key for bench in benches])
    jobs = [(runs / bench.crossing.name / bench.key, sample_deck(bench), lna.OUTPUTS) for bench in benches]
    texts = spice.run_all(jobs, errors=True)

    results = {}
    unread = []
    for bench, (folder, deck, _), text in zip(benches, jobs, texts):
        if isinstance(text, spice.SpiceError):
            result = {"run": folder, "error": str(text).split(": ", 1)[-1]}
            output = (folder / "stdout.txt").read_text() if (folder / "stdout.txt").is_file() else ""
        else:
            result = lna.read(folder, text)
            result["rail_faults"] = lna.rail_faults(result["op"], bench.crossing.vdd)
            result["run"] = folder
            output = text
        if bench.seed is not None:
            # the set values print ahead of op, so a run without an operating point still names its part
            try:
                drawn = read_drawn(output, flatten(deck), resolved="error" not in result)
            except spice.SpiceError:
                if "error" not in result:
                    raise
                unread.append((bench, folder))
            else:
                write_drawn(folder, bench.crossing, bench.gate_loop, bench.seed, drawn)
                result["drawn"] = drawn
        results[bench.crossing, bench.seed] = result

    # a run stopped by its time-out printed nothing, so its part is read from a deck that only prints the set values
    readouts = [(folder.parent / "drawn" / folder.name, drawn_deck(bench), ()) for bench, folder in unread]
    for (bench, folder), job, text in zip(unread, readouts, spice.run_all(readouts)):
        drawn = read_drawn(text, flatten(job[1]), resolved=False)
        write_drawn(folder, bench.crossing, bench.gate_loop, bench.seed, drawn)
        results[bench.crossing, bench.seed]["drawn"] = drawn

    # an op that fails or leaves the rails is solved again; the re-solved run stands in, an unresolved one breaks every row
    again = [bench for bench in benches if startup.needed(results[bench.crossing, bench.seed])]
    redone = startup.resolve_all([(bench, results[bench.crossing, bench.seed]) for bench in again], runs / "resolve") if again else []
    resolved = {}
    for bench, found in zip(again, redone):
        first = results[bench.crossing, bench.seed]
        resolved.setdefault(bench.crossing, []).append(found)
        if found["resolved"]:
            results[bench.crossing, bench.seed] = dict(found, drawn=first.get("drawn"))
        elif "op" in found:
            results[bench.crossing, bench.seed] = dict(found, drawn=first.get("drawn"), unresolved="; ".join(found["why"]))
        else:
            results[bench.crossing, bench.seed] = {"run": first.get("run", found["run"]), "drawn": first.get("drawn"),
                                                   "error": "unresolved after a start-up transient: " + "; ".join(found["why"])}

    written = {}
    samples = {}
    for crossing, gate_loop in crossings:
        nominal_im1 = figures(results[crossing, None]).get("im1", math.nan)
        samples[crossing] = []
        for seed in seeds:
            result = results[crossing, seed]
            found = figures(result)
            broken = breaks(found)
            case = None
            if broken:
                case = case_name(crossing, broken, written)
                written[case] = case_text(design, crossing, gate_loop, guesses[design][crossing], seed, found, nominal_im1,
                                          broken, result["drawn"])
            samples[crossing].append([seed, case, found])
    if not written:
        # with no break at all the sample of the largest M1 error is kept, so that the case test still has a sample
        crossing, gate_loop = crossings[0]
        nominal = figures(results[crossing, None])
        nominal_im1 = nominal["im1"]
        biased = [entry for entry in samples[crossing] if "error" not in entry[2]]
        entry = biased[worst([row_value(found, "m1_error_pct", nominal) for _, _, found in biased], "abs")]
        entry[1] = case_name(crossing, ["held"], written)
        written[entry[1]] = case_text(design, crossing, gate_loop, guesses[design][crossing], entry[0], entry[2],
                                      nominal_im1, [], results[crossing, entry[0]]["drawn"])
    cases.mkdir(parents=True, exist_ok=True)
    clear_cases(cases)
    for name, text in written.items():
        (cases / name).write_text(text)

    summaries = []
    for crossing, gate_loop in crossings:
        named = [(sample_name(seed, case), found) for seed, case, found in samples[crossing]]
        found = summary(figures(results[crossing, None]), named)
        found["resolved"] = resolved.get(crossing, [])
        summaries.append((crossing, gate_loop, found, relative(runs / crossing.name)))
    return summaries, written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.mismatch")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="only the first N seeds, for a trial")
    options = parser.parse_args(argv)
    seeds = SEEDS[:options.seeds]
    try:
        design = sizes.read()
        summaries, written = run(design, seeds)
        text = REPORT.read_text() if REPORT.is_file() else ""
        REPORT.write_text(replace_section(text, section(summaries, seeds)))
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"sizing mismatch: {error}", file=sys.stderr)
        return 2
    print(f"sizing mismatch: {len(seeds)} seeds at {len(CROSSINGS)} crossings, {len(written)} cases in {relative(CASES)}, "
          f"section {HEADING!r} of {relative(REPORT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
