import dataclasses
import math
import os
import stat
import sys

import pytest

from towline import compare, extract, predict, spec, twotone

CASES = "tests/cases/compare"
UPPER, LOWER = "915 MHz", "885 MHz"
DEFAULT = spec.read("specs/lna900.toml")
BOTH = predict.products(DEFAULT)
NODE_X = compare.Listed("misses", 5.0, "node X")
FIGURES = "main_a = 4e-3\naux_a = 1e-3\nvx = 0.78\nzt885 = 100\nzt895 = 100\nzt905 = 100\nzt915 = 100\n"


# comparison verdicts

def level(decided=True, lower_decided=True):
    """A level at -50 dBm, both products at -80 dBc; a floor of -85 dBc leaves a product undecided."""
    return twotone.Level(-50, (twotone.Product(915e6, -30.0, -110.0, -140.0 if decided else -85.0),
                               twotone.Product(885e6, -30.0, -110.0, -140.0 if lower_decided else -85.0)))


def reading(difference, decided=True, wnl_difference=0.0, product=UPPER, lower_decided=True):
    return compare.Reading("below", -50, product, level(decided, lower_decided), -30.0, -110.0 + difference,
                           4e-3, 1e-3, 4e-3, 1e-3, wnl_im3_dbm=-110.0 + wnl_difference)


