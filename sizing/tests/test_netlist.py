import re

import pytest

from sizing import mos, spice

NETS = {"d": "d", "g": "g", "s": "s", "b": "b"}


def values(lines, key):
    return [float(re.search(rf"\b{key}=([0-9.e+-]+)", line).group(1)) for line in lines]


def test_every_finger_carries_its_drawn_junctions():
    lines = mos.fingers_of("m1", "sg13_lv_nmos", NETS, 2.0, 0.13, 8)
    assert len(lines) == 10
    fingers = [line for line in lines if "_f" in line]
    # four drain columns of 0.38 um by 2 um, shared by two fingers each
    assert sum(values(fingers, "ad")) == pytest.approx(4 * 0.38 * 2.0)
    for key in ("as", "ad", "ps", "pd"):
        assert all(value > 0 for value in values(lines, key))


def test_refuses_odd_fingers_and_strange_devices():
    with pytest.raises(ValueError):
        mos.fingers_of("m1", "sg13_lv_nmos", NETS, 2.0, 0.13, 7)
    with pytest.raises(ValueError):
        mos.fingers_of("m1", "nokit_nmos", NETS, 2.0, 0.13, 8)


def test_printed_values_must_all_be_there_once():
    assert spice.printed("gm = 1.5e-03\nft = 7e9\n", ["gm", "ft"]) == {"gm": 1.5e-3, "ft": 7e9}
    with pytest.raises(spice.SpiceError):
        spice.printed("gm = 1.5e-03\n", ["gm", "ft"])
    with pytest.raises(spice.SpiceError):
        spice.printed("gm = 1.5e-03\ngm = 1.6e-03\n", ["gm"])


def test_a_kit_that_is_not_here_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIZING_KIT", "nokit")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", "nokit\n.end\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.kit_root()


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = "broken\n" + spice.header("tt", 27) + "vx a 0 1\n.control\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "run", deck)


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.header("typical", 27)


def drain_capacitance_deck(lines):
    return "\n".join([
        "drain capacitance", spice.header("tt", 27), *lines, "vd d 0 dc 0.65 ac 1", "vg g 0 0.5",
        ".control", "set num_threads=1", "ac lin 1 1e9 1e9", "let cdd = abs(imag(i(vd))) / (2 * pi * 1e9)", "print cdd",
        ".endc", ".end",
    ]) + "\n"


def test_eight_fingers_give_the_drawn_drain_capacitance(tmp_path):
    nets = {"d": "d", "g": "g", "s": "0", "b": "0"}
    lines = mos.fingers_of("m", "sg13_lv_nmos", nets, 2.0, 0.13, 8, dummies=0)
    out = spice.run(tmp_path / "fingers", drain_capacitance_deck(lines))
    assert spice.printed(out, ["cdd"])["cdd"] == pytest.approx(12.57e-15, rel=0.02)


@pytest.mark.parametrize("key", ["as", "ad", "ps", "pd"])
def test_a_mos_line_without_a_junction_value_fails(tmp_path, key):
    nets = {"d": "d", "g": "g", "s": "0", "b": "0"}
    lines = mos.fingers_of("m", "sg13_lv_nmos", nets, 2.0, 0.13, 2, dummies=0)
    lines[1] = " ".join(field for field in lines[1].split() if not field.startswith(key + "="))
    with pytest.raises(spice.SpiceError, match="without as, ad, ps and pd"):
        spice.run(tmp_path / key, drain_capacitance_deck(lines))
