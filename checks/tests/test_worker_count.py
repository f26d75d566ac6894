import os
import subprocess
import sys
from pathlib import Path

from checks.layout import worker_count

ROOT = Path(__file__).resolve().parents[2]


def test_one_core_runs_one_cell_at_a_time():
    code = "from checks.layout import worker_count; print(worker_count(4))"
    done = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60, check=True)
    assert int(done.stdout) == 1


def test_wanted_count_is_kept_where_the_cores_allow(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert worker_count(4) == 4
    assert worker_count(0) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert worker_count(4) == 2
