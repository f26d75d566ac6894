import math

import numpy as np
import pytest

from sizing import lna, replica, schematic, spice
from sizing.device import Crossing

COLD = Crossing("ss_fastpassives_0_585", "ss", 0, 0.585, "bcs", "bcs", "ss_fastpassives")
FAST = Crossing("ff_0_715", "ff", 0, 0.715, "bcs", "bcs", "ff")


def point(offset, error, crossing=COLD, loop=0.0, failed=False, **figures):
    if failed:
        return {"crossing": crossing, "gate_loop": loop, "offset": offset, "failed": True}
    values = {"s11": -10.0, "mu": 1.05, "idd": 1.0, "ibody": 1e-9, "rail_margin": 0.01, "rail_faults": []}
    values.update(figures)
    return {"crossing": crossing, "gate_loop": loop, "offset": offset, "failed": False, "error": error, "im1": 1e-3 * (1 + error), **values}


def grid(zero, plus, minus, crossing=COLD, loop=0.0):
    """Points at 0 and at +-2 mV; each argument is a dict of figures or None for a failed op."""
    points = []
    for offset, error, figures in ((0.0, -0.05, zero), (2e-3, -0.02, plus), (-2e-3, -0.08, minus)):
        if figures is None:
            points.append(point(offset, error, crossing, loop, failed=True))
        else:
            points.append(point(offset, error, crossing, loop, **figures))
    return points


def found(points, row, side):
    return replica.breaks(points)[COLD, 0.0][row][side]


# break interpolation

def test_s11_just_past_its_limit_breaks_halfway():
    entry = found(grid({"s11": -8.01}, {"s11": -7.99}, {}), "s11", "plus")
    assert not entry.at_zero and not entry.bound
    assert entry.error == pytest.approx(0.015)


def test_s11_just_inside_its_limit_holds():
    entry = found(grid({"s11": -8.01}, {"s11": -8.01}, {"s11": -8.01}), "s11", "plus")
    assert entry.bound and entry.error == pytest.approx(0.03)


def test_mu_at_one_breaks_and_just_above_holds():
    broken = found(grid({"mu": 1.001}, {"mu": 1.0}, {}), "mu", "plus")
    assert not broken.bound and broken.error == pytest.approx(0.03)
    held = found(grid({"mu": 1.001}, {"mu": 1.001}, {}), "mu", "plus")
    assert held.bound


def test_minus_side_break_is_negative():
    entry = found(grid({"idd": 2.4}, {}, {"idd": 2.6}), "idd", "minus")
    assert entry.error == pytest.approx(-0.015)


def test_rails_break_where_the_margin_crosses_zero():
    points = grid({"rail_margin": 0.004}, {"rail_margin": -0.004, "rail_faults": ["g2 at 0.046 V"]}, {})
    assert found(points, "rails", "plus").error == pytest.approx(0.015)


def test_failed_op_breaks_every_row_at_the_last_held_point():
    points = grid({}, None, {})
    for row in replica.ROWS:
        entry = found(points, row, "plus")
        assert entry.no_op and entry.error == pytest.approx(0.0)
        assert found(points, row, "minus").bound


def test_failed_unforced_op_breaks_every_row_at_zero():
    points = grid(None, {}, {})
    for row in replica.ROWS:
        for side in replica.SIDES:
            assert found(points, row, side).at_zero


def test_row_broken_unforced_breaks_at_zero_on_both_sides():
    points = grid({"mu": 0.98}, {"mu": 0.95}, {"mu": 1.01})
    for side in replica.SIDES:
        entry = found(points, "mu", side)
        assert entry.at_zero and entry.error == 0.0


def test_row_that_never_breaks_is_a_lower_bound():
    points = grid({}, {}, {})
    assert found(points, "ibody", "plus") == replica.Break(pytest.approx(0.03), bound=True)
    assert found(points, "ibody", "minus") == replica.Break(pytest.approx(-0.03), bound=True)


