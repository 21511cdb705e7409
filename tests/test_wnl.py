import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from towline import lumped, predict, terms, volterra, wnl

CASES = Path(__file__).parent / "cases"
F1, F2 = 895e6, 905e6


def lumped_case(name):
    table = tomllib.loads((CASES / "volterra" / f"{name}.toml").read_text())
    values = dict(table["circuit"])
    sb_open = values.pop("sb_open", False)
    aux = lumped.Device(**table["aux"]) if "aux" in table else lumped.Device(0.0, 0.0, 0.0, 1e-13)
    return lumped.Circuit(main=lumped.Device(**table["main"]), aux=aux, sb_open=sb_open, **values)


def polynomial_case(name):
    return tomllib.loads((CASES / "wnl" / f"{name}.toml").read_text())


# the Volterra model's circuit

@pytest.mark.parametrize("name", ["aux_present", "aux_removed", "aux_lower_g3", "textbook"])
def test_lumped_circuit_gives_volterra_kernels(name):
    circuit = lumped_case(name)
    found = wnl.solve(wnl.from_lumped(circuit), F1, F2)
    main, aux = volterra.im3_parts(circuit, F1, F2)
    assert found.h1[0] == pytest.approx(volterra.h1(circuit, F2), rel=1e-9)
    assert found.parts["main"][0] == pytest.approx(main, rel=1e-9, abs=1e-12 * abs(main))
    assert found.parts["aux"][0] == pytest.approx(aux, rel=1e-9, abs=1e-12 * abs(main))
    assert found.iip3_dbm()[0] == pytest.approx(volterra.iip3_dbm(circuit, F1, F2), abs=1e-9)


def test_batch_matches_single_networks():
    circuits = [lumped_case("aux_present"), lumped_case("aux_lower_g3")]
    singles = [wnl.solve(wnl.from_lumped(circuit), F1, F2).h3[0] for circuit in circuits]
    networks = [wnl.from_lumped(circuit) for circuit in circuits]
    aux = [network.devices[1] for network in networks]
    merged = dataclasses.replace(aux[0], taylor={key: np.array([device.taylor[key] for device in aux])
                                                  for key in aux[0].taylor})
    batch = dataclasses.replace(networks[0], devices=(networks[0].devices[0], merged))
    assert wnl.solve(batch, F1, F2).h3 == pytest.approx(np.array(singles), rel=1e-12)


# hand cases

def degenerated_third(g1, g2, g3, resistance):
    """Output current's cubic term of i = g(v) with v = v_in - R i."""
    loop = 1 + g1 * resistance
    return (g3 * loop - 2 * g2 ** 2 * resistance) / loop ** 5


def memoryless_circuit(case):
    """Transconductor with its source on a resistor, as the Volterra model's lumped circuit."""
    coefficients = case["device"]
    zero = lumped.Device(0.0, 0.0, 0.0, 0.0)
    main = lumped.Device(coefficients["G100"], coefficients["G200"], coefficients["G300"], 0.0)
    board = case["board"]
    return lumped.Circuit(rs=board["rs"], cblock=board["cblock"], lg=0.0, rlg=0.0, rga=board["rga"], cex=0.0, la=0.0,
                          rla=board["degeneration"], cc=0.0, rgb=board["rga"], lb=0.0, rlb=1.0, main=main, aux=zero,
                          sb_open=True)


def test_degenerated_transconductor_in_both_models():
    case = polynomial_case("transconductor")
    circuit = memoryless_circuit(case)
    device, board = case["device"], case["board"]
    divider = board["rga"] / (board["rga"] + board["rs"])
    expected = degenerated_third(device["G100"], device["G200"], device["G300"], board["degeneration"]) * divider ** 3
    assert volterra.h3(circuit, F1, F2) == pytest.approx(expected, rel=1e-6)
    assert wnl.solve(wnl.from_lumped(circuit), F1, F2).h3[0] == pytest.approx(expected, rel=1e-6)


def transconductor_into_load(case, degeneration=None):
    """Gate on the EMF through rs, source on a resistor, drain on a load resistor, bulk at ground."""
    device, board = case["device"], case["board"]
    gate, drain, source = 0, 1, 2
    taylor = {tuple(int(c) for c in key[1:]): value for key, value in device.items() if key.startswith("G") and sum(map(int, key[1:])) > 1}
    g = {key: device.get("G" + "".join(map(str, key)), 0.0) for key in ((1, 0, 0), (0, 1, 0), (0, 0, 1))}
    conductance = predict.linear_conductance(g)
    elements = [wnl.Element(drain, wnl.GROUND, r=board["load"])]
    elements.append(wnl.Element(source, wnl.GROUND, r=board["degeneration"] if degeneration is None else degeneration))
    return wnl.Network(nodes=("g", "d", "s"), elements=tuple(elements),
                       devices=(wnl.Device("m", gate, drain, source, wnl.GROUND, conductance, np.zeros((3, 3)), taylor),),
                       drive=gate, rs=board["rs"], output=drain)


