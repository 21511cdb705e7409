"""Both predictions against two-tone transients of the schematic, at four aux biases at tt."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import design as designs
from . import agree, balance, benchrun, extract, kit, netlist, predict, runlog, spec, twotone, volterra, wnl

DECK = Path("benches/twotone_pre.sp")
BOARD = Path("benches/board.spice")
FOLDER = Path("build/predict/compare")
# list of misses, in the design file's folder
MISSES = "compare_misses.toml"
OFFSET_V = 0.05
SWEEP_OFFSETS_V = (-0.04, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.04)
# dense sweep: 101 aux biases at 1 mV, the same points as the models' sweep
DENSE_OFFSETS_V = tuple(round(step * 1e-3, 6) for step in range(-50, 51))
MISS_DB = 3.0
PROCESSES = 4
MODELS = ("volterra", "wnl")

# window of the deck: settle, then the specification's coherent window at the schematic's step
START_S = 100e-9
STEP_S = benchrun.SCHEMATIC_STEP_PS * 1e-12

# run folder: what a transient reads, what it writes, and the stamp of its last good run
INPUTS = ("run.sp", "models.spice", "cells.spice", "design.spice", "board.spice", "point.spice", ".spiceinit")
OUTPUTS = ("run.log", "tran.raw")
STAMP = "run.done"


class CompareError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    vbm: float
    vba: float
    sb_open: bool


def logged(both):
    """Figures that the deck prints: the DC currents, V_X and the transimpedance at each tone and product."""
    return ["main_a", "aux_a", "vx"] + sorted({tones.figure(frequency) for tones in both
                                              for frequency in (tones.second, tones.product)})


def ac_lines(both):
    """The deck's .ac run over both products and both tones, which lie on one grid, and a measure at each."""
    frequencies = sorted({frequency for tones in both for frequency in (tones.second, tones.product)})
    mega = lambda frequency: f"{frequency / 1e6:.9g}e6"
    lines = [f"ac lin {len(frequencies)} {mega(frequencies[0])} {mega(frequencies[-1])}"]
    lines += [f"meas ac {both[0].figure(frequency)} find vm(p2) at={mega(frequency)}" for frequency in frequencies]
    return lines


@dataclasses.dataclass(frozen=True)
class Reading:
    """One IM3 product at one level of one point: the transient's line and both predictions of it."""
    point: str
    pin_dbm: float
    product: str
    level: twotone.Level
    volterra_tone_dbm: float
    volterra_im3_dbm: float
    main_a: float
    aux_a: float
    predicted_main_a: float
    predicted_aux_a: float
    volterra_iip3_dbm: float = math.nan
    balance_iip3_dbm: float = math.nan
    zt: float = math.nan
    wnl_tone_dbm: float = math.nan
    wnl_im3_dbm: float = math.nan
    wnl_iip3_dbm: float = math.nan
    wnl_zt: float = math.nan

    @property
    def measured(self):
        return self.level.product(self.product)

    def predicted(self, model):
        return self.volterra_im3_dbm if model == "volterra" else self.wnl_im3_dbm

    def difference(self, model):
        return self.predicted(model) - self.measured.im3_dbm

    def missed(self, model):
        """An undecided product is a miss whatever the prediction, and so is a missing one."""
        return not self.measured.decided or not abs(self.difference(model)) <= MISS_DB

    @property
    def bound_dbm(self):
        """Lower bound of IIP3 that an undecided level gives, IM3 and floor added as amplitudes."""
        return twotone.fit([self.level], self.product).iip3_dbm


def points(predictor):
    """Aux path removed, the design's aux bias, and that bias 50 mV either side, at the design's main bias.

    The points follow the design and not a predictor, so a change of either model leaves the
    transients as they were and the cached runs serve.
    """
    bias = predictor.design_bias()
    return [Point("removed", bias.vbm, bias.vba, True),
            Point("below", bias.vbm, bias.vba - OFFSET_V, False),
            Point("sized", bias.vbm, bias.vba, False),
            Point("above", bias.vbm, bias.vba + OFFSET_V, False)]


