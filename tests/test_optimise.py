import dataclasses
import math
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from towline import benchrun, currents, design, extract, optimise, spec

CASES = Path("tests/cases/optimise")
TABLE = optimise.rows()


def figures(**rows):
    """Figures of every row at one corner, each just meeting its required margin unless given."""
    found = {}
    for name, row in TABLE.items():
        edge = row.limit + row.margin if row.sense == "min" else row.limit - row.margin
        found[name] = {"tt": rows.get(name, edge)}
    return found


# rows of the lock

def test_rows_come_from_the_lock():
    assert (TABLE["s11"].limit, TABLE["s11"].sense) == (-10, "max")
    assert (TABLE["iip3_gain"].limit, TABLE["iip3_gain"].corners) == (10, ("tt",))
    assert TABLE["idd"].margin == 0.3


def test_a_limits_file_without_a_row_fails():
    with pytest.raises(optimise.OptimiseError, match="no row s21"):
        optimise.rows(CASES / "limits_no_nf.toml")


# margins

def test_every_row_at_its_margin_scores_zero():
    assert optimise.margins(figures(), TABLE) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("name, past", [("s11", -10.99), ("s21", 8.99), ("nf", 3.01), ("idd", 5.71), ("iip3", 6.99),
                                        ("iip3_gain", 12.99), ("iip3_mismatch", 6.99), ("stability", 0.999),
                                        ("main_density", 1.19)])
def test_a_row_just_past_its_margin_scores_below_zero(name, past):
    assert optimise.margins(figures(**{name: past}), TABLE) < 0
    assert optimise.Evaluation(None, figures(**{name: past})).binding(TABLE, 1)[0][1] == name


def test_margins_are_in_units_of_each_required_margin():
    # NF 1 dB past its margin and IIP3 2 dB past its margin weigh the same
    assert optimise.margins(figures(nf=4.0), TABLE) == pytest.approx(-1)
    assert optimise.margins(figures(iip3=5.0), TABLE) == pytest.approx(-1)


@pytest.mark.parametrize("order", [1, -1])
def test_the_binding_row_is_the_least_margin_in_either_order(order):
    pairs = [("nf", 3.6), ("s21", 8.5)][::order]
    binding = optimise.Evaluation(None, figures(**dict(pairs))).binding(TABLE, 2)
    assert [entry[1] for entry in binding] == ["nf", "s21"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_sweep_keeps_the_aux_current_of_the_largest_smallest_margin(monkeypatch, order):
    search = optimise.Search.__new__(optimise.Search)
    search.spec, search.rows = spec.read("specs/lna900.toml"), TABLE
    currents = np.array([0.4, 0.6, 0.8])[::order]
    gains = np.array([11.0, 14.0, 12.5])[::order]

    def sweep(chosen, swept):
        found = {name: {"tt": np.full(len(swept), value["tt"])} for name, value in figures(iip3_gain=20.0).items()}
        found["iip3_gain"]["tt"] = gains[:len(swept)]
        return found

    monkeypatch.setattr(search, "sweep", sweep, raising=False)
    candidate = optimise.Candidate(20, 1, 4.2, 4, 9.3, 3.9, 20.0, 1.5, 60, 1, 0.9, 1.5, 8)
    best, found = search._best(candidate, currents)
    assert best == 0.6 and found["iip3_gain"]["tt"] == 14.0


class Slow(optimise.Search):
    """Evaluations that finish out of order, and one that fails."""

    def __init__(self):
        pass

    def evaluate(self, candidate):
        time.sleep(0.05 * (candidate.main_fingers % 3))
        problem = "" if candidate.main_fingers % 4 else "no bias"
        return optimise.Evaluation(candidate, {"s21": {"tt": float(candidate.main_fingers)}}, problem)


def test_forked_evaluations_keep_the_order_of_their_candidates():
    candidates = [optimise.Candidate(fingers, 1, 4.2, 4, 9.3, 3.9, 20.0, 1.5, 60, 1, 0.9, 1.5, 8)
                  for fingers in (23, 21, 22, 20, 24)]
    search = Slow()
    try:
        forked = search.evaluate_all(candidates, jobs=3)
        again = search.evaluate_all(candidates[::-1], jobs=3)
    finally:
        search.close()
    assert forked == Slow().evaluate_all(candidates, jobs=1)
    assert [one.candidate.main_fingers for one in forked] == [23, 21, 22, 20, 24]
    assert [one.problem for one in forked] == ["", "", "", "no bias", "no bias"]
    assert again == forked[::-1]


def test_a_failed_candidate_scores_below_every_real_one():
    assert optimise.Evaluation(None, {}, "no bias").margin(TABLE) == optimise.FAILED


# mismatch of M_B

def test_threshold_sigma_against_a_hand_calculation():
    # 3.356 mV um over sqrt(W L), times the geometric factor of the kit's delvto, for 10/0.15 um
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 10 + 0.965) * (0.001 * 56 / 1.5 + 0.999)
    finger = 3.356e-3 / math.sqrt(1.5) * factor
    device = design.Transistor(60, 10.0, 0.15)
    assert optimise.threshold_sigma_v(device) == pytest.approx(finger / math.sqrt(60), rel=1e-9)
    assert optimise.shift_sigma_v(device) == pytest.approx(finger * math.sqrt(1 + 1 / 60), rel=1e-9)


