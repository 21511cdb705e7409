"""A short transient of the board with the bias stand-in, and whether it ran to its end."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import extract, kit, rawfile, runlog

DECK = Path("benches/board_transient.sp")
BOARD = ("benches/design.spice", "benches/board.spice")
STANDIN = Path("benches/standin.spice")
CELLS = ("cells/lna_core.spice", "cells/lna.spice")
FOLDER = Path("build/transient")

# the deck's tran line
STOP_S = 2e-9
STEP_S = 2.5e-12
VECTORS = ("v(p2)", "v(vbm)", "v(vba)")


class TransientError(RuntimeError):
    pass


def write_run(folder, corner, cells=CELLS, standin=STANDIN, wiring=0, root="."):
    """Run folder of the deck; the schematic has no pin wiring, so it takes wiring=0."""
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = corner.models(kit.root(), "towline.transient")
    except kit.KitError as problem:
        raise TransientError(str(problem)) from None
    (folder / "models.spice").write_text(models)
    (folder / "cells.spice").write_text("".join((root / name).read_text() for name in cells))
    for name in BOARD:
        shutil.copy(root / name, folder / Path(name).name)
    shutil.copy(root / standin, folder / "standin.spice")
    (folder / "run.spice").write_text(f".param wiring={wiring:g}\n")
    shutil.copy(root / DECK, folder / "run.sp")
    (folder / ".spiceinit").write_text(extract.SPICEINIT)


def check(folder):
    """Operating point and vectors of a finished run; an error where ngspice stopped early or wrote too little."""
    folder = Path(folder)
    try:
        extract.check_log(folder / "run.log")
        operating = runlog.logged(folder / "run.log", ("vbm_op", "vba_op"))
        found = rawfile.read(folder / "tran.raw")
    except (extract.ExtractError, runlog.LogError, rawfile.RawError) as error:
        raise TransientError(str(error)) from None
    for name in ("time",) + VECTORS:
        if name not in found:
            raise TransientError(f"{folder / 'tran.raw'}: no vector {name}")

    # a step-limited run saves at least one point a step
    time = found["time"]
    expected = round(STOP_S / STEP_S)
    if time.size < expected:
        raise TransientError(f"{folder / 'tran.raw'}: {time.size} points, fewer than the {expected} of {STOP_S:g} s at {STEP_S:g} s")
    if time[-1] < STOP_S * (1 - 1e-9):
        raise TransientError(f"{folder / 'tran.raw'}: the run ends at {time[-1]:.6g} s, short of {STOP_S:g} s")
    return operating, found


def run(folder):
    folder = Path(folder)
    for stale in ("run.log", "tran.raw"):
        (folder / stale).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    found = check(folder)
    if done.returncode != 0:
        raise TransientError(f"{folder}: ngspice exited with {done.returncode}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.transient")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="netlists of lna, e.g. the extracted one of a sign-off run")
    parser.add_argument("--standin", type=Path, default=STANDIN)
    parser.add_argument("--wiring", type=float, default=0, help="1 for an extracted lna, whose pin wiring the replicas copy")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    try:
        write_run(args.folder, extract.corner(args.corner), args.cells, args.standin, args.wiring)
        operating, found = run(args.folder)
    except (extract.ExtractError, TransientError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    held = {name: float(abs(found[f"v({name})"] - operating[f"{name}_op"]).max()) for name in ("vbm", "vba")}
    print(f"{args.corner}: ran to {found['time'][-1] * 1e9:.3g} ns in {found['time'].size} points; "
          f"VBM within {held['vbm'] * 1e6:.3g} uV and VBA within {held['vba'] * 1e6:.3g} uV of the operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
