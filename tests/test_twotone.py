import math
import shutil
import subprocess

import numpy as np
import pytest

from towline import twotone

F1, F2 = 895e6, 905e6
STEP = 2.5e-12
START = 100e-9
WINDOW = 200e-9
LOAD = 50.0


def signal(lines, start=START, stop=START + WINDOW + 1e-9, step=STEP, jitter=0.0):
    """Time points and the sum of cosines {frequency: amplitude}; jitter moves every point off the grid."""
    time = np.arange(start - 2 * step, stop, step)
    if jitter:
        time = time + jitter * step * np.sin(np.arange(time.size) * 0.7)
    value = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in lines.items())
    return time, value


def tones(im3_dbc, floor_dbc=None, floor_at=890e6):
    lines = {F1: 1e-2, F2: 1e-2, 2 * F2 - F1: 1e-2 * 10 ** (im3_dbc / 20), 2 * F1 - F2: 1e-2 * 10 ** ((im3_dbc - 1) / 20)}
    if floor_dbc is not None:
        lines[floor_at] = 1e-2 * 10 ** (floor_dbc / 20)
    return lines


def read(lines, pin=-50.0, **options):
    time, value = signal(lines, **options)
    return twotone.level(pin, time, value, F1, F2, START, WINDOW, STEP, LOAD)


# hand figures

def test_hand_levels():
    # 10 mV peak into 50 ohm is 1 uW, -30 dBm
    found = read(tones(-80.0, floor_dbc=-120.0))
    assert found.fund_dbm == pytest.approx(-30.0, abs=1e-6)
    assert found.im3_dbm == pytest.approx(-110.0, abs=1e-4)
    assert found.im3_low_dbm == pytest.approx(-111.0, abs=1e-4)
    assert found.floor_dbc == pytest.approx(-120.0, abs=1e-3)
    assert found.decided


def test_off_grid_points_are_splined():
    found = read(tones(-80.0, floor_dbc=-140.0), jitter=0.3)
    assert found.off_grid > 0.9
    assert found.im3_dbc == pytest.approx(-80.0, abs=1e-3)
    assert found.floor_dbc == pytest.approx(-140.0, abs=0.1)


@pytest.mark.parametrize("margin, decided", [(10.01, True), (9.99, False)])
def test_decided_just_either_side_of_ten_db(margin, decided):
    assert read(tones(-100.0, floor_dbc=-100.0 - margin)).decided is decided


@pytest.mark.parametrize("frequency", [875e6, 925e6, 865e6, 935e6, 1800e6])
def test_products_are_not_floor(frequency):
    lines = tones(-80.0, floor_dbc=-130.0)
    lines[frequency] = 1e-2 * 10 ** (-90 / 20)
    assert read(lines).floor_dbc == pytest.approx(-130.0, abs=1e-3)


@pytest.mark.parametrize("frequency", [700e6, 900e6, 1100e6, 890e6, 945e6])
def test_free_bins_are_floor(frequency):
    assert read(tones(-80.0, floor_dbc=-125.0, floor_at=frequency)).floor_dbc == pytest.approx(-125.0, abs=1e-3)


def test_floor_is_the_largest_free_line_in_both_orders():
    for first, second in ((-125.0, -135.0), (-135.0, -125.0)):
        lines = tones(-80.0)
        lines[890e6] = 1e-2 * 10 ** (first / 20)
        lines[1000e6] = 1e-2 * 10 ** (second / 20)
        assert read(lines).floor_dbc == pytest.approx(-125.0, abs=1e-3)


# broken input

def test_window_past_the_run_fails():
    time, value = signal(tones(-80.0), stop=START + WINDOW / 2)
    with pytest.raises(twotone.TwoToneError, match="outside the run"):
        twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD)


def test_tone_off_the_window_grid_fails():
    time, value = signal(tones(-80.0))
    with pytest.raises(twotone.TwoToneError, match="not on the"):
        twotone.level(-50, time, value, 896e6, F2, START, WINDOW, STEP, LOAD)


