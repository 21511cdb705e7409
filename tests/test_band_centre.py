"""A second input, a band centre of 868 MHz and a budget of 5.5 mA, sized with small search counts:
the optimiser, the predictors, the bench parameters, the comparison deck and the checks take its
tones, window and budget."""

from pathlib import Path

import pytest

from towline import compare, confirm, design, extract, netlist, optimise, predict, twotonecheck, volterra

SPEC = "tests/cases/spec_868.toml"
# the typical corner alone keeps the run short
LIMITS = "tests/cases/optimise/limits_tt.toml"
TONES = (863e6, 873e6)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band_centre")
    calls = []
    real = volterra.both_iip3_dbm

    def recorded(circuits, first, second, *arguments, **options):
        calls.append((first, second))
        return real(circuits, first, second, *arguments, **options)

    with pytest.MonkeyPatch.context() as patch:
        # small counts: one generation a stage and the fewest aux currents
        patch.setattr(optimise, "GENERATIONS", {"main": 1, "aux": 1, "joint": 1})
        patch.setattr(optimise, "POPULATION", 1)
        patch.setattr(optimise, "AUX_POINTS", 4)
        patch.setattr(optimise, "REFINE_POINTS", 3)
        patch.setattr(volterra, "both_iip3_dbm", recorded)
        code = optimise.main([SPEC, "--limits", LIMITS, "--out", str(folder / "design.toml"), "--folder", str(folder / "op")])
    return folder, code, calls


def test_the_optimiser_sizes_at_the_tones_of_its_input(sized):
    folder, code, calls = sized
    assert code == 0
    # the chosen point's figures, in this process
    assert calls and set(calls) == {TONES}


def test_the_design_file_takes_the_budget_of_its_input(sized):
    folder, _, _ = sized
    chosen = design.read(folder / "design.toml")
    assert chosen.spec.band_centre_mhz == 868.0
    text = (folder / "design.toml").read_text()
    assert "idd = { corner = " in text and "limit = 5.5," in text


def test_the_predictors_and_checks_take_the_band_centre(sized):
    folder, _, _ = sized
    chosen = design.read(folder / "design.toml")
    corner = extract.corner("tt")
    predictor = predict.Predictor(chosen, corner)
    assert predictor.frequency == 868e6 and predictor.tones == TONES
    assert [tones.name for tones in predictor.products] == ["883 MHz", "853 MHz"]
    assert set(twotonecheck.predicted(chosen, corner)) == {883.0, 853.0}
    # confirm's linear model runs on the same predictor
    found = confirm.predicted(chosen, corner, {"main_ma": chosen.bias.main_ma, "aux_ma": chosen.bias.aux_ma})
    assert set(found) == {"schematic", "layout"}


def test_the_benches_and_the_comparison_take_the_band_centre(sized, tmp_path):
    folder, _, _ = sized
    chosen = design.read(folder / "design.toml")
    text = netlist.board(chosen)
    for line in (".param fcentre=868e6", ".param ftone1=863e6 ftone2=873e6 twindow=1000n", ".param spstart=98e6 spstop=6008e6 sppoints=592"):
        assert line + "\n" in text
    predictor = predict.Predictor(chosen, extract.corner("tt"))
    bias = predictor.design_bias()
    compare.write_run(tmp_path, predictor.corner, compare.Point("sized", bias.vbm, bias.vba, False), -50.0, chosen)
    point = (tmp_path / "point.spice").read_text()
    assert "f1=863000000 f2=873000000" in point and "window=1e-06" in point
    deck = (tmp_path / "run.sp").read_text()
    assert "meas ac zt853 find vm(p2) at=853e6" in deck and "meas ac zt883 find vm(p2) at=883e6" in deck
    assert "915" not in deck and "885" not in deck
    assert Path(tmp_path / "design.spice").read_text() == text
