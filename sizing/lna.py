import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, budget, inductor, noise, resistor, schematic, search, spice, stack, twoport
from .device import Crossing

# S-parameters and mu from 0.1 to 20 GHz in 0.1 GHz steps, so that the band edges are points of the sweep
AC_POINTS = 200
AC_START = 0.1e9
AC_STOP = 20e9
# 21 points put 6.85 GHz on the noise grid
NOISE_POINTS = 21
SEARCH_POINTS = 16
SEARCH_NOISE_POINTS = 6
# fingers merged into one instance in a search run
SEARCH_LUMP = 10
STAGE_HZ = (3.1e9, 6.85e9, 10.6e9)

Z0 = 50.0

RG_OHMS = 20e3
RB_OHMS = 10e3

# contributors of the noise budget, by device name prefix
NOISE_GROUPS = {
    "source": "rp1",
    "M1": "xdut.xm1_",
    "M2": "xdut.xm2_",
    "Ls1 loss": "xls1.",
    "Ld1 loss": "xld1.",
    "Lg2 loss": "xlg2.",
    "Ld2 loss": "xld2.",
    "Lo loss": "xlo.",
    "Rd2": "xdut.xrd2",
    "Rc1": "xdut.xrc1",
    "gate feeds": ("xdut.xrg1", "xdut.xrg2"),
    "body feeds": ("xdut.xrb1", "xdut.xrb2"),
    "MIM substrate and plate loss": "xdut.xc",
    "isolated well": "xdut.xwell1",
    "bias": "xdut.xbias",
}

NOMINAL = Crossing("tt_27", "tt", 27, 0.65)

OUTPUTS = ("drive1.txt", "drive2.txt", "noise.txt", "gain.txt")
QUIET_OUTPUTS = ("drive1.txt", "drive2.txt", "gain.txt")

OP_NAMES = ("g1", "g2", "b1", "b2", "vb1", "vb2", "s1", "d1", "mid", "d2", "idd", "im1", "ibody1", "ibody2", "ipnp")


@dataclass(frozen=True)
class Bench:
    design: schematic.Design
    crossing: object
    bias: str = "ideal"
    solved: tuple = ()
    gate_loop: float = 0.0
    # a mismatch sample: the kit's mismatch sections with this seed
    seed: int = None
    # forced threshold offset of M1's current replica, in volts
    offset: float = None
    # a solved op of the same bench, (net, volts) of every node, which replaces the few guesses of the device runs
    nodes: tuple = ()
    # a search run keeps to the band; the full run sweeps 0.1 to 20 GHz for mu
    full: bool = True
    # the cross-check of the noise figure writes the source resistor noiseless
    noiseless_source: bool = False
    # the stability sweep needs no noise run
    noise: bool = True

    @property
    def key(self):
        c = self.crossing
        quiet = "_quiet" if self.noiseless_source else ""
        sample = "" if self.seed is None else f"_seed{self.seed}"
        forced = "" if self.offset is None else f"_os{self.offset * 1e6:+.0f}u"
        return f"{c.name}_{c.vdd * 1e3:.0f}mv_{self.bias}_lg{self.gate_loop * 1e12:.0f}p{quiet}{sample}{forced}"


def rhigh(name, a, b, ohms):
    return resistor.line(name, a, b, "vss", "rhigh", ohms, 1.0)


def stack_targets(design, crossing):
    """Midpoint target and M1's source drop of the stack at a crossing, as in the device study's split."""
    r_ls1 = inductor.resistance(design.ls1)
    r_ld1 = inductor.resistance(design.ld1)
    r_ld2 = inductor.resistance(design.ld2)
    rd2 = design.rd2 if design.rd2_dc else 0.0
    drops = design.current * (r_ls1 + r_ld1 + r_ld2 + rd2)
    headroom = crossing.vdd - drops
    vs1 = design.current * r_ls1
    vmid = vs1 + design.split * headroom + design.current * r_ld1
    return vmid, vs1


def limited(expression, vdd):
    """A loop output bent smoothly into the rails, because an unbounded ideal loop can settle at a gate of -800 V."""
    half = vdd / 2
    return f"{half:.6g} + {half:.6g} * tanh(({expression} - {half:.6g}) / {half:.6g})"