def two_tone_output(case, amplitude, points=4096):
    """IM3 at 2 f2 - f1 of the memoryless circuit by solving it at every time sample and an FFT."""
    device, board = case["device"], case["board"]
    terms = {tuple(int(c) for c in key[1:]): value for key, value in device.items() if key.startswith("G")}
    # tones on bins 7 and 9 of the window, so that 2 f2 - f1 lands on bin 11
    phase = 2 * np.pi * np.arange(points) / points
    emf = amplitude * (np.cos(7 * phase) + np.cos(9 * phase))
    load, degeneration = board["load"], board["degeneration"]

    def current(i):
        source = degeneration * i
        vgs, vds, vbs = emf - source, -load * i - source, -source
        return sum(value * vgs ** m * vds ** n * vbs ** l for (m, n, l), value in terms.items())

    i = np.zeros(points)
    for _ in range(200):
        step = i - current(i)
        if np.max(np.abs(step)) < 1e-30:
            break
        slope = 1 - (current(i + 1e-9) - current(i - 1e-9)) / 2e-9
        i = i - step / slope
    spectrum = np.fft.rfft(-load * i) * 2 / points
    return spectrum[9], spectrum[11]


def test_transconductor_into_a_resistor_by_hand():
    case = polynomial_case("transconductor")
    device, board = case["device"], case["board"]
    # the v_ds terms act through the load, so the hand figure holds them off
    plain = dict(case, device={key: value for key, value in device.items() if key in ("G100", "G200", "G300")})
    found = wnl.solve(transconductor_into_load(plain, degeneration=1e-9), F1, F2)
    assert found.h1[0] == pytest.approx(-board["load"] * device["G100"], rel=1e-6)
    assert found.h3[0] == pytest.approx(-board["load"] * device["G300"], rel=1e-6)


def test_every_term_against_a_time_domain_solve():
    case = polynomial_case("transconductor")
    amplitude = 1e-3
    fundamental, product = two_tone_output(case, amplitude)
    found = wnl.solve(transconductor_into_load(case), F1, F2)
    assert fundamental == pytest.approx(amplitude * found.h1[0], rel=1e-4)
    assert product == pytest.approx(0.75 * amplitude ** 3 * found.h3[0], rel=1e-3)


def test_gate_charge_current_by_hand():
    gate, source = 0, 1
    charge = np.zeros((3, 3))
    charge[2, 2] = 2e-15
    device = wnl.Device("m", gate, wnl.GROUND, source, wnl.GROUND, np.zeros((3, 3)), np.zeros((3, 3)), {}, charge)
    network = wnl.Network(nodes=("g", "s"), elements=(), devices=(device,), drive=gate, rs=50.0, output=source,
                          ammeters=(source,), output_ammeter=True)
    found = wnl.solve(network, F1, F2)
    assert found.h3[0] == pytest.approx(2j * math.pi * (2 * F2 - F1) * 2e-15, rel=1e-12)


# garbled input

def garbled(**changes):
    network = wnl.from_lumped(lumped_case("aux_present"))
    main = dataclasses.replace(network.devices[0], **changes)
    return dataclasses.replace(network, devices=(main, network.devices[1]))


@pytest.mark.parametrize("changes, words", [
    ({"taylor": {(2, 0): 0.1}}, "is not \\(m, n, l\\)"),
    ({"taylor": {(1, 0, 0): 0.1}}, "not of order 2 or 3"),
    ({"taylor": {(2, 0, 0): "0.1"}}, "not a number"),
    ({"taylor": {(3, 0, 0): math.nan}}, "not a finite number"),
    ({"taylor": [(3, 0, 0)]}, "not a table"),
    ({"conductance": np.zeros((2, 3))}, "not 3x3"),
    ({"capacitance": np.full((3, 3), math.inf)}, "not a finite number"),
    ({"gate": 9}, "does not have"),
    ({"taylor": {(3, 0, 0): np.array([0.1, 0.2])}, "charge": np.zeros((3, 3, 3))}, "batch sizes"),
])
def test_garbled_device_raises(changes, words):
    with pytest.raises(wnl.ModelError, match=words):
        wnl.solve(garbled(**changes), F1, F2)


def test_garbled_coefficient_table_raises():
    case = polynomial_case("transconductor_garbled")
    with pytest.raises(wnl.ModelError, match="not a number"):
        wnl.solve(transconductor_into_load(case), F1, F2)


@pytest.mark.parametrize("f1, f2, words", [(895e6, 895e6, "both"), (0.0, 905e6, "positive"), (895e6, "905e6", "positive")])
def test_bad_tones_raise(f1, f2, words):
    with pytest.raises(wnl.ModelError, match=words):
        wnl.solve(wnl.from_lumped(lumped_case("aux_present")), f1, f2)


def test_shorted_element_raises():
    network = wnl.from_lumped(lumped_case("aux_present"))
    shorted = dataclasses.replace(network, elements=network.elements + (wnl.Element(1, 2),))
    with pytest.raises(wnl.ModelError, match="is a short"):
        wnl.solve(shorted, F1, F2)


