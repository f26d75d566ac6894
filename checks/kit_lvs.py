"""Kit LVS agreement: the kit's KLayout LVS deck extracts each cell, and its devices are held to the own netlist.

The deck is the kit's run_lvs.py in deep mode, run with --net_only (extraction without its own comparison),
--no_simplify (so that every finger stays a device of its own) and --top_lvl_pins. Every MOS device on each
side becomes fingers, each with its model, width, length, gate net, body net and the pair of diffusion nets;
the two sides must hold the same fingers the same number of times, so W, L and the finger count of every device
agree exactly, and a device on one side only fails. Nets are matched by name: the deck names a net by its
label, joining two labels of one net with '|', and weave labels every port. Every net of the cells built so
far is a port; a net without a label gets a name such as $5 from the deck and then fails to match.

For each isolated_nmos of the placement file the body must be its own net: the extracted body of its devices
is the net labelled with its `b` and holds no label of its `sub`.

The check fails on a deck run that does not end, exits with an error or writes no netlist, and on any line of
either netlist that it cannot read.

Usage: python -m checks.kit_lvs CELL...   (reads build/CELL/CELL.gds, build/CELL/CELL.spice and
cells/CELL/place.toml; the deck's run folder is build/checks/kit_lvs/CELL)
"""

import re
import shutil
import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

from checks.layout import CheckError, gds_path, kit_root, main, read_place

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# a hang guard only: the deck takes about 4 s on a primitive
DECK_TIMEOUT_S = 900

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

Device = namedtuple("Device", "name model nets params")
Finger = namedtuple("Finger", "model w l gate body diffusions")


def run_deck():
    deck = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise CheckError(f"{deck}: no such file")
    return deck


