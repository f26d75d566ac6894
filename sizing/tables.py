import numpy as np

from . import bias, budget, ceiling, lna, network, replica, schematic, search, servo, startup
from .attempts import (
    BUDGET_CROSSINGS,
    COLD,
    GATE_LOOPS,
    GENERATIONS,
    HOT,
    LIMITS,
    NOMINAL,
    POPULATION,
    RAISE_STEP,
    RAISE_TOP,
    RESULT_CROSSINGS,
    RETUNE_CROSSINGS,
    RETUNE_MU,
    RETUNE_S11_DB,
    SEEDS,
    SUPPLY_CROSSINGS,
    body_current,
    failed,
    runs_of,
    unmet,
)


def fmt(value, digits=2):
    if value is None or not np.isfinite(value):
        return "none"
    return f"{value:.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def bold(text, bad):
    return f"**{text}**" if bad else text


def run_name(result):
    return str(result["run"]).rsplit("build/", 1)[-1]


def run_label(crossing, henry):
    return f"{crossing.label}, {henry * 1e9:g} nH"


def result_rows(design, results, loops, crossings=None):
    """One row per crossing and gate-loop inductance: the binding rows with the run that made each."""
    rows = []
    for crossing in crossings or RESULT_CROSSINGS:
        for henry, result in runs_of(design, crossing, results, loops).items():
            label = run_label(crossing, henry)
            if failed(result):
                rows.append([label, *(["**no operating point**"] + ["none"] * 7), run_name(result)])
                continue
            name, amps, body_ok = body_current(result)
            rows.append([
                label,
                bold(fmt(result["s21_min_db"]), result["s21_min_db"] < LIMITS["s21"]),
                bold(fmt(result["s11_max_db"]), result["s11_max_db"] > LIMITS["s11"]),
                bold(fmt(result["nf_max_db"]), result["nf_max_db"] > LIMITS["nf"]),
                fmt(result["nf_min_db"]),
                fmt(result["idd_ma"], 3),
                bold(fmt(result["mu_min"], 3), result["mu_min"] <= LIMITS["mu"]),
                bold(f"{amps * 1e6:.4f} ({name})", not body_ok),
                ", ".join(result["rail_faults"]) or "none",
                f"{run_name(result)}",
            ])
    return rows


def supply_rows(design, supplies, crossings=None):
    rows = []
    for crossing in crossings or SUPPLY_CROSSINGS:
        result = supplies[design, crossing]
        if failed(result):
            rows.append([crossing.label, "**no operating point**", "", "", run_name(result)])
            continue
        rows.append([
            crossing.label, bold(fmt(result["idd_ma"], 3), result["idd_ma"] > LIMITS["idd"]), f"{result['op']['im1'] * 1e3:.4f}",
            bold(", ".join(result["rail_faults"]) or "none", bool(result["rail_faults"])), run_name(result),
        ])
    return rows


def supply_table(design, supplies, crossings=None):
    return table(["crossing", "supply (mA)", "M1 (mA)", "rail faults", "run"], supply_rows(design, supplies, crossings))


def stage_rows(design, results, crossings):
    rows = []
    for crossing in crossings:
        result = results[design, crossing]
        if failed(result):
            rows.append([crossing.label, "no operating point"] + [""] * 8)
            continue
        for hertz, stages in result["stages"].items():
            simulated = abs(stages["cg"] * stages["interstage"] * stages["cs"])
            expression = abs(lna.equation5(design, crossing, hertz)) if (design, crossing) in lna.DEVICES else None
            rows.append([
                crossing.label, f"{hertz / 1e9:.2f}",
                *(fmt(abs(stages[key])) for key in ("input", "cg", "interstage", "cs", "output")),
                fmt(simulated), fmt(expression), fmt(20 * np.log10(abs(stages["s21"]))),
            ])
    return rows


def noise_rows(design, results, crossings):
    rows = []
    for crossing in crossings:
        result = results[design, crossing]
        if failed(result):
            rows.append([crossing.label, "no operating point", "", "", ""])
            continue
        shares = lna.noise_budget(result)
        frequencies = result["noise_frequencies"]
        picks = [int(np.argmin(np.abs(frequencies - hertz))) for hertz in lna.STAGE_HZ]
        order = sorted(shares, key=lambda name: -float(np.max(shares[name][picks])))
        for name in order:
            values = shares[name][picks]
            if np.max(values) < 0.005:
                continue
            rows.append([crossing.label, name, *(f"{100 * value:.1f}" for value in values)])
        nf = result["nf"][picks]
        rows.append([crossing.label, "noise figure (dB)", *(fmt(value) for value in nf)])
    return rows


