"""DC wiring resistance from a pin to device terminals in a Magic rc extraction."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class WiringError(ValueError):
    pass


@dataclass
class Circuit:
    ports: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Resistance:
    pin: str
    gate: str
    count: int
    mean: float
    largest: float


def net(node):
    return node.split("__", 1)[0]


def value(name, text, where):
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        raise WiringError(f"{where}: {name} has value {text!r}, not a positive number")
    return number


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot be read ({error})") from None

    # continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))

    circuit = None
    for number, fields in lines:
        where = f"{path}:{number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if circuit is None:
            if keyword == ".subckt":
                if len(fields) < 3:
                    raise WiringError(f"{where}: .subckt without ports")
                circuit = Circuit(ports=fields[2:])
            continue
        if keyword.startswith(".ends"):
            break

        if keyword.startswith("rw") and len(fields) == 4:
            circuit.resistors.append((fields[1], fields[2], value(fields[0], fields[3], where)))
        elif keyword.startswith("c") and len(fields) == 4:
            # no part in the DC solve, but a garbled value still fails
            circuit.capacitors.append((fields[1], fields[2], value(fields[0], fields[3], where)))
        elif keyword.startswith("x"):
            circuit.devices.append(device(fields, where))
        else:
            raise WiringError(f"{where}: line not understood: {' '.join(fields)}")
    else:
        raise WiringError(f"{path}: no .subckt" if circuit is None else f"{path}: no .ends")

    # a device line cut short takes its last node for the model
    nodes = set(circuit.ports)
    for a, b, _ in circuit.resistors:
        nodes.update((a, b))
    for _, terminals, _ in circuit.devices:
        nodes.update(terminals)
    for name, terminals, model in circuit.devices:
        if model in nodes:
            raise WiringError(f"{path}: device {name} has no model ({model} is a node)")
    return circuit


def device(fields, where):
    first = next((i for i, text in enumerate(fields) if "=" in text), len(fields))
    if any("=" not in text for text in fields[first:]):
        raise WiringError(f"{where}: device {fields[0]} has a node after its parameters")
    name, terminals, model = fields[0], fields[1:first - 1], fields[first - 1] if first > 1 else ""
    if len(terminals) < (4 if "fet" in model else 2):
        raise WiringError(f"{where}: device {name} has too few fields: {' '.join(fields)}")
    if "fet" in model and len(terminals) > 4:
        raise WiringError(f"{where}: device {name} has more than 4 nodes: {' '.join(fields)}")
    return name, terminals, model


def resistance(circuit, pin, gate):
    if pin not in circuit.ports:
        raise WiringError(f"{pin} is not a port of the netlist (ports {' '.join(circuit.ports)})")

    # drain or source on the pin net, whichever Magic put there
    terminals = [node for _, nodes, model in circuit.devices
                 if "fet" in model and net(nodes[1]) == gate
                 for node in (nodes[0], nodes[2]) if net(node) == pin]
    if not terminals:
        raise WiringError(f"no device with its gate on {gate} has a terminal on {pin}")

    # pin net and the part joined to the pin
    edges = []
    for a, b, ohms in circuit.resistors:
        if (net(a) == pin) != (net(b) == pin):
            raise WiringError(f"resistor from {a} to {b} joins {pin} to another net")
        if net(a) == pin:
            edges.append((a, b, ohms))
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    joined, frontier = {pin}, [pin]
    while frontier:
        for there in neighbours.get(frontier.pop(), []):
            if there not in joined:
                joined.add(there)
                frontier.append(there)
    for node in terminals:
        if node not in joined:
            raise WiringError(f"terminal {node} is not joined to {pin} through resistors")

    # nodal solve with the pin at 0 V
    index = {node: i for i, node in enumerate(sorted(joined - {pin}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms in edges:
        if a not in joined:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                conductance[index[here], index[here]] += 1 / ohms
                if there in index:
                    conductance[index[here], index[there]] -= 1 / ohms
    current = np.zeros(len(index))
    for node in terminals:
        if node in index:
            current[index[node]] += 1 / len(terminals)
    try:
        voltage = np.linalg.solve(conductance, current) if index else current
    except np.linalg.LinAlgError as error:
        raise WiringError(f"the {pin} network cannot be solved ({error})") from None

    volts = [voltage[index[node]] if node in index else 0.0 for node in terminals]
    return Resistance(pin, gate, len(volts), float(np.mean(volts)), float(np.max(volts)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towline.wiring",
                                     description="wiring resistance from a pin to device terminals")
    parser.add_argument("netlist")
    parser.add_argument("--pin", required=True, help="port whose net is solved, e.g. SA")
    parser.add_argument("--gate", required=True, help="gate net of the chosen devices, e.g. RFIN")
    args = parser.parse_args(argv)

    try:
        found = resistance(read(args.netlist), args.pin, args.gate)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{found.pin} to {found.count} terminals of {found.gate} devices: "
          f"{found.mean:.3f} ohm mean, {found.largest:.3f} ohm largest")
    return 0


if __name__ == "__main__":
    sys.exit(main())
