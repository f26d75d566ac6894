import dataclasses
from dataclasses import dataclass

from . import budget
from .device import Request

FINGER_WIDTH = 2.0
LENGTH = 0.13

# starting inductances of Table 1 of the reference paper
TABLE1_HENRY = {"ls1": 8.90e-9, "ld1": 8.78e-9, "lg2": 2.31e-9, "ld2": 1.23e-9}

# shunt-peaking resistor in the DC path of the CS load
RD2 = 50.0


@dataclass(frozen=True)
class Candidate:
    name: str
    title: str
    current: float
    m1_forward: float
    m2_device: str
    m2_fingers: int
    m2_forward: float
    # where a gate would pass its hold, the gate is held there and the body is driven instead
    tracking: bool = False

    @property
    def m2_kind(self):
        return "PMOS" if self.m2_device.endswith("pmos") else "NMOS"


@dataclass(frozen=True)
class Bias:
    candidate: Candidate
    crossing: object
    m1_fingers: int
    ls1: float
    split: float
    drops: float
    headroom: float
    vs1: float
    vds1: float
    vmid: float
    vds2: float
    m1: Request
    m2: Request


def mv(volts):
    return round(volts, 3)


def bias(candidate, m1_fingers, ls1, split, crossing, load=None):
    """Voltages of the stack with the midpoint held at split of the headroom above M1's source drop.

    load gives the DC resistances of Ld1 and of Ld2 with Rd2; Table 1's inductors and RD2 without it.
    """
    current = candidate.current
    r_ls1 = budget.inductor_resistance(ls1)
    if load is None:
        load = (budget.inductor_resistance(TABLE1_HENRY["ld1"]), budget.inductor_resistance(TABLE1_HENRY["ld2"]) + RD2)
    r_ld1, r_top = load
    drops = current * (r_ls1 + r_ld1 + r_top)
    headroom = crossing.vdd - drops
    if headroom <= 0.02:
        raise ValueError(f"{candidate.name} has no headroom at {crossing.label}")
    vds1 = mv(split * headroom)
    vds2 = mv(headroom - vds1)
    vs1 = current * r_ls1
    vmid = vs1 + vds1 + current * r_ld1

    forward2 = candidate.m2_forward
    if candidate.m2_kind == "NMOS":
        # the body of an NMOS on top cannot be fed above vdd
        forward2 = mv(min(forward2, crossing.vdd - vmid))

    m1 = Request("sg13_lv_nmos", m1_fingers, FINGER_WIDTH, LENGTH, crossing, vds1, candidate.m1_forward, current)
    m2 = Request(candidate.m2_device, candidate.m2_fingers, FINGER_WIDTH, LENGTH, crossing, vds2, forward2, current)
    return Bias(candidate, crossing, m1_fingers, ls1, split, drops, headroom, vs1, vds1, vmid, vds2, m1, m2)


# the tracking bias holds a gate 10 mV inside the rail margin
GATE_HOLD = budget.RAIL_MARGIN + 0.01


def terminal(stack_bias, device, magnitude):
    """Voltage to ground of a gate or body that lies magnitude above an NMOS's source or below a PMOS's."""
    if device == "m1":
        return stack_bias.vs1 + magnitude
    if stack_bias.candidate.m2_kind == "NMOS":
        return stack_bias.vmid + magnitude
    return stack_bias.crossing.vdd - magnitude


def retrack(stack_bias, device, point):
    """The tracking request where the base body bias needs a gate past its hold, else None.

    The hold is vdd less GATE_HOLD for an NMOS and GATE_HOLD for a PMOS.
    """
    if not stack_bias.candidate.tracking:
        return None
    request = getattr(stack_bias, device)
    vdd = stack_bias.crossing.vdd
    pmos = request.device.endswith("pmos")
    hold = GATE_HOLD if pmos else vdd - GATE_HOLD
    if point is not None:
        gate = terminal(stack_bias, device, point.vgs)
        if (gate >= hold) if pmos else (gate <= hold):
            return None
    if device == "m1":
        vgs = hold - stack_bias.vs1
    elif pmos:
        vgs = vdd - hold
    else:
        vgs = hold - stack_bias.vmid
    if vgs <= 0:
        return None
    return dataclasses.replace(request, forward=0.0, vgs=mv(vgs))


@dataclass(frozen=True)
class Budget:
    bias: Bias
    m1: object
    m2: object
    g1: float
    g2: float
    g1_ok: bool
    g2_ok: bool
    body1: float
    body2: float
    bodies_ok: bool
    ibody_ok: bool
    rin0: float
    rin_max: object
    cg_gain: object
    cs_load: float
    cs_gain: float
    s21_bound: float

    @property
    def rails_ok(self):
        return self.g1_ok and self.g2_ok and self.bodies_ok


def assess(stack_bias, points):
    vdd = stack_bias.crossing.vdd
    m1 = points.get(stack_bias.m1)
    m2 = points.get(stack_bias.m2)
    inf = float("inf")
    g1 = terminal(stack_bias, "m1", m1.vgs) if m1 else inf
    g2 = terminal(stack_bias, "m2", m2.vgs) if m2 else inf
    body1 = terminal(stack_bias, "m1", m1.forward) if m1 else inf
    body2 = terminal(stack_bias, "m2", m2.forward) if m2 else inf
    bodies_ok = budget.body_on_rails(body1, vdd) and budget.body_on_rails(body2, vdd)
    ibody_ok = bool(m1 and m2) and budget.body_current_ok(m1.ibody) and budget.body_current_ok(m2.ibody)
    if m1 is None or m2 is None:
        return Budget(stack_bias, m1, m2, g1, g2, False, False, body1, body2, bodies_ok, ibody_ok, inf, None, None, 0.0, 0.0, -inf)
    rin0 = budget.rin(m1.ro, m1.gmt, 0.0)
    rin_max = budget.rin_window(m1.csource, stack_bias.ls1)
    cg_gain = budget.cg_gain_window(m1.ro, m1.gmt, rin_max)
    cs_load = budget.parallel(RD2, budget.Z0, m2.ro)
    cs_gain = m2.gm * cs_load
    s21 = budget.s21_bound_db(cg_gain, cs_gain, rin_max)
    return Budget(
        stack_bias, m1, m2, g1, g2,
        budget.gate_on_rails(g1, vdd), budget.gate_on_rails(g2, vdd),
        body1, body2, bodies_ok, ibody_ok, rin0, rin_max, cg_gain, cs_load, cs_gain, s21,
    )
