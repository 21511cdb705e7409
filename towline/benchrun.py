"""A bench deck of the project on the schematic of one design at one corner, in its own run folder."""

import subprocess
import time
from pathlib import Path

from . import extract, kit, netlist, runlog
from .extract import ngspice

BOARD = Path("benches/board.spice")
STANDIN = Path("benches/standin.spice")
SHARED = (Path("benches/noisefigure.spice"), Path("benches/tones.spice"))

# The extracted block's decks step at 4 ps (tones.spice). The schematic's readings near the null
# move more with the step (review G2, benches/step_study.py), so its runs take their own.
TONES = ".include tones.spice"
SCHEMATIC_STEP_PS = 0.625


def step_line(step_ps):
    return f".param tstep={step_ps:g}p"


# a run folder keeps its wall time here once ngspice has finished cleanly
SECONDS = "seconds"


class BenchError(RuntimeError):
    pass


def kept_run(folder):
    """Wall seconds of ngspice on a folder's run.sp, or of its last clean run when one is kept."""
    folder = Path(folder)
    if (folder / SECONDS).is_file():
        return float((folder / SECONDS).read_text())
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.perf_counter() - begin
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}")
    ngspice.check_log(folder / "run.log")
    (folder / SECONDS).write_text(f"{seconds:.1f}\n")
    return seconds


def deck_text(deck, root=".", step_ps=SCHEMATIC_STEP_PS):
    """The deck with the models and cells included first, the replicas' pin wiring taken out,
    since the schematic has none, and a two-tone deck at the schematic's step."""
    lines = (Path(root) / deck).read_text().splitlines()
    for include in (".include design.spice", ".include standin.spice"):
        if include not in lines:
            raise BenchError(f"{deck}: no line {include!r}")
    at = lines.index(".include design.spice")
    lines[at:at] = [".include models.spice", ".include cells.spice"]
    at = lines.index(".include standin.spice") + 1
    lines[at:at] = [".param wiring=0"]
    if TONES in lines:
        at = lines.index(TONES) + 1
        lines[at:at] = [step_line(step_ps)]
    return "\n".join(lines) + "\n"


def run(chosen, corner, deck, folder, names, root=".", step_ps=SCHEMATIC_STEP_PS):
    """Figures that the deck printed as 'name = number', from one ngspice run on the design's schematic."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = corner.models(kit.root(), "towline.benchrun")
    except kit.KitError as problem:
        raise BenchError(str(problem)) from None
    (folder / "run.sp").write_text(deck_text(deck, root, step_ps))
    (folder / "models.spice").write_text(models)
    (folder / "cells.spice").write_text(netlist.lna_core(chosen) + netlist.lna(chosen))
    (folder / "design.spice").write_text(netlist.board(chosen))
    for part in (BOARD, STANDIN) + SHARED:
        (folder / part.name).write_text((root / part).read_text())
    (folder / ".spiceinit").write_text(extract.SPICEINIT)
    (folder / "run.log").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    try:
        extract.check_log(folder / "run.log")
        values = runlog.logged(folder / "run.log", names)
    except (extract.ExtractError, runlog.LogError) as error:
        raise BenchError(f"{corner.name}: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}")
    return values
