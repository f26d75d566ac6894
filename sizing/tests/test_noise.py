import math
from pathlib import Path

import numpy as np
import pytest

from sizing import inductor, mos, noise, spice

RUNS = Path(__file__).resolve().parents[2] / "build" / "sizing" / "tests"
START, STOP, COUNT = 3e9, 10e9, 4
LOSS = 10 ** 0.3


def control(output):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {COUNT} {START:g} {STOP:g}",
        f"let gain = mag({output})",
        "wrdata gain.txt gain",
        *noise.analysis(output, "vs", START, STOP, COUNT, scale="lin"),
        ".endc",
        ".end",
    ]


def tee_deck(celsius, source):
    # 3 dB tee in 50 ohm: series Z0 (K - 1) / (K + 1), shunt 2 Z0 K / (K^2 - 1), K = 10^(3/20)
    k = 10 ** (3 / 20)
    series = 50 * (k - 1) / (k + 1)
    shunt = 2 * 50 * k / (k * k - 1)
    lines = [
        f"3 dB tee at {celsius:g} C", f".temp {celsius:g}", ".options tnom=27",
        "vs s 0 dc 0 ac 1", source,
        f"ra in mid {series:.12g}", f"rb mid 0 {shunt:.12g}", f"rc mid out {series:.12g}",
        "rl out 0 50 noisy=0",
    ]
    return "\n".join(lines + control("v(out)")) + "\n"


def amplifier_deck(celsius):
    lines = [
        f"noiseless amplifier at {celsius:g} C", f".temp {celsius:g}", ".options tnom=27",
        "vs s 0 dc 0 ac 1", noise.source_line("rsrc", "s", "in"),
        "e1 out 0 in 0 10", "rl out 0 50 noisy=0",
    ]
    return "\n".join(lines + control("v(out)")) + "\n"


def stage_deck():
    lines = ["common-source stage", spice.header("tt", 27), f".include {inductor.MODEL}"]
    lines += mos.fingers_of("m1", "sg13_lv_nmos", {"d": "d", "g": "g", "s": "0", "b": "0"}, 2.0, 0.13, 4)
    lines += [
        "vdd vdd 0 0.65", "rd vdd d 300", inductor.instance("ld", "vdd", "d", "0", 2e-9),
        "vs s 0 dc 0.5 ac 1", noise.source_line("rsrc", "s", "g"),
    ]
    return "\n".join(lines + control("v(d)")) + "\n"


def quirk_deck(celsius):
    lines = [
        f"resistor with temp=16.85 at {celsius:g} C", f".temp {celsius:g}", ".options tnom=27",
        "vs s 0 dc 0 ac 1", "rsrc s out 50 temp=16.85", "rl out 0 50 noisy=0",
    ]
    return "\n".join(lines + control("v(out)")) + "\n"


DECKS = {
    "noise_tee_85": tee_deck(85, noise.source_line("rsrc", "s", "in")),
    "noise_tee_27": tee_deck(27, noise.source_line("rsrc", "s", "in")),
    "noise_tee_85_noiseless": tee_deck(85, noise.noiseless_source_line("rsrc", "s", "in")),
    "noise_amplifier_27": amplifier_deck(27),
    "noise_amplifier_85": amplifier_deck(85),
    "noise_stage": stage_deck(),
    "noise_quirk_27": quirk_deck(27),
    "noise_quirk_85": quirk_deck(85),
}


@pytest.fixture(scope="module")
def runs():
    spice.run_all([(RUNS / name, deck, (noise.TABLE, "gain.txt")) for name, deck in DECKS.items()])
    results = {}
    for name in DECKS:
        frequencies, total, parts = noise.read(RUNS / name / noise.TABLE)
        _, gain = spice.table(RUNS / name / "gain.txt", 2)
        np.testing.assert_allclose(gain[:, 0], frequencies, rtol=1e-9)
        results[name] = {"frequencies": frequencies, "total": total, "parts": parts, "gain": gain[:, 1]}
    return results


def source_psd(gain):
    return 4 * noise.BOLTZMANN * noise.SOURCE_KELVIN * 50 * np.abs(gain) ** 2


@pytest.mark.parametrize("celsius", [27, 85])
def test_noiseless_amplifier_reads_0_db(runs, celsius):
    run = runs[f"noise_amplifier_{celsius}"]
    assert list(run["parts"]) == ["rsrc"]
    np.testing.assert_allclose(noise.nf_db(run["total"], run["parts"]["rsrc"]), 0.0, atol=1e-4)


@pytest.mark.parametrize("celsius", [27, 85])
def test_source_line_is_at_290_k(runs, celsius):
    # gain 10 from the open-circuit voltage: 4 k 290 K 50 ohm x 100 = 8.0078e-17 V^2/Hz
    run = runs[f"noise_amplifier_{celsius}"]
    np.testing.assert_allclose(run["gain"], 10.0, rtol=1e-7)
    np.testing.assert_allclose(run["parts"]["rsrc"], source_psd(10.0), rtol=1e-5)


