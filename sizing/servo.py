import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, mos, schematic, spice
from .device import Crossing

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sizing" / "bias"

CROSSINGS = (
    Crossing("tt27", "tt", 27, 0.65),
    Crossing("ss0", "ss", 0, 0.585),
    Crossing("fs0", "fs", 0, 0.585),
    Crossing("ss85", "ss", 85, 0.585),
    Crossing("ff0", "ff", 0, 0.715),
    Crossing("ff85", "ff", 85, 0.715),
    Crossing("fs85", "fs", 85, 0.715),
)
BY_NAME = {crossing.name: crossing for crossing in CROSSINGS}

# M1's isolated p-well has no kit bipolar model: the vertical NPN is taken at an assumed beta
NPN_BETA = 10.0

CURRENT_TOLERANCE = 0.05
BIAS_BUDGET = 60e-6
BODY_CURRENT_MAX = 2e-6

# servo amplifier: both inputs between SERVO_LOW and vdd less SERVO_TOP, mid within SERVO_ERROR of its target
SERVO_LOW = 0.20
SERVO_TOP = 0.10
SERVO_ERROR = 0.01

LOOP_BANDWIDTH_MAX = 10e6
PHASE_MARGIN_MIN = 45.0

SETTLE_BAND = 0.01


@dataclass(frozen=True)
class Stack:
    ls1: float = 3.62e-9
    ld1: float = 8.78e-9
    ld2: float = 1.23e-9
    cy: float = 8e-12
    c1: float = 5e-12
    cc: float = 2e-12


NODES = ("g1", "g2", "mid", "d1", "s1", "d2", "b1", "b2", "vb1", "vb2", "ibias")
INNER = ("xr", "o1", "o2", "y1", "y2", "px1", "nx2", "midf", "d1f", "target", "hold1", "hold2", "pbias", "a1_tail", "a2_tail", "a3_tail", "a4_tail", "dg2")
CURRENTS = ("id1", "ibody1", "ibody2", "istack", "iblock", "ipin", "itotal", "ipnp_c", "ipnp_b")


def pnp_lines(design):
    """pnpMPA on M2's well, scaled to the source diffusion of M2's fingers and dummies."""
    area, perimeter = mos.source_diffusion("sg13_lv_pmos", design.finger_width, design.length, design.m2_fingers)
    return [f"Xq2 q2c q2b vstack pnpMPA a={area:.6g}p p={perimeter:.6g}u", "Vq2c q2c 0 0", "Vq2b b2 q2b 0"]


def stack_deck(design, crossing, stack=Stack(), probe=None, supply=None, reference="dc 10u", control=()):
    vdd = crossing.vdd
    lines = [
        f"lna bias stack {crossing.name}",
        spice.header(crossing.process, crossing.temp),
        spice.passives(crossing.res, crossing.cap),
        bias.subckt(design, probe),
        f"Vdd vdd 0 {supply or vdd}",
        "Vstack vdd vstack 0",
        "Vblock vdd vblock 0",
        "Vpin ibias_m ibias 0",
    ]
    lines += bias.mirror("ibias_m", reference)
    lines += mos.fingers_of("m2", "sg13_lv_pmos", {"d": "d2", "g": "g2", "s": "vstack", "b": "b2m"}, design.finger_width, design.length, design.m2_fingers)
    lines += [
        "Vwell2 b2 b2m 0",
        f"Lld2 d2 ld2 {stack.ld2:g}",
        f"Rld2 ld2 rd2 {design.r_ld2:g}",
        bias.resistor("rd2", "rd2", "mid", "rppd", design.rd2, width=schematic.RPPD_WIDTH_UM, bulk="0"),
        f"Cy mid 0 {stack.cy:g}",
        f"Lld1 mid ld1 {stack.ld1:g}",
        f"Rld1 ld1 d1m {design.r_ld1:g}",
        "Vid1 d1m d1 0",
    ]
    lines += mos.fingers_of("m1", "sg13_lv_nmos", {"d": "d1", "g": "g1", "s": "s1", "b": "b1m"}, design.finger_width, design.length, design.m1_fingers)
    lines += [
        "Vwell1 b1 b1m 0",
        f"Lls1 s1 ls1 {stack.ls1:g}",
        f"Rls1 ls1 0 {design.r_ls1:g}",
        f"C1 g1 0 {stack.c1:g}",
        f"Cc d1 g2 {stack.cc:g}",
    ]
    lines += bias.feeds(design)
    lines += pnp_lines(design)
    lines.append("Xbias vblock 0 ibias d1 mid g1 g2 vb1 vb2 lna_bias")
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_control():
    lets = [f"let v_{name} = v({name})" for name in NODES]
    lets += [f"let v_{name} = v(xbias.{name})" for name in INNER]
    lets += [
        "let id1 = i(vid1)",
        "let ibody1 = abs(i(vwell1))",
        "let ibody2 = abs(i(vwell2))",
        "let istack = i(vstack)",
        "let iblock = i(vblock)",
        "let ipin = i(vpin)",
        "let itotal = -i(vdd)",
        "let ipnp_c = abs(i(vq2c))",
        "let ipnp_b = abs(i(vq2b))",
    ]
    names = [f"v_{name}" for name in NODES + INNER] + list(CURRENTS)
    return ["op", *lets, f"print {' '.join(names)}"], names


