import dataclasses
import math

import numpy as np
import pytest

from sizing import bias, lna, servo, sizes, spice, startup
from sizing.device import Crossing

DESIGN = bias.BiasDesign()
VDD = 0.65


def rails(**changes):
    values = {"g1": 0.46, "g2": 0.18, "b1": 0.31, "b2": 0.35, "mid": 0.41}
    values.update(changes)
    return values


def test_a_gate_above_the_rail_is_flagged_and_one_just_inside_passes():
    assert bias.check_rails(rails(g1=VDD + 0.01), VDD)
    assert bias.check_rails(rails(g1=VDD - 0.051), VDD) == []
    assert bias.check_rails(rails(g2=VDD + 0.01), VDD)
    assert bias.check_rails(rails(g2=VDD - 0.051), VDD) == []


def test_a_gate_near_ground_and_a_body_off_the_rails_are_flagged():
    assert bias.check_rails(rails(g2=0.049), VDD)
    assert bias.check_rails(rails(g2=0.051), VDD) == []
    assert bias.check_rails(rails(b2=-0.01), VDD)
    assert bias.check_rails(rails(b1=VDD + 0.01), VDD)
    assert bias.check_rails(rails(mid=VDD + 0.01), VDD)
    assert bias.check_rails(rails(b1=VDD), VDD) == []


def test_a_missing_or_garbled_value_fails():
    values = rails()
    del values["b2"]
    with pytest.raises(ValueError):
        bias.check_rails(values, VDD)
    with pytest.raises(ValueError):
        bias.check_rails(rails(g1=float("nan")), VDD)
    with pytest.raises(ValueError):
        bias.check_rails(rails(mid=None), VDD)
    with pytest.raises(ValueError):
        bias.check_rails(rails(), float("inf"))


def test_netlist_pieces():
    text = bias.subckt(DESIGN)
    assert text.startswith(".subckt lna_bias vdd vss ibias d1 mid g1 g2 vb1 vb2\n")
    assert text.rstrip().endswith(".ends lna_bias")
    assert " rppd " in text and " rhigh " in text
    assert len(bias.feeds(DESIGN)) == 2
    assert bias.mirror()[0].startswith("Ireference")
    with pytest.raises(ValueError):
        bias.subckt(DESIGN, probe=("servo", "nokit"))
    with pytest.raises(ValueError):
        dataclasses.replace(DESIGN, replica_ratio=30).replica_fingers