@pytest.mark.parametrize("celsius", [27, 85])
def test_ngspice_adds_tnom_to_an_instance_temp(runs, celsius):
    # temp=16.85 with tnom 27 C reads 16.85 + 27 + 273.15 = 317 K; the source line relies on this offset
    run = runs[f"noise_quirk_{celsius}"]
    kelvin = run["parts"]["rsrc"] / (4 * noise.BOLTZMANN * 50 * run["gain"] ** 2)
    np.testing.assert_allclose(kelvin, 317.0, rtol=1e-5)


def test_tee_at_85_c(runs):
    # F = 1 + (L - 1) T / 290 K = 1 + 0.995262 x 358.15 / 290 = 2.229160, 3.4814 dB
    hand = 10 * math.log10(1 + (LOSS - 1) * 358.15 / 290)
    run = runs["noise_tee_85"]
    figure = noise.nf_db(run["total"], run["parts"]["rsrc"])
    np.testing.assert_allclose(figure, hand, atol=0.01)
    np.testing.assert_allclose(figure, 3.49, atol=0.01)


def test_tee_at_27_c(runs):
    # F = 1 + 0.995262 x 300.15 / 290 = 2.030098, 3.0752 dB
    hand = 10 * math.log10(1 + (LOSS - 1) * 300.15 / 290)
    run = runs["noise_tee_27"]
    np.testing.assert_allclose(noise.nf_db(run["total"], run["parts"]["rsrc"]), hand, atol=0.01)


def test_two_methods_agree_on_the_tee(runs):
    hot = runs["noise_tee_85"]
    quiet = runs["noise_tee_85_noiseless"]
    assert "rsrc" not in quiet["parts"]
    # matched tee into 50 ohm: G = 1 / (2 K)
    np.testing.assert_allclose(quiet["gain"], 0.5 / 10 ** (3 / 20), rtol=1e-6)
    by_source = noise.nf_db(hot["total"], hot["parts"]["rsrc"])
    by_gain = noise.nf_noiseless_db(quiet["total"], quiet["gain"])
    np.testing.assert_allclose(by_gain, by_source, atol=0.1)


@pytest.mark.parametrize("name", ["noise_tee_85", "noise_tee_27", "noise_stage"])
def test_contributions_add_up_to_the_total(runs, name):
    run = runs[name]
    np.testing.assert_allclose(sum(run["parts"].values()), run["total"], rtol=0.01)


def test_stage_devices_and_groups(runs):
    parts = runs["noise_stage"]["parts"]
    fingers = [f"xm1_f{index}.nsg13_lv_nmos" for index in range(1, 5)]
    assert set(parts) == {"rsrc", "rd", "xld.rq", "xm1_dl.nsg13_lv_nmos", "xm1_dr.nsg13_lv_nmos", *fingers}
    groups = noise.group(parts, {"M1": "xm1_f", "dummies": "xm1_d", "LD": ("xld.",)})
    assert list(groups) == ["M1", "dummies", "LD", "rd", "rsrc"]
    np.testing.assert_allclose(groups["M1"], sum(parts[finger] for finger in fingers), rtol=1e-12)
    np.testing.assert_allclose(sum(groups.values()), runs["noise_stage"]["total"], rtol=0.01)
    assert np.all(groups["M1"] > 0)


def test_group_refuses_overlaps_and_empty_groups():
    parts = {"xm1_f1.n": np.ones(2), "xm10_f1.n": np.ones(2), "rsrc": np.ones(2)}
    with pytest.raises(ValueError):
        noise.group(parts, {"M1": "xm1", "M10": "xm10"})
    with pytest.raises(ValueError):
        noise.group(parts, {"M1": "xm1_", "M2": "xm2_"})
    with pytest.raises(ValueError):
        noise.group(parts, {"rsrc": "xm1_"})
    with pytest.raises(ValueError):
        noise.group(parts, {"M1": ""})
    with pytest.raises(ValueError):
        noise.group({"a": np.ones(2), "b": np.ones(3)}, {"A": "a"})
    with pytest.raises(ValueError):
        noise.group({"a": np.array([1.0, math.nan])}, {"A": "a"})
    with pytest.raises(ValueError):
        noise.group({}, {"A": "a"})


def test_nf_db_by_hand():
    np.testing.assert_allclose(noise.nf_db([2e-18, 4e-18], [1e-18, 1e-18]), [10 * math.log10(2), 10 * math.log10(4)])
    np.testing.assert_allclose(noise.nf_db([1e-18], [1e-18]), [0.0], atol=1e-12)


def test_nf_db_limit_on_a_total_below_the_source():
    assert noise.nf_db([1e-18 * (1 - 0.5e-6)], [1e-18])[0] < 0
    with pytest.raises(ValueError):
        noise.nf_db([1e-18 * (1 - 2e-6)], [1e-18])
    with pytest.raises(ValueError):
        noise.nf_db([1e-18, 4e-18], [4e-18, 1e-18])


