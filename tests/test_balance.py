import dataclasses
import math
import time
import tomllib

import numpy as np
import pytest

from towline import balance, lumped

CASES = "tests/cases/balance"
F1, F2 = 895e6, 905e6
POINTS = ("aux_removed", "aux_present", "aux_low_g3")


def load(name):
    with open(f"{CASES}/{name}.toml", "rb") as file:
        table = tomllib.load(file)
    return lumped.Circuit(**table["circuit"], main=lumped.Device(**table["main"]),
                          aux=lumped.Device(**table["aux"]))


def linear_output(circuit, f, emf):
    """i_out of the linear circuit by modified nodal analysis, with the EMF as a voltage source."""
    s = 2j * math.pi * f
    nodes = ["emf", "rfin", "sa", "gb"] + ([] if circuit.sb_open else ["sb"])
    size = len(nodes) + 1
    matrix = np.zeros((size, size), dtype=complex)
    where = {name: index for index, name in enumerate(nodes)}

    def admittance(a, b, y):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[where[p], where[q]] += sign * y

    def transconductance(into, gate, source, g):
        matrix[where[into], where[gate]] -= g
        matrix[where[into], where[source]] += g

    zs = circuit.rs + 1 / (s * circuit.cblock) + s * circuit.lg + circuit.rlg
    admittance("emf", "rfin", 1 / zs)
    admittance("rfin", None, 1 / circuit.rga + s * circuit.main.cgd)
    admittance("rfin", "sa", s * (circuit.cex + circuit.main.cgs))
    admittance("sa", "gb", s * circuit.cc)
    admittance("sa", None, 1 / (s * circuit.la + circuit.rla))
    admittance("gb", None, 1 / circuit.rgb + s * circuit.aux.cgd)
    transconductance("sa", "rfin", "sa", circuit.main.g1)
    if not circuit.sb_open:
        admittance("gb", "sb", s * circuit.aux.cgs)
        admittance("sb", None, 1 / (s * circuit.lb + circuit.rlb))
        transconductance("sb", "gb", "sb", circuit.aux.g1)

    # EMF branch current is the last unknown
    matrix[where["emf"], -1] = matrix[-1, where["emf"]] = 1
    right = np.zeros(size, dtype=complex)
    right[-1] = emf
    v = dict(zip(nodes, np.linalg.solve(matrix, right)))

    output = circuit.main.g1 * (v["rfin"] - v["sa"]) - s * (circuit.main.cgd * v["rfin"] + circuit.aux.cgd * v["gb"])
    if not circuit.sb_open:
        output += circuit.aux.g1 * (v["gb"] - v["sb"])
    return output


def without_curvature(circuit):
    flat = {"g2": 0.0, "g3": 0.0}
    return dataclasses.replace(circuit, main=dataclasses.replace(circuit.main, **flat),
                               aux=dataclasses.replace(circuit.aux, **flat))


def textbook_iip3(circuit, f1, f2):
    """IIP3 of the degenerated common-source stage in closed form, per tone, in dBm."""
    main = circuit.main
    s1, s2 = 2j * math.pi * f1, 2j * math.pi * f2
    zs = lambda s: circuit.rs + 1 / (s * circuit.cblock) + s * circuit.lg + circuit.rlg
    ze = lambda s: s * circuit.la + circuit.rla
    d = lambda s: 1 + s * (circuit.cex + main.cgs) * (zs(s) + ze(s))
    a1 = lambda s: 1 / (d(s) + main.g1 * ze(s))

    both = 2 * s2 - s1
    eps = main.g3 - (2 / 3) * main.g2 ** 2 * (2 * ze(s2 - s1) * a1(s2 - s1) + ze(2 * s2) * a1(2 * s2))
    h1 = main.g1 * a1(s2)
    h3 = d(both) * a1(both) * a1(s2) ** 2 * a1(-s1) * eps
    amplitude_squared = (4 / 3) * abs(h1) / abs(h3)
    return 10 * math.log10(amplitude_squared / (8 * circuit.rs)) + 30, h1, h3


# linear reduction

@pytest.mark.parametrize("name", POINTS)
def test_linear_circuit_gives_the_nodal_solve(name):
    circuit = without_curvature(load(name))
    amplitude = balance.amplitude_of(circuit, -40)
    tones = balance.solve(circuit, F1, F2, amplitude)
    for got, f in ((tones.i_f1, F1), (tones.i_f2, F2)):
        want = linear_output(circuit, f, amplitude)
        assert abs(got - want) <= 1e-12 * abs(want)
    assert abs(tones.i_2f2_f1) <= 1e-15 * abs(tones.i_f2)
    assert abs(tones.i_2f1_f2) <= 1e-15 * abs(tones.i_f1)
    with pytest.raises(balance.BalanceError, match="no IIP3"):
        balance.iip3_dbm(circuit, F1, F2)


