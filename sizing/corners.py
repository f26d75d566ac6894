import math
import tomllib
from pathlib import Path

from . import spice
from .device import Crossing

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lna_cgcs.limits.toml"

# rows whose at table sets the crossings of the study's tables, and the row read at its own supply
SWEPT_ROWS = ("s21", "s11", "nf", "mu", "ibody")
SUPPLY_ROW = "idd"


def load(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error


def corners(data, where="the limits"):
    """The locked corners in file order, each checked for a process and passive sections the kit has."""
    found = data.get("corner")
    if not isinstance(found, list) or not found:
        raise ValueError(f"{where}: no [[corner]] entries")
    names = set()
    for corner in found:
        for key in ("name", "process", "res", "cap"):
            if not isinstance(corner.get(key), str):
                raise ValueError(f"{where}: a corner has no {key}: {corner}")
        if corner["name"] in names:
            raise ValueError(f"{where}: corner {corner['name']} is given twice")
        names.add(corner["name"])
        if corner["process"] not in spice.PROCESSES:
            raise ValueError(f"{where}: corner {corner['name']} has process {corner['process']!r}, which the kit has not")
        for key in ("res", "cap"):
            if corner[key] not in spice.PASSIVE_CORNERS:
                raise ValueError(f"{where}: corner {corner['name']} has {key} {corner[key]!r}, which the kit has not")
        for key in ("vdd", "temp"):
            if not number(corner.get(key)):
                raise ValueError(f"{where}: corner {corner['name']} has no {key}")
    return found


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def row_at(data, name, where="the limits"):
    """Temperatures and supplies of a binding row's at table, as sorted tuples."""
    rows = [spec for spec in data.get("spec", []) if spec.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{where}: {len(rows)} rows named {name}, not one")
    at = rows[0].get("at")
    if not isinstance(at, dict) or set(at) != {"temp", "vdd"}:
        raise ValueError(f"{where}: row {name} has no at table of temp and vdd")
    values = {}
    for key in ("temp", "vdd"):
        listed = at[key] if isinstance(at[key], list) else [at[key]]
        if not listed or not all(number(value) for value in listed):
            raise ValueError(f"{where}: row {name} has a bad at {key}: {at[key]!r}")
        values[key] = tuple(sorted(float(value) for value in listed))
    return values["temp"], values["vdd"]


def crossing(corner, temp, vdd):
    return Crossing(f"{corner['name']}_{temp:g}_{vdd * 1e3:.0f}", corner["process"], temp, vdd, corner["res"], corner["cap"], corner["name"])


def crossings(path=LIMITS):
    """Every locked corner at every temperature and supply of the swept rows, which must share one at table."""
    data = load(path)
    ats = {name: row_at(data, name, str(path)) for name in SWEPT_ROWS}
    if len(set(ats.values())) != 1:
        raise ValueError(f"{path}: the rows {', '.join(SWEPT_ROWS)} differ in their at tables: {ats}")
    temps, vdds = ats[SWEPT_ROWS[0]]
    return tuple(crossing(corner, temp, vdd) for corner in corners(data, str(path)) for temp in temps for vdd in vdds)


def supply_crossings(path=LIMITS):
    """Every locked corner at the temperatures and the supply of the supply-current row."""
    data = load(path)
    temps, vdds = row_at(data, SUPPLY_ROW, str(path))
    return tuple(crossing(corner, temp, vdd) for corner in corners(data, str(path)) for temp in temps for vdd in vdds)


def nominal(path=LIMITS):
    """The typical corner at its own temperature and supply."""
    data = load(path)
    typical = [corner for corner in corners(data, str(path)) if corner["name"] == "tt"]
    if len(typical) != 1:
        raise ValueError(f"{path}: no corner named tt")
    corner = typical[0]
    return crossing(corner, float(corner["temp"]), float(corner["vdd"]))
