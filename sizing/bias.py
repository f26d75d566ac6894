import math
from dataclasses import dataclass

from . import budget, mim, mos, resistor as strips

STRIP_WIDTH = 0.5


# numerical slack on a node that sits on a rail
RAIL_SLACK = 1e-6


@dataclass(frozen=True)
class BiasDesign:
    current: float = 0.8e-3
    m1_fingers: int = 100
    m2_fingers: int = 100
    finger_width: float = 2.0
    length: float = 0.13
    # the current replica and the body generators' replicas each run at 1 / ratio of their device
    replica_ratio: int = 100
    body_ratio: int = 100
    r_ls1: float = 15.58
    r_ld1: float = 37.8
    r_ld2: float = 5.3
    rd2: float = 50.0
    # mid target over vdd, which puts vds1 at 0.65 of the headroom at 0.65 V
    mid_fraction: float = 0.6292

    reference: float = 10e-6
    unit_current: float = 0.5e-6
    # NMOS sinks are self-cascoded, because a plain sg13_lv_nmos at l 4 um moves by about 20% between 0.1 and 0.45 V of drain
    nmos_unit: tuple = (2.0, 4.0)
    nmos_cascode: tuple = (16.0, 1.0)
    pmos_unit: tuple = (4.0, 2.0)
    pmos_reference_units: int = 4

    gate_feed: float = 20e3
    body_feed: float = 10e3

    # gate holds of the body generators as fractions of vdd
    m1_hold_fraction: float = 0.885
    m2_hold_fraction: float = 0.12
    hold_chain: float = 600e3

    # 0.3 V forward bias at 0.65 V
    b1_floor_fraction: float = 0.48
    b2_floor_fraction: float = 0.5385
    floor_impedance: float = 500e3
    drive_limit: float = 1e-6
    body_cap: float = 10e-12

    # amplifier pairs in p-wells on vb1 and loads in n-wells on vb2, so that both follow the corner
    pair: tuple = (2.0, 0.5, 10)
    load: tuple = (4.0, 1.0, 2)
    amplifier_tail: float = 0.5e-6
    d1_sense: tuple = (1e6, 2e-12)
    mid_sense: tuple = (100e3, 0.5e-12)
    servo_cap: float = 10e-12

    # start-up path, left out at zero units
    start_units: int = 0
    start_sense: tuple = (4.0, 0.5, 8)
    start_kick: tuple = (2.0, 4.0, 1)

    @property
    def replica_fingers(self):
        return self.fingers_at(self.replica_ratio)

    @property
    def replica_current(self):
        return self.current / self.replica_ratio

    @property
    def replica_source(self):
        return self.replica_ratio * self.r_ls1

    @property
    def body_fingers(self):
        return self.fingers_at(self.body_ratio)

    @property
    def body_current(self):
        return self.current / self.body_ratio

    def fingers_at(self, ratio):
        if self.m1_fingers % ratio:
            raise ValueError("the replica ratio must divide M1's fingers")
        return self.m1_fingers // ratio

    def units(self, amps):
        count = amps / self.unit_current
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise ValueError(f"{amps:g} A is not a whole number of {self.unit_current:g} A units")
        return round(count)

    def mid_target(self, vdd):
        return self.mid_fraction * vdd


def resistor(name, plus, minus, kind, ohms, width=STRIP_WIDTH, bulk="vss"):
    return strips.line(name, plus, minus, bulk, kind, ohms, width)


def capacitor(name, plus, minus, farads):
    """A MIM bank with its bottom plate on minus, the quiet side of every bias capacitor."""
    return "\n".join(mim.bank(name, plus, minus, "vss", farads).lines)


def devices(name, device, nets, size, fingers):
    width, length = size
    return mos.fingers_of(name, device, nets, width, length, fingers, dummies=0)


