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
COEFFICIENTS = ("g1", "g2", "g3", "cgs", "cgd")


@dataclasses.dataclass(frozen=True)
class Tones:
    """Phasors of i_out in A (peak, cosine reference) and how the solve went."""

    i_f1: complex
    i_f2: complex
    i_2f2_f1: complex
    i_2f1_f2: complex
    residual: float
    order: int
    points: int
    evaluations: int


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BalanceError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def check(circuit):
    """Refuse a circuit that the nodal matrix cannot hold."""
    if not isinstance(circuit, lumped.Circuit):
        raise BalanceError(f"expected a lumped.Circuit, not {type(circuit).__name__}")
    for name in PASSIVES:
        if _number(name, getattr(circuit, name)) < 0:
            raise BalanceError(f"circuit {name} = {getattr(circuit, name)} is negative")
    for name in ("rs", "cblock", "rga", "rgb"):
        if getattr(circuit, name) == 0:
            raise BalanceError(f"circuit {name} must be positive")

    if not isinstance(circuit.sb_open, bool):
        raise BalanceError(f"circuit sb_open must be true or false, not {circuit.sb_open!r}")

    # A lossless L_A or L_B is a short at DC, and the DC row of its node then has no finite conductance.
    if circuit.rla == 0:
        raise BalanceError("circuit rla must be positive")
    if not circuit.sb_open and circuit.rlb == 0:
        raise BalanceError("circuit rlb must be positive unless sb_open")
    for side in ("main", "aux"):
        device = getattr(circuit, side)
        if not isinstance(device, lumped.Device):
            raise BalanceError(f"circuit {side} must be a lumped.Device")
        for name in COEFFICIENTS:
            _number(f"{side}.{name}", getattr(device, name))
        for name in ("g1", "cgs", "cgd"):
            if getattr(device, name) < 0:
                raise BalanceError(f"{side}.{name} = {getattr(device, name)} is negative")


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


def nodal(circuit, s):
    """Nodal matrices (bins, nodes, nodes) with both g1 as VCCS, and the source's Norton admittance."""
    nodes = 3 if circuit.sb_open else 4
    rfin, sa, gb, sb = 0, 1, 2, 3
    matrix = np.zeros((s.size, nodes, nodes), dtype=complex)

    def branch(a, b, y):
        matrix[:, a, a] += y
        if b is not None:
            matrix[:, b, b] += y
            matrix[:, a, b] -= y
            matrix[:, b, a] -= y

    # written so that DC gives 0 through cblock
    source = s * circuit.cblock / (s * circuit.cblock * (circuit.rs + circuit.rlg + s * circuit.lg) + 1)
    main, aux = circuit.main, circuit.aux

    branch(rfin, None, source + 1 / circuit.rga + s * main.cgd)
    branch(rfin, sa, s * (circuit.cex + main.cgs))
    branch(sa, gb, s * circuit.cc)
    branch(sa, None, 1 / (s * circuit.la + circuit.rla))
    branch(gb, None, 1 / circuit.rgb + s * aux.cgd)
    matrix[:, sa, rfin] -= main.g1
    matrix[:, sa, sa] += main.g1

    # With SB open the aux cgs leads to a floating node and carries nothing, so SB is dropped.
    if not circuit.sb_open:
        branch(gb, sb, s * aux.cgs)
        branch(sb, None, 1 / (s * circuit.lb + circuit.rlb))
        matrix[:, sb, gb] -= aux.g1
        matrix[:, sb, sb] += aux.g1
    return matrix, source


