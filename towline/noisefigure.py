"""The noise bench's source and figure on a matched attenuator at the corners' temperatures, and a second
computation of a bench run from ngspice's own noise of a noisy source."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import extract, kit, runlog

STANDARD_KELVIN = 290.0
ZERO_CELSIUS_KELVIN = 273.15

DECK = Path("benches/noise_check.sp")
SHARED = (Path("benches/design.spice"), Path("benches/noisefigure.spice"))
FOLDER = Path("build/noise")
CORNERS = ("tt_cold", "tt", "tt_hot")
LOSS_DB = 10.0

# Agreement of the pad with 1 + (L - 1) T/290. ngspice's figure and the formula agree within 2e-6 dB at all
# three temperatures, and 0.001 dB is a source off 290 K by 0.07 K, where the corner temperature in place of
# 290 K moves the figure by 0.135 dB at 27 C, the least of the three (doc/noise.md).
TOLERANCE_DB = 0.001

# printed on a miss only, never on an error
MISSES = "the attenuator misses"

# the bench's source line, and the run that makes it noisy for the second computation
SOURCE_LINE = re.compile(r"(?m)^(Rsource\s+drive\s+p1\s+\{rsource\})\s+noisy=0[ \t]*$")
SECOND_CONTROL = """* second computation, written by towline.noisefigure: the source noisy at the circuit's temperature
.control
noise v(p2) vsource lin 1 $&fcentre $&fcentre 1
let total_v2 = onoise_spectrum^2
let source_v2 = onoise_rsource^2
let source_celsius = @rsource[temp]
print total_v2
print source_v2
print source_celsius
.endc
"""


class NoiseError(RuntimeError):
    pass


# figures

def decibels(factor):
    if not (math.isfinite(factor) and factor > 0):
        raise NoiseError(f"noise factor {factor!r} is not a positive number")
    return 10 * math.log10(factor)


def kelvin(celsius):
    return celsius + ZERO_CELSIUS_KELVIN


def attenuator_factor(loss_db, celsius):
    """Noise factor of a matched attenuator of loss_db at celsius, from a source at 290 K."""
    loss = 10 ** (loss_db / 10)
    return 1 + (loss - 1) * kelvin(celsius) / STANDARD_KELVIN


def within(measured_db, expected_db, tolerance_db=TOLERANCE_DB):
    return abs(measured_db - expected_db) <= tolerance_db


def from_contributions(total_v2, source_v2, source_kelvin):
    """Noise factor from the total output noise and the source's share of it, the source at source_kelvin."""
    for name, value in (("total", total_v2), ("source", source_v2), ("source temperature", source_kelvin)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r} is not a positive number")
    if source_v2 > total_v2:
        raise NoiseError(f"the source's output noise {source_v2:.6g} is over the total {total_v2:.6g}")
    standard_v2 = source_v2 * STANDARD_KELVIN / source_kelvin
    return 1 + (total_v2 - source_v2) / standard_v2


# runs

def read_log(path, names):
    """Figures of one ngspice log, which must hold no error."""
    try:
        extract.check_log(path)
        return runlog.logged(path, names)
    except (extract.ExtractError, runlog.LogError) as error:
        raise NoiseError(str(error)) from None


def simulate(folder):
    folder = Path(folder)
    (folder / "run.log").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
    except OSError as error:
        raise NoiseError(f"ngspice did not start: {error}") from None
    (folder / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise NoiseError(f"{folder}: ngspice exited with {done.returncode}")
    return folder / "run.log"


def write_check(folder, corner, loss_db=LOSS_DB, root="."):
    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = corner.models(kit.root(), "towline.noisefigure")
    except kit.KitError as problem:
        raise NoiseError(str(problem)) from None
    (folder / "models.spice").write_text(models)
    for name in SHARED:
        shutil.copy(root / name, folder / name.name)
    (folder / "point.spice").write_text(f"* pad of the check, written by towline.noisefigure\n.param loss_db={loss_db:.12g}\n")
    shutil.copy(root / DECK, folder / "run.sp")
    (folder / ".spiceinit").write_text(extract.SPICEINIT)


def check(corners, folder=FOLDER, loss_db=LOSS_DB, root="."):
    """The pad's figure and the formula's at each corner, as (corner, measured dB, expected dB)."""
    readings = []
    for corner in corners:
        run_folder = Path(folder) / corner.name
        write_check(run_folder, corner, loss_db, root)
        measured = read_log(simulate(run_folder), ("nf_db",))["nf_db"]
        readings.append((corner, measured, decibels(attenuator_factor(loss_db, corner.temp))))
    return readings


def write_second(bench, folder):
    """A copy of a noise run whose source is noisy, with a second .noise run that prints each share."""
    bench, folder = Path(bench), Path(folder)
    if not (bench / "run.sp").is_file():
        raise NoiseError(f"{bench}: no run.sp")
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for path in sorted(bench.iterdir()):
        if path.suffix in (".sp", ".spice") and path.is_file():
            text = path.read_text()
            count = len(SOURCE_LINE.findall(text))
            found += [path.name] * count
            (folder / path.name).write_text(SOURCE_LINE.sub(r"\1", text))
    if len(found) != 1:
        raise NoiseError(f"{bench}: {len(found)} noiseless source lines, not one")
    deck = (folder / "run.sp").read_text().rstrip()
    if not deck.lower().endswith(".end"):
        raise NoiseError(f"{bench / 'run.sp'}: the deck does not end with .end")
    (folder / "run.sp").write_text(deck[:-4] + SECOND_CONTROL + ".end\n")
    init = bench / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() if init.is_file() else extract.SPICEINIT)


def second(bench, folder):
    """The bench's nf_db and the same figure from the noisy source's share, in dB."""
    printed = read_log(Path(bench) / "run.log", ("nf_db",))["nf_db"]
    write_second(bench, folder)
    shares = read_log(simulate(folder), ("total_v2", "source_v2", "source_celsius"))
    factor = from_contributions(shares["total_v2"], shares["source_v2"], kelvin(shares["source_celsius"]))
    return printed, decibels(factor)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.noisefigure")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the specification, by name")
    parser.add_argument("--loss-db", type=float, default=LOSS_DB)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--second", type=Path, metavar="RUN",
                        help="a noise bench's run folder, computed again from the noisy source's share")
    args = parser.parse_args(argv)

    try:
        if args.second:
            printed, computed = second(args.second, args.folder / "second" / args.second.name)
            print(f"{args.second}: nf_db {printed:.6f} dB, from the source's share {computed:.6f} dB, "
                  f"{computed - printed:+.2g} dB apart")
            return 0
        corners = [extract.corner(name) for name in args.corners.split(",")]
        readings = check(corners, args.folder, args.loss_db)
    except (extract.ExtractError, NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    missed = 0
    for corner, measured, expected in readings:
        where = f"{corner.name} ({corner.temp:g} C)"
        if within(measured, expected):
            print(f"{where}: {args.loss_db:g} dB pad reads NF {measured:.6f} dB against {expected:.6f} dB, "
                  f"within {TOLERANCE_DB:g} dB")
        else:
            missed += 1
            print(f"{where}: {MISSES} its noise figure, {measured:.6f} dB against {expected:.6f} dB "
                  f"from 1 + (L - 1) T/290, {measured - expected:+.4f} dB apart, over {TOLERANCE_DB:g} dB")
    if missed:
        return 1
    print(f"check-noise: the {args.loss_db:g} dB pad's noise figure is within {TOLERANCE_DB:g} dB of "
          f"1 + (L - 1) T/290 at {len(readings)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
