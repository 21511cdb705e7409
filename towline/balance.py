"""Two-tone harmonic balance of the lumped circuit, the check on the closed-form IM3 predictor."""

import dataclasses
import math
import numbers

import numpy as np
import scipy.fft
import scipy.optimize

from towline import lumped


class BalanceError(ValueError):
    pass


ORDER = 5
MAX_POINTS = 2 ** 16
MAX_EVALUATIONS = 50
RESIDUAL_BOUND = 1e-12

PASSIVES = ("rs", "cblock", "lg", "rlg", "rga", "cex", "la", "rla", "cc", "rgb", "lb", "rlb")
LOAD = ("ld", "rld", "cout", "rload")
COEFFICIENTS = ("g1", "g2", "g3", "cgs", "cgd", "gds", "gmb")

# terminals of each device, None on AC ground, and node X on AC ground without a cascode
TERMINALS = {"main": ("rfin", "x", "sa"), "aux": ("gb", "x", "sb"), "cascode": (None, "out", "x")}


@dataclasses.dataclass(frozen=True)
class Tones:
    """Output phasors (peak, cosine reference) and how the solve went.

    Without a cascode the output is the current in A that the drains draw from node X. With one it is
    the voltage in V across rload at p2. output names which, and the fields keep the i_ names for both.
    """

    i_f1: complex
    i_f2: complex
    i_2f2_f1: complex
    i_2f1_f2: complex
    residual: float
    order: int
    points: int
    evaluations: int
    output: str


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BalanceError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def _check_device(side, device, off):
    if not isinstance(device, lumped.Device):
        raise BalanceError(f"circuit {side} must be a lumped.Device")
    for name in COEFFICIENTS:
        _number(f"{side}.{name}", getattr(device, name))
    # an off device's fitted gm is noise about zero, and it carries no current anyway
    for name in ("cgs", "cgd") if off else ("g1", "cgs", "cgd"):
        if getattr(device, name) < 0:
            raise BalanceError(f"{side}.{name} = {getattr(device, name)} is negative")

    # The FFT grid is alias-free for a cube, so a term past third order must never get in.
    if not isinstance(device.terms, dict):
        raise BalanceError(f"{side} terms must be a dict of (m, n, l) to a number")
    for key, value in device.terms.items():
        if (not isinstance(key, tuple) or len(key) != 3 or sum(key) not in lumped.TERM_ORDERS
                or not all(isinstance(power, int) and not isinstance(power, bool) and power >= 0 for power in key)):
            raise BalanceError(f"{side} term {key!r} is not (m, n, l) of order 2 or 3")
        _number(f"{side} term {key}", value)
    try:
        capacitance = np.asarray(device.capacitances(), float)
    except (TypeError, ValueError):
        capacitance = None
    if capacitance is None or capacitance.shape != (3, 3) or not all(isinstance(entry, numbers.Real) and math.isfinite(entry)
                                              for entry in capacitance.ravel().tolist()):
        raise BalanceError(f"{side} capacitance must be a 3x3 matrix of finite numbers")


def check(circuit):
    """Refuse a circuit that the nodal matrix cannot hold."""
    if not isinstance(circuit, lumped.Circuit):
        raise BalanceError(f"expected a lumped.Circuit, not {type(circuit).__name__}")
    names = PASSIVES + (LOAD if circuit.cascode is not None else ())
    for name in names:
        if _number(name, getattr(circuit, name)) < 0:
            raise BalanceError(f"circuit {name} = {getattr(circuit, name)} is negative")
    for name in ("rs", "cblock", "rga", "rgb") + (("cout", "rload") if circuit.cascode is not None else ()):
        if getattr(circuit, name) == 0:
            raise BalanceError(f"circuit {name} must be positive")

    if not isinstance(circuit.sb_open, bool):
        raise BalanceError(f"circuit sb_open must be true or false, not {circuit.sb_open!r}")

    # A lossless L_A, L_B or L_D is a short at DC, and the DC row of its node then has no finite conductance.
    if circuit.rla == 0:
        raise BalanceError("circuit rla must be positive")
    if not circuit.sb_open and circuit.rlb == 0:
        raise BalanceError("circuit rlb must be positive unless sb_open")
    if circuit.cascode is not None and circuit.rld == 0:
        raise BalanceError("circuit rld must be positive")
    for side in TERMINALS:
        device = getattr(circuit, side)
        if side == "cascode" and device is None:
            continue
        _check_device(side, device, side == "aux" and circuit.sb_open)


