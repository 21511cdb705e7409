"""IIP3 and aux current over 30 fixed-seed samples with M_B's threshold mismatch alone, on a tt run of sign-off.

The base is sign-off's own run of the two-tone bench at tt, so the netlist, models and header are sign-off's
(--base takes another, such as a run on the schematic):

    signoff sim signoff/lna.toml twotone --corner tt --samples 0
    .venv/bin/python benches/mismatch_study.py

Each of M_B's fingers gets its own threshold offset, drawn with the kit's sigma for one finger; every other
device keeps its nominal model. With --signoff FOLDER (sign-off's two-tone runs, build/signoff/lna/spec/twotone)
the spread of sign-off's own samples, with every device's mismatch, is printed beside it.
"""

import argparse
import concurrent.futures
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import design as designs  # noqa: E402
from towline import mismatch, optimise, runlog, twotone  # noqa: E402
from towline.extract import ngspice  # noqa: E402

BASE = Path("build/signoff/lna.sim.twotone/spec/twotone/tt")
SPICEINIT = Path("build/signoff/lna.sim.twotone/spice/.spiceinit")
FOLDER = Path("build/mismatch_study")
DESIGN = Path("design/lna900/design.toml")
SAMPLES = 30
JOBS = 4


class StudyError(RuntimeError):
    pass


def finger_sigma_v(aux):
    """The kit's V_TH sigma of one finger of M_B."""
    return optimise.threshold_sigma_v(designs.Transistor(1, aux.finger_width_um, aux.length_um))


def write_run(sample, cells, aux, sigma_v, base=BASE, spiceinit=SPICEINIT, root=FOLDER):
    """The run folder of one sample. One whose deck and netlist are unchanged keeps its last good run."""
    fingers = mismatch.aux_fingers(cells, aux.finger_width_um, aux.length_um)
    if len(fingers) != aux.fingers:
        raise StudyError(f"the netlist holds {len(fingers)} fingers of M_B, the design {aux.fingers}")
    netlist = mismatch.offset(cells, fingers, mismatch.draws(sample, len(fingers), sigma_v))
    deck = (base / "run.sp").read_text()
    folder = root / f"sample{sample}"
    if ((folder / "run.log").is_file() and (folder / "run.sp").read_text() == deck
            and (folder / "cells.spice").read_text() == netlist):
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(netlist)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run(folder):
    if (folder / "run.log").is_file():
        return folder
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    ngspice.check_log(folder / "ngspice.log")
    (folder / "ngspice.log").rename(folder / "run.log")
    return folder


def reading(folder):
    """IIP3 as the bench's post reads it, and the run's aux current."""
    levels = twotone.sweeps(folder).get(False, [])
    lowest, decided = twotone.lower(levels)
    if not decided:
        raise StudyError(f"{folder}: the lower IIP3 is not decided")
    current = runlog.logged(folder / "run.log", ["aux_ma"])["aux_ma"]
    return lowest.iip3_dbm, current


def signoff_samples(folder):
    """IIP3 and aux current of each of sign-off's mismatch samples, read from its two-tone run folders."""
    runs = sorted(path for path in Path(folder).glob("*sample*") if path.is_dir())
    if len(runs) != SAMPLES:
        raise StudyError(f"{folder}: {len(runs)} sample runs, not {SAMPLES}")
    return {run.name: reading(run) for run in runs}


def line(label, spread, unit):
    return (f"| {label} | {spread.count} | {spread.mean:.3f} | {spread.sigma:.3f} | {spread.least:.3f} ({spread.least_at}) "
            f"| {spread.greatest:.3f} ({spread.greatest_at}) | {unit} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mismatch_study.py")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--base", type=Path, default=BASE, help="a run folder of signoff sim of the two-tone bench at tt")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--signoff", help="sign-off's two-tone run folders, for the spread with every device's mismatch")
    args = parser.parse_args(argv)
    try:
        spiceinit = args.base.parents[2] / "spice" / ".spiceinit"
        for needed in (args.base / "run.sp", args.base / "cells.spice", spiceinit):
            if not needed.is_file():
                raise StudyError(f"{needed} is missing; run signoff sim signoff/lna.toml twotone --corner tt --samples 0 first")
        aux = designs.read(DESIGN).aux
        sigma_v = finger_sigma_v(aux)
        cells = (args.base / "cells.spice").read_text()
        folders = [write_run(sample, cells, aux, sigma_v, args.base, spiceinit, args.out) for sample in range(1, SAMPLES + 1)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(run, folders))
        readings = {folder.name: reading(folder) for folder in folders}
        alone = {"iip3": mismatch.spread({name: value[0] for name, value in readings.items()}),
                 "aux": mismatch.spread({name: value[1] for name, value in readings.items()})}
        every = None
        if args.signoff:
            found = signoff_samples(args.signoff)
            every = {"iip3": mismatch.spread({name: value[0] for name, value in found.items()}),
                     "aux": mismatch.spread({name: value[1] for name, value in found.items()})}
    except (StudyError, mismatch.MismatchError, designs.DesignError, ngspice.ExtractError, twotone.TwoToneError,
            runlog.LogError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = [f"M_B's {aux.fingers} fingers, V_TH sigma {sigma_v * 1e3:.3f} mV a finger "
             f"({sigma_v * 1e3 / aux.fingers ** 0.5:.3f} mV for the device), seeds 1 to {SAMPLES}", "",
             "| mismatch | samples | mean | sigma | least | greatest | unit |", "|---|---|---|---|---|---|---|",
             line("M_B alone, IIP3", alone["iip3"], "dBm"), line("M_B alone, aux current", alone["aux"], "mA")]
    if every:
        lines += [line("every device (sign-off), IIP3", every["iip3"], "dBm"),
                  line("every device (sign-off), aux current", every["aux"], "mA"), "",
                  f"M_B alone carries {100 * mismatch.share(alone['iip3'], every['iip3']):.1f} % of the IIP3 variance "
                  f"and {100 * mismatch.share(alone['aux'], every['aux']):.1f} % of the aux current's"]
    lines += ["", "| sample | IIP3 dBm | aux mA |", "|---|---|---|"]
    lines += [f"| {name} | {value[0]:.3f} | {value[1]:.5f} |" for name, value in readings.items()]
    text = "\n".join(lines)
    (args.out / "study.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
