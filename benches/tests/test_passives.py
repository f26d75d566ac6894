import math
import os
import re
import subprocess
import tomllib
from functools import cache

import pytest

from benches import passives
from sizing import spice

ROOT = passives.ROOT
RUNS = ROOT / "build" / "signoff" / "primitives.sim.passives" / "spec" / "passives"
CORNERS = {corner.name: corner for corner in passives.corners()}
MAIN = ["rhigh_10k_ohm", "rppd_1k_ohm", "cmim_2p_pf"]
BOTTOM_ROW = "miss:case:cmim_bottom_plate_extracted"
BOTTOM_REASON = (
    f"{BOTTOM_ROW}: Magic adds 19.4 fF of wiring from the bottom plates' Metal5 to the substrate on top of the "
    "model's 24.7 fF of Cox, so the extracted netlist gives 44.1 fF against 24.7 fF on the schematic"
)
PLATE_ROW = "miss:case:cmim_plate_extracted_ff"
PLATE_REASON = (
    f"{PLATE_ROW}: Magic adds 11.6 fF from the top plates to the substrate, through the bottom plates that lie "
    "under them, and 6.1 fF from top to bottom, so at ff the extracted plate capacitance is 1.02% above the hand value"
)
EXTREMES = [
    pytest.param(corner, figure, marks=pytest.mark.xfail(strict=True, reason=PLATE_REASON))
    if (corner, figure) == ("ff", "cmim_2p_pf")
    else (corner, figure)
    for corner in ("ss", "ff")
    for figure in MAIN
]

GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rhigh_10k_ohm = 1.0002608876e+04
rppd_1k_ohm = 9.9972333745e+02
cmim_2p_pf = 2.0131244505e+00
cmim_2p_bottom_ff = 4.0284989363e+01
"""


@cache
def bench(corner, schematic=False):
    """The bench's figures from one signoff sim run. Every run writes the same folder, so its log is read at once."""
    log = RUNS / corner / "run.log"
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", "signoff/primitives.toml", "passives", "--corner", corner]
    if schematic:
        command.append("--schematic")
    env = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, check=False)

    # sim exits with 1 when a row is missed, and the tt-only target rows are judged at ss and ff there too
    missed = done.returncode == 1 and re.search(r"^\s*row \w+, missed", done.stdout, re.M)
    assert (done.returncode == 0 or missed) and log.is_file(), done.stdout + done.stderr
    assert ("Schematic of" if schematic else "Extracted netlists") in done.stdout
    text = log.read_text()
    errors = [line for line in text.splitlines() if spice.ERROR_LINE.search(line)]
    assert not errors, errors
    return passives.figures(text)


def strips(folder, kind, width, lengths, corner):
    """Resistance of single kit strips at a corner, 10 mV across each."""
    lines = [f"{kind} strips at {corner.name}", spice.passives(corner.res, corner.cap).rstrip(), f".temp {corner.temp:g}",
             ".options tnom=27"]
    names = []
    for index, length in enumerate(lengths):
        lines += [f"Xr{index} n{index} 0 0 {kind} w={width:g}u l={length:.6g}u b=0", f"v{index} n{index} 0 dc 0.01"]
        names.append(f"r{index}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index} = -0.01 / i(v{index})" for index in range(len(lengths))]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    values = spice.printed(spice.run(folder, "\n".join(lines) + "\n"), names)
    return [values[name] for name in names]


# hand calculation against the bench

@pytest.mark.parametrize("figure", MAIN)
def test_hand_value_against_the_extracted_bench_at_tt(figure):
    measured = bench("tt")[figure]
    expected = passives.hand(CORNERS["tt"])[figure]
    print(f"\n{figure} at tt, extracted: bench {measured:.6g}, hand {expected:.6g}, {(measured / expected - 1) * 100:+.3f}%")
    assert measured == pytest.approx(expected, rel=passives.AGREEMENT)


