"""Both predictions against a two-tone transient of the schematic, at four aux biases at tt."""

import argparse
import concurrent.futures
import dataclasses
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import design as designs
from . import agree, balance, extract, kit, predict, runlog, spec, twotone, volterra, wnl

DECK = Path("benches/twotone_pre.sp")
BOARD = ("benches/design.spice", "benches/board.spice")
CELLS = ("cells/lna_core.spice", "cells/lna.spice")
FOLDER = Path("build/predict/compare")
MISSES = Path("benches/twotone_pre_misses.toml")
OFFSET_V = 0.05
SWEEP_OFFSETS_V = (-0.04, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.04)
# dense sweep: 101 aux biases at 1 mV, the same points as the models' sweep
DENSE_OFFSETS_V = tuple(round(step * 1e-3, 6) for step in range(-50, 51))
MISS_DB = 3.0
PROCESSES = 4

# window of the deck: settle, then 200 ns at 2.5 ps
START_S = 100e-9
WINDOW_S = 200e-9
STEP_S = 2.5e-12


class CompareError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    vbm: float
    vba: float
    sb_open: bool


@dataclasses.dataclass(frozen=True)
class Reading:
    """One level of one point: the transient's figures and the prediction beside them."""
    point: str
    pin_dbm: float
    level: twotone.Level
    predicted_fund_dbm: float
    predicted_im3_dbm: float
    main_a: float
    aux_a: float
    predicted_main_a: float
    predicted_aux_a: float
    predicted_iip3_dbm: float = math.nan
    balance_iip3_dbm: float = math.nan
    zt915: float = math.nan
    wnl_fund_dbm: float = math.nan
    wnl_im3_dbm: float = math.nan
    wnl_iip3_dbm: float = math.nan
    wnl_zt915: float = math.nan

    @property
    def difference_db(self):
        return self.predicted_im3_dbm - self.level.im3_dbm

    @property
    def miss(self):
        return not self.level.decided or abs(self.difference_db) > MISS_DB

    @property
    def wnl_difference_db(self):
        return self.wnl_im3_dbm - self.level.im3_dbm

    @property
    def wnl_miss(self):
        return not self.level.decided or not abs(self.wnl_difference_db) <= MISS_DB

    def missed(self, model):
        return self.miss if model == "volterra" else self.wnl_miss

    def difference(self, model):
        return self.difference_db if model == "volterra" else self.wnl_difference_db


def points(predictor):
    """Aux path removed, the aux bias 50 mV either side of the Volterra null, and the sized point."""
    bias = predictor.design_bias()
    # a corner without a Volterra null takes the design's aux bias in its place
    _, null, _ = agree.centre(predictor)
    return [Point("removed", bias.vbm, null, True),
            Point("below", bias.vbm, null - OFFSET_V, False),
            Point("above", bias.vbm, null + OFFSET_V, False),
            Point("sized", bias.vbm, bias.vba, False)], null


def write_run(folder, corner, point, pin_dbm):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {corner.name} models, written by towline.compare"] + corner.includes(kit.root())
    (folder / "models.spice").write_text("\n".join(lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]))
    (folder / "cells.spice").write_text("".join(Path(name).read_text() for name in CELLS))
    for name in BOARD:
        shutil.copy(name, folder / Path(name).name)
    (folder / "point.spice").write_text(f"* {point.name} at {pin_dbm:g} dBm, written by towline.compare\n"
                                        f".param vbm_v={point.vbm:.9g} vba_v={point.vba:.9g} sbopen={int(point.sb_open)} pin={pin_dbm:g}\n"
                                        f".param f1={predict.F1:.12g} f2={predict.F2:.12g}\n")
    shutil.copy(DECK, folder / "run.sp")
    (folder / ".spiceinit").write_text(extract.SPICEINIT)