# infeasible input

@pytest.mark.parametrize("budget, limit", [(5.5, 5.5), (6.5, 6.0), (5.99, 5.99), (6.01, 6.0)])
def test_the_idd_row_takes_the_lower_of_the_budget_and_the_limit(budget, limit):
    chosen = dataclasses.replace(spec.read("specs/lna900.toml"), current_budget_ma=budget)
    rows = optimise.within_budget(TABLE, chosen)
    assert TABLE["idd"].limit == 6.0
    assert rows["idd"].limit == limit
    assert {name: row for name, row in rows.items() if name != "idd"} == {name: row for name, row in TABLE.items() if name != "idd"}


def test_a_one_milliamp_budget_is_infeasible_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "design.toml"
    assert optimise.main([str(CASES / "budget_1ma.toml"), "--out", str(out)]) == 1
    assert "infeasible" in capsys.readouterr().err
    assert not out.exists()


def test_the_least_current_of_the_search():
    chosen = spec.read("specs/lna900.toml")
    low = optimise.bounds(chosen)
    expected = 2.5 + 0.2 + 2.5 / 40 + 0.2 / 66 + 0.1
    assert (low["main_ma"][0], low["aux_ma"][0]) == (2.5, 0.2)
    assert optimise.least_current(chosen) == pytest.approx(expected)


# candidates

def test_a_candidate_is_rounded_to_its_grids():
    found = optimise.Candidate(20, 1, 4.2049, 4, 9.33, 3.87, 20.04, 1.52, 60, 1, 0.9013, 1.51, 8).rounded()
    assert (found.main_ma, found.l_g_nh, found.c_out_pf, found.aux_ma, found.l_b_nh) == (4.2, 9.3, 1.5, 0.9, 1.5)


def test_a_candidate_over_the_largest_inductance_is_refused():
    chosen = spec.read("specs/lna900.toml")
    with pytest.raises(design.DesignError, match="L_G \\+ L_A"):
        optimise.design_of(chosen, optimise.Candidate(20, 1, 4.2, 4, 30.0, 10.5, 20.0, 1.5, 60, 1, 0.9, 1.5, 8))


# corner currents

def test_a_garbled_op_log_fails(tmp_path):
    shutil.copy(CASES / "op_garbled.log", tmp_path / "run.log")
    from towline import runlog
    with pytest.raises(runlog.LogError, match="main_ma"):
        runlog.logged(tmp_path / "run.log", currents.NAMES)


def test_lna_bias_is_not_built_yet():
    with pytest.raises(currents.CurrentsError, match="not built"):
        currents.at_corners(design.read("design/lna900/design.toml"), [], source="lna_bias")


def test_a_deck_without_the_stand_in_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include design.spice\n.end\n")
    with pytest.raises(benchrun.BenchError, match="standin"):
        benchrun.deck_text(deck)


def test_the_schematic_runs_the_tones_at_its_own_step():
    tones = Path("benches/tones.spice").read_text().splitlines()
    assert [line for line in tones if line.startswith(".param tstep=")] == [".param tstep=4p start=100n window={twindow}"]
    for deck in ("benches/twotone.sp", "benches/cancel.sp"):
        lines = benchrun.deck_text(deck).splitlines()
        assert lines[lines.index(benchrun.TONES) + 1] == ".param tstep=0.625p"
    assert ".param tstep=0.625p" not in benchrun.deck_text("benches/sp.sp").splitlines()


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_on_the_least_margin_goes_to_the_next_least(order):
    # stability binds at both points alike; the second point has the better iip3_gain
    found = figures(stability=0.95)
    found["stability"]["tt"] = np.array([0.95, 0.95])
    found["iip3_gain"]["tt"] = np.array([11.0, 12.0])[::order]
    for name in found:
        if name not in ("stability", "iip3_gain"):
            found[name]["tt"] = np.full(2, found[name]["tt"])
    assert optimise.leximin(found, TABLE) == (1 if order == 1 else 0)


# the committed design

def test_the_optimiser_reproduces_the_design_file(tmp_path):
    out = tmp_path / "design.toml"
    # its own op folder, since CI runs make's search beside the tests
    assert optimise.main(["specs/lna900.toml", "--out", str(out), "--folder", str(tmp_path / "op")]) == 0
    assert out.read_text() == Path("design/lna900/design.toml").read_text()


def test_confirm_predicts_at_the_simulated_currents():
    from towline import confirm
    chosen = design.read("tests/cases/design_first_point.toml")
    found = confirm.predicted(chosen, extract.corner("tt"), {"main_ma": 4.2, "aux_ma": 1.4})
    # the layout's gate and pin wiring add noise and take gain
    assert found["layout"]["nf_db"] > found["schematic"]["nf_db"]
    assert found["layout"]["s21_db"] < found["schematic"]["s21_db"]
