import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from towline import runlog, twoport

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).parents[1] / "benches/sp_post.py"


def matrix(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def post(folder, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("sp_post", POST)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = script.main()
    return code, capsys.readouterr()


def test_matched_attenuator_is_four():
    # |S22 - Delta S11*| is 0 and |S12 S21| is 0.25
    assert twoport.mu(matrix(0, 0.5, 0.5, 0)) == 4


# With S11 = 0.5, S22 = 0 and S12 = 0.1, mu is 0.75 / (0.05 k + 0.1 k) = 5 / k for S21 = k.
@pytest.mark.parametrize("gain, expected", [(5.05, 5 / 5.05), (4.95, 5 / 4.95)])
def test_either_side_of_one(gain, expected):
    value = twoport.mu(matrix(0.5, gain, 0.1, 0))
    assert value == pytest.approx(expected, rel=1e-12)
    assert (value > 1) == (gain < 5)


@pytest.mark.parametrize("gains", [(5.3, 4.0, 4.5, 2.0), (2.0, 4.5, 4.0, 5.3)])
def test_least_in_either_order(gains):
    frequencies = np.array([0.1e9, 1e9, 3e9, 6e9])
    values = twoport.mu(np.array([matrix(0.5, k, 0.1, 0) for k in gains]))
    where, value = twoport.least(frequencies, values)
    assert where == frequencies[gains.index(5.3)]
    assert value == pytest.approx(5 / 5.3)


def test_least_refuses_nan():
    with pytest.raises(twoport.TwoPortError):
        twoport.least([1e9, 2e9], [1.2, float("nan")])


def test_garbled_touchstone_fails():
    with pytest.raises(twoport.TwoPortError, match="not a readable Touchstone"):
        twoport.read(CASES / "sp_garbled.s2p")


def test_band_must_be_covered():
    network = twoport.read(CASES / "sp_run/lna.s2p")
    twoport.band(network, 0.1e9, 6e9)
    with pytest.raises(twoport.TwoPortError, match="does not cover"):
        twoport.band(network, 0.1e9, 6.5e9)


def test_missing_log_value_fails():
    with pytest.raises(runlog.LogError, match="s21_db was not printed"):
        runlog.logged(CASES / "sp_log_missing_s21.log", ("s11_db", "s21_db"))


# Least mu above 0.5 GHz. The point at 0.5 GHz is not above it.
@pytest.mark.parametrize("values, where", [((0.5, 0.6, 1.1, 1.2, 2.0), 0.9e9), ((0.5, 0.6, 1.2, 1.1, 2.0), 3e9)])
def test_least_above_in_either_order(values, where):
    frequencies = [0.1e9, 0.5e9, 0.9e9, 3e9, 6e9]
    assert twoport.least(frequencies, values) == (0.1e9, 0.5)
    assert twoport.least(frequencies, values, above_hz=0.5e9) == (where, 1.1)


def test_least_above_needs_a_point():
    with pytest.raises(twoport.TwoPortError, match="no points above"):
        twoport.least([0.1e9, 0.5e9], [1.2, 1.3], above_hz=0.5e9)


@pytest.mark.parametrize("name", ["s21_db", "s11_db", "s22_db"])
@pytest.mark.parametrize("offset, good", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_agreement_within_five_hundredths(name, offset, good):
    touchstone = {"s21_db": 10.0, "s11_db": -15.0, "s22_db": -12.0}
    ac = dict(touchstone)
    ac[name] += offset
    if good:
        twoport.compare(touchstone, ac, 900e6)
    else:
        with pytest.raises(twoport.TwoPortError, match=f"{name} at 0.900 GHz .* over 0.05 dB apart"):
            twoport.compare(touchstone, ac, 900e6)


def test_ac_data_reads_in_port_order():
    ac = twoport.read_ac(CASES / "sp_run/lna_ac.txt", 50, 50)
    touchstone = twoport.read(CASES / "sp_run/lna.s2p")
    twoport.same_grid(touchstone, ac)
    assert np.array_equal(ac.s, touchstone.s)
    assert ac.s[0, 1, 0] == 5 and ac.s[0, 0, 1] == 0.1 and ac.s[0, 1, 1] == 0.2


@pytest.mark.parametrize("case, words", [
    ("sp_ac_absent.txt", "no such .ac data file"),
    ("sp_ac_garbled.txt", "line 3 holds a word that is not a number"),
    ("sp_ac_ports_swapped.txt", "the first line names"),
    ("sp_garbled.s2p", "the first line names"),
])
def test_bad_ac_data_fails(case, words):
    with pytest.raises(twoport.TwoPortError, match=words):
        twoport.read_ac(CASES / case, 50, 50)


def test_short_ac_row_fails(tmp_path):
    lines = (CASES / "sp_ac_garbled.txt").read_text().splitlines()
    (tmp_path / "lna_ac.txt").write_text("\n".join([lines[0], lines[1], lines[3]]))
    with pytest.raises(twoport.TwoPortError, match="line 3 holds 4 columns, not 9"):
        twoport.read_ac(tmp_path / "lna_ac.txt", 50, 50)


def test_other_grid_fails(tmp_path):
    text = (CASES / "sp_run/lna_ac.txt").read_text().replace(" 3.00000000e+09", " 3.01000000e+09")
    (tmp_path / "lna_ac.txt").write_text(text)
    ac = twoport.read_ac(tmp_path / "lna_ac.txt", 50, 50)
    with pytest.raises(twoport.TwoPortError, match="point 4 is at 3e"):
        twoport.same_grid(twoport.read(CASES / "sp_run/lna.s2p"), ac)


def test_zero_has_no_decibels():
    ac = twoport.read_ac(CASES / "sp_run/lna_ac.txt", 50, 50)
    ac.s[2, 1, 1] = 0
    with pytest.raises(twoport.TwoPortError, match="s22 is 0"):
        twoport.decibels_at(ac, 900e6)


def test_renormalised_to_the_same_resistance_is_unchanged():
    network = twoport.read(CASES / "sp_run/lna.s2p")
    assert np.allclose(twoport.renormalised(network, 50, 50).s, network.s, rtol=0, atol=1e-12)
    with pytest.raises(twoport.TwoPortError, match="load resistance 0 ohm"):
        twoport.renormalised(network, 50, 0)


def test_post_passes_a_good_run(monkeypatch, capsys):
    code, output = post(CASES / "sp_run", monkeypatch, capsys)
    assert code == 0, output.err
    # mu = 0.99 / (0.198 + 0.11 S21), least at 0.1 GHz and, above 0.5 GHz, at 3 GHz
    assert output.out.splitlines() == [
        f"mu_min = {0.99 / 0.748:.6g}",
        "mu_min_ghz = 0.1",
        f"mu_min_above_500mhz = {0.99 / 0.638:.6g}",
        "mu_min_above_500mhz_ghz = 3",
    ]


def run_folder(folder, log="sp_run/run.log", ac="sp_run/lna_ac.txt"):
    shutil.copy(CASES / "sp_run/lna.s2p", folder / "lna.s2p")
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    if ac:
        shutil.copy(CASES / ac, folder / "lna_ac.txt")
    return folder


def failed(code, output):
    return code != 0 and output.err.startswith("Error:") and "mu_min" not in output.out


@pytest.mark.parametrize("log, ac, words", [
    ("sp_log_missing_rload.log", "sp_run/lna_ac.txt", "rload was not printed"),
    ("sp_log_rload_100.log", "sp_run/lna_ac.txt", "dB apart"),
    (None, "sp_run/lna_ac.txt", "no such log"),
    ("sp_run/run.log", None, "no such .ac data file"),
    ("sp_run/run.log", "sp_ac_garbled.txt", "not a number"),
    ("sp_log_missing_centre.log", "sp_run/lna_ac.txt", "fcentre_hz was not printed"),
    ("sp_log_centre_off_grid.log", "sp_run/lna_ac.txt", "8.68e+08 Hz is not a point"),
])
def test_post_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, log, ac, words):
    code, output = post(run_folder(tmp_path, log, ac), monkeypatch, capsys)
    assert failed(code, output)
    assert words in output.err


def test_post_fails_without_touchstone(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    (tmp_path / "lna.s2p").unlink()
    code, output = post(tmp_path, monkeypatch, capsys)
    assert failed(code, output)


# S22 of one .ac row off by 0.06 dB. Only the rows at 900 MHz and at the two
# least-mu frequencies are compared, so the rows at 0.5 and 6 GHz pass.
@pytest.mark.parametrize("row, good", [(1, False), (2, True), (3, False), (4, False), (5, True)])
def test_post_compares_at_the_three_frequencies(tmp_path, monkeypatch, capsys, row, good):
    run_folder(tmp_path)
    lines = (tmp_path / "lna_ac.txt").read_text().splitlines()
    words = lines[row].split()
    words[7] = f"{0.2 * 10 ** (0.06 / 20):.8e}"
    lines[row] = " ".join(words)
    (tmp_path / "lna_ac.txt").write_text("\n".join(lines) + "\n")
    code, output = post(tmp_path, monkeypatch, capsys)
    if good:
        assert code == 0, output.err
    else:
        assert failed(code, output)
        assert "s22_db" in output.err
