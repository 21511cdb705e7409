"""Binary ngspice raw files."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of one binary ngspice raw file, by name; complex where the plot is complex."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: ngspice wrote no output")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: garbled, not a binary raw file")
    try:
        header = data[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header") from None
    fields = {}
    for key in ("Flags", "No. Variables", "No. Points"):
        match = re.search(rf"(?m)^{key}:\s*(.+)$", header)
        if not match:
            raise RawError(f"{path}: garbled header, no {key}")
        fields[key] = match[1].strip()
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path}: garbled header, counts are not whole numbers") from None
    flags = fields["Flags"].split()
    if "real" in flags:
        width = 1
    elif "complex" in flags:
        width = 2
    else:
        raise RawError(f"{path}: garbled header, flags {fields['Flags']!r}")
    listing = header.split("\nVariables:\n", 1)
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", listing[1]) if len(listing) == 2 else []
    if len(names) != variables or variables < 1 or points < 1:
        raise RawError(f"{path}: garbled header, {len(names)} names for {variables} variables and {points} points")
    body = data[marker + len(b"Binary:\n"):]
    expected = variables * points * width * 8
    if len(body) < expected:
        raise RawError(f"{path}: truncated, {len(body)} of {expected} bytes of data")
    if len(body) > expected:
        raise RawError(f"{path}: garbled, {len(body) - expected} bytes past the data")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables * width)
    if not np.isfinite(values).all():
        raise RawError(f"{path}: ngspice wrote a NaN or an infinity")
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index].copy() for index, name in enumerate(names)}
