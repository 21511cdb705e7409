"""Closed-form Volterra prediction of the LNA's IM3, from the lumped circuit."""

import dataclasses
import functools
import itertools
import math
import numbers
from collections.abc import Mapping

import numpy as np
import sympy

from towline import lumped

PASSIVES = ("rs", "cblock", "lg", "rlg", "rga", "cex", "la", "rla", "cc", "rgb", "lb", "rlb")
LOAD = ("ld", "rld", "cout", "rload")
LINEAR = ("g1", "gds", "gmb")
CAPACITANCE = tuple(f"c{row}{column}" for row in range(3) for column in range(3))
TERMS = tuple(key for order in lumped.TERM_ORDERS for key in itertools.product(range(order + 1), repeat=3)
              if sum(key) == order)
SECOND = tuple(key for key in TERMS if sum(key) == 2)
GROUND = -1

# Node X is AC ground without a cascode, and a node of its own with one.
KINDS = {
    "grounded": {"nodes": ("rfin", "sa", "gb", "sb"),
                 "terminals": {"main": ("rfin", None, "sa"), "aux": ("gb", None, "sb")}},
    "cascode": {"nodes": ("rfin", "sa", "gb", "sb", "x", "out", "p2"),
                "terminals": {"main": ("rfin", "x", "sa"), "aux": ("gb", "x", "sb"), "cascode": (None, "out", "x")}},
}


class VolterraError(ValueError):
    pass


def _place(kind, name):
    return GROUND if name is None else KINDS[kind]["nodes"].index(name)


def _arguments_of(kind):
    names = list(PASSIVES) + ["lb_present"] + (list(LOAD) if kind == "cascode" else [])
    for role in KINDS[kind]["terminals"]:
        names += [f"{role}_{name}" for name in LINEAR + CAPACITANCE]
    return tuple(names)


def _derive_network(kind):
    """Node voltages per unit drive, from the node equations solved in closed form and lambdified.

    The drives are the EMF, a unit nonlinear current from drain to source of each device, and, with a
    cascode, a unit current drawn from node X.
    """
    names = _arguments_of(kind)
    symbol = {name: sympy.Symbol(name, real=True) for name in names}
    s = sympy.Symbol("s")
    nodes = KINDS[kind]["nodes"]
    count = len(nodes)
    matrix = sympy.zeros(count, count)

    def branch(a, b, admittance):
        a, b = _place(kind, a), _place(kind, b)
        for one, other in ((a, b), (b, a)):
            if one != GROUND:
                matrix[one, one] += admittance
                if other != GROUND:
                    matrix[one, other] -= admittance

    # The source branch is written as an admittance with cblock on top so that it stays finite at DC.
    source = s * symbol["cblock"] / (1 + s * symbol["cblock"] * (symbol["rs"] + symbol["rlg"] + s * symbol["lg"]))
    branch("rfin", None, source + 1 / symbol["rga"])
    branch("rfin", "sa", s * symbol["cex"])
    branch("sa", None, 1 / (s * symbol["la"] + symbol["rla"]))
    branch("sa", "gb", s * symbol["cc"])
    branch("gb", None, 1 / symbol["rgb"])
    branch("sb", None, symbol["lb_present"] / (s * symbol["lb"] + symbol["rlb"]))
    if kind == "cascode":
        branch("out", None, 1 / (s * symbol["ld"] + symbol["rld"]))
        branch("out", "p2", s * symbol["cout"])
        branch("p2", None, 1 / symbol["rload"])

    # devices: drain current gm v_gs + gds v_ds + gmb v_bs and their charges, bulk on ground
    terminals = KINDS[kind]["terminals"]
    for role, ends in terminals.items():
        gm, gds, gmb = (symbol[f"{role}_{name}"] for name in LINEAR)
        conductance = sympy.Matrix([[0, 0, 0], [gm, gds, -(gm + gds + gmb)], [-gm, -gds, gm + gds + gmb]])
        capacitance = sympy.Matrix(3, 3, lambda row, column: symbol[f"{role}_c{row}{column}"])
        admittance = conductance + s * capacitance
        places = [_place(kind, end) for end in ends]
        for row, place_row in enumerate(places):
            for column, place_column in enumerate(places):
                if GROUND not in (place_row, place_column):
                    matrix[place_row, place_column] += admittance[row, column]

    columns = 1 + len(terminals) + (1 if kind == "cascode" else 0)
    drives = sympy.zeros(count, columns)
    drives[_place(kind, "rfin"), 0] = source
    for number, (_, drain, source_node) in enumerate(terminals.values()):
        for end, sign in ((drain, -1), (source_node, 1)):
            if end is not None:
                drives[_place(kind, end), 1 + number] += sign
    if kind == "cascode":
        drives[_place(kind, "x"), columns - 1] = -1
    voltages = matrix.LUsolve(drives)
    function = sympy.lambdify([s] + [symbol[name] for name in names], list(voltages), modules="numpy", cse=True)
    return function, (count, columns)


