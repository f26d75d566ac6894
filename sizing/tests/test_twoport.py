import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from sizing import spice, twoport

RUNS = Path(__file__).resolve().parents[2] / "build" / "sizing" / "tests"
FREQUENCIES = np.array([1e9, 4e9, 7e9, 10e9])


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def matrix(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


EXAMPLE = matrix(polar(0.3, -40), polar(0.05, 60), polar(2.5, 100), polar(0.4, -30))


def test_mu_by_hand():
    # S11 S22 = 0.12 at -70 deg = 0.041042 - 0.112763j
    # S12 S21 = 0.125 at 160 deg = -0.117462 + 0.042753j
    # delta = 0.158504 - 0.155516j (0.222055 at -44.455 deg)
    # conj(S11) delta = 0.3 x 0.222055 at (40 - 44.455) deg = 0.066417 - 0.005174j
    # S22 - conj(S11) delta = 0.346410 - 0.2j - (0.066417 - 0.005174j) = 0.279995 - 0.194826j, |.| = 0.341107
    # mu = (1 - 0.09) / (0.341107 + 0.125) = 0.91 / 0.466107 = 1.952340
    assert twoport.mu(EXAMPLE) == pytest.approx(1.952340415580621, abs=1e-9)


def test_mu_uses_the_product_of_s12_and_s21():
    swapped = EXAMPLE.copy()
    swapped[0, 1], swapped[1, 0] = EXAMPLE[1, 0], EXAMPLE[0, 1]
    assert twoport.mu(swapped) == pytest.approx(twoport.mu(EXAMPLE), abs=1e-12)


def test_mu_is_the_port_1_factor():
    # with S11 and S22 swapped: (1 - 0.16) / (|S11 - conj(S22) delta| + 0.125) = 2.412601
    swapped = EXAMPLE.copy()
    swapped[0, 0], swapped[1, 1] = EXAMPLE[1, 1], EXAMPLE[0, 0]
    assert twoport.mu(swapped) == pytest.approx(2.4126005032680244, abs=1e-9)
    assert abs(twoport.mu(swapped) - twoport.mu(EXAMPLE)) > 0.4


@pytest.mark.parametrize("s11", [0.0, polar(0.3, -40)])
def test_unilateral_mu_is_one_over_s22(s11):
    # S12 = 0: delta = S11 S22, S22 - conj(S11) delta = S22 (1 - |S11|^2), so mu = 1 / |S22|
    s22 = polar(0.4, -30)
    assert twoport.mu(matrix(s11, 0.0, polar(2.5, 100), s22)) == pytest.approx(2.5, abs=1e-12)


def test_unilateral_mu_either_side_of_one():
    assert twoport.mu(matrix(0.0, 0.0, 3.0, 0.999)) > 1.0
    assert twoport.mu(matrix(0.0, 0.0, 3.0, 1.001)) < 1.0


def test_matched_reciprocal_mu_is_one_over_s21_squared():
    # S11 = S22 = 0: delta = -S12 S21, so mu = 1 / |S12 S21|
    assert twoport.mu(matrix(0.0, 0.5, 0.5, 0.0)) == pytest.approx(4.0, abs=1e-12)


def test_mu_of_a_stack_keeps_the_order():
    unilateral = [matrix(0.0, 0.0, 2.0, 0.5), matrix(0.0, 0.0, 2.0, 0.25)]
    assert twoport.mu(np.array(unilateral)) == pytest.approx([2.0, 4.0], abs=1e-12)
    assert twoport.mu(np.array(unilateral[::-1])) == pytest.approx([4.0, 2.0], abs=1e-12)


def test_isolated_matched_mu_is_infinite():
    assert twoport.mu(matrix(0.0, 0.0, 0.0, 0.0)) == math.inf


def test_mu_zero_over_zero_fails():
    with pytest.raises(ValueError):
        twoport.mu(matrix(1.0, 0.0, 0.0, 0.0))


@pytest.mark.parametrize("bad", [complex(math.nan, 0.0), complex(0.0, math.nan), complex(math.inf, 0.0)])
def test_mu_refuses_a_non_finite_entry(bad):
    broken = EXAMPLE.copy()
    broken[1, 0] = bad
    with pytest.raises(ValueError):
        twoport.mu(broken)
    with pytest.raises(ValueError):
        twoport.mu(np.array([EXAMPLE, broken]))


@pytest.mark.parametrize("shape", [(2,), (2, 3), (3, 2), (3, 2, 3), (0, 2, 2), (1, 2, 2, 2)])
def test_mu_refuses_a_wrong_shape(shape):
    with pytest.raises(ValueError):
        twoport.mu(np.full(shape, 0.1 + 0j))


def test_mu_refuses_text():
    with pytest.raises(ValueError):
        twoport.mu([["0.1", "x"], ["0.2", "0.3"]])


def test_port_voltages_map_to_s():
    s = twoport.s_from_port_voltages([0.6], [0.2j], [0.1], [0.25])
    assert s.shape == (1, 2, 2)
    np.testing.assert_allclose(s[0], [[0.2, 0.2], [0.4j, -0.5]], atol=1e-15)


def test_port_voltages_must_agree_in_length():
    with pytest.raises(ValueError):
        twoport.s_from_port_voltages([0.5, 0.5], [0.1, 0.1], [0.1], [0.5, 0.5])


@pytest.mark.parametrize("bad", [[0.5, math.nan], [0.5, complex(0, math.inf)], [[0.5, 0.5]], [], ["x", "y"]])
def test_port_voltages_refuse_garbled_input(bad):
    with pytest.raises(ValueError):
        twoport.s_from_port_voltages(bad, [0.1, 0.1], [0.1, 0.1], [0.5, 0.5])


def bench(title, dut):
    """Runs the two-port twice in one deck, driven at port 1 (a) and at port 2 (b)."""
    lines = [title, ".subckt dut p1 p2", *dut, ".ends dut"]
    lines += [
        "vsa sa 0 dc 0 ac 1", "rsa sa a1 50", "xa a1 a2 dut", "rla a2 0 50",
        "rlb b1 0 50", "xb b1 b2 dut", "rsb sb b2 50", "vsb sb 0 dc 0 ac 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac lin {FREQUENCIES.size} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
    ]
    names = []
    for node in ("a1", "a2", "b1", "b2"):
        lines += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))"]
        names += [f"{node}_re", f"{node}_im"]
    lines += [f"wrdata ports.txt {' '.join(names)}", ".endc", ".end"]

    folder = RUNS / f"twoport_{title.split()[0]}"
    spice.run(folder, "\n".join(lines) + "\n", ["ports.txt"])
    _, data = spice.table(folder / "ports.txt", 1 + len(names))
    np.testing.assert_allclose(data[:, 0], FREQUENCIES, rtol=1e-9)
    voltages = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(4)]
    return twoport.s_from_port_voltages(*voltages)


