from pathlib import Path

import numpy as np
import pytest

from sizing import lna, schematic, sizes, spice, startup
from sizing.device import Crossing

DESIGN = schematic.Design(current=1e-3)
SLOW = Crossing("ss_0_585", "ss", 0, 0.585, "wcs", "wcs", "ss")
LIMIT = startup.CURRENT_TOLERANCE * DESIGN.current


def samples(current=1e-3, **nets):
    count = startup.SAMPLES
    found = {"im1": np.full(count, current)}
    for name in startup.RAMP_NETS:
        found[name] = np.full(count, 0.3)
    for name, values in nets.items():
        found[name] = np.asarray(values, dtype=float)
    return found


def bumped(name, index, amount, base):
    values = np.array(samples()[name]) if base is None else np.array(base)
    values[index] += amount
    return values


# up and down comparison

def test_a_current_gap_just_past_the_tolerance_is_a_second_state():
    down = samples(im1=bumped("im1", 3, LIMIT * 1.001, None))
    found = startup.compare(samples(), down, LIMIT)
    assert found["exceeded"]
    assert found["current"][1] == 3


def test_a_current_gap_just_inside_the_tolerance_is_not():
    down = samples(im1=bumped("im1", 3, LIMIT * 0.999, None))
    assert not startup.compare(samples(), down, LIMIT)["exceeded"]


def test_a_node_gap_just_past_and_just_inside_the_tolerance():
    past = samples(g2=bumped("g2", 0, startup.NODE_TOLERANCE + 1e-6, None))
    inside = samples(g2=bumped("g2", 0, startup.NODE_TOLERANCE - 1e-6, None))
    assert startup.compare(samples(), past, LIMIT)["exceeded"]
    assert not startup.compare(samples(), inside, LIMIT)["exceeded"]


def test_the_largest_node_gap_is_taken_in_either_order():
    small = bumped("g1", 2, 0.005, None)
    large = bumped("b2", 7, 0.007, None)
    first = startup.compare(samples(), samples(g1=small, b2=large), LIMIT)
    assert first["node"][:2] == (pytest.approx(0.007), "b2") and first["node"][2] == 7
    small = bumped("b2", 7, 0.005, None)
    large = bumped("g1", 2, 0.007, None)
    second = startup.compare(samples(), samples(g1=large, b2=small), LIMIT)
    assert second["node"][:2] == (pytest.approx(0.007), "g1") and second["node"][2] == 2


def test_the_largest_current_gap_is_taken_in_either_order():
    base = samples()["im1"]
    one = bumped("im1", 12, 4e-6, bumped("im1", 4, 2e-6, base))
    other = bumped("im1", 12, 2e-6, bumped("im1", 4, 4e-6, base))
    assert startup.compare(samples(), samples(im1=one), LIMIT)["current"] == (pytest.approx(4e-6), 12)
    assert startup.compare(samples(), samples(im1=other), LIMIT)["current"] == (pytest.approx(4e-6), 4)


def test_a_gap_below_the_reference_counts_like_one_above():
    down = samples(mid=bumped("mid", 5, -0.011, None))
    found = startup.compare(samples(), down, LIMIT)
    assert found["exceeded"] and found["node"][1] == "mid"


def test_the_worse_comparison_is_taken_in_either_order():
    within = startup.compare(samples(), samples(im1=bumped("im1", 1, 3e-6, None)), LIMIT)
    larger = startup.compare(samples(), samples(im1=bumped("im1", 1, 6e-6, None)), LIMIT)
    past = startup.compare(samples(), samples(g1=bumped("g1", 1, 0.02, None)), LIMIT)
    assert startup.worse(within, larger) is larger and startup.worse(larger, within) is larger
    assert startup.worse(larger, past) is past and startup.worse(past, larger) is past


def test_missing_or_broken_samples_fail():
    broken = samples()
    del broken["b1"]
    with pytest.raises(ValueError):
        startup.compare(samples(), broken, LIMIT)
    with pytest.raises(ValueError):
        startup.compare(samples(), samples(g1=bumped("g1", 0, np.nan, None)), LIMIT)
    with pytest.raises(ValueError):
        startup.compare(samples(), samples(g1=np.zeros(startup.SAMPLES - 1)), LIMIT)


# transient outputs