def design_rows(design):
    values = [
        ("stack current", f"{design.current * 1e3:.2f} mA"),
        ("M1", f"{design.m1_fingers} fingers of {design.finger_width:g} um, l {design.m1_length:g} um, isolated sg13_lv_nmos"),
        ("M2", f"{design.m2_fingers} fingers of {design.finger_width:g} um, l {design.m2_length:g} um, sg13_lv_pmos"),
        ("Ls1", f"{design.ls1 * 1e9:.2f} nH"),
        ("Ld1", f"{design.ld1 * 1e9:.2f} nH"),
        ("Lg2", f"{design.lg2 * 1e9:.2f} nH"),
        ("Ld2", f"{design.ld2 * 1e9:.2f} nH"),
        ("Rd2", f"{design.rd2:.1f} ohm, {'in the DC path' if design.rd2_dc else 'out of the DC path, through Crd'}"),
        ("Cin, C1, Cy, Cc, Cout", ", ".join(f"{value * 1e12:.2f}" for value in (design.cin, design.c1, design.cy, design.cc, design.cout)) + " pF"),
        ("Rc1, in series with C1", f"{design.rc1:.1f} ohm" if design.rc1 > 0 else "none"),
    ]
    if not design.rd2_dc:
        values.append(("Crd", f"{design.crd * 1e12:.2f} pF"))
    if design.l_match:
        values.append(("output L-match", f"Cp {design.cp * 1e12:.3f} pF, Lo {design.lo * 1e9:.2f} nH"))
    else:
        values.append(("output L-match", "none"))
    return values


def network_rows(found):
    rows = []
    best = found.best_by_network()
    for key, title in network.NETWORKS.items():
        if key not in best:
            rows.append([title, "not tried", "", "", "", "", ""])
            continue
        design, cost, chunk = best[key]
        tt, hot = chunk
        rows.append([
            title, f"{design.current * 1e3:.1f} mA, {design.m2_fingers}",
            fmt(tt["s21_min_db"]) if tt else "failed", fmt(hot["s21_min_db"]) if hot else "failed",
            fmt(max(r["s11_max_db"] for r in chunk if r)), fmt(max(r["nf_max_db"] for r in chunk if r)), fmt(cost),
        ])
    return rows


def capacitor_rows(design):
    _, banks = schematic.rf_lines(design)
    bottoms = {"cin": "rfin" if design.cin_bottom == "in" else "M1's source", "c1": "C1's return", "cy": "vss", "crd": "mid",
               "cc": "M1's drain" if design.cc_bottom == "in" else "M2's gate side",
               "cout": "the output side" if design.cout_bottom == "out" else "M2's drain", "cp": "vss"}
    rows = []
    for name, bank in banks.items():
        rows.append([name, f"{bank.farads * 1e12:.3f}", bank.units, f"{bank.side_um:.3f}", f"{bank.area_um2:.0f}", bottoms.get(name, "")])
    total = sum(bank.area_um2 for bank in banks.values())
    return rows, total


def op_rows(design, results, crossings=None):
    rows = []
    for crossing in crossings or RESULT_CROSSINGS:
        result = results[design, crossing]
        if failed(result):
            rows.append([crossing.label, "**no operating point**"] + [""] * 13)
            continue
        op = result["op"]
        error = op["im1"] / design.current - 1
        target = lna.bias_design(design).mid_target(crossing.vdd)
        rows.append([
            crossing.label, f"{op['im1'] * 1e3:.4f}", bold(f"{error * 100:+.1f}", abs(error) > 0.05),
            *(f"{op[name]:.3f}" for name in ("g1", "g2", "mid")), f"{target:.3f}",
            bold(f"{(op['mid'] - target) * 1e3:+.1f}", abs(op["mid"] - target) > servo.SERVO_ERROR),
            *(f"{op[name]:.3f}" for name in ("b1", "b2")),
            f"{op['ibody1'] * 1e9:.3g}", f"{op['ibody2'] * 1e9:.3g}", f"{op['ipnp'] * 1e9:.3g}",
            f"{servo.NPN_BETA * op['ibody1'] * 1e9:.3g}", f"{op['idd'] * 1e3:.3f}",
        ])
    return rows


def attempt_worst(attempt, results):
    """Worst S21, S11 and NF of an attempt over the result crossings at 0 nH, each with where it falls."""
    worst = {}
    for key, sense in (("s21_min_db", "min"), ("s11_max_db", "max"), ("nf_max_db", "max")):
        # a crossing without an operating point is the worst, as worst() takes a missing value first
        values = {c.label: results[attempt.design, c].get(key) for c in RESULT_CROSSINGS}
        name, value = budget.worst(values, sense)
        worst[key] = (name, np.nan if value is None else value)
    return worst


def attempt_rows(attempts, results):
    rows = []
    for attempt in attempts:
        worst = attempt_worst(attempt, results)
        rows.append([
            attempt.name, attempt.title,
            f"{fmt(worst['s21_min_db'][1])} ({worst['s21_min_db'][0]})",
            f"{fmt(worst['s11_max_db'][1])} ({worst['s11_max_db'][0]})",
            f"{fmt(worst['nf_max_db'][1])} ({worst['nf_max_db'][0]})",
        ])
    return rows