def run(folder):
    """One transient in its folder; gives its wall time in seconds."""
    for stale in ("run.log", "tran.raw"):
        (folder / stale).unlink(missing_ok=True)
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    try:
        extract.check_log(folder / "run.log")
    except extract.ExtractError as error:
        raise CompareError(str(error)) from None
    if done.returncode != 0:
        raise CompareError(f"{folder}: ngspice exited with {done.returncode}")
    return time.perf_counter() - begin


def read(folder, pin_dbm, load_ohm):
    figures = runlog.logged(folder / "run.log", ["main_a", "aux_a", "vx", "zt885", "zt905", "zt915"])
    raw = twotone.read_raw(folder / "tran.raw")
    if "time" not in raw or "v(p2)" not in raw:
        raise CompareError(f"{folder}: tran.raw holds no time or v(p2)")
    # the first saved point falls just after tstart, so the window opens one step late
    level = twotone.level(pin_dbm, raw["time"], raw["v(p2)"], predict.F1, predict.F2, START_S + STEP_S, WINDOW_S, STEP_S, load_ohm)
    return figures, level


def predicted(predictor, point, pin_dbm, figures):
    """Fundamental at f2 and IM3 at 2 f2 - f1 at the load, from the model's X current and the deck's transimpedance."""
    bias = predictor.bias(point.vbm, point.vba, point.sb_open)
    circuit = predictor.circuit(bias)
    amplitude = emf_amplitude(predictor.values["rs"], pin_dbm)
    load = predictor.design.spec.load_ohm
    fund = amplitude * abs(volterra.h1(circuit, predict.F2)) * figures["zt905"]
    im3 = 0.75 * amplitude ** 3 * abs(volterra.h3(circuit, predict.F1, predict.F2)) * figures["zt915"]
    intercepts = volterra.iip3_dbm(circuit, predict.F1, predict.F2), balance.iip3_dbm(circuit, predict.F1, predict.F2)
    return twotone.dbm(fund, load), twotone.dbm(im3, load), bias, intercepts


def solved_wnl(predictor, bias):
    """The WNL model's kernels at a DC point, and its |Z| from X to the load at 2 f2 - f1."""
    network = wnl.lna(predictor, predictor.values_at(bias), sb_open=bias.sb_open)
    referred = wnl.transimpedance(network, wnl.NODES.index("x"), 2 * predict.F2 - predict.F1)
    return wnl.solve(network, predict.F1, predict.F2), float(abs(referred[0]))


def predicted_wnl(predictor, solved, pin_dbm):
    """Fundamental and IM3 at the load, IIP3, and |Z| from X to the load, of the solved WNL model."""
    result, referred = solved
    amplitude = emf_amplitude(predictor.values["rs"], pin_dbm)
    load = predictor.design.spec.load_ohm
    return (twotone.dbm(amplitude * abs(result.h1[0]), load), twotone.dbm(0.75 * amplitude ** 3 * abs(result.h3[0]), load),
            float(result.iip3_dbm()[0]), referred)


