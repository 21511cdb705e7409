"""General weak-nonlinearity model of the LNA: device Taylor terms driven by terminal gains on our own MNA.

Each transistor is its linear 3x3 admittance plus a drain current and terminal charges that are Taylor
series in v_gs, v_ds and v_bs, as in *A general weak nonlinearity model for LNAs* (sections II and III).
The network is solved for the first-order terminal voltages, the second-order currents are injected back
at 2 f2 and f2 - f1, and the third-order currents at 2 f2 - f1 give the IM3 at the output.
"""

import dataclasses
import itertools
import math
import numbers
import re
from pathlib import Path

import numpy as np

from . import lumped, volterra

GROUND = -1


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    """Series R, L and C between nodes a and b; a missing C is a short, a C of zero is refused."""
    a: int
    b: int
    r: object = 0.0
    l: object = 0.0
    c: object = None
    name: str = ""


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor, whole device, values as floats or arrays over a batch.

    conductance and capacitance are 3x3 (current into gate, drain, source by voltage of gate, drain,
    source, bulk the reference). taylor maps (m, n, l) of order 2 and 3 to G_mnl of the drain current in
    v_gs^m v_ds^n v_bs^l. charge[k, m - 1] is the v_gs^m term of terminal k's charge, m = 2 and 3 used.
    """
    name: str
    gate: int
    drain: int
    source: int
    bulk: int
    conductance: object
    capacitance: object
    taylor: dict
    charge: object = None


@dataclasses.dataclass(frozen=True)
class Network:
    """Nodes 0..count-1 and GROUND; the EMF drives node drive through rs.

    An ammeter is a 0 V source from its node to ground. The output is the voltage of a node, or with
    output_ammeter the current that the ammeter delivers into its node, which is what the rest of the
    network draws from it.
    """
    nodes: tuple
    elements: tuple
    devices: tuple
    drive: int
    rs: float
    output: int
    ammeters: tuple = ()
    output_ammeter: bool = False


@dataclasses.dataclass(frozen=True)
class Result:
    """Kernels at the tones, per volt of EMF; arrays over the batch."""
    h1: np.ndarray
    h3: np.ndarray
    parts: dict
    contributions: dict
    rs: float

    def iip3_dbm(self):
        """Per-tone available input power at the intercept: A^2 = (4/3) |H1| / |H3|, P = A^2 / (8 rs)."""
        fundamental, distortion = np.abs(self.h1), np.abs(self.h3)
        if np.any(distortion == 0) or np.any(fundamental == 0):
            raise ModelError("the network has no gain or no third-order distortion, so it has no intercept")
        return 10 * np.log10(4 / 3 * fundamental / distortion / (8 * self.rs) / 1e-3)

    def im3_dbc(self, pin_dbm):
        amplitude_squared = 8 * self.rs * 1e-3 * 10 ** (pin_dbm / 10)
        return 20 * np.log10(0.75 * amplitude_squared * np.abs(self.h3) / np.abs(self.h1))


# checks

def _array(name, value, batch):
    raw = np.asarray(value)
    if raw.dtype.kind not in "iuf":
        raise ModelError(f"{name} = {value!r} is not a number")
    array = raw.astype(float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is not a finite number")
    if array.ndim == 0:
        return np.broadcast_to(array, (batch,))
    if array.shape != (batch,):
        raise ModelError(f"{name} has shape {array.shape}, not a batch of {batch}")
    return array


def _matrix(name, value, batch):
    raw = np.asarray(value)
    if raw.dtype.kind not in "iuf":
        raise ModelError(f"{name} is not a 3x3 matrix of numbers")
    array = raw.astype(float)
    if array.shape == (3, 3):
        array = np.broadcast_to(array, (batch, 3, 3))
    if array.shape != (batch, 3, 3):
        raise ModelError(f"{name} has shape {array.shape}, not 3x3")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a finite number")
    return array


def batch_of(network):
    """Batch size, the one length that every array value of the network shares (1 for scalars)."""
    sizes = set()
    values = [network.rs] + [value for element in network.elements for value in (element.r, element.l, element.c)]
    for device in network.devices:
        values += [device.conductance, device.capacitance, device.charge]
        values += list(device.taylor.values()) if isinstance(device.taylor, dict) else []
    for value in values:
        if value is not None and np.ndim(value) in (1, 3):
            sizes.add(np.shape(value)[0])
    if len(sizes) > 1:
        raise ModelError(f"the network's values have batch sizes {sorted(sizes)}")
    return sizes.pop() if sizes else 1


def _node(network, index, what):
    if isinstance(index, bool) or not isinstance(index, numbers.Integral) or not GROUND <= index < len(network.nodes):
        raise ModelError(f"{what} names node {index!r}, which the network does not have")
    return int(index)


@dataclasses.dataclass(frozen=True)
class _Prepared:
    count: int
    batch: int
    elements: list
    devices: list
    ammeters: list


def _prepare(network):
    if not isinstance(network, Network):
        raise ModelError(f"expected a wnl.Network, got {type(network).__name__}")
    batch = batch_of(network)
    count = len(network.nodes)
    for name, index in (("drive", network.drive), ("output", network.output)):
        if _node(network, index, name) == GROUND:
            raise ModelError(f"the {name} node is ground")
    rs = _array("rs", network.rs, batch)
    if np.any(rs <= 0):
        raise ModelError("rs is not positive")

    elements = []
    for number, element in enumerate(network.elements):
        where = f"element {number} ({network.nodes[element.a] if element.a >= 0 else 'ground'})"
        a, b = _node(network, element.a, where), _node(network, element.b, where)
        if a == b:
            raise ModelError(f"{where} has both ends on one node")
        r, l = _array(f"{where} r", element.r, batch), _array(f"{where} l", element.l, batch)
        c = None if element.c is None else _array(f"{where} c", element.c, batch)
        if np.any(r < 0) or np.any(l < 0) or (c is not None and np.any(c <= 0)):
            raise ModelError(f"{where} has a negative value or a capacitance that is not positive")
        if c is None and np.any((r == 0) & (l == 0)):
            raise ModelError(f"{where} is a short")
        elements.append((a, b, r, l, c))

    devices = []
    for device in network.devices:
        where = f"device {device.name}"
        nodes = [_node(network, getattr(device, terminal), where) for terminal in ("gate", "drain", "source", "bulk")]
        conductance = _matrix(f"{where} conductance", device.conductance, batch)
        capacitance = _matrix(f"{where} capacitance", device.capacitance, batch)
        charge = np.zeros((batch, 3, 3)) if device.charge is None else _matrix(f"{where} charge", device.charge, batch)
        if not isinstance(device.taylor, dict):
            raise ModelError(f"{where}: the Taylor terms are not a table")
        taylor = {}
        for key, value in device.taylor.items():
            if (not isinstance(key, tuple) or len(key) != 3 or
                    not all(isinstance(power, int) and not isinstance(power, bool) and power >= 0 for power in key)):
                raise ModelError(f"{where}: Taylor term {key!r} is not (m, n, l)")
            if sum(key) not in (2, 3):
                raise ModelError(f"{where}: Taylor term {key} is not of order 2 or 3")
            taylor[key] = _array(f"{where} G{''.join(map(str, key))}", value, batch)
        devices.append((device.name, nodes, conductance, capacitance, taylor, charge))

    ammeters = [_node(network, index, "an ammeter") for index in network.ammeters]
    if GROUND in ammeters or len(set(ammeters)) != len(ammeters):
        raise ModelError("an ammeter sits on ground or twice on one node")
    if network.output_ammeter and network.output not in ammeters:
        raise ModelError("the output is an ammeter current, but its node has no ammeter")
    return _Prepared(count, batch, elements, devices, ammeters), rs


# nodal matrix

def _matrix_at(prepared, rs, drive, s):
    """Modified nodal matrix at complex frequency s, batch first; the last index stands for ground."""
    size = prepared.count + len(prepared.ammeters)
    matrix = np.zeros((prepared.batch, size + 1, size + 1), complex)

    def stamp(a, b, admittance):
        matrix[:, a, a] += admittance
        matrix[:, b, b] += admittance
        matrix[:, a, b] -= admittance
        matrix[:, b, a] -= admittance

    ground = size
    where = lambda index: ground if index == GROUND else index
    stamp(where(drive), ground, 1 / rs)
    for a, b, r, l, c in prepared.elements:
        impedance = r + s * l + (0 if c is None else 1 / (s * c))
        stamp(where(a), where(b), 1 / impedance)

    for _, nodes, conductance, capacitance, _, _ in prepared.devices:
        inner = conductance + s * capacitance
        # indefinite admittance of the four terminals, bulk the fourth
        full = np.zeros((prepared.batch, 4, 4), complex)
        full[:, :3, :3] = inner
        full[:, :3, 3] = -inner.sum(axis=2)
        full[:, 3, :3] = -inner.sum(axis=1)
        full[:, 3, 3] = inner.sum(axis=(1, 2))
        places = [where(node) for node in nodes]
        for row, place_row in enumerate(places):
            for column, place_column in enumerate(places):
                matrix[:, place_row, place_column] += full[:, row, column]

    for number, node in enumerate(prepared.ammeters):
        branch = prepared.count + number
        matrix[:, node, branch] += 1
        matrix[:, branch, node] += 1
    return matrix[:, :size, :size]


def _solve(matrix, currents):
    try:
        solution = np.linalg.solve(matrix, currents[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise ModelError("the nodal matrix is singular") from None
    if not np.all(np.isfinite(solution)):
        raise ModelError("the nodal matrix gave a solution that is not finite")
    return solution


# kernels

def _controls(nodes, voltages):
    """v_gs, v_ds and v_bs of a device from node voltages (ground appended last)."""
    gate, drain, source, bulk = (voltages[:, node] for node in nodes)
    return np.stack([gate - source, drain - source, bulk - source])


def _factors(key):
    m, n, l = key
    return (0,) * m + (1,) * n + (2,) * l


def _second(first_a, first_b, key):
    """Symmetrised product of the two factors of a second-order term."""
    one, two = _factors(key)
    return 0.5 * (first_a[one] * first_b[two] + first_b[one] * first_a[two])


def _third(firsts, key):
    """Symmetrised product of the three factors of a third-order term."""
    factors = _factors(key)
    total = 0
    for order in itertools.permutations(range(3)):
        total = total + firsts[order[0]][factors[0]] * firsts[order[1]][factors[1]] * firsts[order[2]][factors[2]]
    return total / 6


def _mixed(firsts, seconds, key):
    """A second-order term with one first-order and one second-order factor, symmetrised.

    seconds[k] is the second-order control voltage at the two tones other than tone k, so each
    term holds (1/3) sum_k [u1(k) U2(others) + U2(others) u1(k)] over its two factors.
    """
    one, two = _factors(key)
    total = 0
    for tone in range(3):
        total = total + firsts[tone][one] * seconds[tone][two] + firsts[tone][two] * seconds[tone][one]
    return total / 3


def _inject(prepared, size, nodes, drain_current, charge_current):
    """Node currents of a device's nonlinear terminal currents, ground dropped."""
    currents = np.zeros((prepared.batch, size + 1), complex)
    gate, drain, source, bulk = nodes
    into = [(gate, charge_current[0]), (drain, drain_current + charge_current[1]),
            (source, -drain_current + charge_current[2])]
    # the bulk takes the rest, so that the charges add up
    currents[:, bulk if bulk != GROUND else size] += charge_current[0] + charge_current[1] + charge_current[2]
    for node, current in into:
        currents[:, node if node != GROUND else size] -= current
    return currents[:, :size]


