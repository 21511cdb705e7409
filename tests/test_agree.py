import numpy as np
import pytest

from towline import agree, terms

CASES = "tests/cases/agree"


def sweep(wnl_iip3, volterra_iip3, wnl_ratio=1.0, volterra_ratio=1.0, quantity="vba"):
    count = len(wnl_iip3)
    main = np.ones(count, complex)
    return agree.Sweep("tt", quantity, np.linspace(0.6, 0.7, count), volterra_ratio * main, main,
                       np.array(volterra_iip3, float), wnl_ratio * main, main, np.array(wnl_iip3, float))


# misses

@pytest.mark.parametrize("difference, count", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
def test_miss_just_either_side_of_one_db(difference, count):
    assert sweep([5.0 + difference], [5.0]).misses.size == count


@pytest.mark.parametrize("ratios", [(0.49, 1.0), (1.0, 0.49)])
def test_near_the_null_of_either_model_is_no_miss(ratios):
    found = sweep([3.0], [6.0], wnl_ratio=ratios[0], volterra_ratio=ratios[1])
    assert found.near_null[0] and found.misses.size == 0


def test_just_outside_the_null_is_a_miss():
    assert sweep([3.0], [6.0], wnl_ratio=0.51, volterra_ratio=0.51).misses.size == 1


def test_difference_is_on_the_volterra_main_scale():
    found = agree.Sweep("tt", "vba", np.array([0.6]), np.array([0.2 + 0j]), np.array([2.0 + 0j]), np.array([5.0]),
                        np.array([0.2 + 1j]), np.array([1.0 + 0j]), np.array([5.0]))
    assert found.difference[0] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_reports_the_largest_difference_in_either_order(order):
    wnl = np.array([5.0, 2.0, 4.6])[::order]
    found = sweep(wnl, [5.0, 5.0, 5.0], wnl_ratio=np.array([1.0, 3.0, 1.5])[::order])
    line = agree.summary_lines([found], {"tt": (0.65, True)})[1]
    assert f"{2.0:8.3f}" in line and f"{-3.0:+6.2f}" in line


def test_verdict_of_unlisted_misses():
    problems = agree.verdict([sweep([3.0, 5.0], [5.0, 5.0])], {})
    assert problems == ["tt vba: 1 points differ by more than 1 dB of IIP3, worst -2.00 dB"]


def test_listed_sweep_that_agrees_now_fails():
    problems = agree.verdict([sweep([5.0], [5.0])], {("tt", "vba"): "node X"})
    assert problems == ["listed miss tt vba agrees within 1 dB away from the null now"]


def test_listed_sweep_that_still_misses_passes():
    assert agree.verdict([sweep([3.0], [5.0])], {("tt", "vba"): "node X"}) == []


def test_listed_sweep_that_did_not_run_fails():
    problems = agree.verdict([sweep([5.0], [5.0])], {("ff_hot", "lb"): "node X"})
    assert problems == ["listed miss ff_hot lb is not a sweep of the run"]


@pytest.mark.parametrize("case", ["misses_garbled.toml", "misses_no_reason.toml", "misses_sweep.toml", "no_such_file.toml"])
def test_broken_list_of_misses_fails(case):
    with pytest.raises(agree.AgreeError):
        agree.listed_misses(f"{CASES}/{case}")


def test_committed_list_reads():
    assert all(key[1] in ("vba", "lb") for key in agree.listed_misses())


# term groups

@pytest.mark.parametrize("key, name", [((3, 0, 0), "g3"), ((2, 0, 0), "g2"), ((1, 1, 0), "v_ds"), ((0, 3, 0), "v_ds"),
                                       ((1, 1, 1), "v_bs"), ((0, 0, 2), "v_bs"), (("q", 0, 3), "charge")])
def test_term_groups(key, name):
    assert terms.group(key) == name


@pytest.mark.parametrize("order, expected", [(1, "0.6442"), (-1, "0.6558")])
def test_least_value_in_either_order(order, expected):
    # steps of 25 mV; the parabola in log size moves the least 5.8 mV towards the smaller neighbour
    found = sweep([5.0] * 5, [5.0] * 5)
    assert agree.least_value(found, np.array([4.0, 1.5, 1.0, 3.0, 8.0])[::order]) == expected
    assert agree.least_value(found, np.array([1.0, 2.0, 3.0, 4.0, 5.0])[::order]) == "edge"
