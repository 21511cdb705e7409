import dataclasses
import math
import shutil
import subprocess

import numpy as np
import pytest

from towline import design, extract, linear, linearcheck, predict, wnl

DESIGN = "design/lna900/design.toml"
ROOM_K = 300.15


@pytest.fixture(scope="module")
def chosen():
    return design.read(DESIGN)


@pytest.fixture(scope="module")
def wired(chosen):
    predictor = predict.Predictor(chosen, extract.corner("tt"), wiring=True)
    return predictor, predictor.values_at(predictor.design_bias())


# gate resistance

def test_gate_resistance_of_both_ends_by_hand(chosen):
    # 48.2 ohm/sq at tt: 48.2 * 5 / 0.15 / 12 a finger, 20 fingers in parallel
    assert linear.gate_ohm(chosen.main, extract.corner("tt")) == pytest.approx(48.2 * 5 / 0.15 / 12 / 20, rel=1e-12)


def test_gate_resistance_of_one_end_and_of_the_heads_by_hand(chosen):
    corner = extract.corner("tt")
    one_end = linear.Heads(ends=1, contacts_per_end=math.inf, extension_um=0.0)
    assert linear.gate_ohm(chosen.aux, corner, one_end) == pytest.approx(48.2 * 10 / 0.15 / 3 / 60, rel=1e-12)
    heads = linear.Heads(ends=2, contacts_per_end=1.25, extension_um=0.2)
    finger = 48.2 * 10 / 0.15 / 12 + (48.2 * 0.2 / 0.15 + 145.0 / 1.25) / 2
    assert linear.gate_ohm(chosen.aux, corner, heads) == pytest.approx(finger / 60, rel=1e-12)
    assert linear.gate_ohm(chosen.aux, corner, heads, "extracted") == pytest.approx(
        (finger - 48.2 * 10 / 0.15 / 12 + 48.2 * 10 / 0.15 / 4) / 60, rel=1e-12)


def test_gate_resistance_follows_the_resistor_corner(chosen):
    # ss_cold has high resistors: sw_rp1 of 48.2 + 7.4 ohm/sq
    assert linear.gate_ohm(chosen.main, extract.corner("ss_cold")) == pytest.approx(55.6 * 5 / 0.15 / 12 / 20, rel=1e-9)


def test_drawn_heads_count_both_ends():
    stack = linear.drawn_heads(True, 20, 5.0, 0.15)
    aux = linear.drawn_heads(False, 60, 10.0, 0.15)
    assert stack.ends == aux.ends == 2
    # two licon rows in each stack head, one row along each nfet bar
    assert stack.contacts_per_end == pytest.approx(42 / 40)
    assert aux.contacts_per_end == pytest.approx(75 / 60)
    assert 0.1 < stack.extension_um < 0.5 and 0.1 < aux.extension_um < 0.5


def test_unknown_gate_model_fails(chosen):
    with pytest.raises(linear.LinearError, match="no gate model"):
        linear.gate_ohm(chosen.main, extract.corner("tt"), channel="lumped")


# inputs

def test_values_without_noise_fail(wired):
    predictor, values = wired
    bare = dict(values, aux=dataclasses.replace(values["aux"], noise=None))
    with pytest.raises(linear.LinearError, match="aux hold no drain noise"):
        linear.figures(predictor, bare)


@pytest.mark.parametrize("noise", [-1e-24, math.nan])
def test_garbled_noise_values_fail(wired, noise):
    predictor, values = wired
    with pytest.raises(linear.LinearError, match="negative or not a finite"):
        linear.figures(predictor, dict(values, main=dataclasses.replace(values["main"], noise=noise)))


def test_layout_needs_a_predictor_with_wiring(chosen):
    predictor = predict.Predictor(chosen, extract.corner("tt"))
    values = predictor.values_at(predictor.design_bias())
    with pytest.raises(linear.LinearError, match="wiring=True"):
        linear.figures(predictor, values, layout=True)


def test_values_stay_backwards_compatible():
    found = predict.Values(conductance=np.zeros((3, 3)), capacitance=np.zeros((3, 3)), taylor={}, charge=np.zeros((3, 3)))
    assert found.noise is None


# drain noise extraction

def noise_tables(density):
    bias = {"v(g)": np.array([0.65]), "v(d)": np.array([0.78]), "v(s)": np.array([0.0]), "v(b)": np.array([-0.01])}
    return {"bias0.raw": bias, "noise0.raw": {"onoise_spectrum": density}}


def test_drain_noise_tables_give_the_square_of_the_density():
    found = extract.drain_noise_from_tables(noise_tables(np.array([2e-12])), [0.65], 0.78, -0.01)
    assert found == pytest.approx([4e-24], rel=1e-12)


