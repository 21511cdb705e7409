"""Two-port data of the sp bench: stability, and the sp result checked against the bench's .ac runs."""

import math
from pathlib import Path

import numpy as np
import skrf


class TwoPortError(ValueError):
    pass


# columns of the .ac data, as wrdata names them
AC_COLUMNS = ("frequency", "s11", "s11", "s21", "s21", "s12", "s12", "s22", "s22")


def mu(s):
    """Edwards-Sinsky stability factor of S matrices shaped (..., 2, 2)."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def least(frequencies, values, above_hz=None):
    """The smallest value and the frequency where it falls, optionally only above a frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.shape != values.shape:
        raise TwoPortError(f"{frequencies.size} frequencies for {values.size} values")
    if above_hz is not None:
        inside = frequencies > above_hz * (1 + 1e-6)
        frequencies, values = frequencies[inside], values[inside]
    if values.size == 0:
        where = "" if above_hz is None else f" above {above_hz:g} Hz"
        raise TwoPortError(f"no points{where} to take a least value from")
    if not np.all(np.isfinite(values)):
        raise TwoPortError("a value is not a finite number")
    index = int(np.argmin(values))
    return float(frequencies[index]), float(values[index])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TwoPortError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TwoPortError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise TwoPortError(f"{path}: holds {network.nports} ports, not 2")
    if len(network.f) == 0 or not np.all(np.isfinite(network.s)):
        raise TwoPortError(f"{path}: holds no data or a value that is not a number")
    network.name = path.name
    return network


def read_ac(path, source_ohm, load_ohm):
    """The S-parameters that the bench's .ac runs wrote with wrdata, referred to source_ohm and load_ohm."""
    path = Path(path)
    if not path.is_file():
        raise TwoPortError(f"{path}: no such .ac data file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != AC_COLUMNS:
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise TwoPortError(f"{path}: the first line names {found!r}, not {' '.join(AC_COLUMNS)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(AC_COLUMNS):
            raise TwoPortError(f"{path}: line {number} holds {len(words)} columns, not {len(AC_COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TwoPortError(f"{path}: line {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise TwoPortError(f"{path}: line {number} holds a value that is not a finite number")
        rows.append(row)
    if not rows:
        raise TwoPortError(f"{path}: holds no data")

    data = np.array(rows)
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((len(data), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    frequency = skrf.Frequency.from_f(data[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=[source_ohm, load_ohm], name=path.name)


def renormalised(network, source_ohm, load_ohm):
    """A copy of network referred to source_ohm at port 1 and load_ohm at port 2."""
    for name, value in (("source", source_ohm), ("load", load_ohm)):
        if not (math.isfinite(value) and value > 0):
            raise TwoPortError(f"the {name} resistance {value:g} ohm is not a positive number")
    copy = network.copy()
    copy.renormalize([source_ohm, load_ohm])
    return copy


def same_grid(network, other):
    """Raise unless both hold the same frequency points, to a part in 1e6."""
    if len(network.f) != len(other.f):
        raise TwoPortError(f"{network.name} holds {len(network.f)} frequencies and {other.name} {len(other.f)}")
    apart = abs(network.f - other.f) > 1e-6 * np.maximum(abs(network.f), abs(other.f))
    if np.any(apart):
        index = int(np.argmax(apart))
        raise TwoPortError(f"point {index + 1} is at {network.f[index]:g} Hz in {network.name} "
                           f"and at {other.f[index]:g} Hz in {other.name}")


def band(network, low_hz, high_hz):
    """The frequencies and S matrices from low_hz to high_hz, which the data must cover."""
    frequencies = network.f
    # Touchstone keeps 7 digits, so allow a part in 1e6 at the band edges
    if frequencies[0] > low_hz * (1 + 1e-6) or frequencies[-1] < high_hz * (1 - 1e-6):
        raise TwoPortError(f"the data run from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                           f"which does not cover {low_hz:g} to {high_hz:g} Hz")
    inside = (frequencies >= low_hz * (1 - 1e-6)) & (frequencies <= high_hz * (1 + 1e-6))
    return frequencies[inside], network.s[inside]


def decibels_at(network, frequency_hz):
    """|S21|, |S11| and |S22| in dB at a frequency that must be a point of the data."""
    index = int(np.argmin(abs(network.f - frequency_hz)))
    if abs(network.f[index] - frequency_hz) > frequency_hz * 1e-6:
        raise TwoPortError(f"{frequency_hz:g} Hz is not a point of {network.name} (nearest {network.f[index]:g} Hz)")
    s = network.s[index]
    figures = {}
    for name, value in (("s21_db", s[1, 0]), ("s11_db", s[0, 0]), ("s22_db", s[1, 1])):
        if abs(value) == 0:
            raise TwoPortError(f"{name[:3]} is 0 in {network.name} at {frequency_hz:g} Hz, which has no dB figure")
        figures[name] = 20 * math.log10(abs(value))
    return figures


def compare(touchstone, ac, frequency_hz, tolerance_db=0.05):
    """Raise where a dB figure of the Touchstone data and one of the .ac data differ by more than the tolerance."""
    for name, value in touchstone.items():
        if name not in ac:
            raise TwoPortError(f"{name} is not in the .ac data")
        if not abs(value - ac[name]) <= tolerance_db:
            raise TwoPortError(f"{name} at {frequency_hz / 1e9:.3f} GHz is {value:.4f} dB in the Touchstone data "
                               f"and {ac[name]:.4f} dB in the .ac data, over {tolerance_db:g} dB apart")
