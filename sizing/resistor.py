import math

# kit strips at the typical corner (resistors_mod.lib, cornerRES.lib res_typ): R = 2 rzspec / w + rsh l / (w + 2 xw),
# because the subcircuit widens w by xw and the r3_cmc model widens it by xw again
KINDS = {
    "rppd": {"rsh": 260.0, "rzspec": 35e-6, "xw": 0.006},
    "rhigh": {"rsh": 1360.0, "rzspec": 80e-6, "xw": -0.04},
}

# weave draws on this grid, so the study takes the length that the layout will have
GRID_UM = 0.005


def model(kind):
    if kind not in KINDS:
        raise ValueError(f"unknown resistor kind {kind!r}")
    return KINDS[kind]


def resistance(kind, width, length):
    """Typical resistance (ohm) of one strip, width and length of its body in um."""
    values = model(kind)
    return 2 * values["rzspec"] / (width * 1e-6) + values["rsh"] * length / (width + 2 * values["xw"])


def width(kind, ohms, least):
    """The narrowest strip of at least least um whose body is at least one square, in whole um once widened."""
    check(kind, ohms)
    square = model(kind)["rsh"] / ohms
    return least if square <= least else float(math.ceil(square))


def length(kind, ohms, strip_width):
    """Body length (um, on the drawing grid) of a strip of the given width for a resistance at the typical corner."""
    check(kind, ohms)
    values = model(kind)
    heads = 2 * values["rzspec"] / (strip_width * 1e-6)
    body = (ohms - heads) * (strip_width + 2 * values["xw"]) / values["rsh"]
    drawn = round(body / GRID_UM) * GRID_UM
    if drawn <= 0:
        raise ValueError(f"{ohms:g} ohm is below the heads of a {strip_width:g} um {kind} strip")
    return drawn


def check(kind, ohms):
    model(kind)
    if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
        raise ValueError(f"a {kind} strip needs a positive resistance, not {ohms!r}")


def line(name, plus, minus, bulk, kind, ohms, least):
    """One kit strip for ohms, at least least um wide."""
    strip_width = width(kind, ohms, least)
    return f"X{name} {plus} {minus} {bulk} {kind} w={strip_width:g}u l={length(kind, ohms, strip_width):.3f}u b=0"