def report(part):
    chosen = part["chosen"]
    results = part["results"]
    loops = part["loops"]
    attempts = part["attempts"]
    found, _, cost = part["searches"]["network"]
    quiet, _, quiet_cost = part["searches"]["noise"]
    missed = unmet(chosen, results, loops, part["supply"])
    out = ["## Stages, networks, bias and noise", ""]

    out.append(
        "This section closes the block at schematic level with the devices of the section above: the CG input M1 in its isolated p-well, the "
        "PMOS CS device M2, and the corner-tracking body bias. Every inductor port takes models/inductor.spice, every MIM "
        "is a bank of cap_rfcmim units with its substrate pin, and every figure below comes from the per-finger netlist "
        "with the transistor bias of the study's schematic (sizing/lna_cgcs_study.spice), fed from a PMOS mirror on vdd. "
        "The source resistor is held at 290 K by its instance temperature and the load resistor is noiseless."
    )
    out.append("")
    out.append("### Chosen design")
    out.append("")
    out.append(table(["element", "value"], design_rows(chosen)))
    out.append("")

    out.append("### Result table")
    out.append("")
    corner_names = ", ".join(dict.fromkeys(crossing.corner for crossing in RESULT_CROSSINGS))
    out.append(
        f"Every locked corner of signoff/lna_cgcs.limits.toml ({corner_names}) is run with its own resistor and MIM "
        "library sections at 0 and 85 C and at 0.585 and 0.715 V, after the typical corner at its own 27 C and 0.65 V, and "
        "each crossing is run with 0, 0.25 and 0.5 nH in series with C1's return, which extraction cannot give. "
        "S21 and S11 are the least and greatest in band (3.1 to 10.6 GHz), NF the greatest and least in band, mu the least "
        "from 0.1 to 20 GHz, and the body current the larger of M1's and M2's. The supply current is given at each "
        "crossing's own supply here, and the row's own figure, at 0.65 V, is in the supply table below. "
        "Values outside the specification are in bold. Runs are under build/."
    )
    out.append("")
    out.append(result_table(chosen, results, loops))
    out.append("")
    out.append("![S21 and NF of the chosen design](sizing/lna_band.png)")
    out.append("")
    out.append(f"Figure 3. Made by `make sizing`, runs build/sizing/runs/lna/circuit/{part['picked']}.")
    out.append("")
    runs = len(RESULT_CROSSINGS) * (1 + len(GATE_LOOPS))
    if missed:
        for row, where in missed.items():
            worst = budget.worst(dict(where), "min" if row in ("s21", "mu") else "max")
            count = len(SUPPLY_CROSSINGS) if row == "idd" else runs
            out.append(f"- The {row} row is not met in {len(where)} of {count} runs; the worst is {fmt(worst[1], 3)} at {worst[0]}.")
    else:
        out.append("- Every binding row is met at every crossing and gate-loop inductance.")
    out.append("")
    out.append("### Supply current")
    out.append("")
    out.append(
        "The supply-current row is read at 0.65 V, with the bias reference and its mirror included, at every locked corner "
        "and at 0 and 85 C (operating-point runs, build/sizing/runs/lna/supply)."
    )
    out.append("")
    out.append(supply_table(chosen, part["supply"]))
    out.append("")

    out += search_section(part, found, cost, quiet, quiet_cost)
    out += replica.section(part["replica"])
    out += attempts_section(part, missed)
    out += gain_section(part)
    out += noise_section(part)
    out += bias_section(part)
    out += startup.section(part["ramps"], part["resolved"])
    out += start_path_section(part)
    out += stability_section(part)
    out += capacitor_section(part)
    return out, missed


