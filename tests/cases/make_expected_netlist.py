"""Writes tests/cases/prim_isonmos.expected.spice, the netlist that weave must write for prim_isonmos.

The lines come from sizing/mos.py (fingers_of), the study's own per-finger netlister, so the Rust test
crates/weave/tests/cells.rs holds weave's netlister to a second implementation: one instance per finger and
dummy, each with the as, ad, ps and pd of its share of the drawn diffusion columns.

Run from the project's root: .venv/bin/python tests/cases/make_expected_netlist.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import mos  # noqa: E402

NETS = {"d": "d", "g": "g", "s": "s", "b": "b"}
lines = ["* written by tests/cases/make_expected_netlist.py: body b and ring on their own nets, one line per finger"]
lines.append(".subckt prim_isonmos d g s b ring sub")
lines += mos.fingers_of("m1", "sg13_lv_nmos", NETS, 2.0, 0.13, 20, 1)
lines.append(".ends prim_isonmos")
(ROOT / "tests" / "cases" / "prim_isonmos.expected.spice").write_text("\n".join(lines) + "\n")