# small-signal behaviour

@pytest.mark.parametrize("name", POINTS)
def test_im3_slope_is_three(name):
    circuit = load(name)
    levels = np.array([-70.0, -65.0, -60.0])
    im3, fundamental = [], []
    for pin in levels:
        tones = balance.solve(circuit, F1, F2, balance.amplitude_of(circuit, pin))
        im3.append(20 * math.log10(abs(tones.i_2f2_f1)))
        fundamental.append(20 * math.log10(abs(tones.i_f2)))
    assert np.polyfit(levels, im3, 1)[0] == pytest.approx(3.0, abs=0.01)
    assert np.polyfit(levels, fundamental, 1)[0] == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("name", POINTS)
def test_iip3_is_the_small_signal_intercept(name):
    circuit = load(name)
    default = balance.iip3_dbm(circuit, F1, F2)
    lower = balance.iip3_dbm(circuit, F1, F2, pin_dbm=-70)
    print(f"{name}: IIP3 {default:.4f} dBm at -60 dBm, {lower:.4f} dBm at -70 dBm")
    assert abs(default - lower) < 0.01


@pytest.mark.parametrize("name", POINTS)
def test_order_and_points_are_converged(name):
    circuit = load(name)
    amplitude = balance.amplitude_of(circuit, -60)
    chosen = balance.solve(circuit, F1, F2, amplitude)
    assert chosen.order == 5 and chosen.points == 4096
    for other in (balance.solve(circuit, F1, F2, amplitude, order=7),
                  balance.solve(circuit, F1, F2, amplitude, points=2 * chosen.points)):
        for field in ("i_f1", "i_f2", "i_2f2_f1", "i_2f1_f2"):
            want, got = getattr(chosen, field), getattr(other, field)
            assert abs(got - want) <= 1e-9 * abs(want)


def test_tones_swapped_swap_the_lines():
    circuit = load("aux_present")
    amplitude = balance.amplitude_of(circuit, -60)
    ahead = balance.solve(circuit, F1, F2, amplitude)
    behind = balance.solve(circuit, F2, F1, amplitude)
    for first, second in (("i_f1", "i_f2"), ("i_2f2_f1", "i_2f1_f2")):
        assert getattr(behind, first) == pytest.approx(getattr(ahead, second), rel=1e-9)
        assert getattr(behind, second) == pytest.approx(getattr(ahead, first), rel=1e-9)
    assert abs(balance.iip3_dbm(circuit, F2, F1) - balance.iip3_dbm(circuit, F1, F2)) > 0.01


# textbook common-source stage

@pytest.mark.parametrize("sign", [1, -1])
def test_textbook_stage(sign):
    circuit = load("textbook")
    circuit = dataclasses.replace(circuit, main=dataclasses.replace(circuit.main, g3=sign * circuit.main.g3))
    want, h1, h3 = textbook_iip3(circuit, F1, F2)
    got = balance.iip3_dbm(circuit, F1, F2)
    print(f"textbook, g3 {circuit.main.g3:+}: HB {got:.5f} dBm, closed form {want:.5f} dBm")
    assert got == pytest.approx(want, abs=0.05)

    amplitude = balance.amplitude_of(circuit, -60)
    tones = balance.solve(circuit, F1, F2, amplitude)
    assert tones.i_f2 == pytest.approx(h1 * amplitude, rel=1e-5)
    assert tones.i_2f2_f1 == pytest.approx(0.75 * amplitude ** 3 * h3, rel=1e-4)


# limits

def test_drive_past_the_polynomial_does_not_converge():
    circuit = load("aux_present")
    with pytest.raises(balance.BalanceError, match="did not converge"):
        balance.solve(circuit, F1, F2, balance.amplitude_of(circuit, 10))


def test_evaluation_limit():
    circuit = load("aux_present")
    amplitude = balance.amplitude_of(circuit, -20)
    used = balance.solve(circuit, F1, F2, amplitude).evaluations
    balance.solve(circuit, F1, F2, amplitude, max_evaluations=used)
    with pytest.raises(balance.BalanceError, match=f"within {used - 1} evaluations"):
        balance.solve(circuit, F1, F2, amplitude, max_evaluations=used - 1)