def test_breaks_need_an_unforced_point_and_both_sides():
    with pytest.raises(ValueError):
        replica.breaks([point(2e-3, 0.0), point(-2e-3, 0.0)])
    with pytest.raises(ValueError):
        replica.breaks([point(0.0, 0.0), point(2e-3, 0.0)])


# least break

@pytest.mark.parametrize("order", [1, -1])
def test_least_break_is_picked_in_either_order(order):
    near = grid({"s11": -8.01}, {"s11": -7.99}, {"s11": -7.99}, crossing=COLD)
    far = grid({"s11": -8.03}, {"s11": -7.99}, {"s11": -7.99}, crossing=FAST)
    picked = replica.least(replica.breaks((near + far)[::order]))
    assert picked["plus"][1] == (COLD, 0.0) and picked["plus"][0].error == pytest.approx(0.015)
    assert picked["minus"][1] == (COLD, 0.0) and picked["minus"][0].error == pytest.approx(-0.015)


@pytest.mark.parametrize("order", [1, -1])
def test_first_row_is_picked_in_either_order(order):
    points = grid({"s11": -8.01, "mu": 1.03}, {"s11": -7.99, "mu": 0.99}, {})
    rows = replica.breaks(points)[COLD, 0.0]
    rows = dict(list(rows.items())[::order])
    assert replica.first_breaks(rows)["plus"][1] == ("s11",)


def test_first_rows_list_every_row_broken_unforced():
    rows = replica.breaks(grid({"s11": -7.9, "mu": 0.99}, {}, {}))[COLD, 0.0]
    entry, names = replica.first_breaks(rows)["minus"]
    assert entry.at_zero and names == ("s11", "mu")


def test_a_row_broken_unforced_is_least_whatever_the_other_breaks():
    broken = grid({"mu": 0.99}, {}, {}, crossing=COLD)
    near = grid({"s11": -8.01}, {"s11": -7.99}, {}, crossing=FAST)
    assert replica.least(replica.breaks(near + broken))["plus"][0].at_zero


# the 3 sigma rule

def spread_of(sigma=0.01, shift=0.0, unresolved=0):
    return {"sigma": sigma, "shift_plus": shift, "shift_minus": shift, "unresolved": unresolved, "samples": 60}


def rows_of(plus, minus, **flags):
    entry = {row: {"plus": replica.Break(0.5), "minus": replica.Break(-0.5)} for row in replica.ROWS}
    entry["mu"] = {"plus": replica.Break(plus, **flags), "minus": replica.Break(minus, **flags)}
    return {(COLD, 0.5e-9): entry}


def test_margin_just_past_three_sigma_is_met_on_both_sides():
    verdict = replica.margin(spread_of(), rows_of(0.0301, -0.0301))
    assert verdict["met"] and verdict["least"] == pytest.approx(0.0001)


@pytest.mark.parametrize("plus, minus", [(0.0299, -0.0301), (0.0301, -0.0299)])
def test_margin_just_inside_three_sigma_is_unmet(plus, minus):
    assert not replica.margin(spread_of(), rows_of(plus, minus))["met"]


def test_margin_counts_the_samples_shift_from_the_unforced_point():
    assert not replica.margin(spread_of(shift=0.002), rows_of(0.0301, -0.04))["met"]
    assert replica.margin(spread_of(shift=0.002), rows_of(0.0321, -0.04))["met"]


def test_margin_is_unmet_for_a_row_broken_unforced_or_an_unresolved_sample():
    assert not replica.margin(spread_of(sigma=0.0), rows_of(0.0, 0.0, at_zero=True))["met"]
    assert not replica.margin(spread_of(unresolved=1), rows_of(0.05, -0.05))["met"]


def test_margin_is_unmet_without_a_sigma():
    assert not replica.margin(spread_of(sigma=math.nan), rows_of(0.05, -0.05))["met"]


