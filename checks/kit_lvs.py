"""Kit LVS agreement: the kit's KLayout LVS deck extracts each cell, and its devices are held to the own netlist.

The deck is the kit's run_lvs.py in deep mode, run with --net_only (extraction without its own comparison),
--no_simplify (so that every finger stays a device of its own) and --top_lvl_pins. Every MOS device on each
side becomes fingers, each with its model, width, length, gate net, body net and the pair of diffusion nets;
the two sides must hold the same fingers the same number of times, so W, L and the finger count of every device
agree exactly, and a device on one side only fails. A resistor (rppd, rhigh) or MIM unit (cap_rfcmim, which the
deck names rfcmim) is one device with its model, w, l, bends or feed width, the nets of its two ends and its
substrate net, and is held to the same exact agreement. Nets are matched by name: the deck names a net by its
label, joining two labels of one net with '|', and weave labels every port. A net of the own netlist that is
no port (the middle of two strips in series) has no label, so the deck names it $N: such nets are matched to
the extraction's unlabelled nets by the devices on them, one to one.

The deck drops every device whose terminals all lie on one net (a dummy strip with both heads and its
substrate on sub) before it writes its netlist, whatever the options, so such devices are left out on both
sides and named in a note; checks/dummies.py holds the dummy strips in the layout.

For each isolated_nmos of the placement file the body must be its own net: the extracted body of its devices
is the net labelled with its `b` and holds no label of its `sub`.

The check fails on a deck run that does not end, exits with an error or writes no netlist, on a device that
the deck's log says it could not extract, and on any line of either netlist that it cannot read.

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
# kit models of the passive devices, with the element letters that may carry each
PASSIVE_MODELS = {"rppd": "RX", "rhigh": "RX", "cap_rfcmim": "CX"}
RESISTOR_MODELS = ("rppd", "rhigh")
# the deck's device names that differ from the kit's model names
DECK_NAMES = {"rfcmim": "cap_rfcmim"}
# what the deck's extractors log when a device marker holds a device they cannot build
COMPLAINTS = ("No. of ports exist", "don't touch device marker", "doesn't exist, please recheck", "are invalid")
# a bound on the ways to pair the own netlist's unlabelled nets with the extraction's
MATCH_TRIES = 10000
# a hang guard only: the deck takes about 4 s on a primitive
DECK_TIMEOUT_S = 900

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

Device = namedtuple("Device", "name model nets params")
Finger = namedtuple("Finger", "model w l gate body diffusions")
# ends in order (top, bottom) for a MIM unit, sorted for a resistor; extra holds (name, value) pairs
Unit = namedtuple("Unit", "model w l ends sub extra")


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


def complaints(gds, run_dir):
    """Lines of the deck's log, after their time stamp, in which an extractor says it left a device out."""
    log = Path(run_dir) / f"{Path(gds).stem}.log"
    if not log.is_file():
        raise CheckError(f"the kit deck wrote no log {log}")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        text = line.split(") : ", 1)[-1].strip()
        if any(mark in text for mark in COMPLAINTS):
            found.append(text)
    return found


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


def subcircuits(text):
    """Every subcircuit of a netlist: {name: (ports, [(line, fields)], whether it ends)}."""
    found = {}
    current = None
    for line_number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2:
                raise CheckError(f"line {line_number}: .subckt without a name")
            if fields[1] in found:
                raise CheckError(f"line {line_number}: subcircuit {fields[1]} opens twice")
            current = fields[1]
            found[current] = ([field.replace("\\", "") for field in fields[2:] if "=" not in field], [], False)
            continue
        if head == ".ends":
            if current is not None:
                names, body, _ = found[current]
                found[current] = (names, body, True)
                current = None
            continue
        if head in (".end", ".global") or current is None:
            continue
        found[current][1].append((line_number, fields))
    return found


def placed_cell(fields, known):
    """The subcircuit that an X line places, where it names one of the netlist's own and no kit model."""
    positional = [field for field in fields[1:] if "=" not in field]
    if fields[0][0].upper() != "X" or not positional or model_of(fields) is not None:
        return None
    return positional[-1] if positional[-1] in known else None