@pytest.mark.parametrize("density", [np.array([]), np.array([1e-12, 2e-12]), np.array([1e-12 + 1e-13j]),
                                     np.array([math.nan]), np.array([-1e-12])])
def test_garbled_drain_noise_fails(density):
    with pytest.raises(extract.ExtractError):
        extract.drain_noise_from_tables(noise_tables(density), [0.65], 0.78, -0.01)


def test_drain_noise_of_another_bias_fails():
    with pytest.raises(extract.ExtractError, match="bias asks for"):
        extract.drain_noise_from_tables(noise_tables(np.array([2e-12])), [0.70], 0.78, -0.01)


def test_missing_drain_noise_output_fails():
    tables = noise_tables(np.array([2e-12]))
    del tables["noise0.raw"]
    with pytest.raises(extract.ExtractError, match="no noise0.raw"):
        extract.drain_noise_from_tables(tables, [0.65], 0.78, -0.01)


def test_drain_noise_over_gate_voltages_in_one_run(tmp_path):
    corner, finger = extract.corner("tt"), extract.Device(5.0, 0.15)
    swept = extract.drain_noise(corner, finger, [0.60, 0.65, 0.70], 0.78, -0.01, cache=tmp_path)
    single = extract.drain_noise(corner, finger, 0.65, 0.78, -0.01, cache=tmp_path)
    assert isinstance(single, float) and swept[1] == pytest.approx(single, rel=1e-9)
    # more current, more noise
    assert swept[0] < swept[1] < swept[2]
    assert len(list(tmp_path.glob("noise-*.npz"))) == 2


# noise figure by hand

def source_only(rs=50.0):
    return wnl.Network(nodes=("p1",), elements=(wnl.Element(0, wnl.GROUND, r=rs, name="load"),), devices=(),
                       drive=0, rs=rs, output=0)


def test_source_alone_gives_0_db():
    powers, _ = linear.noise_powers(source_only(), {}, 900e6, ROOM_K)
    assert set(powers) == {"source"}
    assert 10 * math.log10(float(sum(powers.values())[0] / powers["source"][0])) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
@pytest.mark.parametrize("kelvin", [290.0, 398.15])
def test_matched_attenuator_gives_its_loss_scaled_by_temperature(loss_db, kelvin):
    # T attenuator in 50 ohm: NF = 1 + (L - 1) T / 290
    k = 10 ** (loss_db / 20)
    series, shunt = 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)
    elements = (wnl.Element(0, 1, r=series, name="in"), wnl.Element(1, wnl.GROUND, r=shunt, name="shunt"),
                wnl.Element(1, 2, r=series, name="out"), wnl.Element(2, wnl.GROUND, r=50.0, name="load"))
    network = wnl.Network(nodes=("p1", "mid", "p2"), elements=elements, devices=(), drive=0, rs=50.0, output=2)
    powers, voltages = linear.noise_powers(network, {}, 900e6, kelvin)
    loss = 10 ** (loss_db / 10)
    assert sum(powers.values()) / powers["source"] == pytest.approx(1 + (loss - 1) * kelvin / 290, rel=1e-9)
    assert 2 * voltages[0, 0] - 1 == pytest.approx(0, abs=1e-12)
    assert abs(2 * voltages[0, 2]) == pytest.approx(1 / k, rel=1e-12)


def test_device_noise_reaches_the_output_by_hand():
    # a drain noise current into a 100 ohm load beside the source: out = i * (50 || 100)
    device = wnl.Device("main", gate=1, drain=0, source=wnl.GROUND, bulk=wnl.GROUND, conductance=np.zeros((3, 3)),
                        capacitance=np.zeros((3, 3)), taylor={})
    network = wnl.Network(nodes=("p1", "gate"), devices=(device,), drive=0, rs=50.0, output=0,
                          elements=(wnl.Element(0, wnl.GROUND, r=100.0, name="load"), wnl.Element(1, wnl.GROUND, r=1.0)))
    powers, _ = linear.noise_powers(network, {"main": 1e-22}, 900e6, ROOM_K)
    assert powers["main"] == pytest.approx(1e-22 * (100 / 3) ** 2, rel=1e-12)


# the network

def test_wiring_of_a_micro_ohm_leaves_the_schematic_figures(chosen, monkeypatch):
    tiny = dataclasses.replace(chosen, bias=dataclasses.replace(chosen.bias, main_wiring_ohm=1e-6, aux_wiring_ohm=1e-6))
    predictor = predict.Predictor(tiny, extract.corner("tt"), wiring=True)
    values = predictor.values_at(predictor.design_bias())
    plain = linear.figures(predictor, values, layout=False)
    monkeypatch.setattr(linear, "gate_resistances", lambda predictor, channel: {role: 1e-6 for role in wnl.ROLES})
    found = linear.figures(predictor, values, layout=True)
    for name in ("s11_db", "s21_db", "nf_db"):
        assert getattr(found, name) == pytest.approx(getattr(plain, name), abs=1e-5)