def _derive_mixing():
    """Nonlinear drain currents of the harmonic-input method, from the Taylor series of one device.

    Each tone k is marked by x_k, the first-order controls at tone k are u_k and the second-order
    ones at the two tones other than k are w_k, both with their markers. The current with x_a x_b is
    2 H2 of the injected current, and the one with x_0 x_1 x_2 is 6 H3.
    """
    term = {key: sympy.Symbol("G" + "".join(map(str, key))) for key in TERMS}
    u = [[sympy.Symbol(f"u{k}{c}") for c in range(3)] for k in range(3)]
    w = [[sympy.Symbol(f"w{k}{c}") for c in range(3)] for k in range(3)]
    x = sympy.symbols("x0 x1 x2")

    def current(controls, keys):
        return sum(term[key] * controls[0] ** key[0] * controls[1] ** key[1] * controls[2] ** key[2] for key in keys)

    pair = [x[0] * u[0][c] + x[1] * u[1][c] for c in range(3)]
    second = sympy.expand(current(pair, SECOND)).coeff(x[0], 1).coeff(x[1], 1)
    triple = [x[0] * u[0][c] + x[1] * u[1][c] + x[2] * u[2][c]
              + x[1] * x[2] * w[0][c] + x[0] * x[2] * w[1][c] + x[0] * x[1] * w[2][c] for c in range(3)]
    third = sympy.expand(current(triple, TERMS)).coeff(x[0], 1).coeff(x[1], 1).coeff(x[2], 1)

    flat = lambda rows: [entry for row in rows for entry in row]
    second_function = sympy.lambdify([term[key] for key in SECOND] + flat(u[:2]), second, modules="numpy")
    third_function = sympy.lambdify([term[key] for key in TERMS] + flat(u) + flat(w), third, modules="numpy")
    return second_function, third_function


@functools.cache
def network(kind):
    """The lambdified node voltages of one kind of circuit, derived at the first call and kept.

    The cascode kind takes about 3 s, as the timing test in tests/test_volterra.py prints (pytest -s).
    """
    return _derive_network(kind)


@functools.cache
def mixing():
    return _derive_mixing()


# values

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise VolterraError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise VolterraError(f"{name} is {value}")
    return value


def _kind(circuit):
    return "grounded" if circuit.cascode is None else "cascode"


def _device(role, device, off=False):
    if not isinstance(device, lumped.Device):
        raise VolterraError(f"{role} is a {type(device).__name__}, not a lumped.Device")
    values = {name: _number(f"{role} {name}", getattr(device, name)) for name in ("g1", "g2", "g3", "cgs", "cgd", "gds", "gmb")}
    # an off device's fitted gm is noise about zero, and it is set to zero below
    for name in ("cgs", "cgd") if off else ("g1", "cgs", "cgd"):
        if values[name] < 0:
            raise VolterraError(f"{role} {name} = {values[name]:g} is negative")
    capacitance = device.capacitances()
    polynomial = {key: _number(f"{role} G{''.join(map(str, key))}", value) for key, value in device.polynomial().items()}
    return values, capacitance, polynomial