def test_residual_bound():
    circuit = load("aux_present")
    amplitude = balance.amplitude_of(circuit, -60)
    reached = balance.solve(circuit, F1, F2, amplitude).residual
    assert 0 < reached <= balance.RESIDUAL_BOUND
    balance.solve(circuit, F1, F2, amplitude, bound=2 * reached)
    with pytest.raises(balance.BalanceError, match="residual"):
        balance.solve(circuit, F1, F2, amplitude, bound=reached / 2)


@pytest.mark.parametrize("step_count, good", [(3276, True), (3277, False)])
def test_fft_size_limit(step_count, good):
    circuit = load("aux_present")
    f1, f2 = (step_count - 1) * 1e5, step_count * 1e5
    amplitude = balance.amplitude_of(circuit, -60)
    if good:
        assert balance.solve(circuit, f1, f2, amplitude).points == balance.MAX_POINTS
    else:
        with pytest.raises(balance.BalanceError, match="FFT points"):
            balance.solve(circuit, f1, f2, amplitude)


@pytest.mark.parametrize("points", [4095, 2 * balance.MAX_POINTS, 4096.0])
def test_points_outside_the_range_refused(points):
    circuit = load("aux_present")
    with pytest.raises(balance.BalanceError, match="points"):
        balance.solve(circuit, F1, F2, 1e-3, points=points)


# garbled input

@pytest.mark.parametrize("name", balance.PASSIVES)
def test_negative_element_refused(name):
    circuit = load("aux_present")
    circuit = dataclasses.replace(circuit, **{name: -getattr(circuit, name)})
    with pytest.raises(balance.BalanceError, match=f"{name} = .* is negative"):
        balance.iip3_dbm(circuit, F1, F2)


def test_negative_element_from_file_refused():
    with pytest.raises(balance.BalanceError, match="la = -3.9e-09 is negative"):
        balance.iip3_dbm(load("negative_la"), F1, F2)


def test_missing_key_in_file_refused():
    with pytest.raises(TypeError, match="rgb"):
        load("missing_rgb")


@pytest.mark.parametrize("edit, words", [
    (lambda c: dataclasses.replace(c, main=dataclasses.replace(c.main, g3=math.nan)), "main.g3 must be a finite"),
    (lambda c: dataclasses.replace(c, aux=dataclasses.replace(c.aux, g2=math.inf)), "aux.g2 must be a finite"),
    (lambda c: dataclasses.replace(c, cex="2.8p"), "cex must be a finite number"),
    (lambda c: dataclasses.replace(c, rs=0.0), "rs must be positive"),
    (lambda c: dataclasses.replace(c, rla=0.0), "rla must be positive"),
    (lambda c: dataclasses.replace(c, rlb=0.0), "rlb must be positive"),
    (lambda c: dataclasses.replace(c, aux=dataclasses.replace(c.aux, cgs=-1e-15)), "aux.cgs = .* is negative"),
    (lambda c: dataclasses.replace(c, main=dataclasses.replace(c.main, g1=-0.06)), "main.g1 = .* is negative"),
    (lambda c: dataclasses.replace(c, sb_open=1), "sb_open must be true or false"),
    (lambda c: dataclasses.replace(c, aux=None), "aux must be a lumped.Device"),
    (lambda c: dataclasses.asdict(c), "expected a lumped.Circuit"),
])
def test_garbled_circuit_refused(edit, words):
    with pytest.raises(balance.BalanceError, match=words):
        balance.solve(edit(load("aux_present")), F1, F2, 1e-3)


@pytest.mark.parametrize("f1, f2, amplitude, words", [
    (895e6, 895e6, 1e-3, "together"),
    (895e6, 1790e6, 1e-3, "together or at DC"),
    (895.5e6 + 1e-2, 905e6, 1e-3, "whole number of Hz"),
    (-895e6, 905e6, 1e-3, "whole number of Hz"),
    (895e6, 905e6, 0.0, "amplitude"),
    (895e6, 905e6, math.nan, "amplitude"),
])
def test_bad_drive_refused(f1, f2, amplitude, words):
    with pytest.raises(balance.BalanceError, match=words):
        balance.solve(load("aux_present"), f1, f2, amplitude)


@pytest.mark.parametrize("order", [2, 5.0, True])
def test_bad_order_refused(order):
    with pytest.raises(balance.BalanceError, match="order"):
        balance.solve(load("aux_present"), F1, F2, 1e-3, order=order)


# speed

def test_one_iip3_well_under_a_second():
    circuit = load("aux_present")
    balance.iip3_dbm(circuit, F1, F2)
    start = time.perf_counter()
    for _ in range(10):
        balance.iip3_dbm(circuit, F1, F2)
    mean = (time.perf_counter() - start) / 10
    print(f"one iip3_dbm call: {mean * 1e3:.1f} ms (mean of 10)")
    assert mean < 1.0
