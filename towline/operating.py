"""Bias currents of the op bench against the design's."""

import math

# the stand-in must give the design currents this closely at the typical corner
TOLERANCE_PCT = 3.0
TYPICAL = "tt"

NAMES = ("main_ma", "aux_ma", "main_design_ma", "aux_design_ma")


class OperatingError(ValueError):
    pass


def figures(values):
    """Aux to main ratio and the error of each current, in percent of its design value."""
    for name in NAMES:
        if name not in values:
            raise OperatingError(f"{name} is missing")
        if not math.isfinite(values[name]):
            raise OperatingError(f"{name} = {values[name]} is not a finite number")
    for name in ("main_design_ma", "aux_design_ma", "main_ma"):
        if values[name] <= 0:
            raise OperatingError(f"{name} = {values[name]:g} mA is not a positive current")
    return {
        "aux_ratio": values["aux_ma"] / values["main_ma"],
        "main_error_pct": 100 * (values["main_ma"] / values["main_design_ma"] - 1),
        "aux_error_pct": 100 * (values["aux_ma"] / values["aux_design_ma"] - 1),
    }


def check(found, corner):
    """Raise where a current misses its design value by more than the tolerance at the typical corner."""
    if not corner:
        raise OperatingError("the corner is not named, so the tolerance cannot be applied")
    if corner != TYPICAL:
        return
    for device in ("main", "aux"):
        error = found[f"{device}_error_pct"]
        if abs(error) > TOLERANCE_PCT:
            raise OperatingError(f"the {device} current is {error:+.2f} % off its design value at {corner}, "
                                 f"outside {TOLERANCE_PCT:g} %")
