import numpy as np
import pytest

from sizing import spice, vth


def square_law(vgs, vt, vds, k=2e-3):
    """Drain current of a square-law device: off, saturated, then linear."""
    overdrive = np.clip(vgs - vt, 0, None)
    saturated = k / 2 * overdrive**2
    linear = k * (overdrive - vds / 2) * vds
    return np.where(overdrive < vds, saturated, linear)


def grid():
    return np.linspace(0, vth.SWEEP_STOP, vth.SWEEP_COUNT)


@pytest.mark.parametrize("known", [(0.52, 0.23, 0.82), (0.45, 0.35, 0.95), (0.60, 0.18, 0.70)])
def test_fit_recovers_known_values(known):
    vsb = -np.array(vth.VBS)
    fit = vth.fit_body_effect(vsb, vth.body_effect(vsb, *known))
    for name, value in zip(("vth0", "gamma", "phi2"), known):
        assert fit[name] == pytest.approx(value, rel=0.01)
    assert fit["max_residual"] < 1e-6


def test_fit_refuses_too_few_or_broken_points():
    with pytest.raises(vth.ExtractionError):
        vth.fit_body_effect([0.0, 0.1, 0.2], [0.5, 0.52, 0.54])
    with pytest.raises(vth.ExtractionError):
        vth.fit_body_effect([0.0, 0.1, 0.2, 0.3], [0.5, np.nan, 0.54, 0.55])


def test_threshold_of_square_law_curve():
    vgs = grid()
    assert vth.threshold_elr(vgs, square_law(vgs, 0.4321, vth.VDS), vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT) == pytest.approx(0.4321, abs=1e-3)


def test_threshold_follows_the_curve_not_the_grid():
    vgs = grid()
    low = vth.threshold_elr(vgs, square_law(vgs, 0.30, vth.VDS), vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT)
    high = vth.threshold_elr(vgs, square_law(vgs, 0.55, vth.VDS), vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT)
    assert high - low == pytest.approx(0.25, abs=1e-3)


def test_threshold_fails_on_empty_sweep():
    with pytest.raises(vth.ExtractionError):
        vth.threshold_elr([], [], vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT)


def test_threshold_fails_on_a_missing_point():
    vgs = grid()
    current = square_law(vgs, 0.4, vth.VDS)
    keep = np.ones(vgs.size, dtype=bool)
    keep[100] = False
    with pytest.raises(vth.ExtractionError):
        vth.threshold_elr(vgs[keep], current[keep], vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT - 1)
    with pytest.raises(vth.ExtractionError):
        vth.threshold_elr(vgs[keep], current[keep], vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT)


def test_threshold_fails_on_garbled_ngspice_output(tmp_path):
    path = tmp_path / "sweep_00.txt"
    path.write_text(" v-sweep id\n 0.0 1e-9\n 5.0e-03 garbled\n")
    with pytest.raises(spice.SpiceError):
        spice.table(path, 2)
    path.write_text("")
    with pytest.raises(spice.SpiceError):
        spice.table(path, 2)
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "absent.txt", 2)


def test_fitted_shift_agrees_with_the_kit_threshold(tmp_path):
    from sizing import threshold

    curve = threshold.curve(tmp_path, "tt", 27)
    # a lost sign or a factor of 2 in the body effect is far outside this
    assert curve["shift_fit"] == pytest.approx(curve["shift_kit"], rel=0.25)
    assert curve["fit"]["max_residual"] < 1e-3
