"""Threshold mismatch of M_B alone, as gate offsets on the fingers of a netlist, and the spread of a figure."""

import dataclasses
import math

import numpy as np

NFET = "sky130_fd_pr__nfet_01v8"


class MismatchError(ValueError):
    pass


def _size(word, name, line):
    try:
        return float(word.split("=", 1)[1])
    except ValueError:
        raise MismatchError(f"{name} of {line.strip()!r} is not a number") from None


def aux_fingers(text, width_um, length_um, pin="SB"):
    """Line numbers of M_B's fingers: nfet_01v8 of the aux finger's size with its drain or source on pin.

    Extraction names the pin's pieces PIN__label..., so those count too."""
    found = []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or NFET not in words:
            continue
        at = words.index(NFET)
        if at != 5:
            raise MismatchError(f"line {number + 1}: {NFET} with {at - 1} nodes, not four: {line.strip()!r}")
        sizes = {word.split("=", 1)[0].lower(): word for word in words[6:] if "=" in word}
        if "w" not in sizes or "l" not in sizes:
            raise MismatchError(f"line {number + 1}: {NFET} without w or l: {line.strip()!r}")
        width, length = _size(sizes["w"], "w", line), _size(sizes["l"], "l", line)
        on_pin = any(node == pin or node.startswith(pin + "__") for node in (words[1], words[3]))
        if on_pin and math.isclose(width, width_um, rel_tol=1e-9) and math.isclose(length, length_um, rel_tol=1e-9):
            found.append(number)
    return found


def offset(text, fingers, offsets_v):
    """The netlist with each finger's threshold raised by its offset, as a source in series with its gate.

    The kit's threshold term swx_vth can't be set on an instance (ngspice keeps the model's own), so the
    shift goes in front of the gate: V_GS - (V_TH + dV) is the same as (V_GS - dV) - V_TH."""
    if len(fingers) != len(offsets_v):
        raise MismatchError(f"{len(offsets_v)} offsets for {len(fingers)} fingers")
    if not fingers:
        raise MismatchError("no finger of M_B in the netlist")
    lines = text.splitlines()
    out = []
    shifted = dict(zip(fingers, offsets_v))
    for number, line in enumerate(lines):
        if number not in shifted:
            out.append(line)
            continue
        words = line.split()
        inner = f"mbvt{len(out)}"
        if not math.isfinite(shifted[number]):
            raise MismatchError(f"offset {shifted[number]} of line {number + 1} is not finite")
        out.append(" ".join([words[0], words[1], inner, *words[3:]]))
        out.append(f"Vmbvt{len(out)} {inner} {words[2]} dc {-shifted[number]:.6e}")
    return "\n".join(out) + "\n"


def draws(seed, count, sigma_v):
    """Fixed-seed threshold offsets of the fingers of one sample."""
    if not sigma_v > 0:
        raise MismatchError(f"sigma {sigma_v} V is not positive")
    return np.random.default_rng(seed).normal(0.0, sigma_v, count)


@dataclasses.dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    least_at: str
    greatest_at: str


def spread(values):
    """Mean, sample standard deviation and ends of a figure over named samples."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples; a spread needs two")
    names = list(values)
    numbers = np.array([values[name] for name in names], float)
    if not np.isfinite(numbers).all():
        raise MismatchError("a sample's figure is not finite")
    low, high = int(np.argmin(numbers)), int(np.argmax(numbers))
    return Spread(len(numbers), float(numbers.mean()), float(numbers.std(ddof=1)), float(numbers[low]),
                  float(numbers[high]), names[low], names[high])


def share(part, whole):
    """The part's variance over the whole's, the share of the spread that the part carries."""
    if not whole.sigma > 0:
        raise MismatchError("the whole spread is zero")
    return (part.sigma / whole.sigma) ** 2


