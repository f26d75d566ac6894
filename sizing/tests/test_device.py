import numpy as np
import pytest

from sizing import device, mos, spice
from sizing.device import Crossing, Request

TYPICAL = Crossing("tt_27", "tt", 27, 0.65)


def test_solve_interpolates_and_reports_a_current_never_reached():
    vgs = np.linspace(0, device.SWEEP_STOP, device.SWEEP_COUNT)
    current = 1e-3 * vgs
    assert device.solve(vgs, current, 0.5e-3) == pytest.approx(0.5, abs=1e-6)
    assert device.solve(vgs, current, 5e-3) == float("inf")
    with pytest.raises(spice.SpiceError):
        device.solve(vgs[:-1], current[:-1], 0.5e-3)


def cg_input_deck(request, vgs, load):
    """The CG device with its source driven and a resistive drain load; the drain's DC stays at vds."""
    lines = ["cg input impedance", spice.header("tt", 27)]
    lines += mos.fingers_of("m", request.device, {"d": "d", "g": "g", "s": "s", "b": "b"}, request.finger_width, request.length, request.fingers)
    lines += [
        f"rl d top {load:g}",
        f"vtop top 0 {request.vds + request.current * load:.6g}",
        f"vg g 0 {vgs:.6g}",
        f"vb b 0 {request.forward:.6g}",
        "vs s 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 10meg 10meg",
        "let zin = real(-1 / i(vs))",
        "let cin = imag(-i(vs)) / (2 * pi * 10e6)",
        "print zin cin",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_gm_plus_gmb_against_the_input_impedance(tmp_path):
    request = Request("sg13_lv_nmos", 100, 2.0, 0.13, TYPICAL, 0.366, 0.3, 0.8e-3)
    point = device.evaluate([request], tmp_path / "study")[request]
    load = 200.0
    zin = []
    cin = []
    for value in (0.0, load):
        text = spice.run(tmp_path / f"zin_{value:g}", cg_input_deck(request, point.vgs, value))
        printed = spice.printed(text, ["zin", "cin"])
        zin.append(printed["zin"])
        cin.append(printed["cin"])

    # Zin = (ro + ZL) / (1 + gmT ro) at two loads gives ro and gmT
    gain = load / (zin[1] - zin[0])
    ro = zin[0] * gain
    gmt = (gain - 1) / ro
    assert point.gmt == pytest.approx(gmt, rel=0.05)
    assert point.ro == pytest.approx(ro, rel=0.05)
    # with the drain shorted, the source node's capacitance is the study's
    assert point.csource == pytest.approx(cin[0], rel=0.05)


def test_ft_against_gm_over_cgg(tmp_path):
    request = Request("sg13_lv_pmos", 20, 2.0, 0.13, TYPICAL, 0.2, 0.3, 0.2e-3)
    point = device.evaluate([request], tmp_path / "study")[request]
    assert point.ft == pytest.approx(point.gm / (2 * np.pi * point.cgg), rel=0.05)
    assert 0 < point.cgs < point.cgg
