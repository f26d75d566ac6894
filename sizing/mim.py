import math
import re
from dataclasses import dataclass

# cap_rfcmim at the typical corner (cornerCAP.lib cap_typ, capacitors_mod.lib)
CAP_AREA = 1.5e-15
CAP_PERIMETER = 40e-18
FEED_UM = 2.0
MIN_SIDE_UM = 7.0
MAX_SIDE_UM = 75.0

GRID_UM = 0.005
TOLERANCE = 0.01

NAME = re.compile(r"^[A-Za-z0-9_]+$")
NODE = re.compile(r"^[^\s=()]+$")


@dataclass(frozen=True)
class Unit:
    side_um: float
    capacitance: float
    cox: float
    csub: float
    rsub: float
    area_um2: float


@dataclass(frozen=True)
class Bank:
    lines: tuple
    units: int
    side_um: float
    farads: float
    area_um2: float


def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def main_capacitance(side_um):
    return CAP_AREA * side_um**2 + CAP_PERIMETER * 4 * side_um


def unit(side_um):
    """One square cap_rfcmim: plate capacitance (F), bottom-plate network (F, F, ohm) and plate area (um2)."""
    side = number(side_um, "the side")
    if not MIN_SIDE_UM <= side <= MAX_SIDE_UM:
        raise ValueError(f"a side of {side:g} um is outside {MIN_SIDE_UM:g} to {MAX_SIDE_UM:g} um")

    # substrate network as written in the subcircuit, w = l = side
    perimeter = 2 * side
    area = side * side
    cox = (0.48922 + 0.0965145 * perimeter + 0.00610947 * area + 0.017 * FEED_UM * 5) * 1e-15
    csub = (50.1021 + 0.277881 * perimeter + 1.25023e-5 * area) * 1e-15
    rsub = max(610.132 - 1.11685 * perimeter + 0.00434371 * area, 10e-3)
    return Unit(side, main_capacitance(side), cox, csub, rsub, area)


def bottom_plate_capacitance(side_um, hertz):
    """Im(Y) / omega from the bottom plate to the substrate: Cox in series with Csub parallel Rsub."""
    frequency = number(hertz, "the frequency")
    if frequency <= 0:
        raise ValueError("the frequency must be positive")
    one = unit(side_um)
    omega = 2 * math.pi * frequency
    substrate = one.rsub / (1 + 1j * omega * one.rsub * one.csub)
    admittance = 1 / (1 / (1j * omega * one.cox) + substrate)
    return admittance.imag / omega


def check_nets(name, nodes):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"bad instance name {name!r}")
    for node in nodes:
        if not isinstance(node, str) or not NODE.match(node):
            raise ValueError(f"bad node {node!r}")
    if nodes[0] == nodes[1]:
        raise ValueError(f"{name} has both plates on {nodes[0]}")


def bank(name, top, bottom, sub, farads, max_side_um=MAX_SIDE_UM):
    """Equal square cap_rfcmim units in parallel; bottom must be the lower-impedance side of the capacitor."""
    check_nets(name, (top, bottom, sub))
    wanted = number(farads, "the capacitance")
    if wanted <= 0:
        raise ValueError("the capacitance must be positive")
    largest = number(max_side_um, "the largest side")
    largest = math.floor(largest / GRID_UM + 1e-9) * GRID_UM
    if not MIN_SIDE_UM <= largest <= MAX_SIDE_UM:
        raise ValueError(f"the largest side must lie within {MIN_SIDE_UM:g} to {MAX_SIDE_UM:g} um")

    # fewest units that can reach the lower end of the tolerance
    count = max(1, math.ceil(wanted * (1 - TOLERANCE) / main_capacitance(largest) - 1e-12))
    share = min(wanted / count, main_capacitance(largest))
    exact = (-4 * CAP_PERIMETER + math.sqrt((4 * CAP_PERIMETER) ** 2 + 4 * CAP_AREA * share)) / (2 * CAP_AREA)

    # the side goes to the nearest grid point, at most the largest side; half a step is
    # under 0.1 % of the value even at 7 um
    side = round(min(round(exact / GRID_UM) * GRID_UM, largest), 3)
    if side < MIN_SIDE_UM:
        raise ValueError(f"{wanted:.4g} F needs a side of {exact:.3f} um, below {MIN_SIDE_UM:g} um")
    one = unit(side)
    total = count * one.capacitance
    if abs(total - wanted) > TOLERANCE * wanted:
        raise ValueError(f"{count} units of {side:g} um give {total:.4g} F against {wanted:.4g} F")

    lines = tuple(
        f"X{name}_u{index} {top} {bottom} {sub} cap_rfcmim w={side:g}u l={side:g}u wfeed={FEED_UM:g}u"
        for index in range(1, count + 1)
    )
    return Bank(lines, count, side, total, count * one.area_um2)


def ideal(name, top, bottom, farads):
    """A plain capacitor with no bottom plate, for comparison runs."""
    check_nets(name, (top, bottom))
    value = number(farads, "the capacitance")
    if value <= 0:
        raise ValueError("the capacitance must be positive")
    return f"C{name} {top} {bottom} {value:.6g}"