def nets(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def sink(design, name, out, units):
    """Self-cascoded NMOS copy of the reference, units of unit_current."""
    lines = devices(f"{name}", "sg13_lv_nmos", nets(f"{name}_a", "ibias", "vss", "vss"), design.nmos_unit, units)
    lines += devices(f"{name}_c", "sg13_lv_nmos", nets(out, "ibias", f"{name}_a", "vss"), design.nmos_cascode, units)
    return lines


def ota(design, name, plus, minus, out, tail_current):
    """Symmetrical OTA whose output rises when plus is above minus; it sources or sinks up to its tail current."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    width, length, fingers = design.pair
    load = design.load[:2]
    copies = design.load[2]
    tail = f"{name}_tail"
    units = design.units(tail_current)
    lines = devices(f"{name}_tail", n, nets(tail, "ibias", "vss", "vss"), design.nmos_unit, units)
    lines += mos.fingers_of(f"{name}_inp", n, nets(f"{name}_dp", plus, tail, "vb1"), width, length, fingers, dummies=0)
    lines += mos.fingers_of(f"{name}_inm", n, nets(f"{name}_dm", minus, tail, "vb1"), width, length, fingers, dummies=0)

    # loads and output mirrors, scaled with the tail
    lines += devices(f"{name}_lp", p, nets(f"{name}_dp", f"{name}_dp", "vdd", "vb2"), load, copies * units)
    lines += devices(f"{name}_lm", p, nets(f"{name}_dm", f"{name}_dm", "vdd", "vb2"), load, copies * units)
    lines += devices(f"{name}_up", p, nets(out, f"{name}_dp", "vdd", "vb2"), load, copies * units)
    lines += devices(f"{name}_cross", p, nets(f"{name}_nd", f"{name}_dm", "vdd", "vb2"), load, copies * units)
    lines += devices(f"{name}_nd", n, nets(f"{name}_nd", f"{name}_nd", "vss", "vss"), design.nmos_unit, units)
    lines += devices(f"{name}_down", n, nets(out, f"{name}_nd", "vss", "vss"), design.nmos_unit, units)
    return lines


# each loop is opened at its amplifier output, ahead of the gate feed
PROBES = {"replica": "o1", "servo": "o2"}
INJECTIONS = ("voltage", "current")
# the clamp probe turns both body replicas off, so that each drive runs into its limit
CLAMP = "clamp"


def injection(node, kind):
    """Middlebrook's series voltage or shunt current injection between node and node_load."""
    if kind == "voltage":
        return [f"Vbrk {node}_load {node} dc 0 ac 1"]
    return [f"Vbrk {node} {node}_load dc 0", f"Ibrk 0 {node}_load dc 0 ac 1"]


def subckt(design, probe=None, offset=None):
    """The lna_bias subcircuit; probe is a (loop, injection) pair for a loop-gain run, or the clamp probe.

    offset, in volts, puts a source in series with the current replica's gate, which acts as a threshold shift of the
    replica by that much; a bench steps it to find the M1 error at which a row breaks.
    """
    opened = {}
    if probe == CLAMP or probe is None:
        pass
    elif isinstance(probe, tuple) and len(probe) == 2 and probe[0] in PROBES and probe[1] in INJECTIONS:
        opened[PROBES[probe[0]]] = probe[1]
    else:
        raise ValueError(f"unknown probe {probe!r}")
    feed = {node: f"{node}_load" if node in opened else node for node in PROBES.values()}
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    replica = design.replica_fingers
    rep = design.replica_current
    body = design.body_fingers
    lines = [".subckt lna_bias vdd vss ibias d1 mid g1 g2 vb1 vb2"]

    # reference
    lines += sink(design, "mref", "ibias", design.units(design.reference))
    lines += sink(design, "mpsink", "pbias", design.pmos_reference_units)
    # PMOS copies sit in an n-well on vb2, so that pbias keeps the self-cascodes saturated at ss, 0 C
    lines += devices("mpref", p, nets("pbias", "pbias", "vdd", "vb2"), design.pmos_unit, design.pmos_reference_units)

    # holds and servo target
    fractions = sorted(
        [(1.0, "vdd"), (design.m1_hold_fraction, "hold1"), (design.mid_fraction, "target"), (design.m2_hold_fraction, "hold2"), (0.0, "vss")],
        reverse=True,
    )
    for (top, upper), (bottom, lower) in zip(fractions, fractions[1:]):
        lines.append(resistor(f"rchain_{lower}", upper, lower, "rhigh", (top - bottom) * design.hold_chain))

    # sense filters
    lines.append(resistor("rsense1", "d1", "d1f", "rhigh", design.d1_sense[0]))
    lines.append(capacitor("csense1", "d1f", "vss", design.d1_sense[1]))
    lines.append(resistor("rsense2", "mid", "midf", "rhigh", design.mid_sense[0]))
    lines.append(capacitor("csense2", "midf", "vss", design.mid_sense[1]))

    # M1 replica with its drain held at d1
    lines += devices("mrsrc", p, nets("xr", "pbias", "vdd", "vb2"), design.pmos_unit, design.units(rep))
    gate = "g1"
    if offset is not None:
        gate = "grep"
        lines.append(f"vrepos g1 grep dc {offset:.6g}")
    lines += mos.fingers_of("mrep", n, nets("xr", gate, "srep", "brep"), design.finger_width, design.length, replica, dummies=0)
    lines.append(resistor("rrep", "srep", "vss", "rppd", design.replica_source))
    lines.append(resistor("rbrep", "vb1", "brep", "rhigh", design.body_feed))
    lines += ota(design, "a1", "xr", "d1f", "o1", design.amplifier_tail)
    lines.append(resistor("rg1", feed["o1"], "g1", "rhigh", design.gate_feed))

    # midpoint servo through M2's gate
    lines += ota(design, "a2", "midf", "target", "o2", design.amplifier_tail)
    lines.append(capacitor("cservo", "o2", "vss", design.servo_cap))
    lines.append(resistor("rg2", feed["o2"], "g2", "rhigh", design.gate_feed))
    for node, kind in opened.items():
        lines += injection(node, kind)

    # M1 body: replica at the hold with its drain held at d1, pull-up
    hold1, hold2 = ("vss", "vdd") if probe == CLAMP else ("hold1", "hold2")
    lines += devices("mg1src", p, nets("y1", "pbias", "vdd", "vb2"), design.pmos_unit, design.units(design.body_current))
    lines += mos.fingers_of("mg1", n, nets("y1", hold1, "sg1", "bg1"), design.finger_width, design.length, body, dummies=0)
    lines.append(resistor("rsg1", "sg1", "vss", "rppd", design.body_ratio * design.r_ls1))
    lines.append(resistor("rbg1", "vb1", "bg1", "rhigh", design.body_feed))
    lines += ota(design, "a3", "d1f", "y1", "px1", design.drive_limit)
    lines += devices("mpx1", p, nets("px1", "px1", "vdd", "vdd"), design.pmos_unit, design.units(design.drive_limit))
    lines += devices("mpy1", p, nets("vb1", "px1", "vdd", "vdd"), design.pmos_unit, design.units(design.drive_limit))
    lines += floor("1", "vb1", design.b1_floor_fraction, design)

    # M2 well: replica at the hold with its drain at mid plus the scaled drop, pull-down
    lines += sink(design, "mg2snk", "y2", design.units(design.body_current))
    lines.append(resistor("rdg2", "dg2", "y2", "rppd", design.body_ratio * (design.r_ld2 + design.rd2)))
    lines += mos.fingers_of("mg2", p, nets("dg2", hold2, "vdd", "bg2"), design.finger_width, design.length, body, dummies=0)
    lines.append(resistor("rbg2", "vb2", "bg2", "rhigh", design.body_feed))
    lines += ota(design, "a4", "midf", "y2", "nx2", design.drive_limit)
    lines += devices("mnx2", n, nets("nx2", "nx2", "vss", "vss"), design.nmos_unit, design.units(design.drive_limit))
    lines += devices("mny2", n, nets("vb2", "nx2", "vss", "vss"), design.nmos_unit, design.units(design.drive_limit))
    lines += floor("2", "vb2", design.b2_floor_fraction, design)

    # start-up path
    # with midf below a4's input range vb2 stays on its floor and M2 too weak to lift mid, a second state at ss, 0 C;
    # there the sense device lets go of start_on and the kick sinks start_units from vb2
    if design.start_units:
        lines += devices("mstart_pull", p, nets("start_on", "pbias", "vdd", "vb2"), design.pmos_unit, design.start_units)
        width, length, fingers = design.start_sense
        lines += mos.fingers_of("mstart_sense", n, nets("start_on", "midf", "vss", "vss"), width, length, fingers, dummies=0)
        # two kick devices in series, because one alone leaks about 7 nA at ff, 85 C with its gate at 0 V
        width, length, fingers = design.start_kick
        lines += mos.fingers_of("mstart_kick", n, nets("vb2", "start_on", "start_stack", "vss"), width, length, fingers, dummies=0)
        lines += mos.fingers_of("mstart_stack", n, nets("start_stack", "start_on", "start_tail", "vss"), width, length, fingers, dummies=0)
        lines += sink(design, "mstart_sink", "start_tail", design.start_units)

    lines.append(".ends lna_bias")
    return "\n".join(lines) + "\n"


def floor(name, node, fraction, design):
    """Divider with the floor impedance as its Thevenin resistance."""
    top = design.floor_impedance / fraction
    bottom = design.floor_impedance / (1 - fraction)
    return [
        resistor(f"rfloor{name}_top", "vdd", node, "rhigh", top),
        resistor(f"rfloor{name}_bottom", node, "vss", "rhigh", bottom),
        capacitor(f"cbody{name}", node, "vss", design.body_cap),
    ]


def feeds(design):
    return [
        resistor("rb1", "vb1", "b1", "rhigh", design.body_feed, bulk="0"),
        resistor("rb2", "vb2", "b2", "rhigh", design.body_feed, bulk="0"),
    ]


MIRROR_SIZE = (4.0, 2.0, 10)
# the current into the block's ibias pin; every bias current of lna_bias scales with it
REFERENCE_UA = 10


def mirror(pin="ibias", reference=f"dc {REFERENCE_UA}u"):
    """The testbench's ibias source: an ideal reference into a PMOS diode on vdd, mirrored into pin."""
    width, length, fingers = MIRROR_SIZE
    lines = [f"Ireference mirror_gate 0 {reference}"]
    lines += mos.fingers_of("mmirror_ref", "sg13_lv_pmos", nets("mirror_gate", "mirror_gate", "vdd", "vdd"), width, length, fingers)
    lines += mos.fingers_of("mmirror_out", "sg13_lv_pmos", nets(pin, "mirror_gate", "vdd", "vdd"), width, length, fingers)
    return lines


GATES = ("g1", "g2")
BODIES = ("b1", "b2")


def check_rails(values, vdd):
    """Violations of the rails: gates 0.05 V inside them, every other node on or between them."""
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd!r} is not a voltage")
    for name in GATES + BODIES:
        if name not in values:
            raise ValueError(f"no value for {name}")
    violations = []
    for name, volts in values.items():
        if volts is None or not math.isfinite(volts):
            raise ValueError(f"{name} is not a number")
        if name in GATES:
            if not budget.gate_on_rails(volts, vdd):
                violations.append(f"{name} at {volts:.4f} V is outside {budget.RAIL_MARGIN:g} V of the rails")
        elif volts < -RAIL_SLACK or volts > vdd + RAIL_SLACK:
            violations.append(f"{name} at {volts:.4f} V is outside the rails")
    return violations