def test_a_lower_bound_beyond_three_sigma_meets_the_margin():
    assert replica.margin(spread_of(), rows_of(0.05, -0.05, bound=True))["met"]


# the spread

def test_spread_counts_a_failed_sample_and_takes_the_largest_sigma():
    design = schematic.Design(current=1e-3)
    entries = {}
    for crossing, errors in ((COLD, (0.01, -0.01, 0.03)), (FAST, (0.0, 0.002, -0.002))):
        entries[crossing] = {"errors": dict(enumerate(errors, 1)), "unresolved": {}, "off_rails": {}, "nominal": 0.0,
                            "nominal_op": None, "runs": []}
    error, _, reason = replica.sample_error(spice.SpiceError("run: no op"), design, COLD)
    assert math.isnan(error) and reason.startswith("no operating point")
    entries[COLD]["unresolved"][4] = reason
    summary = replica.summarize(entries)
    assert summary["unresolved"] == 1 and summary["samples"] == 7
    assert summary["sigma"] == pytest.approx(np.std([0.01, -0.01, 0.03], ddof=1))


def test_sample_with_a_body_below_ground_is_unresolved():
    design = schematic.Design(current=1e-3)
    error, _, reason = replica.sample_error(OP_TEXT, design, COLD)
    assert error == pytest.approx(-0.05) and reason is None
    error, _, reason = replica.sample_error(OP_TEXT.replace("b1 = 3.000000e-01", "b1 = -1.817000e-01"), design, COLD)
    assert reason.startswith("beyond the supply rails: b1")


def test_candidates_skip_a_ratio_that_cannot_be_drawn():
    design = schematic.Design(current=1e-3, m1_fingers=100)
    reasons = dict(replica.candidates(design, (100, 30)))
    assert reasons[100] is None and "divide" in reasons[30]
    odd = dict(replica.candidates(design.replace(current=1.0003e-3), (100,)))
    assert "whole number" in odd[100]


# sweep outputs

def write_sweep(folder, op_text, offsets=(0.0, 2e-3, -2e-3), loops=(0.0,)):
    folder.mkdir(parents=True, exist_ok=True)
    frequencies = np.linspace(lna.AC_START, lna.AC_STOP, lna.AC_POINTS)
    rows = ["frequency v(rfin) v(rfin) v(rfout) v(rfout)"]
    rows += [f"{hertz:.8e} 0.3 0.0 0.4 0.0" for hertz in frequencies]
    drive = "\n".join(rows) + "\n"
    for index, _ in enumerate(offsets):
        (folder / f"{replica.file_stem(index)}_op.txt").write_text(op_text)
        for loop_index, _ in enumerate(loops):
            stem = replica.file_stem(index, loop_index)
            (folder / f"{stem}_drive1.txt").write_text(drive)
            (folder / f"{stem}_drive2.txt").write_text(drive.replace(" 0.3 0.0 0.4", " 0.01 0.0 0.3"))
    (folder / replica.DONE).write_text("finished\n")
    return offsets, loops


OP_TEXT = "".join(f"{name} = {value:e}\n" for name, value in zip(
    lna.OP_NAMES, (0.5, 0.1, 0.3, 0.3, 0.3, 0.3, 0.02, 0.4, 0.35, 0.3, 1.0e-3, 0.95e-3, 1e-9, 1e-9, 1e-9)))


def read(folder, offsets, loops, text=None):
    return replica.read_sweep(folder, schematic.Design(current=1e-3), COLD, loops, offsets, text)


def test_complete_sweep_reads_every_point(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    points = read(tmp_path, offsets, loops)
    assert len(points) == 3 and not any(point["failed"] for point in points)
    assert points[0]["error"] == pytest.approx(-0.05) and points[0]["idd"] == pytest.approx(1.0)


def test_missing_drive_file_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    (tmp_path / "p01_l0_drive2.txt").unlink()
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)