def op_job(design, crossing, folder, stack=Stack()):
    control, _ = op_control()
    return (Path(folder) / crossing.name, stack_deck(design, crossing, stack, control=control), ())


def read_op(text):
    _, names = op_control()
    values = spice.printed(text, names)
    return {name.removeprefix("v_"): value for name, value in values.items()}


def operating_points(design, crossings=CROSSINGS, folder=RUNS / "op", stack=Stack()):
    texts = spice.run_all([op_job(design, crossing, folder, stack) for crossing in crossings])
    return {crossing.name: read_op(text) for crossing, text in zip(crossings, texts)}


def figures(design, crossing, values):
    """The op figures of one crossing, with the stack current taken out of the supply."""
    bias_total = values["itotal"] - values["istack"]
    return {
        "id1": values["id1"],
        "id1_error": values["id1"] / design.current - 1,
        "g1": values["g1"],
        "g2": values["g2"],
        "mid": values["mid"],
        "mid_target": design.mid_target(crossing.vdd),
        "b1": values["b1"],
        "b2": values["b2"],
        "ibody1": values["ibody1"],
        "ibody2": values["ibody2"],
        "npn": NPN_BETA * values["ibody1"],
        "pnp": values["ipnp_c"],
        "bias": bias_total,
        "total": values["itotal"],
    }


def servo_flags(values, design, vdd):
    """Where the servo amplifier leaves its input range or does not bring mid to its target."""
    flags = []
    low, high = SERVO_LOW, vdd - SERVO_TOP
    for name, volts in (("mid", values["midf"]), ("target", values["target"])):
        if not math.isfinite(volts):
            raise ValueError(f"servo input {name} is not a number")
        if not low <= volts <= high:
            flags.append(f"servo input {name} at {volts:.3f} V is outside {low:.3f} to {high:.3f} V")
    error = values["mid"] - design.mid_target(vdd)
    if not math.isfinite(error):
        raise ValueError("mid is not a number")
    if abs(error) > SERVO_ERROR:
        flags.append(f"mid is {error * 1e3:+.1f} mV from its target")
    return flags


def problems(design, crossing, values):
    """Every op figure of one crossing that misses its target."""
    found = bias.check_rails({name: values[name] for name in NODES + INNER}, crossing.vdd)
    found += servo_flags(values, design, crossing.vdd)
    error = values["id1"] / design.current - 1
    if not abs(error) <= CURRENT_TOLERANCE:
        found.append(f"M1 carries {values['id1'] * 1e3:.4f} mA, {error * 100:+.1f}% from its target")
    bias_total = values["itotal"] - values["istack"]
    if not bias_total < BIAS_BUDGET:
        found.append(f"the bias draws {bias_total * 1e6:.1f} uA")
    for name in ("ibody1", "ibody2"):
        if not values[name] <= BODY_CURRENT_MAX:
            found.append(f"{name} is {values[name] * 1e6:.2f} uA")
    return found


