import dataclasses
import math
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy

from towline import balance, lumped, volterra, wnl

CASES = Path(__file__).parent / "cases/volterra"
DESIGNS = ("aux_removed", "aux_present", "aux_lower_g3")
F1, F2 = 895e6, 905e6


def table(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def device(values):
    values = dict(values)
    values["terms"] = {tuple(int(power) for power in key): value for key, value in values.get("terms", {}).items()}
    return lumped.Device(**values)


def build(values):
    cascode = device(values["cascode"]) if "cascode" in values else None
    return lumped.Circuit(**values["circuit"], main=device(values["main"]), aux=device(values["aux"]), cascode=cascode)


def case(name):
    return build(table(name))


def with_device(circuit, role, **changes):
    return dataclasses.replace(circuit, **{role: dataclasses.replace(getattr(circuit, role), **changes)})


def with_field(circuit, field, value):
    if "." in field:
        role, name = field.split(".")
        return with_device(circuit, role, **{name: value})
    return dataclasses.replace(circuit, **{field: value})


# textbook common-source stage

def textbook(circuit, f1, f2):
    """H1(s2) and H3(s2, s2, -s1) of the inductively degenerated stage, in closed form."""
    device = circuit.main
    capacitance = circuit.cex + device.cgs

    def source(s):
        return circuit.rs + 1 / (s * circuit.cblock) + s * circuit.lg + circuit.rlg

    def degeneration(s):
        return s * circuit.la + circuit.rla

    def d(s):
        return 1 + s * capacitance * (source(s) + degeneration(s))

    def a1(s):
        return 1 / (d(s) + device.g1 * degeneration(s))

    s1, s2 = 2j * math.pi * f1, 2j * math.pi * f2
    product = 2 * s2 - s1
    epsilon = device.g3 - 2 / 3 * device.g2 ** 2 * (
        2 * degeneration(s2 - s1) * a1(s2 - s1) + degeneration(2 * s2) * a1(2 * s2))
    return device.g1 * a1(s2), d(product) * a1(product) * a1(s2) ** 2 * a1(-s1) * epsilon


TEXTBOOK = table("textbook")


@pytest.mark.parametrize("coefficients", TEXTBOOK["coefficients"])
@pytest.mark.parametrize("tones", TEXTBOOK["tones"])
def test_textbook_stage(coefficients, tones):
    circuit = with_device(build(TEXTBOOK), "main", **coefficients)
    first, third = textbook(circuit, tones["f1"], tones["f2"])
    assert volterra.h1(circuit, tones["f2"]) == pytest.approx(first, rel=1e-9)
    assert volterra.h3(circuit, tones["f1"], tones["f2"]) == pytest.approx(third, rel=1e-9)
    assert volterra.im3_parts(circuit, tones["f1"], tones["f2"])[1] == 0


def test_textbook_residual():
    worst = 0.0
    for coefficients in TEXTBOOK["coefficients"]:
        circuit = with_device(build(TEXTBOOK), "main", **coefficients)
        for tones in TEXTBOOK["tones"]:
            first, third = textbook(circuit, tones["f1"], tones["f2"])
            worst = max(worst, abs(volterra.h1(circuit, tones["f2"]) / first - 1),
                        abs(volterra.h3(circuit, tones["f1"], tones["f2"]) / third - 1))
    print(f"textbook stage: largest relative residual {worst:.1e}")
    assert worst < 1e-9


# linear network

def nodal(circuit, f):
    s = 2j * math.pi * f
    main, aux = circuit.main, circuit.aux
    source = 1 / (circuit.rs + 1 / (s * circuit.cblock) + s * circuit.lg + circuit.rlg)
    gate_a, gate_b, coupling = s * (circuit.cex + main.cgs), s * aux.cgs, s * circuit.cc
    aux_g1 = 0.0 if circuit.sb_open else aux.g1
    branch_b = 0.0 if circuit.sb_open else 1 / (s * circuit.lb + circuit.rlb)
    matrix = np.array([
        [source + 1 / circuit.rga + s * main.cgd + gate_a, -gate_a, 0, 0],
        [-gate_a - main.g1, gate_a + 1 / (s * circuit.la + circuit.rla) + coupling + main.g1, -coupling, 0],
        [0, -coupling, coupling + 1 / circuit.rgb + s * aux.cgd + gate_b, -gate_b],
        [0, 0, -gate_b - aux_g1, gate_b + branch_b + aux_g1],
    ])
    return matrix, source, aux_g1


@pytest.mark.parametrize("name", ["aux_present", "aux_removed"])
def test_h1_against_nodal_solve(name):
    circuit = case(name)
    matrix, source, aux_g1 = nodal(circuit, 900e6)
    v = np.linalg.solve(matrix, [source, 0, 0, 0])
    s = 2j * math.pi * 900e6
    expected = (circuit.main.g1 * (v[0] - v[1]) + aux_g1 * (v[2] - v[3])
                - s * circuit.main.cgd * v[0] - s * circuit.aux.cgd * v[2])
    assert volterra.h1(circuit, 900e6) == pytest.approx(expected, rel=1e-9)


# against the scipy harmonic balance of the same circuit

@pytest.mark.parametrize("name", DESIGNS)
def test_h3_against_harmonic_balance(name):
    # At 1 mV of EMF the fifth-order terms are below 1e-4 of the IM3 line.
    circuit = case(name)
    amplitude = 1e-3
    found = balance.solve(circuit, F1, F2, amplitude)
    assert found.i_f2 == pytest.approx(amplitude * volterra.h1(circuit, F2), rel=1e-3)
    assert found.i_2f2_f1 == pytest.approx(0.75 * amplitude ** 3 * volterra.h3(circuit, F1, F2), rel=1e-3)


@pytest.mark.parametrize("name", DESIGNS)
def test_iip3_against_harmonic_balance(name):
    assert volterra.iip3_dbm(case(name), F1, F2) == pytest.approx(balance.iip3_dbm(case(name), F1, F2), abs=0.2)


# sense checks

@pytest.mark.parametrize("name", ["aux_present", "aux_removed"])
def test_main_g3_sign_flips_main_part(name):
    circuit = with_device(case(name), "main", g2=0.0)
    flipped = with_device(circuit, "main", g3=-circuit.main.g3)
    main, aux = volterra.im3_parts(circuit, F1, F2)
    main_flipped, aux_flipped = volterra.im3_parts(flipped, F1, F2)
    assert main_flipped == pytest.approx(-main, rel=1e-12)
    assert aux_flipped == pytest.approx(aux, rel=1e-12)


@pytest.mark.parametrize("name", DESIGNS)
def test_parts_sum_to_h3(name):
    circuit = case(name)
    assert sum(volterra.im3_parts(circuit, F1, F2)) == volterra.h3(circuit, F1, F2)


@pytest.mark.parametrize("name", DESIGNS)
def test_im3_rises_two_db_a_db(name):
    circuit = case(name)
    low = volterra.im3_dbc(circuit, F1, F2, -50.0)
    assert volterra.im3_dbc(circuit, F1, F2, -50.0 + 10 * math.log10(2)) - low == pytest.approx(6.0206, abs=1e-4)
    assert volterra.im3_dbc(circuit, F1, F2, -50.0 + 20 * math.log10(2)) - low == pytest.approx(12.0412, abs=1e-4)


@pytest.mark.parametrize("name", DESIGNS)
def test_im3_is_zero_dbc_at_intercept(name):
    circuit = case(name)
    intercept = volterra.iip3_dbm(circuit, F1, F2)
    assert volterra.im3_dbc(circuit, F1, F2, intercept) == pytest.approx(0.0, abs=1e-9)


def test_four_times_main_g3_costs_six_db():
    circuit = with_device(case("aux_removed"), "main", g2=0.0)
    stronger = with_device(circuit, "main", g3=4 * circuit.main.g3)
    drop = volterra.iip3_dbm(circuit, F1, F2) - volterra.iip3_dbm(stronger, F1, F2)
    assert drop == pytest.approx(6.0206, abs=1e-4)


def test_design_points(capsys):
    figures = {name: volterra.iip3_dbm(case(name), F1, F2) for name in DESIGNS}
    with capsys.disabled():
        for name, figure in figures.items():
            print(f"\n{name}: IIP3 {figure:+.2f} dBm at {F1 / 1e6:g} and {F2 / 1e6:g} MHz", end="")
        print()
    assert all(math.isfinite(figure) for figure in figures.values())


# many circuits at once

def test_sequence_matches_single_calls():
    base = case("aux_present")
    circuits = [dataclasses.replace(base, lb=base.lb * (0.5 + index / 50)) for index in range(100)]
    circuits[7] = case("aux_removed")
    many = volterra.iip3_dbm(circuits, F1, F2)
    single = [volterra.iip3_dbm(circuit, F1, F2) for circuit in circuits]
    assert many.shape == (100,)
    assert many == pytest.approx(single, rel=1e-12)
    main, aux = volterra.im3_parts(circuits, F1, F2)
    assert aux[7] == 0
    assert volterra.h1(circuits, F2)[7] == pytest.approx(volterra.h1(circuits[7], F2), rel=1e-12)


# garbled and missing input

GARBLED = table("garbled")


@pytest.mark.parametrize("entry", GARBLED["garbled"], ids=lambda entry: f"{entry['field']}={entry['value']}")
def test_garbled_value_raises(entry):
    with pytest.raises(ValueError, match=entry["words"]):
        volterra.iip3_dbm(with_field(case("aux_present"), entry["field"], entry["value"]), F1, F2)


@pytest.mark.parametrize("entry", GARBLED["accepted"], ids=lambda entry: f"{entry['field']}={entry['value']}")
def test_value_inside_limit_accepted(entry):
    assert math.isfinite(volterra.iip3_dbm(with_field(case("aux_present"), entry["field"], entry["value"]), F1, F2))


@pytest.mark.parametrize("name, words", [("unknown_key", "rgc"), ("missing_key", "g3")])
def test_unknown_or_missing_key_refused(name, words):
    with pytest.raises(TypeError, match=words):
        case(name)


def test_unknown_keyword_refused():
    with pytest.raises(TypeError, match="pin_dbm"):
        volterra.iip3_dbm(case("aux_present"), F1, F2, pin_dbm=-40.0)
    with pytest.raises(TypeError, match="amplitude"):
        volterra.im3_dbc(case("aux_present"), F1, F2, -40.0, amplitude=1e-3)


@pytest.mark.parametrize("f1, f2, words", [
    (F1, F1, "both"),
    (0.0, F2, "f1 = 0 Hz is not a positive frequency"),
    (F1, -F2, "f2 = -9.05e\\+08 Hz is not a positive frequency"),
    (math.nan, F2, "f1 is nan"),
    (F1, "905e6", "f2 = '905e6' is not a number"),
])
def test_bad_tones_raise(f1, f2, words):
    with pytest.raises(volterra.VolterraError, match=words):
        volterra.h3(case("aux_present"), f1, f2)


@pytest.mark.parametrize("circuits, words", [
    ([], "holds no circuit"),
    ("aux_present", "got str"),
    ({"rs": 50.0}, "got dict"),
    ([None], "got NoneType"),
])
def test_not_a_circuit_raises(circuits, words):
    with pytest.raises(volterra.VolterraError, match=words):
        volterra.iip3_dbm(circuits, F1, F2)


def test_no_distortion_has_no_intercept():
    circuit = with_device(case("aux_removed"), "main", g2=0.0, g3=0.0)
    assert volterra.h3(circuit, F1, F2) == 0
    with pytest.raises(volterra.VolterraError, match="no third-order distortion"):
        volterra.iip3_dbm(circuit, F1, F2)


def test_pin_must_be_a_number():
    with pytest.raises(volterra.VolterraError, match="pin_dbm is nan"):
        volterra.im3_dbc(case("aux_present"), F1, F2, math.nan)


# timing

def test_timing(capsys):
    volterra.network.cache_clear()
    volterra.mixing.cache_clear()
    sympy.core.cache.clear_cache()
    start = time.perf_counter()
    volterra.network("cascode")
    volterra.mixing()
    derivation = time.perf_counter() - start

    circuit = case("cascode")
    start = time.perf_counter()
    for _ in range(200):
        volterra.iip3_dbm(circuit, F1, F2)
    mean = (time.perf_counter() - start) / 200

    circuits = [circuit] * 100
    start = time.perf_counter()
    volterra.iip3_dbm(circuits, F1, F2)
    sweep = time.perf_counter() - start

    with capsys.disabled():
        print(f"\nderivation and lambdify {derivation:.2f} s, IIP3 mean of 200 calls {mean * 1e3:.3f} ms, "
              f"100 circuits at once {sweep * 1e3:.2f} ms")
    # The CI machine is shared, so these bounds are five times the budgets.
    assert derivation < 100
    assert mean < 5e-3
    assert sweep < 0.25


# node X and the cascode

CASCODE = ("cascode", "cascode_removed")


def cascode_case(name):
    circuit = case("cascode")
    return dataclasses.replace(circuit, sb_open=True) if name == "cascode_removed" else circuit


@pytest.mark.parametrize("name", CASCODE)
@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_cascode_kernels_against_the_network_solve(name, tones):
    circuit = cascode_case(name)
    found = volterra.kernels(circuit, *tones)
    solved = wnl.solve(wnl.from_lumped(circuit), *tones)
    assert found.first[0] == pytest.approx(solved.h1[0], rel=1e-9)
    for role in ("main", "aux", "cascode"):
        assert found.parts[role][0] == pytest.approx(solved.parts[role][0], rel=1e-9, abs=1e-12 * abs(solved.h3[0]))


@pytest.mark.parametrize("name", CASCODE)
def test_cascode_iip3_against_the_network_solve(name):
    circuit = cascode_case(name)
    for tones in ((F1, F2), (F2, F1)):
        expected = wnl.solve(wnl.from_lumped(circuit), *tones).iip3_dbm()[0]
        assert volterra.iip3_dbm(circuit, *tones) == pytest.approx(expected, abs=1e-9)


def test_ideal_cascode_reduces_to_node_x_at_ground():
    # A cascode of 1000 S with no capacitance or terms holds X at AC ground.
    circuit = case("aux_present")
    ideal = lumped.Device(g1=1e3, g2=0.0, g3=0.0, cgs=0.0, cgd=0.0)
    held = dataclasses.replace(circuit, cascode=ideal, ld=20e-9, rld=3.77, cout=1.5e-12, rload=50.0)
    assert volterra.h1(held, F2) == pytest.approx(volterra.h1(circuit, F2), rel=1e-4)
    for found, expected in zip(volterra.im3_parts(held, F1, F2), volterra.im3_parts(circuit, F1, F2)):
        assert found == pytest.approx(expected, rel=1e-4)


def test_products_differ_and_follow_the_tones():
    circuit = case("cascode")
    upper, lower = volterra.both_iip3_dbm(circuit, F1, F2)
    assert upper == pytest.approx(volterra.iip3_dbm(circuit, F1, F2))
    assert lower == pytest.approx(volterra.iip3_dbm(circuit, F2, F1))
    assert abs(upper - lower) > 0.01


def test_cascode_sequence_matches_single_calls():
    circuits = [cascode_case(name) for name in CASCODE] + [with_device(case("cascode"), "aux", g3=0.5)]
    together = volterra.iip3_dbm(circuits, F1, F2)
    assert together == pytest.approx([volterra.iip3_dbm(circuit, F1, F2) for circuit in circuits], abs=1e-12)


def test_mixed_kinds_refused():
    with pytest.raises(volterra.VolterraError, match="mixes"):
        volterra.iip3_dbm([case("cascode"), case("aux_present")], F1, F2)


@pytest.mark.parametrize("field, words", [("rload", "rload is zero"), ("cout", "cout is zero"),
                                          ("rld", None), ("ld", None)])
def test_load_limits(field, words):
    circuit = dataclasses.replace(case("cascode"), **{field: 0.0})
    if words is None:
        volterra.iip3_dbm(circuit, F1, F2)
    else:
        with pytest.raises(volterra.VolterraError, match=words):
            volterra.iip3_dbm(circuit, F1, F2)


def test_shorted_out_refused():
    with pytest.raises(volterra.VolterraError, match="shorts OUT"):
        volterra.iip3_dbm(dataclasses.replace(case("cascode"), ld=0.0, rld=0.0), F1, F2)


@pytest.mark.parametrize("key", [(2, 0, 0), (3, 0, 0), (1, 0, 0), (4, 0, 0), (1, 1), "110"])
def test_term_keys_refused(key):
    with pytest.raises(ValueError, match="term"):
        lumped.Device(g1=0.01, g2=0.0, g3=0.0, cgs=0.0, terms={key: 1.0})


def test_garbled_capacitance_refused():
    with pytest.raises(ValueError, match="3x3"):
        lumped.Device(g1=0.01, g2=0.0, g3=0.0, cgs=0.0, capacitance=[[1e-15, 0], [0, 1e-15]])


# node X and the cascode against the scipy harmonic balance

def balance_case(name):
    """The cascode case as it is, with SB open, or with the cascode taken out so that X is AC ground."""
    if name == "x_grounded":
        return dataclasses.replace(case("cascode"), cascode=None)
    return cascode_case(name)


@pytest.mark.parametrize("name", CASCODE + ("x_grounded",))
def test_cascode_kernels_against_harmonic_balance(name):
    # At 1 mV of EMF the fifth-order terms are below 1e-4 of the IM3 lines.
    circuit = balance_case(name)
    amplitude = 1e-3
    found = balance.solve(circuit, F1, F2, amplitude)
    errors = []
    for fundamental, product, tones in (("i_f2", "i_2f2_f1", (F1, F2)), ("i_f1", "i_2f1_f2", (F2, F1))):
        kernels = volterra.kernels(circuit, *tones)
        first, third = amplitude * kernels.first[0], 0.75 * amplitude ** 3 * sum(kernels.parts.values())[0]
        errors += [abs(getattr(found, fundamental) / first - 1), abs(getattr(found, product) / third - 1)]
        assert getattr(found, fundamental) == pytest.approx(first, rel=1e-3)
        assert getattr(found, product) == pytest.approx(third, rel=1e-3)
    print(f"{name}: {found.output}, relative error at 1 mV, fundamentals {max(errors[0::2]):.1e}, "
          f"IM3 {max(errors[1::2]):.1e}")


@pytest.mark.parametrize("name", CASCODE + ("x_grounded",))
@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_cascode_iip3_against_harmonic_balance(name, tones):
    circuit = balance_case(name)
    closed, balanced = volterra.iip3_dbm(circuit, *tones), balance.iip3_dbm(circuit, *tones)
    print(f"{name}, IM3 at {(2 * tones[1] - tones[0]) / 1e6:g} MHz: IIP3 {closed:.4f} dBm, "
          f"harmonic balance {balanced:.4f} dBm, {closed - balanced:+.1e} dB")
    assert closed == pytest.approx(balanced, abs=0.01)


def test_harmonic_balance_difference_is_fifth_order():
    # A tenth of the drive must take the IM3 difference down a hundredfold if it is the fifth-order part.
    circuit = balance_case("x_grounded")
    kernels = volterra.kernels(circuit, F1, F2)
    third = 0.75 * sum(kernels.parts.values())[0]
    errors = [abs(balance.solve(circuit, F1, F2, amplitude).i_2f2_f1 / (amplitude ** 3 * third) - 1)
              for amplitude in (1e-3, 1e-4)]
    print(f"x_grounded: IM3 difference {errors[0]:.2e} at 1 mV and {errors[1]:.2e} at 0.1 mV")
    assert errors[0] / errors[1] == pytest.approx(100, rel=0.05)