def ramp_file(folder, ramp_s=1e-3, vdd=0.585, columns=startup.RAMP_COLUMNS, stop=None, cell=None):
    hold, end = startup.ramp_times(ramp_s)
    stop = end if stop is None else stop
    time = np.union1d(np.linspace(0, stop, 501), [corner for corner in (ramp_s, ramp_s + hold) if corner < stop])
    supply = np.interp(time, [0, ramp_s, ramp_s + hold, end], [0, vdd, vdd, 0])
    rows = [" ".join(columns)]
    for index, (when, volts) in enumerate(zip(time, supply)):
        values = [f"{when:.9e}", f"{volts:.9e}", "1e-3", *["0.3"] * (len(columns) - 3)]
        if cell is not None and index == 10:
            values[3] = cell
        rows.append(" ".join(values))
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    (path / "ramp.txt").write_text("\n".join(rows) + "\n")
    return path


def test_a_whole_ramp_output_is_read_at_the_window(tmp_path):
    found = startup.read_ramp(ramp_file(tmp_path), 0.585, 1e-3)
    assert set(found) == {"up", "down"}
    assert found["up"]["im1"] == pytest.approx(np.full(startup.SAMPLES, 1e-3))


def test_a_missing_ramp_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(tmp_path, 0.585, 1e-3)


def test_a_garbled_ramp_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(ramp_file(tmp_path / "text", cell="1.2.3"), 0.585, 1e-3)
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(ramp_file(tmp_path / "nan", cell="nan"), 0.585, 1e-3)
    renamed = ("time", "supply", "im1", "g1", "g2", "mid", "b1", "vb2")
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(ramp_file(tmp_path / "columns", columns=renamed), 0.585, 1e-3)


def test_a_cut_short_ramp_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(ramp_file(tmp_path, stop=1.5e-3), 0.585, 1e-3)


def test_a_ramp_at_another_supply_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.read_ramp(ramp_file(tmp_path, vdd=0.65), 0.585, 1e-3)


def startup_file(folder, watched, stop=startup.STARTUP_S, drop=None):
    time = np.linspace(startup.STARTUP_S - startup.SETTLE_WINDOW_S, stop, 50)
    names = ["time", "im1", "idd", *(f"v({name})" for name in watched)]
    if drop:
        names.remove(drop)
    rows = [" ".join(names)]
    rows += [" ".join([f"{when:.9e}"] + ["0.25"] * (len(names) - 1)) for when in time]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "startup.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_a_start_up_output_is_read_and_its_drift_taken(tmp_path):
    wave = startup.read_startup(startup_file(tmp_path, ["xdut.g1", "lg2_b"]), ["xdut.g1", "lg2_b"])
    assert wave["lg2_b"][-1] == 0.25
    wave["lg2_b"] = wave["lg2_b"] + np.linspace(0, 2 * startup.SETTLE_VOLTS, wave["time"].size)
    found = startup.drift(wave, DESIGN.current)
    assert found["net"] == "lg2_b" and not found["settled"]


def test_a_missing_or_short_start_up_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.read_startup(tmp_path / "none", ["xdut.g1"])
    with pytest.raises(spice.SpiceError):
        startup.read_startup(startup_file(tmp_path / "short", ["xdut.g1"], stop=250e-6), ["xdut.g1"])
    with pytest.raises(spice.SpiceError):
        startup.read_startup(startup_file(tmp_path / "lost", ["xdut.g1", "lg2_b"], drop="v(lg2_b)"), ["xdut.g1", "lg2_b"])


# the bench decks

def bench(**changes):
    return lna.Bench(DESIGN, SLOW, bias="circuit", noise=False, **changes)


def test_the_ramp_deck_brings_ibias_after_vdd():
    deck = startup.ramp_deck(bench(), 1e-3)
    assert "vdd vdd 0 pwl(0 0 0.001 0.585 0.0012 0.585 0.0022 0)" in deck.splitlines()
    assert "Ireference mirror_gate 0 pwl(0 0 0.0001 0 0.0002 10u 0.002 10u 0.0021 0)" in deck.splitlines()
    assert "vdd vdd 0 0.585" not in deck and "dc 10u" not in deck


def test_the_start_up_deck_drops_the_op_guesses_and_watches_the_bias_nets():
    deck, watched = startup.startup_deck(bench(solved=(("g1", 0.4), ("b1", 0.3), ("g2", 0.1), ("b2", 0.3))))
    assert ".nodeset" not in deck
    assert "Ireference mirror_gate 0 pwl(0 0 1e-05 0 2e-05 10u)" in deck.splitlines()
    for name in ("xdut.g1", "lg2_b", "xdut.vb1", "xdut.b2", "xdut.xbias.xr", "xdut.xbias.o2", "mirror_gate"):
        assert name in watched
    assert not any(name.startswith("lna_cgcs") for name in watched)
    lines = deck.splitlines()
    assert lines.index(".options klu") < lines.index(".control")


