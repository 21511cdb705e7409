import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from towline import compression

ROOT = Path(__file__).resolve().parents[1]
TONE = 900e6
LOAD = 50.0
PERIOD = 1 / TONE
# 9 periods of dwell print exactly; the 8-period window prints 8.88889e-09 as the deck's does
LEAD, DWELL, RISE, WINDOW = 9 * PERIOD, 9 * PERIOD, PERIOD, 8 * PERIOD
SAMPLE = PERIOD / 64


def raw_bytes(names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def setup_line(first, step, count, window=WINDOW):
    return (f"p1db_setup: tone {TONE:g} load {LOAD:g} first {first:g} step {step:g} count {count} "
            f"lead {LEAD:g} dwell {DWELL:g} window {window:g} tstep 1e-11")


def stepped(first, step, count):
    """Time, level index, level in dBm and the tone at the matched input, as the deck steps them."""
    time = np.arange(round((LEAD + count * DWELL) / SAMPLE) + 1) * SAMPLE
    since = np.maximum(time - LEAD, 0)
    index = np.floor(since / DWELL)
    rise = np.minimum(since - index * DWELL, RISE) / RISE
    level = first + step * np.maximum(0, index - 1 + rise - np.sin(2 * np.pi * rise) / (2 * np.pi))
    # half the open-circuit amplitude reaches the matched input
    tone = np.sqrt(8 * LOAD * 1e-3 * 10 ** (level / 10)) / 2 * np.sin(2 * np.pi * TONE * time)
    return time, np.clip(index, 0, count - 1).astype(int), level, tone


def write_run(folder, time, output, level, setup, names=("time", "v(p2)", "v(level)")):
    columns = {"time": time, "v(p2)": output, "v(level)": level}
    rows = np.column_stack([columns[name] for name in names])
    (folder / "p1db.raw").write_bytes(raw_bytes(names, rows))
    (folder / "run.log").write_text(f"ngspice run\n{setup}\np1db_raw: p1db.raw\n")
    return folder


def table_run(folder, gains, first=-10.0, step=1.0):
    """A run whose level j reads gains[j] dB."""
    time, index, level, tone = stepped(first, step, len(gains))
    output = tone * 10 ** (np.asarray(gains)[index] / 20)
    return write_run(folder, time, output, level, setup_line(first, step, len(gains)))


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "p1db_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    return done.returncode, parsed(done.stdout), done.stdout + done.stderr


def parsed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


# the post's main in this process, to keep the suite fast
POST = importlib.util.spec_from_file_location("p1db_post", ROOT / "benches" / "p1db_post.py")
p1db_post = importlib.util.module_from_spec(POST)
POST.loader.exec_module(p1db_post)


@pytest.fixture
def quick_post(monkeypatch, capsys):
    def run(folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = p1db_post.main()
        done = capsys.readouterr()
        return code, parsed(done.out), done.out + done.err
    return run


def levels(gains, first=-10.0, step=1.0):
    return [(first + index * step, gain) for index, gain in enumerate(gains)]


# hand figure

def test_cubic_hand_figure(tmp_path):
    # y = a1 x + a3 x^3 puts a1 A (1 + 3/4 (a3/a1) A^2) on the tone, and A^2 = 2 R P at a matched input,
    # so the gain is 20 log10(a1) + 20 log10(1 + 3/4 (a3/a1) A^2), and the IIP3 has A^2 = 4/3 |a1/a3|.
    # The 1 dB point then has A^2 = (1 - 10^(-1/20)) 4/3 |a1/a3|, 9.64 dB under the IIP3.
    a1 = 5.0
    iip3_dbm = 6.0
    a3 = -4 / 3 * a1 / (2 * LOAD * 1e-3 * 10 ** (iip3_dbm / 10))
    square = (1 - 10 ** (-1 / 20)) * 4 / 3 * abs(a1 / a3)
    ip1db_dbm = 10 * math.log10(square / (2 * LOAD) / 1e-3)
    assert ip1db_dbm == pytest.approx(iip3_dbm - 9.64, abs=0.01)

    # The first level sits 46 dB under the IIP3, so its own compression of 2e-4 dB stays out of the figure.
    first, step, count = -40.0, 0.25, 150
    time, _, level, tone = stepped(first, step, count)
    write_run(tmp_path, time, a1 * tone + a3 * tone ** 3, level, setup_line(first, step, count))
    code, figures, text = post(tmp_path)
    assert code == 0, text
    assert figures["gain_db"] == pytest.approx(20 * math.log10(a1), abs=1e-3)
    assert figures["expansion_db"] == 0
    assert figures["ip1db_dbm"] == pytest.approx(ip1db_dbm, abs=0.02)
    assert figures["ip1db_dbm"] == pytest.approx(iip3_dbm - 9.64, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(figures["ip1db_dbm"] + figures["gain_db"] - 1, abs=1e-4)


def test_sweep_reads_each_level(tmp_path):
    found = compression.sweep(table_run(tmp_path, [14.0, 14.01, 13.5, 12.0]))
    assert [one.input_dbm for one in found] == [-10, -9, -8, -7]
    assert [one.gain_db for one in found] == pytest.approx([14.0, 14.01, 13.5, 12.0], abs=1e-6)
    assert found[0].output_dbm == pytest.approx(4.0, abs=1e-6)


# the 1 dB point at the top of the range

@pytest.mark.parametrize("last, inside", [(12.99, True), (13.01, False)])
def test_point_just_either_side_of_the_top_level(tmp_path, quick_post, last, inside):
    code, figures, text = quick_post(table_run(tmp_path, [14.0, 14.0, 14.0, 14.0, last]))
    assert "level -6 dBm:" in text
    if inside:
        assert code == 0, text
        assert figures["ip1db_dbm"] == pytest.approx(-7 + 1 / 1.01, abs=1e-5)
        assert figures["op1db_dbm"] == pytest.approx(-7 + 1 / 1.01 + 13, abs=1e-5)
        assert "ip1db_dbm_at_least" not in figures
    else:
        assert code == 1 and "Error:" in text
        assert figures["ip1db_dbm_at_least"] == -6
        assert "ip1db_dbm" not in figures and "op1db_dbm" not in figures


# the search

def test_expansion_then_compression():
    found = compression.search(levels([14.0, 14.02, 14.3, 14.1, 13.4, 12.6]))
    assert found.expansion_db == pytest.approx(0.3)
    assert found.ip1db_dbm == pytest.approx(-6 + 0.4 / 0.8)


def test_dip_that_recovers_keeps_the_first_crossing():
    found = compression.search(levels([14.0, 14.0, 13.5, 12.5, 13.2, 14.4, 12.0]))
    assert found.ip1db_dbm == pytest.approx(-8 + 0.5 / 1.0)
    # the recovery over the small-signal gain comes after the point
    assert found.expansion_db == 0


@pytest.mark.parametrize("gains, ip1db", [
    ([14.0, 14.0, 13.5, 12.9, 13.8, 11.0], -8 + 0.5 / 0.6),
    ([14.0, 14.0, 13.5, 11.0, 13.8, 12.9], -8 + 0.5 / 2.5),
])
def test_first_crossing_against_a_later_one_in_both_orders(gains, ip1db):
    assert compression.search(levels(gains)).ip1db_dbm == pytest.approx(ip1db)


@pytest.mark.parametrize("gains", [[14.0, 14.02, 14.3, 14.1, 12.0], [14.0, 14.02, 14.1, 14.3, 12.0]])
def test_largest_expansion_in_both_orders(gains):
    assert compression.search(levels(gains)).expansion_db == pytest.approx(0.3)


def test_crossing_exactly_at_a_level():
    assert compression.search(levels([14.0, 14.0, 13.0, 12.0])).ip1db_dbm == pytest.approx(-8)


@pytest.mark.parametrize("second, fine", [(14.049, True), (14.051, False), (13.951, True), (13.949, False)])
def test_small_signal_rule_either_side(second, fine):
    gains = levels([14.0, second, 13.5, 12.5])
    if fine:
        assert compression.search(gains).gain_db == 14.0
    else:
        with pytest.raises(compression.CompressionError, match="does not start in small signal"):
            compression.search(gains)


@pytest.mark.parametrize("given", [
    [(-10, 14.0), (-8, 14.0), (-9, 13.0), (-7, 12.0)],
    [(-10, 14.0), (-9, 14.0), (-9, 13.0), (-7, 12.0)],
    [(-10, 14.0), (-9, 14.0)],
    [(-10, 14.0), (-9, 14.0), (-8, math.nan)],
])
def test_bad_levels_fail(given):
    with pytest.raises(compression.CompressionError):
        compression.search(given)


def test_not_found_carries_the_top_level():
    found = compression.search(levels([14.0, 14.0, 14.2, 13.5]))
    assert not found.found and math.isnan(found.ip1db_dbm)
    assert found.at_least_dbm == -7 and found.expansion_db == pytest.approx(0.2)


# setup line

GOOD = setup_line(-30, 1, 36)


def test_setup_of_the_deck():
    setup = compression.setup_of("p1db_setup: tone 9E+08 load 50 first -30 step 1 count 36 lead 1E-07 "
                                 "dwell 1.77778E-08 window 8.88889E-09 tstep 1E-11\n")
    assert setup.count == 36 and setup.periods == 8 and setup.first_dbm == -30


def test_setup_of_the_committed_deck():
    setup = compression.setup_of("p1db_setup: tone 9e+08 load 50 first -20 step 1 count 22 lead 6e-08 "
                                 "dwell 1.11111e-08 window 5.55556e-09 tstep 1e-11\n")
    assert setup.count == 22 and setup.periods == 5


@pytest.mark.parametrize("share, whole", [(0.9e-5, True), (-0.9e-5, True), (1.1e-5, False), (-1.1e-5, False)])
def test_window_just_either_side_of_whole_periods(share, whole):
    line = GOOD.replace(f"window {WINDOW:g}", f"window {8 * PERIOD * (1 + share):.9g}")
    if whole:
        assert compression.setup_of(line).periods == 8
    else:
        with pytest.raises(compression.CompressionError, match="whole number of periods"):
            compression.setup_of(line)


@pytest.mark.parametrize("line, message", [
    (GOOD.replace("count 36", "count 2"), "count"),
    (GOOD.replace("count 36", "count 3.5"), "count"),
    (GOOD.replace("load 50", "load -50"), "not positive"),
    (GOOD.replace("step 1 ", "step 0 "), "not positive"),
    (GOOD.replace("load 50", "load nan"), "not finite"),
    (GOOD.replace("first -30", "first minus30"), "not a number"),
    (GOOD.replace(f"window {WINDOW:g}", "window 8.8e-09"), "whole number of periods"),
    (GOOD.replace(f"window {WINDOW:g}", "window 1.11111e-08"), "longer than the dwell"),
    (GOOD.replace(" tstep 1e-11", ""), "unparsed"),
])
def test_bad_setup_fails(line, message):
    with pytest.raises(compression.CompressionError, match=message):
        compression.setup_of(line)


# broken runs

def broken(folder, case):
    first, step, count = -10.0, 1.0, 4
    time, index, level, tone = stepped(first, step, count)
    setup = setup_line(first, step, count)
    names = ("time", "v(p2)", "v(level)")
    if case == "missing level":
        keep = time < LEAD + (count - 0.5) * DWELL
        time, index, level, tone = time[keep], index[keep], level[keep], tone[keep]
    elif case == "wrong step":
        level = np.where(index == 2, level - step, level)
    elif case == "garbled setup":
        setup = setup.replace("count 4", "count four")
    elif case == "two setups":
        setup = setup + "\n" + setup
    elif case == "no setup":
        setup = ""
    elif case == "no level vector":
        names = ("time", "v(p2)")
    write_run(folder, time, 5 * tone, level, setup, names)
    raw = folder / "p1db.raw"
    if case == "missing raw":
        raw.unlink()
    elif case == "truncated raw":
        raw.write_bytes(raw.read_bytes()[:-100])
    return folder


CASES = {
    "missing level": "outside the run",
    "wrong step": "off the level at -8 dBm",
    "missing raw": "no output",
    "truncated raw": "truncated",
    "garbled setup": "count four",
    "two setups": "2 p1db_setup lines",
    "no setup": "0 p1db_setup lines",
    "no level vector": r"no v\(level\)",
}


@pytest.mark.parametrize("case", CASES)
def test_broken_run_fails(tmp_path, case):
    with pytest.raises(compression.CompressionError, match=CASES[case]):
        compression.sweep(broken(tmp_path, case))


@pytest.mark.parametrize("case", ["missing level", "garbled setup"])
def test_post_fails_on_a_broken_run(tmp_path, quick_post, case):
    code, figures, text = quick_post(broken(tmp_path, case))
    assert code == 1 and "Error:" in text and not figures


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p1db_post.main() == 2
