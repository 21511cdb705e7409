"""The weak-nonlinearity model against the Volterra model over aux bias and L_B, at every corner, on the block's network."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import design as designs
from . import block, extract, parasitics, predict, spec, volterra, wnl

SPAN_V = 0.05
STEP_V = 1e-3
LB_SCALES = tuple(float(value) for value in np.geomspace(0.5, 2.0, 31))
# largest |I_wnl - I_volterra| on the scale of the main path's IM3, reasoned in doc/wnl.md
LIMIT = 0.025
MISSES = Path("benches/wnl_misses.toml")
OUT = Path("build/predict/agreement.txt")


class AgreeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Both models over one swept quantity at one corner.

    The IM3 currents at X per EMF cubed and the IIP3 are shaped (product, point), with the products
    in the order of predict.products, the upper first.
    """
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
        """|I_wnl - I_volterra| on the scale of the WNL model's main-path IM3, the larger product's."""
        return np.max(np.abs(self.wnl_total - self.volterra_total) / np.abs(self.wnl_main), axis=0)

    @property
    def misses(self):
        """Indices of the points whose difference is over LIMIT."""
        return np.flatnonzero(~(self.difference <= LIMIT))

    @property
    def worst(self):
        return float(np.max(self.difference))


def centre(predictor, found):
    """Middle of the sweeps: the Volterra null at the design's main bias, else the design's aux bias."""
    bias = predictor.design_bias()
    try:
        return bias, block.null(predictor, found, bias.vbm, bias.vba), True
    except predict.PredictError as error:
        if "edge" not in str(error):
            raise
        return bias, bias.vba, False


def sweeps(chosen, corner, found, cache=extract.CACHE):
    """Aux bias over the null +- SPAN_V, and L_B over LB_SCALES at the middle's bias, with the layout's parasitics."""
    predictor = predict.Predictor(chosen, corner, wiring=True, cache=cache)
    bias, middle, null_found = centre(predictor, found)
    vbas = middle + STEP_V * np.arange(-round(SPAN_V / STEP_V), round(SPAN_V / STEP_V) + 1)

    _, _, values = predictor.aux_values(bias.vbm, vbas)
    by_bias = _both(corner.name, "vba", vbas, predictor.products,
                    *(block.network(predictor, values, found, model=model) for model in ("volterra", "wnl")))

    point = predictor.bias(bias.vbm, middle)
    lbs = chosen.board.l_b_nh * 1e-9 * np.array(LB_SCALES)
    # R_LB of a predictor with wiring holds the SB wiring too
    resistances = predictor.series_ohm(lbs) + chosen.bias.aux_wiring_ohm
    values = predict.spread(predictor.values_at(point), len(lbs))
    by_lb = _both(corner.name, "lb", lbs, predictor.products,
                  *(block.network(predictor, values, found, model=model, lb=lbs, rlb=resistances) for model in ("volterra", "wnl")))
    return middle, null_found, by_bias, by_lb


def _both(corner, quantity, values, both, volterra_network, wnl_network):
    found = {"volterra_total": [], "volterra_main": [], "volterra_iip3": [], "wnl_total": [], "wnl_main": [],
             "wnl_iip3": []}
    for tones in both:
        for name, network in (("volterra", volterra_network), ("wnl", wnl_network)):
            model = wnl.x_currents(network, tones.first, tones.second)
            found[f"{name}_total"].append(model.total)
            found[f"{name}_main"].append(model.main)
            found[f"{name}_iip3"].append(model.iip3_dbm)
    return Sweep(corner, quantity, np.asarray(values), **{key: np.array(value) for key, value in found.items()})


# listed misses

def listed_misses(path=MISSES):
    """Sweeps known to hold points over the limit, as {(corner, quantity): (reason, recorded worst)}."""
    found = {}
    for entry in spec.misses(path, ("corner", "sweep", "reason"), AgreeError, numbers=("worst",)):
        if entry["sweep"] not in ("vba", "lb"):
            raise AgreeError(f"{path}: sweep {entry['sweep']!r} is not vba or lb")
        if not entry["worst"] > LIMIT:
            raise AgreeError(f"{path}: {entry['corner']} {entry['sweep']} records {entry['worst']:g}, within the limit")
        found[entry["corner"], entry["sweep"]] = (entry["reason"], float(entry["worst"]))
    return found