def _values(circuit):
    """Arguments of the node equations and the devices' Taylor terms of one circuit, after checks."""
    if not isinstance(circuit, lumped.Circuit):
        raise VolterraError(f"expected a lumped.Circuit, got {type(circuit).__name__}")
    if not isinstance(circuit.sb_open, bool):
        raise VolterraError(f"sb_open = {circuit.sb_open!r} is not true or false")
    kind = _kind(circuit)
    values = {name: _number(name, getattr(circuit, name)) for name in PASSIVES + (LOAD if kind == "cascode" else ())}

    # limits
    for name, value in values.items():
        if value < 0:
            raise VolterraError(f"{name} = {value:g} is negative")
    for name in ("rs", "cblock", "rga", "rgb") + (("cout", "rload") if kind == "cascode" else ()):
        if values[name] == 0:
            raise VolterraError(f"{name} is zero")
    if values["la"] == 0 and values["rla"] == 0:
        raise VolterraError("la and rla are both zero, which shorts SA")
    if not circuit.sb_open and values["lb"] == 0 and values["rlb"] == 0:
        raise VolterraError("lb and rlb are both zero, which shorts SB")
    if kind == "cascode" and values["ld"] == 0 and values["rld"] == 0:
        raise VolterraError("ld and rld are both zero, which shorts OUT")

    polynomials = {}
    for role in KINDS[kind]["terminals"]:
        device, capacitance, polynomial = _device(role, getattr(circuit, role), role == "aux" and circuit.sb_open)
        if role == "aux" and circuit.sb_open:
            # SB floats and M_B carries no current, while its capacitances still load GB and X
            device = dict(device, g1=0.0, gds=0.0, gmb=0.0)
            polynomial = {key: 0.0 for key in polynomial}
            capacitance = getattr(circuit, role).floating_capacitances()
        values.update({f"{role}_{name}": device[name] for name in LINEAR})
        values.update({f"{role}_c{row}{column}": float(capacitance[row, column]) for row in range(3) for column in range(3)})
        polynomials[role] = polynomial

    # SB open: the L_B branch is cut, and 1 ohm keeps its admittance finite
    values["lb_present"] = 0.0 if circuit.sb_open else 1.0
    if circuit.sb_open:
        values["lb"], values["rlb"] = 0.0, 1.0
    return kind, values, polynomials


@dataclasses.dataclass(frozen=True)
class Batch:
    """Circuits turned into arrays once, for functions called on the same circuits more than once."""
    kind: str
    arguments: dict
    polynomials: dict
    single: bool
    size: int


def batch(circuits):
    return Batch(*_batch(circuits))


def _batch(circuits):
    """Kind, arguments as arrays and Taylor terms as arrays, of one circuit or a sequence of them."""
    if isinstance(circuits, Batch):
        return circuits.kind, circuits.arguments, circuits.polynomials, circuits.single, circuits.size
    single = isinstance(circuits, lumped.Circuit)
    if not single and (isinstance(circuits, (str, bytes, Mapping)) or not hasattr(circuits, "__iter__")):
        raise VolterraError(f"expected a lumped.Circuit or a sequence of them, got {type(circuits).__name__}")
    rows = [_values(circuit) for circuit in ([circuits] if single else circuits)]
    if not rows:
        raise VolterraError("the sequence holds no circuit")
    kinds = {kind for kind, _, _ in rows}
    if len(kinds) > 1:
        raise VolterraError("the sequence mixes circuits with and without a cascode")
    kind = kinds.pop()
    arguments = {name: np.array([values[name] for _, values, _ in rows]) for name in _arguments_of(kind)}
    polynomials = {role: {key: np.array([polynomial[role].get(key, 0.0) for _, _, polynomial in rows]) for key in TERMS}
                   for role in KINDS[kind]["terminals"]}
    return kind, arguments, polynomials, single, len(rows)


# kernels

def _frequency(name, value):
    value = _number(name, value)
    if value <= 0:
        raise VolterraError(f"{name} = {value:g} Hz is not a positive frequency")
    return value


def _tones(f1, f2):
    f1, f2 = _frequency("f1", f1), _frequency("f2", f2)
    if f1 == f2:
        raise VolterraError(f"f1 and f2 are both {f1:g} Hz")
    return f1, f2


def _network_values(kind, arguments, batch):
    """Arguments of the lambdified network in its order; one circuit is evaluated on plain numbers,
    about twenty times faster than on arrays of one."""
    values = [arguments[name] for name in _arguments_of(kind)]
    return [float(value[0]) for value in values] if batch == 1 else values