def test_only_the_start_up_transient_is_solved_with_klu():
    solved = bench(solved=(("g1", 0.4), ("b1", 0.3), ("g2", 0.1), ("b2", 0.3)))
    assert ".options klu" not in startup.resolve_deck(solved, {"n0": 0.1}).splitlines()
    assert ".options klu" not in startup.ramp_deck(solved, startup.RAMP_S).splitlines()


def test_the_re_solve_deck_holds_only_the_start_up_guesses():
    deck = startup.resolve_deck(bench(solved=(("g1", 0.4), ("b1", 0.3), ("g2", 0.1), ("b2", 0.3))),
                                {f"n{index}": 0.1 * index for index in range(8)})
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".nodeset"))
    assert lines[first] == ".nodeset " + " ".join(f"v(n{index})={0.1 * index:.6f}" for index in range(6))
    assert lines[first + 1] == "+ v(n6)=0.600000 v(n7)=0.700000"
    assert lines[first + 2] == "vdd vdd 0 0.585"
    assert sum(line.startswith(".nodeset") for line in lines) == 1


def test_an_ideal_bias_bench_is_refused():
    with pytest.raises(ValueError):
        startup.startup_deck(lna.Bench(DESIGN, SLOW, bias="ideal", solved=(("g1", 0.4), ("b1", 0.3), ("g2", 0.1), ("b2", 0.3))))


def test_the_net_list_skips_ports_and_the_title():
    lines = ["lna_cgcs title", ".subckt lna_bias vdd vss g1", "Xr vdd inner vss rhigh w=1u", ".ends lna_bias",
             ".subckt lna_cgcs vdd vss", "Xbias vdd vss gate lna_bias", "vm1 a vss 0", ".ends lna_cgcs",
             "Xdut vdd 0 lna_cgcs", "vdd vdd 0 0.585"]
    assert startup.nets(lines) == ["xdut.xbias.inner", "xdut.gate", "xdut.a", "vdd"]
    with pytest.raises(ValueError):
        startup.nets(lines[:1] + lines[4:])


# an op that is not resolved

OP = {"g1": 0.5, "g2": 0.1, "b1": 0.3, "b2": 0.3, "vb1": 0.3, "vb2": 0.3, "s1": 0.02, "d1": 0.3, "mid": 0.33,
      "d2": 0.42, "im1": 1e-3}
END = dict({net: OP[name] for name, net in startup.OP_NETS.items()}, im1=1e-3)
SETTLED = {"run": Path("build/sizing/startup/x/startup"), "end": END, "nets": list(startup.OP_NETS.values()),
           "drift": {"net": "xdut.g1", "volts": 0.0, "amps": 0.0, "settled": True}}
FIRST = {"run": Path("build/sizing/lna/x"), "error": "no convergence in op"}


def again(**changes):
    return dict({"run": Path("build/sizing/startup/x/resolved"), "op": dict(OP), "rail_faults": []}, **changes)


def test_a_clean_re_solve_is_resolved():
    found = startup.judge(bench(), FIRST, SETTLED, again())
    assert found["resolved"] and found["why"] == [] and found["first"] is FIRST


def test_a_re_solve_off_the_rails_is_unresolved_and_a_failure():
    found = startup.judge(bench(), FIRST, SETTLED, again(rail_faults=["vb1 at -0.6900 V is outside the rails"]))
    assert not found["resolved"] and startup.unresolved(found)
    assert found["why"] == ["vb1 at -0.6900 V is outside the rails"]


def test_a_failed_re_solve_or_start_up_is_unresolved():
    failed = startup.judge(bench(), FIRST, SETTLED, {"run": Path("r"), "error": "timestep too small"})
    assert startup.unresolved(failed) and "timestep too small" in failed["why"][0]
    lost = startup.judge(bench(), FIRST, {"run": Path("s"), "error": "ngspice wrote no startup.txt"}, None)
    assert startup.unresolved(lost) and "startup.txt" in lost["why"][0]


def test_an_unsettled_start_up_or_a_far_op_is_unresolved():
    moving = dict(SETTLED, drift={"net": "xdut.vb1", "volts": 0.002, "amps": 0.0, "settled": False})
    assert startup.unresolved(startup.judge(bench(), FIRST, moving, again()))
    far = again(op=dict(OP, im1=1e-3 + 1.001 * LIMIT))
    assert startup.unresolved(startup.judge(bench(), FIRST, SETTLED, far))
    near = again(op=dict(OP, mid=OP["mid"] + 0.999 * startup.NODE_TOLERANCE))
    assert not startup.unresolved(startup.judge(bench(), FIRST, SETTLED, near))


