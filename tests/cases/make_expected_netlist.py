"""Writes tests/cases/CELL.expected.spice, the netlist that weave must write for prim_isonmos, the pair and mirror
cells and the resistor and MIM cells.

The lines come from sizing/mos.py (fingers_of), the study's own per-finger netlister, so the Rust test
crates/weave/tests/cells.rs holds weave's netlister to a second implementation: one instance per finger and
dummy, each with the as, ad, ps and pd of its share of the drawn diffusion columns. A row of a pair or mirror is
written as a mos_array row of its units' fingers, then each finger takes the nets of its unit (two fingers to a
unit) and the devices are numbered A and B in row order.

The resistor cells take each strip's line from sizing/resistor.py for its share of the cell's value (a series
strip carries the value over the strip count, a parallel one the value times it), with the nets that weave gives a
chain of strips; the MIM cell takes its units from sizing/mim.py's bank(). Numbers are written short (7.51u, not
7.510u), as weave writes them.

Run from the project's root: .venv/bin/python tests/cases/make_expected_netlist.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import re  # noqa: E402

from sizing import mim, mos, resistor  # noqa: E402

NETS = {"d": "d", "g": "g", "s": "s", "b": "b"}
lines = ["* written by tests/cases/make_expected_netlist.py: body b and ring on their own nets, one line per finger"]
lines.append(".subckt prim_isonmos d g s b ring sub")
lines += mos.fingers_of("m1", "sg13_lv_nmos", NETS, 2.0, 0.13, 20, 1)
lines.append(".ends prim_isonmos")
(ROOT / "tests" / "cases" / "prim_isonmos.expected.spice").write_text("\n".join(lines) + "\n")

# pairs and mirrors: nets of each unit's fingers, by letter
PAIR = {"A": ("da", "ga"), "B": ("db", "gb")}
MIRROR = {"A": ("g", "g"), "B": ("d", "g")}


def pair_lines(model, width, length, rows, roles):
    written = []
    numbers = {"A": 0, "B": 0}
    for index, row in enumerate(rows, start=1):
        for line in mos.fingers_of("m1", model, NETS, width, length, 2 * len(row), 1):
            name, _drain, _gate, source, body, *rest = line.split()
            kind = name[len("Xm1_"):]
            if kind.startswith("d"):
                written.append(" ".join([f"Xm1_r{index}{kind}", source, source, source, body, *rest]))
                continue
            letter = row[(int(kind[1:]) - 1) // 2]
            numbers[letter] += 1
            drain, gate = roles[letter]
            written.append(" ".join([f"Xm1_{letter.lower()}{numbers[letter]}", drain, gate, source, body, *rest]))
    return written


CELLS = {
    "prim_pair_id": ("da db ga gb s b", "sg13_lv_nmos", 2.0, 0.13, ["ABABABAB"], PAIR),
    "prim_pair_cc": ("da db ga gb s b", "sg13_lv_nmos", 2.0, 0.13, ["ABAB", "BABA"], PAIR),
    "prim_mirror_p": ("g d s b", "sg13_lv_pmos", 1.0, 1.0, ["BBABB", "BBABB"], MIRROR),
}
for cell, (ports, model, width, length, rows, roles) in CELLS.items():
    lines = [f"* written by tests/cases/make_expected_netlist.py: {cell}, one line per finger and dummy"]
    lines.append(f".subckt {cell} {ports}")
    lines += pair_lines(model, width, length, rows, roles)
    lines.append(f".ends {cell}")
    (ROOT / "tests" / "cases" / f"{cell}.expected.spice").write_text("\n".join(lines) + "\n")


def short(line):
    return re.sub(r"=([0-9.]+)u", lambda match: f"={float(match.group(1)):g}u", line)


def strip_lines(kind, ohms, width, strips, connection, dummies):
    share = ohms / strips if connection == "series" else ohms * strips
    chain = []
    for index in range(1, strips + 1):
        if connection == "parallel":
            chain.append((f"_s{index}", "p", "m"))
            continue
        start = "p" if index == 1 else f"r1_n{index - 1}"
        end = "m" if index == strips else f"r1_n{index}"
        # even strips run down from their upper head
        chain.append((f"_s{index}", start, end) if index % 2 else (f"_s{index}", end, start))
    ends = [(f"_dl{index}", "sub", "sub") for index in range(1, dummies + 1)]
    ends += chain + [(f"_dr{index}", "sub", "sub") for index in range(1, dummies + 1)]
    return [short(resistor.line(f"r1{suffix}", plus, minus, "sub", kind, share, width)) for suffix, plus, minus in ends]


PASSIVES = {
    "prim_rhigh_10k": ("p m sub", strip_lines("rhigh", 10e3, 1.0, 2, "series", 1)),
    "prim_rppd_1k": ("p m sub", strip_lines("rppd", 1e3, 1.0, 2, "parallel", 1)),
    "prim_cmim_2p": ("top bottom sub", list(mim.bank("c1", "top", "bottom", "sub", 2e-12, max_side_um=18.5).lines)),
}
for cell, (ports, written) in PASSIVES.items():
    lines = [f"* written by tests/cases/make_expected_netlist.py: {cell}, one line per strip or unit"]
    lines.append(f".subckt {cell} {ports}")
    lines += written
    lines.append(f".ends {cell}")
    (ROOT / "tests" / "cases" / f"{cell}.expected.spice").write_text("\n".join(lines) + "\n")
