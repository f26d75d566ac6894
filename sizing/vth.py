import numpy as np
from scipy.optimize import least_squares


class ExtractionError(ValueError):
    pass


def check_sweep(vgs, current, step, count):
    """A gate sweep must hold every point of its grid, in order, with finite values."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.size == 0:
        raise ExtractionError("the sweep is empty")
    if vgs.shape != current.shape:
        raise ExtractionError("gate voltages and currents differ in length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractionError("the sweep holds a value that is not a number")
    if vgs.size != count:
        raise ExtractionError(f"the sweep has {vgs.size} points, expected {count}")
    if not np.allclose(np.diff(vgs), step, rtol=1e-3, atol=step * 1e-3):
        raise ExtractionError("the sweep misses a point or is out of order")
    return vgs, current


def threshold_elr(vgs, current, vds, step, count):
    """Gate voltage at which the tangent at the largest gm crosses zero current, less vds / 2."""
    vgs, current = check_sweep(vgs, current, step, count)
    gm = np.gradient(current, vgs)
    # the first point of a flat top, so that rounding cannot move the peak along it
    peak = int(np.argmax(gm >= gm.max() * (1 - 1e-6)))
    if peak == 0 or peak == vgs.size - 1 or gm[peak] <= 0:
        raise ExtractionError("the largest gm lies at an end of the sweep")
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def body_effect(vsb, vth0, gamma, phi2):
    """Equation (1): threshold against source-bulk voltage, phi2 standing for |2 phi_F|."""
    vsb = np.asarray(vsb, dtype=float)
    return vth0 + gamma * (np.sqrt(phi2 + vsb) - np.sqrt(phi2))


def fit_body_effect(vsb, vth):
    """Least-squares fit of VTH0, gamma and |2 phi_F| to extracted thresholds."""
    vsb = np.asarray(vsb, dtype=float)
    vth = np.asarray(vth, dtype=float)
    if vsb.size < 4 or vsb.shape != vth.shape:
        raise ExtractionError("the fit needs four points at least")
    if not (np.all(np.isfinite(vsb)) and np.all(np.isfinite(vth))):
        raise ExtractionError("a threshold is not a number")
    # the root must stay real at the strongest forward bias
    floor = max(0.05, -vsb.min() + 1e-3)
    start = [float(vth[np.argmin(np.abs(vsb))]), 0.3, max(0.8, floor + 0.1)]
    result = least_squares(
        lambda p: body_effect(vsb, *p) - vth,
        start,
        bounds=([-1.0, 0.0, floor], [2.0, 3.0, 3.0]),
        x_scale=[0.1, 0.1, 0.1],
        xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=10000,
    )
    if not result.success:
        raise ExtractionError(f"the fit did not converge: {result.message}")
    vth0, gamma, phi2 = result.x
    residual = body_effect(vsb, *result.x) - vth
    return {"vth0": vth0, "gamma": gamma, "phi2": phi2, "max_residual": float(np.max(np.abs(residual)))}


# gate sweep of the threshold extraction, at a drain-source voltage of 50 mV
SWEEP_STEP = 0.005
SWEEP_STOP = 1.2
SWEEP_COUNT = round(SWEEP_STOP / SWEEP_STEP) + 1
VDS = 0.05

# bulk-source voltages from reverse to forward bias
VBS = tuple(round(-0.6 + 0.1 * index, 2) for index in range(12))

# the kit's own threshold is read at this bias
KIT_POINT_VBS = 0.3
KIT_POINT_VGS = 0.45
