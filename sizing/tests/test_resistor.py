import math
import tomllib
from pathlib import Path

import pytest

from sizing import bias, lna, resistor, schematic, spice

RUNS = Path(__file__).resolve().parents[2] / "build" / "sizing" / "runs" / "resistor"

# (kind, ohms, least width, hand-worked width, hand-worked length on the 5 nm grid)
# rhigh 10 kOhm at 1 um: heads 2 x 80e-6 / 1e-6 = 160 ohm, body (10000 - 160) x (1 - 0.08) / 1360 = 6.6565 um
# rppd 30 ohm widened to ceil(260 / 30) = 9 um: heads 70 / 9 = 7.778 ohm, body 22.222 x 9.012 / 260 = 0.7703 um
CASES = [
    ("rhigh", 10e3, 1.0, 1.0, 6.655),
    ("rppd", 30.0, 1.0, 9.0, 0.770),
]


@pytest.mark.parametrize("kind, ohms, least, width, length", CASES)
def test_length_against_the_hand_calculation(kind, ohms, least, width, length):
    assert resistor.width(kind, ohms, least) == width
    assert resistor.length(kind, ohms, width) == pytest.approx(length, abs=1e-9)
    assert resistor.resistance(kind, width, length) == pytest.approx(ohms, rel=0.01)


def test_every_writer_of_the_study_takes_the_same_strip():
    line = resistor.line("rd2", "a", "b", "vss", "rppd", 30.0, 1.0)
    assert schematic.rppd("rd2", "a", "b", 30.0) == line
    assert bias.resistor("rd2", "a", "b", "rppd", 30.0, width=1.0) == line
    rhigh = resistor.line("rb1", "a", "b", "vss", "rhigh", 10e3, 1.0)
    assert lna.rhigh("rb1", "a", "b", 10e3) == rhigh


def test_values_below_the_heads_or_garbled_fail():
    with pytest.raises(ValueError):
        resistor.length("rppd", 50.0, 0.5)
    with pytest.raises(ValueError):
        resistor.length("rhigh", 100.0, 0.5)
    for ohms in (0.0, -10.0, math.nan, math.inf, "1k", None):
        with pytest.raises(ValueError):
            resistor.line("r", "a", "b", "vss", "rppd", ohms, 1.0)
    with pytest.raises(ValueError):
        resistor.line("r", "a", "b", "vss", "nokit_res", 100.0, 1.0)


def test_a_strip_just_below_one_square_is_widened_and_one_just_above_is_not():
    assert resistor.width("rppd", 259.0, 1.0) == 2.0
    assert resistor.width("rppd", 261.0, 1.0) == 1.0


def test_operating_point_of_each_strip_at_tt():
    lines = ["strip resistance at tt", spice.passives().rstrip(), ".temp 27", ".options tnom=27"]
    names = []
    for index, (kind, ohms, least, _, _) in enumerate(CASES):
        lines += [resistor.line(f"r{index}", f"n{index}", "0", "0", kind, ohms, least), f"v{index} n{index} 0 0.1"]
        names.append(f"r{index}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = 0.1 / abs(i(v{index}))" for index in range(len(CASES))]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    text = spice.run(RUNS / "op", "\n".join(lines) + "\n")
    values = spice.printed(text, names)
    for index, (_, ohms, _, _, _) in enumerate(CASES):
        assert values[f"r{index}"] == pytest.approx(ohms, rel=0.01)


CELLS = Path(__file__).resolve().parents[2] / "cells"


def strip_of(cell):
    place = tomllib.loads((CELLS / cell / "place.toml").read_text())
    (primitive,) = place["primitive"]
    return primitive


@pytest.mark.parametrize(
    "cell, kind, ohms",
    [
        # the body feed's value is the study's own
        ("prim_rhigh_10k", "rhigh", "body_feed_ohm"),
        ("prim_rppd_1k", "rppd", 1000.0),
    ],
)
def test_the_strip_cells_draw_the_study_length(cell, kind, ohms):
    if isinstance(ohms, str):
        ohms = tomllib.loads((CELLS / "lna_cgcs" / "sizes.toml").read_text())["bias"][ohms]
    strip = strip_of(cell)
    assert strip["kind"] == f"{kind}_strip"
    count = strip.get("strips", 1)
    share = ohms / count if strip.get("connection", "series") == "series" else ohms * count
    assert strip["width"] == resistor.width(kind, share, 1.0)
    assert strip["length"] == pytest.approx(resistor.length(kind, share, strip["width"]), abs=1e-9)
