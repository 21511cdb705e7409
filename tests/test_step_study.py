import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import step_study  # noqa: E402
from towline import benchrun  # noqa: E402


def readings(values, ladder=(4.0, 2.0), level=-60):
    """{(step, level): {product: (dBc, decided)}} from {step: (915 dBc, 885 dBc)}."""
    return {(step, level): {name: (value, True) for name, value in zip(step_study.PRODUCTS, values[step])}
            for step in ladder}


def test_a_halving_just_under_the_limit_settles_and_just_over_does_not():
    under = step_study.halvings("x", readings({4.0: (-130.0, -131.0), 2.0: (-130.199, -131.0)}), (4.0, 2.0), (-60,))
    over = step_study.halvings("x", readings({4.0: (-130.0, -131.0), 2.0: (-130.201, -131.0)}), (4.0, 2.0), (-60,))
    assert under[0].settled
    assert not over[0].settled


@pytest.mark.parametrize("first, second", [(0.05, 0.3), (0.3, 0.05)])
def test_the_larger_move_of_the_two_products_decides(first, second):
    rows = step_study.halvings("x", readings({4.0: (-130.0, -131.0), 2.0: (-130.0 + first, -131.0 + second)}),
                               (4.0, 2.0), (-60,))
    assert not rows[0].settled


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_settled_step_is_chosen(order):
    rows = [step_study.Halving("x", -60, 2.5, {"915 MHz": 0.1}), step_study.Halving("x", -60, 1.25, {"915 MHz": 0.05}),
            step_study.Halving("x", -60, 5.0, {"915 MHz": 0.5})][::order]
    assert step_study.chosen_step(rows, -60) == 2.5
    assert step_study.chosen_step(rows, -50) is None


def test_a_reading_not_decided_is_not_held_and_none_decided_does_not_settle():
    values = readings({4.0: (-130.0, -131.0), 2.0: (-130.1, -135.0)})
    values[2.0, -60]["885 MHz"] = (-135.0, False)
    rows = step_study.halvings("x", values, (4.0, 2.0), (-60,))
    assert rows[0].moves["885 MHz"] is None and rows[0].settled
    values[2.0, -60]["915 MHz"] = (-130.1, False)
    assert not step_study.halvings("x", values, (4.0, 2.0), (-60,))[0].settled


def test_a_ladder_that_does_not_halve_is_refused():
    with pytest.raises(step_study.StudyError, match="not half"):
        step_study.halvings("x", readings({5.0: (-130.0, -131.0), 2.0: (-130.0, -131.0)}, (5.0, 2.0)), (5.0, 2.0), (-60,))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(Exception, match="no such log"):
        step_study.reading(tmp_path)


def test_the_schematic_deck_takes_the_studied_step():
    lines = benchrun.deck_text("benches/twotone.sp", step_ps=0.625).splitlines()
    assert lines[lines.index(benchrun.TONES) + 1] == ".param tstep=0.625p"