def _response(kind, values, s, batch):
    """Node voltages per unit drive at s, shaped (batch, nodes, drives)."""
    function, shape = network(kind)
    entries = function(s, *values)
    # rows are filled one by one, since some entries are constants and not arrays
    found = np.empty((len(entries), batch), complex)
    for row, entry in enumerate(entries):
        found[row] = entry
    found = found.T.reshape(batch, *shape)
    if not np.all(np.isfinite(found)):
        raise VolterraError("the circuit gave a kernel that is not a finite number (a singular node matrix)")
    return found


def _scalars(function, batch, *values):
    """function on arrays over the batch, or on plain numbers for a batch of one, as an array."""
    if batch == 1:
        return np.array([function(*(value.item() if isinstance(value, np.ndarray) else value for value in values))])
    return np.broadcast_to(function(*values), (batch,))


def _controls(kind, role, voltages):
    """v_gs, v_ds and v_bs of a device from node voltages (batch, nodes), bulk on ground."""
    at = lambda end: 0 if end is None else voltages[:, _place(kind, end)]
    gate, drain, source = (at(end) for end in KINDS[kind]["terminals"][role])
    zero = np.zeros(voltages.shape[0], complex)
    return [zero + gate - source, zero + drain - source, zero - source]


def _drain_current(kind, arguments, role, voltages, s):
    """Linear current into a device's drain terminal from node voltages."""
    gate, drain, source = (0 if end is None else voltages[:, _place(kind, end)] for end in KINDS[kind]["terminals"][role])
    gm, gds, gmb = (arguments[f"{role}_{name}"] for name in LINEAR)
    charge = sum(arguments[f"{role}_c1{column}"] * value for column, value in enumerate((gate, drain, source)))
    return gm * gate + gds * drain - (gm + gds + gmb) * source + s * charge


@dataclasses.dataclass(frozen=True)
class Kernels:
    """First- and third-order output of a batch, per volt of EMF.

    first is the output at f2 and parts the output at 2 f2 - f1 made by each device's own third-order
    currents. probe is the output per ampere drawn from node X at each of the two frequencies, None
    without a cascode, where the output is the current drawn from X itself.
    """
    kind: str
    first: np.ndarray
    parts: dict
    probe: tuple
    rs: np.ndarray


def kernels(circuits, f1, f2):
    """H1(f2) and the parts of H3(f2, f2, -f1) of the output, by the harmonic-input method.

    This follows Highly Linear Low Noise Amplifier (section 2.3 and Appendix A), with node X, the
    cascode and the v_ds and v_bs terms added, and with the exact mixing frequencies.
    """
    f1, f2 = _tones(f1, f2)
    kind, arguments, polynomials, _, batch = _batch(circuits)
    second, third = mixing()
    values = _network_values(kind, arguments, batch)
    roles = tuple(KINDS[kind]["terminals"])
    tone = (2j * math.pi * f2, 2j * math.pi * f2, -2j * math.pi * f1)

    # first order
    at_f2 = _response(kind, values, tone[0], batch)
    at_f1 = _response(kind, values, tone[2], batch)
    firsts = [at_f2[:, :, 0], at_f2[:, :, 0], at_f1[:, :, 0]]
    u = [{role: _controls(kind, role, voltages) for role in roles} for voltages in firsts]

    # second order at the two tones other than each tone, summed over every device's g2 currents
    w = []
    responses = {}
    for k in range(3):
        a, b = [other for other in range(3) if other != k]
        if tone[a] + tone[b] not in responses:
            responses[tone[a] + tone[b]] = _response(kind, values, tone[a] + tone[b], batch)
        response = responses[tone[a] + tone[b]]
        voltages = 0
        for number, role in enumerate(roles):
            current = _scalars(second, batch, *(polynomials[role][key] for key in SECOND), *u[a][role], *u[b][role])
            voltages = voltages + response[:, :, 1 + number] * np.asarray(current)[:, None]
        w.append({role: _controls(kind, role, voltages) for role in roles})

    # third order, each device's own currents
    s3 = sum(tone)
    response = _response(kind, values, s3, batch)
    parts = {}
    for number, role in enumerate(roles):
        current = np.asarray(_scalars(third, batch, *(polynomials[role][key] for key in TERMS), *u[0][role], *u[1][role],
                                      *u[2][role], *w[0][role], *w[1][role], *w[2][role])) / 6
        voltages = response[:, :, 1 + number] * current[:, None]
        parts[role] = _output(kind, arguments, roles, voltages, s3) + (current if kind == "grounded" else 0)

    first = _output(kind, arguments, roles, at_f2[:, :, 0], tone[0])
    probe = None
    if kind == "cascode":
        probe = (at_f2[:, _place(kind, "p2"), -1], response[:, _place(kind, "p2"), -1])
    return Kernels(kind, first, parts, probe, arguments["rs"])