def ideal_bias_lines(design, crossing, solved):
    """Bias by ideal loops behind 1 kH chokes, M1's current through its gate and the midpoint through M2's gate.

    The bodies sit at the corner-tracking values that the device runs solved (solved: g1, b1, g2, b2).
    The chokes hold the operating point and leave the loops open at RF.
    """
    vmid, _ = stack_targets(design, crossing)
    n = schematic.NET
    current_loop = f"{solved['g1']:.6g} + 2e5 * ({design.current:.6g} - i(vm1))"
    mid_loop = f"{solved['g2']:.6g} + 200 * (v({n['mid']}) - {vmid:.6g})"
    return [
        f"Bu1 u1 vss V = {limited(current_loop, crossing.vdd)}",
        f"Bu2 u2 vss V = {limited(mid_loop, crossing.vdd)}",
        "Lg1choke u1 g1d 1k",
        "Cg1hold g1d vss 1",
        "Lg2choke u2 g2d 1k",
        "Cg2hold g2d vss 1",
        rhigh("rg1", "g1d", "g1", RG_OHMS),
        rhigh("rg2", "g2d", n["g2"], RG_OHMS),
        f"vvb1 vb1s vss {solved['b1']:.6g}",
        f"vvb2 vb2s vss {solved['b2']:.6g}",
        "rvb1 vb1s vb1 1m",
        "rvb2 vb2s vb2 1m",
        rhigh("rb1", "vb1", "b1", RB_OHMS),
        rhigh("rb2", "vb2", "b2", RB_OHMS),
        "rbias ibias vss 1meg",
    ]


def subckt(design, bias_lines, sense=False, lump=0):
    lines, banks = schematic.rf_lines(design, m1_source="s1m" if sense else None, lump=lump)
    if sense:
        lines.append(f"vm1 s1m {schematic.NET['s1']} 0")
    body = [f".subckt lna_cgcs {' '.join(schematic.ports(design))}", *lines, "* bias", *bias_lines, ".ends lna_cgcs"]
    return body, banks


def bias_design(design):
    """The transistor bias of a design, with its midpoint target set for the device study's split at 0.65 V."""
    vmid, _ = stack_targets(design, NOMINAL)
    return bias.BiasDesign(
        current=design.current, m1_fingers=design.m1_fingers, m2_fingers=design.m2_fingers,
        finger_width=design.finger_width, length=design.m1_length, r_ls1=inductor.resistance(design.ls1),
        r_ld1=inductor.resistance(design.ld1), r_ld2=inductor.resistance(design.ld2),
        rd2=design.rd2 if design.rd2_dc else 0.0, mid_fraction=round(vmid / NOMINAL.vdd, 4),
        replica_ratio=design.replica_ratio, start_units=design.start_units,
    )


def circuit_bias_lines(design, sense):
    """The transistor bias and the body feeds; with sense, zero-volt sources read each body current."""
    n = schematic.NET
    tail = ("b1s", "b2s") if sense else ("b1", "b2")
    lines = [
        f"Xbias vdd vss ibias {n['d1']} {n['mid']} g1 {n['g2']} vb1 vb2 lna_bias",
        bias.resistor("rb1", "vb1", tail[0], "rhigh", RB_OHMS),
        bias.resistor("rb2", "vb2", tail[1], "rhigh", RB_OHMS),
    ]
    if sense:
        lines += ["vsb1 b1s b1 0", "vsb2 b2s b2 0"]
    return lines


def pnp_lines(design):
    """The kit's pnpMPA on M2's forward-biased well, at the area and perimeter of M2's source diffusion."""
    area, perimeter = schematic.source_diffusion(design)
    return [f"Xq2 q2c b2 vdd pnpMPA a={area:.6g}p p={perimeter:.6g}u", "vq2c q2c vss 0"]