def search_section(part, found, cost, quiet, quiet_cost):
    out = ["### Network search", ""]
    out.append(
        f"The networks named by the plan are searched by differential evolution (SciPy, seed {SEEDS['network']}, "
        f"{GENERATIONS['network']} generations of {POPULATION} per searched value, {found.evaluations} designs, "
        f"{found.failed} failed runs, {found.unbiased} runs left out where the chosen devices cannot carry the current) over Ls1, Ld1, Lg2, Ld2, Rd2, Cc, Cout, Crd, Lo, Cp and a damping resistor Rc1 in series with C1, with the stack current "
        f"({', '.join(f'{value * 1e3:g}' for value in network.CURRENTS)} mA), M2's finger count "
        f"({', '.join(str(value) for value in network.M2_FINGERS)}), the output L-match and Rd2's place as choices. "
        "Cin, C1 and Cy are held at 5, 5 and 8 pF. Each design is run at tt, 27 C, 0.65 V and ss, 85 C, 0.585 V with typical passives, where "
        "the device study found the least gain, with the gates and bodies set by ideal loops behind chokes at the corner-tracking "
        "values of the device runs, and M1 and M2 merged into instances of ten fingers to cut the run time tenfold. "
        "The cost is the least S21 less three times the excess of S11 over -8 dB, of NF over 6 dB and of mu below 1 "
        "(in band, with 0 and with 0.5 nH of gate-loop inductance), "
        "with 10 dB for each gate or body that the device runs put outside the rails at any of the five crossings. "
        "Each search's design of least cost is then run with the per-finger netlist and the transistor bias at every "
        "crossing and gate-loop inductance of the result table, and the same cost over those runs picks the network of "
        "the chosen design. Every figure of it in this report comes from those runs."
    )
    out.append("")
    out.append(table(["output network", "current, M2 fingers", "S21 min tt (dB)", "S21 min ss 85 C (dB)", "S11 max (dB)", "NF max (dB)", "cost"],
                     network_rows(found)))
    out.append("")
    out.append(
        f"Figures of the merged-finger search runs, `make sizing`, runs build/sizing/runs/lna/search/network/*. "
        f"A second search with the same set-up starts from the network search's design and minimises the largest NF instead (seed {SEEDS['noise']}, "
        f"{GENERATIONS['noise']} generations, {quiet.evaluations} designs, {quiet.failed} failed runs, least cost {fmt(quiet_cost)}), "
        "to find the noise floor of the topology."
    )
    out.append("")
    tuned, _, tuned_cost = part["searches"]["retune"]
    out.append(
        f"A third search, the retune, starts from the noise-first design with C1 ({network.RETUNE_VALUES['c1'][0] * 1e12:g} to "
        f"{network.RETUNE_VALUES['c1'][1] * 1e12:g} pF) and Cin ({network.RETUNE_VALUES['cin'][0] * 1e12:g} to "
        f"{network.RETUNE_VALUES['cin'][1] * 1e12:g} pF) free as well, and runs each design at "
        + ", ".join(crossing.label for crossing in RETUNE_CROSSINGS)
        + " with the passives of each corner. Its cost is the least S21 less three times the excess of S11 over "
        f"{RETUNE_S11_DB:g} dB and of ten times mu below {RETUNE_MU:g}, each at 0 and at 0.5 nH in C1's return, so that "
        "mismatch and the per-finger netlist leave the rows met, with the NF excess averaged over the crossings "
        f"(seed {SEEDS['retune']}, {GENERATIONS['retune']} generations, {tuned.evaluations} designs, {tuned.failed} failed "
        f"runs, least cost {fmt(tuned_cost)})."
    )
    out.append("")
    titles = {"network": "network search", "noise": "noise-first search", "retune": "retune"}
    out.append(
        "On the per-finger runs the cost is "
        + " and ".join(f"{fmt(cost)} for the {titles[name]}'s design" for name, cost in part["costs"].items())
        + f", so the chosen design is the {titles[part['picked']]}'s (runs build/sizing/runs/lna/circuit/{part['picked']})."
    )
    out.append("")
    return out


def attempts_section(part, missed):
    out = ["### Attempts on the rows that are not met", ""]
    out.append(
        f"Each attempt below is run with the per-finger netlist and the transistor bias at the {len(RESULT_CROSSINGS)} "
        "crossings of the result table at 0 nH (`make sizing`, runs build/sizing/runs/lna/circuit/ATTEMPT). The worst "
        "figure and where it falls are given."
    )
    out.append("")
    out.append(table(["attempt", "what was changed", "S21 min (dB)", "S11 max (dB)", "NF max (dB)"], attempt_rows(part["attempts"], part["results"])))
    out.append("")
    out += current_section(part)
    out += analysis(part, missed)
    out += ceiling_section(part)
    return out


def current_section(part):
    chosen = part["chosen"]
    raised = part["attempts"][-1].design
    out = [
        f"The current attempt raises the stack current of the chosen design from {chosen.current * 1e3:.2f} mA in steps of "
        f"{RAISE_STEP * 1e3:.1f} mA to {RAISE_TOP * 1e3:.1f} mA, with the transistor bias and its corner-tracking body "
        "generators, and keeps the largest current at which every gate and body stays on its rails, M1 carries its target "
        f"within 5% and no body takes more than 2 uA at all {len(RESULT_CROSSINGS)} crossings (runs "
        "build/sizing/runs/lna/current):",
        "",
        table(["stack current (mA)", "crossings where the bias holds"],
              [[f"{design.current * 1e3:.2f}", f"{held} of {len(RESULT_CROSSINGS)}"] for design, held in part["scan"]]),
        "",
    ]
    if raised == chosen:
        out += [f"No current above {chosen.current * 1e3:.2f} mA holds the bias at every crossing, so the current attempt is the chosen design itself.", ""]
    return out


