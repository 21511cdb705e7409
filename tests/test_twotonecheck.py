from pathlib import Path

import pytest

from towline import twotone, twotonecheck

CASES = Path(__file__).parent / "cases"
POST = CASES / "twotone_post_schematic_tt.txt"
F1, F2 = 895e6, 905e6


@pytest.mark.parametrize("name", ["twotone_post_schematic_tt.txt", "twotone_post_extracted_tt.txt"])
def test_recomputed_figures_of_a_real_post_output(name):
    found = twotonecheck.recomputed((CASES / name).read_text())
    assert set(found) == {915, 885}
    for printed, worked in found.values():
        assert worked == pytest.approx(printed, abs=twotonecheck.RECOMPUTED_DB)


def test_recomputing_catches_a_figure_off_by_a_factor_of_two(tmp_path):
    # a slope of 3 read as 2 puts IIP3 at pin - dBc, tens of dB off
    text = POST.read_text()
    printed = twotonecheck.recomputed(text)[915][0]
    wrong = tmp_path / "post.txt"
    wrong.write_text(text.replace(f"iip3_915_dbm = {printed:g}", f"iip3_915_dbm = {-60 + 139.26:g}"))
    assert twotonecheck.main(["--printed", str(wrong)]) == 1
    assert twotonecheck.main(["--printed", str(POST)]) == 0


@pytest.mark.parametrize("text, message", [
    ("level -60 dBm, 915 MHz: tone -45.9 dBm, IM3 garbled dBm, -139.3 dBc, floor -201.4 dBc, decided\n", "not a number"),
    ("level -60 dBm, 915 MHz: tone -45.9 dBm\n", "unparsed"),
    ("level -60 dBm, 915 MHz: tone -45.9 dBm, IM3 -185.2 dBm, -139.3 dBc, floor -201.4 dBc, not decided\n"
     "iip3_915_dbm = 9.6\n", "no decided level"),
    ("nothing here\n", "no product's IIP3"),
])
def test_recomputing_fails_on_garbled_output(text, message):
    with pytest.raises(twotonecheck.CheckError, match=message):
        twotonecheck.recomputed(text)


def level(pin, upper_dbc, lower_dbc, floor_dbc=-200.0):
    products = tuple(twotone.Product(frequency, pin + 14, pin + 14 + dbc, floor_dbc)
                     for frequency, dbc in ((2 * F2 - F1, upper_dbc), (2 * F1 - F2, lower_dbc)))
    return twotone.Level(pin, products)


def test_lowest_decided_level_in_both_orders():
    levels = [level(-60, -140.0, -150.0, floor_dbc=-155.0), level(-50, -110.0, -130.0, floor_dbc=-145.0)]
    for order in (levels, levels[::-1]):
        found = twotonecheck.lowest_decided(order)
        # 915 MHz decided at -60 dBm (+10 dBm); 885 MHz only at -50 dBm (+15 dBm)
        assert found[915].iip3_dbm == pytest.approx(10.0)
        assert found[885].iip3_dbm == pytest.approx(15.0)


def test_product_never_decided_fails():
    with pytest.raises(twotonecheck.CheckError, match="885 MHz is not decided"):
        twotonecheck.lowest_decided([level(-60, -140.0, -150.0, floor_dbc=-155.0)])


@pytest.mark.parametrize("offset, missed", [(0.89, []), (0.91, ["Volterra"]), (-0.91, ["Volterra"])])
def test_tolerance_just_either_side(offset, missed):
    assert twotonecheck.Reading(915, 10.0, 10.0 + offset, 10.0).missed() == missed


def test_swapped_products_of_the_sized_point_are_caught():
    # make check-twotone of 2026-12-24: 915 MHz 9.63 and 885 MHz 8.87 dBm at -60 dBm,
    # Volterra 10.35 and 8.58, WNL 10.06 and 8.62
    models = {915: (10.35, 10.06), 885: (8.58, 8.62)}
    right = [twotonecheck.Reading(915, 9.63, *models[915]), twotonecheck.Reading(885, 8.87, *models[885])]
    swapped = [twotonecheck.Reading(915, 8.87, *models[915]), twotonecheck.Reading(885, 9.63, *models[885])]
    assert not any(one.missed() for one in right)
    assert {name for one in swapped for name in one.missed()} == {"Volterra", "WNL"}


def test_a_bench_at_other_products_than_the_models_fails():
    fit = twotone.Intercept(10.0, 3.0, 1, slope_assumed=True, product="915 MHz")
    with pytest.raises(twotonecheck.CheckError, match="the bench reads products at 885, 915 MHz and the models at 853, 883 MHz"):
        twotonecheck.paired({915.0: fit, 885.0: fit}, {883.0: (1.0, 1.0), 853.0: (1.0, 1.0)})


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_and_the_models_pair_by_product_in_either_order(order):
    upper = twotone.Intercept(10.0, 3.0, 1, slope_assumed=True, product="915 MHz")
    lower = twotone.Intercept(8.0, 3.0, 1, slope_assumed=True, product="885 MHz")
    lowest = dict([(915.0, upper), (885.0, lower)][::order])
    found = twotonecheck.paired(lowest, {885.0: (8.5, 8.6), 915.0: (10.5, 10.6)})
    assert {one.product: (one.measured, one.volterra, one.wnl) for one in found} == {915.0: (10.0, 10.5, 10.6),
                                                                                   885.0: (8.0, 8.5, 8.6)}
