import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from towline import design, linear, optimise, predict, trade, volterra

STUDY = "design/studies/cc8.toml"


def point(gain, nf):
    return trade.Point(c_ex_units=4, c_ex_pf=2.81, input_q=0.6, l_g_nh=9.3, l_a_nh=3.9, aux_ma=0.9, l_b_nh=1.5,
                       c_c_units=8, s11_db=-20.0, s21_db=10.0, nf_db=nf, iip3_dbm=10.0, gain_db=gain, gain_3sigma_db=gain)


# input Q

def test_input_q_against_a_hand_calculation():
    # 1 / (2 pi 900 MHz (0.12 + 1.40625) pF (50 + 50.218) ohm)
    found = trade.input_q(0.12e-12, 1.40625e-12, 50.218 - 0.185j, 50.0, 900e6)
    assert found == pytest.approx(1 / (5.654867e9 * 1.52625e-12 * 100.218), rel=1e-5)
    assert found == pytest.approx(1.1561, abs=1e-4)


def test_a_matched_input_q_uses_twice_the_source():
    assert trade.input_q(0.0, 1e-12, 50.0, 50.0, 1e9) == pytest.approx(1 / (2 * math.pi * 1e9 * 1e-12 * 100))


def test_impedance_from_s11_against_a_hand_calculation():
    assert trade.impedance_of(0.0, 50.0) == pytest.approx(50.0)
    assert trade.impedance_of(1 / 3, 50.0) == pytest.approx(100.0)
    assert trade.impedance_of(-1 / 3, 50.0) == pytest.approx(25.0)


@pytest.mark.parametrize("z_in", [-50.0, -50.001])
def test_an_input_loop_without_positive_resistance_fails(z_in):
    with pytest.raises(trade.TradeError, match="series R"):
        trade.input_q(0.1e-12, 1e-12, z_in, 50.0, 900e6)


def test_an_input_loop_just_inside_positive_resistance_gives_a_q():
    assert trade.input_q(0.1e-12, 1e-12, -49.999, 50.0, 900e6) > 0


# the best point

@pytest.mark.parametrize("order", [1, -1])
def test_the_best_point_is_the_largest_gain_in_either_order(order):
    low, high = point(9.0, 2.0), point(9.5, 3.0)
    assert trade.best([low, high][::order]) == high


@pytest.mark.parametrize("order", [1, -1])
def test_between_equal_gains_the_lower_nf_wins_in_either_order(order):
    quiet, noisy = point(9.0, 2.0), point(9.0, 2.1)
    assert trade.best([quiet, noisy][::order]) == quiet


def test_no_point_to_pick_fails():
    with pytest.raises(trade.TradeError, match="no point"):
        trade.best([])


class FakeSearch:
    """Figures at two aux currents, S11 just inside and just past the row's limit less its margin."""
    rows = {"s11": optimise.Row("s11", -10.0, "max", ("tt",), 1.0)}

    def __init__(self, s11):
        self.s11 = np.array(s11)

    def sweep(self, chosen, currents):
        flat = lambda value: {"tt": np.full(len(currents), value)}
        return {"s11": {"tt": self.s11}, "s21": flat(10.0), "nf": flat(3.0), "iip3": flat(12.0), "iip3_gain": flat(8.0),
                "iip3_mismatch": {"tt_vth_plus_3sigma": flat(9.0)["tt"], "tt_vth_minus_3sigma": flat(10.0)["tt"]}}


@pytest.mark.parametrize("s11, kept", [((-11.0, -10.999), [0.6]), ((-10.999, -11.0), [0.9])])
def test_a_point_just_past_the_s11_margin_is_left_out_in_either_order(s11, kept):
    chosen = design.read(STUDY)
    found = trade.points_of(FakeSearch(s11), chosen, 0.6, [0.6, 0.9], 1.5, 8)
    assert [found_point.aux_ma for found_point in found] == kept
    assert found[0].gain_db == pytest.approx(8.0)
    assert found[0].gain_3sigma_db == pytest.approx(9.0 - (12.0 - 8.0))


# inputs

@pytest.mark.parametrize("path, words", [("tests/cases/no_such_design.toml", "no_such_design"),
                                         ("tests/cases/design_garbled.toml", "not valid TOML")])