def parse(text, cell, others=None, descended=None):
    """The devices of subcircuit cell in a SPICE netlist: MOS (M), resistor (R) and capacitor (C) lines of the
    deck and instances of kit models (X).

    An X line that places another subcircuit of the netlist is descended into: its devices come in with the names
    and inner nets prefixed by the instance (Xl1/Xm1_f1, Xl1/n3) and its ports on the nets of the X line. With a
    list as descended, each placed subcircuit's instance is added to it as (instance, subcircuit). Any other element
    fails, unless a list is given as others: then its fields are added to that list.
    """
    known = subcircuits(text)
    if cell not in known or not known[cell][2]:
        raise CheckError(f"subcircuit {cell} is missing or cut short (no .ends)")
    devices = []

    def gather(name, prefix, nets, inside):
        port_names, body, ends = known[name]
        if not ends:
            raise CheckError(f"subcircuit {name} is missing or cut short (no .ends)")
        for line_number, fields in body:
            child = placed_cell(fields, known)
            if child is not None:
                if child in inside:
                    raise CheckError(f"line {line_number}: {fields[0]}: subcircuit {child} places itself through {' and '.join(inside)}")
                positional = [field.replace("\\", "") for field in fields[1:] if "=" not in field][:-1]
                child_ports = known[child][0]
                if len(positional) != len(child_ports):
                    raise CheckError(f"line {line_number}: {fields[0]}: {len(positional)} nets for the {len(child_ports)} ports of {child}")
                if descended is not None:
                    descended.append((prefix + fields[0], child))
                outer = [nets.get(net, prefix + net) for net in positional]
                gather(child, prefix + fields[0] + "/", dict(zip(child_ports, outer)), inside + [child])
                continue
            if others is not None and model_of(fields) is None:
                others.append(fields)
                continue
            item = device(fields, line_number)
            mapped = tuple(nets.get(net, prefix + net) for net in item.nets)
            devices.append(Device(prefix + item.name, item.model, mapped, item.params))

    top_ports = known[cell][0]
    gather(cell, "", {net: net for net in top_ports}, [cell])
    if not devices:
        raise CheckError(f"subcircuit {cell} holds no device")
    return devices


def holds(text, cell):
    """True when a netlist opens subcircuit cell."""
    return any(line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell] for _, line in logical_lines(text))


def ports(text, cell):
    """The port names of subcircuit cell."""
    known = subcircuits(text)
    if cell not in known:
        raise CheckError(f"subcircuit {cell} is missing")
    return known[cell][0]


def model_of(fields):
    """The kit model of an element the check reads, or None."""
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        return None
    model = DECK_NAMES.get(positional[-1].lower(), positional[-1])
    return model if model in MOS_MODELS or model in PASSIVE_MODELS else None


