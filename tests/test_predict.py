import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from towline import compare, design, extract, predict, spec, volterra

# hand values are of the first point
DESIGN = "tests/cases/design_first_point.toml"


@pytest.fixture(scope="module")
def predictor():
    return predict.Predictor(design.read(DESIGN), extract.corner("tt"))


# least point of a sweep

def test_least_recovers_a_log_parabola():
    voltages = np.arange(0.50, 0.70, 0.005)
    sizes = np.exp(40 * (voltages - 0.6123) ** 2)
    assert predict.least(voltages, sizes) == pytest.approx(0.6123, abs=1e-9)


def test_least_in_both_orders():
    voltages = np.arange(0.50, 0.70, 0.01)
    sizes = np.abs(voltages - 0.563) + 1e-3
    rising = predict.least(voltages, sizes)
    falling = predict.least(voltages[::-1], sizes[::-1])
    assert rising == pytest.approx(falling, abs=1e-12)
    assert abs(rising - 0.563) < 0.01


@pytest.mark.parametrize("sizes", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_least_at_an_edge_fails(sizes):
    with pytest.raises(predict.PredictError, match="edge"):
        predict.least([0.5, 0.6, 0.7], sizes)


@pytest.mark.parametrize("sizes", [[2.0, math.nan, 3.0], [2.0, 0.0, 3.0], [2.0, 1.0]])
def test_least_of_a_broken_sweep_fails(sizes):
    with pytest.raises(predict.PredictError):
        predict.least([0.5, 0.6, 0.7], sizes)


# circuit values

def test_board_values_by_hand(predictor):
    omega = 2 * math.pi * 900e6
    values = predictor.values
    assert values["rla"] == pytest.approx(omega * 3.9e-9 / 30)
    assert values["rlb"] == pytest.approx(omega * 1.5e-9 / 30)
    assert values["rlg"] == pytest.approx(omega * 9.3e-9 / 30)
    assert values["cblock"] == pytest.approx(100e-12)
    # four 18.6 um squares of about 2 fF/um2
    assert values["cex"] == pytest.approx(4 * 2e-15 * 18.6 ** 2, rel=0.05)


def test_wiring_adds_the_pin_resistance():
    chosen = design.read(DESIGN)
    bare = predict.Predictor(chosen, extract.corner("tt"))
    wired = predict.Predictor(chosen, extract.corner("tt"), wiring=True)
    assert wired.values["rla"] - bare.values["rla"] == pytest.approx(chosen.bias.main_wiring_ohm)
    assert wired.values["rlb"] - bare.values["rlb"] == pytest.approx(chosen.bias.aux_wiring_ohm)


def test_design_bias_gives_the_design_currents(predictor):
    bias = predictor.design_bias()
    assert bias.main_a == pytest.approx(4.2e-3, rel=1e-4)
    assert bias.aux_a == pytest.approx(1.4e-3, rel=1e-4)


# operating point against ngspice

def test_operating_point_against_ngspice(predictor, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    bias = predictor.bias(0.90, 0.66)
    point = compare.Point("op", bias.vbm, bias.vba, False)
    compare.write_run(tmp_path, predictor.corner, point, -50.0, predictor.design)
    deck = (tmp_path / "run.sp").read_text()
    # op only
    deck = deck[:deck.index("\nac lin")] + "\n.endc\n.end\n"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(main_a|aux_a|vx) = (\S+)", done.stdout)}
    assert set(found) == {"main_a", "aux_a", "vx"}, done.stdout[-2000:]
    assert bias.main_a == pytest.approx(found["main_a"], rel=5e-3)
    assert bias.aux_a == pytest.approx(found["aux_a"], rel=5e-3)
    assert bias.vx == pytest.approx(found["vx"], abs=2e-3)


def test_open_sb_carries_no_aux_current(predictor):
    bias = predictor.bias(0.90, 0.66, sb_open=True)
    assert bias.aux_a == 0
    circuit = predictor.circuit(bias)
    assert circuit.sb_open and circuit.aux.g3 == 0


def test_sweep_holds_close_to_the_exact_circuit(predictor):
    # the sweep holds the aux V_DS and the main bias, and interpolates the aux capacitances
    bias = predictor.design_bias()
    vbas = [bias.vba - 0.05, bias.vba, bias.vba + 0.05]
    for vba, swept in zip(vbas, predictor.sweep(bias.vbm, vbas)):
        exact = predictor.circuit(predictor.bias(bias.vbm, vba))
        ratio = volterra.h3(swept, *predictor.tones) / volterra.h3(exact, *predictor.tones)
        assert abs(20 * math.log10(abs(ratio))) < 0.5
        assert abs(math.degrees(np.angle(ratio))) < 3


@pytest.mark.parametrize("order", [1, -1])
def test_null_sizes_take_the_larger_product_in_both_orders(monkeypatch, order):
    upper, lower = (np.array([1.0, 3.0]), np.array([2.0, 1.0]))[::order]
    monkeypatch.setattr(volterra, "h3", lambda circuits, f1, f2: upper if f1 < f2 else lower)
    monkeypatch.setattr(volterra, "h1", lambda circuits, f: np.ones(2))
    both = predict.products(spec.read("specs/lna900.toml"))
    assert predict.larger_product(None, both).tolist() == [2.0, 3.0]
