"""Cost study of the two-tone deck on the extracted tt netlist: run time, floor and IM3 against step,
settling, tolerances and solver, each reading held to the 2.5 ps reference.

The base is sign-off's own run of the bench, so the netlist, models and header are sign-off's:

    signoff sim signoff/lna.toml twotone --corner tt --samples 0
    .venv/bin/python benches/twotone_study.py

Each setting runs each level as its own ngspice process, one thread each, JOBS side by side.
"""

import argparse
import concurrent.futures
import dataclasses
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import benchrun, twotone  # noqa: E402
from towline.extract import ngspice  # noqa: E402

BASE = Path("build/signoff/lna.sim.twotone/spec/twotone/tt")
SPICEINIT = Path("build/signoff/lna.sim.twotone/spice/.spiceinit")
FOLDER = Path("build/twotone_study")
LEVELS = (-60, -50)
JOBS = 8

# readings within this of the reference, floor this far under the IM3 of this IIP3
AGREE_DB = 0.2
TARGET_IIP3_DBM = 20.0
UNDER_DB = 10.0


@dataclasses.dataclass(frozen=True)
class Setting:
    name: str
    step_ps: float = 2.5
    ramp_ns: float = 50.0
    start_ns: float = 100.0
    reltol: float = 1e-6
    abstol: float = 1e-12
    vntol: float = 1e-9
    trtol: float = 7.0
    solver: str = "klu"
    method: str = "trap"

    def options(self):
        line = f".options method={self.method} reltol={self.reltol:g} abstol={self.abstol:g} vntol={self.vntol:g}"
        line += f" trtol={self.trtol:g}" if self.trtol != 7.0 else ""
        return line + (" klu" if self.solver == "klu" else "")


REFERENCE = Setting("reference")
BENCH = Setting("step 4 ps, reltol 1e-5", step_ps=4, reltol=1e-5)
SETTINGS = (
    REFERENCE,
    BENCH,
    Setting("reltol 1e-5", reltol=1e-5),
    Setting("reltol 1e-4", reltol=1e-4),
    Setting("abstol 1e-14", abstol=1e-14),
    Setting("start 70 ns", start_ns=70),
    Setting("start 70 ns, reltol 1e-4", start_ns=70, reltol=1e-4),
    Setting("ramp 25 ns, start 50 ns", ramp_ns=25, start_ns=50),
    Setting("ramp 25 ns, start 50 ns, reltol 1e-5", ramp_ns=25, start_ns=50, reltol=1e-5),
    Setting("start 70 ns, reltol 1e-5", start_ns=70, reltol=1e-5),
    Setting("step 5 ps", step_ps=5),
    Setting("step 10 ps", step_ps=10),
    Setting("step 20 ps", step_ps=20),
    # steps that LTE does not cut
    Setting("step 5 ps, trtol 100", step_ps=5, trtol=100),
    Setting("step 5 ps, trtol 100, reltol 1e-4", step_ps=5, trtol=100, reltol=1e-4),
    Setting("step 10 ps, trtol 100", step_ps=10, trtol=100),
    # Gear damps stiff poles that trap leaves ringing
    Setting("gear", method="gear"),
    Setting("gear, step 5 ps, trtol 100", method="gear", step_ps=5, trtol=100),
    Setting("sparse, step 10 ps", step_ps=10, solver="sparse"),
)


class StudyError(RuntimeError):
    pass


def rewritten(text, setting, level):
    """The bench's deck, as sign-off wrote it, with one setting and one level."""
    swaps = (
        (r"(?m)^\.options method=.*$", setting.options()),
        (r"(?m)^foreach level .*$", f"foreach level {level:g}"),
        (r"(?m)^(\.param pin=\S+ f1=\S+ f2=\S+) ramp=\S+$", rf"\g<1> ramp={setting.ramp_ns:g}n"),
        (r"(?m)^\.param tstep=\S+ start=\S+ window=\S+$",
         f".param tstep={setting.step_ps:g}p start={setting.start_ns:g}n window={{twindow}}"),
    )
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise StudyError(f"the base deck holds {count} lines like {pattern!r}, not one")
    return text


def folder_of(setting, level, root=FOLDER):
    slug = re.sub(r"[^a-z0-9]+", "_", setting.name.lower()).strip("_")
    return root / slug / f"{level:g}"