@pytest.mark.xfail(strict=True, reason=BOTTOM_REASON)
def test_hand_bottom_plate_against_the_extracted_bench_at_tt():
    measured = bench("tt")["cmim_2p_bottom_ff"]
    expected = passives.hand(CORNERS["tt"])["cmim_2p_bottom_ff"]
    print(f"\ncmim_2p_bottom_ff at tt, extracted: bench {measured:.4f} fF, hand {expected:.4f} fF")
    assert measured == pytest.approx(expected, rel=passives.AGREEMENT)


@pytest.mark.parametrize("figure", passives.FIGURES)
def test_hand_value_against_the_schematic_bench_at_tt(figure):
    measured = bench("tt", schematic=True)[figure]
    expected = passives.hand(CORNERS["tt"])[figure]
    print(f"\n{figure} at tt, schematic: bench {measured:.6g}, hand {expected:.6g}, {(measured / expected - 1) * 100:+.3f}%")
    assert measured == pytest.approx(expected, rel=passives.AGREEMENT)


@pytest.mark.parametrize("corner, figure", EXTREMES)
def test_hand_value_against_the_extracted_bench_at_the_extremes(corner, figure):
    # the spread rows are the hand values at these corners, so the temperature and corner terms must hold too
    measured = bench(corner)[figure]
    expected = passives.hand(CORNERS[corner])[figure]
    assert measured == pytest.approx(expected, rel=passives.AGREEMENT)


@pytest.mark.xfail(strict=True, reason=BOTTOM_REASON)
def test_bottom_plate_schematic_agrees_with_extraction():
    # the block's interstage node carries this capacitance
    schematic = bench("tt", schematic=True)["cmim_2p_bottom_ff"]
    extracted = bench("tt")["cmim_2p_bottom_ff"]
    print(f"\ncmim_2p_bottom_ff at tt: schematic {schematic:.4f} fF, extracted {extracted:.4f} fF, "
          f"{(extracted / schematic - 1) * 100:+.1f}%")
    assert extracted == pytest.approx(schematic, rel=0.10)


# single kit strips

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_one_square_more_adds_one_sheet_resistance(tmp_path, kind, corner):
    # four squares of a 1 um strip are 4 (w + 2 xw) long, because the subcircuit and the model each add xw
    square = passives.square_um(kind, 1.0)
    lengths = [4 * square, 5 * square]
    measured = strips(tmp_path / "run", kind, 1.0, lengths, CORNERS[corner])
    expected = [passives.strip(kind, 1.0, length, CORNERS[corner].res, CORNERS[corner].temp) for length in lengths]
    model = passives.STRIPS[kind]
    delta = CORNERS[corner].temp - passives.TNOM_C
    sheet = model["rsh"][CORNERS[corner].res] * (1 + delta * (model["tc1"] + delta * model["tc2"]))
    assert measured == pytest.approx(expected, rel=1e-4)
    assert expected[1] - expected[0] == pytest.approx(sheet, rel=1e-9)
    assert measured[1] - measured[0] == pytest.approx(sheet, rel=1e-4)


@pytest.mark.parametrize("kind, square, ohms", [
    # rhigh: 1 - 2 x 0.04 = 0.92 um a square, heads 2 x 80e-6 / 1e-6 = 160 ohm
    ("rhigh", 0.92, 4 * 1360 + 160),
    # rppd: 1 + 2 x 0.006 = 1.012 um a square, heads 2 x 35e-6 / 1e-6 = 70 ohm
    ("rppd", 1.012, 4 * 260 + 70),
])
def test_four_squares_by_hand(kind, square, ohms):
    assert passives.square_um(kind, 1.0) == pytest.approx(square)
    assert passives.strip(kind, 1.0, 4 * square) == pytest.approx(ohms)


