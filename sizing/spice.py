import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# a run that has not finished by then is hung, and fails
TIMEOUT_S = 300

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


# the kit computes unshared end-strip areas for a junction value left out, so every MOS line must carry all four
MOS_LINE = re.compile(r"^\s*x\S*\s.*\bsg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / os.environ.get("SIZING_KIT", KIT)
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"no ngspice set-up of the kit at {init}")
    return kit


def header(process, temp, mismatch=False):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return f".lib cornerMOSlv.lib {section}\n.temp {temp:g}\n.options tnom=27\n"


PASSIVE_CORNERS = ("typ", "wcs", "bcs")


def passives(res="typ", cap="typ", mismatch=False):
    """Resistor, MIM, diode and bipolar libraries; the bipolar models follow the resistor corner.

    The diode corners move only the Schottky diode, so the typical one is always taken.
    """
    for corner in (res, cap):
        if corner not in PASSIVE_CORNERS:
            raise SpiceError(f"unknown passive corner {corner!r}")
    tail = "_mismatch" if mismatch else ""
    return (f".lib cornerRES.lib res_{res}{tail}\n.lib cornerCAP.lib cap_{cap}{tail}\n"
            f".lib cornerHBT.lib hbt_{res}{tail}\n.lib cornerDIO.lib dio_tt\n")


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def included(deck):
    """Text and path of each file that the deck includes by an absolute path (kit libraries come by .lib)."""
    found = []
    for line in deck.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path(match.group(1))
        if not path.is_absolute():
            raise SpiceError(f"an included file needs an absolute path: {path}")
        if not path.is_file():
            raise SpiceError(f"included file {path} does not exist")
        found.append((path.read_text(), str(path)))
    return found


def run(folder, deck, outputs=()):
    """Runs one deck in its own folder and returns ngspice's standard output."""
    folder = Path(folder)
    for text, where in [(deck, "the deck")] + included(deck):
        unshared = [line for line in text.splitlines()
                    if MOS_LINE.match(line) and not all(re.search(rf"\s{key}=\S", line) for key in JUNCTIONS)]
        if unshared:
            raise SpiceError(f"{folder}: a MOS instance without as, ad, ps and pd in {where}: {unshared[0].split()[0]}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kit_root()
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice did not finish") from error
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)

    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"{folder}: {line.strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"{folder}: ngspice wrote no {name}")
    return done.stdout


def workers():
    # the cores this process may run on, which a taskset or a cpuset narrows, and not the machine's
    return min(8, len(os.sched_getaffinity(0)))


def run_all(jobs, count=None, errors=False):
    """Runs (folder, deck, outputs) jobs, one ngspice process per job.

    With errors, a failed run gives its SpiceError in place of its output instead of raising.
    """
    count = count or workers()

    def one(job):
        try:
            return run(*job)
        except SpiceError as error:
            if errors:
                return error
            raise

    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(one, jobs))


def printed(text, names):
    """Reads 'name = value' lines; every name must appear exactly once."""
    values = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if found and found.group(1) in names:
            if found.group(1) in values:
                raise SpiceError(f"{found.group(1)} is printed twice")
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise SpiceError(f"{name} is not a number")
    return values


def table(path, columns):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data")
    names = lines[0]
    if len(names) != columns:
        raise SpiceError(f"{path}: {len(names)} columns, expected {columns}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise SpiceError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not a number")
    return names, data