def grid(f1, f2, order):
    """Common grid in Hz, the retained harmonics of it (DC first) and the FFT size."""
    indices = []
    for name, value in (("f1", f1), ("f2", f2)):
        value = _number(name, value)
        if value <= 0 or abs(value - round(value)) > 1e-3:
            raise BalanceError(f"{name} = {value} Hz must be a positive whole number of Hz")
        indices.append(round(value))
    if isinstance(order, bool) or not isinstance(order, int) or order < 3:
        raise BalanceError(f"order must be a whole number of at least 3, not {order!r}")

    step = math.gcd(*indices)
    k1, k2 = indices[0] // step, indices[1] // step
    harmonics = sorted({abs(m * k1 + n * k2)
                        for m in range(-order, order + 1)
                        for n in range(abs(m) - order, order - abs(m) + 1)})
    wanted = (k1, k2, 2 * k2 - k1, 2 * k1 - k2)
    if min(wanted) <= 0 or len(set(wanted)) < 4:
        raise BalanceError(f"f1 = {f1} Hz and f2 = {f2} Hz put two of f1, f2, 2f2-f1, 2f1-f2 together or at DC")

    # A cube reaches 3 kmax and must fold back above kmax, and the Jacobian reads the
    # conversion spectrum up to 2 kmax, so both need more than 4 kmax points.
    points = 1 << (4 * harmonics[-1]).bit_length()
    if points > MAX_POINTS:
        raise BalanceError(f"{points} FFT points are needed on a {step} Hz grid, more than {MAX_POINTS}")
    return step, np.array(harmonics), points, [harmonics.index(k) for k in wanted]


def layout(circuit):
    """Node names, and each device's (gate, drain, source) node numbers with None for AC ground."""
    names = ["rfin", "sa", "gb", "sb"] + (["x", "out", "p2"] if circuit.cascode is not None else [])

    # With SB open and no charge of M_B on its source, SB is joined to nothing and is left out.
    capacitance = circuit.aux.capacitances()
    if circuit.sb_open and not np.any(capacitance[2]) and not np.any(capacitance[:, 2]):
        names.remove("sb")
    place = {name: number for number, name in enumerate(names)}
    terminals = {role: tuple(place.get(end) for end in ends) for role, ends in TERMINALS.items()
                 if getattr(circuit, role) is not None}
    return tuple(names), terminals


def conducting(circuit, role):
    return not (role == "aux" and circuit.sb_open)


def admittance(circuit, role, s):
    """Small-signal admittance (bins, 3, 3) of one device, gate, drain and source, bulk on ground."""
    device = getattr(circuit, role)
    gm, gds, gmb = (device.g1, device.gds, device.gmb) if conducting(circuit, role) else (0.0, 0.0, 0.0)
    conductance = np.array([[0.0, 0.0, 0.0], [gm, gds, -(gm + gds + gmb)], [-gm, -gds, gm + gds + gmb]])
    return conductance + s[:, None, None] * device.capacitances()


def nodal(circuit, s):
    """Nodal matrices (bins, nodes, nodes) of the linear circuit, and the source's Norton admittance."""
    names, terminals = layout(circuit)
    place = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((s.size, len(names), len(names)), dtype=complex)

    def branch(a, b, y):
        a, b = place[a], None if b is None else place[b]
        matrix[:, a, a] += y
        if b is not None:
            matrix[:, b, b] += y
            matrix[:, a, b] -= y
            matrix[:, b, a] -= y

    # written so that DC gives 0 through cblock
    source = s * circuit.cblock / (s * circuit.cblock * (circuit.rs + circuit.rlg + s * circuit.lg) + 1)

    branch("rfin", None, source + 1 / circuit.rga)
    branch("rfin", "sa", s * circuit.cex)
    branch("sa", "gb", s * circuit.cc)
    branch("sa", None, 1 / (s * circuit.la + circuit.rla))
    branch("gb", None, 1 / circuit.rgb)
    if not circuit.sb_open:
        branch("sb", None, 1 / (s * circuit.lb + circuit.rlb))
    if circuit.cascode is not None:
        branch("out", None, 1 / (s * circuit.ld + circuit.rld))
        branch("out", "p2", s * circuit.cout)
        branch("p2", None, 1 / circuit.rload)

    for role, ends in terminals.items():
        device = admittance(circuit, role, s)
        for row, node_row in enumerate(ends):
            for column, node_column in enumerate(ends):
                if node_row is not None and node_column is not None:
                    matrix[:, node_row, node_column] += device[:, row, column]

    # A floating SB has nothing on it at DC. It carries no current there, so its DC row holds it at 0 V.
    if circuit.sb_open and "sb" in place:
        matrix[s == 0, place["sb"], place["sb"]] += 1.0
    return matrix, source


