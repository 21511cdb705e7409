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
# the cascode cases of the Volterra tests, loaded by load_cascode below
EVERY = POINTS + ("cascode", "cascode_removed", "x_grounded")


def load(name):
    with open(f"{CASES}/{name}.toml", "rb") as file:
        table = tomllib.load(file)
    return lumped.Circuit(**table["circuit"], main=lumped.Device(**table["main"]),
                          aux=lumped.Device(**table["aux"]))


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
        want = full_linear_output(circuit, f, amplitude)
        assert abs(got - want) <= 1e-12 * abs(want)
    assert abs(tones.i_2f2_f1) <= 1e-15 * abs(tones.i_f2)
    assert abs(tones.i_2f1_f2) <= 1e-15 * abs(tones.i_f1)
    with pytest.raises(balance.BalanceError, match="no IIP3"):
        balance.iip3_dbm(circuit, F1, F2)


# small-signal behaviour

def any_case(name):
    return load(name) if name in POINTS else load_cascode(name)


@pytest.mark.parametrize("name", EVERY)
def test_im3_slope_is_three(name):
    circuit = any_case(name)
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


@pytest.mark.parametrize("name", EVERY)
def test_order_and_points_are_converged(name):
    circuit = any_case(name)
    amplitude = balance.amplitude_of(circuit, -60)
    chosen = balance.solve(circuit, F1, F2, amplitude)
    assert chosen.order == 5 and chosen.points == 4096
    for other in (balance.solve(circuit, F1, F2, amplitude, order=7),
                  balance.solve(circuit, F1, F2, amplitude, points=2 * chosen.points)):
        for field in ("i_f1", "i_f2", "i_2f2_f1", "i_2f1_f2"):
            want, got = getattr(chosen, field), getattr(other, field)
            assert abs(got - want) <= 1e-9 * abs(want)


@pytest.mark.parametrize("name", ["aux_present", "cascode"])
def test_tones_swapped_swap_the_lines(name):
    circuit = any_case(name)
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


# node X and the cascode

CASCODE_CASE = "tests/cases/volterra/cascode.toml"
CASCODE = ("cascode", "cascode_removed", "x_grounded")


def cascode_table():
    with open(CASCODE_CASE, "rb") as file:
        return tomllib.load(file)


def build(table):
    def device(values):
        values = dict(values)
        values["terms"] = {tuple(int(power) for power in key): value for key, value in values.get("terms", {}).items()}
        return lumped.Device(**values)

    cascode = device(table["cascode"]) if "cascode" in table else None
    return lumped.Circuit(**table["circuit"], main=device(table["main"]), aux=device(table["aux"]), cascode=cascode)


def load_cascode(name="cascode"):
    """The Volterra predictor's cascode case, with SB open, or with the cascode taken out (X on AC ground)."""
    circuit = build(cascode_table())
    if name == "cascode_removed":
        return dataclasses.replace(circuit, sb_open=True)
    if name == "x_grounded":
        return dataclasses.replace(circuit, cascode=None)
    return circuit


def flattened(circuit):
    """The circuit with every Taylor term of order 2 and 3 set to zero."""
    changes = {}
    for role in ("main", "aux", "cascode"):
        device = getattr(circuit, role)
        if device is not None:
            changes[role] = dataclasses.replace(device, g2=0.0, g3=0.0, terms={key: 0.0 for key in device.terms})
    return dataclasses.replace(circuit, **changes)


