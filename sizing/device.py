from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import mos, spice

# gate sweep for the bias: 0 to 1.2 V, so that a gate above the rail is still found
SWEEP_STEP = 0.001
SWEEP_STOP = 1.2
SWEEP_COUNT = round(SWEEP_STOP / SWEEP_STEP) + 1

# small-signal values at 10 MHz, fT from h21 at 1 GHz
LOW_HZ = 10e6
HIGH_HZ = 1e9


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    # the locked corner a crossing belongs to; the device study's crossings have none
    corner: str = ""

    @property
    def label(self):
        return f"{self.corner or self.process}, {self.temp:g} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Request:
    device: str
    fingers: int
    finger_width: float
    length: float
    crossing: Crossing
    vds: float
    forward: float
    current: float
    # with a gate-source voltage given, the forward body bias is solved instead
    vgs: float = None

    @property
    def key(self):
        sign = "p" if self.device.endswith("pmos") else "n"
        held = f"vgs{self.vgs * 1e3:.0f}" if self.tracking else f"vfb{self.forward * 1e3:.0f}"
        return (
            f"{sign}{self.fingers}x{self.finger_width:g}_l{self.length:g}_{self.crossing.name}"
            f"_vds{self.vds * 1e3:.0f}_{held}_i{self.current * 1e6:.0f}"
        )

    @property
    def tracking(self):
        return self.vgs is not None


@dataclass(frozen=True)
class Point:
    request: Request
    vgs: float
    forward: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    csource: float
    ft: float
    ibody: float

    @property
    def gmt(self):
        return self.gm + self.gmb

    @property
    def ro(self):
        return 1 / self.gds


def polarity(device):
    if device not in mos.DEVICES:
        raise ValueError(f"unknown device {device!r}")
    return -1.0 if device.endswith("pmos") else 1.0


def array(request, name, nets):
    return mos.fingers_of(name, request.device, nets, request.finger_width, request.length, request.fingers)


# body sweep of a tracking bias: 0.3 V reverse to 0.75 V forward
BODY_START = -0.3
BODY_STEP = 0.001
BODY_STOP = 0.75
BODY_COUNT = round((BODY_STOP - BODY_START) / BODY_STEP) + 1


def sweep_deck(request):
    sign = polarity(request.device)
    lines = [f"bias sweep {request.key}", spice.header(request.crossing.process, request.crossing.temp)]
    lines += array(request, "m", {"d": "d", "g": "g", "s": "0", "b": "b"})
    if request.tracking:
        fixed = f"vg g 0 {sign * request.vgs:.6g}"
        swept = "vb b 0 0"
        sweep = f"dc vb {sign * BODY_START:g} {sign * BODY_STOP:g} {sign * BODY_STEP:g}"
    else:
        fixed = f"vb b 0 {sign * request.forward:.6g}"
        swept = "vg g 0 0"
        sweep = f"dc vg 0 {sign * SWEEP_STOP:g} {sign * SWEEP_STEP:g}"
    lines += [
        f"vd d 0 {sign * request.vds:.6g}",
        fixed,
        swept,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        sweep,
        f"let id = {-sign:g} * i(vd)",
        "wrdata sweep.txt id",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve(swept, current, target, step=SWEEP_STEP, count=SWEEP_COUNT, sign=1.0):
    """Swept value, in the device's own sense, at which the drain current first reaches target, or inf where it never does."""
    swept = sign * np.asarray(swept, dtype=float)
    current = np.asarray(current, dtype=float)
    if swept.size != count or not np.allclose(np.diff(swept), step, rtol=1e-3):
        raise spice.SpiceError("the bias sweep misses points")
    above = np.nonzero(current >= target)[0]
    if above.size == 0:
        return float("inf")
    index = int(above[0])
    if index == 0:
        return float("-inf")
    low, high = current[index - 1], current[index]
    return float(swept[index - 1] + (target - low) / (high - low) * step)


SMALL_SIGNAL = ("id", "ibody", "gm", "gmb", "gds", "cgg", "cgs", "csource", "ft")


def small_signal_deck(request, vgs, forward):
    sign = polarity(request.device)
    lines = [f"small signal {request.key}", spice.header(request.crossing.process, request.crossing.temp)]
    # one copy of the device for each driven terminal, all at the same bias
    for copy in ("g", "b", "d", "s"):
        nets = {"d": f"d{copy}", "g": f"g{copy}", "s": f"s{copy}", "b": f"b{copy}"}
        lines += array(request, f"m{copy}", nets)
        drive = {terminal: " ac 1" if terminal == copy else "" for terminal in "gbds"}
        lines += [
            f"vd{copy} d{copy} 0 dc {sign * request.vds:.6g}{drive['d']}",
            f"vg{copy} g{copy} 0 dc {sign * vgs:.6g}{drive['g']}",
            f"vb{copy} b{copy} 0 dc {sign * forward:.6g}{drive['b']}",
            f"vs{copy} s{copy} 0 dc 0{drive['s']}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"let id = {-sign:g} * i(vdg)",
        "let ibody = abs(i(vbg))",
        "print id ibody",
        f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
        f"let omega = 2 * pi * {LOW_HZ:g}",
        "let gm = abs(real(i(vdg)))",
        "let gmb = abs(real(i(vdb)))",
        "let gds = abs(real(i(vdd)))",
        "let cgg = abs(imag(i(vgg))) / omega",
        "let cgs = abs(imag(i(vgs))) / omega",
        "let csource = abs(imag(i(vss))) / omega",
        "print gm gmb gds cgg cgs csource",
        f"ac lin 1 {HIGH_HZ:g} {HIGH_HZ:g}",
        f"let ft = abs(i(vdg) / i(vgg)) * {HIGH_HZ:g}",
        "print ft",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_done = {}


def evaluate(requests, folder):
    """Bias point and small-signal values of each request; the same request is run once."""
    folder = Path(folder)
    wanted = list(dict.fromkeys(request for request in requests if request is not None))
    unique = [request for request in wanted if request not in _done]
    spice.run_all([(folder / f"{r.key}_sweep", sweep_deck(r), ("sweep.txt",)) for r in unique])
    solved = {}
    for request in unique:
        _, data = spice.table(folder / f"{request.key}_sweep" / "sweep.txt", 2)
        sign = polarity(request.device)
        if request.tracking:
            forward = solve(data[:, 0], data[:, 1], request.current, BODY_STEP, BODY_COUNT, sign)
            solved[request] = (request.vgs, forward)
        else:
            vgs = solve(data[:, 0], data[:, 1], request.current, sign=sign)
            if vgs == float("-inf"):
                raise spice.SpiceError(f"{request.key}: the current flows with the gate at the source")
            solved[request] = (vgs, request.forward)

    biased = [r for r in unique if all(np.isfinite(solved[r]))]
    outputs = spice.run_all([(folder / f"{r.key}_ac", small_signal_deck(r, *solved[r]), ()) for r in biased])
    points = {request: None for request in unique}
    for request, text in zip(biased, outputs):
        values = spice.printed(text, SMALL_SIGNAL)
        if abs(values["id"] - request.current) > 0.01 * request.current:
            raise spice.SpiceError(f"{request.key}: the bias gives {values['id']:.4g} A, not {request.current:.4g} A")
        del values["id"]
        vgs, forward = solved[request]
        points[request] = Point(request=request, vgs=vgs, forward=forward, **values)
    _done.update(points)
    return {request: _done[request] for request in wanted}