def test_cells_by_hand():
    # 2 x (160 + 1360 x 3.275 / 0.92) in series, (70 + 260 x 7.51 / 1.012) / 2 in parallel, 4 x (1.5 x 18.205^2 +
    # 0.04 x 4 x 18.205) fF
    assert passives.resistance("prim_rhigh_10k") == pytest.approx(2 * (160 + 1360 * 3.275 / 0.92))
    assert passives.resistance("prim_rppd_1k") == pytest.approx((70 + 260 * 7.51 / 1.012) / 2)
    assert passives.capacitance("prim_cmim_2p") == pytest.approx(4 * (1.5 * 18.205**2 + 0.04 * 4 * 18.205) * 1e-15)
    assert passives.capacitance("prim_cmim_2p", "wcs", 27) == pytest.approx(4 * (1.65 * 18.205**2 + 0.04 * 4 * 18.205) * 1e-15)


def test_temperature_terms_by_hand():
    # rppd at 85 C: body x (1 + 58 x 170e-6 + 58^2 x 0.4e-6), heads x (1 - 58 x 950e-6)
    assert passives.strip("rppd", 1.0, 1.012, "typ", 85) == pytest.approx(260 * 1.0112056 + 70 * 0.9449)
    assert passives.capacitance("prim_cmim_2p", "typ", 0) == pytest.approx(
        passives.capacitance("prim_cmim_2p") * (1 - 27 * 3.6e-6 + 27**2 * 2e-9))


def test_kit_model_text_gives_the_constants():
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    text = (models / "resistors_mod.lib").read_text()
    for kind, model_name in (("rhigh", "rmod_rhigh"), ("rppd", "res_rppd")):
        body = re.search(rf"^\.subckt {kind} .*?^\.ends {kind}", text, re.M | re.S).group(0)
        model = dict(re.findall(r"^\+(\w+)=(\S+)", body.split(f".model {model_name} r3_cmc", 1)[1], re.M))
        want = passives.STRIPS[kind]
        assert float(re.search(r"\+rzspec=(\S+)", body).group(1)) == want["rzspec"]
        assert float(re.search(r"\+weff=w([+-][\d.]+)e-6", body).group(1)) == want["subcircuit_xw_um"]
        assert model["rsh"] == f"rsh_{kind}"
        assert float(model["xw"]) == want["model_xw_um"]
        for key in ("tc1", "tc2", "tc1rc", "tc2rc"):
            assert float(model.get(key, 0)) == want[key], key
        assert re.search(r"^NR1 1 bn 2 dt \S+ L=leff W=weff", body, re.M)
        assert re.search(r"^\+rc=rz$", body, re.M) and re.search(r"^\+rz=rzspec/w-", body, re.M)
    corners = (models / "cornerRES.lib").read_text()
    for corner in passives.PASSIVE_CORNERS:
        section = re.search(rf"^\.LIB res_{corner}\n(.*?)^\.ENDL", corners, re.M | re.S).group(1)
        for kind in passives.STRIPS:
            found = re.search(rf"\.param rsh_{kind}\s*=\s*(\S+)", section).group(1)
            assert float(found) == passives.STRIPS[kind]["rsh"][corner]
    capacitors = (models / "capacitors_mod.lib").read_text()
    core = re.search(r"^\.model cmim_core C \((.*)\)", capacitors, re.M).group(1)
    assert core == "TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18"
    assert (passives.CAP_TC1, passives.CAP_TC2, passives.CAP_PERIMETER) == (3.6e-6, 2e-9, 40e-18)
    cap_corners = (models / "cornerCAP.lib").read_text()
    for corner in passives.PASSIVE_CORNERS:
        section = re.search(rf"^\.LIB cap_{corner}\n(.*?)^\.ENDL", cap_corners, re.M | re.S).group(1)
        factors = re.search(r"\.param cap_carea\s*=\s*(\S+)", section).group(1).split("*")
        assert math.prod(float(factor) for factor in factors) == pytest.approx(passives.CAP_AREA[corner], rel=1e-12)


