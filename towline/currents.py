"""Currents of a design at each corner, as its bias gives them."""

import concurrent.futures
import dataclasses
from pathlib import Path

from . import benchrun

DECK = Path("benches/op.sp")
FOLDER = Path("build/optimise/op")
NAMES = ("idd_ma", "main_ma", "aux_ma")
SOURCES = ("standin", "lna_bias")


class CurrentsError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Currents:
    """Supply, main and aux currents of one corner in mA, and what set them."""
    corner: str
    idd_ma: float
    main_ma: float
    aux_ma: float
    source: str


def _standin_at(chosen, corner, folder, root):
    try:
        values = benchrun.run(chosen, corner, DECK, folder, NAMES, root)
    except benchrun.BenchError as error:
        raise CurrentsError(str(error)) from None
    return Currents(corner.name, values["idd_ma"], values["main_ma"], values["aux_ma"], "standin")


def at_corners(chosen, corners, source="standin", folder=FOLDER, root=".", processes=3):
    """Currents of the design at every corner.

    The stand-in of the benches holds the design currents with ideal sources into unit-finger
    replicas. Once lna_bias exists its operating point at each corner gives them instead.
    """
    if source not in SOURCES:
        raise CurrentsError(f"no bias source {source!r} (known: {', '.join(SOURCES)})")
    if source == "lna_bias":
        raise CurrentsError("lna_bias is not built yet, so its currents at the corners cannot be run")
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        found = pool.map(lambda corner: _standin_at(chosen, corner, folder / corner.name, root), corners)
        return {currents.corner: currents for currents in found}