def test_garbled_drive_file_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    path = tmp_path / "p02_l0_drive1.txt"
    path.write_text(path.read_text().replace("0.3", "0.3x", 1))
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)


def test_garbled_or_missing_op_file_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT.replace("im1 =", "im1 :"))
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)
    (tmp_path / "p00_op.txt").unlink()
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)


def test_unfinished_sweep_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    (tmp_path / replica.DONE).unlink()
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)


def test_empty_op_file_is_a_failed_op_when_ngspice_aborted_its_analyses(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    (tmp_path / "p01_op.txt").write_text("")
    (tmp_path / "stderr.txt").write_text("Error: The operating point could not be simulated successfully.\n"
                                         "op simulation(s) aborted\nac simulation(s) aborted\nac simulation(s) aborted\n")
    points = read(tmp_path, offsets, loops, spice.SpiceError("sweep: Error: The operating point could not be simulated"))
    assert [point["failed"] for point in points] == [False, True, False]


def test_empty_op_file_without_aborted_analyses_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    (tmp_path / "p01_op.txt").write_text("")
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops)


def test_other_error_line_in_a_sweep_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    (tmp_path / "stderr.txt").write_text("Error: no such device v.xdut.xbias.vrepos\n")
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops, spice.SpiceError("sweep: Error: no such device"))


def test_sweep_that_exits_with_an_error_code_fails(tmp_path):
    offsets, loops = write_sweep(tmp_path, OP_TEXT)
    with pytest.raises(spice.SpiceError):
        read(tmp_path, offsets, loops, spice.SpiceError("sweep: ngspice exited with 1"))


def test_garbled_node_print_fails(tmp_path):
    path = tmp_path / lna.NODES
    path.write_text("xdut.g1 = 5.2e-01\nxdut.g2 5.2e-01\n")
    with pytest.raises(spice.SpiceError):
        lna.node_voltages(path)
    path.write_text("vdd#branch = -1e-3\n")
    with pytest.raises(spice.SpiceError):
        lna.node_voltages(path)


def test_sweep_control_clears_the_plots_before_every_analysis():
    design = schematic.Design()
    bench = lna.Bench(design, COLD, bias="circuit", offset=0.0, noise=False)
    text = replica.sweep_control(lna.deck(bench), (0.0, 0.5e-9), (0.0, 2e-3))
    lines = text.splitlines()
    analyses = [index for index, line in enumerate(lines) if line == "op" or line.startswith("ac lin")]
    assert len(analyses) == 2 * (1 + 2 * 2)
    for index in analyses:
        assert "destroy all" in lines[max(0, index - 4):index]
    assert "alter v.xdut.xbias.vrepos dc = 0.002" in lines and "alter lgl = 5e-10" in lines


def verdict_of(met, held_met, held_least):
    sides = {side: {"met": held_met} for side in replica.SIDES}
    return {"met": met, "held": {"sides": sides, "least": held_least}}


def test_pick_takes_the_first_ratio_that_meets_the_margin():
    verdicts = {100: verdict_of(False, True, 0.01), 50: verdict_of(True, True, 0.02), 10: verdict_of(True, True, 0.03)}
    assert replica.pick_ratio((100, 50, 10), verdicts) == 50


def test_pick_falls_back_to_the_rows_held_unforced_then_to_the_largest_margin():
    verdicts = {100: verdict_of(False, False, -0.2), 50: verdict_of(False, True, 0.01), 10: verdict_of(False, True, 0.03)}
    assert replica.pick_ratio((100, 50, 10), verdicts) == 50
    verdicts = {100: verdict_of(False, False, -0.2), 50: verdict_of(False, False, -0.01), 10: verdict_of(False, False, -0.05)}
    assert replica.pick_ratio((100, 50, 10), verdicts) == 50
    assert replica.pick_ratio((10, 50, 100), verdicts) == 50