def ceiling_section(part):
    bound = part["ceiling"]
    m1, m2 = bound["devices"]["M1"], bound["devices"]["M2"]
    label = bound["crossing"].label
    rows = []
    for name, values in bound["devices"].items():
        rows.append([name, f"{values['fingers']}", f"{values['vgs']:.3f}", f"{values['vds']:.3f}", f"{values['forward']:.3f}",
                     f"{values['ibody'] * 1e6:.2f}", f"{values['id'] * 1e3:.2f}", f"{values['gm'] * 1e3:.1f}",
                     f"{values['cgg'] * 1e15:.0f}", f"{values['ft'] / 1e9:.1f}"])
    return [
        "### Gain ceiling at the supply",
        "",
        f"The bound below is set by the devices alone, at {label}, where every attempt has its least S21. Each device of the "
        f"chosen design is driven at the largest gate-source voltage that the rails allow ({label.split(', ')[-1]} less "
        f"{budget.RAIL_MARGIN * 1e3:.0f} mV) and at the drain-source voltage of the chosen design's run there. Its forward "
        f"body bias is swept from zero in {ceiling.STEP * 1e3:g} mV steps, and the largest bias at which the whole array still "
        "draws at most 2 uA of body current is taken (runs build/sizing/runs/ceiling). fT is read from h21 at 1 GHz.",
        "",
        table(["device", "fingers", "abs(vgs) (V)", "abs(vds) (V)", "forward bias (V)", "body current (uA)", "drain current (mA)",
               "gm (mS)", "Cgg (fF)", "fT (GHz)"], rows),
        "",
        f"Both figures are upper bounds for the stack: M1's source sits above ground by the drop of Ls1, and at this drive "
        f"M1 alone would carry {m1['id'] * 1e3:.2f} mA and M2 {m2['id'] * 1e3:.2f} mA. M2's fT of {m2['ft'] / 1e9:.1f} GHz gives the "
        f"CS stage a current gain of {bound['cs_gain']:.2f} at {bound['hertz'] / 1e9:.1f} GHz. With the input matched, "
        "the CG stage passing all of the input current into M2's gate capacitance and all of M2's drain current "
        f"delivered to the 50 ohm load, S21 is fT / f, {bound['s21_db']:.2f} dB at {bound['hertz'] / 1e9:.1f} GHz, before "
        "any resonant gain of the interstage. Resonant gain at the top of the band is bought with a narrower band or a "
        f"higher Q than the inductor model's 10, and M1's fT of {m1['ft'] / 1e9:.1f} GHz leaves the CG stage no current "
        "gain to add. The s21 row (7 dB) and with it the nf row, whose largest share is M2's noise referred through this "
        "gain, are therefore out of reach in this topology at this supply. Neither limit changes, and both stay open with "
        "the best figure of the attempts above.",
        "",
    ]


def worst_point(result, key, sense):
    """Frequency and value of the least S21 or the largest NF of one run."""
    if key == "s21":
        band = lna.in_band(result["frequencies"])
        values = 20 * np.log10(np.abs(result["s"][band, 1, 0]))
        frequencies = result["frequencies"][band]
    else:
        values, frequencies = result["nf"], result["noise_frequencies"]
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return frequencies[index], values[index]


def analysis(part, missed):
    """Why the rows that are not met fall short, from the chosen design's own runs."""
    chosen = part["chosen"]
    results = part["results"]
    out = []
    hot = results[chosen, HOT]
    if failed(hot):
        return [f"The chosen design has no operating point at {HOT.label}, so no analysis is made there.", ""]
    worst = {attempt.name: attempt_worst(attempt, results) for attempt in part["attempts"]}
    raised = part["attempts"][-1].design
    best_s21 = max(entry["s21_min_db"][1] for entry in worst.values())
    quiet_nf = worst["noise"]["nf_max_db"][1]
    quiet_search = part["searches"]["noise"][0]
    searched = [chunk for design, cost, chunk in quiet_search.log if design == part["searches"]["noise"][1]]
    searched_nf = max(result["nf_max_db"] for result in searched[0]) if searched and all(searched[0]) else np.nan
    if "s21" in missed:
        hertz, value = worst_point(hot, "s21", "min")
        stages = hot["stages"]
        cs = [abs(stages[f]["cs"]) for f in lna.STAGE_HZ]
        front = [abs(stages[f]["cg"] * stages[f]["interstage"]) for f in lna.STAGE_HZ]
        out.append(
            f"S21. At {HOT.label} the least S21 is {value:.2f} dB at {hertz / 1e9:.2f} GHz. The CS stage gives a "
            f"voltage gain of {', '.join(f'{x:.2f}' for x in cs)} at 3.1, 6.85 and 10.6 GHz, and the CG stage with the "
            f"interstage {', '.join(f'{x:.2f}' for x in front)}. S21 of 7 dB needs their product near 2.2 across the band "
            "with the input matched. The PMOS M2 carries the stack current at an fT near 6 GHz (the device study gives 5.6 to 6.4 GHz "
            "at 0.8 mA), so its gm over its gate capacitance cannot hold the CS gain across the band, and the CG stage cannot lift its gain far above "
            "the window that the S11 row leaves (the device study, 4.5 to 6.8 at low frequency) once M1's drain and M2's gate "
            f"capacitance load d1. The best of the {len(part['attempts'])} attempts reaches {best_s21:.2f} dB at its worst crossing."
        )
        out.append("")
    if "nf" in missed:
        hertz, value = worst_point(hot, "nf", "max")
        front = [abs(hot["stages"][f]["cg"] * hot["stages"][f]["interstage"]) for f in lna.STAGE_HZ]
        nearest = int(np.argmin(np.abs(np.asarray(lna.STAGE_HZ) - hertz)))
        shares = lna.noise_budget(hot)
        index = int(np.argmin(np.abs(hot["noise_frequencies"] - hertz)))
        top = sorted(shares, key=lambda name: -shares[name][index])[:3]
        out.append(
            f"NF. At {HOT.label} the largest NF is {value:.2f} dB at {hertz / 1e9:.2f} GHz, where "
            + ", ".join(f"{name} takes {100 * shares[name][index]:.0f}%" for name in top)
            + " of the output noise. The noise of M2 and of the load is referred to the input through the gain of the CG "
            f"stage and the interstage, {front[nearest]:.2f} at {lna.STAGE_HZ[nearest] / 1e9:g} GHz, so NF follows S21. The design of the noise-first "
            f"search, whose cost is the largest NF, reaches {quiet_nf:.2f} dB at its worst crossing with the per-finger "
            f"netlist and the transistor bias, against {searched_nf:.2f} dB in its merged-finger search runs. The current "
            f"attempt, at {raised.current * 1e3:.2f} mA, reaches {worst['current']['nf_max_db'][1]:.2f} dB."
        )
        out.append("")
    if "mu" in missed:
        out.append(
            "mu. Inductance in series with C1's return turns M1's gate inductive above the series resonance with C1, "
            "and the CG input then shows negative resistance. Rc1 damps the loop at a cost in noise, which the search "
            "weighs, and the result table shows where mu still falls to or below 1."
        )
        out.append("")
    return out


