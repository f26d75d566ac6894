import math
import re
from pathlib import Path

import pytest

from sizing import spice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "match.sp"
PAIR = ROOT / "build" / "prim_pair_cc" / "prim_pair_cc.spice"
MIRROR = ROOT / "build" / "prim_mirror_p" / "prim_mirror_p.spice"
GATE_PRINT = ("print ratio_err_pct", "print ratio_err_pct\nlet gate_v = v(g)\nprint gate_v")


def simulate(folder, vdd=0.65, edits=(), pair=PAIR, mirror=MIRROR, process="tt", temp=27):
    title, body = DECK.read_text().split("\n", 1)
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    includes = "".join(f".include {path}\n" for path in (pair, mirror) if path)
    out = spice.run(folder, f"{title}\n{spice.header(process, temp)}.param vdd={vdd}\n{includes}{body}")
    return {match.group(1): float(match.group(2)) for match in map(spice.PRINTED.match, out.splitlines()) if match}


def kit_mismatch():
    text = (spice.kit_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    return {name: float(value) for name, value in re.findall(r"^\.param\s+sg13g2_lv_(\w+)_mm\s*=\s*(\S+)", text, re.M)}


def shifted(netlist, folder, device, key, old, new):
    """The cell netlist with one parameter moved on every finger of one device."""
    lines = [line.replace(f" {key}={old} ", f" {key}={new:.6g} ") if line.startswith(f"Xm1_{device}") else line
             for line in netlist.read_text().splitlines()]
    moved = [line for line in lines if f" {key}={new:.6g} " in line]
    assert moved and len(moved) == sum(line.startswith(f"Xm1_{device}") for line in lines)
    folder.mkdir(parents=True)
    path = folder / netlist.name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_nominal_pair_and_mirror_match(tmp_path):
    figures = simulate(tmp_path / "run")
    assert figures["dvgs_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("source, sign", [("ia sup da", 1), ("ib sup db", -1)])
def test_one_percent_more_current_at_the_budget_gm_over_id(tmp_path, source, sign):
    # the pair's limit converts with gm/ID = 15.8 /V, so 1% more current is 10 / 15.8 = 0.633 mV
    figures = simulate(tmp_path / "run", edits=[(f"{source} 80u", f"{source} 80.8u")])
    assert figures["dvgs_mv"] == pytest.approx(sign * 0.633, rel=0.03)


def test_one_percent_more_reference(tmp_path):
    # the output follows the reference, and the figure divides by the stated 10 uA
    figures = simulate(tmp_path / "run", edits=[("iref g 0 10u", "iref g 0 10.1u")])
    assert figures["ratio_err_pct"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("vdd, edits, node", [
    # the mirror's gate at 0.053 and 0.047 V
    (0.632, [], None),
    (0.626, [], "g"),
    # a pair gate at 0.598 and 0.602 V against 0.6 V
    (0.65, [("ia sup da 80u", "ia sup da 270u")], None),
    (0.65, [("ia sup da 80u", "ia sup da 280u")], "ga"),
    (0.65, [("ib sup db 80u", "ib sup db 280u")], "gb"),
])
def test_gate_budget(tmp_path, vdd, edits, node):
    if node is None:
        assert set(simulate(tmp_path / "run", vdd, edits)) == {"dvgs_mv", "ratio_err_pct"}
        return
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        simulate(tmp_path / "run", vdd, edits)
    log = (tmp_path / "run" / "stdout.txt").read_text()
    assert f"error: {node} at" in log and "dvgs_mv =" not in log


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        simulate(tmp_path / "run", mirror=None)
    assert "unknown subckt" in (tmp_path / "run" / "stderr.txt").read_text()


def test_pair_estimate(tmp_path):
    kit = kit_mismatch()
    fingers, area = 8, 8 * 2.0 * 0.13
    gm_id = 0.01 / (simulate(tmp_path / "gm", edits=[("ia sup da 80u", "ia sup da 80.8u")])["dvgs_mv"] * 1e-3)
    width = simulate(tmp_path / "w", pair=shifted(PAIR, tmp_path / "wn", "a", "w", "2u", 2e-6 + kit["nmos_dw"]))
    length = simulate(tmp_path / "l", pair=shifted(PAIR, tmp_path / "ln", "a", "l", "0.13u", 0.13e-6 + kit["nmos_dl"]))
    terms = [
        kit["nmos_delvto"] / math.sqrt(area) * 1e3,
        kit["nmos_factuo"] / math.sqrt(area) / gm_id * 1e3,
        width["dvgs_mv"] / math.sqrt(fingers),
        length["dvgs_mv"] / math.sqrt(fingers),
    ]
    # threshold alone: sqrt(2) x 3.9 mV um / sqrt(2.08 um2) = 3.824 mV
    assert math.sqrt(2) * terms[0] == pytest.approx(3.824, abs=0.001)
    assert math.sqrt(2 * sum(term**2 for term in terms)) == pytest.approx(4.01, abs=0.01)


def test_mirror_estimate(tmp_path):
    kit = kit_mismatch()
    base = simulate(tmp_path / "base", edits=[GATE_PRINT])
    step = simulate(tmp_path / "gm", edits=[GATE_PRINT, ("iref g 0 10u", "iref g 0 10.1u")])
    gm_id = 0.01 / (base["gate_v"] - step["gate_v"])
    variance = 0
    for device, fingers in (("a", 4), ("b", 16)):
        width = simulate(tmp_path / f"w{device}", mirror=shifted(MIRROR, tmp_path / f"wn{device}", device, "w", "1u", 1e-6 + kit["pmos_dw"]))
        length = simulate(tmp_path / f"l{device}", mirror=shifted(MIRROR, tmp_path / f"ln{device}", device, "l", "1u", 1e-6 + kit["pmos_dl"]))
        terms = [
            kit["pmos_delvto"] / math.sqrt(fingers) * gm_id * 100,
            kit["pmos_factuo"] / math.sqrt(fingers) * 100,
            (width["ratio_err_pct"] - base["ratio_err_pct"]) / math.sqrt(fingers),
            (length["ratio_err_pct"] - base["ratio_err_pct"]) / math.sqrt(fingers),
        ]
        variance += sum(term**2 for term in terms)
    assert math.sqrt(variance) == pytest.approx(1.04, abs=0.01)


HEADROOM_ROW = "miss:case:mirror_p_headroom"
listed = any(line.split()[:1] == [HEADROOM_ROW] for line in (ROOT / "signoff" / "pending").read_text().splitlines())


@pytest.mark.xfail(listed, strict=True, reason=f"listed as {HEADROOM_ROW}")
def test_mirror_fits_the_low_supply_at_ss_85(tmp_path):
    # the mirror will feed ibias from the block's supply at every crossing
    figures = simulate(tmp_path / "run", vdd=0.585, process="ss", temp=85)
    assert set(figures) == {"dvgs_mv", "ratio_err_pct"}
