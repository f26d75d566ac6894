import math
import re
from pathlib import Path

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
TABLE = "noise.txt"
SCALES = ("lin", "dec", "oct")
SUM_TOLERANCE = 0.01

# tnom of every deck (spice.header)
NOMINAL_CELSIUS = 27.0

# ngspice 45 sets the noise temperature of a resistor with an instance temp to temp + 273.15 + tnom, so temp=16.85 reads 317 K
# the offset below gives 290 K at any circuit temperature
SOURCE_TEMP = round(SOURCE_KELVIN - 273.15 - NOMINAL_CELSIUS, 9)

OUTPUT = re.compile(r"^v\(\s*[\w.:+-]+\s*(,\s*[\w.:+-]+\s*)?\)$", re.IGNORECASE)
SUBCIRCUIT_DEVICE = re.compile(r"^[a-z]\.(.+)$")


def check_resistor(name, ohms):
    if not name or name[0].lower() != "r" or any(character.isspace() for character in name):
        raise ValueError(f"a resistor name starts with r: {name!r}")
    if not (math.isfinite(ohms) and ohms > 0):
        raise ValueError(f"resistance must be positive, not {ohms!r}")


def source_line(name, node_a, node_b, ohms=50.0):
    """The source resistor at 290 K; its device name is name in lower case."""
    check_resistor(name, ohms)
    return f"{name} {node_a} {node_b} {ohms:.12g} temp={SOURCE_TEMP:g}"


def noiseless_source_line(name, node_a, node_b, ohms=50.0):
    check_resistor(name, ohms)
    return f"{name} {node_a} {node_b} {ohms:.12g} noisy=0"


def analysis(output, source, start, stop, points, scale="dec", table=TABLE):
    """Control lines that run .noise and write every output noise vector to table."""
    if not OUTPUT.match(output):
        raise ValueError(f"the output must read v(node) or v(node,reference), not {output!r}")
    if not source or any(character.isspace() for character in source):
        raise ValueError(f"bad source name {source!r}")
    if scale not in SCALES:
        raise ValueError(f"unknown sweep {scale!r}")
    if not (isinstance(points, int) and points >= 1):
        raise ValueError(f"points must be a positive whole number, not {points!r}")
    if not (math.isfinite(start) and math.isfinite(stop) and 0 < start < stop):
        raise ValueError(f"the sweep must rise from a positive start, not {start!r} to {stop!r}")

    # a one-point sweep writes no integrated plot, and setplot previous would then pick an older one
    if scale == "lin":
        enough = points >= 2
    else:
        ratio = 10.0 if scale == "dec" else 2.0
        enough = start * ratio ** (1 / points) <= stop * (1 + 1e-9)
    if not enough:
        raise ValueError("the sweep must hold two frequencies at least")

    # the trailing 1 (points per summary) is what makes ngspice write a vector per device
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise {output} {source} {scale} {points} {start:.12g} {stop:.12g} 1",
        "setplot previous",
        f"wrdata {table} all",
    ]


def vector_names(line):
    """Column names of a wrdata header; r3_cmc names its generators with spaces ('body 1/f noise')."""
    names = []
    for token in line.split():
        if names and not token.startswith(("onoise_", "inoise_", "frequency")):
            names[-1] += " " + token
        else:
            names.append(token)
    return names


def rows(path, text, columns):
    """Data rows of a wrdata table whose header vector_names() has already read."""
    try:
        data = np.array([[float(value) for value in line.split()] for line in text.splitlines()[1:] if line.strip()])
    except ValueError as error:
        raise spice.SpiceError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 1 or data.shape[1] != columns:
        raise spice.SpiceError(f"{path}: the rows do not match the {columns} named columns")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path}: a value is not a number")
    return data