def test_pi_attenuator_in_ngspice():
    # 6 dB pi in 50 ohm: shunt Z0 (K + 1) / (K - 1), series Z0 (K^2 - 1) / (2 K), S11 = S22 = 0, S21 = S12 = 1 / K
    k = 10 ** (6 / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    s = bench("pi attenuator", [f"rp1 p1 0 {shunt:.12g}", f"rs p1 p2 {series:.12g}", f"rp2 p2 0 {shunt:.12g}"])
    expected = np.broadcast_to(matrix(0.0, 1 / k, 1 / k, 0.0), s.shape)
    np.testing.assert_allclose(s, expected, atol=1e-6)
    np.testing.assert_allclose(twoport.mu(s), k * k, rtol=1e-5)


def test_series_element_in_ngspice():
    # Z = 30 ohm + j w 1 nH: S21 = S12 = 2 Z0 / (2 Z0 + Z), S11 = S22 = Z / (2 Z0 + Z)
    s = bench("series element", ["rz p1 mid 30", "lz mid p2 1n"])
    impedance = 30 + 2j * np.pi * FREQUENCIES * 1e-9
    through = 100 / (100 + impedance)
    reflected = impedance / (100 + impedance)
    np.testing.assert_allclose(s[:, 1, 0], through, atol=1e-6)
    np.testing.assert_allclose(s[:, 0, 1], through, atol=1e-6)
    np.testing.assert_allclose(s[:, 0, 0], reflected, atol=1e-6)
    np.testing.assert_allclose(s[:, 1, 1], reflected, atol=1e-6)


def test_unilateral_amplifier_in_ngspice():
    # 100 ohm at port 1, 40 mS into 200 ohm at port 2: S11 = 50 / 150, S22 = 150 / 250,
    # S21 = -2 x 0.04 x (100 / 150) x (200 || 50) = -2.1333, S12 = 0, mu = 1 / 0.6
    s = bench("unilateral amplifier", ["r1 p1 0 100", "g1 p2 0 p1 0 0.04", "r2 p2 0 200"])
    expected = np.broadcast_to(matrix(1 / 3, 0.0, -2 * 0.04 * (2 / 3) * 40, 0.6), s.shape)
    np.testing.assert_allclose(s, expected, atol=1e-6)
    np.testing.assert_allclose(twoport.mu(s), 1 / 0.6, rtol=1e-5)
