import argparse
import re
import sys
from pathlib import Path

from . import attempts, lna, sizes, spice, tables

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "sizing.md"
RUNS = ROOT / "build" / "sizing" / "runs"

# each table is the first one below its heading in doc/sizing.md
SECTIONS = {"result": "### Result table", "bias": "### Bias", "stability": "### Stability"}
BY_NAME = {crossing.name: crossing for crossing in attempts.RESULT_CROSSINGS}
RUN = re.compile(r"\| sizing/runs/lna/circuit/(\w+)/\w+ \|$")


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
    """The folder of the chosen design's runs, as the result table's run column names it."""
    header, rows = committed["result"]
    found = [RUN.search(row) for row in rows.values()]
    names = {match.group(1) if match else None for match in found}
    if len(names) != 1 or None in names:
        raise ValueError(f"the result table's runs are not in one folder of sizing/runs/lna/circuit: {sorted(map(str, names))}")
    return names.pop()


def simulate(design, crossings, runs, name):
    """The chosen design's runs of the study, in the study's own folders: full runs with noise and the gate-loop sweep."""
    guesses = lna.solve_bias([design], crossings, runs / "devices")
    folder = runs / "lna"
    results = attempts.evaluate([design], crossings, folder / "circuit", bias="circuit", solved=guesses, names=[name])
    loops = attempts.gate_loops(design, crossings, folder, guesses, name)
    return {
        "result": tables.result_table(design, results, loops, crossings),
        "bias": tables.op_table(design, results, crossings),
        "stability": tables.stability_table(design, results, loops, crossings),
    }


def differences(committed, fresh, crossings):
    """Lines of every table that the runs give otherwise than the report; with fewer crossings, only theirs are compared."""
    found = []
    labels = {crossing.label for crossing in crossings}
    for name, (header, rows) in committed.items():
        fresh_header, fresh_rows = split(fresh[name].splitlines(), name)
        if fresh_header != header:
            found.append(f"{name} header\n  report: {header}\n  runs:   {fresh_header}")
        if set(fresh_rows) != labels:
            raise ValueError(f"the {name} table of the runs has rows {sorted(fresh_rows)}, not the crossings asked for")
        if len(crossings) == len(attempts.RESULT_CROSSINGS) and set(rows) != labels:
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
    crossings = tuple(BY_NAME[name] for name in options.crossing) if options.crossing else attempts.RESULT_CROSSINGS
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
    print(f"sizing check: the result, bias and stability tables of {options.report.name} come out as committed at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
