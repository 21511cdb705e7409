import numpy as np
import pytest

from towline import spec, stability, wnl
from pathlib import Path

SPEC = Path(__file__).parents[1] / "specs" / "lna900.toml"


def pad(series_ohm, shunt_ohm=None):
    """series_ohm from p1 to p2, shunt_ohm from p2 to ground beside the 50 ohm load; other nodes held by 1 kohm."""
    nodes = wnl.NODES
    p1, p2 = nodes.index("p1"), nodes.index("p2")
    elements = [wnl.Element(p1, p2, r=series_ohm), wnl.Element(p2, wnl.GROUND, r=50.0)]
    if shunt_ohm:
        elements.append(wnl.Element(p2, wnl.GROUND, r=shunt_ohm))
    elements += [wnl.Element(index, wnl.GROUND, r=1e3) for index in range(len(nodes)) if index not in (p1, p2)]
    return wnl.Network(nodes=nodes, elements=tuple(elements), devices=(), drive=p1, rs=50.0, output=p2)


def test_series_resistor_is_one_by_hand():
    # S11 = r/(r + 2), S21 = 2/(r + 2), so mu = 4(r + 1)/(r + 2)^2 over the same, exactly 1
    values = stability.mu(pad(75.0), spec.read(SPEC), [1e9])
    assert values == pytest.approx([1.0], abs=1e-9)


def test_series_and_shunt_pad_by_hand():
    # S11 = 0.2, S22 = -0.2, S21 = S12 = 0.4, delta = -0.2: mu = 0.96 / (0.16 + 0.16) = 3
    values = stability.mu(pad(50.0, 50.0), spec.read(SPEC), [1e9, 5e9])
    assert values == pytest.approx([3.0, 3.0], rel=1e-9)


@pytest.mark.parametrize("values, expected", [([1.2, 0.9, 1.1], (0.9, 2e9)), ([0.9, 1.2, 1.1], (0.9, 1e9)),
                                              ([1.1, 1.2, 0.9], (0.9, 3e9))])
def test_least_in_either_order(values, expected):
    assert stability.least(np.array([1e9, 2e9, 3e9]), np.array(values), 1e9, 3e9) == pytest.approx(expected)


def test_least_keeps_to_its_band():
    hertz = np.array([1e9, 2e9, 3e9])
    assert stability.least(hertz, np.array([0.5, 1.2, 1.1]), 2e9, 3e9) == pytest.approx((1.1, 3e9))
    with pytest.raises(stability.StabilityError, match="no frequency"):
        stability.least(hertz, np.array([0.5, 1.2, 1.1]), 4e9, 5e9)


@pytest.mark.parametrize("parts", [(-1.0, 0.0, 0.0), (600.0, 0.0, 0.0), (0.0, 1e-12, 0.0), (0.0, 0.0, float("nan"))])
def test_a_bad_damping_fails(parts):
    with pytest.raises(stability.StabilityError):
        stability.Damping(*parts)


def test_snubber_goes_from_out_to_vdd():
    net = pad(50.0)
    damped = stability.Damping(600.0, 0.5e-12).applied(net)
    added = damped.elements[-1]
    assert (added.a, added.b, added.r, added.c) == (wnl.NODES.index("out"), wnl.NODES.index("vddpin"), 600.0, 0.5e-12)


def test_gate_network_takes_the_cascode_gate_off_the_pin():
    nodes = wnl.NODES + ("gate_cascode",)
    pin = nodes.index("vddpin")
    net = wnl.Network(nodes=nodes, elements=(wnl.Element(pin, len(nodes) - 1, r=20.0, name="gate_cascode"),),
                      devices=(), drive=0, rs=50.0, output=nodes.index("p2"))
    damped = stability.Damping(gate_ohm=1e3, gate_f=2e-12).applied(net)
    bias = damped.nodes.index("cascode_bias")
    named = {element.name: element for element in damped.elements}
    assert named["gate_cascode"].a == bias
    assert (named["cascode_bias_r"].a, named["cascode_bias_r"].b, named["cascode_bias_r"].r) == (pin, bias, 1e3)
    assert named["cascode_bias_c"].b == damped.nodes.index("vsspin")


def test_band_figures_are_the_linear_models():
    from towline import design, extract, linear, parasitics, predict
    chosen = design.read(Path(__file__).parents[1] / "design" / "lna900" / "design.toml")
    corner = extract.corner("tt")
    found = parasitics.load()
    _, _, s21_db, nf_db = stability.corner_figures(chosen, corner, found, hertz=np.array([1e9]))
    predictor = predict.Predictor(chosen, corner, wiring=True)
    figures = linear.figures(predictor, predictor.values_at(predictor.design_bias()), channel=linear.LAYOUT_CHANNEL,
                             found=found)
    assert (s21_db, nf_db) == pytest.approx((figures.s21_db, figures.nf_db), abs=1e-9)