def _output(kind, arguments, roles, voltages, s):
    if kind == "cascode":
        return voltages[:, _place(kind, "p2")]
    return sum(_drain_current(kind, arguments, role, voltages, s) for role in roles)


def _single(found, circuits):
    single = circuits.single if isinstance(circuits, Batch) else isinstance(circuits, lumped.Circuit)
    return found[0] if single else found


def _referred(found):
    """Output at f2 and each part at 2 f2 - f1 as currents drawn from node X."""
    if found.probe is None:
        return found.first, found.parts
    return found.first / found.probe[0], {role: part / found.probe[1] for role, part in found.parts.items()}


def h1(circuit, f):
    """Current drawn from node X per volt of EMF at f in hertz, complex, that gives the same output."""
    s = 2j * math.pi * _frequency("f", f)
    kind, arguments, _, _, batch = _batch(circuit)
    response = _response(kind, _network_values(kind, arguments, batch), s, batch)
    first = _output(kind, arguments, tuple(KINDS[kind]["terminals"]), response[:, :, 0], s)
    if kind == "cascode":
        first = first / response[:, _place(kind, "p2"), -1]
    return _single(first, circuit)


def im3_parts(circuit, f1, f2):
    """Parts of H3(s2, s2, -s1) made by the main path and the aux device, as (main, aux).

    Each is the current drawn from node X at 2 f2 - f1 that gives the same output. A part holds what
    its own devices' third-order currents (their direct third-order terms and their second-order
    terms on the first- and second-order controls) deliver. The second-order controls of each device
    are made by every device's second-order currents, so a cross term goes to the device whose
    second-order term mixes it to third order. The main path is M_A with M_C.
    """
    _, parts = _referred(kernels(circuit, f1, f2))
    main = parts["main"] + parts.get("cascode", 0)
    return _single(main, circuit), _single(parts["aux"], circuit)


def h3(circuit, f1, f2):
    """H3(s2, s2, -s1), so that 2 f2 - f1 carries (3/4) A^3 H3 for tones of amplitude A."""
    main, aux = im3_parts(circuit, f1, f2)
    return main + aux


def _gains(circuit, f1, f2):
    found = kernels(circuit, f1, f2)
    fundamental, distortion = np.abs(found.first), np.abs(sum(found.parts.values()))
    if np.any(fundamental == 0):
        raise VolterraError("the circuit has no gain at f2")
    if np.any(distortion == 0):
        raise VolterraError("the circuit has no third-order distortion, so it has no intercept")
    return fundamental, distortion, found.rs


def iip3_dbm(circuit, f1, f2):
    """Per-tone available input power at the intercept of the IM3 at 2 f2 - f1, in dBm.

    The EMF amplitude at the intercept is A^2 = (4/3) |H1(f2)| / |H3|, and P = A^2 / (8 rs), with both
    kernels of the output itself. Every function here also takes a sequence of circuits and then
    gives an array, which is the way to sweep (the timing test prints the cost of 100 circuits).
    """
    fundamental, distortion, rs = _gains(circuit, f1, f2)
    amplitude_squared = 4 / 3 * fundamental / distortion
    return _single(10 * np.log10(amplitude_squared / (8 * rs) / 1e-3), circuit)


def im3_dbc(circuit, f1, f2, pin_dbm):
    """IM3 at 2 f2 - f1 over the fundamental at f2, in dB, at pin_dbm of available power a tone."""
    fundamental, distortion, rs = _gains(circuit, f1, f2)
    amplitude_squared = 8 * rs * 1e-3 * 10 ** (_number("pin_dbm", pin_dbm) / 10)
    return _single(20 * np.log10(0.75 * amplitude_squared * distortion / fundamental), circuit)


def both_iip3_dbm(circuit, f1, f2):
    """IIP3 of the IM3 at 2 f2 - f1 and at 2 f1 - f2, in that order."""
    batched = batch(circuit)
    return iip3_dbm(batched, f1, f2), iip3_dbm(batched, f2, f1)
