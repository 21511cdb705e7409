"""Least mu of the block's network at every corner, to 20 GHz at tt, and with a trial damping network."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import design as designs
from . import extract, linear, parasitics, predict, twoport, wnl

# the row's band, and the wider look at tt
ROW_HZ = (0.1e9, 6e9)
WIDE_HZ = 20e9
ABOVE_HZ = 0.5e9
POINTS = 700
TYPICAL = "tt"
OUT = Path("build/stability/stability.txt")


class StabilityError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Damping:
    """A trial network: R and C in series from OUT to the VDD pin, R in series with C_DEC, and R from
    the VDD pin to M_C's gate with C from the gate to VSS."""
    snubber_ohm: float = 0.0
    snubber_f: float = 0.0
    decoupling_ohm: float = 0.0
    gate_ohm: float = 0.0
    gate_f: float = 0.0

    def __post_init__(self):
        values = (self.snubber_ohm, self.snubber_f, self.decoupling_ohm, self.gate_ohm, self.gate_f)
        if (not all(np.isfinite(values)) or min(values) < 0 or (self.snubber_ohm > 0) != (self.snubber_f > 0)
                or (self.gate_ohm > 0) != (self.gate_f > 0)):
            raise StabilityError(f"damping {values} needs non-negative values, and both parts of the snubber "
                                 f"and of the gate network or neither")

    def applied(self, net):
        nodes = list(net.nodes)
        elements = [dataclasses.replace(element, r=self.decoupling_ohm) if element.name == "c_dec" and self.decoupling_ohm
                    else element for element in net.elements]
        if self.snubber_ohm:
            elements.append(wnl.Element(nodes.index("out"), nodes.index("vddpin"), r=self.snubber_ohm, c=self.snubber_f,
                                        name="snubber"))
        if self.gate_ohm:
            nodes.append("cascode_bias")
            gate = len(nodes) - 1
            elements = [dataclasses.replace(element, a=gate) if element.name == wnl.GATE_NODES["cascode"] else element
                        for element in elements]
            elements += [wnl.Element(nodes.index("vddpin"), gate, r=self.gate_ohm, name="cascode_bias_r"),
                         wnl.Element(gate, nodes.index("vsspin"), c=self.gate_f, name="cascode_bias_c")]
        return dataclasses.replace(net, nodes=tuple(nodes), elements=tuple(elements))


def frequencies(top=WIDE_HZ, points=POINTS):
    return np.geomspace(ROW_HZ[0], top, points)


def mu(net, spec, hertz):
    """mu of the network between its 50 ohm ports at each frequency, (frequencies,) for a batch of one."""
    if spec.source_ohm != spec.load_ohm:
        raise StabilityError("mu here takes one reference resistance for both ports")
    ports = (wnl.NODES.index("p1"), wnl.NODES.index("p2"))
    impedance = wnl.port_impedances(net, [float(value) for value in hertz], ports)
    found = twoport.mu(2 * impedance / spec.source_ohm - np.eye(2))
    if found.shape[1] != 1:
        raise StabilityError("mu is figured for one point at a time")
    return found[:, 0]


def least(hertz, values, low, high):
    """(least mu, its frequency) within low to high."""
    inside = (hertz >= low * (1 - 1e-9)) & (hertz <= high * (1 + 1e-9))
    if not np.any(inside):
        raise StabilityError(f"no frequency between {low:g} and {high:g} Hz")
    index = int(np.argmin(np.where(inside, values, np.inf)))
    return float(values[index]), float(hertz[index])


def corner_figures(chosen, corner, found, damping=Damping(), hertz=None):
    """mu over frequency, and S21 and NF at the band centre, of the damped network at the design currents."""
    predictor = predict.Predictor(chosen, corner, wiring=True)
    values = predictor.values_at(predictor.design_bias())
    net = damping.applied(linear.network(predictor, values, channel=linear.LAYOUT_CHANNEL, found=found))
    hertz = frequencies() if hertz is None else hertz
    noise = {role: linear._noise_of(values, role) for role in wnl.ROLES}
    powers, voltages = linear.noise_powers(net, noise, predictor.frequency, corner.temp + linear.KELVIN)
    spec = chosen.spec
    s21 = 2 * voltages[0, wnl.NODES.index("p2")] * np.sqrt(spec.source_ohm / spec.load_ohm)
    nf = sum(powers.values())[0] / powers["source"][0]
    return hertz, mu(net, spec, hertz), float(20 * np.log10(abs(s21))), float(10 * np.log10(nf))


def lines_of(chosen, corners, found, damping):
    lines = [f"{'corner':8} {'least 0.1-6 GHz':>16} {'at GHz':>7} {'least 0.5-6 GHz':>16} {'at GHz':>7} "
             f"{'least 6-20 GHz':>15} {'at GHz':>7} {'S21 dB':>7} {'NF dB':>6}"]
    for corner in corners:
        hertz, values, s21_db, nf_db = corner_figures(chosen, corner, found, damping)
        parts = [least(hertz, values, *ROW_HZ), least(hertz, values, ABOVE_HZ, ROW_HZ[1]),
                 least(hertz, values, ROW_HZ[1], WIDE_HZ)]
        widths = (16, 16, 15)
        lines.append(f"{corner.name:8} " + " ".join(f"{value:{width}.3f} {where / 1e9:7.2f}"
                                                     for width, (value, where) in zip(widths, parts))
                     + f" {s21_db:7.2f} {nf_db:6.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.stability")
    parser.add_argument("design", nargs="?", default=extract.DESIGN)
    parser.add_argument("--limits", default=extract.LIMITS)
    parser.add_argument("--parasitics", default=parasitics.OUT)
    parser.add_argument("--snubber-ohm", type=float, default=0.0)
    parser.add_argument("--snubber-pf", type=float, default=0.0)
    parser.add_argument("--decoupling-ohm", type=float, default=0.0)
    parser.add_argument("--gate-ohm", type=float, default=0.0)
    parser.add_argument("--gate-pf", type=float, default=0.0)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        chosen = designs.read(args.design)
        corners = list(extract.corners(args.limits).values())
        found = parasitics.load(args.parasitics)
        damping = Damping(args.snubber_ohm, args.snubber_pf * 1e-12, args.decoupling_ohm, args.gate_ohm,
                          args.gate_pf * 1e-12)
        lines = lines_of(chosen, corners, found, damping)
    except (designs.DesignError, extract.ExtractError, parasitics.ParasiticsError, predict.PredictError,
            linear.LinearError, wnl.ModelError, StabilityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    head = [f"mu of {args.design} on the block's network with the parasitics of {args.parasitics}, {POINTS} points "
            f"from {ROW_HZ[0] / 1e9:g} to {WIDE_HZ / 1e9:g} GHz",
            f"trial damping: snubber {args.snubber_ohm:g} ohm with {args.snubber_pf:g} pF from OUT to VDD, "
            f"{args.decoupling_ohm:g} ohm in series with C_DEC, {args.gate_ohm:g} ohm from VDD to M_C's gate with "
            f"{args.gate_pf:g} pF to VSS"]
    text = "\n".join(head + lines)
    print(text)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