class _Device:
    """The nonlinear drain current of one device: its nodes and its Taylor terms of order 2 and 3."""

    def __init__(self, ends, polynomial):
        self.gate, self.drain, self.source = ends
        self.terms = [(key, float(value)) for key, value in polynomial.items() if value != 0]
        self.controls = [any(key[control] for key, _ in self.terms) for control in range(3)]

    def current(self, waveforms):
        """Drain current waveform and its partial derivatives by v_gs, v_ds and v_bs (None where absent)."""
        at = lambda node: 0.0 if node is None else waveforms[node]
        controls = (at(self.gate) - at(self.source), at(self.drain) - at(self.source), -at(self.source))

        # each monomial is one product on a lower one, kept for the terms and partials that share it
        known = {(0, 0, 0): 1.0}

        def monomial(key):
            if key not in known:
                control = next(control for control, power in enumerate(key) if power)
                lowered = tuple(power - (number == control) for number, power in enumerate(key))
                known[key] = monomial(lowered) * controls[control]
            return known[key]

        current = 0.0
        partials = [0.0 if present else None for present in self.controls]
        for key, value in self.terms:
            current = current + value * monomial(key)
            for control, power in enumerate(key):
                if power:
                    lowered = tuple(each - (number == control) for number, each in enumerate(key))
                    partials[control] = partials[control] + power * value * monomial(lowered)
        return current, partials