def test_shares_add_up_and_name_the_layout(wired):
    predictor, values = wired
    found = linear.figures(predictor, values)
    assert sum(found.shares.values()) == pytest.approx(1, abs=1e-12)
    assert {"main", "aux", "cascode", "source", "gate_main", "gate_aux", "sa_wiring", "sb_wiring", "l_g", "r_ga",
            "package"} <= set(found.shares)
    assert "load" not in found.shares


def test_c_ex_wiring_costs_noise(wired):
    predictor, values = wired
    plain, wired_c_ex = linear.figures(predictor, values), linear.figures(predictor, values, c_ex_ohm=8.6)
    assert wired_c_ex.nf_db > plain.nf_db and wired_c_ex.shares["c_ex"] > 0.01
    with pytest.raises(linear.LinearError, match="not a resistance"):
        linear.figures(predictor, values, c_ex_ohm=-1.0)


# second simulation: ngspice's .ac and .noise of the schematic at tt

@pytest.mark.parametrize("sb_open", [False, True])
def test_schematic_against_ngspice(chosen, tmp_path, sb_open):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    model, simulated, _ = linearcheck.compare(chosen, extract.corner("tt"), sb_open=sb_open, folder=tmp_path)

    # The model's DC point carries 0.35 % more main current than ngspice's, worth about 0.01 dB.
    # |S11| is near 0.03 to 0.05, where 0.1 dB is a reflection of 0.0006.
    assert model.s11_db == pytest.approx(simulated.s11_db, abs=0.1)
    assert model.s21_db == pytest.approx(simulated.s21_db, abs=0.02)
    assert model.nf_db == pytest.approx(simulated.nf_db, abs=0.05)

    # The body of the kit's res_xhigh_po is a behavioural resistor, which ngspice gives no noise, so only
    # its two heads (188.2 / (W - 0.056 + 1.41) ohm each) are noisy there.
    for name, part in (("r_ga", chosen.r_ga), ("r_gb", chosen.r_gb)):
        heads = 2 * 188.2 / (part.width_um - 0.056 + 1.41) / (part.value_kohm() * 1e3)
        assert model.shares[name] * heads == pytest.approx(simulated.shares.get(name, 0.0), rel=0.05, abs=1e-7)
    for name, share in simulated.shares.items():
        if share > 0.001 and name not in ("r_ga", "r_gb"):
            assert model.shares[name] == pytest.approx(share, rel=0.03), name


def test_ngspice_resistor_noise_temperature(tmp_path):
    # the noise deck's source: temp=-10.15 is 290 K on this ngspice at every circuit temperature
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    for circuit in (-40, 27, 125):
        deck = (f"resistor noise temperature\nVin in 0 dc 0 ac 1\nR1 in out 50 temp={{instance}}\nR2 out 0 50 noisy=0\n"
                f".temp {circuit}\n.control\nnoise v(out) vin dec 1 900e6 900e6\n"
                "print onoise_spectrum\n.endc\n.end\n")
        for instance, kelvin in (("-10.15", 290.0), ("16.85", 317.0)):
            (tmp_path / "run.sp").write_text(deck.replace("{instance}", instance))
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
            density = float(done.stdout.split("onoise_spectrum = ")[1].split()[0])
            # 4 k T R through the divider of a half
            assert density ** 2 / (linear.BOLTZMANN * 50) == pytest.approx(kelvin, rel=1e-4)


# reading the noise run

def test_unknown_noise_vector_fails():
    with pytest.raises(linearcheck.CheckError, match="board resistor"):
        linearcheck.contributor("onoise_rstray")
    with pytest.raises(linearcheck.CheckError, match="no part of the schematic"):
        linearcheck.contributor("onoise.m.xdut.xcore.xmz1.msky130_fd_pr__nfet_01v8")


def test_extracted_resistor_between_nets_fails(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(".subckt lna RFIN SA SB OUT VDD VSS VBM VBA\nRw1 RFIN__a SA__b 1.0\n.ends lna\n")
    with pytest.raises(linearcheck.CheckError, match="not one known net"):
        linearcheck.extracted_parts(path)


def test_missing_noise_output_fails(chosen, tmp_path):
    bias = predict.Predictor(chosen, extract.corner("tt")).design_bias()
    linearcheck.write_run(tmp_path, chosen, extract.corner("tt"), bias)
    (tmp_path / "run.log").write_text("main_a = 1e-3\naux_a = 1e-3\ns11_db = -20\ns21_db = 10\nonoise_spectrum = 1e-17\n")
    with pytest.raises(linearcheck.CheckError, match="wrote no output"):
        linearcheck.read(tmp_path)