def extract(gds, topcell, run_dir):
    """Runs the kit deck on a GDS and returns the text of the netlist it extracts."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such file")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [
        sys.executable,
        str(run_deck()),
        f"--layout={gds.resolve()}",
        f"--run_dir={run_dir.resolve()}",
        f"--topcell={topcell}",
        "--run_mode=deep",
        "--net_only",
        "--no_simplify",
        "--top_lvl_pins",
    ]
    with (run_dir / "deck.out").open("w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            raise CheckError(f"the kit deck did not end within {DECK_TIMEOUT_S} s on {gds}") from None
    if done.returncode != 0:
        raise CheckError(f"the kit deck exited with {done.returncode} on {gds} (see {run_dir / 'deck.out'})")
    netlist = run_dir / f"{topcell}_extracted.cir"
    if not netlist.is_file():
        raise CheckError(f"the kit deck wrote no netlist for {topcell} (see {run_dir / 'deck.out'})")
    return netlist.read_text()


def number(text):
    """A SPICE value such as 2u, 0.13u or 1e-20."""
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number_}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse(text, cell, others=None):
    """The devices of subcircuit cell in a SPICE netlist: MOS lines of the deck (M) and instances of kit models (X).

    Any other element fails, unless a list is given as others: then its fields are added to that list.
    """
    inside = False
    ended = False
    devices = []
    for line_number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise CheckError(f"line {line_number}: .subckt without a name")
            if fields[1] == cell:
                if inside or ended:
                    raise CheckError(f"line {line_number}: subcircuit {cell} opens twice")
                inside = True
            continue
        if head == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if head in (".end", ".global") or not inside:
            continue
        if others is not None and not is_mos(fields):
            others.append(fields)
            continue
        devices.append(device(fields, line_number))
    if not ended:
        raise CheckError(f"subcircuit {cell} is missing or cut short (no .ends)")
    if not devices:
        raise CheckError(f"subcircuit {cell} holds no device")
    return devices


def is_mos(fields):
    return fields[0][0].upper() in "MX" and any(field in MOS_MODELS for field in fields[1:])


def device(fields, line_number):
    """One MOS element: M name d g s b model params, or X name d g s b model params."""
    name = fields[0]
    if name[0].upper() not in "MX":
        raise CheckError(f"line {line_number}: {name}: the agreement check reads MOS devices only")
    positional = [field for field in fields[1:] if "=" not in field]
    named = [field for field in fields[1:] if "=" in field]
    if len(positional) != 5 or fields[1 : 1 + len(positional)] != positional:
        raise CheckError(f"line {line_number}: {name}: expected four nets and a model before the parameters")
    model = positional[4]
    if model not in MOS_MODELS:
        raise CheckError(f"line {line_number}: {name}: model {model} is not one the agreement check reads")
    params = {}
    for field in named:
        key, _, value = field.partition("=")
        if not key or not value:
            raise CheckError(f"line {line_number}: {name}: cannot read {field!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"line {line_number}: {name}: no {key}")
    nets = tuple(net.replace("\\", "") for net in positional[:4])
    return Device(name, model, nets, params)


def nanometres(text):
    value = number(text) * 1e9
    if abs(value - round(value)) > 1e-3:
        raise CheckError(f"{text} is not a whole number of nanometres")
    return round(value)


def fingers(devices):
    """Counts of fingers: each device of ng fingers and multiplier m gives ng * m fingers of width w / ng."""
    counts = Counter()
    for item in devices:
        ng = round(number(item.params.get("ng", item.params.get("nf", "1"))))
        m = round(number(item.params.get("m", "1")))
        if ng < 1 or m < 1:
            raise CheckError(f"{item.name}: ng {ng} and m {m} must be at least 1")
        total = nanometres(item.params["w"])
        if total % ng:
            raise CheckError(f"{item.name}: width {item.params['w']} does not split into {ng} equal fingers")
        drain, gate, source, body = item.nets
        key = Finger(item.model, total // ng, nanometres(item.params["l"]), gate, body, tuple(sorted((drain, source))))
        counts[key] += ng * m
    return counts


def describe(finger):
    diffusions = "/".join(finger.diffusions)
    return (
        f"{finger.model} w {finger.w / 1000:g} um l {finger.l / 1000:g} um, gate {finger.gate}, body {finger.body}, "
        f"diffusions {diffusions}"
    )


def compare(own_text, extracted_text, cell, place):
    """Differences between the own netlist and the deck's extraction, as lines; none when they agree."""
    own = parse(own_text, cell)
    extracted = parse(extracted_text, cell)
    problems = []
    own_fingers = fingers(own)
    extracted_fingers = fingers(extracted)
    for key in sorted(set(own_fingers) | set(extracted_fingers)):
        mine, theirs = own_fingers[key], extracted_fingers[key]
        if mine != theirs:
            problems.append(f"{mine} finger(s) in the own netlist and {theirs} in the extraction: {describe(key)}")
    joined = sorted({net for item in extracted for net in item.nets if "|" in net})
    for net in joined:
        problems.append(f"the extraction joins the labels {', '.join(net.split('|'))} into one net")
    for primitive in place.get("primitive", []):
        if primitive["kind"] != "isolated_nmos":
            continue
        body, substrate = primitive["nets"].get("b"), primitive["nets"].get("sub")
        if body is None or substrate is None:
            raise CheckError(f"isolated_nmos {primitive['name']} names no b or sub net")
        prefix = f"X{primitive['name']}"
        mine = [item for item in own if item.name == prefix or item.name.startswith(prefix + "_")]
        if not mine:
            problems.append(f"the own netlist has no device of isolated_nmos {primitive['name']}")
        for item in mine:
            if item.nets[3] != body:
                problems.append(f"the own netlist puts the body of {item.name} on {item.nets[3]}, not on its own net {body}")
        bodies = {item.nets[3] for item in extracted}
        if body not in bodies:
            problems.append(f"no extracted device has its body on {body}, the isolated body of {primitive['name']}")
        for net in sorted(bodies):
            if substrate in net.split("|"):
                problems.append(f"an extracted body is on {net}, the substrate net {substrate} of {primitive['name']}")
    return problems


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    own_path = Path(build) / cell / f"{cell}.spice"
    if not own_path.is_file():
        raise CheckError(f"{own_path}: no such file")
    extracted = extract(gds_path(cell, build), cell, Path(build) / "checks" / "kit_lvs" / cell)
    problems = compare(own_path.read_text(), extracted, cell, place)
    for problem in problems:
        report.fail(cell, problem)
    if not problems:
        counts = fingers(parse(extracted, cell))
        total = sum(counts.values())
        report.ok(cell, f"{total} extracted fingers agree with the own netlist in model, W, L, nets and count")


if __name__ == "__main__":
    sys.exit(main("kit_lvs", check_cell, workers=4))