def read(path):
    """Frequencies, total output noise PSD (V^2/Hz) and the PSD of each device, from a table written by analysis()."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no noise table {path}")
    text = path.read_text()
    header = vector_names(text.splitlines()[0]) if text.strip() else []
    if not header:
        raise spice.SpiceError(f"{path}: no data")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(index)
    if header[0] != "frequency" or len(columns.get("onoise_spectrum", [])) != 1:
        raise spice.SpiceError(f"{path}: not a noise spectrum (frequency, onoise_spectrum)")

    data = rows(path, text, len(header))
    frequencies = data[:, 0]
    total = data[:, columns["onoise_spectrum"][0]] ** 2

    # every device gives onoise_<device> and one onoise_<device>_<generator> per generator, in V/sqrt(Hz);
    # PSP writes two generators both named _flicker, so only device vectors are kept
    vectors = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    devices = [name for name in vectors
               if not any(name[index] == "_" and name[:index] in known for index in range(len("onoise_") + 1, len(name)))]

    contributions = {}
    for vector in devices:
        if len(columns[vector]) != 1:
            raise spice.SpiceError(f"{path}: {vector} is written twice")
        # inside a subcircuit ngspice names a device <letter>.<instance path>.<name>
        raw = vector[len("onoise_"):]
        found = SUBCIRCUIT_DEVICE.match(raw)
        device = found.group(1) if found else raw
        if device in contributions:
            raise spice.SpiceError(f"{path}: two vectors for device {device}")
        contributions[device] = data[:, columns[vector][0]] ** 2

    # a device named like a generator of another (r1 and r1_a) is dropped above, and the sum then fails
    parts = sum(contributions.values()) if contributions else np.zeros_like(total)
    if not np.allclose(parts, total, rtol=SUM_TOLERANCE, atol=0.0):
        raise spice.SpiceError(f"{path}: the device contributions do not add up to onoise_spectrum")
    return frequencies, total, contributions


def contributors(path):
    """Output noise PSD (V^2/Hz) of each device: rsrc, x1.r1, xm1_f1.nsg13_lv_nmos."""
    return read(path)[2]


def group(contributions, prefixes):
    """Sums the devices of each group {name: prefix or prefixes}; a device in no group keeps its own name."""
    if not contributions:
        raise ValueError("no contributions to group")
    lengths = set()
    for device, psd in contributions.items():
        psd = np.asarray(psd, dtype=float)
        if psd.ndim != 1 or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError(f"{device}: not a noise PSD")
        lengths.add(psd.size)
    if len(lengths) != 1:
        raise ValueError("the contributions differ in length")

    starts = {}
    for name, value in prefixes.items():
        starts[name] = tuple(prefix.lower() for prefix in ((value,) if isinstance(value, str) else value))
        if not starts[name] or not all(starts[name]):
            raise ValueError(f"group {name} has an empty prefix")

    groups = {name: [] for name in starts}
    alone = {}
    for device, psd in contributions.items():
        owners = [name for name, heads in starts.items() if device.lower().startswith(heads)]
        if len(owners) > 1:
            raise ValueError(f"{device} falls in groups {', '.join(owners)}")
        if owners:
            groups[owners[0]].append(np.asarray(psd, dtype=float))
        else:
            alone[device] = np.asarray(psd, dtype=float)

    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise ValueError(f"no device in group {', '.join(empty)}")
    clash = sorted(set(alone) & set(groups))
    if clash:
        raise ValueError(f"a device has the name of a group: {', '.join(clash)}")
    summed = {name: sum(members) for name, members in groups.items()}
    summed.update(alone)
    return summed


def per_point(*arrays):
    values = []
    for array in arrays:
        try:
            value = np.atleast_1d(np.asarray(array, dtype=complex))
        except (TypeError, ValueError) as error:
            raise ValueError(f"not a list of numbers: {error}") from error
        if value.ndim != 1 or value.size == 0:
            raise ValueError("one value per frequency is needed")
        if not np.all(np.isfinite(value)):
            raise ValueError("a value is not a finite number")
        values.append(value)
    if len({value.size for value in values}) != 1:
        raise ValueError("the lists differ in length")
    return values


def real_psd(value, label):
    if np.any(value.imag != 0) or np.any(value.real < 0):
        raise ValueError(f"{label} must be real and not negative")
    return value.real


def nf_db(total_psd, source_psd):
    """Noise figure (dB) per point: total output noise over the part due to the source resistor."""
    total, source = per_point(total_psd, source_psd)
    total = real_psd(total, "the total noise")
    source = real_psd(source, "the source noise")
    if np.any(source == 0):
        raise ValueError("the source part is zero")

    # the source part is one term of the total, so a smaller total means swapped or broken inputs
    if np.any(total < source * (1 - 1e-6)):
        raise ValueError("the total noise is below the source part")
    return 10 * np.log10(total / source)


def nf_noiseless_db(amp_psd, gain, ohms=50.0):
    """Noise figure (dB) per point from the output noise with a noiseless source and the gain from its open-circuit voltage."""
    amplifier, gain = per_point(amp_psd, gain)
    amplifier = real_psd(amplifier, "the amplifier noise")
    if np.any(gain == 0):
        raise ValueError("the gain is zero")
    if not (math.isfinite(ohms) and ohms > 0):
        raise ValueError(f"the source resistance must be positive, not {ohms!r}")
    source = 4 * BOLTZMANN * SOURCE_KELVIN * ohms * np.abs(gain) ** 2
    return 10 * np.log10(1 + amplifier / source)
