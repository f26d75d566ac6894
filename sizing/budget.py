import math

import numpy as np

RAIL_MARGIN = 0.05

# inductors are modelled with a series resistance for Q = 10 at 6.85 GHz
Q = 10.0
Q_HZ = 6.85e9

# S11 row and the 50 ohm ports
S11_MAX_DB = -8.0
Z0 = 50.0
BAND_HZ = (3.1e9, 10.6e9)
GAIN_NEEDED = 10 ** (7.0 / 20)

BODY_CURRENT_MAX = 2e-6


def inductor_resistance(henry):
    return 2 * math.pi * Q_HZ * henry / Q


def gate_on_rails(volts, vdd):
    """True where a gate lies between 0.05 V and vdd less 0.05 V."""
    if not math.isfinite(volts):
        return False
    return RAIL_MARGIN <= volts <= vdd - RAIL_MARGIN


def body_on_rails(volts, vdd):
    return math.isfinite(volts) and 0.0 <= volts <= vdd


def body_current_ok(amps):
    if not math.isfinite(amps) or amps < 0:
        raise ValueError("a body current must be a magnitude")
    return amps <= BODY_CURRENT_MAX


def worst(values, sense):
    """Key and value of the worst entry: the least for sense 'min', the greatest for 'max'."""
    if not values:
        raise ValueError("nothing to pick from")
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense {sense!r}")
    items = list(values.items())
    for key, value in items:
        if value is None or not math.isfinite(value):
            return key, value
    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])


def rin(ro, gmt, zl):
    """Input resistance at the source of the CG device: (ro + ZL) / (1 + gmT ro)."""
    return (ro + zl) / (1 + gmt * ro)


def rin_window_real():
    """Largest input resistance that meets the S11 row with no reactance."""
    g = 10 ** (S11_MAX_DB / 20)
    return Z0 * (1 + g) / (1 - g)


def s11_db(rin_ohm, capacitance, inductance, frequencies):
    """S11 of Rin, the source node's capacitance and the source choke with its Q = 10 resistance, all in shunt."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    resistance = inductor_resistance(inductance)
    admittance = 1 / rin_ohm + 1j * omega * capacitance + 1 / (resistance + 1j * omega * inductance)
    z = 1 / admittance
    return 20 * np.log10(np.abs((z - Z0) / (z + Z0)))


def centre_inductance(capacitance):
    """Source choke that resonates the source node at the geometric centre of the band."""
    omega = 2 * math.pi * math.sqrt(BAND_HZ[0] * BAND_HZ[1])
    return 1 / (omega**2 * capacitance)


def band(count=76):
    return np.linspace(BAND_HZ[0], BAND_HZ[1], count)


def rin_window(capacitance, inductance, step=0.1, top=400.0):
    """Largest Rin, on a 0.1 ohm grid, that meets the S11 row over the band with the node's reactance.

    Returns None where no Rin meets it.
    """
    frequencies = band()
    grid = np.arange(1.0, top + step / 2, step)
    good = [value for value in grid if np.max(s11_db(value, capacitance, inductance, frequencies)) <= S11_MAX_DB]
    return float(good[-1]) if good else None


def cg_gain_window(ro, gmt, rin_max):
    """Largest CG voltage gain ZL / Rin that keeps Rin at or below rin_max, with a real ZL."""
    if rin_max is None:
        return None
    zl = rin_max * (1 + gmt * ro) - ro
    if zl <= 0:
        return 0.0
    return zl / rin_max


def s21_bound_db(cg_gain, cs_gain, rin_max):
    """S21 at low frequency with the input at rin_max: 2 Rin / (Rin + 50) x Av1 x Av2."""
    if not cg_gain or cg_gain <= 0:
        return -math.inf
    return 20 * math.log10(cg_gain * cs_gain * 2 * rin_max / (rin_max + Z0))


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def worst_body(currents):
    """Device with the largest body current magnitude, that current, and whether it meets the 2 uA row."""
    name, amps = worst({key: abs(value) for key, value in currents.items()}, "max")
    if not math.isfinite(amps):
        raise ValueError(f"the body current of {name} is not a number")
    return name, amps, body_current_ok(amps)
