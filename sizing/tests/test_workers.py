import os
import subprocess
import sys
from pathlib import Path

from sizing import spice

ROOT = Path(__file__).resolve().parents[2]


def workers_under(cores):
    code = "from sizing import spice; print(spice.workers())"
    done = subprocess.run(["taskset", "-c", cores, sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60, check=True)
    return int(done.stdout)


def test_one_core_gives_one_worker():
    assert workers_under("0") == 1


def test_two_cores_give_two_workers():
    assert len(os.sched_getaffinity(0)) >= 2, "this test needs two cores"
    allowed = sorted(os.sched_getaffinity(0))[:2]
    assert workers_under(",".join(map(str, allowed))) == 2


def test_at_most_eight(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(64)))
    assert spice.workers() == 8
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    assert spice.workers() == 1
