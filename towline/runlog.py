"""Figures that ngspice printed in a run log."""

import math
import re
from pathlib import Path


class LogError(ValueError):
    pass


def logged(path, names):
    """Figures that ngspice printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise LogError(f"{path}: {name} was not printed")
        if len(found) > 1:
            raise LogError(f"{path}: {name} was printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise LogError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise LogError(f"{path}: {name} = {found[0]} is not a finite number")
        values[name] = value
    return values
