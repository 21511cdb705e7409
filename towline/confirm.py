"""The design's op, sp and noise benches on its schematic at tt, against the predictions."""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import benchrun, currents, extract, linear, optimise, predict
from . import design as designs

FOLDER = Path("build/confirm")
BENCHES = {"op": (currents.DECK, currents.NAMES),
           "sp": ("benches/sp.sp", ("s11_db", "s21_db")),
           "noise": ("benches/noise.sp", ("nf_db",))}


class ConfirmError(RuntimeError):
    pass


def simulated(chosen, corner, folder=FOLDER, root="."):
    found = {}
    for name, (deck, names) in BENCHES.items():
        try:
            found.update(benchrun.run(chosen, corner, deck, Path(folder) / name, names, root))
        except benchrun.BenchError as error:
            raise ConfirmError(f"{name} bench: {error}") from None
    return found


def predicted(chosen, corner, simulated):
    """S11, S21 and NF of the linear model on the schematic and with the layout, at the simulated currents."""
    found = {}
    for layout in (False, True):
        predictor = predict.Predictor(chosen, corner, wiring=layout)
        bias = predictor.bias_for(simulated["main_ma"] * 1e-3, simulated["aux_ma"] * 1e-3)
        figures = linear.figures(predictor, predictor.values_at(bias), layout=layout, **(optimise.LAYOUT if layout else {}))
        found["layout" if layout else "schematic"] = {"s11_db": figures.s11_db, "s21_db": figures.s21_db,
                                                      "nf_db": figures.nf_db}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.confirm")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        corner = extract.corner(args.corner)
        found = simulated(chosen, corner, args.folder / corner.name)
        models = predicted(chosen, corner, found)
    except (designs.DesignError, extract.ExtractError, predict.PredictError, linear.LinearError, ConfirmError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    written = chosen.predicted.get("predicted", {})
    print(f"{args.design} at {corner.name} and {chosen.spec.band_centre_mhz:g} MHz: the linear model at the simulated "
          "currents against ngspice on the schematic")
    print(f"{'figure':8} {'schematic':>10} {'model':>8} {'difference':>10} {'model, layout':>14} {'design file':>12}")
    for name, key in (("S11", "s11_db"), ("S21", "s21_db"), ("NF", "nf_db")):
        row = key.split("_")[0]
        filed = written.get(row, {}).get(corner.name)
        print(f"{name + ' dB':8} {found[key]:10.3f} {models['schematic'][key]:8.3f} "
              f"{models['schematic'][key] - found[key]:+10.3f} {models['layout'][key]:14.3f} "
              f"{'' if filed is None else f'{filed:.3f}':>12}")
    print(f"{'idd mA':8} {found['idd_ma']:10.3f} {'':8} {'':10} {'':14} {written.get('idd', {}).get(corner.name, float('nan')):12.3f}")
    print(f"main and aux currents {found['main_ma']:.4f} and {found['aux_ma']:.4f} mA against "
          f"{chosen.bias.main_ma:g} and {chosen.bias.aux_ma:g} mA of the design")
    return 0


if __name__ == "__main__":
    sys.exit(main())
