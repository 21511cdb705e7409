"""The attenuator check of the noise bench, its reading of ngspice's log, and the second computation."""

import os
import shutil
from pathlib import Path

import pytest

from towline import noisefigure

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases/noise"


def needs_ngspice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the run folder's models cannot load"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


# formula

@pytest.mark.parametrize("celsius, factor", [
    # 1 + 9 x 398.15 / 290 = 1 + 3583.35 / 290 = 13.3563793
    (125, 13.3563793),
    # 1 + 9 x 300.15 / 290 = 1 + 2701.35 / 290 = 10.3150000
    (27, 10.3150000),
    # 1 + 9 x 233.15 / 290 = 1 + 2098.35 / 290 = 8.2356897
    (-40, 8.2356897),
])
def test_attenuator_formula_by_hand(celsius, factor):
    assert noisefigure.attenuator_factor(10, celsius) == pytest.approx(factor, abs=1e-7)


def test_pad_at_290_kelvin_has_its_loss_as_noise_factor():
    assert noisefigure.attenuator_factor(3, 16.85) == pytest.approx(10 ** 0.3, rel=1e-12)


@pytest.mark.parametrize("offset, good", [(0.00099, True), (0.00101, False), (-0.00099, True), (-0.00101, False)])
def test_just_inside_and_past_the_tolerance(offset, good):
    expected = noisefigure.decibels(noisefigure.attenuator_factor(10, 125))
    assert noisefigure.within(expected + offset, expected) is good


@pytest.mark.parametrize("celsius", [-40, 27, 125])
def test_source_at_the_corner_temperature_misses_at_every_corner(celsius):
    # a source at the pad's own temperature makes F = L, 10 dB, whatever that temperature is
    expected = noisefigure.decibels(noisefigure.attenuator_factor(10, celsius))
    assert not noisefigure.within(10.0, expected)


def test_contributions_by_hand():
    # a 50 ohm series resistor at 300.15 K from a 50 ohm source at 300.15 K: the two halves share the output
    # noise equally, so F = 1 + 300.15 / 290
    assert noisefigure.from_contributions(2.0, 1.0, 300.15) == pytest.approx(1 + 300.15 / 290, rel=1e-12)


@pytest.mark.parametrize("total, source, kelvin", [(1.0, 2.0, 290), (1.0, 0.0, 290), (float("nan"), 1.0, 290), (2.0, 1.0, -5)])
def test_broken_contributions_fail(total, source, kelvin):
    with pytest.raises(noisefigure.NoiseError):
        noisefigure.from_contributions(total, source, kelvin)


# logs

def test_log_is_read():
    assert noisefigure.read_log(CASES / "good.log", ("nf_db",))["nf_db"] == pytest.approx(11.25689)


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "error.log", "twice.log", "absent.log"])
def test_broken_log_fails(name):
    with pytest.raises(noisefigure.NoiseError):
        noisefigure.read_log(CASES / name, ("nf_db",))


# runs

def test_pad_at_tt_holds_and_agrees_with_the_second_computation(tmp_path, monkeypatch, capsys):
    needs_ngspice()
    monkeypatch.chdir(ROOT)
    assert noisefigure.main(["--corners", "tt", "--folder", str(tmp_path)]) == 0
    assert "within 0.001 dB" in capsys.readouterr().out

    printed, computed = noisefigure.second(tmp_path / "tt", tmp_path / "second")
    expected = noisefigure.decibels(noisefigure.attenuator_factor(10, 27))
    assert computed == pytest.approx(expected, abs=1e-4)
    assert printed == pytest.approx(computed, abs=1e-4)


def test_miss_prints_the_phrase_and_exits_1(monkeypatch, capsys):
    corner = noisefigure.extract.corner("tt_hot")
    monkeypatch.setattr(noisefigure, "check", lambda corners, folder, loss_db: [(corner, 10.0, 11.256887)])
    assert noisefigure.main(["--corners", "tt_hot"]) == 1
    out = capsys.readouterr().out
    assert noisefigure.MISSES in out and "10.000000 dB against 11.256887 dB" in out


def test_error_exits_2_without_the_phrase(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)

    def broken(folder):
        raise noisefigure.NoiseError(f"{folder}: ngspice exited with 1")

    monkeypatch.setattr(noisefigure, "simulate", broken)
    assert noisefigure.main(["--corners", "tt", "--folder", str(tmp_path)]) == 2
    out = capsys.readouterr()
    assert "error:" in out.err and noisefigure.MISSES not in out.out + out.err


def test_unknown_corner_exits_2(capsys):
    assert noisefigure.main(["--corners", "nokit"]) == 2
    assert noisefigure.MISSES not in capsys.readouterr().out


def test_second_needs_exactly_one_noiseless_source(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "run.sp").write_text("no source\nRsource drive p1 {rsource}\n.end\n")
    with pytest.raises(noisefigure.NoiseError, match="0 noiseless source lines"):
        noisefigure.write_second(bench, tmp_path / "second")
