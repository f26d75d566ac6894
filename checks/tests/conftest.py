import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "checks"


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    """Runs a case script of tests/cases/checks once and returns the folder it wrote."""
    folders = {}

    def write(script):
        if script not in folders:
            folder = tmp_path_factory.mktemp(script)
            subprocess.run([sys.executable, str(CASES / f"{script}.py"), str(folder)], check=True)
            folders[script] = folder
        return folders[script]

    return write
