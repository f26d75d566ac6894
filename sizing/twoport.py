import numpy as np

Z0 = 50.0


def matrices(s):
    """S-matrices as a complex array of shape (n, 2, 2), with whether one (2, 2) matrix was given."""
    try:
        array = np.asarray(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"not a complex S-matrix: {error}") from error
    single = array.shape == (2, 2)
    if single:
        array = array[np.newaxis]
    if array.ndim != 3 or array.shape[1:] != (2, 2) or array.shape[0] == 0:
        raise ValueError(f"S-matrices must have shape (n, 2, 2) or (2, 2), not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError("an S-parameter is not a finite number")
    return array, single


def mu(s):
    """Edwards-Sinsky mu (1 - |S11|^2 on top) of each matrix; above 1 is unconditionally stable."""
    array, single = matrices(s)
    s11, s12, s21, s22 = array[:, 0, 0], array[:, 0, 1], array[:, 1, 0], array[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)

    # a matched, isolated two-port has a zero denominator and an infinite mu, which is kept
    with np.errstate(divide="ignore", invalid="ignore"):
        values = numerator / denominator
    if np.any(np.isnan(values)):
        raise ValueError("mu is 0/0 for a matrix with |S11| = 1 and a zero denominator")
    return float(values[0]) if single else values


def s_from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2):
    """S-matrices (n, 2, 2) from the port voltages of a bench driven by 1 V through Z0 at one port, Z0 at the other."""
    columns = []
    for label, values in (
        ("v1_drive1", v1_drive1), ("v2_drive1", v2_drive1), ("v1_drive2", v1_drive2), ("v2_drive2", v2_drive2),
    ):
        try:
            column = np.atleast_1d(np.asarray(values, dtype=complex))
        except (TypeError, ValueError) as error:
            raise ValueError(f"{label} is not a list of complex voltages: {error}") from error
        if column.ndim != 1 or column.size == 0:
            raise ValueError(f"{label} must be one voltage per frequency")
        if not np.all(np.isfinite(column)):
            raise ValueError(f"{label} holds a value that is not a finite number")
        columns.append(column)
    if len({column.size for column in columns}) != 1:
        raise ValueError("the four port voltages differ in length")

    v1_drive1, v2_drive1, v1_drive2, v2_drive2 = columns
    s = np.empty((v1_drive1.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_drive1 - 1
    s[:, 1, 0] = 2 * v2_drive1
    s[:, 1, 1] = 2 * v2_drive2 - 1
    s[:, 0, 1] = 2 * v1_drive2
    return s