def _extend(voltages):
    return np.concatenate([voltages, np.zeros((voltages.shape[0], 1))], axis=1)


def solve(network, f1, f2):
    """H1(f2) and H3(f2, f2, -f1) of the output, per volt of EMF, with their parts.

    parts maps each device to the output made by its own third-order currents. contributions
    splits them further by (device, term, path): the term is (m, n, l) of the drain current or
    ("q", k, m) of a charge, and the path is "direct" for a third-order term and "2f" or "df" for a
    second-order term mixing a tone with the second-order voltages at 2 f2 or f2 - f1.
    """
    prepared, rs = _prepare(network)
    f1, f2 = _frequency("f1", f1), _frequency("f2", f2)
    if f1 == f2:
        raise ModelError(f"f1 and f2 are both {f1:g} Hz")
    size = prepared.count + len(prepared.ammeters)
    tone = {"f2": 2j * math.pi * f2, "-f1": -2j * math.pi * f1}

    # first order, per volt of EMF
    first = {}
    for name, s in tone.items():
        drive = np.zeros((prepared.batch, size), complex)
        drive[:, network.drive] = 1 / rs
        first[name] = _extend(_solve(_matrix_at(prepared, rs, network.drive, s), drive))
    controls_1 = {name: [_controls(nodes, first[name]) for _, nodes, *_ in prepared.devices] for name in first}

    # second order at 2 f2 and f2 - f1
    pairs = {"2f": ("f2", "f2"), "df": ("f2", "-f1")}
    controls_2 = {}
    for path, (a, b) in pairs.items():
        s = tone[a] + tone[b]
        currents = np.zeros((prepared.batch, size), complex)
        for number, (_, nodes, _, _, taylor, charge) in enumerate(prepared.devices):
            u_a, u_b = controls_1[a][number], controls_1[b][number]
            drain = sum((value * _second(u_a, u_b, key) for key, value in taylor.items() if sum(key) == 2), 0)
            gate_squared = u_a[0] * u_b[0]
            charges = s * charge[:, :, 1].T * gate_squared
            currents += _inject(prepared, size, nodes, drain, charges)
        voltages = _extend(_solve(_matrix_at(prepared, rs, network.drive, s), currents))
        controls_2[path] = [_controls(nodes, voltages) for _, nodes, *_ in prepared.devices]

    # third order at 2 f2 - f1: transfer to the output from every node current
    s = 2 * tone["f2"] + tone["-f1"]
    matrix = _matrix_at(prepared, rs, network.drive, s)
    pick = _pick(prepared, network, size)
    transfer = _solve(np.swapaxes(matrix, 1, 2), pick)

    tones = ("f2", "f2", "-f1")
    # second-order voltages at the two tones other than each tone
    others = ("df", "df", "2f")
    contributions = {}
    parts = {}
    for number, (name, nodes, _, _, taylor, charge) in enumerate(prepared.devices):
        firsts = [controls_1[tone_name][number] for tone_name in tones]
        seconds = [controls_2[path][number] for path in others]
        terms = {}
        for key, value in taylor.items():
            if sum(key) == 3:
                terms[key, "direct"] = value * _third(firsts, key)
            else:
                for path in ("2f", "df"):
                    only = [second if other == path else np.zeros_like(second) for second, other in zip(seconds, others)]
                    terms[key, path] = value * _mixed(firsts, only, key)
        gate_cubed = _third(firsts, (3, 0, 0))
        for terminal in range(3):
            terms[("q", terminal, 3), "direct"] = s * charge[:, terminal, 2] * gate_cubed
            for path in ("2f", "df"):
                only = [second if other == path else np.zeros_like(second) for second, other in zip(seconds, others)]
                terms[("q", terminal, 2), path] = s * charge[:, terminal, 1] * _mixed(firsts, only, (2, 0, 0))

        part = 0
        for (key, path), current in terms.items():
            if isinstance(key[0], str):
                charges = np.zeros((3, prepared.batch), complex)
                charges[key[1]] = current
                injected = _inject(prepared, size, nodes, 0, charges)
            else:
                injected = _inject(prepared, size, nodes, current, np.zeros((3, prepared.batch), complex))
            contribution = np.sum(transfer * injected, axis=1)
            contributions[name, key, path] = contribution
            part = part + contribution
        parts[name] = part

    h1 = np.sum(_pick(prepared, network, size) * first["f2"][:, :size], axis=1)
    h3 = sum(parts.values(), np.zeros(prepared.batch, complex))
    return Result(h1=h1, h3=h3, parts=parts, contributions=contributions, rs=float(np.asarray(network.rs).flat[0]))


