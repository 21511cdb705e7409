"""Facts read from the sky130 PDK under PDK_ROOT."""

import functools
import os
import re
from pathlib import Path

from .spec import KITS


class KitError(RuntimeError):
    pass


def root(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / "sky130A"
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def models(kit="sky130"):
    return root(kit) / "libs.tech/combined/sky130.lib.spice"


@functools.lru_cache(maxsize=None)
def _text(path):
    return Path(path).read_text()


def parameter(name, part, corner="nom", kit="sky130"):
    """The corner value of one kit parameter, without its Monte Carlo term."""
    path = root(kit) / f"libs.tech/combined/continuous/parameters_{part}_{corner}.spice"
    match = re.search(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", _text(path))
    if not match:
        raise KitError(f"{path.name} has no parameter {name}")
    return float(match[1]) + float(match[2])
