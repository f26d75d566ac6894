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