def verdict(found, misses):
    """Problems: a sweep over the limit that is not listed or over its recorded worst, or a listed one within it."""
    problems = []
    names = {(sweep.corner, sweep.quantity) for sweep in found}
    for key in sorted(set(misses) - names):
        problems.append(f"listed miss {key[0]} {key[1]} is not a sweep of the run")
    for sweep in found:
        key = (sweep.corner, sweep.quantity)
        worst = sweep.worst
        if key in misses:
            recorded = misses[key][1]
            if worst <= LIMIT:
                problems.append(f"listed miss {key[0]} {key[1]} agrees within {LIMIT:g} now (worst {worst:.4f})")
            elif not worst <= recorded:
                problems.append(f"{key[0]} {key[1]}: worst difference {worst:.4f} is over the recorded {recorded:g}")
        elif not worst <= LIMIT:
            problems.append(f"{key[0]} {key[1]}: {sweep.misses.size} points differ by more than {LIMIT:g} of the "
                            f"main path's IM3, worst {worst:.6f}")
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
    lines = [f"{'corner':8} {'sweep':5} {'middle':>9} {'largest':>8} {'at':>10} {'main dB':>12} {'IIP3 V':>15} "
             f"{'IIP3 WNL':>15} {'over':>4} {'least V':>7} {'least WNL':>9}"]
    for sweep in found:
        middle, null_found = middles[sweep.corner]
        largest = int(np.argmax(sweep.difference))
        main_db = 20 * np.log10(np.abs(sweep.wnl_main / sweep.volterra_main))
        volterra_iip3, wnl_iip3 = sweep.volterra_iip3.min(axis=0), sweep.wnl_iip3.min(axis=0)
        lines.append(f"{sweep.corner:8} {sweep.quantity:5} {middle:8.4f}{'' if null_found else '*'} "
                     f"{sweep.difference[largest]:8.4f} {_value(sweep, largest):>10} "
                     f"{main_db.min():+5.2f}..{main_db.max():+5.2f} "
                     f"{volterra_iip3.min():6.2f}..{volterra_iip3.max():6.2f} "
                     f"{wnl_iip3.min():6.2f}..{wnl_iip3.max():6.2f} {sweep.misses.size:4d} "
                     f"{least_value(sweep, larger(sweep.volterra_total, sweep.volterra_main)):>7} "
                     f"{least_value(sweep, larger(sweep.wnl_total, sweep.wnl_main)):>9}")
    return lines


def larger(total, main):
    """The larger product's IM3 at each point, each on its own main path's scale at the sweep's middle."""
    middle = main.shape[1] // 2
    return np.max(np.abs(total) / np.abs(main[:, middle:middle + 1]), axis=0)


def miss_lines(found, both):
    lines = [f"{'corner':8} {'sweep':5} {'value':>10} {'diff/main':>9} {'IIP3 V':>7} {'IIP3 WNL':>8} {'V/main':>7} "
             f"{'WNL/main':>8}"]
    for sweep in found:
        for index in sweep.misses:
            product = int(np.argmax(np.abs(sweep.wnl_total[:, index] - sweep.volterra_total[:, index])
                                    / np.abs(sweep.wnl_main[:, index])))
            lines.append(f"{sweep.corner:8} {sweep.quantity:5} {_value(sweep, index):>10} "
                         f"{sweep.difference[index]:9.4f} {sweep.volterra_iip3[product, index]:7.2f} "
                         f"{sweep.wnl_iip3[product, index]:8.2f} "
                         f"{abs(sweep.volterra_total[product, index] / sweep.volterra_main[product, index]):7.3f} "
                         f"{abs(sweep.wnl_total[product, index] / sweep.wnl_main[product, index]):8.3f} "
                         f"at {both[product].name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.agree")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--limits", default=extract.LIMITS)
    parser.add_argument("--corner", action="append", help="one corner; every corner of the specification when absent")
    parser.add_argument("--check", action="store_true", help="fail on misses of a sweep that the list does not hold")
    parser.add_argument("--parasitics", default=parasitics.OUT, help="the design's layout parasitics")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        layout = parasitics.load(args.parasitics)
        found_corners = extract.corners(args.limits)
        names = args.corner or list(found_corners)
        for name in names:
            if name not in found_corners:
                raise AgreeError(f"no corner named {name!r}")
        misses = listed_misses()
        runs = extract.across([found_corners[name] for name in names], lambda corner: sweeps(chosen, corner, layout))
    except (designs.DesignError, extract.ExtractError, predict.PredictError, volterra.VolterraError, wnl.ModelError,
            AgreeError, parasitics.ParasiticsError, block.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    found, middles = [], {}
    for name, (middle, null_found, by_bias, by_lb) in zip(names, runs):
        middles[name] = (middle, null_found)
        found += [by_bias, by_lb]
    lines = [f"weak-nonlinearity model against the Volterra model, {args.design}, on the block's network with the "
             f"parasitics of {args.parasitics}, tones at "
             f"{' and '.join(f'{tone / 1e6:g}' for tone in chosen.spec.tones_hz)} MHz, IM3 at "
             f"{' and '.join(tones.name for tones in predict.products(chosen.spec))}",
             f"aux bias over the middle +- {SPAN_V * 1e3:g} mV at {STEP_V * 1e3:g} mV, L_B from "
             f"{LB_SCALES[0]:g} to {LB_SCALES[-1]:g} times the design's at the middle's bias",
             "middle: the Volterra null (* where it has none and the design's aux bias stands in)",
             "largest: |I_wnl - I_volterra| / |I_main,wnl|, the larger product's; main dB: WNL over Volterra main path",
             "IIP3: the lower product's; over: points over the limit; least: the swept value (V or nH) of the least",
             "larger product in each model, or edge",
             ""] + summary_lines(found, middles)
    lines += ["", f"points whose difference is over {LIMIT:g} of the main path's IM3"] + miss_lines(found, predict.products(chosen.spec))
    for (corner, quantity), (reason, worst) in misses.items():
        lines.append(f"listed miss {corner} {quantity} (recorded worst {worst:g}): {reason}")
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
        print(f"check-agreement: every point outside the listed misses agrees within {LIMIT:g} of the main path's IM3, "
              f"and no listed sweep is over its recorded worst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
