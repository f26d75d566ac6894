import dataclasses
from dataclasses import dataclass
from pathlib import Path

from . import mim, mos, resistor

# inductor allowances the study is run with: each terminal to substrate, and across the winding
INDUCTOR_CSUB = 10e-15
INDUCTOR_CWIND = 2e-15

# estimate of M1's isolation box (two rows of 50 fingers inside the NWell ring) until the layout exists
WELL_W_UM = 37.0
WELL_L_UM = 12.0

RPPD_WIDTH_UM = 1.0

STUDY_NETLIST = Path(__file__).resolve().parent / "lna_cgcs_study.spice"


@dataclass(frozen=True)
class Design:
    current: float = 0.8e-3
    m1_fingers: int = 100
    m2_fingers: int = 100
    finger_width: float = 2.0
    m1_length: float = 0.13
    m2_length: float = 0.13
    ls1: float = 3.62e-9
    ld1: float = 8.78e-9
    lg2: float = 2.31e-9
    ld2: float = 1.23e-9
    rd2: float = 50.0
    # with rd2_dc false, Ld2 alone carries the DC and Rd2 reaches mid through Crd
    rd2_dc: bool = True
    crd: float = 2e-12
    cin: float = 4e-12
    c1: float = 5e-12
    # series resistance in C1's path that damps the gate loop; zero leaves it out
    rc1: float = 0.0
    cy: float = 8e-12
    cc: float = 2e-12
    cout: float = 1e-12
    # optional output L-match: Cp shunt after Cout, Lo in series to rfout; lo of zero leaves it out
    cp: float = 0.0
    lo: float = 0.0
    # the plate on the lower-impedance side is the bottom plate; "in" puts it on the driving side
    cin_bottom: str = "in"
    cc_bottom: str = "in"
    cout_bottom: str = "out"
    # forward body bias floor, gate holds of the corner-tracking bias, vds1's share of the headroom
    forward: float = 0.3
    gate_hold: float = 0.06
    split: float = 0.65
    # M1's current replica runs at 1 / replica_ratio of M1's fingers and current
    replica_ratio: int = 100
    # units of the bias block's start-up path, none in the chosen design
    start_units: int = 0
    # a comparison run without bottom plates
    ideal_mim: bool = False

    @property
    def l_match(self):
        return self.lo > 0

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def ports(design):
    names = ["rfin", "rfout", "vdd", "vss", "ibias", "ls1", "ld1_a", "ld1_b", "lg2_a", "lg2_b", "ld2_a"]
    if design.rd2_dc:
        names.append("ld2_b")
    if design.l_match:
        names.append("lo")
    return names + ["c1_ret"]


# nets of the block under their circuit names; the inductor ports are the nets themselves
NET = {"s1": "ls1", "d1": "ld1_a", "mid": "ld1_b", "g2a": "lg2_a", "g2": "lg2_b", "d2": "ld2_a", "x2": "ld2_b"}


def inductors(design):
    """Inductor ports of the bench: name, the two nets outside the block, inductance."""
    pairs = [("ls1", "ls1", "vss", design.ls1), ("ld1", "ld1_a", "ld1_b", design.ld1),
             ("lg2", "lg2_a", "lg2_b", design.lg2), ("ld2", "ld2_a", "ld2_b" if design.rd2_dc else "ld1_b", design.ld2)]
    if design.l_match:
        pairs.append(("lo", "lo", "rfout", design.lo))
    return pairs


def rppd(name, a, b, ohms):
    return resistor.line(name, a, b, "vss", "rppd", ohms, RPPD_WIDTH_UM)


def rf_lines(design, m1_source=None, lump=0):
    """The RF path; g1, g2, vb1 and vb2 are driven by the bias. m1_source splits M1's source off for a sense source."""
    d = design
    n = NET
    banks = {}

    def bank(name, top, bottom, farads):
        banks[name] = mim.bank(name, top, bottom, "vss", farads)
        if d.ideal_mim:
            return [mim.ideal(name, top, bottom, banks[name].farads)]
        return list(banks[name].lines)

    top, bottom = (n["s1"], "rfin") if d.cin_bottom == "in" else ("rfin", n["s1"])
    lines = ["* input coupling", *bank("cin", top, bottom, d.cin)]
    lines += ["* cg device in its isolated p-well"]
    nets = {"d": n["d1"], "g": "g1", "s": m1_source or n["s1"], "b": "b1"}
    fingers = mos.fingers_of("m1", "sg13_lv_nmos", nets, d.finger_width, d.m1_length, d.m1_fingers)
    lines += mos.lump(fingers, lump) if lump else fingers
    lines += [f"Xwell1 b1 vdd vss isolbox w={WELL_W_UM:g}u l={WELL_L_UM:g}u"]
    if d.rc1 > 0:
        lines += ["* cg gate bypass with its damping resistor, returned through its own port",
                  *bank("c1", "g1", "c1_r", d.c1), rppd("rc1", "c1_r", "c1_ret", d.rc1)]
    else:
        lines += ["* cg gate bypass, returned through its own port", *bank("c1", "g1", "c1_ret", d.c1)]
    lines += ["* midpoint bypass", *bank("cy", n["mid"], "vss", d.cy)]
    top, bottom = (n["g2a"], n["d1"]) if d.cc_bottom == "in" else (n["d1"], n["g2a"])
    lines += ["* interstage coupling", *bank("cc", top, bottom, d.cc)]
    lines += ["* cs device"]
    nets = {"d": n["d2"], "g": n["g2"], "s": "vdd", "b": "b2"}
    fingers = mos.fingers_of("m2", "sg13_lv_pmos", nets, d.finger_width, d.m2_length, d.m2_fingers)
    lines += mos.lump(fingers, lump) if lump else fingers
    lines += ["* cs load"]
    if d.rd2_dc:
        lines += [rppd("rd2", n["x2"], n["mid"], d.rd2)]
    else:
        lines += [rppd("rd2", n["d2"], "rd2c", d.rd2), *bank("crd", "rd2c", n["mid"], d.crd)]
    lines += ["* output coupling"]
    after = "lo" if d.l_match else "rfout"
    top, bottom = (n["d2"], after) if d.cout_bottom == "out" else (after, n["d2"])
    lines += bank("cout", top, bottom, d.cout)
    if d.l_match:
        lines += bank("cp", "lo", "vss", d.cp)
    return lines, banks


def source_diffusion(design):
    """Area (um2) and perimeter (um) of M2's source diffusion, dummies included."""
    return mos.source_diffusion("sg13_lv_pmos", design.finger_width, design.m2_length, design.m2_fingers)