# loop gain

AC_START = 10.0
AC_STOP = 1e9
AC_POINTS = 20


def loop_job(design, crossing, loop, kind, folder, stack=Stack()):
    node = f"xbias.{bias.PROBES[loop]}"
    if kind == "voltage":
        ratio = f"-v({node}) / v({node}_load)"
    else:
        ratio = "-i(v.xbias.vbrk) / (i(v.xbias.vbrk) + 1)"
    control = [
        "op",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        f"let ratio = {ratio}",
        "let loop_re = real(ratio)",
        "let loop_im = imag(ratio)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt loop_re loop_im",
    ]
    deck = stack_deck(design, crossing, stack, probe=(loop, kind), control=control)
    return (Path(folder) / f"{loop}_{kind}_{crossing.name}", deck, ("loop.txt",))


def combine(voltage, current):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    return (voltage * current - 1) / (voltage + current + 2)


def margins(frequency, loop):
    """Low-frequency gain (dB), unity-gain frequency and phase margin (degrees) of a loop gain.

    The first crossing of unity from above is taken; a loop that never crosses, or starts below unity, fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or frequency.size != loop.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("a loop gain needs rising frequencies, one value each")
    if not np.all(np.isfinite(loop)):
        raise ValueError("a loop gain value is not a number")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain starts below unity")
    if np.real(loop[0]) <= 0:
        raise ValueError("the loop gain is not negative feedback at low frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to unity")
    index = int(below[0])
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 20 * np.log10(magnitude[0]), 10**log_f, 180 + phase_at


def read_loop(folder):
    _, data = spice.table(Path(folder) / "loop.txt", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# start-up

RAMP_S = 10e-6
STARTUP_S = 100e-6
STARTUP_STEP = 20e-9


def startup_job(design, crossing, folder, stack=Stack()):
    control = [
        f"tran {STARTUP_STEP:g} {STARTUP_S:g} 0 {STARTUP_STEP * 10:g}",
        "let id1 = i(vid1)",
        "let vmid = v(mid)",
        "let vg2 = v(g2)",
        "let vg1 = v(g1)",
        "let vb1 = v(b1)",
        "let vb2 = v(b2)",
        "set wr_singlescale",
        "set wr_vecnames",
        "linearize vmid id1 vg1 vg2 vb1 vb2",
        "wrdata startup.txt vmid id1 vg1 vg2 vb1 vb2",
    ]
    supply = f"pwl(0 0 {RAMP_S:g} {crossing.vdd:g})"
    reference = f"pwl(0 0 {RAMP_S:g} 10u)"
    deck = stack_deck(design, crossing, stack, supply=supply, reference=reference, control=control)
    return (Path(folder) / f"startup_{crossing.name}", deck, ("startup.txt",))


STARTUP_COLUMNS = ("time", "vmid", "id1", "vg1", "vg2", "vb1", "vb2")


def read_startup(folder):
    names, data = spice.table(Path(folder) / "startup.txt", len(STARTUP_COLUMNS))
    if tuple(names) != STARTUP_COLUMNS:
        raise spice.SpiceError(f"{folder}: columns {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def settling_time(time, signal, band=SETTLE_BAND, final=None):
    """Time after which signal stays within band of its final value (its last sample unless given)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise ValueError("a waveform needs two samples at least, one time each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("a waveform value is not a number")
    final = signal[-1] if final is None else final
    outside = np.nonzero(np.abs(signal - final) > band * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    last = int(outside[-1])
    if last == signal.size - 1:
        return float("inf")
    return float(time[last + 1])


def run_loops(design, crossings=("tt27", "ss0"), loops=tuple(bias.PROBES), folder=RUNS / "loop"):
    """Middlebrook loop gain of each loop at each crossing: (low-frequency gain in dB, unity-gain frequency, phase margin)."""
    cases = [(loop, name) for loop in loops for name in crossings]
    jobs = [loop_job(design, BY_NAME[name], loop, kind, folder) for loop, name in cases for kind in bias.INJECTIONS]
    spice.run_all(jobs)
    results = {}
    for index, case in enumerate(cases):
        frequency, voltage = read_loop(jobs[2 * index][0])
        other, current = read_loop(jobs[2 * index + 1][0])
        if not np.array_equal(frequency, other):
            raise spice.SpiceError(f"the injection runs of {case} differ in frequency")
        results[case] = (frequency, combine(voltage, current))
    return results


def clamp_job(design, crossing, folder):
    control, _ = op_control()
    deck = stack_deck(design, crossing, probe=bias.CLAMP, control=control)
    return (Path(folder) / crossing.name, deck, ())


def report(design=bias.BiasDesign()):
    """Runs every bench and prints the figures as tables."""
    clamp_crossings = ("ff85", "ss85", "tt27")
    jobs = [op_job(design, crossing, RUNS / "op") for crossing in CROSSINGS]
    jobs += [clamp_job(design, BY_NAME[name], RUNS / "clamp") for name in clamp_crossings]
    jobs.append(startup_job(design, BY_NAME["ss0"], RUNS))
    texts = spice.run_all(jobs)
    ops = {crossing.name: read_op(text) for crossing, text in zip(CROSSINGS, texts)}
    clamps = {name: read_op(text) for name, text in zip(clamp_crossings, texts[len(CROSSINGS):])}

    print("| crossing | M1 (mA) | error | g1 (V) | g2 (V) | mid (V) | target (V) | b1 (V) | b2 (V) | M1 body (nA) | M2 well (nA) | NPN, beta 10 (nA) | pnpMPA collector (nA) | bias (uA) | total (mA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for crossing in CROSSINGS:
        f = figures(design, crossing, ops[crossing.name])
        print(
            f"| {crossing.label} | {f['id1'] * 1e3:.4f} | {f['id1_error'] * 100:+.2f}% | {f['g1']:.4f} | {f['g2']:.4f} | {f['mid']:.4f} | {f['mid_target']:.4f}"
            f" | {f['b1']:.4f} | {f['b2']:.4f} | {f['ibody1'] * 1e9:.3g} | {f['ibody2'] * 1e9:.3g} | {f['npn'] * 1e9:.3g} | {f['pnp'] * 1e9:.3g}"
            f" | {f['bias'] * 1e6:.2f} | {f['total'] * 1e3:.4f} |"
        )
    for crossing in CROSSINGS:
        for problem in problems(design, crossing, ops[crossing.name]):
            print(f"{crossing.label}: {problem}")

    print()
    print("| clamp probe | b1 (V) | b2 (V) | M1 body (uA) | M2 well (uA) | pnpMPA collector (uA) |")
    print("|---|---|---|---|---|---|")
    for name, values in clamps.items():
        print(f"| {BY_NAME[name].label} | {values['b1']:.4f} | {values['b2']:.4f} | {values['ibody1'] * 1e6:.3f} | {values['ibody2'] * 1e6:.3f} | {values['ipnp_c'] * 1e6:.3f} |")

    print()
    print("| loop | crossing | low-frequency gain (dB) | unity gain (MHz) | phase margin (deg) |")
    print("|---|---|---|---|---|")
    for (loop, name), (frequency, gain) in run_loops(design).items():
        low, unity, margin = margins(frequency, gain)
        print(f"| {loop} | {BY_NAME[name].label} | {low:.1f} | {unity / 1e6:.3f} | {margin:.1f} |")

    wave = read_startup(jobs[-1][0])
    print()
    for column in ("vmid", "id1", "vg1", "vg2", "vb1", "vb2"):
        settled = settling_time(wave["time"], wave[column])
        print(f"start-up {column}: final {wave[column][-1]:.6g}, within 1% from {settled * 1e6:.2f} us ({(settled - RAMP_S) * 1e6:.2f} us after the ramp)")
    return ops




if __name__ == "__main__":
    report()