@pytest.mark.parametrize("product", [UPPER, LOWER])
@pytest.mark.parametrize("difference, miss", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_miss_just_either_side_of_three_db(difference, miss, product):
    assert reading(difference, product=product).missed("volterra") is miss


def test_undecided_reading_is_a_miss():
    assert reading(0.0, decided=False).missed("volterra")


@pytest.mark.parametrize("difference, miss", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_wnl_miss_just_either_side_of_three_db(difference, miss):
    found = reading(0.0, wnl_difference=difference)
    assert found.missed("wnl") is miss and not found.missed("volterra")


def test_missing_wnl_figure_is_a_miss():
    assert dataclasses.replace(reading(0.0), wnl_im3_dbm=float("nan")).missed("wnl")


@pytest.mark.parametrize("name", ["zt915", "zt885", "zt895"])
def test_missing_transimpedance_fails(tmp_path, name):
    (tmp_path / "run.log").write_text("".join(line + "\n" for line in FIGURES.splitlines() if not line.startswith(name)))
    with pytest.raises(Exception, match=name):
        compare.read(tmp_path, -50.0, DEFAULT)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text(FIGURES)
    with pytest.raises(twotone.TwoToneError, match="wrote no output"):
        compare.read(tmp_path, -50.0, DEFAULT)


def test_products_follow_the_tones():
    assert [(tones.name, tones.figure(tones.second), tones.figure(tones.product)) for tones in BOTH] == [
        (UPPER, "zt905", "zt915"), (LOWER, "zt895", "zt885")]


def test_the_default_deck_is_the_committed_one():
    assert compare.deck_text(BOTH) == compare.DECK.read_text()


def test_the_deck_measures_another_band_centre():
    both = predict.products(dataclasses.replace(DEFAULT, band_centre_mhz=868.5))
    text = compare.deck_text(both)
    assert "ac lin 4 853.5e6 883.5e6\n" in text
    for name, at in (("zt853p5", "853.5e6"), ("zt863p5", "863.5e6"), ("zt873p5", "873.5e6"), ("zt883p5", "883.5e6")):
        assert f"meas ac {name} find vm(p2) at={at}\n" in text
    assert "zt915" not in text and "zt885" not in text
    assert compare.logged(both)[3:] == ["zt853p5", "zt863p5", "zt873p5", "zt883p5"]


def test_a_deck_without_its_ac_run_fails(monkeypatch, tmp_path):
    deck = tmp_path / "twotone_pre.sp"
    deck.write_text("\n".join(line for line in compare.DECK.read_text().splitlines() if not line.startswith("ac lin")))
    monkeypatch.setattr(compare, "DECK", deck)
    with pytest.raises(compare.CompareError, match="no single .ac run"):
        compare.deck_text(BOTH)


def test_points_follow_the_design_and_not_a_null():
    class Design:
        def design_bias(self):
            return predict.Bias(0.9, 0.65, 0.79, 0.89, 0.78, 4.2e-3, 0.65, 0.79, 1.4e-3)

        def null(self, vbm):
            raise AssertionError("the points must not ask for the null")

    found = {point.name: point for point in compare.points(Design())}
    assert found["removed"].sb_open and not any(found[name].sb_open for name in ("below", "sized", "above"))
    assert [round(found[name].vba, 9) for name in ("below", "sized", "above")] == [0.6, 0.65, 0.7]
    assert {point.vbm for point in found.values()} == {0.9}


def point_readings(name, differences, decided=True, wnl_differences=None, product=UPPER):
    wnl_differences = wnl_differences or [0.0] * len(differences)
    return [dataclasses.replace(reading(difference, decided, other, product=product), point=name)
            for difference, other in zip(differences, wnl_differences)]


def test_unlisted_miss_fails():
    problems = compare.verdict(point_readings("below", [0.5, 3.5, 1.0]), {})
    assert len(problems) == 1 and "the prediction fails: volterra at below, 915 MHz" in problems[0]


@pytest.mark.parametrize("differences", [[0.5, 3.5], [3.5, 0.5]])
def test_unlisted_miss_of_either_model_fails(differences):
    problems = compare.verdict(point_readings("below", [differences[0]], wnl_differences=[differences[1]]), {})
    failing = "volterra" if differences[0] > 3 else "wnl"
    assert problems == [f"the prediction fails: {failing} at below, 915 MHz, -50 dBm misses by +3.50 dB"]


@pytest.mark.parametrize("differences", [[0.5, 3.5], [3.5, 0.5]])
def test_miss_at_either_product_fails(differences):
    readings = point_readings("sized", [differences[0]], product=UPPER) + point_readings("sized", [differences[1]], product=LOWER)
    failing = UPPER if differences[0] > 3 else LOWER
    assert compare.verdict(readings, {}) == [f"the prediction fails: volterra at sized, {failing}, -50 dBm misses by +3.50 dB"]


def test_undecided_product_is_not_agreement():
    # 915 MHz decided and within, 885 MHz of the same level not decided
    readings = [dataclasses.replace(reading(0.5, lower_decided=False, product=product), point="sized") for product in (UPPER, LOWER)]
    assert not readings[0].missed("volterra") and readings[1].missed("volterra")
    assert compare.verdict(readings, {}, models=("volterra",)) == [
        "the prediction fails: volterra at sized, 885 MHz, -50 dBm is not decided"]


def test_listed_miss_that_still_misses_passes():
    readings = point_readings("above", [-5.0, -4.7, 1.0]) + point_readings("below", [0.5, 1.0, 2.0])
    assert compare.verdict(readings, {("volterra", "above", UPPER): NODE_X}) == []


def test_listed_miss_covers_its_product_only():
    readings = point_readings("above", [-5.0], product=UPPER) + point_readings("above", [-4.0], product=LOWER)
    problems = compare.verdict(readings, {("volterra", "above", UPPER): NODE_X})
    assert problems == ["the prediction fails: volterra at above, 885 MHz, -50 dBm misses by -4.00 dB"]


def test_listed_miss_of_one_model_leaves_the_other_checked():
    readings = point_readings("above", [-5.0, -4.7, 1.0], wnl_differences=[0.0, 4.0, 0.0])
    problems = compare.verdict(readings, {("volterra", "above", UPPER): NODE_X})
    assert problems == ["the prediction fails: wnl at above, 915 MHz, -50 dBm misses by +4.00 dB"]


def test_listed_miss_that_agrees_now_fails():
    problems = compare.verdict(point_readings("above", [0.5, 1.0, 2.0]), {("volterra", "above", UPPER): NODE_X})
    assert problems == ["listed miss above at 915 MHz of volterra is within 3 dB at every level now"]


def test_listed_miss_of_an_unknown_point_fails():
    listed = {("wnl", "sideways", UPPER): compare.Listed("misses", 4.0, "no such point")}
    problems = compare.verdict(point_readings("below", [0.5]), listed)
    assert problems == ["listed miss sideways at 915 MHz of wnl is not a reading of the comparison"]


def test_undecided_reading_fails_the_check():
    problems = compare.verdict(point_readings("removed", [0.0], decided=False), {})
    assert problems and "not decided" in problems[0]


@pytest.mark.parametrize("case, message", [
    ("misses_garbled.toml", "not valid TOML"), ("misses_no_reason.toml", "needs"), ("misses_unknown_key.toml", "unknown key"),
    ("no_such_file.toml", "no such list of misses"), ("misses_no_model.toml", "needs"),
    ("misses_unknown_model.toml", "model 'spice'"), ("misses_no_product.toml", "needs"),
    ("misses_unknown_product.toml", "product '925 MHz'"), ("misses_no_state.toml", "needs"),
    ("misses_unknown_state.toml", "state 'undecided'"), ("misses_state_number.toml", "state is not a non-empty string"),
    ("misses_no_worst.toml", "needs"), ("misses_worst_string.toml", "worst = '4.5' is not a number"),
    ("misses_worst_nan.toml", "worst = nan is not a number"), ("misses_worst_within.toml", "records 3 dB, within 3 dB"),
    ("misses_twice.toml", "listed twice")])
def test_broken_list_of_misses_fails(case, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.listed_misses(f"{CASES}/{case}", BOTH)


def test_committed_list_reads():
    found = compare.design_misses(extract.DESIGN, BOTH)
    assert found and all(model in compare.MODELS for model, _, _ in found)
    assert {listed.state for listed in found.values()} == {"misses"}


def sized_at_minus_50():
    """The sized point's readings at -50 dBm at 0.625 ps as the list records them, IM3 in dBm and floor in dBc."""
    products = (twotone.Product(915e6, -35.95, -161.78, -140.8), twotone.Product(885e6, -35.87, -155.50, -140.9))
    found = twotone.Level(-50, products)
    return [compare.Reading("sized", -50, product, found, tone, volterra, 4e-3, 1e-3, 4e-3, 1e-3, wnl_im3_dbm=other)
            for product, tone, volterra, other in ((UPPER, -35.95, -156.65, -156.06), (LOWER, -35.87, -153.04, -153.10))]


def test_committed_list_passes_its_recorded_run():
    readings = sized_at_minus_50()
    assert all(reading.measured.decided for reading in readings)
    assert [round(reading.difference("volterra"), 2) for reading in readings] == [5.13, 2.46]
    assert compare.verdict(readings, compare.design_misses(extract.DESIGN, BOTH)) == []


# listed misses with their recorded figures

@pytest.mark.parametrize("difference, fails", [(3.01, True), (2.99, False), (-3.01, True), (-2.99, False)])
def test_unlisted_reading_just_either_side_of_three_db(difference, fails):
    problems = compare.verdict(point_readings("below", [difference]), {})
    assert problems == ([f"the prediction fails: volterra at below, 915 MHz, -50 dBm misses by {difference:+.2f} dB"]
                        if fails else [])


@pytest.mark.parametrize("difference, fails", [(4.51, True), (4.50, False), (-4.51, True), (-4.50, False)])
def test_listed_miss_just_either_side_of_its_recorded_worst(difference, fails):
    listed = {("volterra", "above", UPPER): compare.Listed("misses", 4.5, "node X")}
    problems = compare.verdict(point_readings("above", [difference]), listed)
    assert problems == ([f"the prediction fails: volterra at above, 915 MHz, -50 dBm misses by {difference:+.2f} dB, "
                         f"past the recorded 4.5 dB"] if fails else [])


@pytest.mark.parametrize("differences", [[4.0, 4.6], [4.6, 4.0]])
def test_listed_miss_past_its_worst_at_either_level(differences):
    readings = [dataclasses.replace(one, pin_dbm=pin) for one, pin in zip(point_readings("above", differences), (-60, -50))]
    problems = compare.verdict(readings, {("volterra", "above", UPPER): compare.Listed("misses", 4.5, "node X")})
    pin = (-60, -50)[differences.index(4.6)]
    assert problems == [f"the prediction fails: volterra at above, 915 MHz, {pin} dBm misses by +4.60 dB, past the recorded 4.5 dB"]


def test_listed_miss_fails_on_a_level_that_is_not_decided():
    readings = point_readings("above", [4.0]) + [dataclasses.replace(reading(0.0, decided=False), point="above", pin_dbm=-60)]
    listed = {("volterra", "above", UPPER): compare.Listed("misses", 4.5, "node X")}
    assert compare.verdict(readings, listed, models=("volterra",)) == [
        "the prediction fails: volterra at above, 915 MHz, -60 dBm is not decided"]


def undecided(pin_dbm, im3_dbc=-130.0, floor_dbc=-130.0):
    """A reading of the sized point whose 915 MHz line lies under the floor's 10 dB, both models 1 dB over the line."""
    products = (twotone.Product(915e6, -30.0, -30.0 + im3_dbc, floor_dbc), twotone.Product(885e6, -30.0, -30.0 + im3_dbc, floor_dbc))
    return compare.Reading("sized", pin_dbm, UPPER, twotone.Level(pin_dbm, products), -30.0, -29.0 + im3_dbc,
                           4e-3, 1e-3, 4e-3, 1e-3, wnl_im3_dbm=-29.0 + im3_dbc)


def test_bound_of_an_undecided_level():
    # IM3 and floor equal, so their sum is 6.02 dB over either
    assert undecided(-50).bound_dbm == pytest.approx(-50 + (130 - 20 * math.log10(2)) / 2)


@pytest.mark.parametrize("step, fails", [(0.01, True), (0.0, False)])
def test_undecided_miss_just_either_side_of_its_recorded_bound(step, fails):
    found = undecided(-50)
    listed = compare.Listed("not decided", found.bound_dbm + step, "floor")
    problems = compare.verdict([found], {("volterra", "sized", UPPER): listed}, models=("volterra",))
    assert problems == ([f"listed miss sized at 915 MHz of volterra gives IIP3 of at least {found.bound_dbm:.2f} dBm, "
                         f"under the recorded {listed.worst:g} dBm"] if fails else [])


@pytest.mark.parametrize("pins", [[-60, -50], [-50, -60]])
def test_undecided_miss_takes_the_higher_bound_in_either_order(pins):
    readings = [undecided(pin) for pin in pins]
    low, high = sorted(reading.bound_dbm for reading in readings)
    key = ("volterra", "sized", UPPER)
    assert compare.verdict(readings, {key: compare.Listed("not decided", (low + high) / 2, "floor")}, models=("volterra",)) == []
    problems = compare.verdict(readings, {key: compare.Listed("not decided", high + 0.01, "floor")}, models=("volterra",))
    assert problems == [f"listed miss sized at 915 MHz of volterra gives IIP3 of at least {high:.2f} dBm, "
                        f"under the recorded {high + 0.01:g} dBm"]


@pytest.mark.parametrize("difference, fails", [(3.01, True), (2.99, False)])
def test_undecided_miss_now_decided_is_judged_as_any_reading(difference, fails):
    # the -60 dBm level stays undecided with a bound over the recorded one
    readings = point_readings("sized", [difference]) + [undecided(-60)]
    listed = compare.Listed("not decided", readings[1].bound_dbm - 1.0, "floor")
    problems = compare.verdict(readings, {("volterra", "sized", UPPER): listed}, models=("volterra",))
    assert problems == ([f"the prediction fails: volterra at sized, 915 MHz, -50 dBm misses by {difference:+.2f} dB"]
                        if fails else [])


def test_undecided_miss_decided_and_within_at_every_level_fails():
    listed = {("volterra", "sized", UPPER): compare.Listed("not decided", 13.66, "floor")}
    problems = compare.verdict(point_readings("sized", [0.5, 2.99]), listed, models=("volterra",))
    assert problems == ["listed miss sized at 915 MHz of volterra is within 3 dB at every level now"]


# the list of each design

def test_design_without_a_list_has_no_listed_misses(tmp_path):
    assert compare.design_misses(tmp_path / "design.toml", BOTH) == {}
    assert compare.design_misses("design/studies/cc8.toml", BOTH) == {}


def test_design_reads_the_list_in_its_own_folder(tmp_path):
    (tmp_path / compare.MISSES).write_text('[[miss]]\nmodel = "wnl"\npoint = "below"\nproduct = "885 MHz"\n'
                                           'state = "misses"\nworst = 3.5\nreason = "its own"\n')
    assert compare.design_misses(tmp_path / "design.toml", BOTH) == {("wnl", "below", LOWER): compare.Listed("misses", 3.5, "its own")}


@pytest.mark.parametrize("own_list, code", [(False, 1), (True, 0)])
def test_check_of_another_design_reads_its_own_list(monkeypatch, capsys, tmp_path, own_list, code):
    other = tmp_path / "other"
    other.mkdir()
    (other / "design.toml").write_text(open(extract.DESIGN).read())
    if own_list:
        (other / compare.MISSES).write_text(open(compare.Path(extract.DESIGN).parent / compare.MISSES).read())
    readings = sized_at_minus_50()
    monkeypatch.setattr(compare, "compare", lambda *arguments: ([compare.Point("sized", 0.83, 0.57, False)], 0.57, readings))
    assert compare.main(["--check", "--levels=-50", "--folder", str(tmp_path), str(other / "design.toml")]) == code
    printed = capsys.readouterr()
    if own_list:
        assert "listed miss sized at 915 MHz of wnl (misses, recorded worst 5.73 dB)" in printed.out
    else:
        assert "listed miss" not in printed.out
        assert "check-predictor: the prediction fails: volterra at sized, 915 MHz, -50 dBm misses by +5.13 dB" in printed.err


def test_least_of_a_sweep_reads_both_columns():
    points = [compare.Point(name, 0.9, vba, False) for name, vba in (("a", 0.60), ("b", 0.61), ("c", 0.62))]
    readings = []
    for name, simulated, predicted in (("a", -140.0, -150.0), ("b", -150.0, -145.0), ("c", -140.0, -140.0)):
        products = tuple(twotone.Product(frequency, -30.0, simulated, -200.0) for frequency in (915e6, 885e6))
        for product in (UPPER, LOWER):
            readings.append(compare.Reading(name, -50, product, twotone.Level(-50, products), -30.0, predicted,
                                            4e-3, 1e-3, 4e-3, 1e-3))
    lines = compare.least_lines(points, readings).splitlines()
    assert lines[0] == "least IM3 at 915 MHz, simulated: 0.6100 V"
    assert lines[1].startswith("least IM3 at 915 MHz, predicted: the least |H3| lies at the edge")
    assert lines[2] == "least IM3 at 885 MHz, simulated: 0.6100 V"


# levels from make

@pytest.mark.parametrize("text, levels", [("-50", (-50.0,)), ("-60,-55,-50", (-60.0, -55.0, -50.0))])
def test_levels_read(text, levels):
    assert compare.parse_levels(text) == levels


@pytest.mark.parametrize("text", ["", "fifty", "-50,,-60", "-50,-50", "nan"])
def test_garbled_levels_fail(text):
    with pytest.raises(Exception):
        compare.parse_levels(text)


# errors exit 2 and never print the phrase of a miss

@pytest.mark.parametrize("error", [predict.PredictError("no operating point"), ZeroDivisionError("division by zero"),
                                   compare.CompareError("the Volterra model's IIP3 at 915 MHz is not a finite number: nan")])
def test_predictor_error_under_check_exits_2_without_the_phrase(monkeypatch, capsys, error):
    def broken(*arguments, **options):
        raise error

    monkeypatch.setattr(compare, "compare", broken)
    assert compare.main(["--check", "--levels=-50"]) == 2
    printed = capsys.readouterr()
    assert "the prediction fails" not in printed.out + printed.err
    assert printed.err.startswith("error: ") and str(error) in printed.err


def test_non_finite_prediction_is_an_error():
    with pytest.raises(compare.CompareError, match="not a finite number"):
        compare.finite("the Volterra model's IM3", -150.0, float("nan"))


# transient cache

FAKE_NGSPICE = """#!{python}
import os, pathlib, sys
count = pathlib.Path(os.environ["FAKE_NGSPICE_COUNT"])
count.write_text(str(int(count.read_text() or 0) + 1) if count.exists() else "1")
if os.environ.get("FAKE_NGSPICE_FAIL"):
    print("Error: unknown subckt")
    sys.exit(1)
print("main_a = 4e-3")
pathlib.Path("tran.raw").write_bytes(b"raw")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that counts its runs, writes a log and a raw file, or fails when asked."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    count = tmp_path / "count"
    monkeypatch.setenv("FAKE_NGSPICE_COUNT", str(count))
    folder = tmp_path / "run"
    folder.mkdir()
    for name in compare.INPUTS:
        (folder / name).write_text(f"* {name}\n")
    return folder, lambda: int(count.read_text()) if count.exists() else 0


def test_unchanged_run_is_reused(fake_ngspice):
    folder, runs = fake_ngspice
    assert compare.run(folder)[1] is False and runs() == 1
    seconds, reused = compare.run(folder)
    assert reused and runs() == 1 and seconds >= 0


@pytest.mark.parametrize("name", compare.INPUTS)
def test_changed_input_runs_again(fake_ngspice, name):
    folder, runs = fake_ngspice
    compare.run(folder)
    (folder / name).write_text(f"* {name}, changed\n")
    assert compare.run(folder)[1] is False and runs() == 2


@pytest.mark.parametrize("name", compare.OUTPUTS)
def test_missing_output_runs_again(fake_ngspice, name):
    folder, runs = fake_ngspice
    compare.run(folder)
    (folder / name).unlink()
    assert compare.run(folder)[1] is False and runs() == 2


@pytest.mark.parametrize("stamp", ["", "inputs\n", "inputs 00\nseconds 1.0\n", "seconds 1.0\n", "garbled"])
def test_garbled_stamp_runs_again(fake_ngspice, stamp):
    folder, runs = fake_ngspice
    compare.run(folder)
    (folder / compare.STAMP).write_text(stamp)
    assert compare.run(folder)[1] is False and runs() == 2


def test_failed_run_runs_again(fake_ngspice, monkeypatch):
    folder, runs = fake_ngspice
    monkeypatch.setenv("FAKE_NGSPICE_FAIL", "1")
    with pytest.raises(compare.CompareError):
        compare.run(folder)
    assert not (folder / compare.STAMP).exists()
    monkeypatch.delenv("FAKE_NGSPICE_FAIL")
    assert compare.run(folder)[1] is False and runs() == 2
    assert compare.run(folder)[1] is True and runs() == 2


def test_run_without_reuse_always_runs(fake_ngspice):
    folder, runs = fake_ngspice
    compare.run(folder)
    assert compare.run(folder, reuse=False)[1] is False and runs() == 2


def test_missing_input_fails(fake_ngspice):
    folder, runs = fake_ngspice
    (folder / "point.spice").unlink()
    with pytest.raises(compare.CompareError, match="point.spice"):
        compare.run(folder)
    assert runs() == 0


def test_timing_line_counts_the_reused():
    assert compare.timing_line([(60.0, False), (62.5, True)]) == \
        "2 transients took 122.5 s of ngspice, one thread each, 1 run now and 1 reused"
