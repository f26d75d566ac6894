"""The README's worst figures of the block at schematic level, held to doc/sizing.md's result table.

A row whose limit is a maximum is worst where its column is greatest, and one whose limit is a minimum where it is
least, so nf_lowest, the least NF in band at each crossing, is worst at the crossing where that least is greatest.
The README's figure must be that worst value and its crossing one of the crossings that give it. A crossing written
without its gate-loop inductance names the crossing at every inductance of the table, and each must give it. The
supply row is read from the supply table at 0.65 V and is not held here.
"""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
README_HEADING = "### The block's rows at schematic level"
RESULT_HEADING = "### Result table"
# the README's row name and the result table's column that gives its figure at each crossing
COLUMNS = {
    "s21": "S21 min (dB)",
    "s11": "S11 max (dB)",
    "nf": "NF max (dB)",
    "nf_lowest": "NF min (dB)",
    "mu": "mu min",
    "ibody": "body current (uA)",
}
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")
NAME = re.compile(r"^([a-z0-9_]+)[ ,]")


def table_under(text, heading):
    """The first table below a heading, before the next heading: its header cells and its rows of cells."""
    lines = text.splitlines()
    if lines.count(heading) != 1:
        raise ValueError(f"{lines.count(heading)} headings {heading!r}, not one")
    rows = []
    for line in lines[lines.index(heading) + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3 or set("".join(rows[1])) != {"-"}:
        raise ValueError(f"no table with a header and rows under {heading!r}")
    width = len(rows[0])
    for row in rows[2:]:
        if len(row) != width:
            raise ValueError(f"a row under {heading!r} has {len(row)} cells, not {width}: {row}")
    return rows[0], rows[2:]


def number(cell):
    """The number that a cell starts with, bold or not: '**-3.63**', '7.24 dB' and '0.0216 (M2)' are numbers."""
    found = NUMBER.match(cell.replace("*", ""))
    if not found:
        raise ValueError(f"cell {cell!r} starts with no number")
    return float(found.group())


def senses(text):
    """max or min of each [[spec]] of a limits file, by name."""
    found = {}
    for spec in tomllib.loads(text).get("spec", []):
        bounds = [key for key in ("max", "min") if key in spec]
        if len(bounds) != 1:
            raise ValueError(f"spec {spec.get('name')!r} has {bounds or 'no bound'}, not one of max and min")
        found[spec["name"]] = bounds[0]
    return found


def worst(values, sense):
    """The worst of a column's values: the greatest under a maximum, the least under a minimum."""
    if not values:
        raise ValueError("no values")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense {sense!r} is neither max nor min")


def worst_of_column(result, column, sense):
    """The worst value of a result-table column and the crossings that give it."""
    header, rows = result
    if header.count(column) != 1:
        raise ValueError(f"the result table has {header.count(column)} columns {column!r}, not one")
    index = header.index(column)
    values = [(number(row[index]), row[0]) for row in rows]
    value = worst([v for v, _ in values], sense)
    return value, [crossing for v, crossing in values if v == value]


def named(where, result):
    """The result table's crossings that a README crossing names: itself, or without an inductance each of its
    inductances."""
    labels = [row[0] for row in result[1]]
    if where in labels:
        return [where]
    return [label for label in labels if label.startswith(where + ", ") and label.endswith(" nH")]


def readme_rows(text):
    """The README's block rows by name: (figure, crossing)."""
    header, rows = table_under(text, README_HEADING)
    if header[:4] != ["row", "limit", "worst figure", "where"]:
        raise ValueError(f"the README's block table has the header {header}")
    found = {}
    for row in rows:
        name = NAME.match(row[0])
        if not name or name.group(1) in found:
            raise ValueError(f"the README's block table has an unnamed or repeated row {row[0]!r}")
        found[name.group(1)] = (number(row[2]), row[3])
    return found


def mismatches(readme, report, limits):
    result = table_under(report, RESULT_HEADING)
    rows = readme_rows(readme)
    sense = senses(limits)
    found = []
    for name, column in COLUMNS.items():
        if name not in rows:
            raise ValueError(f"the README's block table has no row {name}")
        value, crossings = worst_of_column(result, column, sense[name])
        figure, where = rows[name]
        given = named(where, result)
        if figure != value or not given or not set(given) <= set(crossings):
            found.append(f"{name}: the README gives {figure:g} at {where}, the result table's worst is {value:g} at "
                         f"{' or '.join(crossings)}")
    return found


def test_the_readme_gives_the_worst_of_each_result_column():
    readme = (ROOT / "README.md").read_text()
    report = (ROOT / "doc" / "sizing.md").read_text()
    limits = (ROOT / "signoff" / "lna_cgcs.limits.toml").read_text()
    assert mismatches(readme, report, limits) == []


# small texts in the same forms

LIMITS = """
[[spec]]
name = "s21"
max = 1
[[spec]]
name = "s11"
max = -8
[[spec]]
name = "nf"
max = 6
[[spec]]
name = "nf_lowest"
max = 4
[[spec]]
name = "mu"
min = 1
[[spec]]
name = "ibody"
max = 2
"""
COLUMN_NAMES = list(COLUMNS.values())


def report(rows):
    lines = ["# report", "", RESULT_HEADING, "", "text", "", "| crossing | " + " | ".join(COLUMN_NAMES) + " |",
             "|" + "---|" * (len(COLUMN_NAMES) + 1)]
    lines += ["| " + crossing + " | " + " | ".join(cells) + " |" for crossing, cells in rows]
    return "\n".join(lines + ["", "### Next", ""])


def readme(figures):
    lines = [README_HEADING, "", "text.", "", "| row | limit | worst figure | where | state |", "|---|---|---|---|---|"]
    lines += [f"| {name}, a row | a limit | {figure} | {where} | met |" for name, (figure, where) in figures.items()]
    return "\n".join(lines + ["", "### Pending rows", ""])


CELLS_A = ["**1.5**", "-9.0", "8.0", "5.0", "1.040", "0.01 (M2)"]
CELLS_B = ["2.5", "-8.5", "9.0", "7.0", "1.030", "0.02 (M1)"]
RIGHT = {"s21": ("2.5 dB", "b"), "s11": ("-8.50 dB", "b"), "nf": ("9.0 dB", "b"), "nf_lowest": ("7.0 dB", "b"),
         "mu": ("1.030", "b"), "ibody": ("0.02 uA (M1)", "b")}


@pytest.mark.parametrize("order", [(("a", CELLS_A), ("b", CELLS_B)), (("b", CELLS_B), ("a", CELLS_A))])
def test_the_worst_is_taken_by_the_limit_in_both_orders(order):
    assert mismatches(readme(RIGHT), report(order), LIMITS) == []


def test_the_least_of_a_maximum_row_is_refused():
    # nf_lowest given where its least in band is smallest: the best crossing, not the worst
    wrong = dict(RIGHT, nf_lowest=("5.0 dB", "a"))
    found = mismatches(readme(wrong), report([("a", CELLS_A), ("b", CELLS_B)]), LIMITS)
    assert len(found) == 1 and found[0].startswith("nf_lowest:")


def test_the_right_figure_at_another_crossing_is_refused():
    wrong = dict(RIGHT, mu=("1.030", "a"))
    found = mismatches(readme(wrong), report([("a", CELLS_A), ("b", CELLS_B)]), LIMITS)
    assert len(found) == 1 and found[0].startswith("mu:")


def test_a_tie_accepts_either_crossing():
    tied = ["2.5", "-8.5", "9.0", "7.0", "1.030", "0.02 (M2)"]
    for where in ("a", "b"):
        assert mismatches(readme(RIGHT | {"mu": ("1.030", where)}), report([("a", tied), ("b", CELLS_B)]), LIMITS) == []


def test_a_crossing_without_its_inductance_must_give_the_worst_at_each():
    rows = [("a", CELLS_A), ("c, 0 nH", CELLS_B), ("c, 0.5 nH", CELLS_B)]
    right = {name: (figure, "c") for name, (figure, _) in RIGHT.items()}
    assert mismatches(readme(right), report(rows), LIMITS) == []
    rows[2] = ("c, 0.5 nH", CELLS_B[:4] + ["1.035"] + CELLS_B[5:])
    found = mismatches(readme(right), report(rows), LIMITS)
    assert len(found) == 1 and found[0].startswith("mu:")
    assert len(mismatches(readme(right | {"nf": ("9.0 dB", "d")}), report(rows), LIMITS)) == 2


@pytest.mark.parametrize("values, sense, expected", [
    ([1.0, 3.0], "max", 3.0), ([3.0, 1.0], "max", 3.0), ([1.0, 3.0], "min", 1.0), ([3.0, 1.0], "min", 1.0),
])
def test_worst_in_both_orders(values, sense, expected):
    assert worst(values, sense) == expected


def test_missing_or_garbled_inputs_fail():
    rows = [("a", CELLS_A), ("b", CELLS_B)]
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst([1.0], "most")
    with pytest.raises(ValueError):
        number("n/a")
    with pytest.raises(ValueError):
        mismatches(readme(RIGHT), report(rows).replace(RESULT_HEADING, "### Results"), LIMITS)
    with pytest.raises(ValueError):
        mismatches(readme({k: v for k, v in RIGHT.items() if k != "mu"}), report(rows), LIMITS)
    with pytest.raises(ValueError):
        mismatches(readme(RIGHT), report([("a", CELLS_A[:-1]), ("b", CELLS_B)]), LIMITS)
    with pytest.raises(ValueError):
        mismatches(readme(RIGHT | {"nf": ("about 9 dB", "b")}), report(rows), LIMITS)
    with pytest.raises(ValueError):
        mismatches(readme(RIGHT), report(rows), LIMITS.replace("max = 4", "max = 4\nmin = 0"))
    with pytest.raises(ValueError):
        mismatches(readme(RIGHT), report(rows).replace("| mu min |", "| mu least |"), LIMITS)
