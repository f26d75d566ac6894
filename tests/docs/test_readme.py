import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
HEADING = "### Pending rows"
KEY = re.compile(r"^\| `([^`]+)` \|")


def pending_keys(text):
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not keys:
        raise ValueError("signoff/pending holds no row")
    return keys


def readme_keys(text):
    """Keys of the README's pending table, in order: the table below its heading, one key per row."""
    lines = text.splitlines()
    if lines.count(HEADING) != 1:
        raise ValueError(f"the README has {lines.count(HEADING)} headings {HEADING!r}, not one")
    start = lines.index(HEADING) + 1
    keys = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        found = KEY.match(line)
        if found:
            keys.append(found.group(1))
    if not keys:
        raise ValueError("the README's pending table is empty")
    return keys


def test_the_readme_names_every_pending_row_once_and_no_other():
    pending = pending_keys((ROOT / "signoff" / "pending").read_text())
    named = readme_keys((ROOT / "README.md").read_text())
    assert len(named) == len(set(named))
    assert named == pending


def test_a_missing_heading_or_an_empty_table_fails():
    with pytest.raises(ValueError):
        readme_keys("# basalt-weave\n\n| `unbuilt:row:s21` | open |\n")
    with pytest.raises(ValueError):
        readme_keys(f"{HEADING}\n\nno table\n\n## Commands\n")
    with pytest.raises(ValueError):
        pending_keys("\n\n")
    assert readme_keys(f"{HEADING}\n\n| key | state |\n|---|---|\n| `a:b` | open |\n\n## Commands\n| `c:d` | x |\n") == ["a:b"]
