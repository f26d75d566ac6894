import re

import pytest

from sizing import attempts, check, sizes

REPORT = """# Sizing study

### Result table

Some words.

| crossing | S21 min (dB) | run |
|---|---|---|
| tt, 27 C, 0.65 V, 0 nH | **-2.94** | sizing/runs/lna/circuit/d1/tt |
| tt, 27 C, 0.65 V, 0.25 nH | **-2.95** | sizing/runs/lna/circuit/d2/tt |
| tt, 27 C, 0.65 V, 0.5 nH | **-2.97** | sizing/runs/lna/circuit/d2/tt |
| ss, 85 C, 0.585 V, 0 nH | **-3.79** | sizing/runs/lna/circuit/d1/ss |
| ss, 85 C, 0.585 V, 0.25 nH | **-3.80** | sizing/runs/lna/circuit/d2/ss |
| ss, 85 C, 0.585 V, 0.5 nH | **-3.83** | sizing/runs/lna/circuit/d2/ss |

### Supply current

| crossing | supply (mA) | run |
|---|---|---|
| ss, 85 C, 0.65 V | 1.041 | sizing/runs/lna/supply/d1/ss |

### Bias

| crossing | M1 (mA) |
|---|---|
| tt, 27 C, 0.65 V | 0.9864 |
| ss, 85 C, 0.585 V | 0.9734 |

### Stability

| crossing | 0 nH |
|---|---|
| tt, 27 C, 0.65 V | 1.007 at 0.1 GHz |
| ss, 85 C, 0.585 V | 1.007 at 0.1 GHz |
"""

TT = check.BY_NAME["tt_27_650"]
HOT = check.BY_NAME["ss_85_585"]
SUPPLY = check.BY_NAME["ss_85_650"]


def fresh(report=REPORT):
    """The tables of a report as simulate() returns them."""
    return {name: "\n".join([header, "|---|", *rows.values()]) for name, (header, rows) in check.committed_tables(report).items()}


def test_tables_equal_to_the_report_pass():
    assert check.differences(check.committed_tables(REPORT), fresh(), (TT, HOT)) == []


def test_the_supply_table_is_compared_only_for_its_own_crossings():
    assert check.differences(check.committed_tables(REPORT), fresh(), (TT, HOT, SUPPLY)) == []
    changed = fresh(REPORT.replace("1.041", "1.042"))
    assert check.differences(check.committed_tables(REPORT), changed, (TT, HOT)) == []
    assert len(check.differences(check.committed_tables(REPORT), changed, (TT, HOT, SUPPLY))) == 1


@pytest.mark.parametrize("old, new", [("-3.79", "-3.78"), ("-2.97", "-2.96"), ("0.9864", "0.9865"), ("1.007 at 0.1 GHz |\n| ss", "1.006 at 0.1 GHz |\n| ss")])
def test_one_figure_off_in_either_sense_fails(old, new):
    changed = fresh(REPORT.replace(old, new, 1))
    assert len(check.differences(check.committed_tables(REPORT), changed, (TT, HOT))) == 1
    assert len(check.differences(check.committed_tables(REPORT.replace(old, new, 1)), fresh(), (TT, HOT))) == 1


def test_only_the_crossings_asked_for_are_compared_and_a_missing_row_fails():
    runs = fresh()
    runs = {name: "\n".join(line for line in text.splitlines() if "ss, 85 C" not in line) for name, text in runs.items()}
    assert check.differences(check.committed_tables(REPORT), runs, (TT,)) == []
    report = "\n".join(line for line in REPORT.splitlines() if not line.startswith("| ss, 85 C, 0.585"))
    assert check.differences(check.committed_tables(report), fresh(), (TT, HOT)) != []
    with pytest.raises(ValueError):
        check.differences(check.committed_tables(REPORT), runs, (TT, HOT))


@pytest.mark.parametrize("old, new", [
    ("### Bias\n", "### Bias table\n"),
    ("### Stability\n", "### Stability\n\n### Stability\n"),
    ("| crossing | M1 (mA) |\n|---|---|\n", "| crossing | M1 (mA) |\n"),
    ("| ss, 85 C, 0.585 V | 0.9734 |", "| tt, 27 C, 0.65 V | 0.9734 |"),
])
def test_a_garbled_report_fails(old, new):
    assert old in REPORT
    with pytest.raises(ValueError):
        check.committed_tables(REPORT.replace(old, new, 1))


def test_the_runs_folder_is_read_from_the_result_table():
    assert check.attempt_of(check.committed_tables(REPORT)) == {0.0: "d1", 0.25e-9: "d2", 0.5e-9: "d2", "supply": "d1"}
    for old, new in (("circuit/d1/ss", "circuit/d3/ss"), ("circuit/d2/ss", "circuit/d3/ss"), ("circuit/d1/ss", "other/d1/ss"),
                     ("supply/d1/ss", "other/d1/ss"), ("0.65 V, 0.5 nH", "0.65 V, 0.5 mH")):
        with pytest.raises(ValueError):
            check.attempt_of(check.committed_tables(REPORT.replace(old, new)))


def test_the_committed_report_has_every_crossing_in_each_table():
    tables = check.committed_tables(check.REPORT.read_text())
    crossings = tuple(check.BY_NAME.values())
    for name, (header, rows) in tables.items():
        assert set(rows) == check.expected_rows(name, crossings), name


def copy_with_m2_fingers(tmp_path, fingers):
    text = sizes.PATH.read_text()
    head, tail = text.split("[m2]", 1)
    tail = re.sub(r"^fingers = \d+$", f"fingers = {fingers}", tail, count=1, flags=re.MULTILINE)
    path = tmp_path / "sizes.toml"
    path.write_text(head + "[m2]" + tail)
    return path


def test_the_check_passes_on_the_committed_design_and_fails_on_one_changed_by_a_finger(tmp_path, capsys):
    # the run column names the folder below build/, so these runs sit in a build/ folder of their own
    runs = tmp_path / "build" / "sizing" / "runs"
    assert check.main(["--crossing", "tt_27_650", "--runs", str(runs)]) == 0
    fingers = sizes.read().m2_fingers
    # the per-finger netlist pairs fingers about shared drains, so one finger less is refused and two less is simulated
    assert check.main(["--crossing", "tt_27_650", "--runs", str(runs), "--sizes", str(copy_with_m2_fingers(tmp_path, fingers - 1))]) == 2
    assert check.main(["--crossing", "tt_27_650", "--runs", str(runs), "--sizes", str(copy_with_m2_fingers(tmp_path, fingers - 2))]) == 1
    printed = capsys.readouterr().out
    assert "result, tt, 27 C, 0.65 V, 0.5 nH" in printed and "bias, tt, 27 C, 0.65 V" in printed


def test_a_missing_report_or_sizes_file_fails(tmp_path):
    assert check.main(["--report", str(tmp_path / "nokit.md")]) == 2
    assert check.main(["--sizes", str(tmp_path / "nokit.toml")]) == 2
