"""Second readings of the two-tone figure: the post's IIP3 recomputed from its own printed tone and
product levels, and the two-tone bench on the design's schematic at tt against both predictors."""

import argparse
import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

from . import benchrun, extract, predict, twotone, volterra
from . import design as designs

DECK = Path("benches/twotone.sp")
FOLDER = Path("build/twotonecheck")
# both levels here, since sign-off runs -60 dBm alone, each in its own run side by side
LEVELS = (-60, -50)
# At the sized point a product swap puts a reading 1.2 to 1.5 dB off both models and a wrong slope tens
# of dB off. At 0.625 ps the readings lie within 0.34 dB (make check-twotone, 2026-12-24).
TOLERANCE_DB = 0.9
RECOMPUTED_DB = 0.01

LEVEL_LINE = re.compile(r"^level (\S+) dBm, (\d+(?:\.\d+)?) MHz: tone (\S+) dBm, IM3 (\S+) dBm, (\S+) dBc, "
                        r"floor (\S+) dBc, (decided|not decided)$")
# a product of 853.5 MHz prints as iip3_853p5_dbm
FIGURE_LINE = re.compile(r"^iip3_(\d+(?:p\d+)?)_dbm = (\S+)$")


class CheckError(RuntimeError):
    pass


def number(text, what):
    try:
        return twotone.number(text, what)
    except twotone.TwoToneError as error:
        raise CheckError(str(error)) from None


def recomputed(text):
    """{product MHz: (printed IIP3, recomputed IIP3)}: Pin + (tone - IM3) / 2 over the decided levels."""
    levels, printed = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("level "):
            match = LEVEL_LINE.match(line)
            if not match:
                raise CheckError(f"unparsed line {line!r}")
            pin, product, tone, im3 = (number(match[index], "a level figure") for index in (1, 2, 3, 4))
            if match[7] == "decided":
                levels.setdefault(product, []).append(pin + (tone - im3) / 2)
        elif match := FIGURE_LINE.match(line):
            printed[float(match[1].replace("p", "."))] = number(match[2], f"iip3_{match[1]}_dbm")
    if not printed:
        raise CheckError("the post printed no product's IIP3")
    found = {}
    for product, value in printed.items():
        if product not in levels:
            raise CheckError(f"the IIP3 of {product:g} MHz is printed with no decided level of it")
        found[product] = (value, sum(levels[product]) / len(levels[product]))
    return found


@dataclasses.dataclass(frozen=True)
class Reading:
    product: float
    measured: float
    volterra: float
    wnl: float

    def missed(self):
        return [name for name, value in (("Volterra", self.volterra), ("WNL", self.wnl))
                if not abs(value - self.measured) <= TOLERANCE_DB]


def predicted(chosen, corner):
    """{product MHz: (Volterra, WNL)} at the design currents on the schematic."""
    predictor = predict.Predictor(chosen, corner, wiring=False)
    values = predictor.values_at(predictor.design_bias())
    models = zip(volterra.both_iip3_dbm(predictor.circuits(values), *predictor.tones),
                 predict.wnl_iip3(predictor, values))
    return {mhz(tones.product): (float(first), float(second)) for tones, (first, second) in zip(predictor.products, models)}


def mhz(frequency):
    return round(frequency / 1e6, 6)


def lowest_decided(levels):
    """Each product's IIP3 at its lowest decided level, where the third order that the models hold
    rules. Near the null the fifth order bends the IM3 line by -50 dBm."""
    found = {}
    if not levels:
        raise CheckError("the bench gave no level")
    for product in levels[0].products:
        decided = sorted((one for one in levels if one.product(product.name).decided), key=lambda one: one.pin_dbm)
        if not decided:
            raise CheckError(f"{product.name} is not decided at any level")
        found[mhz(product.frequency)] = twotone.fit(decided[:1], product.name)
    return found


def schematic(chosen, corner, folder=FOLDER, root="."):
    """The bench on the schematic: each product's IIP3 at its lowest decided level against both predictors."""
    folder = Path(folder)
    text = (Path(root) / DECK).read_text()
    if text.count("\nforeach level ") != 1:
        raise CheckError(f"{DECK} holds no single foreach line of levels")

    def one(level):
        where = folder / f"{level:g}"
        where.mkdir(parents=True, exist_ok=True)
        deck = where / "twotone_sweep.sp"
        deck.write_text(re.sub(r"(?m)^foreach level .*$", f"foreach level {level:g}", text))
        benchrun.run(chosen, corner, deck.resolve(), where, (), root)
        return twotone.sweeps(where)[False]

    try:
        with concurrent.futures.ThreadPoolExecutor(len(LEVELS)) as pool:
            levels = [found for part in pool.map(one, LEVELS) for found in part]
        lowest = lowest_decided(levels)
    except (benchrun.BenchError, twotone.TwoToneError, KeyError) as error:
        raise CheckError(f"{corner.name}: {error}") from None
    return levels, paired(lowest, predicted(chosen, corner))


def paired(lowest, models):
    """A reading for each product, the bench's against the models'; both must hold the same products."""
    if set(lowest) != set(models):
        raise CheckError(f"the bench reads products at {', '.join(f'{one:g}' for one in sorted(lowest))} MHz and the "
                         f"models at {', '.join(f'{one:g}' for one in sorted(models))} MHz")
    return [Reading(product, fit.iip3_dbm, *models[product]) for product, fit in lowest.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.twotonecheck")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--printed", type=Path, metavar="LOG", help="a two-tone post's output, its IIP3 recomputed from its levels")
    args = parser.parse_args(argv)

    if args.printed:
        try:
            found = recomputed(args.printed.read_text())
        except (CheckError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        missed = 0
        for product, (printed, worked) in sorted(found.items()):
            ok = abs(printed - worked) <= RECOMPUTED_DB
            missed += not ok
            print(f"{product:g} MHz: printed {printed:.4f} dBm, recomputed {worked:.4f} dBm, "
                  f"{'within' if ok else 'over'} {RECOMPUTED_DB:g} dB")
        return 1 if missed else 0

    try:
        chosen = designs.read(args.design)
        corner = extract.corner(args.corner)
        levels, readings = schematic(chosen, corner, args.folder / corner.name)
        fitted = twotone.fits(levels)
    except (designs.DesignError, extract.ExtractError, predict.PredictError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in twotone.level_report(levels):
        print(line)
    print(f"IIP3 at each product's lowest decided level, against both models at the design currents")
    print(f"{'product':8} {'schematic dBm':>14} {'Volterra':>9} {'diff':>6} {'WNL':>7} {'diff':>6}")
    missed = 0
    for one in readings:
        print(f"{one.product:4g} MHz {one.measured:14.2f} {one.volterra:9.2f} {one.volterra - one.measured:+6.2f} "
              f"{one.wnl:7.2f} {one.wnl - one.measured:+6.2f}")
        missed += bool(one.missed())
    for fit in fitted:
        if fit.floor_limited:
            print(f"{fit.product}: at least {fit.iip3_dbm:.2f} dBm from the floor, as the post fits it")
        else:
            print(f"{fit.product}: {fit.iip3_dbm:.2f} dBm over {fit.decided} decided levels with the slope held at 3, "
                  f"as the post fits it")
    if missed:
        print(f"check-twotone: the schematic and a predictor differ by over {TOLERANCE_DB:g} dB")
        return 1
    print(f"check-twotone: both predictors lie within {TOLERANCE_DB:g} dB of the schematic's IIP3 for both products")
    return 0


if __name__ == "__main__":
    sys.exit(main())
