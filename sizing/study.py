import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import attempts, budget, lna, schematic, search, sizes, spice, stack, tables, threshold, vth  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "sizing" / "runs"
DEVICE_RUNS = RUNS / "devices"
DOC = ROOT / "doc"
FIGURES = DOC / "sizing"
REPORT = DOC / "sizing.md"
SIZES = sizes.PATH

THRESHOLD_CORNERS = (("tt", 27), ("ss", 27), ("ff", 27), ("tt", 0), ("tt", 85))
MADE_BY = "`make sizing`"
PLOTTED = (attempts.NOMINAL, attempts.HOT, attempts.COLD, attempts.COLD_FAST)
# make sizing-mismatch writes this section, the last of the report, and make sizing keeps it for the design it was run on
MISMATCH_HEADING = "## Mismatch samples"


def thresholds():
    folders = {(process, temp): RUNS / "threshold" / f"{process}_{temp}" for process, temp in THRESHOLD_CORNERS}
    texts = spice.run_all([threshold.job(folder, *key) for key, folder in folders.items()])
    return {key: threshold.read(folder, text) for (key, folder), text in zip(folders.items(), texts)}


def plot_thresholds(curves, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    vbs = np.linspace(min(vth.VBS), max(vth.VBS), 200)
    for (process, temp), curve in curves.items():
        fit = curve["fit"]
        line = axes.plot(vbs, vth.body_effect(-vbs, fit["vth0"], fit["gamma"], fit["phi2"]) * 1e3, linewidth=1)[0]
        axes.plot(curve["vbs"], curve["vth"] * 1e3, "o", color=line.get_color(), markersize=4, label=f"{process}, {temp} C")
    axes.set_xlabel("bulk-source voltage (V)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title("sg13_lv_nmos, 2 um fingers, l 0.13 um: extracted (points), equation (1) (lines)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_width_scan(candidate, table, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    widths = [fingers * stack.FINGER_WIDTH for fingers in search.M1_FINGERS]
    for index, crossing in enumerate(search.CROSSINGS):
        windows = [table[fingers]["rows"][index]["window"] for fingers in search.M1_FINGERS]
        held = [table[fingers]["rows"][index]["held"] for fingers in search.M1_FINGERS]
        line = axes.plot(widths, windows, linewidth=1, label=crossing.label)[0]
        axes.plot([w for w, h in zip(widths, held) if not h], [v for v, h in zip(windows, held) if not h], "x", color=line.get_color())
    axes.set_xlabel("M1 width (um)")
    axes.set_ylabel("CG voltage gain window")
    axes.set_title(f"{candidate.title}: x where a gate or body leaves its rails or no Rin meets S11", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_band(part, path):
    figure, (gain, noise) = plt.subplots(2, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    chosen = part["chosen"]
    for crossing in PLOTTED:
        result = part["results"][chosen, crossing]
        if attempts.failed(result):
            continue
        band = lna.in_band(result["frequencies"])
        line = gain.plot(result["frequencies"][band] / 1e9, 20 * np.log10(np.abs(result["s"][band, 1, 0])), linewidth=1, label=crossing.label)[0]
        noise.plot(result["noise_frequencies"] / 1e9, result["nf"], linewidth=1, color=line.get_color())
    gain.axhline(7.0, color="black", linewidth=0.8, linestyle="--")
    noise.axhline(6.0, color="black", linewidth=0.8, linestyle="--")
    gain.set_ylabel("S21 (dB)")
    noise.set_ylabel("NF, source at 290 K (dB)")
    noise.set_xlabel("frequency (GHz)")
    gain.set_title("chosen design at 0 nH, per-finger netlist, transistor bias; dashed: the specification", fontsize=8)
    for axes in (gain, noise):
        axes.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def width_key(candidate):
    return (candidate.current, candidate.m1_forward, candidate.tracking)


def run_study():
    curves = thresholds()

    scans = {}
    for candidate in search.CANDIDATES:
        if width_key(candidate) not in scans:
            scans[width_key(candidate)] = search.width_scan(candidate, DEVICE_RUNS)

    results = {}
    for candidate in search.CANDIDATES:
        fingers, table = scans[width_key(candidate)]
        ls1 = table[fingers]["ls1"]
        split, splits = search.split_scan(candidate, fingers, ls1, DEVICE_RUNS)
        results[candidate.name] = {"candidate": candidate, "fingers": fingers, "ls1": ls1, "split": split, "budgets": splits[split]}

    def merit(name):
        return search.rank(results[name]["budgets"], lambda entry: entry.s21_bound)

    chosen = max(results, key=merit)
    return curves, scans, results, chosen


# formatting

def f(value, digits=3):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return f"{value:.{digits}f}"


def yes(flag):
    return "yes" if flag else "**no**"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def gate_cell(volts, ok):
    text = "not reached" if not math.isfinite(volts) else f"{volts:.3f}"
    return text if ok else f"**{text}**"


def volts(value):
    return f"{value:.3f} V" if math.isfinite(value) else "not reached"


def fit_table(curves):
    rows = []
    for (process, temp), curve in curves.items():
        fit = curve["fit"]
        rows.append([
            process, f"{temp}", f(fit["vth0"], 4), f(fit["gamma"], 4), f(fit["phi2"], 4),
            f(fit["max_residual"] * 1e3, 2), f(curve["vth_fit"], 4), f(curve["vth_kit"], 4),
            f(curve["shift_fit"] * 1e3, 1), f(curve["shift_kit"] * 1e3, 1),
        ])
    return table(
        ["corner", "temp (C)", "VTH0 (V)", "gamma (V^0.5)", "abs(2 phiF) (V)", "largest residual (mV)",
         "fit at 0.3 V (V)", "kit vth at 0.3 V (V)", "fit shift 0 to 0.3 V (mV)", "kit shift 0 to 0.3 V (mV)"],
        rows,
    )


def input_table(result):
    rows = []
    for entry in result["budgets"]:
        m1 = entry.m1
        bias = entry.bias
        if m1 is None:
            rows.append([bias.crossing.label] + ["none"] * 12)
            continue
        rows.append([
            bias.crossing.label, f(m1.vgs), gate_cell(entry.g1, entry.g1_ok), f(m1.forward), f(entry.body1),
            f(m1.gm * 1e3, 2), f(m1.gmb * 1e3, 2), f(m1.gmt * 1e3, 2), f(m1.ro, 0), f(m1.csource * 1e15, 0),
            f(entry.rin0, 1), f(entry.rin_max, 1), f(entry.cg_gain, 2),
        ])
    return table(
        ["crossing", "vgs1 (V)", "g1 (V)", "forward bias (V)", "b1 (V)", "gm (mS)", "gmb (mS)", "gmT (mS)", "ro (ohm)",
         "source node C (fF)", "Rin at ZL = 0 (ohm)", "largest Rin for S11 (ohm)", "CG gain window"],
        rows,
    )


def bias_table(result):
    rows = []
    for entry in result["budgets"]:
        bias = entry.bias
        rows.append([
            bias.crossing.label, f(bias.drops * 1e3, 0), f(bias.vds1), f(bias.vds2), f(bias.vs1, 3), f(bias.vmid),
            gate_cell(entry.g1, entry.g1_ok), gate_cell(entry.g2, entry.g2_ok),
            f(entry.body1), f(entry.body2), yes(entry.bodies_ok),
            f(entry.m1.ibody * 1e6, 4) if entry.m1 else "none", f(entry.m2.ibody * 1e6, 4) if entry.m2 else "none",
        ])
    return table(
        ["crossing", "DC drops (mV)", "vds1 (V)", "vds2 (V)", "s1 (V)", "midpoint (V)", "g1 (V)", "g2 (V)", "b1 (V)",
         "b2 (V)", "bodies on rails", "M1 body current (uA)", "M2 body current (uA)"],
        rows,
    )


def device_table(result):
    rows = []
    for entry in result["budgets"]:
        for label, point in (("M1", entry.m1), ("M2", entry.m2)):
            if point is None:
                rows.append([entry.bias.crossing.label, label] + ["none"] * 7)
                continue
            rows.append([
                entry.bias.crossing.label, label, f(point.vgs), f(point.gm * 1e3, 2), f(point.gmb * 1e3, 2), f(point.ro, 0),
                f(point.cgs * 1e15, 0), f(point.cgg * 1e15, 0), f(point.ft / 1e9, 1),
            ])
    return table(["crossing", "device", "abs(vgs) (V)", "gm (mS)", "gmb (mS)", "ro (ohm)", "Cgs (fF)", "Cgg (fF)", "fT (GHz)"], rows)


def gain_table(result):
    rows = []
    for entry in result["budgets"]:
        rows.append([
            entry.bias.crossing.label, f(entry.rin_max, 1), f(entry.cg_gain, 2), f(entry.m2.gm * 1e3, 2) if entry.m2 else "none",
            f(entry.cs_load, 1), f(entry.cs_gain, 3), f(entry.s21_bound, 2),
        ])
    return table(["crossing", "Rin (ohm)", "CG gain window", "gm2 (mS)", "CS load (ohm)", "CS gain", "S21 bound (dB)"], rows)


def worst_entry(budgets, figure, sense):
    values = {index: figure(entry) for index, entry in enumerate(budgets)}
    index, value = budget.worst(values, sense)
    return budgets[index], value


def summary_rows(results):
    rows = []
    for name, result in results.items():
        budgets = result["budgets"]
        candidate = result["candidate"]
        held = sum(entry.rails_ok for entry in budgets)
        low_s21, s21 = worst_entry(budgets, lambda entry: entry.s21_bound, "min")
        low_cg, cg = worst_entry(budgets, lambda entry: entry.cg_gain if entry.cg_gain is not None else -math.inf, "min")
        body, ibody = worst_entry(budgets, lambda entry: max(entry.m1.ibody, entry.m2.ibody) if entry.m1 and entry.m2 else math.inf, "max")
        rows.append([
            f"`{name}`", candidate.title, f"{candidate.current * 1e3:g}", f"{result['fingers'] * stack.FINGER_WIDTH:g}",
            f"{result['ls1'] * 1e9:.2f}", f"{result['split']:.2f}", f"{held} of {len(budgets)}",
            f"{f(cg, 2)} ({low_cg.bias.crossing.label})", f"{f(s21, 2)} ({low_s21.bias.crossing.label})",
            f"{f(ibody * 1e6, 3)} ({body.bias.crossing.label})",
        ])
    return table(
        ["candidate", "stack", "current (mA)", "M1 width (um)", "Ls1 (nH)", "split", "crossings on the rails",
         "least CG gain window", "least S21 bound (dB)", "largest body current (uA)"],
        rows,
    )


def width_rows(table_of):
    rows = []
    for fingers in search.M1_FINGERS:
        entry = table_of[fingers]
        held = sum(row["held"] for row in entry["rows"])
        least = min(row["window"] for row in entry["rows"])
        c_typical = entry["rows"][0]["point"].csource * 1e15 if entry["rows"][0]["point"] else math.nan
        rows.append([f"{fingers}", f"{fingers * stack.FINGER_WIDTH:g}", f(c_typical, 0), f"{entry['ls1'] * 1e9:.2f}", f"{held} of 5", f(least, 2)])
    return table(["fingers", "width (um)", "source node C at tt (fF)", "Ls1 (nH)", "crossings on the rails", "least CG gain window"], rows)


def closing(results, chosen):
    """Plain statements of the budgets that do not close for the chosen candidate."""
    lines = []
    target = 20 * math.log10(budget.GAIN_NEEDED)
    for entry in results[chosen]["budgets"]:
        label = entry.bias.crossing.label
        for device, gate, ok in (("M1", entry.g1, entry.g1_ok), ("M2", entry.g2, entry.g2_ok)):
            if ok:
                continue
            if math.isfinite(gate):
                lines.append(f"{device}'s gate comes to {gate:.3f} V at {label}, outside 0.05 V to {entry.bias.crossing.vdd - 0.05:.3f} V.")
            else:
                lines.append(f"{device} cannot carry the stack current within its bias range at {label}.")
        if not entry.bodies_ok:
            lines.append(f"A body bias leaves the rails at {label} (b1 {f(entry.body1)} V, b2 {f(entry.body2)} V).")
        if not entry.ibody_ok:
            lines.append(f"A body current passes 2 uA at {label}.")
        if entry.s21_bound < target:
            lines.append(
                f"The low-frequency S21 bound is {f(entry.s21_bound, 2)} dB at {label}, below the 7 dB row, "
                f"before any loss in the band."
            )
    return lines


def reason(results, chosen):
    best = results[chosen]
    kind = best["candidate"].m2_kind
    other_kind = "NMOS" if kind == "PMOS" else "PMOS"
    others = [result for result in results.values() if result["candidate"].m2_kind == other_kind]
    rival = max(others, key=lambda result: search.rank(result["budgets"], lambda entry: entry.s21_bound))

    def describe(result):
        budgets = result["budgets"]
        held = sum(entry.rails_ok for entry in budgets)
        low, s21 = worst_entry(budgets, lambda entry: entry.s21_bound, "min")
        return held, low, s21

    held, low, s21 = describe(best)
    rival_held, rival_low, rival_s21 = describe(rival)
    def bound(value, entry):
        if not math.isfinite(value):
            return f"no S21 bound at {entry.bias.crossing.label}, where a device cannot carry the current within its bias range"
        return f"a least S21 bound of {f(value, 2)} dB at {entry.bias.crossing.label}"

    text = (
        f"The CS device is a {kind} (`{chosen}`). Its stack holds every gate and body on the rails at {held} of "
        f"{len(best['budgets'])} crossings, with {bound(s21, low)}. "
        f"The best {other_kind} candidate (`{rival['candidate'].name}`) holds the rails at {rival_held} of "
        f"{len(rival['budgets'])} crossings, with {bound(rival_s21, rival_low)}."
    )
    failing = [entry for entry in rival["budgets"] if not entry.rails_ok]
    if failing:
        entry = failing[0]
        text += (
            f" At {entry.bias.crossing.label} its gates come to g1 {volts(entry.g1)} and g2 "
            f"{volts(entry.g2)} against a top rail of {entry.bias.crossing.vdd - 0.05:.3f} V."
        )
    return text


def write_report(curves, scans, results, chosen, part=None, kept=None):
    best = results[chosen]
    candidate = best["candidate"]
    fingers, scan = scans[width_key(candidate)]
    typical = best["budgets"][0]
    not_closing = closing(results, chosen)
    runs = "build/sizing/runs"

    out = []
    out.append("# Sizing study")
    out.append("")
    out.append(
        "This report is written by `make sizing` (sizing/study.py), which also writes cells/lna_cgcs/sizes.toml and the "
        "study's schematic sizing/lna_cgcs_study.spice. Every figure and table below comes from that command, with the "
        f"kit's models and one ngspice thread per run, each run in its own folder under {runs}. The device study "
        "chooses the devices and their bias from the budgets at the worst crossings. The stage and network study then sets "
        "the stages, the networks, the transistor bias and the noise budget, and its result table holds the block's binding rows at every crossing. "
        "`make sizing-check` re-simulates the design of cells/lna_cgcs/sizes.toml at the crossings of the result and "
        "supply tables and fails unless its result, supply, bias and stability tables come out exactly as below. "
        "`make sizing-mismatch` writes the last section, the mismatch samples."
    )
    out.append("")
    out.append("## Devices and budgets")
    out.append("")
    out.append("### Design")
    out.append("")
    out.append(
        f"The input device M1 is an sg13_lv_nmos of {fingers} fingers of {stack.FINGER_WIDTH:g} um at l {stack.LENGTH:g} um "
        f"({fingers * stack.FINGER_WIDTH:g} um) in an isolated p-well. The stack carries {candidate.current * 1e3:g} mA. "
    )
    if candidate.tracking:
        held = {
            label: [entry.bias.crossing.label for entry in best["budgets"] if getattr(entry.bias, name).tracking]
            for name, label in (("m1", "M1"), ("m2", "M2"))
        }
        where = "; ".join(f"{label} at {', '.join(places)}" for label, places in held.items() if places) or "at no crossing"
        out[-1] += (
            f"Both bodies are forward-biased by {candidate.m1_forward:g} V where the gates then stay "
            f"{stack.GATE_HOLD * 1e3:.0f} mV inside VDD and ground, and where they would not, the gate is held there and "
            f"the body is driven until the device carries the current ({where}). This is the corner-tracking body bias of "
            "the plan, and it is what lets one M1 width meet the gate budget and the input match at every crossing. "
        )
    else:
        out[-1] += f"M1's body is forward-biased by {candidate.m1_forward:g} V at every crossing. "
    out[-1] += (
        f"The CS device M2 is a {candidate.m2_kind} of {candidate.m2_fingers} fingers of {stack.FINGER_WIDTH:g} um. "
        f"The source choke Ls1 is {best['ls1'] * 1e9:.2f} nH, which resonates M1's source node "
        f"({typical.m1.csource * 1e15:.0f} fF at tt) at {math.sqrt(budget.BAND_HZ[0] * budget.BAND_HZ[1]) / 1e9:.2f} GHz, "
        f"the geometric centre of the band, and the midpoint is held so that M1 takes {best['split']:.2f} of the headroom."
    )
    out.append("")
    out.append(reason(results, chosen))
    out.append("")
    if not_closing:
        out.append("These budgets of the chosen design do not close:")
        out.append("")
        out += [f"- {line}" for line in not_closing]
    else:
        out.append("Every budget of this section closes at every crossing for the chosen design.")
    out.append("")
    out.append(
        "The S21 bound is a low-frequency figure, the CG gain window times the CS gain into Rd2, the 50 ohm load and ro2, "
        "times 2 Rin / (Rin + 50). It leaves out Cgs2, the interstage network and every loss in the band, so the S21 that "
        "the stage and network study reaches is lower. Gain, noise, the networks and the bias circuits are set there."
    )
    out.append("")

    out.append("### Body effect of sg13_lv_nmos")
    out.append("")
    out.append(
        f"The threshold is extracted by linear extrapolation at the point of largest gm, with the drain at {vth.VDS * 1e3:.0f} mV "
        f"and the gate swept from 0 to {vth.SWEEP_STOP:g} V in {vth.SWEEP_STEP * 1e3:g} mV steps: the tangent at the largest "
        "gm crosses zero current at VGS = VTH + VDS / 2. The device is two fingers of M1's geometry in the per-finger form, "
        "source at 0 V, with the bulk swept from -0.6 V to +0.5 V in 0.1 V steps. Equation (1) of the reference paper on "
        "forward body biasing (section 2) is fitted by least squares with VTH0, gamma and abs(2 phiF) free and VSB = -VBS."
    )
    out.append("")
    out.append(fit_table(curves))
    out.append("")
    offsets = [(curve["vth_fit"] - curve["vth_kit"]) * 1e3 for curve in curves.values()]
    excess = [curve["shift_fit"] / curve["shift_kit"] - 1 for curve in curves.values()]
    out.append(
        "The second method is the kit's own threshold, the vth output of the PSP model, read on the same device at "
        f"VGS {vth.KIT_POINT_VGS:g} V and VDS {vth.VDS * 1e3:.0f} mV, at 0 V and at 0.3 V forward bias. PSP's vth is "
        "defined otherwise than the extrapolated threshold and lies "
        f"{min(offsets):.0f} to {max(offsets):.0f} mV below the fitted curve at 0.3 V, so the two are compared by their drop "
        "from 0 to 0.3 V forward bias, which is the figure that the design uses. The fitted drop is "
        f"{min(excess) * 100:.0f} to {max(excess) * 100:.0f}% larger than PSP's at the five corners, and a test holds it "
        "within 25% at tt, 27 C."
    )
    out.append("")
    out.append("![threshold against bulk voltage](sizing/vth_vbs.png)")
    out.append("")
    out.append(f"Figure 1. Made by {MADE_BY}, runs {runs}/threshold/*.")
    out.append("")

    out.append("### Input device")
    out.append("")
    out.append(
        "The CG input presents Rin = (ro + ZL) / (1 + gmT ro) with gmT = gm + gmb. The body is taken as AC ground here. "
        "In the block it sits behind the 10 kOhm feed and is held only by the isolated well's junction to the ring, "
        "estimated at 400 fF for a 200 um M1 by scaling the 79 fF of prim_isonmos's 40 um with width, or 130 to "
        "40 ohm across the band, so the gmb that reaches the input is less than this section counts. M1's source node also "
        "carries Cgs, Csb and Csd, and the S11 row is held over the whole band with that capacitance and Ls1 (with its Q = 10 "
        f"resistance) in shunt. The largest Rin that keeps S11 at or below -8 dB from 3.1 to 10.6 GHz sets the window for the "
        f"CG voltage gain ZL / Rin. Without the node's reactance that Rin would be {budget.rin_window_real():.1f} ohm."
    )
    out.append("")
    out.append(
        f"The width is chosen by a scan over M1's finger count at the candidate's current and body bias, with the midpoint "
        f"at {search.SCAN_SPLIT:g} of the headroom and Ls1 resonating each width at tt. The widest window over all five "
        "crossings is taken among the widths that keep M1's gate and body on the rails, with an Rin that meets S11, at "
        "the most crossings. A wider M1 needs less gate voltage but loads the input, which narrows the window."
    )
    out.append("")
    out.append(width_rows(scan))
    out.append("")
    out.append("![CG gain window against M1 width](sizing/m1_width.png)")
    out.append("")
    out.append(f"Figure 2. M1 width scan of `{chosen}`. Made by {MADE_BY}, runs {runs}/devices/n*_sweep and n*_ac.")
    out.append("")
    out.append(f"M1 of the chosen design at each crossing (`{chosen}`, {MADE_BY}, runs {runs}/devices/n{fingers}x*):")
    out.append("")
    out.append(input_table(best))
    out.append("")

    out.append("### Budgets at the crossings")
    out.append("")
    out.append(
        "The stack drops I x (R_Ls1 + R_Ld1 + R_Ld2 + Rd2) in its passives, with each inductor's series resistance set for "
        "Q = 10 at 6.85 GHz and Rd2 of 50 ohm in the DC path. Ld1 and Ld2 keep their Table 1 values (8.78 and 1.23 nH) in "
        "this section. The rest of the supply is split between vds1 and vds2, and each candidate's split is chosen from "
        f"{search.SPLITS[0]:.2f} to {search.SPLITS[-1]:.2f} by the same ranking as the candidates: crossings on the rails first, then "
        "the least S21 bound. Gates must lie between 0.05 V and VDD less 0.05 V, bodies between the rails, and no body may "
        "carry more than 2 uA. An NMOS M2's body is fed from at most VDD. Values outside a budget are in bold."
    )
    out.append("")
    out.append(summary_rows(results))
    out.append("")
    for name, result in results.items():
        out.append(f"#### `{name}`: {result['candidate'].title}")
        out.append("")
        out.append(f"{MADE_BY}, runs {runs}/devices/*.")
        out.append("")
        out.append(bias_table(result))
        out.append("")
        out.append(device_table(result))
        out.append("")
        out.append(gain_table(result))
        out.append("")

    if part is not None:
        lines, _ = tables.report(part)
        out += lines
    out += mismatch_section(kept)
    REPORT.write_text("\n".join(out).rstrip() + "\n")


def kept_mismatch(report, sizes_text, new_sizes):
    """The report's mismatch section, if the samples were run on the design that the study writes again."""
    if not report.is_file():
        return None
    lines = report.read_text().splitlines()
    if lines.count(MISMATCH_HEADING) > 1:
        raise ValueError(f"{report} has {lines.count(MISMATCH_HEADING)} headings {MISMATCH_HEADING!r}")
    if MISMATCH_HEADING not in lines or sizes_text != new_sizes:
        return None
    return lines[lines.index(MISMATCH_HEADING):]


def mismatch_section(kept):
    if kept:
        return [""] + kept
    return [
        "",
        MISMATCH_HEADING,
        "",
        "The mismatch samples have not been run on this design. `make sizing-mismatch` runs them and writes this section.",
    ]


def main():
    try:
        curves, scans, results, chosen = run_study()
        start = results[chosen]
        if (start["candidate"].m2_device, start["fingers"], start["candidate"].current) != ("sg13_lv_pmos", attempts.PORTED.m1_fingers, attempts.PORTED.current):
            raise ValueError(f"the stage and network study starts from a PMOS CS at {attempts.PORTED.current * 1e3:g} mA, and the device study chose {chosen}")
        part = attempts.run(RUNS)
    except (spice.SpiceError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    FIGURES.mkdir(parents=True, exist_ok=True)
    plot_thresholds(curves, FIGURES / "vth_vbs.png")
    candidate = results[chosen]["candidate"]
    plot_width_scan(candidate, scans[width_key(candidate)][1], FIGURES / "m1_width.png")
    plot_band(part, FIGURES / "lna_band.png")
    new_sizes = sizes.text(part["chosen"])
    kept = kept_mismatch(REPORT, SIZES.read_text() if SIZES.is_file() else "", new_sizes)
    SIZES.write_text(new_sizes)
    write_report(curves, scans, results, chosen, part, kept)
    netlist, _ = lna.study_netlist(part["chosen"])
    schematic.STUDY_NETLIST.write_text(netlist)
    print(f"sizing: {chosen} chosen, report in {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
