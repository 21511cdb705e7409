"""Step convergence of the two-tone deck: each level on the design's schematic and on sign-off's
extracted tt netlist at a ladder of steps, and how far each halving moves every decided IM3 reading.

    signoff sim signoff/lna.toml twotone --corner tt --samples 0
    .venv/bin/python benches/step_study.py

A netlist's step is the largest whose halving moves every decided reading of a level by under
HALVING_DB; a level that shows no such step is not used in a fit (review G2). Each run is its own
ngspice process, one thread, JOBS side by side.
"""

import argparse
import concurrent.futures
import dataclasses
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import benchrun, extract, twotone  # noqa: E402
from towline import design as designs  # noqa: E402
from towline.extract import ngspice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twotone_study  # noqa: E402

FOLDER = Path("build/step_study")
DECK = Path("benches/twotone.sp")
LEVELS = (-60, -50)
LADDERS = {"schematic": (2.5, 1.25, 0.625, 0.3125), "extracted": (4.0, 2.0)}
PRODUCTS = ("915 MHz", "885 MHz")
HALVING_DB = 0.2
JOBS = 8


class StudyError(RuntimeError):
    pass


def schematic_run(chosen, step_ps, level, root=FOLDER):
    """The bench deck at one level on the schematic at tt; a finished folder is kept."""
    folder = root / "schematic" / f"{step_ps:g}ps" / f"{level:g}"
    if (folder / benchrun.SECONDS).is_file():
        return folder
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    text, count = re.subn(r"(?m)^foreach level .*$", f"foreach level {level:g}", text)
    if count != 1:
        raise StudyError(f"{DECK} holds {count} foreach lines of levels, not one")
    deck = folder / "deck.sp"
    deck.write_text(text)
    begin = time.perf_counter()
    try:
        benchrun.run(chosen, extract.corner("tt"), deck.resolve(), folder, (), step_ps=step_ps)
    except benchrun.BenchError as error:
        raise StudyError(str(error)) from None
    (folder / benchrun.SECONDS).write_text(f"{time.perf_counter() - begin:.1f}\n")
    return folder


def extracted_run(step_ps, level, base, spiceinit, root=FOLDER):
    """The bench deck as sign-off wrote it for tt, at one step and level."""
    setting = twotone_study.Setting(f"step {step_ps:g} ps", step_ps=step_ps, reltol=1e-5)
    try:
        folder = twotone_study.write_run(setting, level, base, spiceinit, root / "extracted")
        twotone_study.run(folder)
    except twotone_study.StudyError as error:
        raise StudyError(str(error)) from None
    return folder


def reading(folder):
    """{product: (IM3 dBc, decided)} of the run's one level, read as the bench's post reads it."""
    levels = twotone.sweeps(folder).get(False, [])
    if len(levels) != 1:
        raise StudyError(f"{folder}: {len(levels)} levels with the aux path, not one")
    return {name: (levels[0].product(name).im3_dbc, levels[0].product(name).decided) for name in PRODUCTS}


@dataclasses.dataclass(frozen=True)
class Halving:
    netlist: str
    level: float
    step_ps: float
    moves: dict  # product: dB, or None where either run is not decided

    @property
    def settled(self):
        known = [value for value in self.moves.values() if value is not None]
        return bool(known) and max(known) < HALVING_DB


def halvings(netlist, readings, ladder, levels=LEVELS):
    """Each step of the ladder but the last against its half, at each level."""
    found = []
    for level in levels:
        for step, half in zip(ladder, ladder[1:]):
            if abs(half - step / 2) > 1e-9:
                raise StudyError(f"{netlist}: {half:g} ps is not half of {step:g} ps")
            first, second = readings[step, level], readings[half, level]
            moves = {name: abs(first[name][0] - second[name][0]) if first[name][1] and second[name][1] else None
                     for name in PRODUCTS}
            found.append(Halving(netlist, level, step, moves))
    return found


def chosen_step(rows, level):
    """The largest step whose halving moves every decided reading of the level by under HALVING_DB, or None."""
    settled = [row.step_ps for row in rows if row.level == level and row.settled]
    return max(settled) if settled else None


def report(results):
    lines = [f"| netlist | level dBm | step ps | {' | '.join(f'{name} dBc' for name in PRODUCTS)} | "
             f"{' | '.join(f'{name} move on halving dB' for name in PRODUCTS)} |",
             "|---|---|---|" + "---|" * (2 * len(PRODUCTS))]
    verdicts = []
    for netlist, (readings, ladder) in results.items():
        rows = halvings(netlist, readings, ladder)
        for level in LEVELS:
            for step in ladder:
                first = readings[step, level]
                row = next((one for one in rows if one.level == level and one.step_ps == step), None)
                cells = [netlist, f"{level:g}", f"{step:g}"]
                cells += [f"{first[name][0]:.2f}" + ("" if first[name][1] else ", not decided") for name in PRODUCTS]
                cells += ["" if row is None else ("not decided" if row.moves[name] is None else f"{row.moves[name]:.2f}")
                          for name in PRODUCTS]
                lines.append("| " + " | ".join(cells) + " |")
            step = chosen_step(rows, level)
            verdicts.append(f"{netlist} at {level:g} dBm: " + (f"{step:g} ps" if step is not None else
                            f"no step of {', '.join(f'{one:g}' for one in ladder)} ps shows a halving under "
                            f"{HALVING_DB:g} dB, so the level is not used in a fit"))
    return "\n".join(lines + [""] + verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/step_study.py")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--design", default=extract.DESIGN)
    parser.add_argument("--base", type=Path, default=twotone_study.BASE, help="sign-off's tt run folder of the bench")
    parser.add_argument("--spiceinit", type=Path, default=twotone_study.SPICEINIT)
    parser.add_argument("--only", choices=sorted(LADDERS), nargs="*", default=sorted(LADDERS))
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for netlist in args.only:
                for step in LADDERS[netlist]:
                    for level in LEVELS:
                        if netlist == "schematic":
                            jobs[netlist, step, level] = pool.submit(schematic_run, chosen, step, level)
                        else:
                            jobs[netlist, step, level] = pool.submit(extracted_run, step, level, args.base, args.spiceinit)
            folders = {key: job.result() for key, job in jobs.items()}
        results = {netlist: ({(step, level): reading(folders[netlist, step, level])
                              for step in LADDERS[netlist] for level in LEVELS}, LADDERS[netlist])
                   for netlist in args.only}
    except (StudyError, designs.DesignError, extract.ExtractError, ngspice.ExtractError, twotone.TwoToneError,
            OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(results)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "study.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
