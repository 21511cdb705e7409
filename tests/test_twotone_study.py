import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import twotone_speed  # noqa: E402
import twotone_study  # noqa: E402

TONES = ROOT / "benches" / "tones.spice"
TWOTONE = ROOT / "benches" / "twotone.sp"
CANCEL = ROOT / "benches" / "cancel.sp"


def base():
    """The bench's deck with its tones inlined, as sign-off writes it."""
    return TWOTONE.read_text().replace(".include tones.spice", TONES.read_text())


def options(line):
    words = line.split()[1:]
    return {key: (value if key == "method" else float(value)) for key, value in
            (word.split("=") for word in words if "=" in word)}, [word for word in words if "=" not in word]


def test_bench_setting_is_the_committed_deck():
    text = TONES.read_text()
    bench = twotone_study.BENCH
    assert options(re.search(r"(?m)^\.options .*$", text)[0]) == options(bench.options())
    assert f"ramp={bench.ramp_ns:g}n" in text
    assert f".param tstep={bench.step_ps:g}p start={bench.start_ns:g}n window={{twindow}}" in text


def test_rewritten_deck_takes_each_setting():
    setting = twotone_study.Setting("test", step_ps=5, ramp_ns=25, start_ns=50, reltol=1e-5, trtol=100, method="gear")
    text = twotone_study.rewritten(base(), setting, -50)
    line = re.search(r"(?m)^\.options .*$", text)[0]
    assert options(line) == ({"method": "gear", "reltol": 1e-5, "abstol": 1e-12, "vntol": 1e-9, "trtol": 100.0}, ["klu"])
    assert ".param pin=-60 f1={ftone1} f2={ftone2} ramp=25n" in text
    assert ".param tstep=5p start=50n window={twindow}" in text
    assert re.search(r"(?m)^foreach level -50$", text)


@pytest.mark.parametrize("line", [".param tstep=", "foreach level", ".options method="])
def test_rewriting_a_deck_without_a_line_fails(line):
    text = "\n".join(one for one in base().splitlines() if not one.startswith(line))
    with pytest.raises(twotone_study.StudyError, match="not one"):
        twotone_study.rewritten(text, twotone_study.REFERENCE, -60)


def test_rewriting_a_deck_with_a_line_twice_fails():
    text = base().replace(".param tstep=", ".param tstep=2.5p start=100n window=200n\n.param tstep=", 1)
    with pytest.raises(twotone_study.StudyError, match="holds 2 lines"):
        twotone_study.rewritten(text, twotone_study.REFERENCE, -60)


def row(worst=0.0, floor_60=-200.0, floor_50=-180.0):
    floors = {(window, level): value for window in twotone_study.WINDOWS
              for level, value in ((-60, floor_60), (-50, floor_50))}
    return twotone_study.Row("test", 1.0, floors, {window: worst for window in twotone_study.WINDOWS}, 0.0)


@pytest.mark.parametrize("worst, serves", [(0.2, True), (0.21, False)])
def test_agreement_just_either_side(worst, serves):
    assert row(worst=worst).serves is serves


@pytest.mark.parametrize("floor_60, floor_50, serves", [
    (-170.0, -150.0, True), (-169.9, -150.0, False), (-170.0, -149.9, False)])
def test_floor_targets_just_either_side(floor_60, floor_50, serves):
    assert row(floor_60=floor_60, floor_50=floor_50).serves is serves


def test_transients_of_the_committed_decks():
    assert twotone_speed.transients(TWOTONE.read_text()) == 1
    assert twotone_speed.transients(CANCEL.read_text()) == 2


def test_deck_without_a_loop_fails():
    with pytest.raises(twotone_speed.SpeedError):
        twotone_speed.transients("title\n.control\nop\n.endc\n.end\n")


def test_runs_of_sign_off():
    # seven corners and 30 samples of the two-tone bench, the cancel bench at tt
    assert twotone_speed.runs(ROOT / "signoff" / "lna.toml") == {"twotone": 37, "cancel": 1}


def test_runs_without_a_row_of_the_bench_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    limits = (ROOT / "signoff" / "lna.limits.toml").read_text().replace('figure = "cancel.iip3_gain_db"', 'figure = "sp.s21_db"')
    (tmp_path / "signoff" / "lna.limits.toml").write_text(limits)
    (tmp_path / "signoff" / "lna.toml").write_text('include = "signoff/lna.limits.toml"\n')
    with pytest.raises(twotone_speed.SpeedError, match="cancel"):
        twotone_speed.runs(tmp_path / "signoff" / "lna.toml")


def test_runs_of_a_garbled_configuration_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.toml").write_text('include = "signoff/lna.limits.toml\n')
    with pytest.raises(twotone_speed.tomllib.TOMLDecodeError):
        twotone_speed.runs(tmp_path / "signoff" / "lna.toml")