class _Balance:
    """Residual and Jacobian of the devices' nonlinear drain currents over the retained bins.

    The unknowns are the nonlinear drain current of every device at every bin, in real numbers. They
    set the node voltages through Y^-1, and the residual is the unknowns less the currents that those
    voltages make. The nodal residual Y V - I_src - I_nl is this residual injected at the devices'
    drains and sources, so both vanish together. There are far fewer currents than node phasors,
    and hybr's QR of the Jacobian, which grows as the cube of the unknowns, stays small.
    """

    def __init__(self, circuit, harmonics, step, points, source_phasors):
        self.harmonics = harmonics
        self.points = points
        self.evaluations = 0
        s = 2j * math.pi * step * harmonics
        self.matrix, source_admittance = nodal(circuit, s)
        self.nodes = self.matrix.shape[1]
        self.bins = harmonics.size

        self.source = np.zeros((self.nodes, self.bins), dtype=complex)
        self.source[0] = source_admittance * source_phasors

        # devices that carry a nonlinear current
        _, terminals = layout(circuit)
        self.devices = {}
        for role, ends in terminals.items():
            device = _Device(ends, getattr(circuit, role).polynomial())
            if conducting(circuit, role) and device.terms:
                self.devices[role] = device
        self.count = len(self.devices)

        try:
            self.inverse = np.linalg.inv(self.matrix)
        except np.linalg.LinAlgError:
            raise BalanceError("the node matrix is singular at one of the mixing frequencies") from None
        if not np.all(np.isfinite(self.inverse)):
            raise BalanceError("the node matrix is singular at one of the mixing frequencies")
        self.linear = np.einsum("bij,jb->ib", self.inverse, self.source)
        self.current_scale = np.abs(self.source).max()

        # node voltages (device, bin, node) per unit drain current, which leaves the drain and enters the source
        self.spread = np.zeros((self.count, self.bins, self.nodes), dtype=complex)
        for number, device in enumerate(self.devices.values()):
            if device.source is not None:
                self.spread[number] += self.inverse[:, :, device.source]
            if device.drain is not None:
                self.spread[number] -= self.inverse[:, :, device.drain]

    # real unknowns: Re of every (device, bin), then Im of every bin but DC
    def pack(self, z):
        return np.concatenate([z.real.ravel(), z[:, 1:].imag.ravel()])

    def unpack(self, x):
        size = self.count * self.bins
        z = x[:size].reshape(self.count, self.bins).astype(complex)
        z[:, 1:] += 1j * x[size:].reshape(self.count, self.bins - 1)
        return z

    def voltages(self, lines):
        """Node phasors (node, bin) with the devices' nonlinear currents (device, bin) in the circuit."""
        return self.linear + np.einsum("ebn,eb->nb", self.spread, lines)

    def waveforms(self, phasors):
        spectrum = np.zeros((phasors.shape[0], self.points // 2 + 1), dtype=complex)
        spectrum[:, self.harmonics] = phasors * (self.points / 2)
        spectrum[:, 0] = phasors[:, 0].real * self.points
        return scipy.fft.irfft(spectrum, self.points, axis=-1)

    def phasors(self, waveforms):
        spectrum = scipy.fft.rfft(waveforms, axis=-1)
        lines = spectrum[:, self.harmonics] * (2 / self.points)
        lines[:, 0] = spectrum[:, 0].real / self.points
        return lines

    def drain_currents(self, voltages):
        """Each device's nonlinear drain current (device, bin) and its conversion spectra.

        The conversion spectra of a device are those of the partial derivatives of its drain current
        by v_gs, v_ds and v_bs, None for a control that none of its terms holds.
        """
        waveforms = self.waveforms(voltages)
        currents, conversions = [], []
        for device in self.devices.values():
            current, partials = device.current(waveforms)
            currents.append(current)
            conversions.append([None if partial is None else scipy.fft.rfft(partial) / self.points
                                for partial in partials])
        return self.phasors(np.array(currents)), conversions

    def injected(self, lines):
        """Nonlinear currents (node, bin) into each node from the devices' drain currents."""
        currents = np.zeros((self.nodes, self.bins), dtype=complex)
        for line, device in zip(lines, self.devices.values()):
            if device.source is not None:
                currents[device.source] += line
            if device.drain is not None:
                currents[device.drain] -= line
        return currents

    def conversion(self, spectrum):
        """d I / d V of one control, on the retained bins, as real-part and imaginary-part columns."""
        k = self.harmonics
        difference = k[:, None] - k[None, :]
        lower = np.where(difference >= 0, spectrum[np.abs(difference)], np.conj(spectrum[np.abs(difference)]))
        upper = spectrum[k[:, None] + k[None, :]]

        # DC unknowns are real and DC lines carry half weight into the others
        lower[1:, 0] *= 2
        upper[:, 0] = 0
        lower[0, 1:] /= 2
        upper[0, 1:] /= 2
        return lower + upper, 1j * (lower - upper)

    def real_matrix(self, by_real, by_imaginary):
        """Real Jacobian from complex d/dRe and d/dIm arrays shaped (device, bin, device, bin)."""
        size = self.count * self.bins
        kept = (np.arange(size) % self.bins) != 0
        columns = np.concatenate([by_real.reshape(size, size), by_imaginary.reshape(size, size)[:, kept]], axis=1)
        return np.concatenate([columns.real, columns.imag[kept]], axis=0)

    def __call__(self, x):
        """Residual and Jacobian, both scaled to the largest source current.

        The node voltages come from Y^-1 of each bin, because the DC row of RFIN holds only 1/rga,
        and with rga standing for an open gate (1e15 ohm) a plain nodal Jacobian is too
        ill-conditioned for hybr.
        """
        # counted here because root's nfev includes its own set-up calls
        self.evaluations += 1
        unknowns = self.current_scale * self.unpack(x)
        lines, conversions = self.drain_currents(self.voltages(unknowns))

        # d drain current / d node voltage, from each control's spectrum on the columns of its two nodes
        by_real = np.zeros((self.count, self.bins, self.nodes, self.bins), dtype=complex)
        by_imaginary = np.zeros_like(by_real)
        for number, (device, spectra) in enumerate(zip(self.devices.values(), conversions)):
            for spectrum, plus, minus in zip(spectra, (device.gate, device.drain, None),
                                             (device.source,) * 3):
                if spectrum is None:
                    continue
                real, imaginary = self.conversion(spectrum)
                for node, sign in ((plus, 1), (minus, -1)):
                    if node is not None:
                        by_real[number, :, node, :] += sign * real
                        by_imaginary[number, :, node, :] += sign * imaginary

        # onto the unknowns, through the node voltages that each drain current makes
        # (einsum over the bins keeps this off BLAS, whose threads stall on a shared machine)
        spread_real, spread_imaginary = self.spread.real, self.spread.imag
        by_real, by_imaginary = (
            np.einsum("dbnc,ecn->dbec", by_real, spread_real) + np.einsum("dbnc,ecn->dbec", by_imaginary, spread_imaginary),
            np.einsum("dbnc,ecn->dbec", by_imaginary, spread_real) - np.einsum("dbnc,ecn->dbec", by_real, spread_imaginary))
        jacobian = np.eye(x.size) - self.real_matrix(by_real, by_imaginary)
        return self.pack(unknowns - lines) / self.current_scale, jacobian


def _output(circuit, s, voltages, lines):
    """The voltage at p2 with a cascode, else the current that the drains draw from node X."""
    names, terminals = layout(circuit)
    if circuit.cascode is not None:
        return voltages[names.index("p2")], "voltage at p2"
    output = np.zeros(s.size, dtype=complex)
    for role, ends in terminals.items():
        drain_row = admittance(circuit, role, s)[:, 1]
        for column, node in enumerate(ends):
            if node is not None:
                output += drain_row[:, column] * voltages[node]
        output += lines.get(role, 0)
    return output, "current drawn from X"


def solve(circuit, f1, f2, amplitude, order=ORDER, points=None, max_evaluations=MAX_EVALUATIONS,
          bound=RESIDUAL_BOUND):
    """Output phasors for v_s = amplitude (cos 2 pi f1 t + cos 2 pi f2 t), in V of EMF.

    The output is the current in A drawn from node X without a cascode and the voltage in V at p2
    with one (Tones.output says which). points overrides the FFT size, which must not fall below the
    alias-free size that grid() picks. The residual is the largest nodal current error over every
    node and bin, relative to the largest source current. A solve that root does not finish, or that
    ends above bound, raises BalanceError.
    """
    check(circuit)
    amplitude = _number("amplitude", amplitude)
    if amplitude <= 0:
        raise BalanceError(f"amplitude = {amplitude} V must be positive")
    step, harmonics, least, wanted = grid(f1, f2, order)
    if points is None:
        points = least
    elif isinstance(points, bool) or not isinstance(points, int) or not least <= points <= MAX_POINTS:
        raise BalanceError(f"points = {points!r} must be a whole number from {least} to {MAX_POINTS}")

    drive = np.zeros(harmonics.size, dtype=complex)
    drive[wanted[:2]] = amplitude
    if isinstance(max_evaluations, bool) or not isinstance(max_evaluations, int) or max_evaluations < 1:
        raise BalanceError(f"max_evaluations must be a positive whole number, not {max_evaluations!r}")
    balance = _Balance(circuit, harmonics, step, points, drive)

    # Unknowns are the nonlinear drain currents, scaled to the largest source current, and
    # they start at zero. Without any Taylor term the start is the answer, and root is skipped
    # because hybr's relative step test can never end at x = 0.
    solution = np.zeros(2 * balance.count * balance.bins - balance.count)
    if balance.devices:
        result = scipy.optimize.root(balance, solution, jac=True, method="hybr",
                                     options={"maxfev": max_evaluations, "xtol": 1e-10})
        if result.status == 2:
            raise BalanceError(f"harmonic balance did not converge within {max_evaluations} evaluations "
                               f"at {amplitude:g} V")
        if not result.success:
            raise BalanceError(f"harmonic balance did not converge at {amplitude:g} V: {result.message}")
        solution = result.x

    # the nodal residual of the currents that the final voltages make
    lines = balance.current_scale * balance.unpack(solution)
    voltages = balance.voltages(lines)
    if balance.devices:
        lines, _ = balance.drain_currents(voltages)
    error = np.einsum("bij,jb->ib", balance.matrix, voltages) - balance.source - balance.injected(lines)
    residual = float(np.abs(error).max() / balance.current_scale)
    if not residual <= bound:
        raise BalanceError(f"harmonic balance ended with residual {residual:.3g}, over {bound:.3g}")

    output, quantity = _output(circuit, 2j * math.pi * step * harmonics, voltages, dict(zip(balance.devices, lines)))
    return Tones(*(complex(output[index]) for index in wanted), residual=residual, order=order,
                 points=points, evaluations=balance.evaluations, output=quantity)


def amplitude_of(circuit, pin_dbm):
    """EMF amplitude in V of a tone whose available power is pin_dbm."""
    pin_dbm = _number("pin_dbm", pin_dbm)
    return math.sqrt(8 * circuit.rs * 10 ** ((pin_dbm - 30) / 10))


def iip3_dbm(circuit, f1, f2, pin_dbm=-60.0, order=ORDER):
    """Input IP3 per tone in dBm, from the output at f2 and at 2 f2 - f1, with or without a cascode."""
    check(circuit)
    tones = solve(circuit, f1, f2, amplitude_of(circuit, pin_dbm), order=order)
    fundamental, im3 = abs(tones.i_f2), abs(tones.i_2f2_f1)
    if not (fundamental > 0 and im3 > 0):
        raise BalanceError(f"no IIP3: |out(f2)| = {fundamental:.3g} and |out(2f2-f1)| = {im3:.3g}")
    return pin_dbm + 10 * math.log10(fundamental / im3)