def write_run(folder, corner, point, pin_dbm, chosen):
    """A run folder of the design's own netlists, so that a copy of the design runs as it is."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(corner.models(kit.root(), "towline.compare"))
    (folder / "cells.spice").write_text(netlist.lna_core(chosen) + netlist.lna(chosen))
    (folder / "design.spice").write_text(netlist.board(chosen))
    shutil.copy(BOARD, folder / BOARD.name)
    first, second = chosen.spec.tones_hz
    (folder / "point.spice").write_text(f"* {point.name} at {pin_dbm:g} dBm, written by towline.compare\n"
                                        f".param vbm_v={point.vbm:.9g} vba_v={point.vba:.9g} sbopen={int(point.sb_open)} pin={pin_dbm:g}\n"
                                        f".param f1={first:.12g} f2={second:.12g} tstep={STEP_S:.6g} "
                                        f"window={chosen.spec.window_s:.9g}\n")
    (folder / "run.sp").write_text(deck_text(predict.products(chosen.spec)))
    (folder / ".spiceinit").write_text(extract.SPICEINIT)


def deck_text(both):
    """The deck with its .ac run at the design's tones and products."""
    text = DECK.read_text()
    found = re.findall(r"(?m)^ac lin .*\n(?:meas ac .*\n)+", text)
    if len(found) != 1:
        raise CompareError(f"{DECK} holds no single .ac run with its measures")
    return text.replace(found[0], "\n".join(ac_lines(both)) + "\n")


# transient cache