@pytest.mark.parametrize("total, source", [
    ([-1e-18], [1e-18]),
    ([1e-18], [0.0]),
    ([1e-18], [-1e-18]),
    ([math.nan], [1e-18]),
    ([1e-18], [math.inf]),
    ([1e-18, 1e-18], [1e-18]),
    ([], []),
    ([[1e-18]], [[1e-18]]),
    (["x"], [1e-18]),
    ([1e-18 + 1e-19j], [1e-18]),
])
def test_nf_db_refuses_garbled_input(total, source):
    with pytest.raises(ValueError):
        noise.nf_db(total, source)


def test_nf_noiseless_by_hand():
    # amplifier noise equal to the source's own at the output: F = 2
    gain = np.array([2.0, 3j])
    np.testing.assert_allclose(noise.nf_noiseless_db(source_psd(gain), gain), 10 * math.log10(2))
    np.testing.assert_allclose(noise.nf_noiseless_db([0.0], [5.0]), [0.0])


@pytest.mark.parametrize("amplifier, gain, ohms", [
    ([-1e-18], [1.0], 50.0),
    ([1e-18], [0.0], 50.0),
    ([math.nan], [1.0], 50.0),
    ([1e-18], [complex(1.0, math.inf)], 50.0),
    ([1e-18, 1e-18], [1.0], 50.0),
    ([1e-18], [1.0], 0.0),
    ([1e-18], [1.0], math.nan),
])
def test_nf_noiseless_refuses_garbled_input(amplifier, gain, ohms):
    with pytest.raises(ValueError):
        noise.nf_noiseless_db(amplifier, gain, ohms)


def test_source_lines():
    assert noise.source_line("rsrc", "s", "in") == "rsrc s in 50 temp=-10.15"
    assert noise.noiseless_source_line("Rsrc", "s", "in", 75.0) == "Rsrc s in 75 noisy=0"
    for name, ohms in (("src", 50.0), ("", 50.0), ("r src", 50.0), ("rsrc", 0.0), ("rsrc", -50.0), ("rsrc", math.inf)):
        with pytest.raises(ValueError):
            noise.source_line(name, "s", "in", ohms)
        with pytest.raises(ValueError):
            noise.noiseless_source_line(name, "s", "in", ohms)


@pytest.mark.parametrize("output, source, start, stop, points, scale", [
    ("out", "vs", 1e9, 1e10, 10, "dec"),
    ("i(vdd)", "vs", 1e9, 1e10, 10, "dec"),
    ("v(out)", "", 1e9, 1e10, 10, "dec"),
    ("v(out)", "vs", 0.0, 1e10, 10, "dec"),
    ("v(out)", "vs", 1e10, 1e9, 10, "dec"),
    ("v(out)", "vs", 1e9, 1e10, 10, "log"),
    ("v(out)", "vs", 1e9, 1e10, 2.5, "dec"),
    ("v(out)", "vs", 1e9, 1e10, 1, "lin"),
    ("v(out)", "vs", 1e9, 1.25e9, 10, "dec"),
])
def test_analysis_refuses_bad_sweeps(output, source, start, stop, points, scale):
    with pytest.raises(ValueError):
        noise.analysis(output, source, start, stop, points, scale)


def test_analysis_lines():
    lines = noise.analysis("v(out,ref)", "vs", 1e9, 1.26e9, 10)
    assert "noise v(out,ref) vs dec 10 1000000000 1260000000 1" in lines
    assert lines[-1] == f"wrdata {noise.TABLE} all"


HEADER = " frequency frequency inoise_spectrum onoise_r1 onoise_r1_thermal onoise_spectrum\n"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + " 1e9 1e9 1e-9 3e-10 3e-10 garbled\n",
    HEADER + " 1e9 1e9 1e-9 3e-10 3e-10\n",
    HEADER + " 1e9 1e9 1e-9 3e-10 3e-10 4e-10\n",
    " frequency frequency inoise_spectrum onoise_r1 onoise_r1_thermal\n 1e9 1e9 1e-9 3e-10 3e-10\n",
    " frequency onoise_r1 onoise_spectrum onoise_spectrum\n 1e9 3e-10 3e-10 3e-10\n",
    " frequency onoise_n.x1.m onoise_r.x1.m onoise_spectrum\n 1e9 3e-10 4e-10 5e-10\n",
])
def test_read_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / noise.TABLE
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        noise.read(path)


def test_read_names_devices_by_their_path(tmp_path):
    path = tmp_path / noise.TABLE
    path.write_text(
        " frequency frequency onoise_n.xm1_f1.nsg13_lv_nmos onoise_n.xm1_f1.nsg13_lv_nmos_flicker"
        " onoise_n.xm1_f1.nsg13_lv_nmos_flicker onoise_r.x1.r1 onoise_r.x1.r1_thermal onoise_rsrc onoise_spectrum\n"
        " 1e9 1e9 3e-10 1e-10 1e-10 4e-10 4e-10 0 5e-10\n"
    )
    frequencies, total, parts = noise.read(path)
    assert list(parts) == ["xm1_f1.nsg13_lv_nmos", "x1.r1", "rsrc"]
    np.testing.assert_allclose(parts["x1.r1"], [16e-20])
    np.testing.assert_allclose(total, [25e-20])
    np.testing.assert_allclose(frequencies, [1e9])


def test_read_refuses_a_missing_table(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.contributors(tmp_path / "absent.txt")
