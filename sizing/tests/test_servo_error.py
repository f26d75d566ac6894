from pathlib import Path

import pytest

from sizing import attempts, check, servo

PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"
ROWS = {"mid": "miss:case:servo_mid_error_", "m1": "miss:case:replica_current_error_"}


def listed(kind):
    """Crossings whose midpoint or M1 current error is a listed miss in signoff/pending."""
    row = ROWS[kind]
    names = [line.split()[0][len(row):] for line in PENDING.read_text().splitlines() if line.startswith(row)]
    unknown = [name for name in names if name not in check.BY_NAME]
    if unknown:
        raise ValueError(f"signoff/pending lists unknown crossings {unknown}")
    return set(names)


def bias_rows(column):
    header, rows = check.committed_tables(check.REPORT.read_text())["bias"]
    columns = [cell.strip() for cell in header.split("|")[1:-1]]
    found = {}
    for label, line in rows.items():
        cells = dict(zip(columns, (cell.strip() for cell in line.split("|")[1:-1])))
        found[label] = float(cells[column].strip("*"))
    return found


def case(crossing, kind):
    marks = [pytest.mark.xfail(strict=True, reason=f"listed as {ROWS[kind]}{crossing.name}")] if crossing.name in listed(kind) else []
    return pytest.param(crossing, marks=marks, id=crossing.name)


# sizing-check holds the report's bias table to the committed design's runs

@pytest.mark.parametrize("crossing", [case(crossing, "mid") for crossing in attempts.RESULT_CROSSINGS])
def test_the_servo_holds_the_midpoint_within_its_flag(crossing):
    assert abs(bias_rows("mid error (mV)")[crossing.label] * 1e-3) <= servo.SERVO_ERROR


@pytest.mark.parametrize("crossing", [case(crossing, "m1") for crossing in attempts.RESULT_CROSSINGS])
def test_the_replica_holds_m1_within_its_flag(crossing):
    assert abs(bias_rows("error (%)")[crossing.label] * 1e-2) <= servo.CURRENT_TOLERANCE