def inputs_hash(folder):
    """SHA-256 over every file that the run reads, by name and content."""
    digest = hashlib.sha256()
    for name in INPUTS:
        path = Path(folder) / name
        if not path.is_file():
            raise CompareError(f"{path}: input of the run is missing")
        data = path.read_bytes()
        digest.update(f"{name} {len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()


def reused(folder):
    """Wall time of the folder's last good run when its inputs and outputs are as that run left them, else None."""
    folder = Path(folder)
    try:
        stamp = dict(line.split(" ", 1) for line in (folder / STAMP).read_text().splitlines())
        seconds = float(stamp["seconds"])
    except (OSError, ValueError, KeyError):
        return None
    if stamp.get("inputs") != inputs_hash(folder) or not all((folder / name).is_file() for name in OUTPUTS):
        return None
    return seconds


def run(folder, reuse=True):
    """One transient in its folder, or the last good one when nothing has changed; gives (seconds, reused).

    The stamp is written only after the log check passes, so a failed run always runs again.
    """
    folder = Path(folder)
    if reuse and (seconds := reused(folder)) is not None:
        return seconds, True
    for stale in (STAMP, *OUTPUTS):
        (folder / stale).unlink(missing_ok=True)
    inputs = inputs_hash(folder)
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.perf_counter() - begin
    (folder / "run.log").write_text(done.stdout)
    try:
        extract.check_log(folder / "run.log")
    except extract.ExtractError as error:
        raise CompareError(str(error)) from None
    if done.returncode != 0:
        raise CompareError(f"{folder}: ngspice exited with {done.returncode}")
    if not (folder / "tran.raw").is_file():
        raise CompareError(f"{folder}: ngspice wrote no tran.raw")
    (folder / STAMP).write_text(f"inputs {inputs}\nseconds {seconds:.3f}\n")
    return seconds, False


# readings

def read(folder, pin_dbm, chosen_spec):
    figures = runlog.logged(folder / "run.log", logged(predict.products(chosen_spec)))
    raw = twotone.read_raw(folder / "tran.raw")
    if "time" not in raw or "v(p2)" not in raw:
        raise CompareError(f"{folder}: tran.raw holds no time or v(p2)")
    # the first saved point falls just after tstart, so the window opens one step late
    level = twotone.level(pin_dbm, raw["time"], raw["v(p2)"], *chosen_spec.tones_hz, START_S + STEP_S, chosen_spec.window_s,
                          STEP_S, chosen_spec.load_ohm)
    return figures, level


def finite(what, *values):
    if not all(math.isfinite(value) for value in values):
        raise CompareError(f"{what} is not a finite number: {', '.join(f'{value:g}' for value in values)}")
    return values


def predicted(predictor, circuit, tones, pin_dbm, figures):
    """Tone and IM3 at the load for one product, from the Volterra model's X current and the deck's transimpedance."""
    amplitude = emf_amplitude(predictor.values["rs"], pin_dbm)
    load = predictor.design.spec.load_ohm
    tone = amplitude * abs(volterra.h1(circuit, tones.second)) * figures[tones.figure(tones.second)]
    im3 = 0.75 * amplitude ** 3 * abs(volterra.h3(circuit, tones.first, tones.second)) * figures[tones.figure(tones.product)]
    return finite(f"the Volterra model's tone and IM3 at {tones.name}", twotone.dbm(tone, load), twotone.dbm(im3, load))


def intercepts(circuit, tones):
    return finite(f"the Volterra model's IIP3 at {tones.name}", float(volterra.iip3_dbm(circuit, tones.first, tones.second)),
                  balance.iip3_dbm(circuit, tones.first, tones.second))


def solved_wnl(predictor, bias):
    """The WNL model's network at a DC point, solved for each product, with its |Z| from X to the load there."""
    network = wnl.lna(predictor, predictor.values_at(bias), sb_open=bias.sb_open)
    solved = {}
    for tones in predictor.products:
        referred = wnl.transimpedance(network, wnl.NODES.index("x"), tones.product)
        solved[tones.name] = wnl.solve(network, tones.first, tones.second), float(abs(referred[0]))
    return solved


def predicted_wnl(predictor, solved, tones, pin_dbm):
    """Tone, IM3 and IIP3 of one product, and |Z| from X to the load there, of the solved WNL model."""
    result, referred = solved
    amplitude = emf_amplitude(predictor.values["rs"], pin_dbm)
    load = predictor.design.spec.load_ohm
    return finite(f"the WNL model's figures at {tones.name}", twotone.dbm(amplitude * abs(result.h1[0]), load),
                  twotone.dbm(0.75 * amplitude ** 3 * abs(result.h3[0]), load), float(result.iip3_dbm()[0]), referred)


def emf_amplitude(rs, pin_dbm):
    """EMF amplitude of a tone of pin_dbm available power from rs."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def compare(chosen, corner, folder=FOLDER, processes=PROCESSES, offsets=None, timings=None, levels=None):
    """The named points at each level, or with offsets, the aux bias at each offset from the Volterra null at -50 dBm.

    Gives the points, the middle's aux bias and the readings. Each transient's wall time and whether
    it was reused is appended to timings when that is a list.
    """
    predictor = predict.Predictor(chosen, corner, wiring=False)
    if offsets is None:
        chosen_points = points(predictor)
        middle = chosen_points[2].vba
        levels = predict.LEVELS_DBM if levels is None else tuple(levels)
    else:
        # the sweeps keep the Volterra null as their middle, or the design's aux bias where it has none
        bias, middle, _ = agree.centre(predictor)
        chosen_points = [Point(f"{offset * 1e3:+.0f}mV", bias.vbm, middle + offset, False) for offset in offsets]
        levels = predict.LEVELS_DBM[-1:]
    jobs = [(point, pin) for point in chosen_points for pin in levels]
    folders = {}
    for point, pin in jobs:
        folders[point.name, pin] = folder / f"{point.name}_{-pin:g}"
        write_run(folders[point.name, pin], corner, point, pin, chosen)
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        elapsed = list(pool.map(run, folders.values()))
    if timings is not None:
        timings.extend(elapsed)

    # the WNL model at the named points only, since every new aux bias costs its own extraction
    readings, solved = [], {}
    for point, pin in jobs:
        figures, level = read(folders[point.name, pin], pin, chosen.spec)
        bias = predictor.bias(point.vbm, point.vba, point.sb_open)
        circuit = predictor.circuit(bias)
        if offsets is None and point.name not in solved:
            solved[point.name] = solved_wnl(predictor, bias)
        for tones in predictor.products:
            model = predicted_wnl(predictor, solved[point.name][tones.name], tones, pin) if offsets is None else ()
            readings.append(Reading(point.name, pin, tones.name, level, *predicted(predictor, circuit, tones, pin, figures),
                                    figures["main_a"], figures["aux_a"], bias.main_a, bias.aux_a, *intercepts(circuit, tones),
                                    figures[tones.figure(tones.product)], *model))
    return chosen_points, middle, readings


# report

def fit_label(found):
    if found.floor_limited:
        return "bound"
    return "slope 3" if found.slope_assumed else f"{found.decided} levels"


def report(chosen_points, middle, readings, both, sweep=False):
    wnl_shown = any(math.isfinite(reading.wnl_im3_dbm) for reading in readings)
    if sweep:
        heading = f"middle at vba = {middle:.4f} V, the Volterra null or without one the design's aux bias"
    else:
        heading = f"points around the design's aux bias, vba = {middle:.4f} V"
    lines = [f"{heading}; vbm = {chosen_points[0].vbm:.4f} V",
             "each IM3 product is read against its nearer tone, "
             + " and ".join(f"{tones.name} against {tones.second / 1e6:g} MHz" for tones in both),
             "",
             f"{'point':8} {'vba V':>7} {'pin':>5} {'product':>8} {'tone sim':>9} {'Volterra':>9} {'WNL':>7} {'IM3 sim':>8} "
             f"{'Volterra':>8} {'diff':>6} {'WNL':>8} {'diff':>6} {'floor dBc':>9} {'decided':>7} {'verdict':>7} {'WNL':>7}"]
    by_name = {point.name: point for point in chosen_points}
    for reading in readings:
        measured = reading.measured
        lines.append(f"{reading.point:8} {by_name[reading.point].vba:7.4f} {reading.pin_dbm:5.0f} {reading.product:>8} "
                     f"{measured.tone_dbm:9.2f} {reading.volterra_tone_dbm:9.2f} {reading.wnl_tone_dbm:7.2f} {measured.im3_dbm:8.2f} "
                     f"{reading.volterra_im3_dbm:8.2f} {reading.difference('volterra'):+6.2f} {reading.wnl_im3_dbm:8.2f} "
                     f"{reading.difference('wnl'):+6.2f} {measured.floor_dbc:9.1f} {'yes' if measured.decided else 'no':>7} "
                     f"{'miss' if reading.missed('volterra') else 'within':>7} {'miss' if reading.missed('wnl') else 'within':>7}")

    lines += ["", f"{'point':8} {'main mA sim':>11} {'pred':>7} {'aux mA sim':>10} {'pred':>7}"]
    for point in chosen_points:
        first = [reading for reading in readings if reading.point == point.name][0]
        lines.append(f"{point.name:8} {first.main_a * 1e3:11.3f} {first.predicted_main_a * 1e3:7.3f} {first.aux_a * 1e3:10.3f} "
                     f"{first.predicted_aux_a * 1e3:7.3f}")

    lines += ["", f"{'point':8} {'product':>8} {'IIP3 sim':>8} {'slope':>6} {'fit':>8} {'Volterra':>8} {'by HB':>7} {'WNL':>7}"]
    lowest = []
    for point in chosen_points:
        mine = [reading for reading in readings if reading.point == point.name]
        levels = list({reading.pin_dbm: reading.level for reading in mine}.values())
        for found in twotone.fits(levels):
            first = [reading for reading in mine if reading.product == found.product][0]
            lines.append(f"{point.name:8} {found.product:>8} {found.iip3_dbm:8.2f} {found.slope:6.2f} {fit_label(found):>8} "
                         f"{first.volterra_iip3_dbm:8.2f} {first.balance_iip3_dbm:7.2f} {first.wnl_iip3_dbm:7.2f}")
        found = twotone.intercept(levels)
        lowest.append(f"{point.name:8} {found.iip3_dbm:8.2f} dBm at {found.product}"
                      + (", a lower bound from the floor" if found.floor_limited else ""))
    lines += ["", "lower IIP3 of the two products, transients"] + lowest

    if wnl_shown:
        lines += ["", "|Z| from X to the load at each product, the deck's .ac against the WNL model's network"]
        for point in chosen_points:
            for tones in both:
                first = [reading for reading in readings if reading.point == point.name and reading.product == tones.name][0]
                lines.append(f"{point.name:8} {tones.name:>8} {first.zt:9.2f} {first.wnl_zt:9.2f} ohm "
                             f"({20 * math.log10(first.wnl_zt / first.zt):+.2f} dB)")
    lines.append("")
    for model in MODELS if wnl_shown else ("volterra",):
        misses = sum(reading.missed(model) for reading in readings)
        lines.append(f"{model}: {misses} of {len(readings)} readings miss {MISS_DB:g} dB or are not decided")
    return "\n".join(lines)


def least_lines(chosen_points, readings):
    """Aux bias of the least IM3 of each product in the transients and in the Volterra prediction, over a sweep."""
    vbas = [point.vba for point in chosen_points]
    lines = []
    for product in dict.fromkeys(reading.product for reading in readings):
        mine = [reading for reading in readings if reading.product == product]
        for name, sizes in (("simulated", [reading.measured.im3_dbm for reading in mine]),
                            ("predicted", [reading.volterra_im3_dbm for reading in mine])):
            try:
                found = f"{predict.least(vbas, 10 ** (np.array(sizes) / 20)):.4f} V"
            except predict.PredictError as error:
                found = str(error)
            lines.append(f"least IM3 at {product}, {name}: {found}")
    return "\n".join(lines)


def timing_line(timings):
    ran = sum(not was_reused for _, was_reused in timings)
    return (f"{len(timings)} transients took {sum(seconds for seconds, _ in timings):.1f} s of ngspice, one thread each, "
            f"{ran} run now and {len(timings) - ran} reused")


# verdict

@dataclasses.dataclass(frozen=True)
class Listed:
    """One listed miss; worst is the largest |difference| in dB when it misses, the IIP3 bound in dBm when not decided."""
    state: str
    worst: float
    reason: str

    def recorded(self):
        if self.state == "misses":
            return f"misses, recorded worst {self.worst:g} dB"
        return f"not decided, recorded IIP3 of at least {self.worst:g} dBm"


STATES = ("misses", "not decided")


def listed_misses(path, both):
    """Products of points whose readings are known to miss, as {(model, point, product): Listed}."""
    found = {}
    names = {tones.name for tones in both}
    for entry in spec.misses(path, ("model", "point", "product", "state", "reason"), CompareError, numbers=("worst",)):
        if entry["model"] not in MODELS:
            raise CompareError(f"{path}: model {entry['model']!r} is not volterra or wnl")
        if entry["product"] not in names:
            raise CompareError(f"{path}: product {entry['product']!r} is not one of {', '.join(sorted(names))}")
        if entry["state"] not in STATES:
            raise CompareError(f"{path}: state {entry['state']!r} is not misses or not decided")
        key = entry["model"], entry["point"], entry["product"]
        if entry["state"] == "misses" and not entry["worst"] > MISS_DB:
            raise CompareError(f"{path}: {key[1]} at {key[2]} of {key[0]} records {entry['worst']:g} dB, within {MISS_DB:g} dB")
        if key in found:
            raise CompareError(f"{path}: {key[1]} at {key[2]} of {key[0]} is listed twice")
        found[key] = Listed(entry["state"], float(entry["worst"]), entry["reason"])
    return found


def design_misses(design, both):
    """The listed misses of a design, from the list in its folder; a design without one has none."""
    path = Path(design).parent / MISSES
    return listed_misses(path, both) if path.exists() else {}


def verdict(readings, misses, models=MODELS):
    """Problems of a comparison: an unlisted miss, a listed one past its recorded figure, or one that agrees now.

    A listed product that is not decided still fails on a decided level over 3 dB, and one that
    misses fails on a level that is not decided, as neither figure covers it.
    """
    problems = []
    keys = {(reading.point, reading.product) for reading in readings}
    for model, name, product in sorted(set(misses) - {(model, *key) for model in models for key in keys}):
        problems.append(f"listed miss {name} at {product} of {model} is not a reading of the comparison")
    for model in models:
        for name, product in sorted(keys):
            mine = [reading for reading in readings if (reading.point, reading.product) == (name, product)]
            missed = [reading for reading in mine if reading.missed(model)]
            listed = misses.get((model, name, product))
            if listed is None:
                problems += [failed(model, reading) for reading in missed]
                continue
            if not missed:
                problems.append(f"listed miss {name} at {product} of {model} is within {MISS_DB:g} dB at every level now")
                continue
            if listed.state == "misses":
                for reading in missed:
                    if not reading.measured.decided:
                        problems.append(failed(model, reading))
                    elif not abs(reading.difference(model)) <= listed.worst:
                        problems.append(f"{failed(model, reading)}, past the recorded {listed.worst:g} dB")
                continue
            problems += [failed(model, reading) for reading in missed if reading.measured.decided]
            undecided = [reading for reading in mine if not reading.measured.decided]
            if undecided:
                bound = max(reading.bound_dbm for reading in undecided)
                if not bound >= listed.worst:
                    problems.append(f"listed miss {name} at {product} of {model} gives IIP3 of at least {bound:.2f} dBm, "
                                    f"under the recorded {listed.worst:g} dBm")
    return problems


def failed(model, reading):
    state = "is not decided" if not reading.measured.decided else f"misses by {reading.difference(model):+.2f} dB"
    return f"the prediction fails: {model} at {reading.point}, {reading.product}, {reading.pin_dbm:g} dBm {state}"


def parse_levels(text):
    """Levels in dBm from a comma-separated list such as -60,-55,-50."""
    try:
        levels = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of levels in dBm such as -60,-50") from None
    if not all(math.isfinite(level) for level in levels) or len(set(levels)) != len(levels):
        raise argparse.ArgumentTypeError(f"{text!r} needs finite levels, each once")
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.compare")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="fail on a miss that the design's list of misses does not hold")
    parser.add_argument("--levels", type=parse_levels, help="levels in dBm a tone of the named points, such as -50 or -60,-55,-50")
    parser.add_argument("--sweep", action="store_true", help="aux bias from 40 mV under to 40 mV over the Volterra null, at -50 dBm")
    parser.add_argument("--dense", action="store_true", help="101 aux biases at 1 mV from 50 mV under to 50 mV over the Volterra null, at -50 dBm")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folders and reports")
    parser.add_argument("-j", type=int, default=PROCESSES)
    args = parser.parse_args(argv)
    if args.levels and (args.sweep or args.dense):
        parser.error("--levels applies to the named points, and the sweeps run at -50 dBm")

    # Every error exits 2 with its own message, and exit 1 is kept for readings that miss. Python
    # itself exits 1 on an uncaught exception, so a crash in either model is caught here too.
    try:
        chosen = designs.read(args.design)
        corner = extract.corner(args.corner)
        both = predict.products(chosen.spec)
        misses = design_misses(args.design, both)
        offsets = DENSE_OFFSETS_V if args.dense else SWEEP_OFFSETS_V if args.sweep else None
        timings = []
        chosen_points, middle, readings = compare(chosen, corner, args.folder, args.j, offsets, timings, args.levels)
        text = report(chosen_points, middle, readings, both, sweep=offsets is not None)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    if args.dense or args.sweep:
        text += "\n" + least_lines(chosen_points, readings)
        text += "\n" + timing_line(timings)
        print(text)
        (args.folder / ("dense.txt" if args.dense else "sweep.txt")).write_text(text + "\n")
        return 0
    for (model, name, product), listed in misses.items():
        text += f"\nlisted miss {name} at {product} of {model} ({listed.recorded()}): {listed.reason}"
    text += "\n" + timing_line(timings)
    print(text)
    (args.folder / "report.txt").write_text(text + "\n")
    if args.check:
        # the bound of an undecided level is computed here, so a crash in it exits 2 as well
        try:
            problems = verdict(readings, misses)
        except Exception as error:
            print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
            return 2
        for problem in problems:
            print(f"check-predictor: {problem}", file=sys.stderr)
        if problems:
            return 1
        print("check-predictor: every reading of both models outside the listed misses is decided and within 3 dB, "
              "and no listed miss is past its recorded figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
