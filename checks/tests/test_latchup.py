import pytest

from checks.latchup import check_latchup
from checks.layout import CheckError, Layout, Report


@pytest.fixture(scope="module")
def cases(written):
    return written("latchup_cases")


def run(folder, name):
    report = Report("latchup")
    check_latchup(report, name, Layout(folder / f"{name}.gds", name))
    return report


def worst(report):
    (line,) = [line for line in report.lines if "worst distance" in line and "ok:" not in line]
    return float(line.split("worst distance ")[1].split(" um")[0])


def test_tie_just_inside_passes(cases):
    report = run(cases, "tie_19p99")
    assert not report.failed, report.lines
    assert worst(report) == pytest.approx(19.99, abs=0.0015)


def test_tie_just_past_fails(cases):
    report = run(cases, "tie_20p01")
    assert report.failed
    assert any("lies 20.010 um from a substrate tie" in line for line in report.lines), report.lines


@pytest.mark.parametrize("name", ["worst_right", "worst_left"])
def test_worst_of_two_in_either_order(cases, name):
    report = run(cases, name)
    assert not report.failed, report.lines
    assert worst(report) == pytest.approx(18.0, abs=0.0015)


def test_diagonal_matches_hand_calculation(cases):
    # far corner (13, 13) from the tie's corner (1, 4): sqrt(12^2 + 9^2) = 15 um
    report = run(cases, "diagonal")
    assert worst(report) == pytest.approx(15.0, abs=0.0015)


def test_uncontacted_tie_is_no_tie(cases):
    report = run(cases, "no_contact")
    assert report.failed
    assert any("has no contacted substrate tie" in line for line in report.lines)


def test_tie_across_an_isolation_ring_does_not_count(cases):
    report = run(cases, "isolated_tie_outside")
    assert report.failed
    assert any("isolated p-well" in line and "no contacted substrate tie" in line for line in report.lines), report.lines


def test_tie_inside_the_isolated_well_counts(cases):
    report = run(cases, "isolated_tie_inside")
    assert not report.failed, report.lines
    assert worst(report) == pytest.approx(4.0, abs=0.0015)


def test_ring_without_nbulay_joins_the_substrate(cases):
    report = run(cases, "ring_without_nbulay")
    assert not report.failed, report.lines
    assert worst(report) == pytest.approx(9.0, abs=0.0015)


def test_nothing_outside_a_well(cases):
    report = run(cases, "nwell_only")
    assert not report.failed
    assert any("no N+ active outside a well" in line for line in report.lines)


def test_missing_activ_fails(cases):
    with pytest.raises(CheckError, match="no shapes on Activ"):
        run(cases, "no_activ")



@pytest.mark.parametrize("name", ["strip_ok", "bank_ok"])
def test_resistor_strips_and_mim_units_hold_no_nplus_active(written, name):
    # nSD over the rhigh heads and bodies lies on poly, not on Activ, so the only Activ is the P+ ring
    folder = written("strip_cases")
    report = run(folder, name)
    assert not report.failed, report.lines
    assert any("ok: LU.b: no N+ active outside a well" in line for line in report.lines), report.lines