def deck(bench):
    d = bench.design
    c = bench.crossing
    lump = 0 if bench.full else SEARCH_LUMP
    if bench.bias == "ideal":
        body, _ = subckt(d, ideal_bias_lines(d, c, dict(bench.solved)), sense=True, lump=lump)
        library = []
    elif bench.bias == "circuit":
        body, _ = subckt(d, circuit_bias_lines(d, True) + pnp_lines(d), sense=True, lump=lump)
        library = [bias.subckt(bias_design(d), offset=bench.offset).rstrip("\n")]
    else:
        raise ValueError(f"unknown bias {bench.bias!r}")
    ports = schematic.ports(d)
    if bench.full:
        sweep = f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    else:
        sweep = f"ac lin {SEARCH_POINTS} {budget.BAND_HZ[0]:g} {budget.BAND_HZ[1]:g}"
    noise_points = NOISE_POINTS if bench.full else SEARCH_NOISE_POINTS
    if not bench.noise:
        noise_lines = []
    elif bench.full:
        # the full run also writes each device's part of the output noise
        noise_lines = noise.analysis("v(rfout)", "vp1", *budget.BAND_HZ, noise_points, "lin", "noise.txt")
    else:
        noise_lines = [
            f"noise v(rfout) vp1 lin {noise_points} {budget.BAND_HZ[0]:g} {budget.BAND_HZ[1]:g}",
            "setplot previous",
            "wrdata noise.txt onoise_spectrum",
        ]
    if bench.offset is not None and bench.bias != "circuit":
        raise ValueError("a replica offset needs the transistor bias")
    sampled = bench.seed is not None
    lines = [
        f"lna_cgcs {bench.key}",
        spice.header(c.process, c.temp, sampled) + spice.passives(c.res, c.cap, sampled),
        *([f".options seed={bench.seed:d}"] if sampled else []),
        f".include {inductor.MODEL}",
        *library,
        *body,
        f"Xdut {' '.join('0' if p == 'vss' else p for p in ports)} lna_cgcs",
        "* inductor ports",
    ]
    for name, a, b, henry in schematic.inductors(d):
        lines.append(inductor.instance(name, a, "0" if b == "vss" else b, "0", henry,
                                       schematic.INDUCTOR_CWIND, schematic.INDUCTOR_CSUB))
    lines += [
        "* gate-loop inductance of C1's return",
        f"lgl c1_ret 0 {max(bench.gate_loop, 1e-15):.6g}",
        *nodesets(bench),
        f"vdd vdd 0 {c.vdd:g}",
        *(bias.mirror("ibias") if bench.bias == "circuit" else []),
        "* ports: the source resistor at 290 K, the load noiseless",
        "vp1 p1 0 dc 0 ac 1",
        (noise.noiseless_source_line if bench.noiseless_source else noise.source_line)("rp1", "p1", "rfin", Z0),
        "vp2 p2 0 dc 0 ac 0",
        f"rp2 rfout p2 {Z0:g} noisy=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let g1 = v(xdut.g1)",
        f"let g2 = v(lg2_b)",
        "let b1 = v(xdut.b1)",
        "let b2 = v(xdut.b2)",
        "let vb1 = v(xdut.vb1)",
        "let vb2 = v(xdut.vb2)",
        "let s1 = v(ls1)",
        "let d1 = v(ld1_a)",
        "let mid = v(ld1_b)",
        "let d2 = v(ld2_a)",
        "let idd = -i(vdd)",
        "let im1 = i(v.xdut.vm1)",
        f"let ibody1 = abs(i(v.xdut.{'vvb1' if bench.bias == 'ideal' else 'vsb1'}))",
        f"let ibody2 = abs(i(v.xdut.{'vvb2' if bench.bias == 'ideal' else 'vsb2'}))",
        f"let ipnp = {'abs(i(v.xdut.vq2c))' if bench.bias == 'circuit' else '0'}",
        f"print {' '.join(OP_NAMES)}",
        sweep,
        "wrdata drive1.txt v(rfin) v(rfout)",
        "alter vp1 ac = 0",
        "alter vp2 ac = 1",
        sweep,
        "wrdata drive2.txt v(rfin) v(rfout)",
        "alter vp1 ac = 1",
        "alter vp2 ac = 0",
        *noise_lines,
        f"ac lin {noise_points} {budget.BAND_HZ[0]:g} {budget.BAND_HZ[1]:g}",
        "wrdata gain.txt v(rfout) v(ls1) v(ld1_a) v(lg2_b) v(ld2_a)",
        *([] if bench.full else gate_loop_lines(sweep)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def op_deck(bench):
    """The bench cut after its operating point, for runs that need only the op values."""
    text = deck(bench)
    marker = f"print {' '.join(OP_NAMES)}\n"
    if text.count(marker) != 1:
        raise ValueError("the bench's op print is not where the op deck cuts it")
    return text.split(marker)[0] + marker + ".endc\n.end\n"


NODES = "nodes.txt"


def guess_deck(bench):
    """The bench's op with every node voltage written out, the op guesses of its full run."""
    text = op_deck(bench)
    marker = "\nop\n"
    if text.count(marker) != 1:
        raise ValueError("the bench's op is not where the guess run adds its node print")
    return text.replace(marker, f"\nop\nprint all > {NODES}\n")


def node_voltages(path):
    """Node voltages of a 'print all' file; branch currents are left out."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition(" = ")
        if not equals:
            raise spice.SpiceError(f"{path}: unparsed line {line!r}")
        if "#" in name:
            continue
        try:
            values[name.strip()] = float(number)
        except ValueError as error:
            raise spice.SpiceError(f"{path}: {error}") from error
    if not values:
        raise spice.SpiceError(f"{path}: no node voltages")
    return values


def read_op(text, vdd):
    """The op values of an op deck's output, with the supply current and the rail faults."""
    op = spice.printed(text, OP_NAMES)
    return {"op": op, "idd_ma": op["idd"] * 1e3, "rail_faults": rail_faults(op, vdd)}


def nodesets(bench):
    if bench.nodes:
        pairs = [f"v({name})={volts:.7g}" for name, volts in bench.nodes]
        return [".nodeset " + " ".join(pairs[start:start + 16]) for start in range(0, len(pairs), 16)]
    if not bench.solved:
        return []
    solved = dict(bench.solved)
    vdd = bench.crossing.vdd
    vmid, vs1 = stack_targets(bench.design, bench.crossing)
    # a gate the device runs could not find starts at its rail
    g1 = min(solved["g1"], vdd - budget.RAIL_MARGIN) if math.isfinite(solved["g1"]) else vdd - budget.RAIL_MARGIN
    g2 = max(solved["g2"], budget.RAIL_MARGIN) if math.isfinite(solved["g2"]) else budget.RAIL_MARGIN
    return [f".nodeset v(xdut.g1)={g1:.4f} v(lg2_b)={g2:.4f} v(ld1_b)={vmid:.4f} v(ls1)={vs1:.4f}"]


# a search run also takes mu in band with the largest gate-loop inductance of the stability sweep
GATE_LOOP_MAX = 0.5e-9


def gate_loop_lines(sweep):
    return [
        f"alter lgl = {GATE_LOOP_MAX:g}",
        sweep,
        "wrdata loop1.txt v(rfin) v(rfout)",
        "alter vp1 ac = 0",
        "alter vp2 ac = 1",
        sweep,
        "wrdata loop2.txt v(rfin) v(rfout)",
    ]


def complex_columns(data, count):
    """wrdata of complex vectors: frequency, then real and imaginary part of each vector."""
    if data.shape[1] != 1 + 2 * count:
        raise spice.SpiceError(f"expected {count} complex columns")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def in_band(frequencies):
    low, high = budget.BAND_HZ
    return (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))


def read(folder, text, noiseless=False, with_noise=True):
    folder = Path(folder)
    op = spice.printed(text, OP_NAMES)
    _, first = spice.table(folder / "drive1.txt", 5)
    _, second = spice.table(folder / "drive2.txt", 5)
    frequencies, (v1a, v2a) = complex_columns(first, 2)
    _, (v1b, v2b) = complex_columns(second, 2)
    s = twoport.s_from_port_voltages(v1a, v2a, v1b, v2b)
    mu = twoport.mu(s)
    mu_loop = math.nan
    s11_loop = math.nan
    band = in_band(frequencies)
    if (folder / "loop1.txt").is_file():
        _, third = spice.table(folder / "loop1.txt", 5)
        _, fourth = spice.table(folder / "loop2.txt", 5)
        _, (v1c, v2c) = complex_columns(third, 2)
        _, (v1d, v2d) = complex_columns(fourth, 2)
        looped = twoport.s_from_port_voltages(v1c, v2c, v1d, v2d)
        mu_loop = float(np.min(twoport.mu(looped)))
        s11_loop = float(np.max(20 * np.log10(np.abs(looped[band, 0, 0]))))
    db = lambda values: 20 * np.log10(np.abs(values))
    _, gain = spice.table(folder / "gain.txt", 11)
    gain_frequencies, (vout, vs1, vd1, vg2, vd2) = complex_columns(gain, 5)
    header = (folder / "noise.txt").read_text().split("\n", 1)[0].split() if (folder / "noise.txt").is_file() else []
    if not with_noise:
        noise_frequencies, total, parts = gain_frequencies, np.full(gain_frequencies.size, np.nan), None
    elif len(header) > 2:
        noise_frequencies, total, parts = noise.read(folder / "noise.txt")
    else:
        _, table = spice.table(folder / "noise.txt", 2)
        noise_frequencies, total, parts = table[:, 0], table[:, 1] ** 2, None
    if noise_frequencies.size != gain.shape[0] or not np.allclose(noise_frequencies, gain_frequencies):
        raise spice.SpiceError(f"{folder}: noise and gain sweeps differ")
    # the source's share at the output: 4 k T0 R times the source's open-circuit voltage gain squared
    source = 4 * noise.BOLTZMANN * noise.SOURCE_KELVIN * Z0 * np.abs(vout) ** 2
    if not with_noise:
        nf = np.full(gain_frequencies.size, np.nan)
    else:
        nf = noise.nf_noiseless_db(total, vout, Z0) if noiseless else noise.nf_db(total, source)
    stages = {}
    for hertz in STAGE_HZ:
        index = int(np.argmin(np.abs(gain_frequencies - hertz)))
        stages[hertz] = {
            "input": vs1[index] / 0.5, "cg": vd1[index] / vs1[index], "interstage": vg2[index] / vd1[index],
            "cs": vd2[index] / vg2[index], "output": vout[index] / vd2[index], "s21": 2 * vout[index],
            "hertz": gain_frequencies[index],
        }
    return {
        "op": op,
        "frequencies": frequencies,
        "s": s,
        "mu": mu,
        "s21_min_db": float(np.min(db(s[band, 1, 0]))),
        "s11_max_db": float(np.max(db(s[band, 0, 0]))),
        "s22_max_db": float(np.max(db(s[band, 1, 1]))),
        "s12_max_db": float(np.max(db(s[band, 0, 1]))),
        "mu_min": float(np.min(mu)),
        "mu_loop_min": mu_loop,
        "s11_loop_max_db": s11_loop,
        "nf_max_db": float(np.max(nf)) if with_noise else math.nan,
        "nf_min_db": float(np.min(nf)) if with_noise else math.nan,
        "nf": nf,
        "noise_frequencies": noise_frequencies,
        "noise_total": total,
        "noise_source": source,
        "noise_parts": parts,
        "stages": stages,
        "idd_ma": op["idd"] * 1e3,
    }


def run(benches, folder):
    folder = Path(folder)
    keys = [bench.key if len(benches) == len({b.key for b in benches}) else f"{index:02d}_{bench.key}" for index, bench in enumerate(benches)]
    jobs = [(folder / key, deck(bench), OUTPUTS if bench.noise else QUIET_OUTPUTS) for key, bench in zip(keys, benches)]
    texts = spice.run_all(jobs)
    return [read(folder / key, text, bench.noiseless_source, bench.noise) for key, bench, text in zip(keys, benches, texts)]


def candidate(design):
    return stack.Candidate("study", "study design", design.current, design.forward, "sg13_lv_pmos",
                           design.m2_fingers, design.forward, tracking=True)


def load_resistance(design):
    top = inductor.resistance(design.ld2) + (design.rd2 if design.rd2_dc else 0.0)
    return inductor.resistance(design.ld1), top


def solve_bias(designs, crossings, folder):
    """Gate and body voltages of the corner-tracking bias of each design at each crossing, from the device study's runs."""
    biases = {}
    for design in designs:
        if (design.m1_length, design.m2_length, design.finger_width) != (stack.LENGTH, stack.LENGTH, stack.FINGER_WIDTH):
            raise ValueError("the device runs hold the finger geometry of the device study")
        entry = candidate(design)
        for c in crossings:
            biases[design, c] = stack.bias(entry, design.m1_fingers, design.ls1, design.split, c, load_resistance(design))
    biases, points = search.settle(biases, folder)
    solved = {}
    for design in designs:
        solved[design] = {}
        for c in crossings:
            found = stack.assess(biases[design, c], points)
            solved[design][c] = (("g1", found.g1), ("b1", found.body1), ("g2", found.g2), ("b2", found.body2))
            DEVICES[design, c] = (found.m1, found.m2)
    return solved


# small-signal points of M1 and M2 behind each solved bias, for the gain expression
DEVICES = {}


def equation5(design, crossing, hertz):
    """Voltage gain from M1's source to M2's drain by equation (5) of the reference paper, at the solved bias.

    The paper's series element Ld1 between the CG drain and the CS gate is Lg2 here, and its Rout is the 50 ohm load.
    """
    m1, m2 = DEVICES[design, crossing]
    omega = 2 * np.pi * np.asarray(hertz, dtype=float)
    load = design.rd2 + 1j * omega * design.ld2
    load = load * Z0 / (load + Z0)
    return (1 + m1.gmt * m1.ro) * m2.gm * load / ((m1.ro + 1j * omega * design.lg2) * 1j * omega * m2.cgs)


def rail_faults(op, vdd):
    """Gates outside 0.05 V to vdd less 0.05 V and bodies outside the rails; a missing or non-finite value fails."""
    return bias.check_rails({name: op.get(name) for name in ("g1", "g2", "b1", "b2")}, vdd)


def noise_budget(result):
    """Share of the output noise of each contributor group, at each noise frequency."""
    parts = result["noise_parts"]
    if parts is None:
        raise ValueError("a search run holds no noise parts")
    present = {}
    for name, prefixes in NOISE_GROUPS.items():
        prefixes = (prefixes,) if isinstance(prefixes, str) else prefixes
        if any(device.startswith(prefix) for device in parts for prefix in prefixes):
            present[name] = prefixes
    groups = noise.group(parts, present)
    return {name: psd / result["noise_total"] for name, psd in groups.items()}


def study_netlist(design):
    """The study's schematic of lna_cgcs with its transistor bias, as the committed netlist."""
    body, banks = subckt(design, circuit_bias_lines(design, sense=False))
    text = [
        "* lna_cgcs, the sizing study's schematic; written by make sizing (sizing/lna.py, sizing/schematic.py, sizing/bias.py)",
        "* kit models: cornerMOSlv, cornerRES, cornerCAP, cornerHBT, cornerDIO; inductor ports take models/inductor.spice",
        bias.subckt(bias_design(design)).rstrip("\n"),
        *body,
    ]
    return "\n".join(text) + "\n", banks


# the two sides of each coupling capacitor, as nets of the bench
SIDES = {"cin": ("rfin", "ls1"), "cc": ("ld1_a", "lg2_a"), "cout": ("ld2_a", "rfout")}


def impedance_deck(bench, node):
    """The bench with its ports quiet and a 1 A ac current into node, so that v(node) is the node's impedance."""
    head = deck(dataclasses.replace(bench, noise=False)).split(".control")[0]
    drive = "vp1 p1 0 dc 0 ac 1"
    if drive not in head:
        raise ValueError("the bench's port drive is not where the impedance deck quiets it")
    head = head.replace(drive, "vp1 p1 0 dc 0")
    lines = [head.rstrip("\n"), f"iz 0 {node} dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"ac lin 3 {STAGE_HZ[0]:g} {STAGE_HZ[2]:g}", f"wrdata z.txt v({node})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_impedances(bench, folder):
    """Impedance magnitude of both sides of each coupling capacitor at 3.1, 6.85 and 10.6 GHz."""
    nodes = sorted({node for pair in SIDES.values() for node in pair})
    jobs = [(Path(folder) / node, impedance_deck(bench, node), ("z.txt",)) for node in nodes]
    spice.run_all(jobs)
    found = {}
    for node, job in zip(nodes, jobs):
        _, data = spice.table(job[0] / "z.txt", 3)
        frequencies, (z,) = complex_columns(data, 1)
        if not np.allclose(frequencies, STAGE_HZ):
            raise spice.SpiceError(f"{job[0]}: the impedance sweep misses a frequency")
        found[node] = np.abs(z)
    return found
