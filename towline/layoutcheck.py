"""Guard ring check: a closed p+ ring round every nfet gate, tied to VSS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .layout import layers

SUPPLY = "VSS"

# conductors from the tap up, with the cut that joins each to the next
CONDUCTORS = [layers.TAP, layers.LI, layers.MET1, layers.MET2, layers.MET3, layers.MET4]
CUTS = [layers.LICON, layers.MCON, layers.VIA1, layers.VIA2, layers.VIA3]
METALS = ["li", "met1", "met2", "met3", "met4"]


class CheckError(Exception):
    pass


def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable layout ({error})") from None
    if not layout.has_cell(name):
        raise CheckError(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def flat(layout, cell, layer):
    """The shapes of layer under cell, flattened and merged.

    Shapes that meet only at a corner are kept apart, so that a tap ring joined at a
    single point does not count as closed.
    """
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged(True, 0)


def labels(layout, cell, metal):
    """Texts on the label and pin purposes of one metal, from the cell itself.

    Labels of subcells are left out, so a net takes its name only from the cell being
    checked and a subcell's own VSS label cannot stand in for wiring at this level.
    """
    found = db.Texts()
    for layer in (layers.LABEL[metal], layers.PIN[metal]):
        index = layout.find_layer(db.LayerInfo(*layer))
        if index is not None:
            found += db.Texts(cell.shapes(index))
    return found


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"


def span(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def net_of(seed, conductors, cuts):
    """Every conductor shape joined to seed, as one Region per conductor layer."""
    net = [conductors[0].overlapping(seed)] + [db.Region() for _ in conductors[1:]]
    size = -1
    while size != sum(region.count() for region in net):
        size = sum(region.count() for region in net)
        for level, joint in enumerate(cuts):
            up = joint.overlapping(net[level])
            down = joint.overlapping(net[level + 1])
            net[level + 1] = conductors[level + 1].overlapping(up) + net[level + 1]
            net[level] = conductors[level].overlapping(down) + net[level]
            net[level], net[level + 1] = net[level].merged(), net[level + 1].merged()
    return net


def check(path, name):
    """Findings of the guard ring check on cell name of the layout at path; none on a pass."""
    try:
        layout, cell = load(path, name)
    except CheckError as error:
        return [str(error)]
    dbu = layout.dbu
    findings = []

    # closed p+ rings
    # p+ tap inside an nwell does not tie the substrate, so it is cut out of the ring.
    ring_layer = (flat(layout, cell, layers.TAP) & flat(layout, cell, layers.PSDM)) - flat(layout, cell, layers.NWELL)
    ring_layer = ring_layer.merged(True, 0)
    rings = [polygon for polygon in ring_layer.each() if polygon.holes()]
    if not rings:
        pieces = ring_layer.count()
        findings.append(f"{name}: no closed p+ guard ring ({pieces} open p+ tap piece{'s' * (pieces != 1)})")

    # nfet gates inside a ring
    gates = flat(layout, cell, layers.POLY) & flat(layout, cell, layers.DIFF) & flat(layout, cell, layers.NSDM)
    gates = (gates - flat(layout, cell, layers.NWELL)).merged(True, 0)
    if gates.is_empty():
        findings.append(f"{name}: no nfet gate found")
    inner = db.Region()
    for ring in rings:
        inner.insert(holes(ring))
    outside = [gate.bbox() for gate in gates.not_inside(inner.merged()).each()]
    for box in sorted(outside, key=lambda box: (box.left, box.bottom)):
        findings.append(f"{name}: nfet gate {um(box.width(), dbu)} x {um(box.height(), dbu)} um "
                        f"at {at(box, dbu)} lies outside every guard ring")

    # each ring on VSS
    texts = {metal: labels(layout, cell, metal) for metal in METALS}
    if not any(text.string == SUPPLY for found in texts.values() for text in found.each()):
        findings.append(f"{name}: no {SUPPLY} label on li to met4")
    conductors = [flat(layout, cell, layer) for layer in CONDUCTORS]
    cuts = [flat(layout, cell, layer) for layer in CUTS]
    # via3 over capm lands on a MIM's top plate, which the dielectric keeps off the met3 below
    cuts[-1] = cuts[-1] - flat(layout, cell, layers.CAPM)
    for ring in rings:
        net = net_of(db.Region(ring), conductors, cuts)
        names = {text.string for metal, shapes in zip(METALS, net[1:])
                 for text in texts[metal].interacting(shapes).each()}
        where = span(ring.bbox(), dbu)
        if SUPPLY not in names:
            reached = ", ".join(sorted(names)) if names else "no labelled net"
            findings.append(f"{name}: guard ring {where} is on {reached}, not {SUPPLY}")
        elif others := sorted(names - {SUPPLY}):
            findings.append(f"{name}: guard ring {where} on {SUPPLY} is shorted to {', '.join(others)}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.layoutcheck",
                                     description="check the guard ring of a layout cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        findings = check(args.gds, args.cell)
    except Exception as error:
        findings = [f"{args.cell}: check stopped on {type(error).__name__}: {error}"]
    for finding in findings:
        print(finding)
    if findings:
        print(f"layout check: FAIL ({len(findings)} finding{'s' * (len(findings) != 1)})")
        return 1
    print("layout check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
