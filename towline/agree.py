"""The weak-nonlinearity model against the Volterra model over aux bias and L_B, at every corner."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import design as designs
from . import extract, predict, spec, volterra, wnl

SPAN_V = 0.05
STEP_V = 1e-3
LB_SCALES = tuple(float(value) for value in np.geomspace(0.5, 2.0, 31))
# a point is near the null where either model cancels more than half of its main path's IM3
NEAR_NULL = 0.5
MISS_DB = 1.0
MISSES = Path("benches/wnl_misses.toml")
OUT = Path("build/predict/agreement.txt")


class AgreeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Both models over one swept quantity at one corner; IM3 currents at X per EMF cubed."""
    corner: str
    quantity: str
    values: np.ndarray
    volterra_total: np.ndarray
    volterra_main: np.ndarray
    volterra_iip3: np.ndarray
    wnl_total: np.ndarray
    wnl_main: np.ndarray
    wnl_iip3: np.ndarray

    @property
    def difference(self):
        """|I_wnl - I_volterra| on the scale of the Volterra model's main-path IM3."""
        return np.abs(self.wnl_total - self.volterra_total) / np.abs(self.volterra_main)

    @property
    def near_null(self):
        return ((np.abs(self.volterra_total / self.volterra_main) < NEAR_NULL)
                | (np.abs(self.wnl_total / self.wnl_main) < NEAR_NULL))

    @property
    def misses(self):
        """Indices of points away from the null whose IIP3 differ by more than MISS_DB."""
        return np.flatnonzero(~self.near_null & (np.abs(self.wnl_iip3 - self.volterra_iip3) > MISS_DB))


def centre(predictor):
    """Middle of the sweeps: the Volterra null at the design's main bias, else the design's aux bias."""
    bias = predictor.design_bias()
    try:
        return bias, predictor.null(bias.vbm), True
    except predict.PredictError as error:
        if "edge" not in str(error):
            raise
        return bias, bias.vba, False


def sweeps(chosen, corner, cache=extract.CACHE):
    """Aux bias over the null +- SPAN_V, and L_B over LB_SCALES at the middle's bias."""
    predictor = predict.Predictor(chosen, corner, cache=cache)
    bias, middle, found = centre(predictor)
    vbas = middle + STEP_V * np.arange(-round(SPAN_V / STEP_V), round(SPAN_V / STEP_V) + 1)

    circuits = predictor.sweep(bias.vbm, vbas)
    network, _ = wnl.aux_sweep(predictor, bias.vbm, vbas)
    by_bias = _both(corner.name, "vba", vbas, circuits, network)

    point = predictor.bias(bias.vbm, middle)
    circuit = predictor.circuit(point)
    lbs = chosen.board.l_b_nh * 1e-9 * np.array(LB_SCALES)
    resistances = predictor.series_ohm(lbs)
    circuits = [dataclasses.replace(circuit, lb=float(lb), rlb=float(r)) for lb, r in zip(lbs, resistances)]
    values = predictor.values_at(point)
    network = wnl.lna(predictor, predict.spread(values, len(lbs)), lb=lbs, rlb=resistances)
    by_lb = _both(corner.name, "lb", lbs, circuits, network)
    return middle, found, by_bias, by_lb


def _both(corner, quantity, values, circuits, network):
    main, aux = volterra.im3_parts(circuits, predict.F1, predict.F2)
    found = wnl.x_currents(network, predict.F1, predict.F2)
    return Sweep(corner, quantity, np.asarray(values), main + aux, main, volterra.iip3_dbm(circuits, predict.F1, predict.F2),
                 found.total, found.main, found.iip3_dbm)


# listed misses

def listed_misses(path=MISSES):
    """Sweeps known to hold points that miss, as {(corner, quantity): reason}."""
    found = {}
    for entry in spec.misses(path, ("corner", "sweep", "reason"), AgreeError):
        if entry["sweep"] not in ("vba", "lb"):
            raise AgreeError(f"{path}: sweep {entry['sweep']!r} is not vba or lb")
        found[entry["corner"], entry["sweep"]] = entry["reason"]
    return found


def verdict(found, misses):
    """Problems: a sweep with unlisted misses, or a listed sweep that agrees everywhere now."""
    problems = []
    names = {(sweep.corner, sweep.quantity) for sweep in found}
    for key in sorted(set(misses) - names):
        problems.append(f"listed miss {key[0]} {key[1]} is not a sweep of the run")
    for sweep in found:
        key = (sweep.corner, sweep.quantity)
        count = sweep.misses.size
        if key in misses and not count:
            problems.append(f"listed miss {key[0]} {key[1]} agrees within {MISS_DB:g} dB away from the null now")
        elif count and key not in misses:
            worst = sweep.misses[np.argmax(np.abs(sweep.wnl_iip3 - sweep.volterra_iip3)[sweep.misses])]
            problems.append(f"{key[0]} {key[1]}: {count} points differ by more than {MISS_DB:g} dB of IIP3, "
                            f"worst {sweep.wnl_iip3[worst] - sweep.volterra_iip3[worst]:+.2f} dB")
    return problems


# report

