"""Capacitance at one node of a cell's netlist, and the junction area and perimeter that its MOS lines put on each net.

This compares the netlist that weave writes (one instance per finger, with the as, ad, ps and pd of the drawn
diffusion) with the netlist that sign-off extracts from the layout (`signoff extract`, written by Magic). The
capacitance is that of the node's AC source at one frequency, with every other port held at its DC bias, so it
holds the junctions, the gate charges and the wiring that reach the node.

Usage: python -m benches.junction   (prints the figures of doc/primitives.md, Netlist form and junctions)
"""

import re
import sys
from pathlib import Path

from checks.kit_lvs import number
from sizing import spice

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# the kit's model computes all four junction values when as is zero or less (sg13g2_moslv_mod.lib, sg13_lv_nmos),
# for one finger from the end-strip width z1
Z1_UM = 0.34
ZERO_AS = 1e-50

MOS = re.compile(r"^\s*x\S*\s.*\bsg13_lv_(nmos|pmos)\b", re.IGNORECASE)


def junctions(text):
    """Junction area (um2) and perimeter (um) on each net from the MOS lines of a netlist.

    A line with as at zero gets the values the kit's model computes for one finger: area w z1 and perimeter
    2 (w + z1) on both sides. A line with more than one finger and as at zero is refused.
    """
    totals = {}
    for line in text.splitlines():
        if not MOS.match(line):
            continue
        fields = line.split()
        nets = fields[1:5]
        params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        missing = [key for key in ("w", "as", "ad", "ps", "pd") if key not in params]
        if missing:
            raise ValueError(f"{fields[0]}: no {', '.join(missing)}")
        width = number(params["w"]) * 1e6
        values = {key: number(params[key]) for key in ("as", "ad", "ps", "pd")}
        if values["as"] <= ZERO_AS:
            if round(number(params.get("ng", "1"))) != 1:
                raise ValueError(f"{fields[0]}: as is zero on more than one finger")
            area, perimeter = width * Z1_UM, 2 * (width + Z1_UM)
            drain, source = (area, perimeter), (area, perimeter)
        else:
            drain = (values["ad"] * 1e12, values["pd"] * 1e6)
            source = (values["as"] * 1e12, values["ps"] * 1e6)
        for net, (area, perimeter) in ((nets[0], drain), (nets[2], source)):
            old = totals.get(net, (0.0, 0.0))
            totals[net] = (old[0] + area, old[1] + perimeter)
    if not totals:
        raise ValueError("no MOS line")
    return totals


def deck(netlist, cell, ports, node, bias, process="tt", temp=27, hertz=1e9):
    """An .ac deck that drives node with 1 V AC and holds every other port at its bias (V)."""
    lines = [f"* capacitance at {node} of {cell}", spice.header(process, temp).rstrip(), f".include {netlist}"]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    for port in ports:
        if port not in bias:
            raise ValueError(f"no bias for port {port}")
        ac = " ac 1" if port == node else ""
        lines.append(f"v{port} {port} 0 dc {bias[port]:g}{ac}")
    lines += [
        f".ac lin 1 {hertz:g} {hertz:g}",
        ".control",
        "run",
        f"let cnode = abs(imag(i(v{node}))) / (2 * pi * {hertz:g})",
        "print cnode",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(folder, netlist, cell, ports, node, bias, **options):
    """Capacitance at node in fF."""
    out = spice.run(folder, deck(netlist, cell, ports, node, bias, **options))
    return spice.printed(out, ["cnode"])["cnode"] * 1e15


# the operating point of the figures: 0.5 V gate, 0.65 V drain, source and body at 0 V
BIAS = {"d": 0.65, "g": 0.5, "s": 0.0, "b": 0.0, "ring": 0.65, "sub": 0.0}


def report(folder):
    """The figures of doc/primitives.md: drain capacitance of prim_nmos, source capacitance of prim_isonmos."""
    lines = []
    runs = Path(folder)
    for cell, ports, node in (
        ("prim_nmos", ["d", "g", "s", "b"], "d"),
        ("prim_isonmos", ["d", "g", "s", "b", "ring", "sub"], "s"),
    ):
        schematic = BUILD / cell / f"{cell}.spice"
        extracted = BUILD / "extracted" / f"{cell}.spice"
        text = extracted.read_text()
        forms = {
            "schematic": schematic,
            "schematic, pre_layout=0": write(runs / f"{cell}_pre0.spice", re.sub(r"(ng=1)", r"\1 pre_layout=0", schematic.read_text())),
            "extracted, devices only": write(runs / f"{cell}_devices.spice", "\n".join(l for l in text.splitlines() if not l.startswith("Cw"))),
            "extracted": extracted,
        }
        for index, (name, path) in enumerate(forms.items()):
            value = capacitance(runs / f"{cell}_{index}", path, cell, ports, node, BIAS)
            lines.append(f"{cell} C({node}) {name}: {value:.2f} fF")
        for name in ("schematic", "extracted"):
            area, perimeter = junctions(forms[name].read_text()).get(node, (0.0, 0.0))
            lines.append(f"{cell} junction on {node}, {name}: {area:.4g} um2, {perimeter:.4g} um")
    return lines


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text.endswith("\n") else text + "\n")
    return path


if __name__ == "__main__":
    for line in report(BUILD / "benches" / "junction"):
        print(line)
    sys.exit(0)
