import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from towline import twotone

ROOT = Path(__file__).resolve().parents[1]
F1, F2 = 895e6, 905e6
STEP = 2.5e-12
START = 100e-9
WINDOW = 200e-9
SETUP = f"twotone_setup: f1 8.95E+08 f2 9.05E+08 load 50 start 1E-07 window 2E-07 step 2.5E-12"


def raw_bytes(names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def spectrum(upper_dbc, lower_dbc, floor_dbc=-200.0, floor_at=850e6, tone=1e-2):
    """Tones of 10 mV (-30 dBm into 50 ohm) unless told, 915 MHz at upper_dbc and 885 MHz at lower_dbc."""
    lines = {F1: tone, F2: tone, 2 * F2 - F1: tone * 10 ** (upper_dbc / 20), 2 * F1 - F2: tone * 10 ** (lower_dbc / 20)}
    lines[floor_at] = tone * 10 ** (floor_dbc / 20)
    return lines


def write_level(folder, name, lines):
    time = np.arange(START - 0.1e-9, START + WINDOW + 0.05e-9, STEP)
    value = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in lines.items())
    (folder / name).write_bytes(raw_bytes(["time", "v(p2)"], np.column_stack([time, value])))


def write_run(folder, sweeps, setup=SETUP):
    """sweeps: {sbopen: {pin: spectrum}}; the log holds the deck's setup and level lines."""
    log = ["ngspice run", setup]
    for sbopen, levels in sweeps.items():
        for pin, lines in levels.items():
            name = f"run{sbopen}{pin:g}.raw"
            write_level(folder, name, lines)
            log.append(f"twotone_level: pin {pin:g} sbopen {sbopen} raw {name}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def sweep(iip3_upper, iip3_lower, levels=(-60, -50), floor_dbc=-200.0):
    """Levels whose tones read pin + 20 dBm and whose products follow a slope of 3 to the given intercepts."""
    return {pin: spectrum(2 * (pin - iip3_upper), 2 * (pin - iip3_lower), floor_dbc, tone=1e-2 * 10 ** ((pin + 50) / 20))
            for pin in levels}


# two-tone post

def test_hand_iip3(tmp_path):
    # 915 MHz at -150 dBc at -60 dBm and -130 dBc at -50 dBm is +15 dBm; 885 MHz at +12 dBm
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0)}))
    assert code == 0, text
    assert figures["iip3_915_dbm"] == pytest.approx(15.0, abs=1e-3)
    assert figures["iip3_885_dbm"] == pytest.approx(12.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(12.0, abs=1e-3)
    assert figures["iip3_product_mhz"] == 885
    assert figures["iip3_885_free_slope"] == pytest.approx(3.0, abs=1e-3)
    assert figures["iip3_885_levels"] == 2


@pytest.mark.parametrize("upper, lower, product", [(10.0, 14.0, 915), (14.0, 10.0, 885)])
def test_lower_product_in_both_orders(tmp_path, upper, lower, product):
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: sweep(upper, lower)}))
    assert code == 0, text
    assert figures["iip3_product_mhz"] == product
    assert figures["iip3_dbm"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("margin, decided", [(10.05, True), (9.95, False)])
def test_product_just_either_side_of_the_decided_rule(tmp_path, margin, decided):
    # one level, 885 MHz at -120 dBc and the floor line margin under it; 915 MHz lies under the floor,
    # and its bound of about +15 dBm stands over 885 MHz's +10 dBm
    lines = spectrum(-160.0, -120.0, floor_dbc=-120.0 - margin)
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: {-50: lines}}))
    assert ("885 MHz" in text and "not decided" not in text.split("885 MHz")[1].splitlines()[0]) is decided
    if decided:
        assert code == 0, text
        assert figures["iip3_dbm"] == pytest.approx(10.0, abs=1e-3)
    else:
        assert code == 1 and "iip3_dbm" not in figures and "no level is decided" in text
        assert "iip3_885_dbm_at_least" in figures


def test_no_decided_level_fails(tmp_path):
    lines = spectrum(-135.0, -135.0, floor_dbc=-140.0)
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: {-60: lines, -50: lines}}))
    assert code == 1 and "no level is decided" in text
    assert "iip3_dbm" not in figures


def test_bound_under_the_other_product_fails(tmp_path):
    # 915 MHz decided at +14.75 dBm; 885 MHz 9.5 dB over a -140 dBc floor, a bound near +14 dBm
    lines = spectrum(-129.5, -130.5, floor_dbc=-140.0)
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: {-50: lines}}))
    assert code == 1 and "the lower IIP3 is not decided" in text
    assert figures["iip3_915_dbm"] == pytest.approx(14.75, abs=1e-3)
    assert figures["iip3_885_dbm_at_least"] < 14.75 and "iip3_dbm" not in figures