def gain_section(part):
    chosen = part["chosen"]
    out = ["### Gain budget", ""]
    out.append(
        "The voltage gain of each stage at 3.1, 6.85 and 10.6 GHz: input is v(s1) over half the source voltage, CG is "
        "v(d1) / v(s1), interstage v(g2) / v(d1), CS v(d2) / v(g2) and output v(rfout) / v(d2). Equation (5) of the "
        "reference paper on forward body biasing (section 3.1) gives v(d2) / v(s1) from the device values at bias of "
        "the device study's runs (gmT1, ro1, gm2, Cgs2), with Lg2 as its series element and the 50 ohm load as Rout. It leaves "
        "out the drain capacitance of M1, Ld1 and Cc, so it is the gain of the interstage at its series resonance and not "
        "a bound on the band."
    )
    out.append("")
    crossings = (NOMINAL, COLD, HOT)
    out.append(table(["crossing", "GHz", "input", "CG", "interstage", "CS", "output", "CG to CS drain", "equation (5)", "S21 (dB)"],
                     stage_rows(chosen, part["results"], crossings)))
    out.append("")
    return out


def noise_section(part):
    chosen = part["chosen"]
    results = part["results"]
    check = part["noise_check"]
    hot = results[chosen, HOT]
    out = ["### Noise budget", ""]
    out.append(
        "Share (%) of the output noise of each contributor at 3.1, 6.85 and 10.6 GHz, from ngspice's per-device noise "
        "with the source at 290 K. The inductor losses are the series resistances of the Q = 10 model, the gate feeds are "
        "RG1 and RG2, the body feeds Rb1 and Rb2, and the bias is every device of the bias block."
    )
    out.append("")
    out.append(table(["crossing", "contributor", "3.1 GHz", "6.85 GHz", "10.6 GHz"], noise_rows(chosen, results, BUDGET_CROSSINGS)))
    out.append("")
    if failed(hot) or failed(check):
        out.append(f"The noise figure cross-check at {HOT.label} found no operating point.")
        out.append("")
        return out
    difference = float(np.max(np.abs(hot["nf"] - check["nf"])))
    out.append(
        f"The noise figure is cross-checked at {HOT.label} by a second deck whose source resistor is noiseless, "
        f"F = 1 + (output noise) / (4 k 290 K 50 ohm |G|^2): the two differ by at most {difference:.3f} dB over the band "
        f"(runs {run_name(hot)} and build/sizing/runs/lna/noise_check)."
    )
    out.append("")
    return out