def _value(sweep, index):
    return f"{sweep.values[index]:.4f} V" if sweep.quantity == "vba" else f"{sweep.values[index] * 1e9:.3f} nH"


def least_value(sweep, total):
    """Swept value of the least |IM3|, or 'edge' where it lies at an end of the sweep."""
    try:
        found = predict.least(sweep.values, np.abs(total))
    except predict.PredictError as error:
        if "edge" not in str(error):
            raise
        return "edge"
    return f"{found:.4f}" if sweep.quantity == "vba" else f"{found * 1e9:.3f}"


def summary_lines(found, middles):
    lines = [f"{'corner':8} {'sweep':5} {'middle':>9} {'largest':>8} {'at':>10} {'main dB':>8} {'IIP3 V':>15} "
             f"{'IIP3 WNL':>15} {'misses':>6} {'worst':>6} {'least V':>7} {'least WNL':>9}"]
    for sweep in found:
        middle, null_found = middles[sweep.corner]
        largest = int(np.argmax(sweep.difference))
        main_db = 20 * np.log10(np.abs(sweep.wnl_main / sweep.volterra_main))
        away = np.abs(sweep.wnl_iip3 - sweep.volterra_iip3)
        away = np.where(sweep.near_null, 0.0, away)
        worst = int(np.argmax(away))
        lines.append(f"{sweep.corner:8} {sweep.quantity:5} {middle:8.4f}{'' if null_found else '*'} "
                     f"{sweep.difference[largest]:8.3f} {_value(sweep, largest):>10} "
                     f"{main_db.min():+4.1f}..{main_db.max():+4.1f} "
                     f"{sweep.volterra_iip3.min():6.2f}..{sweep.volterra_iip3.max():6.2f} "
                     f"{sweep.wnl_iip3.min():6.2f}..{sweep.wnl_iip3.max():6.2f} {sweep.misses.size:6d} "
                     f"{sweep.wnl_iip3[worst] - sweep.volterra_iip3[worst]:+6.2f} "
                     f"{least_value(sweep, sweep.volterra_total):>7} {least_value(sweep, sweep.wnl_total):>9}")
    return lines


def miss_lines(found):
    lines = [f"{'corner':8} {'sweep':5} {'value':>10} {'IIP3 V':>7} {'IIP3 WNL':>8} {'diff':>6} {'V/main':>7} {'WNL/main':>8}"]
    for sweep in found:
        for index in sweep.misses:
            lines.append(f"{sweep.corner:8} {sweep.quantity:5} {_value(sweep, index):>10} {sweep.volterra_iip3[index]:7.2f} "
                         f"{sweep.wnl_iip3[index]:8.2f} {sweep.wnl_iip3[index] - sweep.volterra_iip3[index]:+6.2f} "
                         f"{abs(sweep.volterra_total[index] / sweep.volterra_main[index]):7.3f} "
                         f"{abs(sweep.wnl_total[index] / sweep.wnl_main[index]):8.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.agree")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--limits", default=extract.LIMITS)
    parser.add_argument("--corner", action="append", help="one corner; every corner of the specification when absent")
    parser.add_argument("--check", action="store_true", help="fail on misses of a sweep that the list does not hold")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        found_corners = extract.corners(args.limits)
        names = args.corner or list(found_corners)
        for name in names:
            if name not in found_corners:
                raise AgreeError(f"no corner named {name!r}")
        misses = listed_misses()
        runs = extract.across([found_corners[name] for name in names], lambda corner: sweeps(chosen, corner))
    except (designs.DesignError, extract.ExtractError, predict.PredictError, volterra.VolterraError, wnl.ModelError,
            AgreeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    found, middles = [], {}
    for name, (middle, null_found, by_bias, by_lb) in zip(names, runs):
        middles[name] = (middle, null_found)
        found += [by_bias, by_lb]
    lines = [f"weak-nonlinearity model against the Volterra model, {args.design}, schematic, tones at "
             f"{predict.F1 / 1e6:g} and {predict.F2 / 1e6:g} MHz",
             f"aux bias over the middle +- {SPAN_V * 1e3:g} mV at {STEP_V * 1e3:g} mV, L_B from "
             f"{LB_SCALES[0]:g} to {LB_SCALES[-1]:g} times the design's at the middle's bias",
             "middle: the Volterra null (* where it has none and the design's aux bias stands in)",
             "largest: |I_wnl - I_volterra| / |I_main,volterra|; main dB: WNL over Volterra main-path IM3",
             "least: the swept value (V or nH) of the least |IM3| in each model, or edge",
             ""] + summary_lines(found, middles)
    lines += ["", f"points away from the null whose IIP3 differ by more than {MISS_DB:g} dB"] + miss_lines(found)
    for (corner, quantity), reason in misses.items():
        lines.append(f"listed miss {corner} {quantity}: {reason}")
    text = "\n".join(lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    if args.check:
        problems = verdict(found, {key: reason for key, reason in misses.items() if key[0] in names})
        for problem in problems:
            print(f"check-agreement: {problem}", file=sys.stderr)
        if problems:
            return 1
        print("check-agreement: every sweep outside the listed misses agrees within 1 dB of IIP3 away from the null")
    return 0


if __name__ == "__main__":
    sys.exit(main())