def test_undecided_level_is_left_out_of_the_fit(tmp_path):
    # -60 dBm sits under a -150 dBc floor, -50 dBm is decided alone
    levels = sweep(15.0, 15.0, floor_dbc=-150.0)
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: levels}))
    assert code == 0, text
    assert "level -60 dBm, 915 MHz" in text and "not decided" in text
    assert figures["iip3_915_levels"] == 1 and "iip3_915_free_slope" not in figures
    assert figures["iip3_dbm"] == pytest.approx(15.0, abs=1e-2)


def test_tone_off_its_bin_fails(tmp_path):
    setup = SETUP.replace("f1 8.95E+08", "f1 8.96E+08")
    code, figures, text = post("twotone_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0)}, setup))
    assert code == 1 and "not on the" in text


@pytest.mark.parametrize("case", ["missing", "truncated", "nan"])
def test_broken_raw_fails(tmp_path, case):
    write_run(tmp_path, {0: sweep(15.0, 12.0)})
    path = tmp_path / "run0-50.raw"
    if case == "missing":
        path.unlink()
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:-100])
    else:
        data = bytearray(path.read_bytes())
        data[-8:] = np.array([math.nan], "<f8").tobytes()
        path.write_bytes(bytes(data))
    code, figures, text = post("twotone_post.py", tmp_path)
    assert code == 1 and "iip3_dbm" not in figures
    assert {"missing": "no output", "truncated": "truncated", "nan": "NaN"}[case] in text


@pytest.mark.parametrize("line", [
    "twotone_level: pin -50 sbopen 0 raw",
    "twotone_level: pin minus50 sbopen 0 raw run0-50.raw",
    "twotone_setup: f1 8.95E+08 f2 9.05E+08 load 50",
])
def test_garbled_log_line_fails(tmp_path, line):
    write_run(tmp_path, {0: sweep(15.0, 12.0)})
    with open(tmp_path / "run.log", "a") as log:
        log.write(line + "\n")
    code, figures, text = post("twotone_post.py", tmp_path)
    assert code == 1 and "iip3_dbm" not in figures


def test_no_level_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(SETUP + "\n")
    code, _, text = post("twotone_post.py", tmp_path)
    assert code == 1 and "no twotone_level line" in text


def test_sb_open_level_in_a_two_tone_run_fails(tmp_path):
    code, _, text = post("twotone_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0), 1: sweep(5.0, 5.0)}))
    assert code == 1 and "SB open" in text


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "twotone_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 2


# cancel post

def test_cancel_gain_hand_figure(tmp_path):
    # lower IIP3 +12 dBm with the aux path and +2 dBm with SB open
    code, figures, text = post("cancel_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0), 1: sweep(2.0, 3.0)}))
    assert code == 0, text
    assert figures["iip3_aux_dbm"] == pytest.approx(12.0, abs=1e-3)
    assert figures["iip3_open_dbm"] == pytest.approx(2.0, abs=1e-3)
    assert figures["iip3_gain_db"] == pytest.approx(10.0, abs=1e-3)


def test_cancel_gain_is_a_bound_when_the_aux_run_is_not_decided(tmp_path):
    # the aux run's products lie under a -135 dBc floor at both levels
    aux = {pin: spectrum(-140.0, -140.0, floor_dbc=-135.0) for pin in (-60, -50)}
    code, figures, text = post("cancel_post.py", write_run(tmp_path, {0: aux, 1: sweep(2.0, 3.0)}))
    assert code == 1 and "iip3_gain_db" not in figures
    bound = -50 - 20 * math.log10(10 ** (-140 / 20) + 10 ** (-135 / 20)) / 2
    assert figures["iip3_gain_db_at_least"] == pytest.approx(bound - 2.0, abs=1e-2)


def test_cancel_fails_when_sb_open_is_not_decided(tmp_path):
    removed = {pin: spectrum(-140.0, -140.0, floor_dbc=-135.0) for pin in (-60, -50)}
    code, figures, text = post("cancel_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0), 1: removed}))
    assert code == 1 and "iip3_gain_db" not in figures


def test_cancel_without_the_open_run_fails(tmp_path):
    code, figures, text = post("cancel_post.py", write_run(tmp_path, {0: sweep(15.0, 12.0)}))
    assert code == 1 and "SB open" in text


def test_sweeps_read_the_levels_by_sb(tmp_path):
    found = twotone.sweeps(write_run(tmp_path, {0: sweep(15.0, 12.0), 1: sweep(2.0, 3.0, levels=(-50,))}))
    assert [one.pin_dbm for one in found[False]] == [-60, -50]
    assert [one.pin_dbm for one in found[True]] == [-50]
    assert all(one.off_grid == 0 for one in found[False])