def test_silent_run_fails():
    time, value = signal({})
    with pytest.raises(twotone.TwoToneError, match="no tone"):
        twotone.level(-50, time, value + np.zeros_like(time), F1, F2, START, WINDOW, STEP, LOAD)


def test_time_that_does_not_rise_fails():
    time, value = signal(tones(-80.0))
    time[100] = time[99]
    with pytest.raises(twotone.TwoToneError, match="not rising"):
        twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD)


def raw_bytes(names, rows, flags="real"):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def test_raw_round_trip(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_bytes(raw_bytes(["time", "v(p2)"], [[0.0, 1.0], [1.0, 2.5]]))
    found = twotone.read_raw(path)
    assert list(found) == ["time", "v(p2)"]
    assert found["v(p2)"].tolist() == [1.0, 2.5]


@pytest.mark.parametrize("case", ["missing", "text", "short", "nan", "complex", "count"])
def test_broken_raw_fails(tmp_path, case):
    path = tmp_path / "broken.raw"
    good = raw_bytes(["time", "v(p2)"], [[0.0, 1.0], [1.0, 2.5]])
    if case == "text":
        path.write_text("Title: test\nValues:\n 0 0.0 1.0\n")
    elif case == "short":
        path.write_bytes(good[:-3])
    elif case == "nan":
        path.write_bytes(raw_bytes(["time", "v(p2)"], [[0.0, 1.0], [1.0, math.nan]]))
    elif case == "complex":
        path.write_bytes(raw_bytes(["time", "v(p2)"], [[0.0, 1.0], [1.0, 2.5]], flags="complex"))
    elif case == "count":
        path.write_bytes(good.replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(twotone.TwoToneError):
        twotone.read_raw(path)


def test_ngspice_raw_reads(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / "run.sp").write_text("rc\nV1 a 0 sin(0 1 1e6)\nR1 a b 1k\nC1 b 0 100p\n.control\n"
                                     "tran 10n 2u 0 10n\nset filetype=binary\nwrite out.raw v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    found = twotone.read_raw(tmp_path / "out.raw")
    # RC corner at 1.59 MHz, so 1 MHz comes through at 1/sqrt(1 + 0.628^2)
    late = found["time"] > 1e-6
    assert np.max(found["v(b)"][late]) == pytest.approx(1 / math.hypot(1, 0.2 * math.pi), rel=2e-3)


# intercept

def level(pin, im3_dbc, floor_dbc=-200.0):
    return twotone.Level(pin, -20.0 + pin, -20.0 + pin + im3_dbc, -20.0 + pin + im3_dbc, floor_dbc, 1, 1e-5, 0.0)


def test_intercept_held_slope_hand_figure():
    # IM3 at -110, -100 and -90 dBc for -60, -55 and -50 dBm is an intercept of -5 dBm
    found = twotone.intercept([level(-60, -110), level(-55, -100), level(-50, -90)])
    assert found.iip3_dbm == pytest.approx(-5.0)
    assert found.slope == pytest.approx(3.0)
    assert found.decided == 3 and not found.slope_assumed and not found.floor_limited


def test_intercept_one_decided_level_assumes_the_slope():
    found = twotone.intercept([level(-60, -150, -145), level(-55, -140, -145), level(-50, -120, -145)])
    assert found.decided == 1 and found.slope_assumed
    assert found.iip3_dbm == pytest.approx(10.0)


def test_undecided_bound_takes_the_highest_level_in_both_orders():
    levels = [level(-60, -140, -140), level(-50, -135, -140)]
    for order in (levels, levels[::-1]):
        found = twotone.intercept(order)
        assert found.floor_limited
        bound = 20 * math.log10(10 ** (-135 / 20) + 10 ** (-140 / 20))
        assert found.iip3_dbm == pytest.approx(-50 - bound / 2)


def test_no_level_fails():
    with pytest.raises(twotone.TwoToneError):
        twotone.intercept([])
