"""The block's small-signal network as its layout has it, which the linear model and both IM3 models solve.

The network is wnl.lna with the layout's gate resistances, the SA and SB wiring between the pins and
the device sources, the RFIN route to C_EX, and the extracted capacitance between the nets. The
Volterra model keeps its own device terms (predict.GROUPS, no charge terms) and is solved on this
network by the same nodal solver as the weak-nonlinearity model, so the two differ only in their
devices.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import lumped, predict, wnl

MODELS = ("wnl", "volterra")
# extracted nets on the network's nodes; VBM and VBA are ideal sources on the benches
PLACES = {"rfin": "rfin", "sa": "sa", "gb": "gb", "sb": "sb", "x": "x", "out": "out", "vdd": "vddpin", "vss": "vsspin",
          "vbm": None, "vba": None}


class BlockError(ValueError):
    pass


def devices(values, model):
    """The device values that a model keeps."""
    if model not in MODELS:
        raise BlockError(f"no IM3 model {model!r}; the models are {', '.join(MODELS)}")
    if model == "wnl":
        return values
    found = {}
    for role, value in values.items():
        groups = predict.GROUPS[role]
        taylor = {key: term for key, term in value.taylor.items() if lumped.term_group(key) in groups}
        charge = None if value.charge is None else np.zeros(np.shape(value.charge))
        found[role] = dataclasses.replace(value, taylor=taylor, charge=charge)
    return found


def capacitances(net, found, groups=None):
    """The network with the extracted capacitors added, all of them or those of the named groups."""
    nodes = list(net.nodes)
    place = lambda name: wnl.GROUND if PLACES[name] is None else nodes.index(PLACES[name])
    chosen = found.capacitance if groups is None else {pair: farad for group in groups
                                                       for pair, farad in found.group(group).items()}
    added = []
    for (a, b), farad in chosen.items():
        if a not in PLACES or b not in PLACES:
            raise BlockError(f"capacitance between {a} and {b}, a net that the network does not hold")
        ends = place(a), place(b)
        if farad > 0 and ends[0] != ends[1]:
            added.append(wnl.Element(*ends, c=farad, name=f"c_{a}_{b}"))
    return dataclasses.replace(net, elements=net.elements + tuple(added))


def network(predictor, values, found, sb_open=False, model="wnl", lb=None, rlb=None, groups=None, layout=True):
    """The block as the linear model has it, with one IM3 model's devices.

    found holds the layout's parasitics (None for none), groups narrows its capacitors, and
    layout=False takes the schematic with no gate, source or C_EX wiring, on a predictor without
    wiring.
    """
    # late import, since linear imports this module
    from . import linear

    return linear.network(predictor, devices(values, model), layout=layout, sb_open=sb_open, channel=linear.LAYOUT_CHANNEL,
                          found=found, lb=lb, rlb=rlb, groups=groups)


def iip3(net, both):
    """IIP3 in dBm at the two products, in the order of both (predict.products), (2, batch)."""
    return np.array([wnl.solve(net, tones.first, tones.second).iip3_dbm() for tones in both])


def lower_iip3(net, both):
    return np.min(iip3(net, both), axis=0)


def larger_product(net, both):
    """The larger of the two IM3 products over the fundamental nearer to it, per point of the batch."""
    found = []
    for tones in both:
        result = wnl.solve(net, tones.first, tones.second)
        found.append(np.abs(result.h3 / result.h1))
    return np.max(found, axis=0)


def null(predictor, found, vbm, centre, model="volterra"):
    """Aux gate voltage of the least IM3 on the block's network, as Predictor.null finds it on the schematic."""
    span, coarse_step, fine_step = predict.NULL_SPAN_V, predict.NULL_COARSE_V, predict.NULL_STEP_V
    sizes = lambda vbas: larger_product(network(predictor, predictor.aux_values(vbm, vbas)[2], found, model=model),
                                        predictor.products)
    try:
        coarse = np.arange(centre - span, centre + span + coarse_step / 2, coarse_step)
        least = predict.least(coarse, sizes(coarse))
        fine = np.arange(least - 2 * coarse_step, least + 2 * coarse_step + fine_step / 2, fine_step)
        return predict.least(fine, sizes(fine))
    except predict.PredictError as error:
        raise predict.PredictError(f"{predictor.corner.name}: {error}") from None


# the capacitor groups of parasitics.GROUPS after the wiring, in the order the study adds them
CAPACITOR_GROUPS = ("x", "sa", "gb", "sb", "out", "rfin", "rest")
STEPS = ("schematic", "+wiring") + tuple(f"+{name}" for name in CAPACITOR_GROUPS)


def steps(chosen, corner, found):
    """Each model's IIP3 with the aux path and with SB open, at the design currents, as the parasitics go in.

    The first step is the schematic. Then the wiring goes in (gate resistances, the SA and SB wiring
    and the C_EX route), then each group of extracted capacitors in turn. Returns {step: {model:
    (IIP3 at each product, IIP3 with SB open at each product)}}.
    """
    found_steps = {}
    for index, step in enumerate(STEPS):
        layout = index > 0
        predictor = predict.Predictor(chosen, corner, wiring=layout)
        bias = predictor.design_bias()
        values = predictor.values_at(bias)
        removed = predictor.values_at(dataclasses.replace(bias, sb_open=True, aux_a=0.0))
        taken, groups = (found, CAPACITOR_GROUPS[:index - 1]) if layout else (None, None)
        found_steps[step] = {}
        for model in MODELS:
            nets = [network(predictor, values, taken, model=model, groups=groups, layout=layout),
                    network(predictor, removed, taken, sb_open=True, model=model, groups=groups, layout=layout)]
            found_steps[step][model] = tuple(iip3(net, predictor.products)[:, 0] for net in nets)
    return found_steps


def table(found_steps, both):
    """The steps as text lines, both products of each model with the aux path and with SB open."""
    lines = [f"{'step':10} " + " ".join(f"{model + ' ' + part:>19}" for model in MODELS for part in ("aux", "SB open"))
             + " " + " ".join(f"{model + ' gain':>13}" for model in MODELS),
             f"{'':10} " + " ".join(f"{' / '.join(f'{tones.product / 1e6:g}' for tones in both) + ' MHz':>19}" for _ in range(4))]
    for step, by_model in found_steps.items():
        cells = [f"{pair[0]:9.2f} {pair[1]:9.2f}" for model in MODELS for pair in by_model[model]]
        gains = [f"{by_model[model][0].min() - by_model[model][1].min():13.2f}" for model in MODELS]
        lines.append(f"{step:10} " + " ".join(cells) + " " + " ".join(gains))
    return lines


def main(argv=None):
    # late imports, since linear and parasitics import this module
    from . import design as designs
    from . import extract, parasitics

    parser = argparse.ArgumentParser(prog="python -m towline.block")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--parasitics", default=parasitics.OUT)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/predict/steps.txt")
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        found_steps = steps(chosen, extract.corner(args.corner), parasitics.load(args.parasitics))
    except (designs.DesignError, extract.ExtractError, parasitics.ParasiticsError, predict.PredictError, wnl.ModelError,
            BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f"IIP3 in dBm of {args.design} at {args.corner} and the design currents, as the parasitics of "
             f"{args.parasitics} go in; gain is the lower product's with the aux path over SB open's"] + table(found_steps, predict.products(chosen.spec))
    text = "\n".join(lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
