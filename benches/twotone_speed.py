"""One two-tone run on sign-off's extracted tt netlist beside one on the schematic, and the count of
sign-off's two-tone transients with the wall time that they take.

    signoff sim signoff/lna.toml twotone --corner tt --samples 0
    .venv/bin/python benches/twotone_speed.py
"""

import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towline import benchrun, extract  # noqa: E402
from towline import design as designs  # noqa: E402

EXTRACTED = Path("build/signoff/lna.sim.twotone/spec/twotone/tt")
SPICEINIT = Path("build/signoff/lna.sim.twotone/spice/.spiceinit")
FOLDER = Path("build/twotone_speed")
CONFIG = Path("signoff/lna.toml")
DECKS = {"twotone": Path("benches/twotone.sp"), "cancel": Path("benches/cancel.sp")}
JOBS = 8


class SpeedError(RuntimeError):
    pass


def transients(deck_text):
    """Transients that one run of a deck makes: the product of its nested foreach lists."""
    lists = re.findall(r"(?m)^\s*foreach \w+ (.+)$", deck_text)
    if not lists or not re.search(r"(?m)^\s*tran ", deck_text):
        raise SpeedError("the deck holds no foreach loop around a tran line")
    return math.prod(len(one.split()) for one in lists)


def runs(config_path=CONFIG):
    """{bench: deck runs} of sign-off: one a corner of its rows, and one a sample of a sampled row."""
    config = tomllib.loads(Path(config_path).read_text())
    limits = tomllib.loads((Path(config_path).parent.parent / config["include"]).read_text())
    corners = [one["name"] for one in limits["corner"]]
    found = {}
    for bench in DECKS:
        rows = [row for row in limits["spec"] if row["figure"].split(".")[0] == bench]
        if not rows:
            raise SpeedError(f"no row of the specification reads the {bench} bench")
        plain = {corner for row in rows if "samples" not in row for corner in row.get("corners", corners)}
        sampled = max((row["samples"] for row in rows if "samples" in row), default=0)
        found[bench] = len(plain) + sampled
    return found


def timed(command, folder):
    begin = time.perf_counter()
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / "run.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SpeedError(f"{folder}: ngspice exited with {done.returncode}")
    return time.perf_counter() - begin


def extracted_run(folder=FOLDER / "extracted"):
    for needed in (EXTRACTED / "run.sp", EXTRACTED / "cells.spice", SPICEINIT):
        if not needed.is_file():
            raise SpeedError(f"{needed} is missing; run signoff sim signoff/lna.toml twotone --corner tt --samples 0 first")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(EXTRACTED / name, folder / name)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    return timed(["ngspice", "-b", "run.sp"], folder)


def schematic_run(folder=FOLDER / "schematic"):
    chosen, corner = designs.read(extract.DESIGN), extract.corner("tt")
    begin = time.perf_counter()
    try:
        benchrun.run(chosen, corner, DECKS["twotone"], folder, ())
    except benchrun.BenchError as error:
        raise SpeedError(str(error)) from None
    return time.perf_counter() - begin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/twotone_speed.py")
    parser.add_argument("--jobs", type=int, default=JOBS, help="sign-off's runs side by side")
    args = parser.parse_args(argv)
    try:
        counts = runs()
        per_run = {bench: transients(path.read_text()) for bench, path in DECKS.items()}
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            extracted, schematic = pool.submit(extracted_run), pool.submit(schematic_run)
            extracted, schematic = extracted.result(), schematic.result()
    except (SpeedError, extract.ExtractError, designs.DesignError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    each = extracted / per_run["twotone"]
    print(f"one two-tone run at tt, {per_run['twotone']} transient: extracted {extracted:.0f} s, "
          f"schematic {schematic:.0f} s, {extracted / schematic:.1f} times")
    total = 0
    for bench, count in counts.items():
        total += count * per_run[bench]
        print(f"{bench}: {count} runs of {per_run[bench]} transients")
    longest = max(per_run.values()) * each
    wall = max(total * each / args.jobs, longest)
    print(f"sign-off: {total} extracted transients, {total * each / 60:.0f} CPU minutes, "
          f"at least {wall / 60:.0f} minutes with {args.jobs} side by side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
