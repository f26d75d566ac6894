import pytest

from checks.layout import CheckError, Layout, Report
from checks.wide_space import check_wide_space


@pytest.fixture(scope="module")
def cases(written):
    return written("wide_space_cases")


def run(folder, name):
    report = Report("wide_space")
    check_wide_space(report, name, Layout(folder / f"{name}.gds", name))
    return report


def failures(report, rule):
    return [line for line in report.lines if "FAIL" in line and f"{rule}:" in line]


@pytest.mark.parametrize(
    "name, rule",
    [
        ("m1_space_0p215", "M1.e"),
        ("m1_run_1p005", "M1.e"),
        ("m2_space_0p235", "Mn.e"),
        ("m5_space_0p235", "Mn.e"),
        ("m1_wide10_0p59", "M1.f"),
        ("m3_wide10_0p59", "Mn.f"),
        ("m5_wide10_0p59", "Mn.f"),
        ("tm2_space_4p99", "TM2.bR"),
        ("m1_notch", "M1.e"),
    ],
)
def test_just_past_fails(cases, name, rule):
    report = run(cases, name)
    assert report.failed
    assert failures(report, rule), report.lines


@pytest.mark.parametrize(
    "name",
    [
        "m1_space_0p225",
        "m1_width_0p30",
        "m1_run_1p000",
        "m2_space_0p245",
        "m2_width_0p39",
        "m1_wide10_0p61",
        "m5_wide10_0p61",
        "m1_width10_0p59",
        "tm2_space_5p01",
        "tm2_run_50",
    ],
)
def test_just_inside_passes(cases, name):
    report = run(cases, name)
    assert not report.failed, report.lines


def test_reported_space_and_run(cases):
    (line,) = failures(run(cases, "m1_space_0p215"), "M1.e")
    assert "space 0.215 um" in line and "run of 5.000 um" in line


@pytest.mark.parametrize("name", ["m1_two_low_first", "m1_two_high_first"])
def test_least_of_two_in_either_order(cases, name):
    report = run(cases, name)
    assert len(failures(report, "M1.e")) == 2
    assert any("M1.e: least space 0.200 um" in line for line in report.lines), report.lines


def test_missing_metal1_fails(cases):
    with pytest.raises(CheckError, match="no shapes on Metal1"):
        run(cases, "no_metal1")



def test_topmetal1_is_said_to_be_unchecked(cases):
    report = run(cases, "tm1_space_0p5")
    assert not report.failed, report.lines
    assert any("ok: TopMetal1: the kit has no wide-line spacing rule for it" in line for line in report.lines), report.lines
    assert not any("TopMetal1" in line for line in run(cases, "m5_wide10_0p61").lines)