def test_a_missing_or_garbled_design_fails_and_writes_nothing(tmp_path, capsys, path, words):
    out = tmp_path / "trade.svg"
    assert trade.main([path, "--out", str(out)]) == 1
    assert words in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_extracted_check_needs_all_three_flags(tmp_path):
    with pytest.raises(SystemExit):
        trade.main([STUDY, "--out", str(tmp_path / "trade.svg"), "--extracted", "8.1"])


def test_the_generator_of_a_written_design_is_read(tmp_path):
    text = Path(STUDY).read_text().splitlines()
    written = tmp_path / "design.toml"
    written.write_text("\n".join(["# Design point of specs/lna900.toml, written by python -m towline.optimise "
                                  "specs/lna900.toml; do not edit."] + text[3:]))
    assert trade.read(written)[1] == "python -m towline.optimise specs/lna900.toml"
    assert trade.read(STUDY)[1] == ""


# a short run on the project's extraction cache, which fits the three tt tables when they are missing

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    patch = pytest.MonkeyPatch()
    patch.setattr(trade, "L_A_FACTORS", (1.0,))
    patch.setattr(trade, "C_C_UNITS", (4, 8))
    patch.setattr(trade, "L_B_STEP_NH", 1.0)
    patch.setattr(trade, "REFINE_SPAN_NH", 0.1)
    out = tmp_path_factory.mktemp("trade") / "trade.svg"
    status = trade.main([STUDY, "--out", str(out), "--c-ex", "4", "--aux", "0.6,0.9"])
    patch.undo()
    return status, out


def test_a_short_run_writes_the_plot_and_the_table(short_run):
    status, out = short_run
    assert status == 0
    svg = out.read_text()
    assert "python -m towline.trade design/studies/cc8.toml" in svg
    lines = out.with_suffix(".csv").read_text().splitlines()
    assert lines[0].startswith(f"# Generated by python -m towline.trade {STUDY} --out ")
    assert lines[1].startswith(f"# held from {STUDY} (no generator named): M_A and M_C 20 x 5 um at 4.2 mA, M_B 60 x 10 um")
    assert lines[2].split(",") == list(trade.FIELDS)
    rows = [dict(zip(trade.FIELDS, line.split(","))) for line in lines[3:]]
    assert [float(row["aux_ma"]) for row in rows] == [0.6, 0.9]
    assert all(row["c_ex_units"] == "4" and row["c_c_units"] in ("4", "8") for row in rows)


def test_the_input_q_of_the_short_run_against_a_hand_calculation(short_run):
    # C_EX of 4 units alone against twice the source: 1 / (2 pi 900 MHz 2.8125 pF 100 ohm) = 0.629;
    # the model adds M_A's C_GS and the loop's own R, a few per cent
    lines = short_run[1].with_suffix(".csv").read_text().splitlines()
    found = float(dict(zip(trade.FIELDS, lines[3].split(",")))["input_q"])
    assert found == pytest.approx(1 / (2 * math.pi * 900e6 * 2.8125e-12 * 100), rel=0.08)


def test_the_design_point_against_the_predictors():
    chosen, _ = trade.read(STUDY)
    search = trade.typical_search(chosen)
    own = trade.points_of(search, chosen, 0.6, [chosen.bias.aux_ma], chosen.board.l_b_nh, chosen.c_c.units,
                          unmatched=True)[0]

    # the predictors at the design currents, as the optimiser confirms its chosen point
    predictor = predict.Predictor(chosen, search.corners[0], wiring=True)
    bias = predictor.design_bias()
    values = predictor.values_at(bias)
    lower = lambda circuit: float(min(volterra.both_iip3_dbm(circuit, *predictor.tones)))
    removed = dataclasses.replace(bias, sb_open=True, aux_a=0.0)
    gain = lower(predictor.circuits(values)) - lower(predictor.circuits(predictor.values_at(removed), sb_open=True))
    assert own.nf_db == pytest.approx(linear.figures(predictor, values, layout=True, **optimise.LAYOUT).nf_db, abs=0.2)
    assert own.gain_db == pytest.approx(gain, abs=1.5)

    # the match's own S11 is the sweep's
    assert trade.reflected_db(search, chosen) == pytest.approx(own.s11_db, abs=0.01)