def test_an_unresolved_op_stays_in_the_section_as_a_failure():
    good = startup.judge(bench(), FIRST, SETTLED, again())
    bad = startup.judge(bench(seed=60), {"run": Path("build/sizing/lna/y"), "op": OP, "rail_faults": ["b1 low"]},
                        SETTLED, again(rail_faults=["b1 at -0.6900 V is outside the rails"]))
    text = "\n".join(startup.section([], [good, bad]))
    rows = [line for line in text.splitlines() if line.startswith("| ss")]
    assert len(rows) == 2
    assert rows[0].split(" | ")[4] == "yes"
    assert "seed 60" in rows[1] and "b1 low" in rows[1] and "**no**" in rows[1]


def test_needed_takes_failed_and_off_rail_results():
    assert startup.needed(FIRST)
    assert startup.needed({"run": Path("x"), "op": OP, "rail_faults": ["g1 high"]})
    assert not startup.needed({"run": Path("x"), "op": OP, "rail_faults": []})


def test_a_ramp_that_did_not_run_or_drifts_with_rate_is_a_failure():
    assert startup.ramp_failed({"crossing": SLOW, "runs": {}, "error": "no ramp.txt"})
    assert startup.ramp_failed({"crossing": SLOW, "quasi_static": False, "second_state": False})
    assert startup.ramp_failed({"crossing": SLOW, "quasi_static": True, "second_state": True})
    assert not startup.ramp_failed({"crossing": SLOW, "quasi_static": True, "second_state": False})


def test_the_span_runs_from_the_first_to_the_last_point_past_a_limit():
    down = samples(im1=bumped("im1", 4, 2 * LIMIT, None), g2=bumped("g2", 9, 0.02, None))
    found = startup.compare(samples(), down, LIMIT)
    assert found["span"] == (4, 9)
    assert startup.compare(samples(), samples(), LIMIT)["span"] is None


# ngspice runs of the chosen design on the search bench, whose fingers are lumped

FAST = Crossing("ff_85_715", "ff", 85, 0.715, "bcs", "bcs", "ff")
LOW = Crossing("ss_0_540", "ss", 0, 0.54, "wcs", "wcs")
# the low state that the slow ramp at ss, 0 C, 0.585 V holds at 0.54 V
LOW_STATE = ".nodeset v(xdut.g1)=0.5385 v(lg2_b)=0 v(ld1_b)=0.065 v(xdut.vb1)=0.517 v(xdut.b1)=0.517 v(xdut.vb2)=0.278 v(xdut.b2)=0.278"


@pytest.mark.xfail(strict=True, reason="listed as miss:case:startup_search_bench: the start-up transient runs past 300 s")
def test_a_failed_op_is_solved_again_from_the_start_up(tmp_path):
    bench = lna.Bench(sizes.read(), FAST, bias="circuit", noise=False, full=False)
    first = {"run": tmp_path / "given", "error": "no convergence in op"}
    found = startup.resolve(bench, tmp_path, first)
    assert found["resolved"], found["why"]
    assert found["first"] is first and found["rail_faults"] == []
    assert found["op"]["im1"] == pytest.approx(found["startup"]["end"]["im1"], abs=LIMIT)


def test_an_op_pushed_off_the_rails_that_stays_off_is_unresolved(tmp_path, monkeypatch):
    monkeypatch.setattr(lna, "nodesets", lambda bench: [LOW_STATE])
    bench = lna.Bench(sizes.read(), LOW, bias="circuit", noise=False, full=False)
    found = startup.resolve(bench, tmp_path)
    assert found["first"]["rail_faults"]
    assert startup.unresolved(found) and found["why"]
    assert ".nodeset v(xdut.g1)=0.5385" not in (tmp_path / bench.key / "resolved" / "deck.sp").read_text()


def test_a_continued_instance_line_stops_the_net_list():
    with pytest.raises(ValueError):
        startup.nets(["title", "Xr a", "+ b vss rhigh"])


def test_a_mask_leaves_its_points_out_and_an_empty_one_fails():
    down = samples(im1=bumped("im1", 4, 2 * LIMIT, None), g2=bumped("g2", 9, 0.005, None))
    keep = np.ones(startup.SAMPLES, dtype=bool)
    keep[4] = False
    found = startup.compare(samples(), down, LIMIT, keep=keep)
    assert not found["exceeded"] and found["node"][1:] == ("g2", 9) and found["current"][0] == 0
    with pytest.raises(ValueError):
        startup.compare(samples(), down, LIMIT, keep=np.zeros(startup.SAMPLES, dtype=bool))
