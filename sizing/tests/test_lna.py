import math
from types import SimpleNamespace

import numpy as np
import pytest

from sizing import lna, schematic, spice
from sizing.device import Crossing

HOT = Crossing("ss_85", "ss", 85, 0.585)


@pytest.fixture(scope="module")
def hot_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_noise")
    design = schematic.Design()
    benches = [lna.Bench(design, HOT, bias="circuit"),
               lna.Bench(design, HOT, bias="circuit", noiseless_source=True)]
    return lna.run(benches, folder)


def test_noise_figure_agrees_with_the_noiseless_source_deck_at_85c(hot_pair):
    hot, quiet = hot_pair
    assert hot["noise_frequencies"] == pytest.approx(quiet["noise_frequencies"])
    assert np.max(np.abs(hot["nf"] - quiet["nf"])) < 0.1


def test_circuit_bias_holds_the_rails_and_the_current_at_85c(hot_pair):
    op = hot_pair[0]["op"]
    assert lna.rail_faults(op, HOT.vdd) == []
    assert op["im1"] == pytest.approx(schematic.Design().current, rel=0.05)


def test_rail_check_flags_a_gate_above_the_rail():
    vdd = 0.585
    good = {"g1": vdd - 0.051, "g2": 0.06, "b1": 0.3, "b2": 0.3}
    assert lna.rail_faults(good, vdd) == []
    assert lna.rail_faults(dict(good, g1=vdd + 0.01), vdd)
    assert lna.rail_faults(dict(good, g2=0.049), vdd)
    assert lna.rail_faults(dict(good, b2=-0.01), vdd)
    with pytest.raises(ValueError):
        lna.rail_faults({"g1": 0.4, "g2": 0.1, "b1": 0.3}, vdd)
    with pytest.raises(ValueError):
        lna.rail_faults(dict(good, b1=math.nan), vdd)


def test_equation5_by_hand():
    design = schematic.Design(rd2=50.0, ld2=1e-9, lg2=2e-9)
    m1 = SimpleNamespace(gmt=0.02, ro=1000.0)
    m2 = SimpleNamespace(gm=0.01, cgs=100e-15)
    lna.DEVICES[design, HOT] = (m1, m2)
    omega = 2 * math.pi * 5e9
    # (1 + 20) x 0.01 x ((50 + j31.416) // 50) / ((1000 + j62.832) x j0.0031416):
    # the load is 59.05 x 50 / 104.82 = 28.17 ohm, so 5.916 / (1001.97 x 0.0031416) = 1.879
    load = (50 + 1j * omega * 1e-9) * 50 / (100 + 1j * omega * 1e-9)
    expected = 21 * 0.01 * load / ((1000 + 1j * omega * 2e-9) * 1j * omega * 100e-15)
    assert abs(expected) == pytest.approx(1.879, abs=0.001)
    assert lna.equation5(design, HOT, 5e9) == pytest.approx(expected, rel=1e-9)
    del lna.DEVICES[design, HOT]


def test_study_netlist_gives_every_mos_its_junctions():
    text, _ = lna.study_netlist(schematic.Design())
    devices = [line for line in text.splitlines() if " sg13_lv_" in line and line.startswith("X")]
    assert len(devices) > 200
    for line in devices:
        for key in ("as=", "ad=", "ps=", "pd="):
            assert key in line, line


def test_lumped_fingers_keep_width_and_junctions():
    nets = {"d": "d", "g": "g", "s": "s", "b": "b"}
    fingers = schematic.mos.fingers_of("m", "sg13_lv_nmos", nets, 2.0, 0.13, 20)
    lumped = schematic.mos.lump(fingers, 10)
    assert len(lumped) == 4

    def total(lines, key):
        return sum(float(schematic.mos.parameters(line)[key].rstrip("pu")) for line in lines)

    for key in ("w", "as", "ad", "ps", "pd"):
        assert total(lumped, key) == pytest.approx(total(fingers, key))


def test_a_solved_op_replaces_the_device_runs_guesses():
    crossing = Crossing("tt_27_650", "tt", 27, 0.65, "typ", "typ", "tt")
    solved = (("g1", 0.48), ("b1", 0.3), ("g2", 0.16), ("b2", 0.35))
    nodes = tuple((f"xdut.n{index}", index / 100) for index in range(40))
    bench = lna.Bench(schematic.Design(), crossing, bias="circuit", solved=solved, nodes=nodes)
    lines = [line for line in lna.deck(bench).splitlines() if line.startswith(".nodeset") or line.startswith("+")]
    assert len(lines) == 3 and all(line.startswith(".nodeset") for line in lines)
    assert " ".join(lines).count("=") == len(nodes) and "v(xdut.n39)=0.39" in lines[-1]
    plain = lna.deck(lna.Bench(schematic.Design(), crossing, bias="circuit", solved=solved))
    assert [line for line in plain.splitlines() if line.startswith(".nodeset")][0].startswith(".nodeset v(xdut.g1)=0.4800")


def test_the_guess_deck_prints_every_node_after_its_op():
    crossing = Crossing("tt_27_650", "tt", 27, 0.65, "typ", "typ", "tt")
    text = lna.guess_deck(lna.Bench(schematic.Design(), crossing, bias="circuit"))
    assert f"\nop\nprint all > {lna.NODES}\n" in text and "\nac " not in text


def test_a_node_print_without_voltages_or_with_a_bad_line_fails(tmp_path):
    path = tmp_path / lna.NODES
    path.write_text("xdut.g1 = 5.2e-01\nvdd#branch = -1e-3\n")
    assert lna.node_voltages(path) == {"xdut.g1": 0.52}
    for text in ("", "xdut.g1 = high\n", "xdut.g1 5.2e-01\n"):
        path.write_text(text)
        with pytest.raises(spice.SpiceError):
            lna.node_voltages(path)
    with pytest.raises(OSError):
        lna.node_voltages(tmp_path / "nokit.txt")
