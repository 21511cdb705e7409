import pytest

from towline import spec

CASES = "tests/cases"


def test_default_reads():
    read = spec.read("specs/lna900.toml")
    assert read.kit == "sky130"
    assert read.band_centre_mhz == 900.0
    assert read.inductor_q == 30.0


@pytest.mark.parametrize("case, words", [
    ("spec_nokit.toml", "unknown kit 'nokit'"),
    ("spec_kit_number.toml", "'kit' must be a string"),
    ("spec_missing_q.toml", "missing key 'inductor_q'"),
    ("spec_supply_string.toml", "'supply_v' must be a finite number"),
    ("spec_supply_high.toml", "'supply_v' = 1.99 V is outside 1.62 to 1.98 V"),
    ("spec_budget_low.toml", "'current_budget_ma' = 0.09 mA is outside"),
    ("spec_unknown_key.toml", "unknown key 'noise_figure_db'"),
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_source_100.toml", "key 'source_ohm' = 100 ohm must equal key 'load_ohm' = 50 ohm"),
    ("spec_absent.toml", "no such specification file"),
    ("spec_centre_off_grid.toml", "'band_centre_mhz' = 868.25 MHz is not a whole multiple of 0.5 MHz"),
])
def test_bad_input_names_the_key(case, words):
    with pytest.raises(spec.SpecError, match=words.replace("(", r"\(")) as error:
        spec.read(f"{CASES}/{case}")
    assert case in str(error.value)


@pytest.mark.parametrize("value, good", [(1.98, True), (1.981, False), (1.62, True), (1.619, False)])
def test_supply_range_edges(value, good):
    table = dict(spec.read("specs/lna900.toml").__dict__)
    table.pop("path")
    table["supply_v"] = value
    if good:
        assert spec.parse(table).supply_v == value
    else:
        with pytest.raises(spec.SpecError, match="supply_v"):
            spec.parse(table)


def test_boolean_is_no_number():
    table = dict(spec.read("specs/lna900.toml").__dict__)
    table.pop("path")
    table["inductor_q"] = True
    with pytest.raises(spec.SpecError, match="inductor_q"):
        spec.parse(table)


@pytest.mark.parametrize("ohm", [50, 75])
def test_equal_source_and_load_pass(ohm):
    table = dict(spec.read("specs/lna900.toml").__dict__)
    table.pop("path")
    table["source_ohm"] = table["load_ohm"] = ohm
    read = spec.parse(table)
    assert read.source_ohm == read.load_ohm == ohm


@pytest.mark.parametrize("centre, tones, window", [(900.0, (895e6, 905e6), 200e-9), (868.0, (863e6, 873e6), 1e-6),
                                                   (868.5, (863.5e6, 873.5e6), 2e-6), (2400.0, (2395e6, 2405e6), 200e-9)])
def test_tones_and_window_follow_the_band_centre(centre, tones, window):
    table = dict(spec.read("specs/lna900.toml").__dict__, band_centre_mhz=centre)
    table.pop("path")
    read = spec.parse(table)
    assert read.tones_hz == tones
    assert read.window_s == pytest.approx(window, rel=1e-12)
    # whole periods of both tones in the window
    for tone in tones:
        assert tone * read.window_s == pytest.approx(round(tone * read.window_s), abs=1e-6)


@pytest.mark.parametrize("centre, good", [(868.5, True), (868.25, False), (868.0, True), (868.1, False)])
def test_band_centre_grid_edges(centre, good):
    table = dict(spec.read("specs/lna900.toml").__dict__, band_centre_mhz=centre)
    table.pop("path")
    if good:
        assert spec.parse(table).band_centre_mhz == centre
    else:
        with pytest.raises(spec.SpecError, match="not a whole multiple of 0.5 MHz"):
            spec.parse(table)
