import numpy as np
import pytest

from towline import agree, lumped

CASES = "tests/cases/agree"


def sweep(differences, other=None, quantity="vba", wnl_main=1.0):
    """A sweep whose 915 MHz product differs by differences (on the WNL main scale), the 885 one by other."""
    differences = np.asarray(differences, float)
    other = np.zeros_like(differences) if other is None else np.asarray(other, float)
    count = differences.size
    main = np.full((2, count), wnl_main, complex)
    volterra_total = np.full((2, count), 0.5, complex)
    wnl_total = volterra_total + np.stack([differences, 1j * other]) * wnl_main
    iip3 = np.full((2, count), 5.0)
    return agree.Sweep("tt", quantity, np.linspace(0.6, 0.7, count), volterra_total, main, iip3, wnl_total, main, iip3)


# the limit

@pytest.mark.parametrize("difference, count", [(0.0249, 0), (0.0251, 1), (-0.0249, 0), (-0.0251, 1)])
def test_miss_just_either_side_of_the_limit(difference, count):
    assert sweep([difference]).misses.size == count


@pytest.mark.parametrize("order", [1, -1])
def test_larger_product_decides_in_either_order(order):
    first, second = np.array([0.01, 0.03])[::order]
    found = sweep([first], [second])
    assert found.difference[0] == pytest.approx(0.03) and found.misses.size == 1


def test_difference_is_on_the_wnl_main_scale():
    assert sweep([0.5], wnl_main=2.0).difference[0] == pytest.approx(0.5)
    found = agree.Sweep("tt", "vba", np.array([0.6]), np.array([[0.2], [0.2]], complex), np.array([[9.0], [9.0]], complex),
                        np.full((2, 1), 5.0), np.array([[0.2 + 1j], [0.2]]), np.array([[2.0], [2.0]], complex),
                        np.full((2, 1), 5.0))
    assert found.difference[0] == pytest.approx(0.5)


def test_not_a_number_is_a_miss():
    assert sweep([float("nan")]).misses.size == 1


@pytest.mark.parametrize("order", [1, -1])
def test_summary_reports_the_largest_difference_in_either_order(order):
    found = sweep(np.array([0.01, 0.2, 0.05])[::order])
    line = agree.summary_lines([found], {"tt": (0.65, True)})[1]
    assert f"{0.2:8.4f}" in line and f"{'0.6500 V' if order == 1 else '0.6500 V':>10}" in line


# verdict

def test_verdict_of_unlisted_misses():
    problems = agree.verdict([sweep([0.03, 0.01])], {})
    assert problems == ["tt vba: 1 points differ by more than 0.025 of the main path's IM3, worst 0.030000"]


def test_listed_sweep_that_agrees_now_fails():
    problems = agree.verdict([sweep([0.0249])], {("tt", "vba"): ("charges", 0.04)})
    assert problems == ["listed miss tt vba agrees within 0.025 now (worst 0.0249)"]


@pytest.mark.parametrize("worst, fails", [(0.0399, False), (0.0401, True)])
def test_listed_sweep_against_its_recorded_worst(worst, fails):
    problems = agree.verdict([sweep([0.03, worst])], {("tt", "vba"): ("charges", 0.04)})
    assert bool(problems) is fails
    if fails:
        assert problems == ["tt vba: worst difference 0.0401 is over the recorded 0.04"]


def test_listed_sweep_that_did_not_run_fails():
    problems = agree.verdict([sweep([0.0])], {("ff_hot", "lb"): ("charges", 0.04)})
    assert problems == ["listed miss ff_hot lb is not a sweep of the run"]


@pytest.mark.parametrize("case", ["misses_garbled.toml", "misses_no_reason.toml", "misses_sweep.toml", "misses_no_worst.toml",
                                  "misses_worst_string.toml", "misses_worst_within.toml", "no_such_file.toml"])
def test_broken_list_of_misses_fails(case):
    with pytest.raises(agree.AgreeError):
        agree.listed_misses(f"{CASES}/{case}")


def test_committed_list_reads():
    found = agree.listed_misses()
    assert all(key[1] in ("vba", "lb") and worst > agree.LIMIT for key, (_, worst) in found.items())


# term groups

@pytest.mark.parametrize("key, name", [((3, 0, 0), "g3"), ((2, 0, 0), "g2"), ((1, 1, 0), "v_ds"), ((0, 3, 0), "v_ds"),
                                       ((1, 1, 1), "v_bs"), ((0, 0, 2), "v_bs"), (("q", 0, 3), "charge")])
def test_term_groups(key, name):
    assert lumped.term_group(key) == name


@pytest.mark.parametrize("order, expected", [(1, "0.6442"), (-1, "0.6558")])
def test_least_value_in_either_order(order, expected):
    # steps of 25 mV; the parabola in log size moves the least 5.8 mV towards the smaller neighbour
    found = sweep([0.0] * 5)
    assert agree.least_value(found, np.array([4.0, 1.5, 1.0, 3.0, 8.0])[::order]) == expected
    assert agree.least_value(found, np.array([1.0, 2.0, 3.0, 4.0, 5.0])[::order]) == "edge"