# rows

def spec_rows():
    data = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {row["name"]: row for row in data["spec"] if row["figure"].startswith("passives.")}


def test_rows_of_the_configuration_are_the_computed_ones():
    written = spec_rows()
    computed = passives.rows()
    assert sorted(written) == sorted(row.name for row in computed)
    for row in computed:
        entry = written[row.name]
        assert entry["figure"] == f"passives.{row.figure}"
        assert (entry["min"], entry["max"]) == pytest.approx((row.least, row.greatest), rel=1e-12)
        assert tuple(entry.get("corners", ())) == row.corners
        assert entry["unit"] == passives.UNITS[row.figure]
        assert entry["cell"] == passives.CELL_OF[row.figure]
        assert "reason" in entry or not row.corners


@pytest.mark.parametrize("row", passives.rows(), ids=lambda row: row.name)
def test_a_value_just_outside_each_row_fails(row):
    assert passives.holds(row, row.least) and passives.holds(row, row.greatest)
    assert passives.holds(row, (row.least + row.greatest) / 2)
    assert not passives.holds(row, row.least * (1 - 1e-6))
    assert not passives.holds(row, row.greatest * (1 + 1e-6))
    assert not passives.holds(row, math.nan)


def test_failures_take_each_rows_corners():
    rows = passives.rows()
    hand = {name: passives.hand(corner) for name, corner in CORNERS.items()}
    assert passives.failures(rows, hand["tt"], "tt") == []
    # the extremes leave the target rows, which are judged at tt only
    assert passives.failures(rows, hand["ss"], "ss") == []
    assert passives.failures(rows, hand["ss"], "tt") == ["rhigh_10k_target", "rppd_1k_target", "cmim_2p_target"]
    missing = dict(hand["tt"])
    del missing["rppd_1k_ohm"]
    assert passives.failures(rows, missing, "ff") == ["rppd_1k_spread"]


def test_spread_takes_the_least_and_greatest_in_either_order():
    found = list(CORNERS.values())
    forward = passives.rows(found)
    assert passives.rows(reversed(found)) == forward
    spread = {row.figure: row for row in forward if row.name.endswith("_spread")}
    values = [passives.hand(corner) for corner in found]
    for figure, row in spread.items():
        least = min(value[figure] for value in values)
        greatest = max(value[figure] for value in values)
        assert least * 0.989 < row.least <= least * 0.99
        assert greatest * 1.01 <= row.greatest < greatest * 1.011
    # a hot corner on the low sheet resistance: rhigh falls with heat, so 85 C at bcs is the least
    swapped = [passives.Corner("a", "bcs", "bcs", 85), passives.Corner("b", "wcs", "wcs", 0)]
    for order in (swapped, swapped[::-1]):
        row = next(row for row in passives.rows(order) if row.name == "rhigh_10k_spread")
        assert row.least == passives.outward(passives.resistance("prim_rhigh_10k", "bcs", 85) * 0.99, up=False)
        assert row.greatest == passives.outward(passives.resistance("prim_rhigh_10k", "wcs", 0) * 1.01, up=True)


@pytest.mark.parametrize("value, up, rounded", [
    (7983.76, False, 7983), (7983.76, True, 7984), (10962.3, True, 10970), (10962.3, False, 10960),
    (1.78341, False, 1.783), (2.22151, True, 2.222), (891.41, False, 891.4), (1000.0, True, 1000.0),
])
def test_outward_rounding(value, up, rounded):
    assert passives.outward(value, up) == rounded


# bench output

