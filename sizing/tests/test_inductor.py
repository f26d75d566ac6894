import math
from pathlib import Path

import numpy as np
import pytest

from sizing import budget, inductor, spice

RUNS = Path(__file__).resolve().parents[2] / "build" / "sizing" / "tests"
BOLTZMANN = 1.380649e-23
HENRY = 3.62e-9
Q_HZ = 6.85e9


def q_deck(celsius):
    return "\n".join([
        f"one inductor at {Q_HZ:g} Hz, {celsius:g} C",
        f".include {inductor.MODEL}",
        f".temp {celsius:g}",
        ".options tnom=27",
        inductor.instance("l1", "a", "0", "0", HENRY),
        "i1 0 a dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {Q_HZ:g} {Q_HZ:g}",
        "let zr = real(v(a))",
        "let zi = imag(v(a))",
        "print zr zi",
        f"noise v(a) i1 lin 2 {Q_HZ:g} {Q_HZ * 1.01:g}",
        "setplot previous",
        "let vn = onoise_spectrum[0]",
        "print vn",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def impedances():
    temperatures = (27.0, 0.0, 85.0)
    jobs = [(RUNS / f"inductor_q_{celsius:g}", q_deck(celsius), ()) for celsius in temperatures]
    texts = spice.run_all(jobs)
    return {celsius: spice.printed(text, ("zr", "zi", "vn")) for celsius, text in zip(temperatures, texts)}


def test_q_is_ten_at_the_rule_frequency(impedances):
    values = impedances[27.0]
    assert values["zi"] / values["zr"] == pytest.approx(10.0, rel=0.01)


def test_impedance_against_r_plus_j_omega_l(impedances):
    # 2 pi 6.85 GHz 3.62 nH = 155.80 ohm, R = 15.580 ohm
    reactance = 2 * math.pi * Q_HZ * HENRY
    expected = complex(reactance / 10, reactance)
    values = impedances[27.0]
    measured = complex(values["zr"], values["zi"])
    assert abs(measured - expected) / abs(expected) < 0.01


@pytest.mark.parametrize("celsius", [0.0, 85.0])
def test_resistance_holds_over_temperature(impedances, celsius):
    assert impedances[celsius]["zr"] == pytest.approx(impedances[27.0]["zr"], rel=1e-3)


@pytest.mark.parametrize("celsius", [0.0, 27.0, 85.0])
def test_loss_noise_is_at_the_circuit_temperature(impedances, celsius):
    values = impedances[celsius]
    kelvin = values["vn"] ** 2 / (4 * BOLTZMANN * values["zr"])
    assert kelvin == pytest.approx(celsius + 273.15, rel=1e-3)


def srf_deck(cwind, csub):
    # one inductor with b on the substrate, one driven between a and b; the 1 Tohm gives b its DC path
    return "\n".join([
        "inductor self-resonance",
        f".include {inductor.MODEL}",
        ".temp 27",
        ".options tnom=27",
        inductor.instance("grounded", "g", "0", "0", HENRY, cwind, csub),
        "ig 0 g dc 0 ac 1",
        inductor.instance("floating", "fa", "fb", "0", HENRY, cwind, csub),
        "ifloat fb fa dc 0 ac 1",
        "rdc fb 0 1e12",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 2501 20e9 45e9",
        "let zg = imag(v(g))",
        "let zf = imag(v(fa) - v(fb))",
        "wrdata srf.txt zg zf",
        ".endc",
        ".end",
    ]) + "\n"


def zero_crossing(frequencies, reactance):
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    assert falls.size == 1
    index = falls[0]
    low, high = reactance[index], reactance[index + 1]
    return frequencies[index] + (frequencies[index + 1] - frequencies[index]) * low / (low - high)


def hand_resonance(capacitance):
    # Im(Z) = 0 where w^2 = 1 / (L C) - (R / L)^2, with R fixed by the Q rule
    loss = inductor.resistance(HENRY)
    return math.sqrt(1 / (HENRY * capacitance) - (loss / HENRY) ** 2) / (2 * math.pi)


def test_self_resonance_against_hand_values():
    cwind, csub = 5e-15, 3e-15
    folder = RUNS / "inductor_srf"
    spice.run(folder, srf_deck(cwind, csub), ["srf.txt"])
    _, data = spice.table(folder / "srf.txt", 3)

    # grounded: 8 fF across the coil gives 29.57 GHz; floating: 5 fF + 3 fF / 2 gives 32.80 GHz
    assert zero_crossing(data[:, 0], data[:, 1]) == pytest.approx(hand_resonance(cwind + csub), rel=0.02)
    assert zero_crossing(data[:, 0], data[:, 2]) == pytest.approx(hand_resonance(cwind + csub / 2), rel=0.02)


def test_resistance_is_the_budget_rule():
    assert inductor.resistance(HENRY) == budget.inductor_resistance(HENRY)
    assert inductor.resistance(HENRY) == pytest.approx(15.5804, rel=1e-5)


def test_model_path_is_absolute_and_present():
    assert inductor.MODEL.is_absolute()
    assert inductor.MODEL.is_file()


def test_instance_line():
    line = inductor.instance("lg", "in", "g", "0", 3.62e-9, csub=2e-15)
    assert line == "Xlg in g 0 inductor l=3.62e-09 cwind=0 csub=2e-15"


@pytest.mark.parametrize("henry, cwind, csub", [
    (0.0, 0.0, 0.0),
    (-1e-9, 0.0, 0.0),
    (math.nan, 0.0, 0.0),
    (1e-9, -1e-18, 0.0),
    (1e-9, 0.0, -1e-18),
    (1e-9, math.inf, 0.0),
])
def test_instance_refuses_bad_values(henry, cwind, csub):
    with pytest.raises(ValueError):
        inductor.instance("l1", "a", "b", "0", henry, cwind, csub)


def test_instance_refuses_a_bad_name():
    with pytest.raises(ValueError):
        inductor.instance("", "a", "b", "0", 1e-9)
    with pytest.raises(ValueError):
        inductor.instance("l 1", "a", "b", "0", 1e-9)
