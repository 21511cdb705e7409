"""Currents of a design at each corner, as its bias gives them."""

import concurrent.futures
import dataclasses
import subprocess
from pathlib import Path

from . import extract, kit, netlist, runlog

DECK = Path("benches/op.sp")
BOARD = Path("benches/board.spice")
STANDIN = Path("benches/standin.spice")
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


def _deck(root):
    """The op bench with the replicas' pin wiring taken out, since the schematic has none."""
    lines = (Path(root) / DECK).read_text().splitlines()
    include = ".include standin.spice"
    if include not in lines:
        raise CurrentsError(f"{DECK}: no line {include!r} to follow with the schematic's wiring")
    at = lines.index(include) + 1
    return "\n".join(lines[:at] + [".param wiring=0"] + lines[at:]) + "\n"


def _standin_at(chosen, corner, folder, root):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = corner.models(kit.root(), "towline.currents")
    except kit.KitError as problem:
        raise CurrentsError(str(problem)) from None

    # cells and bench parameters of this design, the board and stand-in as committed
    cells = netlist.lna_core(chosen) + netlist.lna(chosen)
    (folder / "run.sp").write_text(_deck(root).replace(".include design.spice", ".include models.spice\n"
                                                       ".include cells.spice\n.include design.spice", 1))
    (folder / "models.spice").write_text(models)
    (folder / "cells.spice").write_text(cells)
    (folder / "design.spice").write_text(netlist.board(chosen))
    (folder / "board.spice").write_text((Path(root) / BOARD).read_text())
    (folder / "standin.spice").write_text((Path(root) / STANDIN).read_text())
    (folder / ".spiceinit").write_text(extract.SPICEINIT)
    (folder / "run.log").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    try:
        extract.check_log(folder / "run.log")
        values = runlog.logged(folder / "run.log", NAMES)
    except (extract.ExtractError, runlog.LogError) as error:
        raise CurrentsError(f"{corner.name}: {error}") from None
    if done.returncode != 0:
        raise CurrentsError(f"{folder}: ngspice exited with {done.returncode}")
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