def full_linear_output(circuit, f, emf):
    """Output of the linear circuit with every device's 3x3 admittance, by modified nodal analysis.

    The current drawn from X without a cascode, the voltage at p2 with one.
    """
    s = 2j * math.pi * f
    nodes = ["emf", "rfin", "sa", "gb", "sb"] + (["x", "out", "p2"] if circuit.cascode is not None else [])
    size = len(nodes) + 1
    matrix = np.zeros((size, size), dtype=complex)
    where = {name: index for index, name in enumerate(nodes)}

    def admittance(a, b, y):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[where[p], where[q]] += sign * y

    def device_admittance(role):
        device = getattr(circuit, role)
        off = role == "aux" and circuit.sb_open
        gm, gds, gmb = (0.0, 0.0, 0.0) if off else (device.g1, device.gds, device.gmb)
        rows = np.array([[0, 0, 0], [gm, gds, -gm - gds - gmb], [-gm, -gds, gm + gds + gmb]])
        return rows + s * device.capacitances()

    drain = "x" if circuit.cascode is not None else None
    ends = {"main": ("rfin", drain, "sa"), "aux": ("gb", drain, "sb")}
    if circuit.cascode is not None:
        ends["cascode"] = (None, "out", "x")

    admittance("emf", "rfin", 1 / (circuit.rs + 1 / (s * circuit.cblock) + s * circuit.lg + circuit.rlg))
    admittance("rfin", None, 1 / circuit.rga)
    admittance("rfin", "sa", s * circuit.cex)
    admittance("sa", "gb", s * circuit.cc)
    admittance("sa", None, 1 / (s * circuit.la + circuit.rla))
    admittance("gb", None, 1 / circuit.rgb)
    if not circuit.sb_open:
        admittance("sb", None, 1 / (s * circuit.lb + circuit.rlb))
    if circuit.cascode is not None:
        admittance("out", None, 1 / (s * circuit.ld + circuit.rld))
        admittance("out", "p2", s * circuit.cout)
        admittance("p2", None, 1 / circuit.rload)
    for role, terminals in ends.items():
        block = device_admittance(role)
        for row, p in enumerate(terminals):
            for column, q in enumerate(terminals):
                if p is not None and q is not None:
                    matrix[where[p], where[q]] += block[row, column]

    matrix[where["emf"], -1] = matrix[-1, where["emf"]] = 1
    right = np.zeros(size, dtype=complex)
    right[-1] = emf
    v = dict(zip(nodes, np.linalg.solve(matrix, right)))
    v[None] = 0.0
    if circuit.cascode is not None:
        return v["p2"]
    return sum(device_admittance(role)[1] @ [v[end] for end in terminals] for role, terminals in ends.items())


@pytest.mark.parametrize("name", CASCODE)
def test_linear_cascode_gives_the_nodal_solve(name):
    circuit = flattened(load_cascode(name))
    amplitude = balance.amplitude_of(circuit, -40)
    tones = balance.solve(circuit, F1, F2, amplitude)
    assert tones.evaluations == 0
    for got, f in ((tones.i_f1, F1), (tones.i_f2, F2)):
        want = full_linear_output(circuit, f, amplitude)
        assert abs(got - want) <= 1e-12 * abs(want)
    assert tones.i_2f2_f1 == 0 and tones.i_2f1_f2 == 0


@pytest.mark.parametrize("name, output", [("cascode", "voltage at p2"), ("cascode_removed", "voltage at p2"),
                                          ("x_grounded", "current drawn from X"), ("aux_present", "current drawn from X")])
def test_output_is_named(name, output):
    circuit = load(name) if name == "aux_present" else load_cascode(name)
    assert balance.solve(circuit, F1, F2, 1e-3).output == output


@pytest.mark.parametrize("name", CASCODE)
def test_jacobian_against_differences(name):
    # At -10 dBm the conversion spectra are far from their small-signal values.
    circuit = load_cascode(name)
    step, harmonics, points, wanted = balance.grid(F1, F2, balance.ORDER)
    drive = np.zeros(harmonics.size, dtype=complex)
    drive[wanted[:2]] = balance.amplitude_of(circuit, -10)
    system = balance._Balance(circuit, harmonics, step, points, drive)
    x = np.random.default_rng(7).normal(scale=0.05, size=2 * system.count * system.bins - system.count)
    _, jacobian = system(x)
    h = 1e-6
    differences = np.array([(system(x + h * unit)[0] - system(x - h * unit)[0]) / (2 * h) for unit in np.eye(x.size)]).T
    assert np.abs(jacobian - np.eye(x.size)).max() > 0.1
    assert np.abs(differences - jacobian).max() < 1e-8


def test_floating_sb_carries_nothing():
    # With SB open, M_B's cgs leads to a floating SB, so the solve with it equals the one without it.
    circuit = load_cascode("cascode_removed")
    bare = lumped.Device(g1=0.0247, g2=0.182, g3=0.688, cgs=0.0, cgd=0.147e-12)
    floating = dataclasses.replace(bare, cgs=0.38e-12)
    assert "sb" not in balance.layout(dataclasses.replace(circuit, aux=bare))[0]
    assert "sb" in balance.layout(dataclasses.replace(circuit, aux=floating))[0]
    amplitude = balance.amplitude_of(circuit, -60)
    without = balance.solve(dataclasses.replace(circuit, aux=bare), F1, F2, amplitude)
    within = balance.solve(dataclasses.replace(circuit, aux=floating), F1, F2, amplitude)
    for field in ("i_f1", "i_f2", "i_2f2_f1", "i_2f1_f2"):
        assert getattr(within, field) == pytest.approx(getattr(without, field), rel=1e-9)


