"""Closed-form Volterra prediction of the LNA's IM3 at 2 f2 - f1, from the lumped circuit."""

import functools
import math
import numbers
from collections.abc import Mapping

import numpy as np
import sympy

from towline import lumped

CIRCUIT_FIELDS = ("rs", "cblock", "lg", "rlg", "rga", "cex", "la", "rla", "cc", "rgb", "lb", "rlb")
DEVICE_FIELDS = ("g1", "g2", "g3", "cgs", "cgd")
ROLES = ("main", "aux")
ARGUMENTS = CIRCUIT_FIELDS + tuple(f"{role}_{name}" for role in ROLES for name in DEVICE_FIELDS) + ("lb_present",)

# stand-in aux cgs with SB open, in farad
FLOATING_CGS = 1e-12


class VolterraError(ValueError):
    pass


def _derive():
    """Kernels of the node equations by the harmonic-input method, lambdified.

    This follows Highly Linear Low Noise Amplifier (section 2.3 and Appendix A) with both devices'
    g1 to g3, every capacitance and the bias resistors kept, and with the exact mixing frequencies.
    """
    symbol = {name: sympy.Symbol(name, real=True) for name in ARGUMENTS}
    f1, f2 = sympy.symbols("f1 f2", positive=True)
    s = sympy.Symbol("s")
    main = {name: symbol[f"main_{name}"] for name in DEVICE_FIELDS}
    aux = {name: symbol[f"aux_{name}"] for name in DEVICE_FIELDS}

    # nodal matrix, RFIN SA GB SB
    # The source branch is written as an admittance with cblock on top so that it stays finite at DC.
    source = s * symbol["cblock"] / (1 + s * symbol["cblock"] * (symbol["rs"] + symbol["rlg"] + s * symbol["lg"]))
    gate_a = s * (symbol["cex"] + main["cgs"])
    gate_b = s * aux["cgs"]
    branch_a = 1 / (s * symbol["la"] + symbol["rla"])
    branch_b = symbol["lb_present"] / (s * symbol["lb"] + symbol["rlb"])
    coupling = s * symbol["cc"]
    nodal = sympy.Matrix([
        [source + 1 / symbol["rga"] + s * main["cgd"] + gate_a, -gate_a, 0, 0],
        [-gate_a - main["g1"], gate_a + branch_a + coupling + main["g1"], -coupling, 0],
        [0, -coupling, coupling + 1 / symbol["rgb"] + s * aux["cgd"] + gate_b, -gate_b],
        [0, 0, -gate_b - aux["g1"], gate_b + branch_b + aux["g1"]],
    ])

    # responses to the EMF, a unit current into SA and one into SB
    drives = sympy.Matrix([[source, 0, 0], [0, 1, 0], [0, 0, 0], [0, 0, 1]])
    voltages = nodal.LUsolve(drives)
    response = {
        "main": voltages[0, :] - voltages[1, :],
        "aux": voltages[2, :] - voltages[3, :],
        "out": (main["g1"] * (voltages[0, :] - voltages[1, :]) + aux["g1"] * (voltages[2, :] - voltages[3, :])
                - s * main["cgd"] * voltages[0, :] - s * aux["cgd"] * voltages[2, :]
                + sympy.Matrix([[0, 1, 1]])),
    }

    device = {"main": main, "aux": aux}

    @functools.cache
    def at(frequency):
        return {key: [entry.xreplace({s: frequency}) for entry in row] for key, row in response.items()}

    def second(s1, s2):
        """Gate voltages at s1 + s2, made by both devices' g2 currents."""
        injected = {role: device[role]["g2"] * at(s1)[role][0] * at(s2)[role][0] for role in ROLES}
        total = at(s1 + s2)
        return {role: total[role][1] * injected["main"] + total[role][2] * injected["aux"] for role in ROLES}

    def third(s1, s2, s3):
        """Main and aux parts of the symmetrised output kernel H3(s1, s2, s3)."""
        tones = (s1, s2, s3)
        injected = {}
        for role in ROLES:
            first = [at(tone)[role][0] for tone in tones]
            mixed = sum(first[k] * second(*(tones[:k] + tones[k + 1:]))[role] for k in range(3))
            injected[role] = (device[role]["g3"] * first[0] * first[1] * first[2]
                              + sympy.Rational(2, 3) * device[role]["g2"] * mixed)
        total = at(s1 + s2 + s3)
        return total["out"][1] * injected["main"], total["out"][2] * injected["aux"]

    # IM3 at 2 f2 - f1
    tone_1 = 2 * sympy.pi * sympy.I * f1
    tone_2 = 2 * sympy.pi * sympy.I * f2
    third_main, third_aux = third(tone_2, tone_2, -tone_1)

    arguments = [symbol[name] for name in ARGUMENTS]
    frequency = sympy.Symbol("f", positive=True)
    first_order = sympy.lambdify([frequency] + arguments, at(2 * sympy.pi * sympy.I * frequency)["out"][0],
                                 modules="numpy", cse=True)
    third_order = sympy.lambdify([f1, f2] + arguments, [at(tone_2)["out"][0], third_main, third_aux],
                                 modules="numpy", cse=True)
    return first_order, third_order


@functools.cache
def kernels():
    """The lambdified H1(f), and H1(f2) with the main and aux parts of H3 at (f1, f2).

    They are derived at the first call and kept. That takes about 0.6 s, as the timing test in
    tests/test_volterra.py prints (run pytest with -s).
    """
    return _derive()


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise VolterraError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise VolterraError(f"{name} is {value}")
    return value


