import math

import numpy as np

from . import budget, device, spice
from .device import Crossing, Request

# the crossing where the block has the least gain, and the top of the band
CROSSING = Crossing("ss_85", "ss", 85, 0.585)
TOP_HZ = 10.6e9
BODY_CURRENT_MAX = 2e-6
STEP = 0.005


def sweep_deck(request, top):
    """The device's array at its gate and drain, with the forward body bias swept from zero to top."""
    sign = device.polarity(request.device)
    lines = [f"forward bias sweep {request.key}", spice.header(request.crossing.process, request.crossing.temp)]
    lines += device.array(request, "m", {"d": "d", "g": "g", "s": "0", "b": "b"})
    lines += [
        f"vd d 0 {sign * request.vds:.6g}",
        f"vg g 0 {sign * request.vgs:.6g}",
        "vb b 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vb 0 {sign * top:.6g} {sign * STEP:g}",
        "let ibody = abs(i(vb))",
        "wrdata sweep.txt ibody",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def largest_forward(forward, ibody, limit=BODY_CURRENT_MAX):
    """The largest swept forward bias below the first point whose body current passes limit."""
    forward = np.asarray(forward, dtype=float)
    ibody = np.asarray(ibody, dtype=float)
    if forward.ndim != 1 or forward.shape != ibody.shape or forward.size < 2:
        raise ValueError("the body sweep needs two or more points of forward bias and body current")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(ibody))):
        raise ValueError("the body sweep holds a value that is not a number")
    if forward[0] != 0 or not np.all(np.diff(forward) > 0):
        raise ValueError("the body sweep must rise from zero forward bias")
    past = np.nonzero(ibody > limit)[0]
    if past.size == 0:
        return float(forward[-1])
    if past[0] == 0:
        raise ValueError("the body current passes its limit without forward bias")
    return float(forward[past[0] - 1])


def s21_bound_db(ft, hertz=TOP_HZ):
    """S21 with the input matched, all of the input current into M2's gate capacitance and all of M2's drain current into the load."""
    if not (math.isfinite(ft) and ft > 0):
        raise ValueError(f"fT must be a positive number, not {ft!r}")
    return 20 * math.log10(ft / hertz)


def requests(design, op, crossing=CROSSING):
    """M1 and M2 at the largest gate drive that the rails allow and at the drain-source voltages of the design's run."""
    gate = crossing.vdd - budget.RAIL_MARGIN
    vds = {"M1": op["d1"] - op["s1"], "M2": crossing.vdd - op["d2"]}
    for name, value in vds.items():
        if not (math.isfinite(value) and 0 < value < crossing.vdd):
            raise ValueError(f"{name}'s drain-source voltage of {value!r} V is off the rails")
    return {
        "M1": Request("sg13_lv_nmos", design.m1_fingers, design.finger_width, design.m1_length, crossing, vds["M1"], 0.0, 0.0, vgs=gate),
        "M2": Request("sg13_lv_pmos", design.m2_fingers, design.finger_width, design.m2_length, crossing, vds["M2"], 0.0, 0.0, vgs=gate),
    }


def bound(design, result, folder, crossing=CROSSING):
    """fT of M1 and M2 at their largest gate drive and forward bias, and what M2's gives the CS stage and S21 at the band's top."""
    if "error" in result:
        raise ValueError(f"the design has no operating point at {crossing.label}")
    asked = requests(design, result["op"], crossing)
    sweeps = [(folder / f"{name}_sweep", sweep_deck(request, crossing.vdd), ("sweep.txt",)) for name, request in asked.items()]
    spice.run_all(sweeps)
    forward = {}
    for (name, request), job in zip(asked.items(), sweeps):
        _, data = spice.table(job[0] / "sweep.txt", 2)
        forward[name] = largest_forward(data[:, 0] * device.polarity(request.device), data[:, 1])
    points = [(folder / f"{name}_ac", device.small_signal_deck(request, request.vgs, forward[name]), ()) for name, request in asked.items()]
    texts = spice.run_all(points)
    found = {}
    for (name, request), text in zip(asked.items(), texts):
        values = spice.printed(text, device.SMALL_SIGNAL)
        found[name] = dict(values, vgs=request.vgs, vds=request.vds, forward=forward[name], fingers=request.fingers)
    ft = found["M2"]["ft"]
    return {"devices": found, "crossing": crossing, "hertz": TOP_HZ, "cs_gain": ft / TOP_HZ, "s21_db": s21_bound_db(ft)}