def write_run(setting, level, base=BASE, spiceinit=SPICEINIT, root=FOLDER):
    """The run folder. One whose deck and netlist are unchanged keeps its last good run."""
    for needed in (base / "run.sp", base / "cells.spice", spiceinit):
        if not needed.is_file():
            raise StudyError(f"{needed} is missing; run signoff sim signoff/lna.toml twotone --corner tt --samples 0 first")
    folder = folder_of(setting, level, root)
    deck = rewritten((base / "run.sp").read_text(), setting, level)
    cells = (base / "cells.spice").read_text()
    if ((folder / SECONDS).is_file() and (folder / "run.sp").read_text() == deck
            and (folder / "cells.spice").read_text() == cells):
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


SECONDS = benchrun.SECONDS


def run(folder):
    """Wall seconds of the run, or of its last good run when kept."""
    try:
        return benchrun.kept_run(folder)
    except benchrun.BenchError as error:
        raise StudyError(str(error)) from None


def reading(folder):
    """The run's one level through each window, read as the bench's post reads it."""
    found = {}
    for window in WINDOWS:
        levels = twotone.sweeps(folder, taper=window).get(False, [])
        if len(levels) != 1:
            raise StudyError(f"{folder}: {len(levels)} levels with the aux path, not one")
        found[window] = levels[0]
    return found


WINDOWS = ("rectangular", "hann")


def target_floor_dbc(level):
    return -2 * (TARGET_IIP3_DBM - level) - UNDER_DB


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    seconds: float
    floors: dict
    worst: dict
    off_grid: float

    @property
    def serves(self):
        window = twotone.BENCH_WINDOW
        return self.worst[window] <= AGREE_DB and all(self.floors[window, level] <= target_floor_dbc(level)
                                                        for level in LEVELS)


def rows(results, levels=LEVELS):
    """One row a setting: its time, floors and largest IM3 difference from the reference in each window."""
    reference = results[REFERENCE.name]
    table = []
    for name, found in results.items():
        floors, worst = {}, {}
        for window in WINDOWS:
            worst[window] = 0.0
            for level in levels:
                products = found[level][1][window].products
                floors[window, level] = max(product.floor_dbc for product in products)
                for product in products:
                    other = reference[level][1][window].product(product.name)
                    worst[window] = max(worst[window], abs(product.im3_dbc - other.im3_dbc))
        off_grid = max(found[level][1][window].off_grid for level in levels for window in WINDOWS)
        table.append(Row(name, sum(found[level][0] for level in levels), floors, worst, off_grid))
    return table


def report(results, levels=LEVELS, jobs=JOBS):
    lines = [f"each level one ngspice process, one thread, {jobs} side by side; the bench's window is "
             f"{twotone.BENCH_WINDOW}; floor target " + ", ".join(f"{target_floor_dbc(level):g} dBc at {level:g} dBm"
                                                              for level in levels), ""]
    head = ["setting", "s, all levels"]
    head += [f"floor dBc {window[:4]} {level:g}" for window in WINDOWS for level in levels]
    head += [f"{product} dBc {level:g}" for level in levels for product in ("915", "885")]
    head += [f"worst dB {window[:4]}" for window in WINDOWS] + ["off grid", "serves"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    table = rows(results, levels)
    for row in table:
        cells = [row.name, f"{row.seconds:.0f}"]
        cells += [f"{row.floors[window, level]:.1f}" for window in WINDOWS for level in levels]
        cells += [f"{results[row.name][level][1][twotone.BENCH_WINDOW].product(product + ' MHz').im3_dbc:.2f}"
                  for level in levels for product in ("915", "885")]
        cells += [f"{row.worst[window]:.2f}" for window in WINDOWS]
        cells += [f"{row.off_grid:.3f}", "yes" if row.serves else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    serving = [row for row in table if row.serves]
    if serving:
        best = min(serving, key=lambda row: row.seconds)
        lines += ["", f"cheapest setting that serves: {best.name}, {best.seconds:.0f} s"]
    else:
        lines += ["", "no setting serves"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/twotone_study.py")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--only", nargs="*", help="names of settings; the reference always runs")
    args = parser.parse_args(argv)
    chosen = [one for one in SETTINGS if one is REFERENCE or not args.only or one.name in args.only]
    try:
        folders = {(one.name, level): write_run(one, level) for one in chosen for level in LEVELS}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            seconds = dict(zip(folders, pool.map(run, folders.values())))
        results = {one.name: {level: (seconds[one.name, level], reading(folders[one.name, level]))
                              for level in LEVELS} for one in chosen}
    except (StudyError, ngspice.ExtractError, twotone.TwoToneError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(results, jobs=args.jobs)
    (FOLDER / "study.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
