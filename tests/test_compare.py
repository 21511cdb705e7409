import dataclasses

import pytest

from towline import compare, twotone

CASES = "tests/cases/compare"


# comparison verdicts

def reading(difference, decided=True, wnl_difference=0.0):
    level = twotone.Level(-50, -30.0, -110.0, -111.0, -140.0 if decided else -85.0, 1, 1e-4, 0.0)
    return compare.Reading("below", -50, level, -30.0, -110.0 + difference, 4e-3, 1e-3, 4e-3, 1e-3,
                           wnl_im3_dbm=-110.0 + wnl_difference)


@pytest.mark.parametrize("difference, miss", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_miss_just_either_side_of_three_db(difference, miss):
    assert reading(difference).miss is miss


def test_undecided_reading_is_a_miss():
    assert reading(0.0, decided=False).miss


@pytest.mark.parametrize("difference, miss", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_wnl_miss_just_either_side_of_three_db(difference, miss):
    found = reading(0.0, wnl_difference=difference)
    assert found.wnl_miss is miss and not found.miss


def test_missing_wnl_figure_is_a_miss():
    assert dataclasses.replace(reading(0.0), wnl_im3_dbm=float("nan")).wnl_miss


def test_missing_transimpedance_fails(tmp_path):
    (tmp_path / "run.log").write_text("main_a = 4e-3\naux_a = 1e-3\nvx = 0.78\nzt885 = 100\nzt905 = 100\n")
    with pytest.raises(Exception, match="zt915"):
        compare.read(tmp_path, -50.0, 50.0)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text("main_a = 4e-3\naux_a = 1e-3\nvx = 0.78\nzt885 = 100\nzt905 = 100\nzt915 = 100\n")
    with pytest.raises(twotone.TwoToneError, match="wrote no output"):
        compare.read(tmp_path, -50.0, 50.0)


def point_readings(name, differences, decided=True, wnl_differences=None):
    wnl_differences = wnl_differences or [0.0] * len(differences)
    return [dataclasses.replace(reading(difference, decided, other), point=name)
            for difference, other in zip(differences, wnl_differences)]


def test_unlisted_miss_fails():
    problems = compare.verdict(point_readings("below", [0.5, 3.5, 1.0]), {})
    assert len(problems) == 1 and "the prediction fails: volterra at below" in problems[0]


@pytest.mark.parametrize("differences", [[0.5, 3.5], [3.5, 0.5]])
def test_unlisted_miss_of_either_model_fails(differences):
    problems = compare.verdict(point_readings("below", [differences[0]], wnl_differences=[differences[1]]), {})
    failing = "volterra" if differences[0] > 3 else "wnl"
    assert problems == [f"the prediction fails: {failing} at below, -50 dBm misses by +3.50 dB"]


def test_listed_miss_that_still_misses_passes():
    readings = point_readings("above", [-5.0, -4.7, 1.0]) + point_readings("below", [0.5, 1.0, 2.0])
    assert compare.verdict(readings, {("volterra", "above"): "node X"}) == []


def test_listed_miss_of_one_model_leaves_the_other_checked():
    readings = point_readings("above", [-5.0, -4.7, 1.0], wnl_differences=[0.0, 4.0, 0.0])
    problems = compare.verdict(readings, {("volterra", "above"): "node X"})
    assert problems == ["the prediction fails: wnl at above, -50 dBm misses by +4.00 dB"]


def test_listed_miss_that_agrees_now_fails():
    problems = compare.verdict(point_readings("above", [0.5, 1.0, 2.0]), {("volterra", "above"): "node X"})
    assert problems == ["listed miss above of volterra is within 3 dB at every level now"]


def test_listed_miss_of_an_unknown_point_fails():
    problems = compare.verdict(point_readings("below", [0.5]), {("wnl", "sideways"): "no such point"})
    assert problems == ["listed miss sideways of wnl is not a point of the comparison"]


def test_undecided_reading_fails_the_check():
    problems = compare.verdict(point_readings("removed", [0.0], decided=False), {})
    assert problems and "not decided" in problems[0]


@pytest.mark.parametrize("case", ["misses_garbled.toml", "misses_no_reason.toml", "misses_unknown_key.toml", "no_such_file.toml",
                                  "misses_no_model.toml", "misses_unknown_model.toml"])
def test_broken_list_of_misses_fails(case):
    with pytest.raises(compare.CompareError):
        compare.listed_misses(f"{CASES}/{case}")


def test_committed_list_reads():
    assert ("volterra", "above") in compare.listed_misses()


def test_least_of_a_sweep_reads_both_columns():
    points = [compare.Point(name, 0.9, vba, False) for name, vba in (("a", 0.60), ("b", 0.61), ("c", 0.62))]
    readings = []
    for name, simulated, predicted in (("a", -140.0, -150.0), ("b", -150.0, -145.0), ("c", -140.0, -140.0)):
        level = twotone.Level(-50, -30.0, simulated, simulated, -200.0, 1, 1e-6, 0.0)
        readings.append(compare.Reading(name, -50, level, -30.0, predicted, 4e-3, 1e-3, 4e-3, 1e-3))
    lines = compare.least_lines(points, readings).splitlines()
    assert lines[0] == "least IM3, simulated: 0.6100 V"
    assert lines[1].startswith("least IM3, predicted: the least |H3| lies at the edge")
