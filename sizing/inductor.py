import math
from pathlib import Path

from . import budget

MODEL = Path(__file__).resolve().parent.parent / "models" / "inductor.spice"


def resistance(henry):
    return budget.inductor_resistance(henry)


def instance(name, a, b, sub, henry, cwind=0.0, csub=0.0):
    """One instance line of the inductor subcircuit; the deck must include MODEL."""
    if not name or any(character.isspace() for character in name):
        raise ValueError(f"bad instance name {name!r}")
    if not (math.isfinite(henry) and henry > 0):
        raise ValueError(f"inductance must be positive, not {henry!r}")
    for label, farad in (("cwind", cwind), ("csub", csub)):
        if not (math.isfinite(farad) and farad >= 0):
            raise ValueError(f"{label} must be zero or positive, not {farad!r}")
    return f"X{name} {a} {b} {sub} inductor l={henry:.12g} cwind={cwind:.12g} csub={csub:.12g}"