def device(fields, line_number):
    """One element: M or X name d g s b model params for a MOS, R, C or X name a b sub model params for a
    resistor or MIM unit."""
    name = fields[0]
    positional = [field for field in fields[1:] if "=" not in field]
    named = [field for field in fields[1:] if "=" in field]
    model = model_of(fields)
    if model is None and name[0].upper() not in "MX":
        raise CheckError(f"line {line_number}: {name}: the agreement check reads MOS, resistor and MIM devices only")
    if model in PASSIVE_MODELS:
        letters, terminals, count = PASSIVE_MODELS[model], 3, "three"
    else:
        letters, terminals, count = "MX", 4, "four"
    if len(positional) != terminals + 1 or fields[1 : 1 + len(positional)] != positional:
        raise CheckError(f"line {line_number}: {name}: expected {count} nets and a model before the parameters")
    if model is None:
        raise CheckError(f"line {line_number}: {name}: model {positional[-1]} is not one the agreement check reads")
    if name[0].upper() not in letters:
        raise CheckError(f"line {line_number}: {name}: a {model} is no {name[0]} element")
    params = {}
    for field in named:
        key, _, value = field.partition("=")
        if not key or not value:
            raise CheckError(f"line {line_number}: {name}: cannot read {field!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"line {line_number}: {name}: no {key}")
    nets = tuple(net.replace("\\", "") for net in positional[:terminals])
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
        if item.model not in MOS_MODELS:
            continue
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


def units(devices):
    """Counts of resistors and MIM units, each device of multiplier m counting m times."""
    counts = Counter()
    for item in devices:
        if item.model not in PASSIVE_MODELS:
            continue
        m = round(number(item.params.get("m", "1")))
        if m < 1:
            raise CheckError(f"{item.name}: m {m} must be at least 1")
        first, second, substrate = item.nets
        if item.model in RESISTOR_MODELS:
            ends = tuple(sorted((first, second)))
            extra = (("b", round(number(item.params.get("b", "0")))),)
        else:
            if "wfeed" not in item.params:
                raise CheckError(f"{item.name}: no wfeed")
            ends = (first, second)
            extra = (("wfeed", nanometres(item.params["wfeed"])),)
        key = Unit(item.model, nanometres(item.params["w"]), nanometres(item.params["l"]), ends, substrate, extra)
        counts[key] += m
    return counts


def keys(devices):
    return fingers(devices) + units(devices)


def describe(key):
    if isinstance(key, Unit):
        if key.model in RESISTOR_MODELS:
            ends = "ends " + "/".join(key.ends)
        else:
            ends = f"top {key.ends[0]}, bottom {key.ends[1]}"
        extra = ", ".join(f"{name} {value / 1000:g} um" if name == "wfeed" else f"{name} {value}" for name, value in key.extra)
        return f"{key.model} w {key.w / 1000:g} um l {key.l / 1000:g} um, {ends}, substrate {key.sub}, {extra}"
    diffusions = "/".join(key.diffusions)
    return (
        f"{key.model} w {key.w / 1000:g} um l {key.l / 1000:g} um, gate {key.gate}, body {key.body}, "
        f"diffusions {diffusions}"
    )


def shorted(devices):
    """The devices whose terminals all lie on one net, which the deck purges, and the others."""
    gone = [item for item in devices if len(set(item.nets)) == 1]
    return gone, [item for item in devices if len(set(item.nets)) > 1]


def renamed(devices, mapping):
    return [item._replace(nets=tuple(mapping.get(net, net) for net in item.nets)) for item in devices]


def blind(counts):
    """Keys with their sizes dropped, so that only models and nets are left."""
    found = Counter()
    for key, number in counts.items():
        found[key._replace(w=0, l=0, extra=()) if isinstance(key, Unit) else key._replace(w=0, l=0)] += number
    return found


def signature(devices, net, hidden, loose):
    """The devices on a net, as keys with the net named * and the nets of hidden named ?."""
    names = {other: "?" for other in hidden}
    names[net] = "*"
    found = keys(renamed([item for item in devices if net in item.nets], names))
    return blind(found) if loose else found


def match_unlabelled(own, extracted, port_names, loose=False):
    """A map from each own net that is no port to an unlabelled net of the extraction ($N, or X$1/$N inside a placed
    subcircuit), chosen so that both
    sides hold the same devices, or with loose, the same devices but for their sizes. Returns the map and
    whether it was found; when none is, the first map that pairs nets of like devices, or an empty one."""
    inner = sorted({net for item in own for net in item.nets if net not in port_names})
    if not inner:
        return {}, True
    # an unlabelled net of a placed subcircuit reads instance/$N
    free = sorted({net for item in extracted for net in item.nets if net.rsplit("/", 1)[-1].startswith("$")})
    own_signs = {net: signature(own, net, inner, loose) for net in inner}
    free_signs = {net: signature(extracted, net, free, loose) for net in free}
    candidates = {net: [other for other in free if free_signs[other] == own_signs[net]] for net in inner}
    order = sorted(inner, key=lambda net: len(candidates[net]))
    wanted = blind(keys(extracted)) if loose else keys(extracted)
    first = None
    tries = 0

    def search(index, mapping):
        nonlocal first, tries
        if index == len(order):
            tries += 1
            if tries > MATCH_TRIES:
                raise CheckError(f"more than {MATCH_TRIES} ways to pair the own netlist's unlabelled nets with the extraction's")
            if first is None:
                first = dict(mapping)
            held = keys(renamed(own, mapping))
            return dict(mapping) if (blind(held) if loose else held) == wanted else None
        net = order[index]
        for other in candidates[net]:
            if other in mapping.values():
                continue
            mapping[net] = other
            found = search(index + 1, mapping)
            del mapping[net]
            if found is not None:
                return found
        return None

    found = search(0, {})
    if found is not None:
        return found, True
    return first or {}, False


def compare(own_text, extracted_text, cell, place, notes=None):
    """Differences between the own netlist and the deck's extraction, as lines; none when they agree.

    With a list as notes, lines of record are added to it: the devices left out and the nets paired by their
    devices.
    """
    own = parse(own_text, cell)
    extracted = parse(extracted_text, cell)
    own_gone, own = shorted(own)
    extracted_gone, extracted = shorted(extracted)
    port_names = ports(own_text, cell)
    mapping, paired = match_unlabelled(own, extracted, port_names)
    if not paired:
        # devices that differ in size only still pair their nets, so that the lines below name them
        mapping, paired = match_unlabelled(own, extracted, port_names, loose=True)
    problems = []
    if not paired:
        inner = sorted({net for item in own for net in item.nets if net not in port_names})
        problems.append(f"the own netlist's unlabelled net(s) {', '.join(inner)} pair with no unlabelled nets of the extraction")
    own = renamed(own, mapping)
    own_keys = keys(own)
    extracted_keys = keys(extracted)
    for key in sorted(set(own_keys) | set(extracted_keys), key=lambda key: (type(key).__name__, key)):
        mine, theirs = own_keys[key], extracted_keys[key]
        if mine != theirs:
            what = "finger(s)" if isinstance(key, Finger) else "device(s)"
            problems.append(f"{mine} {what} in the own netlist and {theirs} in the extraction: {describe(key)}")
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
        mine = [item for item in own + own_gone if item.name == prefix or item.name.startswith(prefix + "_")]
        if not mine:
            problems.append(f"the own netlist has no device of isolated_nmos {primitive['name']}")
        for item in mine:
            if item.nets[3] != body:
                problems.append(f"the own netlist puts the body of {item.name} on {item.nets[3]}, not on its own net {body}")
        bodies = {item.nets[3] for item in extracted if item.model in MOS_MODELS}
        if body not in bodies:
            problems.append(f"no extracted device has its body on {body}, the isolated body of {primitive['name']}")
        for net in sorted(bodies):
            if substrate in net.split("|"):
                problems.append(f"an extracted body is on {net}, the substrate net {substrate} of {primitive['name']}")
    if notes is not None:
        for side, gone in (("own netlist", own_gone), ("extraction", extracted_gone)):
            if gone:
                names = ", ".join(f"{item.name} ({item.model} on {item.nets[0]})" for item in gone)
                notes.append(
                    f"left out of the {side}, because the deck purges a device whose terminals all lie on one net: {names}"
                )
        for net, other in sorted(mapping.items()):
            notes.append(f"the own net {net}, no port, is the extraction's unlabelled {other}")
    return problems


def agreed(devices):
    """The line of a cell whose extraction agrees: what it holds and what agrees."""
    counts = keys(devices)
    parts = []
    held = ["model", "W", "L"]
    total = sum(count for key, count in counts.items() if isinstance(key, Finger))
    if total:
        parts.append(f"{total} extracted fingers")
    for model in PASSIVE_MODELS:
        total = sum(count for key, count in counts.items() if isinstance(key, Unit) and key.model == model)
        if total:
            parts.append(f"{total} extracted {model} devices")
            extra = "bends" if model in RESISTOR_MODELS else "feed width"
            if extra not in held:
                held.append(extra)
    return f"{' and '.join(parts)} agree with the own netlist in {', '.join(held)}, nets and count"


def check_cell(report, cell, build="build"):
    place = read_place(cell)
    own_path = Path(build) / cell / f"{cell}.spice"
    if not own_path.is_file():
        raise CheckError(f"{own_path}: no such file")
    gds = gds_path(cell, build)
    run_dir = Path(build) / "checks" / "kit_lvs" / cell
    extracted = extract(gds, cell, run_dir)
    for line in complaints(gds, run_dir):
        report.fail(cell, f"the kit deck left a device out and logged: {line}")
    if not holds(extracted, cell):
        report.fail(cell, f"the deck's netlist holds no subcircuit {cell}: it extracted no device, and it drops a circuit without one")
        return
    notes = []
    problems = compare(own_path.read_text(), extracted, cell, place, notes)
    for problem in problems:
        report.fail(cell, problem)
    if not problems and not report.failed:
        _, devices = shorted(parse(extracted, cell))
        report.ok(cell, agreed(devices))
    for note in notes:
        report.note(cell, note)


if __name__ == "__main__":
    sys.exit(main("kit_lvs", check_cell, workers=4, descends=True))