def transimpedance(network, node, f):
    """Output per ampere drawn from node to ground at f, complex, over the batch."""
    prepared, rs = _prepare(network)
    node = _node(network, node, "the probe")
    if node == GROUND:
        raise ModelError("the probe node is ground")
    size = prepared.count + len(prepared.ammeters)
    currents = np.zeros((prepared.batch, size), complex)
    currents[:, node] = -1
    solution = _solve(_matrix_at(prepared, rs, network.drive, 2j * math.pi * _frequency("f", f)), currents)
    return np.sum(_pick(prepared, network, size) * solution, axis=1)


def responses(network, f):
    """Node voltages per volt of EMF, and the output per ampere injected into each node, at f.

    Both are arrays (batch, nodes) without ground. The second comes from one solve of the
    transposed matrix, so it gives the transfer from every node at once.
    """
    prepared, rs = _prepare(network)
    size = prepared.count + len(prepared.ammeters)
    matrix = _matrix_at(prepared, rs, network.drive, 2j * math.pi * _frequency("f", f))
    drive = np.zeros((prepared.batch, size), complex)
    drive[:, network.drive] = 1 / rs
    voltages = _solve(matrix, drive)
    transfer = _solve(np.swapaxes(matrix, 1, 2), _pick(prepared, network, size))
    return voltages[:, :prepared.count], transfer[:, :prepared.count]