class _Balance:
    """Residual and Jacobian of Y V - I_src - I_nl over the retained bins, in real unknowns."""

    def __init__(self, circuit, harmonics, step, points, source_phasors):
        self.harmonics = harmonics
        self.points = points
        self.evaluations = 0
        s = 2j * math.pi * step * harmonics
        self.matrix, admittance = nodal(circuit, s)
        self.nodes = self.matrix.shape[1]
        self.bins = harmonics.size

        self.source = np.zeros((self.nodes, self.bins), dtype=complex)
        self.source[0] = admittance * source_phasors

        # (gate, source, g2, g3) of each device that carries a nonlinear current
        self.devices = [(0, 1, circuit.main.g2, circuit.main.g3)]
        if not circuit.sb_open:
            self.devices.append((2, 3, circuit.aux.g2, circuit.aux.g3))

        self.inverse = np.linalg.inv(self.matrix)
        self.linear = np.einsum("bij,jb->ib", self.inverse, self.source)
        self.scale = np.abs(self.linear).max()
        self.current_scale = np.abs(self.source).max()

    # real unknowns: Re of every (node, bin), then Im of every bin but DC
    def pack(self, z):
        return np.concatenate([z.real.ravel(), z[:, 1:].imag.ravel()])

    def unpack(self, x):
        size = self.nodes * self.bins
        z = x[:size].reshape(self.nodes, self.bins).astype(complex)
        z[:, 1:] += 1j * x[size:].reshape(self.nodes, self.bins - 1)
        return z

    def waveform(self, phasors):
        spectrum = np.zeros(self.points // 2 + 1, dtype=complex)
        spectrum[self.harmonics] = phasors * (self.points / 2)
        spectrum[0] = phasors[0].real * self.points
        return scipy.fft.irfft(spectrum, self.points)

    def phasors(self, waveform):
        spectrum = scipy.fft.rfft(waveform)
        lines = spectrum[self.harmonics] * (2 / self.points)
        lines[0] = spectrum[0].real / self.points
        return lines

    def injected(self, voltages):
        """Nonlinear device currents into each node, and each device's conversion spectrum."""
        currents = np.zeros_like(voltages)
        conversions = []
        for gate, source, g2, g3 in self.devices:
            control = self.waveform(voltages[gate] - voltages[source])
            line = self.phasors(g2 * control ** 2 + g3 * control ** 3)
            currents[source] += line
            conversions.append(scipy.fft.rfft(2 * g2 * control + 3 * g3 * control ** 2) / self.points)
        return currents, conversions

    def conversion(self, spectrum):
        """d I / d V of one device's control, on the retained bins, as real-part and imaginary-part columns."""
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

    def residual(self, x):
        """Y V - I_src - I_nl, with Y V_lin - I_src left out as it is zero.

        Leaving it out keeps the rounding of the large linear terms out of the iteration,
        which otherwise stalled hybr at input levels of -60 dBm and below.
        """
        departure = self.scale * self.unpack(x)
        currents, conversions = self.injected(self.linear + departure)
        error = np.einsum("bij,jb->ib", self.matrix, departure) - currents
        return error, currents, conversions

    def real_matrix(self, by_real, by_imaginary):
        """Real Jacobian from complex d/dRe and d/dIm arrays shaped (node, bin, node, bin)."""
        size = self.nodes * self.bins
        kept = (np.arange(size) % self.bins) != 0
        columns = np.concatenate([by_real.reshape(size, size), by_imaginary.reshape(size, size)[:, kept]], axis=1)
        return np.concatenate([columns.real, columns.imag[kept]], axis=0)

    def __call__(self, x):
        """Residual and Jacobian, both left-multiplied by Y^-1 of each bin.

        Y^-1 is applied because the DC row of RFIN holds only 1/rga, and with rga standing for an
        open gate (1e15 ohm) the plain nodal Jacobian is too ill-conditioned for hybr.
        """
        # counted here because root's nfev includes its own set-up calls
        self.evaluations += 1
        error, _, conversions = self.residual(x)

        by_real = np.zeros((self.nodes, self.bins, self.nodes, self.bins), dtype=complex)
        by_imaginary = np.zeros_like(by_real)
        for (gate, source, _, _), spectrum in zip(self.devices, conversions):
            real, imaginary = self.conversion(spectrum)
            for node, sign in ((gate, 1), (source, -1)):
                by_real[source, :, node, :] += sign * real
                by_imaginary[source, :, node, :] += sign * imaginary

        # einsum over the bins keeps this off BLAS, whose threads stall on a shared machine
        by_real = np.einsum("bij,jbkc->ibkc", self.inverse, by_real)
        by_imaginary = np.einsum("bij,jbkc->ibkc", self.inverse, by_imaginary)
        jacobian = np.eye(x.size) - self.real_matrix(by_real, by_imaginary)
        return self.pack(np.einsum("bij,jb->ib", self.inverse, error)) / self.scale, jacobian


def solve(circuit, f1, f2, amplitude, order=ORDER, points=None, max_evaluations=MAX_EVALUATIONS,
          bound=RESIDUAL_BOUND):
    """Output phasors for v_s = amplitude (cos 2 pi f1 t + cos 2 pi f2 t), in V of EMF.

    points overrides the FFT size, which must not fall below the alias-free size that grid() picks.
    The residual is the largest nodal current error over every node and bin, relative to the largest
    source current. A solve that root does not finish, or that ends above bound, raises BalanceError.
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

    # Unknowns are the departures from the linear solution, scaled to its largest phasor.
    # Without g2 and g3 the start is the answer, and root is skipped because hybr's
    # relative step test can never end at x = 0.
    start = np.zeros(2 * balance.nodes * balance.bins - balance.nodes)
    solution = start
    if any(g2 or g3 for _, _, g2, g3 in balance.devices):
        result = scipy.optimize.root(balance, start, jac=True, method="hybr",
                                     options={"maxfev": max_evaluations, "xtol": 1e-10})
        if result.status == 2:
            raise BalanceError(f"harmonic balance did not converge within {max_evaluations} evaluations "
                               f"at {amplitude:g} V")
        if not result.success:
            raise BalanceError(f"harmonic balance did not converge at {amplitude:g} V: {result.message}")
        solution = result.x

    voltages = balance.linear + balance.scale * balance.unpack(solution)
    currents, _ = balance.injected(voltages)
    error = np.einsum("bij,jb->ib", balance.matrix, voltages) - balance.source - currents
    residual = float(np.abs(error).max() / balance.current_scale)
    if not residual <= bound:
        raise BalanceError(f"harmonic balance ended with residual {residual:.3g}, over {bound:.3g}")

    # i_out: both device currents into X, less what X sends through each cgd
    s = 2j * math.pi * step * harmonics
    output = (circuit.main.g1 * (voltages[0] - voltages[1]) - s * circuit.main.cgd * voltages[0]
              - s * circuit.aux.cgd * voltages[2])
    output = output + currents[1]
    if not circuit.sb_open:
        output = output + circuit.aux.g1 * (voltages[2] - voltages[3]) + currents[3]

    return Tones(*(complex(output[index]) for index in wanted), residual=residual, order=order,
                 points=points, evaluations=balance.evaluations)


def amplitude_of(circuit, pin_dbm):
    """EMF amplitude in V of a tone whose available power is pin_dbm."""
    pin_dbm = _number("pin_dbm", pin_dbm)
    return math.sqrt(8 * circuit.rs * 10 ** ((pin_dbm - 30) / 10))


def iip3_dbm(circuit, f1, f2, pin_dbm=-60.0, order=ORDER):
    """Input IP3 per tone in dBm, from i_out at f2 and at 2 f2 - f1."""
    check(circuit)
    tones = solve(circuit, f1, f2, amplitude_of(circuit, pin_dbm), order=order)
    fundamental, im3 = abs(tones.i_f2), abs(tones.i_2f2_f1)
    if not (fundamental > 0 and im3 > 0):
        raise BalanceError(f"no IIP3: |i(f2)| = {fundamental:.3g} A and |i(2f2-f1)| = {im3:.3g} A")
    return pin_dbm + 10 * math.log10(fundamental / im3)