def test_node_x_without_dc_path_refused():
    circuit = load_cascode()
    drains = {role: dataclasses.replace(getattr(circuit, role), gds=0.0) for role in ("main", "aux")}
    cut = dataclasses.replace(circuit, **drains, cascode=dataclasses.replace(circuit.cascode, g1=0.0, gds=0.0, gmb=0.0))
    with pytest.raises(balance.BalanceError, match="singular"):
        balance.solve(cut, F1, F2, 1e-3)


def with_device(circuit, role, **changes):
    return dataclasses.replace(circuit, **{role: dataclasses.replace(getattr(circuit, role), **changes)})


def forced(device, **fields):
    """The device with fields set past lumped.Device's own checks, as a stale or hand-built object would be."""
    device = dataclasses.replace(device)
    for name, value in fields.items():
        object.__setattr__(device, name, value)
    return device


@pytest.mark.parametrize("edit, words", [
    (lambda c: dataclasses.replace(c, rload=0.0), "rload must be positive"),
    (lambda c: dataclasses.replace(c, cout=0.0), "cout must be positive"),
    (lambda c: dataclasses.replace(c, rld=0.0), "rld must be positive"),
    (lambda c: dataclasses.replace(c, ld=-20e-9), "ld = .* is negative"),
    (lambda c: dataclasses.replace(c, rload="50"), "rload must be a finite number"),
    (lambda c: dataclasses.replace(c, cascode="M_C"), "cascode must be a lumped.Device"),
    (lambda c: with_device(c, "main", gds=math.nan), "main.gds must be a finite number"),
    (lambda c: with_device(c, "cascode", gmb="3.2m"), "cascode.gmb must be a finite number"),
    (lambda c: with_device(c, "aux", terms={(1, 1, 0): "0.02"}), "aux term \\(1, 1, 0\\) must be a finite number"),
    (lambda c: with_device(c, "main", terms={(0, 0, 2): math.inf}), "main term \\(0, 0, 2\\) must be a finite"),
    (lambda c: dataclasses.replace(c, aux=forced(c.aux, terms={(4, 0, 0): 1.0})), "aux term \\(4, 0, 0\\) is not"),
    (lambda c: dataclasses.replace(c, main=forced(c.main, terms={(1, 1): 1.0})), "main term \\(1, 1\\) is not"),
    (lambda c: dataclasses.replace(c, main=forced(c.main, capacitance=np.ones((2, 3)))), "main capacitance must be a 3x3"),
    (lambda c: dataclasses.replace(c, cascode=forced(c.cascode, capacitance=np.full((3, 3), math.nan))),
     "cascode capacitance must be a 3x3"),
    (lambda c: dataclasses.replace(c, aux=forced(c.aux, capacitance=[["0.6p"] * 3] * 3)), "aux capacitance must be a 3x3"),
    (lambda c: dataclasses.replace(c, aux=forced(c.aux, terms=[((1, 1, 0), 0.02)])), "aux terms must be a dict"),
])
def test_garbled_cascode_refused(edit, words):
    with pytest.raises(balance.BalanceError, match=words):
        balance.solve(edit(load_cascode()), F1, F2, 1e-3)


@pytest.mark.parametrize("edit", [
    lambda c: dataclasses.replace(c, rld=1e-3),
    lambda c: dataclasses.replace(c, ld=0.0),
    lambda c: with_device(dataclasses.replace(c, sb_open=True), "aux", g1=-1e-6),
])
def test_cascode_inside_limits_accepted(edit):
    assert math.isfinite(balance.iip3_dbm(edit(load_cascode()), F1, F2))


def test_negative_aux_g1_refused_with_sb_closed():
    with pytest.raises(balance.BalanceError, match="aux.g1 = .* is negative"):
        balance.solve(with_device(load_cascode(), "aux", g1=-1e-6), F1, F2, 1e-3)


@pytest.mark.parametrize("edit, words", [
    (lambda table: table["main"].update(capacitance=[[0.1e-12, 0.0, 0.0], [0.0, 0.1e-12, 0.0]]), "3x3"),
    (lambda table: table["aux"]["terms"].update({"400": 0.1}), "term"),
    (lambda table: table["circuit"].pop("rload"), "rload"),
])
def test_garbled_cascode_file_refused(edit, words):
    table = cascode_table()
    edit(table)
    with pytest.raises((ValueError, TypeError), match=words):
        balance.solve(build(table), F1, F2, 1e-3)


def test_cascode_iip3_well_under_a_second():
    circuit = load_cascode()
    balance.iip3_dbm(circuit, F1, F2)
    start = time.perf_counter()
    for _ in range(10):
        balance.iip3_dbm(circuit, F1, F2)
    mean = (time.perf_counter() - start) / 10
    print(f"one iip3_dbm call with the cascode: {mean * 1e3:.1f} ms (mean of 10)")
    assert mean < 1.0
