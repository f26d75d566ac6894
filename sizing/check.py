import argparse
import re
import sys
from pathlib import Path

from . import attempts, lna, sizes, spice, tables

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "sizing.md"
RUNS = ROOT / "build" / "sizing" / "runs"

# each table is the first one below its heading in doc/sizing.md
SECTIONS = {"result": "### Result table", "supply": "### Supply current", "bias": "### Bias", "stability": "### Stability"}
BY_NAME = {crossing.name: crossing for crossing in attempts.RESULT_CROSSINGS + attempts.SUPPLY_CROSSINGS}
RUN = re.compile(r"\| sizing/runs/lna/circuit/(\w+)/\w+ \|$")
SUPPLY_RUN = re.compile(r"\| sizing/runs/lna/supply/(\w+)/\w+ \|$")


def committed_tables(text):
    """The result, bias and stability tables of the report, each as (header line, {crossing label: row line})."""
    lines = text.splitlines()
    found = {}
    for name, heading in SECTIONS.items():
        if lines.count(heading) != 1:
            raise ValueError(f"the report has {lines.count(heading)} headings {heading!r}, not one")
        start = lines.index(heading) + 1
        while start < len(lines) and not lines[start].startswith("|"):
            if lines[start].startswith("#"):
                raise ValueError(f"no table under {heading!r}")
            start += 1
        table = []
        while start < len(lines) and lines[start].startswith("|"):
            table.append(lines[start])
            start += 1
        found[name] = split(table, heading)
    return found


def split(table, where):
    if len(table) < 3 or set(table[1].replace("|", "")) != {"-"}:
        raise ValueError(f"the table under {where!r} has no header and rows")
    rows = {}
    for line in table[2:]:
        label = line.split("|")[1].strip()
        if not label or label in rows:
            raise ValueError(f"the table under {where!r} has an empty or repeated row {label!r}")
        rows[label] = line
    return table[0], rows


def attempt_of(committed):
    """The folder of the chosen design's runs at each gate-loop inductance, as the result table's run column names them.

    The runs of one inductance must sit in one folder of sizing/runs/lna/circuit; the study can leave the runs at 0 nH
    in the folder of a later attempt of the same design.
    """
    header, rows = committed["result"]
    found = {}
    for label, row in rows.items():
        match = RUN.search(row)
        henry = label.rsplit(", ", 1)[-1]
        if not match or not henry.endswith(" nH"):
            raise ValueError(f"the result table's row {label!r} names no run in sizing/runs/lna/circuit or no inductance")
        found.setdefault(float(henry[:-3]) * 1e-9, set()).add(match.group(1))
    if any(len(names) != 1 for names in found.values()):
        raise ValueError(f"the result table's runs of one inductance are not in one folder: {found}")
    names = {henry: names.pop() for henry, names in found.items()}
    supplied = {match.group(1) if match else None for match in map(SUPPLY_RUN.search, committed["supply"][1].values())}
    if len(supplied) != 1 or None in supplied:
        raise ValueError(f"the supply table's runs are not in one folder of sizing/runs/lna/supply: {sorted(map(str, supplied))}")
    names["supply"] = supplied.pop()
    return names


def split_crossings(crossings):
    """The asked crossings of the result tables and of the supply table, each in the study's order."""
    asked = set(crossings)
    return (tuple(c for c in attempts.RESULT_CROSSINGS if c in asked), tuple(c for c in attempts.SUPPLY_CROSSINGS if c in asked))


def simulate(design, crossings, runs, names):
    """The chosen design's runs of the study, in the study's own folders: full runs with noise at every gate-loop inductance.

    names gives the folder of each inductance's runs, as attempt_of reads them.
    """
    swept, supplied = split_crossings(crossings)
    folder = runs / "lna"
    devices = runs / "devices"
    if set(names) - {"supply"} != set(attempts.INDUCTANCES):
        raise ValueError(f"the result table has runs at {sorted(set(names) - {'supply'})} H, not at {list(attempts.INDUCTANCES)}")
    fresh = {}
    if swept:
        guesses = lna.solve_bias([design], swept, devices)
        results = attempts.evaluate([design], swept, folder / "circuit", bias="circuit", solved=guesses, names=[names[0.0]])
        loops = {}
        for gate in attempts.GATE_LOOPS:
            swept_runs = attempts.evaluate([design], swept, folder / "circuit", bias="circuit", gate_loop=gate, solved=guesses,
                                           names=[names[gate]])
            loops.update({key + (gate,): value for key, value in swept_runs.items()})
        fresh["result"] = tables.result_table(design, results, loops, swept)
        fresh["bias"] = tables.op_table(design, results, swept)
        fresh["stability"] = tables.stability_table(design, results, loops, swept)
    if supplied:
        guesses = lna.solve_bias([design], supplied, devices)
        found = attempts.evaluate([design], supplied, folder / "supply", bias="circuit", solved=guesses, names=[names["supply"]], op_only=True)
        fresh["supply"] = tables.supply_table(design, found, supplied)
    return fresh


def expected_rows(name, crossings):
    swept, supplied = split_crossings(crossings)
    if name == "result":
        return {tables.run_label(crossing, henry) for crossing in swept for henry in attempts.INDUCTANCES}
    if name == "supply":
        return {crossing.label for crossing in supplied}
    return {crossing.label for crossing in swept}


def differences(committed, fresh, crossings):
    """Lines of every table that the runs give otherwise than the report; with fewer crossings, only theirs are compared."""
    found = []
    whole = set(crossings) == set(BY_NAME.values())
    for name, (header, rows) in committed.items():
        labels = expected_rows(name, crossings)
        if not labels:
            continue
        if name not in fresh:
            raise ValueError(f"the runs give no {name} table")
        fresh_header, fresh_rows = split(fresh[name].splitlines(), name)
        if fresh_header != header:
            found.append(f"{name} header\n  report: {header}\n  runs:   {fresh_header}")
        if set(fresh_rows) != labels:
            raise ValueError(f"the {name} table of the runs has rows {sorted(fresh_rows)}, not the crossings asked for")
        if whole and set(rows) != labels:
            found.append(f"{name}: the report has rows {sorted(rows)}, the runs {sorted(labels)}")
        for label in sorted(labels):
            if rows.get(label) != fresh_rows[label]:
                found.append(f"{name}, {label}\n  report: {rows.get(label, 'no row')}\n  runs:   {fresh_rows[label]}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.check")
    parser.add_argument("--sizes", type=Path, default=sizes.PATH)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--crossing", action="append", choices=sorted(BY_NAME), help="only this crossing (repeatable)")
    options = parser.parse_args(argv)
    crossings = tuple(BY_NAME[name] for name in options.crossing) if options.crossing else tuple(BY_NAME.values())
    try:
        committed = committed_tables(options.report.read_text())
        design = sizes.read(options.sizes)
        found = differences(committed, simulate(design, crossings, options.runs, attempt_of(committed)), crossings)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"sizing check: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    where = ", ".join(crossing.label for crossing in crossings) if options.crossing else "every crossing"
    if found:
        print(f"sizing check: FAIL, {len(found)} rows differ from {options.report.name} at {where}")
        return 1
    print(f"sizing check: the result, supply, bias and stability tables of {options.report.name} come out as committed at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
