"""Hand values of the resistor and MIM cells from the kit's model parameters, and the rows that hold the passives bench.

Usage: python -m benches.passives   (prints the hand values at each corner and the rows' bounds)
"""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing import mim

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CELLS = ROOT / "cells"

TNOM_C = 27.0
HERTZ = 1e9
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

# resistors_mod.lib (subcircuits rhigh and rppd, their r3_cmc models) and cornerRES.lib. The subcircuit passes
# W = w + xw to the model, which adds its own xw (in um) again, and rc = rzspec / w is the resistance of one head
STRIPS = {
    "rhigh": {
        "rsh": {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0},
        "rzspec": 80e-6,
        "subcircuit_xw_um": -0.04,
        "model_xw_um": -0.04,
        "tc1": -2300e-6,
        "tc2": 2.1e-6,
        "tc1rc": -2300e-6,
        "tc2rc": 2.1e-6,
    },
    "rppd": {
        "rsh": {"typ": 260.0, "bcs": 234.0, "wcs": 286.0},
        "rzspec": 35e-6,
        "subcircuit_xw_um": 0.006,
        "model_xw_um": 0.006,
        "tc1": 170e-6,
        "tc2": 0.4e-6,
        "tc1rc": -950e-6,
        "tc2rc": 0.0,
    },
}
STRIP_KINDS = {"rhigh_strip": "rhigh", "rppd_strip": "rppd"}

# cmim_core of capacitors_mod.lib with cornerCAP.lib, whose corners scale the area term only
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CAP_PERIMETER = 40e-18
CAP_TC1 = 3.6e-6
CAP_TC2 = 2e-9

FIGURES = ("rhigh_10k_ohm", "rppd_1k_ohm", "cmim_2p_pf", "cmim_2p_bottom_ff")
TARGETS = {"rhigh_10k_ohm": 10e3, "rppd_1k_ohm": 1e3, "cmim_2p_pf": 2.0}
UNITS = {"rhigh_10k_ohm": "Ohm", "rppd_1k_ohm": "Ohm", "cmim_2p_pf": "pF", "cmim_2p_bottom_ff": "fF"}
CELL_OF = {"rhigh_10k_ohm": "prim_rhigh_10k", "rppd_1k_ohm": "prim_rppd_1k", "cmim_2p_pf": "prim_cmim_2p",
           "cmim_2p_bottom_ff": "prim_cmim_2p"}
TARGET_TOLERANCE = 0.02

# the bench must agree with the hand value within this, so the spread rows allow it beyond the kit's corners
AGREEMENT = 0.01
DIGITS = 4


@dataclass(frozen=True)
class Corner:
    name: str
    res: str
    cap: str
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    least: float
    greatest: float
    corners: tuple = ()


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def temperature(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the temperature must be a number, not {value!r}")
    return float(value)


def corners(path=LIMITS):
    """The corners of a limits file, in its order."""
    data = tomllib.loads(Path(path).read_text())
    found = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "res", "cap", "temp") if key not in entry]
        if missing:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        for key in ("res", "cap"):
            if entry[key] not in PASSIVE_CORNERS:
                raise ValueError(f"{path}: corner {entry['name']} has {key} = {entry[key]!r}")
        found.append(Corner(entry["name"], entry["res"], entry["cap"], temperature(entry["temp"])))
    if not found:
        raise ValueError(f"{path}: no corner")
    return found


def strip_model(kind):
    if kind not in STRIPS:
        raise ValueError(f"unknown strip kind {kind!r}")
    return STRIPS[kind]


def square_um(kind, width):
    """Body length (um) of one square of a strip of the given drawn width."""
    model = strip_model(kind)
    return positive(width, "the width") + model["subcircuit_xw_um"] + model["model_xw_um"]


def strip(kind, width, length, res="typ", temp=TNOM_C):
    """Resistance (ohm) of one kit strip with b = 0, body width and length in um."""
    model = strip_model(kind)
    if res not in PASSIVE_CORNERS:
        raise ValueError(f"unknown resistor corner {res!r}")
    length = positive(length, "the length")
    delta = temperature(temp) - TNOM_C
    body = model["rsh"][res] * length / square_um(kind, width)
    heads = 2 * model["rzspec"] / (width * 1e-6)
    return body * (1 + delta * (model["tc1"] + delta * model["tc2"])) + heads * (1 + delta * (model["tc1rc"] + delta * model["tc2rc"]))


def primitive(cell, cells=CELLS):
    """The one primitive of a cell's placement file."""
    path = Path(cells) / cell / "place.toml"
    found = tomllib.loads(path.read_text()).get("primitive", [])
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} primitives, expected one")
    return found[0]


def resistance(cell, res="typ", temp=TNOM_C, cells=CELLS):
    """Resistance (ohm) from p to m of a strip cell, whose dummies carry no current."""
    placed = primitive(cell, cells)
    if placed.get("kind") not in STRIP_KINDS:
        raise ValueError(f"{cell}: {placed.get('kind')!r} is not a resistor strip")
    one = strip(STRIP_KINDS[placed["kind"]], placed.get("width"), placed.get("length"), res, temp)
    count = placed.get("strips")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"{cell}: strips = {count!r}")
    connection = placed.get("connection")
    if connection == "series":
        return one * count
    if connection == "parallel":
        return one / count
    raise ValueError(f"{cell}: connection = {connection!r}")


