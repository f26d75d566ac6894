import subprocess

import pytest

from benches import junction
from sizing.spice import SpiceError

ROOT = junction.ROOT
CASES = ROOT / "tests" / "cases" / "netlists"
PORTS = ["d", "g", "s", "b"]


def drain(folder, netlist):
    return junction.capacitance(folder, netlist, "prim_nmos", PORTS, "d", junction.BIAS)


def test_per_finger_schematic_drain(tmp_path):
    # design review finding 18: 12.57 fF at tt, 0.5 V gate, 0.65 V drain, 1 GHz
    assert drain(tmp_path / "run", ROOT / "build" / "prim_nmos" / "prim_nmos.spice") == pytest.approx(12.57, rel=0.02)


def test_one_instance_with_ng_gives_less(tmp_path):
    assert drain(tmp_path / "run", CASES / "prim_nmos_ng.spice") == pytest.approx(9.75, rel=0.02)


def test_junctions_at_zero_give_unshared_strips(tmp_path):
    assert drain(tmp_path / "run", CASES / "prim_nmos_zero.spice") == pytest.approx(14.89, rel=0.02)


def test_missing_junction_value_fails(tmp_path):
    with pytest.raises(SpiceError, match="without as, ad, ps and pd in .*prim_nmos_no_pd.spice: Xm1_f1"):
        drain(tmp_path / "run", CASES / "prim_nmos_no_pd.spice")


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        drain(tmp_path / "run", tmp_path / "none.spice")


def test_junction_sums_by_hand():
    totals = junction.junctions((ROOT / "build" / "prim_isonmos" / "prim_isonmos.spice").read_text())
    # 20 fingers of 2 um with a dummy a side: 11 inner source columns of 0.38 um and two end columns of 0.34 um
    area, perimeter = totals["s"]
    assert area == pytest.approx(11 * 2 * 0.38 + 2 * 2 * 0.34)
    assert perimeter == pytest.approx(22 * (2 + 0.38) + 2 * 2 * (2 + 0.34))
    assert totals["d"][0] == pytest.approx(10 * 2 * 0.38)


def test_zero_as_takes_the_model_strips():
    totals = junction.junctions("Xa d g s b sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0\n")
    assert totals["d"] == pytest.approx((0.68, 4.68))
    assert totals["s"] == pytest.approx((0.68, 4.68))


@pytest.mark.parametrize("line", ["Xa d g s b sg13_lv_nmos w=2u ng=1 as=0.38p ad=0.38p ps=2.38u\n", "no device\n"])
def test_garbled_netlist_fails(line):
    with pytest.raises(ValueError):
        junction.junctions(line)


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(
        ["signoff", "extract", "signoff/primitives.toml", "prim_nmos"], cwd=ROOT, capture_output=True, text=True, check=False
    )
    path = ROOT / "build" / "extracted" / "prim_nmos.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


@pytest.mark.xfail(
    strict=True,
    reason="miss:case:drain_cap_schematic_extracted: the schematic gives 12.57 fF and the extracted netlist 13.81 fF "
    "(9.9%): the extraction adds 3.2 fF of wiring and its pre_layout=0 drops the model's 2.0 fF layout estimate",
)
def test_schematic_drain_agrees_with_extraction(tmp_path, extracted):
    schematic = drain(tmp_path / "schematic", ROOT / "build" / "prim_nmos" / "prim_nmos.spice")
    assert drain(tmp_path / "extracted", extracted) == pytest.approx(schematic, rel=0.03)


def test_extracted_devices_equal_the_schematic_without_layout_estimate(tmp_path, extracted):
    # the junctions on the drain are the same on both sides: without wiring and with pre_layout=0, they agree
    devices = junction.write(tmp_path / "devices.spice", "\n".join(l for l in extracted.read_text().splitlines() if not l.startswith("Cw")))
    schematic = (ROOT / "build" / "prim_nmos" / "prim_nmos.spice").read_text().replace("ng=1 ", "ng=1 pre_layout=0 ")
    plain = junction.write(tmp_path / "plain.spice", schematic)
    assert drain(tmp_path / "a", devices) == pytest.approx(drain(tmp_path / "b", plain), rel=0.005)