def test_log_gives_the_four_figures():
    assert passives.figures(GOOD_LOG) == {
        "rhigh_10k_ohm": 10002.608876, "rppd_1k_ohm": 999.72333745, "cmim_2p_pf": 2.0131244505,
        "cmim_2p_bottom_ff": 40.284989363,
    }


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("rppd_1k_ohm = 9.9972333745e+02\n", ""),
    GOOD_LOG.replace("9.9972333745e+02", "9.99723x3745e+02"),
    GOOD_LOG.replace("9.9972333745e+02", "nan"),
    GOOD_LOG.replace("9.9972333745e+02", "inf"),
    GOOD_LOG.replace("9.9972333745e+02", "9.9972333745e+02 ohm"),
    GOOD_LOG.replace("rppd_1k_ohm = ", "rppd_1k_ohm "),
    GOOD_LOG.replace("cmim_2p_pf = ", "cmim_2p_pf = \n"),
    GOOD_LOG + "cmim_2p_pf = 2.0131244505e+00\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        passives.figures(log)


# hand calculation inputs

def write_cell(folder, cell, text):
    (folder / cell).mkdir(parents=True)
    (folder / cell / "place.toml").write_text(text)


STRIP = '[[primitive]]\nname = "r1"\nkind = "rhigh_strip"\nwidth = 1.0\nlength = 3.275\nstrips = 2\nconnection = "series"\n'


@pytest.mark.parametrize("text", [
    "",
    STRIP + STRIP,
    STRIP.replace('"series"', '"crossed"'),
    STRIP.replace("strips = 2", "strips = 0"),
    STRIP.replace("strips = 2", "strips = 2.5"),
    STRIP.replace("width = 1.0", "width = -1.0"),
    STRIP.replace("length = 3.275", 'length = "3.275"'),
    STRIP.replace("rhigh_strip", "nokit_strip"),
    STRIP.replace("rhigh_strip", "cmim_bank"),
])
def test_garbled_placement_fails(tmp_path, text):
    write_cell(tmp_path, "prim_rhigh_10k", text)
    with pytest.raises(ValueError):
        passives.resistance("prim_rhigh_10k", cells=tmp_path)


def test_garbled_bank_fails(tmp_path):
    write_cell(tmp_path, "a", '[[primitive]]\nkind = "cmim_bank"\nwidth = 18.205\nlength = 18.0\nrows = 2\ncolumns = 2\n')
    write_cell(tmp_path, "b", '[[primitive]]\nkind = "cmim_bank"\nwidth = 18.205\nlength = 18.205\nrows = 0\ncolumns = 2\n')
    write_cell(tmp_path, "c", '[[primitive]]\nkind = "rppd_strip"\nwidth = 18.205\nlength = 18.205\nrows = 2\ncolumns = 2\n')
    assert passives.capacitance("a", cells=tmp_path) > 0
    with pytest.raises(ValueError):
        passives.bottom_plate("a", cells=tmp_path)
    for cell in ("b", "c"):
        with pytest.raises(ValueError):
            passives.capacitance(cell, cells=tmp_path)


@pytest.mark.parametrize("call", [
    lambda: passives.strip("nokit", 1.0, 3.0),
    lambda: passives.strip("rhigh", 0.0, 3.0),
    lambda: passives.strip("rhigh", 1.0, math.nan),
    lambda: passives.strip("rhigh", 1.0, 3.0, "nokit"),
    lambda: passives.strip("rhigh", 1.0, 3.0, "typ", None),
    lambda: passives.capacitance("prim_cmim_2p", "nokit"),
    lambda: passives.rows([]),
])
def test_broken_hand_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.65\ntemp = 27\nres = "typ"\ncap = "typ"\n'


@pytest.mark.parametrize("text", [
    "",
    CORNER.replace('res = "typ"\n', ""),
    CORNER.replace('cap = "typ"', 'cap = "nokit"'),
    CORNER.replace("temp = 27", 'temp = "hot"'),
])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        passives.corners(path)


def test_limits_give_the_three_corners():
    assert [(c.name, c.res, c.cap, c.temp) for c in CORNERS.values()] == [
        ("tt", "typ", "typ", 27.0), ("ss", "wcs", "wcs", 85.0), ("ff", "bcs", "bcs", 0.0),
    ]