def bias_section(part):
    chosen = part["chosen"]
    figures = part["bias"]
    bias_design = lna.bias_design(chosen)
    out = ["### Bias", ""]
    if "error" in figures:
        out += [f"**The bias loops could not be measured**: {figures['error']}", ""]
    fingers = bias_design.replica_fingers
    out.append(
        f"M1's current is set by a replica of {fingers} finger{'s' if fingers > 1 else ''} of M1 at "
        f"1/{bias_design.replica_ratio} of its current, sized in the replica margin above, with an "
        f"rppd source resistor of {bias_design.replica_source:.0f} ohm ({bias_design.replica_ratio} times the DC resistance "
        f"of Ls1) and its own 10 kOhm body feed from vb1. The body generators' replicas run at 1/{bias_design.body_ratio}. An amplifier holds the replica's drain at M1's drain voltage (d1, "
        "sensed through 1 MOhm and 2 pF) and drives g1 through RG1. A second amplifier holds the midpoint at "
        f"{bias_design.mid_fraction:.4f} of vdd from an rhigh divider and drives g2 through RG2. The body generators put "
        "a replica of each device at its gate hold, and where that replica cannot carry its share of the reference, a "
        "one-sided drive of at most 1 uA raises the forward bias above a divider floor of 0.3 V at 0.65 V. The drive limit "
        "is the clamp: a body never takes more than 1 uA at any temperature. The amplifiers run in weak inversion with "
        "their pairs in p-wells on vb1 and their loads in n-wells on vb2, so that their thresholds follow the corner. "
        f"ibias takes {bias.REFERENCE_UA} uA into the pin from a PMOS mirror on vdd in every bench, and every bias current "
        "scales with it."
    )
    out.append("")
    out.append(op_table(chosen, part["results"]))
    out.append("")
    out.append(
        "The pnpMPA is the kit's model placed on M2's well at the area and perimeter of M2's source diffusion. M1's "
        f"vertical NPN has no kit model, so its collector current is estimated as an assumed beta of {servo.NPN_BETA:g} "
        "times M1's body current."
    )
    out.append("")
    if "error" in figures:
        return out
    rows = []
    for (loop, crossing), (gain, unity, margin, folder) in figures["loops"].items():
        rows.append([loop, crossing.label, f"{gain:.1f}", f"{unity / 1e6:.3f}", f"{margin:.1f}", str(folder).split("build/", 1)[-1]])
    out.append(table(["loop", "crossing", "low-frequency gain (dB)", "unity gain (MHz)", "phase margin (deg)", "run"], rows))
    out.append("")
    out.append("The loop gain is Middlebrook's, from a voltage and a current injection at the amplifier's output ahead of the gate feed.")
    out.append("")
    settle, folder, waves, cold = figures["startup"]
    out.append(
        f"Start-up at {cold.label} with vdd and the reference ramped from zero in {servo.RAMP_S * 1e6:g} us: the "
        f"midpoint is within 1% of its final value after {settle['vmid'] * 1e6:.1f} us and M1's current after "
        f"{settle['id1'] * 1e6:.1f} us (run {str(folder).split('build/', 1)[-1]})."
    )
    out.append("")
    rows = []
    for crossing, values in figures["clamp"].items():
        rows.append([crossing.label, f"{values['b1']:.3f}", f"{values['b2']:.3f}", f"{values['ibody1'] * 1e6:.3f}",
                     f"{values['ibody2'] * 1e6:.3f}", f"{values['ipnp_c'] * 1e6:.3f}"])
    out.append(
        "The clamp probe turns both body replicas off, so that each drive runs into its limit, at the hot fast crossings "
        "where a forward-biased well draws the most (runs build/sizing/runs/lna/bias/clamp):"
    )
    out.append("")
    out.append(table(["crossing", "b1 (V)", "b2 (V)", "M1 body (uA)", "M2 well (uA)", "pnpMPA collector (uA)"], rows))
    out.append("")
    return out


def stability_section(part):
    out = ["### Stability", ""]
    out.append(
        "The least Rollett factor mu from 0.1 to 20 GHz, and where it falls, with a gate-loop inductance in series with "
        "C1's return, which extraction cannot give (runs build/sizing/runs/lna/circuit/chosen, whose names end in the "
        "inductance, lg0p, lg250p and lg500p). At the low end "
        "of the sweep the output sees only Cout, so S22 nears 1 and mu nears 1 / |S22| from above."
    )
    out.append("")
    out.append(stability_table(part["chosen"], part["results"], part["loops"]))
    out.append("")
    return out


def result_table(design, results, loops, crossings=None):
    header = ["crossing", "S21 min (dB)", "S11 max (dB)", "NF max (dB)", "NF min (dB)", "supply (mA)", "mu min",
              "body current (uA)", "rail faults", "run"]
    return table(header, result_rows(design, results, loops, crossings))


def op_table(design, results, crossings=None):
    header = ["crossing", "M1 (mA)", "error (%)", "g1 (V)", "g2 (V)", "mid (V)", "mid target (V)", "mid error (mV)", "b1 (V)", "b2 (V)",
              "M1 body (nA)", "M2 well (nA)", "pnpMPA collector (nA)", f"NPN at beta {servo.NPN_BETA:g} (nA)", "supply (mA)"]
    return table(header, op_rows(design, results, crossings))


def stability_table(design, results, loops, crossings=None):
    rows = []
    for crossing in crossings or RESULT_CROSSINGS:
        runs = [results[design, crossing]] + [loops[design, crossing, gate] for gate in GATE_LOOPS]
        cells = []
        for run in runs:
            if failed(run):
                cells.append("**no operating point**")
                continue
            index = int(np.argmin(run["mu"]))
            cells.append(bold(f"{run['mu'][index]:.3f} at {run['frequencies'][index] / 1e9:.1f} GHz", not run["mu"][index] > 1))
        rows.append([crossing.label, *cells])
    return table(["crossing", "0 nH", *(f"{gate * 1e9:g} nH" for gate in GATE_LOOPS)], rows)