def loop_of(frequency, gain, poles):
    response = gain * np.ones(frequency.size, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def test_margins_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    loop = loop_of(frequency, 1000.0, (1e3, 10e6))
    gain, unity, margin = servo.margins(frequency, loop)
    assert gain == pytest.approx(60.0, abs=0.01)
    # unity near 1 MHz, 90 degrees less the second pole's 5.7
    assert unity == pytest.approx(0.995e6, rel=0.01)
    assert margin == pytest.approx(84.3, abs=0.3)


def test_margins_refuse_a_loop_they_cannot_read():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(ValueError):
        servo.margins(frequency, -loop_of(frequency, 1000.0, (1e3,)))
    with pytest.raises(ValueError):
        servo.margins(frequency, loop_of(frequency, 0.5, (1e3,)))
    with pytest.raises(ValueError):
        servo.margins(frequency, 1000.0 * np.ones(frequency.size))
    with pytest.raises(ValueError):
        servo.margins(frequency[::-1], loop_of(frequency, 1000.0, (1e3,)))
    loop = loop_of(frequency, 1000.0, (1e3,))
    loop[5] = np.nan
    with pytest.raises(ValueError):
        servo.margins(frequency, loop)


def test_middlebrook_combination_takes_out_the_loading():
    # driver of gain 40 behind 10 kOhm into a 1 kOhm load
    gain, source, load = 40.0, 10e3, 1e3
    voltage = gain + source / load
    current = (gain + 1) * load / source
    assert servo.combine(voltage, current) == pytest.approx(gain * load / (source + load))


def test_settling_time():
    time = np.linspace(0, 10, 1001)
    signal = 1 - np.exp(-time)
    # within 1% of the last sample once exp(-t) < 0.01
    assert servo.settling_time(time, signal) == pytest.approx(-math.log(0.01 + math.exp(-10)), abs=0.02)
    assert servo.settling_time(time, signal, final=2.0) == math.inf
    signal[3] = np.nan
    with pytest.raises(ValueError):
        servo.settling_time(time, signal)
    with pytest.raises(ValueError):
        servo.settling_time(time[:5], signal)


def test_a_missing_loop_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        servo.read_loop(tmp_path)
    (tmp_path / "startup.txt").write_text("time vmid\n0 0\n1 0.3\n")
    with pytest.raises(spice.SpiceError):
        servo.read_startup(tmp_path)


# the target of the range case, 10 mV below the servo amplifier's input range
OUTSIDE = servo.SERVO_LOW - 0.01


@pytest.fixture(scope="module")
def runs():
    folder = servo.RUNS / "tests"
    outside = dataclasses.replace(DESIGN, mid_fraction=OUTSIDE / servo.BY_NAME["ss0"].vdd)
    jobs = [
        servo.op_job(DESIGN, servo.BY_NAME["tt27"], folder / "op"),
        servo.op_job(DESIGN, servo.BY_NAME["ss0"], folder / "op"),
        servo.op_job(outside, servo.BY_NAME["ss0"], folder / "outside"),
        servo.startup_job(DESIGN, servo.BY_NAME["ss0"], folder),
    ]
    texts = spice.run_all(jobs)
    return {
        "tt27": servo.read_op(texts[0]),
        "ss0": servo.read_op(texts[1]),
        "outside": (outside, servo.read_op(texts[2])),
        "startup": servo.read_startup(jobs[3][0]),
    }


def test_m1_current_within_five_percent_at_tt(runs):
    assert runs["tt27"]["id1"] == pytest.approx(DESIGN.current, rel=servo.CURRENT_TOLERANCE)


def test_tt_meets_every_op_target(runs):
    assert servo.problems(DESIGN, servo.BY_NAME["tt27"], runs["tt27"]) == []


def test_startup_at_ss_0c_reaches_its_operating_point(runs):
    wave = runs["startup"]
    point = runs["ss0"]
    assert wave["time"][-1] == pytest.approx(servo.STARTUP_S)
    for column, name in (("vmid", "mid"), ("id1", "id1"), ("vg1", "g1"), ("vg2", "g2"), ("vb1", "b1"), ("vb2", "b2")):
        assert wave[column][-1] == pytest.approx(point[name], rel=0.01)
        settled = servo.settling_time(wave["time"], wave[column])
        assert settled < servo.STARTUP_S / 2


def test_a_target_outside_the_servo_range_is_flagged(runs):
    design, values = runs["outside"]
    flags = servo.servo_flags(values, design, servo.BY_NAME["ss0"].vdd)
    assert any(flag.startswith("servo input target") for flag in flags)
    assert servo.servo_flags(runs["tt27"], DESIGN, VDD) == []


def test_servo_flags_refuse_a_garbled_value(runs):
    values = dict(runs["tt27"], midf=float("nan"))
    with pytest.raises(ValueError):
        servo.servo_flags(values, DESIGN, VDD)


# start-up path

# the chosen design has no start-up path; this is the one the study tries
PATH = dataclasses.replace(DESIGN, start_units=1)

def path_lines(design):
    return [line for line in bias.subckt(design).splitlines() if line.startswith("Xmstart")]


def by_name(lines, name):
    return [line.split() for line in lines if line.split()[0].rsplit("_", 1)[0] == f"X{name}"]


def test_the_start_path_devices_have_their_sizes():
    lines = path_lines(PATH)
    assert len(by_name(lines, "mstart_pull")) == PATH.start_units
    assert by_name(lines, "mstart_pull")[0][1:6] == ["start_on", "pbias", "vdd", "vb2", "sg13_lv_pmos"]
    width, length, fingers = PATH.start_sense
    sense = by_name(lines, "mstart_sense")
    assert len(sense) == fingers
    assert all(fields[1:6] == ["start_on", "midf", "vss", "vss", "sg13_lv_nmos"] for fields in sense)
    assert all(f"w={width:g}u" in fields and f"l={length:g}u" in fields for fields in sense)
    width, length, fingers = PATH.start_kick
    kick = by_name(lines, "mstart_kick") + by_name(lines, "mstart_stack")
    assert [fields[1:4] for fields in kick] == [["vb2", "start_on", "start_stack"], ["start_stack", "start_on", "start_tail"]]
    assert all(f"w={width:g}u" in fields and f"l={length:g}u" in fields for fields in kick)
    sink = by_name(lines, "mstart_sink") + by_name(lines, "mstart_sink_c")
    assert [fields[2] for fields in sink] == ["ibias", "ibias"] and sink[1][1] == "start_tail"


def test_without_units_the_start_path_is_left_out():
    assert path_lines(dataclasses.replace(DESIGN, start_units=0)) == []
    assert "start_on" not in bias.subckt(dataclasses.replace(DESIGN, start_units=0))


def test_a_garbled_start_path_size_fails():
    with pytest.raises(ValueError):
        bias.subckt(dataclasses.replace(PATH, start_sense=(4.0, 0.5)))
    with pytest.raises(ValueError):
        bias.subckt(dataclasses.replace(PATH, start_kick=(2.0, 4.0, 0)))


# the pull-up runs in the normal state; the kick adds to the well drive only while it is on
STANDING_MAX = 1e-3


def start_currents(design):
    """Standing current of the start path and the largest current of M2's well with its kick on, from the netlist."""
    lines = path_lines(design)
    pull = len(by_name(lines, "mstart_pull"))
    kick = len(by_name(lines, "mstart_sink"))
    if not pull or not kick:
        raise ValueError("the subcircuit has no start path")
    return pull * design.unit_current, design.drive_limit + kick * design.unit_current


def test_the_start_path_current_is_within_its_limits():
    standing, well = start_currents(PATH)
    assert standing <= STANDING_MAX * DESIGN.current
    assert well <= servo.BODY_CURRENT_MAX


def test_a_start_path_just_past_either_limit_is_caught():
    at_limit = dataclasses.replace(DESIGN, start_units=2)
    past = dataclasses.replace(DESIGN, start_units=3)
    assert start_currents(at_limit)[1] <= servo.BODY_CURRENT_MAX
    assert start_currents(past)[1] > servo.BODY_CURRENT_MAX
    assert start_currents(past)[0] > STANDING_MAX * DESIGN.current
    with pytest.raises(ValueError):
        start_currents(dataclasses.replace(DESIGN, start_units=0))


COLD = Crossing("ss_0_585", "ss", 0, 0.585, "wcs", "wcs", "ss")
HOLD_S = 1e-3


def held_deck(bench, values):
    """The bench from op guesses at the given net values, then held for HOLD_S."""
    lines = startup.netlist(bench)
    index = lines.index(startup.supply_line(bench))
    lines[index:index] = startup.nodeset_lines(values)
    lines += [".control", "set num_threads=1", f"tran 1u {HOLD_S:g}", "let current = i(v.xdut.vm1)", "let midpoint = v(ld1_b)",
              "let im1 = current[length(current) - 1]", "let mid = midpoint[length(midpoint) - 1]", "print im1 mid", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def from_low():
    """The search bench at ss, 0 C, 0.585 V started without the path, where it comes up low, then held with and without it."""
    design = sizes.read()
    folder = servo.RUNS / "tests" / "start_path"
    bench = lna.Bench(design, COLD, bias="circuit", noise=False, full=False)
    deck, watched = startup.startup_deck(bench)
    spice.run(folder / "startup", deck, ("startup.txt",))
    wave = startup.read_startup(folder / "startup", watched)
    low = {name: float(wave[name][-1]) for name in watched}
    without = held_deck(bench, low)
    bench = lna.Bench(design.replace(start_units=1), COLD, bias="circuit", noise=False, full=False)
    texts = spice.run_all([(folder / "without", without, ()), (folder / "with", held_deck(bench, low), ())])
    ends = [spice.printed(text, ("im1", "mid")) for text in texts]
    return design, float(wave["im1"][-1]), ends[0], ends[1]


@pytest.mark.xfail(strict=True, reason="listed as miss:case:bias_start_path: the search bench stays low with the path")
def test_the_search_bench_started_low_ends_high_with_the_start_path(from_low):
    design, started, without, found = from_low
    assert started < 0.8 * design.current
    assert without["im1"] < 0.8 * design.current
    assert found["im1"] == pytest.approx(design.current, rel=servo.CURRENT_TOLERANCE)
    assert found["mid"] > servo.SERVO_LOW