def emf_amplitude(rs, pin_dbm):
    """EMF amplitude of a tone of pin_dbm available power from rs."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def compare(chosen, corner, folder=FOLDER, processes=PROCESSES, offsets=None, timings=None):
    """The three points at every level, or with offsets, the aux bias at each offset from the null at -50 dBm.

    The wall time of every transient is appended to timings when it is a list.
    """
    predictor = predict.Predictor(chosen, corner, wiring=False)
    chosen_points, null = points(predictor)
    levels = predict.LEVELS_DBM
    if offsets is not None:
        vbm = chosen_points[0].vbm
        chosen_points = [Point(f"{offset * 1e3:+.0f}mV", vbm, null + offset, False) for offset in offsets]
        levels = predict.LEVELS_DBM[-1:]
    jobs = [(point, pin) for point in chosen_points for pin in levels]
    folders = {}
    for point, pin in jobs:
        folders[point.name, pin] = folder / f"{point.name}_{-pin:g}"
        write_run(folders[point.name, pin], corner, point, pin)
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        elapsed = list(pool.map(run, folders.values()))
    if timings is not None:
        timings.extend(elapsed)

    # the WNL model at the named points only, since every new aux bias costs its own extraction
    readings, solved = [], {}
    for point, pin in jobs:
        figures, level = read(folders[point.name, pin], pin, chosen.spec.load_ohm)
        fund_dbm, im3_dbm, bias, intercepts = predicted(predictor, point, pin, figures)
        model = ()
        if offsets is None:
            if point.name not in solved:
                solved[point.name] = solved_wnl(predictor, bias)
            model = predicted_wnl(predictor, solved[point.name], pin)
        readings.append(Reading(point.name, pin, level, fund_dbm, im3_dbm, figures["main_a"], figures["aux_a"],
                                bias.main_a, bias.aux_a, *intercepts, figures["zt915"], *model))
    return chosen_points, null, readings


def report(chosen_points, null, readings):
    wnl_shown = any(math.isfinite(reading.wnl_im3_dbm) for reading in readings)
    lines = [f"middle at vba = {null:.4f} V, the Volterra null or without one the sized point's; points at vbm = "
             f"{chosen_points[0].vbm:.4f} V",
             "",
             f"{'point':8} {'vba V':>7} {'pin':>5} {'fund sim':>9} {'Volterra':>9} {'WNL':>7} {'IM3 sim':>8} "
             f"{'Volterra':>8} {'diff':>6} {'WNL':>8} {'diff':>6} {'floor dBc':>9} {'decided':>7} {'verdict':>7} {'WNL':>7}"]
    by_name = {point.name: point for point in chosen_points}
    for reading in readings:
        level = reading.level
        lines.append(f"{reading.point:8} {by_name[reading.point].vba:7.4f} {reading.pin_dbm:5.0f} {level.fund_dbm:9.2f} "
                     f"{reading.predicted_fund_dbm:9.2f} {reading.wnl_fund_dbm:7.2f} {level.im3_dbm:8.2f} "
                     f"{reading.predicted_im3_dbm:8.2f} {reading.difference_db:+6.2f} {reading.wnl_im3_dbm:8.2f} "
                     f"{reading.wnl_difference_db:+6.2f} {level.floor_dbc:9.1f} {'yes' if level.decided else 'no':>7} "
                     f"{'miss' if reading.miss else 'within':>7} {'miss' if reading.wnl_miss else 'within':>7}")
    lines.append("")
    lines.append(f"{'point':8} {'main mA sim':>11} {'pred':>7} {'aux mA sim':>10} {'pred':>7} {'IIP3 sim':>8} {'slope':>6} "
                 f"{'Volterra':>8} {'by HB':>7} {'WNL':>7}")
    for point in chosen_points:
        mine = [reading for reading in readings if reading.point == point.name]
        found = twotone.intercept([reading.level for reading in mine])
        first = mine[0]
        lines.append(f"{point.name:8} {first.main_a * 1e3:11.3f} {first.predicted_main_a * 1e3:7.3f} {first.aux_a * 1e3:10.3f} "
                     f"{first.predicted_aux_a * 1e3:7.3f} {found.iip3_dbm:8.2f} {found.slope:6.2f} {first.predicted_iip3_dbm:8.2f} "
                     f"{first.balance_iip3_dbm:7.2f} {first.wnl_iip3_dbm:7.2f}")
    if wnl_shown:
        lines.append("")
        lines.append("|Z| from X to the load at 2 f2 - f1, the deck's .ac against the WNL model's network")
        for point in chosen_points:
            first = [reading for reading in readings if reading.point == point.name][0]
            lines.append(f"{point.name:8} {first.zt915:9.2f} {first.wnl_zt915:9.2f} ohm "
                         f"({20 * math.log10(first.wnl_zt915 / first.zt915):+.2f} dB)")
    lines.append("")
    for model in ("volterra", "wnl") if wnl_shown else ("volterra",):
        misses = sum(reading.missed(model) for reading in readings)
        lines.append(f"{model}: {misses} of {len(readings)} readings miss {MISS_DB:g} dB or are not decided")
    return "\n".join(lines)


def least_lines(chosen_points, readings):
    """Aux bias of the least IM3 in the transients and in the prediction, over a sweep."""
    vbas = [point.vba for point in chosen_points]
    lines = []
    for name, sizes in (("simulated", [reading.level.im3_dbm for reading in readings]),
                        ("predicted", [reading.predicted_im3_dbm for reading in readings])):
        try:
            found = f"{predict.least(vbas, 10 ** (np.array(sizes) / 20)):.4f} V"
        except predict.PredictError as error:
            found = str(error)
        lines.append(f"least IM3, {name}: {found}")
    return "\n".join(lines)


MODELS = ("volterra", "wnl")


def listed_misses(path=MISSES):
    """Points whose readings are known to miss, as {(model, point): reason}."""
    found = {}
    for entry in spec.misses(path, ("model", "point", "reason"), CompareError):
        if entry["model"] not in MODELS:
            raise CompareError(f"{path}: model {entry['model']!r} is not volterra or wnl")
        found[entry["model"], entry["point"]] = entry["reason"]
    return found


def verdict(readings, misses, models=MODELS):
    """Problems of a comparison: an unlisted miss, or a listed point whose readings all agree now."""
    problems = []
    names = {reading.point for reading in readings}
    for model, name in sorted(set(misses) - {(model, name) for model in models for name in names}):
        problems.append(f"listed miss {name} of {model} is not a point of the comparison")
    for model in models:
        for name in sorted(names):
            mine = [reading for reading in readings if reading.point == name]
            missed = [reading for reading in mine if reading.missed(model)]
            if (model, name) in misses:
                if not missed:
                    problems.append(f"listed miss {name} of {model} is within {MISS_DB:g} dB at every level now")
                continue
            for reading in missed:
                state = "is not decided" if not reading.level.decided else f"misses by {reading.difference(model):+.2f} dB"
                problems.append(f"the prediction fails: {model} at {name}, {reading.pin_dbm:g} dBm {state}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.compare")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="fail on a miss that is not in the list of misses")
    parser.add_argument("--sweep", action="store_true", help="aux bias from 40 mV under to 40 mV over the null, at -50 dBm")
    parser.add_argument("--dense", action="store_true", help="101 aux biases at 1 mV from 50 mV under to 50 mV over the null, at -50 dBm")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders and reports")
    parser.add_argument("-j", type=int, default=PROCESSES)
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        corner = extract.corner(args.corner)
        misses = listed_misses()
        offsets = DENSE_OFFSETS_V if args.dense else SWEEP_OFFSETS_V if args.sweep else None
        timings = []
        chosen_points, null, readings = compare(chosen, corner, args.folder, args.j, offsets, timings)
    except predict.PredictError as error:
        # a predictor that places no point fails the check, and is an error otherwise
        if args.check:
            print(f"check-predictor: the prediction fails: {error}", file=sys.stderr)
            return 1
        print(f"error: {error}", file=sys.stderr)
        return 2
    except (designs.DesignError, extract.ExtractError, CompareError, twotone.TwoToneError, runlog.LogError,
            balance.BalanceError, volterra.VolterraError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    text = report(chosen_points, null, readings)
    if args.dense:
        text += "\n" + least_lines(chosen_points, readings)
        text += f"\n{len(timings)} transients took {sum(timings):.1f} s of ngspice, one thread each"
        print(text)
        (args.folder / "dense.txt").write_text(text + "\n")
        return 0
    if args.sweep:
        text += "\n" + least_lines(chosen_points, readings)
        print(text)
        (args.folder / "sweep.txt").write_text(text + "\n")
        return 0
    for (model, name), reason in misses.items():
        text += f"\nlisted miss {name} of {model}: {reason}"
    print(text)
    (args.folder / "report.txt").write_text(text + "\n")
    if args.check:
        problems = verdict(readings, misses)
        for problem in problems:
            print(f"check-predictor: {problem}", file=sys.stderr)
        if problems:
            return 1
        print("check-predictor: every reading of both models outside the listed misses is decided and within 3 dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