def capacitor_section(part):
    chosen = part["chosen"]
    rows, total = capacitor_rows(chosen)
    ideal = part["ideal_caps"][chosen.replace(ideal_mim=True), NOMINAL]
    real = part["results"][chosen, NOMINAL]
    out = ["### MIM capacitors", ""]
    out.append(
        "Every MIM is a bank of equal square cap_rfcmim units with the substrate pin on vss, and the bottom plate on the "
        "side of lower impedance. The bias block's capacitors are banks too, with the bottom plate on vss."
    )
    out.append("")
    out.append(table(["capacitor", "value (pF)", "units", "side (um)", "area (um2)", "bottom plate on"], rows))
    out.append("")
    out.append(
        "The side of lower impedance is found on the searched design at tt, 27 C, 0.65 V with a 1 A ac current into each "
        "side in turn (runs build/sizing/runs/lna/impedance), by the geometric mean over the three frequencies:"
    )
    out.append("")
    names = {"rfin": "rfin", "ls1": "s1", "ld1_a": "d1", "lg2_a": "g2a", "ld2_a": "d2", "rfout": "rfout"}
    rows = []
    for capacitor, pair in lna.SIDES.items():
        for node in pair:
            values = part["sides"][node]
            rows.append([capacitor, names[node], *(f"{value:.1f}" for value in values), f"{float(np.exp(np.mean(np.log(values)))):.1f}"])
    out.append(table(["capacitor", "side", "3.1 GHz (ohm)", "6.85 GHz (ohm)", "10.6 GHz (ohm)", "geometric mean (ohm)"], rows))
    out.append("")
    if failed(ideal) or failed(real):
        out.append(f"The RF capacitors take {total:.0f} um2. The comparison with ideal capacitors found no operating point.")
        out.append("")
        return out
    out.append(
        f"The RF capacitors take {total:.0f} um2. With ideal capacitors of the same values the least S21 at {NOMINAL.label} "
        f"is {fmt(ideal['s21_min_db'])} dB against {fmt(real['s21_min_db'])} dB with the bottom plates "
        f"(runs {run_name(ideal)} and {run_name(real)})."
    )
    out.append("")
    return out


PATH_NETS = ("g1", "g2", "mid", "b1", "b2")


def path_rows(part):
    """The start-up path's op against the chosen design's at each result crossing."""
    chosen, path = part["chosen"], part["start_path"]
    rows = []
    for crossing in RESULT_CROSSINGS:
        base, found = part["results"][chosen, crossing], path["ops"][path["design"], crossing]
        if failed(base) or failed(found):
            rows.append([crossing.label, "", "", "", bold("no operating point" if failed(found) else "the chosen design has none", True),
                         run_name(found)])
            continue
        moved = {name: found["op"][name] - base["op"][name] for name in PATH_NETS}
        net = max(moved, key=lambda name: abs(moved[name]))
        rows.append([
            crossing.label, f"{(found['op']['im1'] / base['op']['im1'] - 1) * 100:+.3f}", f"{moved[net] * 1e3:+.2f} ({net})",
            f"{(found['op']['idd'] - base['op']['idd']) * 1e6:+.2f}", bold(", ".join(found["rail_faults"]) or "none", bool(found["rail_faults"])),
            run_name(found),
        ])
    return rows


def start_path_section(part):
    path = part["start_path"]
    units = lna.bias_design(path["design"])
    out = ["#### Start-up path", ""]
    out.append(
        "The start-up path is tried on the chosen design and left out of it. A PMOS copy of the reference pulls a node "
        f"(start_on) up with {units.start_units * units.unit_current * 1e6:g} uA, an NMOS of {units.start_sense[2]} fingers of "
        f"{units.start_sense[0]:g} by {units.start_sense[1]:g} um on the midpoint's sense node (midf) holds it down in "
        "normal operation, and when the midpoint falls out of the range of the amplifiers on midf, start_on rises and two "
        f"NMOS in series sink {units.start_units * units.unit_current * 1e6:g} uA from M2's well (vb2) through a copy of the "
        "reference, which forward-biases M2 further and lifts the midpoint. Its ramps and its operating point at every "
        "result crossing follow (runs build/sizing/runs/startup/ramps_start_path and build/sizing/runs/lna/start_path)."
    )
    out.append("")
    header = ["crossing", "ramp (ms)", "M1 up/down (uA)", "largest node up/down (mV)", "up and down differ (V)",
              "change at half the rate", "second state", "run"]
    out += startup.table(header, startup.ramp_rows(path["ramps"]))
    out.append("")
    out.append("The path's operating point against the chosen design's at 0 nH:")
    out.append("")
    out += startup.table(["crossing", "M1 change (%)", "largest node change (mV)", "supply change (uA)", "rail faults", "run"],
                         path_rows(part))
    out.append("")
    if path["resolved"]:
        out += startup.table(["bench", "first result", "start-up end, M1 (mA)", "re-solved", "resolved", "runs"],
                             startup.resolve_rows(path["resolved"]))
        out.append("")
    return out