def _pick(prepared, network, size):
    """Row that reads the output from the unknowns.

    An ammeter's unknown is the current from its node into ground, so the output current, the one
    that the ammeter delivers into its node (what the devices draw from it), is its negative.
    """
    pick = np.zeros((prepared.batch, size), complex)
    if network.output_ammeter:
        pick[:, prepared.count + prepared.ammeters.index(network.output)] = -1
    else:
        pick[:, network.output] = 1
    return pick


def _frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value!r} is not a positive frequency")
    return float(value)


# the Volterra model's circuit

def _lumped_device(name, device, gate, drain, source):
    drain_row = np.array([device.g1, device.gds, -(device.g1 + device.gds + device.gmb)], float)
    conductance = np.stack([np.zeros(3), drain_row, -drain_row])
    return Device(name, gate=gate, drain=drain, source=source, bulk=GROUND, conductance=conductance,
                  capacitance=device.capacitances(), taylor=device.polynomial())


def from_lumped(circuit):
    """The lumped circuit of the Volterra model as a network.

    Without a cascode node X is held by an ammeter and the output is the current drawn from it.
    Solved here it gives the Volterra model's kernels.
    """
    if not isinstance(circuit, lumped.Circuit):
        raise ModelError(f"expected a lumped.Circuit, got {type(circuit).__name__}")
    cascode = circuit.cascode is not None
    nodes = ("p1", "rfin", "sa", "gb", "sb", "x") + (("out", "p2") if cascode else ())
    p1, rfin, sa, gb, sb, x = range(6)
    elements = [
        Element(p1, rfin, r=circuit.rlg, l=circuit.lg, c=circuit.cblock),
        Element(rfin, GROUND, r=circuit.rga),
        Element(sa, GROUND, r=circuit.rla, l=circuit.la),
        Element(gb, GROUND, r=circuit.rgb),
    ]
    # a capacitor of zero is an open
    elements += [Element(a, b, c=value) for a, b, value in ((rfin, sa, circuit.cex), (sa, gb, circuit.cc)) if value]
    aux = circuit.aux
    if circuit.sb_open:
        # SB floats and M_B carries nothing
        aux = lumped.Device(g1=0.0, g2=0.0, g3=0.0, cgs=aux.cgs, cgd=aux.cgd, capacitance=aux.floating_capacitances())
    else:
        elements.append(Element(sb, GROUND, r=circuit.rlb, l=circuit.lb))
    devices = [_lumped_device("main", circuit.main, rfin, x, sa), _lumped_device("aux", aux, gb, x, sb)]
    if not cascode:
        return Network(nodes=nodes, elements=tuple(elements), devices=tuple(devices), drive=p1, rs=circuit.rs,
                       output=x, ammeters=(x,), output_ammeter=True)
    out, p2 = 6, 7
    elements += [Element(out, GROUND, r=circuit.rld, l=circuit.ld), Element(out, p2, c=circuit.cout),
                 Element(p2, GROUND, r=circuit.rload)]
    devices.append(_lumped_device("cascode", circuit.cascode, GROUND, out, x))
    return Network(nodes=nodes, elements=tuple(elements), devices=tuple(devices), drive=p1, rs=circuit.rs, output=p2)