def _values(circuit):
    """The lambdify arguments of one circuit, after its values are checked."""
    if not isinstance(circuit, lumped.Circuit):
        raise VolterraError(f"expected a lumped.Circuit, got {type(circuit).__name__}")
    if not isinstance(circuit.sb_open, bool):
        raise VolterraError(f"sb_open = {circuit.sb_open!r} is not true or false")
    values = {name: _number(name, getattr(circuit, name)) for name in CIRCUIT_FIELDS}
    for role in ROLES:
        device = getattr(circuit, role)
        if not isinstance(device, lumped.Device):
            raise VolterraError(f"{role} is a {type(device).__name__}, not a lumped.Device")
        for name in DEVICE_FIELDS:
            values[f"{role}_{name}"] = _number(f"{role} {name}", getattr(device, name))

    # limits
    for name in CIRCUIT_FIELDS + tuple(f"{role}_{name}" for role in ROLES for name in ("g1", "cgs", "cgd")):
        if values[name] < 0:
            raise VolterraError(f"{name.replace('_', ' ')} = {values[name]:g} is negative")
    for name in ("rs", "cblock", "rga", "rgb"):
        if values[name] == 0:
            raise VolterraError(f"{name} is zero")
    if values["la"] == 0 and values["rla"] == 0:
        raise VolterraError("la and rla are both zero, which shorts SA")
    if not circuit.sb_open and values["lb"] == 0 and values["rlb"] == 0:
        raise VolterraError("lb and rlb are both zero, which shorts SB")

    # SB open
    # SB then floats and the aux cgs carries no current, so its value cannot change the solution. A zero
    # one would leave the SB row empty, so we pass a stand-in, and 1 ohm for the absent L_B branch.
    values["lb_present"] = 0.0 if circuit.sb_open else 1.0
    if circuit.sb_open:
        for name in ("g1", "g2", "g3"):
            values[f"aux_{name}"] = 0.0
        values["aux_cgs"] = values["aux_cgs"] or FLOATING_CGS
        values["lb"], values["rlb"] = 0.0, 1.0
    return tuple(values[name] for name in ARGUMENTS)


def _arguments(circuits):
    """Arguments of one circuit as floats, or of a sequence of circuits as arrays."""
    if isinstance(circuits, lumped.Circuit):
        return _values(circuits)
    if isinstance(circuits, (str, bytes, Mapping)) or not hasattr(circuits, "__iter__"):
        raise VolterraError(f"expected a lumped.Circuit or a sequence of them, got {type(circuits).__name__}")
    rows = [_values(circuit) for circuit in circuits]
    if not rows:
        raise VolterraError("the sequence holds no circuit")
    return tuple(np.array(rows).T)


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


def _finite(*results):
    for result in results:
        if not np.all(np.isfinite(result)):
            raise VolterraError("the circuit gave a kernel that is not a finite number (a singular node matrix)")
    return results


def h1(circuit, f):
    """Output current per volt of EMF at f in hertz, complex."""
    first_order, _ = kernels()
    return _finite(first_order(_frequency("f", f), *_arguments(circuit)))[0]


def im3_parts(circuit, f1, f2):
    """Parts of H3(s2, s2, -s1) made by the main and the aux device, as (main, aux).

    A part holds what its own device's third-order current (its g3 term and its g2 term on the
    first- and second-order gate voltages) delivers to node X. The second-order gate voltage of
    either device is made by both devices' g2 currents, so a cross term in g2a g2b goes to the
    device whose g2 mixes it to third order.
    """
    _, third_order = kernels()
    _, main, aux = _finite(*third_order(*_tones(f1, f2), *_arguments(circuit)))
    return main, aux


def h3(circuit, f1, f2):
    """H3(s2, s2, -s1), so that 2 f2 - f1 carries (3/4) A^3 H3 for tones of amplitude A."""
    main, aux = im3_parts(circuit, f1, f2)
    return main + aux


def _gains(circuit, f1, f2):
    _, third_order = kernels()
    arguments = _arguments(circuit)
    first, main, aux = _finite(*third_order(*_tones(f1, f2), *arguments))
    fundamental, distortion = np.abs(first), np.abs(main + aux)
    if np.any(fundamental == 0):
        raise VolterraError("the circuit has no gain at f2")
    if np.any(distortion == 0):
        raise VolterraError("the circuit has no third-order distortion, so it has no intercept")
    return fundamental, distortion, arguments[CIRCUIT_FIELDS.index("rs")]


def iip3_dbm(circuit, f1, f2):
    """Per-tone available input power at the third-order intercept, in dBm.

    The EMF amplitude at the intercept is A^2 = (4/3) |H1(f2)| / |H3|, and P = A^2 / (8 rs).
    Every function here also takes a sequence of circuits and then gives an array, which is the way
    to sweep, because 100 circuits in one call take about 3 ms (the timing test prints the figure).
    """
    fundamental, distortion, rs = _gains(circuit, f1, f2)
    amplitude_squared = 4 / 3 * fundamental / distortion
    return 10 * np.log10(amplitude_squared / (8 * rs) / 1e-3)


def im3_dbc(circuit, f1, f2, pin_dbm):
    """IM3 current at 2 f2 - f1 over the fundamental at f2, in dB, at pin_dbm of available power a tone."""
    fundamental, distortion, rs = _gains(circuit, f1, f2)
    amplitude_squared = 8 * rs * 1e-3 * 10 ** (_number("pin_dbm", pin_dbm) / 10)
    return 20 * np.log10(0.75 * amplitude_squared * distortion / fundamental)
