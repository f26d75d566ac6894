from pathlib import Path

import pytest

from sizing import attempts, check, servo

PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"
ROW = "miss:case:servo_mid_error_"


def listed():
    """Crossings whose midpoint error is a listed miss in signoff/pending."""
    names = [line.split()[0][len(ROW):] for line in PENDING.read_text().splitlines() if line.startswith(ROW)]
    unknown = [name for name in names if name not in check.BY_NAME]
    if unknown:
        raise ValueError(f"signoff/pending lists unknown crossings {unknown}")
    return set(names)


def bias_rows():
    header, rows = check.committed_tables(check.REPORT.read_text())["bias"]
    columns = [cell.strip() for cell in header.split("|")[1:-1]]
    found = {}
    for label, line in rows.items():
        cells = dict(zip(columns, (cell.strip() for cell in line.split("|")[1:-1])))
        found[label] = float(cells["mid error (mV)"].strip("*")) * 1e-3
    return found


def case(crossing):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed as {ROW}{crossing.name}")] if crossing.name in listed() else []
    return pytest.param(crossing, marks=marks, id=crossing.name)


@pytest.mark.parametrize("crossing", [case(crossing) for crossing in attempts.RESULT_CROSSINGS])
def test_the_servo_holds_the_midpoint_within_its_flag(crossing):
    # sizing-check holds the report's bias table to the committed design's runs
    assert abs(bias_rows()[crossing.label]) <= servo.SERVO_ERROR
