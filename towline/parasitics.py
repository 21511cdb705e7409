"""Wiring and net capacitance of the design's own layout, read from sign-off's extracted lna."""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from . import design as designs
from . import extract, linear, linearcheck, predict, wiring

NETLIST = "build/signoff/lna/netlists/lna.spice"
DESIGN = "design/lna900/design.toml"
OUT = "design/lna900/parasitics.toml"

# extracted net name before Magic's "__" suffix, and the net as the models call it
NETS = {"RFIN": "rfin", "SA": "sa", "SB": "sb", "OUT": "out", "VDD": "vdd", "VSS": "vss", "VBM": "vbm", "VBA": "vba",
        "xcore_x": "x", "xcore_gb": "gb"}
# nets that every extracted lna must hold a capacitance on
KNOWN = ("rfin", "sa", "gb", "sb", "x", "out", "vdd", "vss")

# wiring in ohm: SA and SB pins to the device sources (mean over the fingers), RFIN to C_EX's
# plates, and each gate net to its gates
WIRING = ("sa_main", "sb_aux", "c_ex", "gate_main", "gate_aux", "gate_cascode")
# Each gate's route is its extracted wiring less the gate model at the nominal resistor corner,
# so that a candidate of other fingers takes its own poly and this route.
ROUTES = {"main": "gate_main", "aux": "gate_aux", "cascode": "gate_cascode"}
NOMINAL = "tt"

# Groups of the cancellation study, in the order they are added. A capacitor goes to the first
# node group that it touches, so the groups add up to the whole extraction.
GROUPS = ("wiring", "x", "sa", "gb", "sb", "out", "rfin", "rest")
NODE_GROUPS = ("x", "sa", "gb", "sb", "out", "rfin")


class ParasiticsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parasitics:
    """wiring maps WIRING to ohm, route maps each role to its gate route in ohm, capacitance maps a
    sorted pair of nets to farad."""
    wiring: dict
    route: dict
    capacitance: dict
    netlist: str = ""

    def group(self, name):
        """The capacitors of one study group as ((net, net), farad)."""
        if name not in GROUPS:
            raise ParasiticsError(f"no group {name!r}; the groups are {', '.join(GROUPS)}")
        return {pair: farad for pair, farad in self.capacitance.items() if group_of(pair) == name}

    def to_ground(self, net):
        """Capacitance from a net to every other net, in farad."""
        return sum(farad for pair, farad in self.capacitance.items() if net in pair)


def group_of(pair):
    return next((name for name in NODE_GROUPS if name in pair), "rest")


def _pair(a, b, where):
    try:
        first, second = NETS[wiring.net(a)], NETS[wiring.net(b)]
    except KeyError as error:
        raise ParasiticsError(f"{where}: capacitor on net {error.args[0]}, which the models do not know") from None
    return tuple(sorted((first, second)))


def gate_models(chosen, limits=extract.LIMITS):
    """The layout's gate model of each device at the nominal corner."""
    corner = extract.corners(limits)[NOMINAL]
    return linear.gate_resistances(predict.Predictor(chosen, corner, wiring=True), linear.LAYOUT_CHANNEL)


def read(path, chosen, limits=extract.LIMITS):
    """Parasitics of an extracted lna of the chosen design; a missing net, an unknown net or a garbled line fails."""
    try:
        circuit = wiring.read(path)
        found = {"sa_main": wiring.resistance(circuit, "SA", "RFIN").mean,
                 "sb_aux": wiring.resistance(circuit, "SB", "xcore_gb").mean}
        routes = linearcheck.extracted_wiring(path, circuit)
    except (wiring.WiringError, linearcheck.CheckError) as error:
        raise ParasiticsError(str(error)) from None
    found.update(c_ex=routes["c_ex"], gate_main=routes["gate_main"], gate_aux=routes["gate_aux"],
                 gate_cascode=routes["gate_cascode"])

    capacitance = {}
    for a, b, farad in circuit.capacitors:
        pair = _pair(a, b, path)
        if pair[0] == pair[1]:
            continue
        capacitance[pair] = capacitance.get(pair, 0.0) + farad
    if missing := [net for net in KNOWN if not any(net in pair for pair in capacitance)]:
        raise ParasiticsError(f"{path}: no capacitance on net {missing[0]}")
    models = gate_models(chosen, limits)
    route = {role: found[name] - models[role] for role, name in ROUTES.items()}
    if negative := [role for role, ohm in route.items() if ohm < 0]:
        raise ParasiticsError(f"{path}: the extracted gate wiring of {negative[0]} is under its gate model "
                              f"({found[ROUTES[negative[0]]]:.3f} against {models[negative[0]]:.3f} ohm)")
    return Parasitics(found, route, dict(sorted(capacitance.items())), str(path))


def text_of(found, command):
    lines = [f"# Parasitics of the design's layout, written by {command}; do not edit.",
             "# Wiring in ohm, capacitance between nets in fF summed over Magic's subnodes.",
             f'netlist = "{found.netlist}"', "", "[wiring]"]
    lines += [f"{name} = {found.wiring[name]:.4f}" for name in WIRING]
    lines += ["", "# extracted gate wiring less the gate model at tt", "[route]"]
    lines += [f"{role} = {found.route[role]:.4f}" for role in ROUTES]
    lines += ["", "[capacitance_ff]"]
    lines += [f'"{a}-{b}" = {farad * 1e15:.3f}' for (a, b), farad in found.capacitance.items()]
    return "\n".join(lines) + "\n"


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{where} is {value!r}, not a non-negative number")
    return float(value)


def load(path=OUT):
    """The committed parasitics file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot be read ({error})") from None
    for section in ("wiring", "route", "capacitance_ff"):
        if not isinstance(table.get(section), dict):
            raise ParasiticsError(f"{path}: no [{section}]")
    if missing := [name for name in WIRING if name not in table["wiring"]]:
        raise ParasiticsError(f"{path}: no wiring {missing[0]}")
    found = {name: _positive(table["wiring"][name], f"{path}: wiring {name}") for name in WIRING}
    if missing := [role for role in ROUTES if role not in table["route"]]:
        raise ParasiticsError(f"{path}: no route {missing[0]}")
    route = {role: _positive(table["route"][role], f"{path}: route {role}") for role in ROUTES}
    capacitance = {}
    for key, value in table["capacitance_ff"].items():
        pair = tuple(key.split("-"))
        if len(pair) != 2 or not set(pair) <= set(NETS.values()) or pair != tuple(sorted(pair)) or pair[0] == pair[1]:
            raise ParasiticsError(f"{path}: capacitance {key!r} is not a sorted pair of two nets")
        capacitance[pair] = _positive(value, f"{path}: capacitance {key}") * 1e-15
    if missing := [net for net in KNOWN if not any(net in pair for pair in capacitance)]:
        raise ParasiticsError(f"{path}: no capacitance on net {missing[0]}")
    return Parasitics(found, route, capacitance, str(table.get("netlist", "")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.parasitics")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        found = read(args.netlist, designs.read(args.design))
    except (ParasiticsError, designs.DesignError, extract.ExtractError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text_of(found, f"python -m towline.parasitics {args.netlist} --design {args.design}"))
    for name in GROUPS[1:]:
        print(f"{name:5} {sum(found.group(name).values()) * 1e15:8.1f} fF")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
