import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
# run under make test, the make of a test would print its folder and take the outer make's flags
QUIET = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
# every cell, and the hierarchy cases that weave builds or refuses only for their geometry; the others are
# placement files that weave refuses as they stand (a duplicate key, a cell key on a primitive), where the
# Makefile's reading is never used
CASES = ["leaf", "top_ok", "top_short", "cycle_a", "cycle_b", "self_place", "unknown_cell", "overlap_cells", "overlap_primitive"]
PLACEMENTS = sorted(ROOT.glob("cells/*/place.toml")) + [ROOT / "tests/cases/place/cells" / case / "place.toml" for case in CASES]


def makefile_children(path):
    probe = f"probe: ; @echo $(call children_of,{path.relative_to(ROOT)})"
    done = subprocess.run(["make", "--no-print-directory", "--eval", probe, "probe"], cwd=ROOT, env=QUIET, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def placed(path):
    with path.open("rb") as file:
        return [entry["cell"] for entry in tomllib.load(file).get("primitive", []) if entry.get("kind") == "cell" and "cell" in entry]


def test_the_hierarchy_cases_place_cells():
    assert placed(ROOT / "tests/cases/place/cells/top_ok/place.toml") == ["leaf", "leaf"]


@pytest.mark.parametrize("path", PLACEMENTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_the_makefile_reads_the_placed_cells_of_every_placement_file(path):
    assert makefile_children(path) == placed(path)


def test_a_placing_cell_is_built_after_its_children(tmp_path):
    # a throwaway tree: cells/top places cells/leaf, and make must build leaf's netlist first
    for name, text in {"leaf": 'cell = "leaf"\nports = []\n', "top": 'cell = "top"\nports = []\n\n[[primitive]]\nname = "l1"\nkind = "cell"\ncell = "leaf"\nnets = {}\n'}.items():
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "place.toml").write_text(text)
    done = subprocess.run(["make", "--no-print-directory", "-n", "-f", str(ROOT / "Makefile"), "WEAVE=/bin/true", "SOURCES=", "build/top/top.spice"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin", "CARGO": "true"})
    assert done.returncode == 0, done.stderr
    builds = [line for line in done.stdout.splitlines() if line.startswith("/bin/true build")]
    assert builds == ["/bin/true build cells/leaf/place.toml --out build/leaf", "/bin/true build cells/top/place.toml --out build/top"]
