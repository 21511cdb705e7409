"""Which terms carry the main path's IM3: the weak-nonlinearity model split by term and path, at tt."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import design as designs
from . import extract, lumped, predict, volterra, wnl

OUT = Path("build/predict/terms.txt")


GROUPS = ("g3", "g2", "v_ds", "v_bs", "charge")
PATHS = ("direct", "df", "2f")


def split(result, index=0):
    """Output IM3 of one point by (device, group, path), each a complex number."""
    found = {}
    for (device, key, path), value in result.contributions.items():
        name = (device, lumped.term_group(key), path)
        found[name] = found.get(name, 0) + complex(value[index])
    return found


def without(network, device_names, keep):
    """The network with the terms of the named devices cut to those keep() accepts, charges included."""
    devices = []
    for device in network.devices:
        if device.name in device_names:
            taylor = {key: value for key, value in device.taylor.items() if keep(key)}
            charge = device.charge if keep(("q", 0, 2)) else np.zeros_like(np.asarray(device.charge, float))
            device = dataclasses.replace(device, taylor=taylor, charge=charge)
        devices.append(device)
    return dataclasses.replace(network, devices=tuple(devices))


def grounded_x(network):
    """The network with node X held at 0 V by an ammeter, output the current drawn from it."""
    x = wnl.NODES.index("x")
    return dataclasses.replace(network, ammeters=(x,), output=x, output_ammeter=True)


def without_package(network):
    """The network with the bond wires of VDD and VSS shorted (1 micro-ohm)."""
    pins = {wnl.NODES.index("vddpin"), wnl.NODES.index("vsspin")}
    elements = tuple(dataclasses.replace(element, r=1e-6, l=0.0) if element.a in pins and element.b == wnl.GROUND
                     else element for element in network.elements)
    return dataclasses.replace(network, elements=elements)


PATH_OF = {"main": "main", "cascode": "main", "aux": "aux"}


def device_cut_lines(network, full, devices, tones):
    """Each group of each device cut alone, as the change of its own path's IM3."""
    lines = [f"{'device':8} " + " ".join(f"{name:>8}" for name in GROUPS)]
    for device in devices:
        reference = getattr(full, PATH_OF[device])[0]
        cells = []
        for name in GROUPS:
            changed = wnl.x_currents(without(network, (device,), lambda key, name=name: lumped.term_group(key) != name),
                                     *tones)
            cells.append(f"{_db(getattr(changed, PATH_OF[device])[0], reference):+8.2f}")
        lines.append(f"{device:8} " + " ".join(cells))
    return lines


def _db(value, reference):
    return 20 * np.log10(abs(value) / abs(reference))


def share_lines(result, devices):
    """Each group's part of the devices' IM3 by path, as |share| and phase against their sum."""
    parts = split(result)
    total = sum(value for (device, _, _), value in parts.items() if device in devices)
    cell = lambda value: f"{abs(value / total):6.3f} {np.degrees(np.angle(value / total)):+6.0f}" if value else f"{'':13}"
    lines = [f"{'device':8} {'group':7} " + " ".join(f"{path:>13}" for path in PATHS + ('all',))]
    for device in devices:
        for name in GROUPS:
            values = [parts.get((device, name, path), 0) for path in PATHS]
            lines.append(f"{device:8} {name:7} " + " ".join(cell(value) for value in values + [sum(values)]))
    return lines


def study(chosen, corner, cache=extract.CACHE):
    predictor = predict.Predictor(chosen, corner, cache=cache)
    tones = predictor.tones
    design_point = predictor.design_bias()
    removed = dataclasses.replace(design_point, sb_open=True, aux_a=0.0)
    lines = [f"terms of the IM3 at 2 f2 - f1, {corner.name}, schematic, main {design_point.main_a * 1e3:.3f} mA"]

    for title, bias in (("aux path removed (SB open)", removed), ("sized point", design_point)):
        network = wnl.lna(predictor, predictor.values_at(bias), sb_open=bias.sb_open)
        result = wnl.solve(network, *tones)
        full = wnl.x_currents(network, *tones)
        lines += ["", f"{title}: IIP3 {full.iip3_dbm[0]:.2f} dBm", "share of the main path's IM3 (M_A and M_C)"]
        lines += share_lines(result, ("main", "cascode"))
        if not bias.sb_open:
            lines += ["share of the aux path's IM3"] + share_lines(result, ("aux",))

        # each group cut from the main path, everywhere in the solve
        lines += ["", "main path's IM3 with one group cut, against the full model",
                  f"{'cut':28} {'change dB':>9} {'IIP3 dBm':>9}"]
        cuts = [(f"{name} of M_A and M_C", without(network, ("main", "cascode"), lambda key, name=name: lumped.term_group(key) != name))
                for name in GROUPS]
        cuts.append(("all of M_C", without(network, ("cascode",), lambda key: False)))
        for label, changed in cuts:
            found = wnl.x_currents(changed, *tones)
            lines.append(f"{label:28} {_db(found.main[0], full.main[0]):+9.2f} {found.iip3_dbm[0]:9.2f}")
        held = wnl.x_currents(grounded_x(network), *tones)
        lines.append(f"{'node X held at AC ground':28} {_db(held.main[0], full.main[0]):+9.2f} {held.iip3_dbm[0]:9.2f}")
        ideal = wnl.x_currents(without_package(network), *tones)
        lines.append(f"{'package shorted':28} {_db(ideal.main[0], full.main[0]):+9.2f} {ideal.iip3_dbm[0]:9.2f}")

        circuit = predictor.circuit(bias)
        main, aux = volterra.im3_parts(circuit, *tones)
        lines.append(f"{'the Volterra model':28} {_db(main, full.main[0]):+9.2f} "
                     f"{volterra.iip3_dbm(circuit, *tones):9.2f}")
        lines += ["", "one group of one device cut, change of its own path's IM3 in dB (main path for M_A and M_C)"]
        lines += device_cut_lines(network, full, ("main", "cascode") if bias.sb_open else ("main", "aux", "cascode"), tones)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.terms")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        lines = study(designs.read(args.design), extract.corner(args.corner))
    except (designs.DesignError, extract.ExtractError, predict.PredictError, volterra.VolterraError, wnl.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