# the LNA on its two-tone bench

BOARD = "benches/board.spice"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# stand-in resistance of the open L_B branch, as the bench has it
OPEN_OHM = 1e12


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"{where}: {text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def package(path=BOARD):
    """Bond-wire lpkg and rpkg of the board deck, from its .param lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such board deck")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in ("lpkg", "rpkg"):
                    found[name] = spice_number(value, f"{path}: {name}")
    for name in ("lpkg", "rpkg"):
        if name not in found:
            raise ModelError(f"{path}: no .param {name}")
    return found["lpkg"], found["rpkg"]


ROLES = ("main", "aux", "cascode")
NODES = ("p1", "rfin", "sa", "gb", "sb", "x", "out", "p2", "vddpin", "vsspin")
# the devices' own gate nodes, behind their gate resistances
GATE_NODES = {"main": "gate_main", "aux": "gate_aux", "cascode": "gate_cascode"}
# and their source nodes, behind the SA and SB wiring
SOURCE_NODES = {"main": "source_main", "aux": "source_aux"}


def lna(predictor, values, sb_open=False, lb=None, rlb=None, gates=None, sources=None):
    """The core on the schematic two-tone bench, output at p2 across the load.

    The bias inputs VBM and VBA are ideal sources there, so R_GA and R_GB end on AC ground, and so
    does the board supply. lb and rlb replace L_B and its resistance (floats or arrays). gates maps
    a role to the gate resistance of that device, which then sits between the gate's net (RFIN,
    GB or the VDD pin) and a gate node of its own, so that C_EX, R_GA, C_C and R_GB stay on the
    net's side. sources maps main or aux to the wiring from the SA or SB pin to the device's sources,
    which then moves out of R_LA or R_LB (where a predictor with wiring holds it) to sit between the
    pin and a source node of the device's own, C_EX and C_C staying on the pin.
    """
    chosen, board = predictor.design, predictor.design.board
    spec = chosen.spec
    lpkg, rpkg = package()
    value = predictor.values
    p1, rfin, sa, gb, sb, x, out, p2, vddpin, vsspin = range(len(NODES))
    lb = value["lb"] if lb is None else lb
    rlb = value["rlb"] if rlb is None else rlb
    sources = sources or {}
    if unknown := set(sources) - set(SOURCE_NODES):
        raise ModelError(f"source wiring of {sorted(unknown)[0]!r}, which is not main or aux")
    rla = value["rla"] - sources.get("main", 0.0)
    rlb = rlb - sources.get("aux", 0.0)
    if np.any(np.asarray(rla) < 0) or np.any(np.asarray(rlb) < 0):
        raise ModelError("the source wiring is more than R_LA or R_LB holds")
    elements = [
        Element(p1, rfin, r=value["rlg"], l=value["lg"], c=value["cblock"], name="l_g"),
        Element(rfin, GROUND, r=value["rga"], name="r_ga"),
        Element(rfin, sa, c=value["cex"], name="c_ex"),
        Element(sa, GROUND, r=rla, l=value["la"], name="l_a"),
        Element(sa, gb, c=value["cc"], name="c_c"),
        Element(gb, GROUND, r=value["rgb"], name="r_gb"),
        Element(sb, GROUND, r=OPEN_OHM if sb_open else rlb, l=lb, name="l_b"),
        Element(out, GROUND, r=predictor.series_ohm(board.l_d_nh * 1e-9), l=board.l_d_nh * 1e-9, name="l_d"),
        Element(out, p2, c=board.c_out_pf * 1e-12, name="c_out"),
        Element(p2, GROUND, r=spec.load_ohm, name="load"),
        Element(vddpin, GROUND, r=rpkg, l=lpkg, name="package_vdd"),
        Element(vsspin, GROUND, r=rpkg, l=lpkg, name="package_vss"),
        Element(vddpin, vsspin, c=predictor.decoupling, name="c_dec"),
    ]
    nodes = list(NODES)
    terminals = {"main": [rfin, x, sa], "aux": [gb, x, sb], "cascode": [vddpin, out, x]}
    for role, ohm in (gates or {}).items():
        if role not in terminals:
            raise ModelError(f"gate resistance of {role!r}, which is not one of {', '.join(ROLES)}")
        nodes.append(GATE_NODES[role])
        elements.append(Element(terminals[role][0], len(nodes) - 1, r=ohm, name=GATE_NODES[role]))
        terminals[role][0] = len(nodes) - 1
    for role, ohm in sources.items():
        if np.all(np.asarray(ohm) == 0):
            continue
        nodes.append(SOURCE_NODES[role])
        elements.append(Element(terminals[role][2], len(nodes) - 1, r=ohm, name=SOURCE_NODES[role]))
        terminals[role][2] = len(nodes) - 1
    devices = tuple(Device(role, *terminals[role], vsspin, values[role].conductance, values[role].capacitance,
                           values[role].taylor, values[role].charge) for role in ROLES)
    return Network(nodes=tuple(nodes), elements=tuple(elements), devices=devices, drive=p1, rs=spec.source_ohm,
                   output=p2)


@dataclasses.dataclass(frozen=True)
class Currents:
    """IM3 at 2 f2 - f1 as the current drawn from node X that gives the same output, per EMF cubed."""
    total: np.ndarray
    main: np.ndarray
    aux: np.ndarray
    iip3_dbm: np.ndarray


def x_currents(network, f1, f2):
    """The solved network's IM3 referred to node X, main path being M_A and M_C."""
    result = solve(network, f1, f2)
    referred = transimpedance(network, NODES.index("x"), 2 * f2 - f1)
    return Currents(total=result.h3 / referred, main=(result.parts["main"] + result.parts["cascode"]) / referred,
                    aux=result.parts["aux"] / referred, iip3_dbm=result.iip3_dbm())


def aux_sweep(predictor, vbm, vbas):
    """Networks over aux gate voltages, on the same values as the Volterra model's sweep."""
    _, gates, values = predictor.aux_values(vbm, vbas)
    return lna(predictor, values), gates