def test_floating_node_is_singular():
    network = wnl.from_lumped(lumped_case("aux_present"))
    floating = dataclasses.replace(network, nodes=network.nodes + ("island",))
    with pytest.raises(wnl.ModelError, match="singular"):
        wnl.solve(floating, F1, F2)


def test_no_distortion_has_no_intercept():
    network = garbled(taylor={})
    network = dataclasses.replace(network, devices=(network.devices[0], dataclasses.replace(network.devices[1], taylor={})))
    with pytest.raises(wnl.ModelError, match="no intercept"):
        wnl.solve(network, F1, F2).iip3_dbm()


# board deck

def test_package_values_of_the_board():
    assert wnl.package() == (pytest.approx(1e-9), pytest.approx(0.1))


@pytest.mark.parametrize("text, words", [(".param rpkg=0.1\n", "no .param lpkg"), (".param lpkg=1x rpkg=0.1\n", "not a SPICE number")])
def test_garbled_board_raises(tmp_path, text, words):
    (tmp_path / "board.spice").write_text(text)
    with pytest.raises(wnl.ModelError, match=words):
        wnl.package(tmp_path / "board.spice")


@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("2.5meg", 2.5e6), ("1e-3", 1e-3), ("10P", 1e-11)])
def test_spice_numbers(text, value):
    assert wnl.spice_number(text, "test") == pytest.approx(value)


# the LNA

@pytest.fixture(scope="module")
def predictor():
    from towline import design, extract, predict
    return predict.Predictor(design.read("design/lna900/design.toml"), extract.corner("tt"))


def test_conductance_of_the_taylor_terms_is_ngspice_s(predictor):
    from towline import extract
    bias = predictor.design_bias()
    for role, (vgs, vds, vbs) in predictor.terminal_biases(bias).items():
        finger = getattr(predictor, role)
        fitted = predict.linear_conductance(extract.terminal_taylor(predictor.corner, finger, vgs, vds, vbs))
        found = extract.admittance(predictor.corner, finger, vgs, vds, vbs).conductance
        assert fitted == pytest.approx(found, rel=1e-5, abs=1e-5 * np.abs(found).max()), role


def test_whole_devices_are_their_fingers(predictor):
    bias = predictor.design_bias()
    values = predictor.values_at(bias)
    for role, (vgs, vds, vbs) in predictor.terminal_biases(bias).items():
        finger, fingers = predictor.fingers_of(role)
        one = predict.finger_values(predictor.corner, finger, 1, vgs, vds, vbs, predictor.cache)
        assert values[role].taylor[3, 0, 0] == pytest.approx(fingers * one.taylor[3, 0, 0], rel=1e-12)
        assert values[role].capacitance == pytest.approx(fingers * one.capacitance, rel=1e-12)


def test_device_biases_of_the_removed_aux_path(predictor):
    bias = predictor.bias(0.8966, 0.6571, sb_open=True)
    aux = predictor.terminal_biases(bias)["aux"]
    assert aux == pytest.approx((0.0, bias.vx - 0.6571, -0.6571))
    cascode = predictor.terminal_biases(bias)["cascode"]
    assert cascode[2] == pytest.approx(-bias.vx) and cascode[0] == pytest.approx(predictor.corner.vdd - bias.vx)


def test_sweep_middle_matches_the_single_point(predictor):
    bias = predictor.design_bias()
    vbas = bias.vba + np.array([-0.002, 0.0, 0.002])
    network, gates = wnl.aux_sweep(predictor, bias.vbm, vbas)
    single = wnl.lna(predictor, predictor.values_at(predictor.bias(bias.vbm, bias.vba)))
    swept = wnl.solve(network, F1, F2)
    alone = wnl.solve(single, F1, F2)
    # the sweep holds V_DS of M_B at the middle point's, so the middle agrees closely
    assert swept.h3[1] == pytest.approx(alone.h3[0], rel=2e-3)
    assert swept.h1[1] == pytest.approx(alone.h1[0], rel=1e-4)


def test_both_models_on_the_same_terms_agree(predictor):
    """Cut from the WNL model what the Volterra model leaves out, and the two are the same solve."""
    bias = predictor.design_bias()
    network = wnl.lna(predictor, predictor.values_at(bias))
    network = terms.without(network, ("main", "aux", "cascode"), lambda key: key[0] != "q")
    network = terms.without(network, ("cascode",), lambda key: key[0] == "q" or key[2] == 0)
    network = terms.without_package(network)
    circuit = predictor.circuit(bias)
    for f1, f2 in ((F1, F2), (F2, F1)):
        model = wnl.x_currents(network, f1, f2)
        main, aux = volterra.im3_parts(circuit, f1, f2)
        assert abs(main + aux - model.total[0]) < 1e-6 * abs(model.main[0])
        assert abs(main - model.main[0]) < 1e-6 * abs(model.main[0])
        assert volterra.iip3_dbm(circuit, f1, f2) == pytest.approx(model.iip3_dbm[0], abs=1e-5)