def bank(cell, cells=CELLS):
    placed = primitive(cell, cells)
    if placed.get("kind") != "cmim_bank":
        raise ValueError(f"{cell}: {placed.get('kind')!r} is not a MIM bank")
    units = placed.get("rows", 0) * placed.get("columns", 0)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"{cell}: rows and columns must be whole and positive")
    return positive(placed.get("width"), "the width"), positive(placed.get("length"), "the length"), units


def capacitance(cell, cap="typ", temp=TNOM_C, cells=CELLS):
    """Plate capacitance (F) of a MIM bank from its area and perimeter."""
    if cap not in PASSIVE_CORNERS:
        raise ValueError(f"unknown capacitor corner {cap!r}")
    width, length, units = bank(cell, cells)
    delta = temperature(temp) - TNOM_C
    one = CAP_AREA[cap] * width * length + CAP_PERIMETER * 2 * (width + length)
    return units * one * (1 + delta * (CAP_TC1 + delta * CAP_TC2))


def bottom_plate(cell, hertz=HERTZ, cells=CELLS):
    """Capacitance (F) from the bottom plate to the substrate, Im(Y) / omega of the cap_rfcmim network of every unit."""
    width, length, units = bank(cell, cells)
    if width != length:
        raise ValueError(f"{cell}: the bottom-plate network is taken for square units only")
    return units * mim.bottom_plate_capacitance(width, hertz)


def hand(corner, cells=CELLS):
    """Hand value of every figure of the bench at one corner, in the bench's units."""
    return {
        "rhigh_10k_ohm": resistance("prim_rhigh_10k", corner.res, corner.temp, cells),
        "rppd_1k_ohm": resistance("prim_rppd_1k", corner.res, corner.temp, cells),
        "cmim_2p_pf": capacitance("prim_cmim_2p", corner.cap, corner.temp, cells) * 1e12,
        "cmim_2p_bottom_ff": bottom_plate("prim_cmim_2p", cells=cells) * 1e15,
    }


def outward(value, up, digits=DIGITS):
    """value rounded away from the band's inside to digits significant digits."""
    exponent = math.floor(math.log10(abs(value))) - digits + 1
    steps = value / 10.0**exponent
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)
    return round(steps * 10.0**exponent, max(0, -exponent))


def rows(found=None, cells=CELLS):
    """The target rows at tt and the spread rows at every corner."""
    found = corners() if found is None else list(found)
    if not found:
        raise ValueError("no corner")
    values = [hand(corner, cells) for corner in found]
    made = []
    for figure, target in TARGETS.items():
        stem = figure.rsplit("_", 1)[0]
        made.append(Row(f"{stem}_target", figure, target * (1 - TARGET_TOLERANCE), target * (1 + TARGET_TOLERANCE), ("tt",)))
        spread = [value[figure] for value in values]
        made.append(Row(f"{stem}_spread", figure, outward(min(spread) * (1 - AGREEMENT), up=False),
                        outward(max(spread) * (1 + AGREEMENT), up=True)))
    return made


def holds(row, value):
    """True when the value lies within the row's bounds, ends included. A value that is no number fails."""
    return row.least <= value <= row.greatest


def failures(all_rows, values, corner):
    """Names of the rows that the bench's values at one corner miss. A figure that is not there misses too."""
    missed = []
    for row in all_rows:
        if row.corners and corner not in row.corners:
            continue
        if row.figure not in values or not holds(row, values[row.figure]):
            missed.append(row.name)
    return missed


NAME = re.compile(r"^\s*([A-Za-z_]\w*)")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """The bench's four figures from its log. A figure missing, printed twice or not a finite number fails."""
    values = {}
    for line in text.splitlines():
        name = NAME.match(line)
        if not name or name.group(1) not in FIGURES:
            continue
        found = PRINTED.match(line)
        if not found:
            raise ValueError(f"unparsed line: {line.strip()!r}")
        figure, raw = found.groups()
        if figure in values:
            raise ValueError(f"{figure} is printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise ValueError(f"{figure}: {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{figure} is {raw}")
        values[figure] = value
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return values


def report():
    lines = []
    found = corners()
    for corner in found:
        values = hand(corner)
        lines.append(f"{corner.name} ({corner.res}, {corner.cap}, {corner.temp:g} C): "
                     + ", ".join(f"{figure} = {values[figure]:.6g}" for figure in FIGURES))
    for row in rows(found):
        where = ", ".join(row.corners) if row.corners else "every corner"
        lines.append(f"{row.name}: {row.figure} from {row.least:g} to {row.greatest:g} {UNITS[row.figure]} at {where}")
    return lines


if __name__ == "__main__":
    for line in report():
        print(line)
    sys.exit(0)
