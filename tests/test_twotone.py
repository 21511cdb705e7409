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


def tones(im3_dbc, floor_dbc=None, floor_at=890e6, low_dbc=None, low_tone=1e-2):
    """Tones of 10 mV at f2 and low_tone at f1, 915 MHz at im3_dbc of f2 and 885 MHz at low_dbc of f1."""
    low_dbc = im3_dbc - 1 if low_dbc is None else low_dbc
    lines = {F1: low_tone, F2: 1e-2, 2 * F2 - F1: 1e-2 * 10 ** (im3_dbc / 20), 2 * F1 - F2: low_tone * 10 ** (low_dbc / 20)}
    if floor_dbc is not None:
        lines[floor_at] = 1e-2 * 10 ** (floor_dbc / 20)
    return lines


UPPER, LOWER = "915 MHz", "885 MHz"


def read(lines, pin=-50.0, **options):
    time, value = signal(lines, **options)
    return twotone.level(pin, time, value, F1, F2, START, WINDOW, STEP, LOAD)


# hand figures

def test_hand_levels():
    # 10 mV peak into 50 ohm is 1 uW, -30 dBm
    found = read(tones(-80.0, floor_dbc=-120.0))
    upper, lower = found.product(UPPER), found.product(LOWER)
    assert upper.tone_dbm == pytest.approx(-30.0, abs=1e-6) and lower.tone_dbm == pytest.approx(-30.0, abs=1e-6)
    assert upper.im3_dbm == pytest.approx(-110.0, abs=1e-4)
    assert lower.im3_dbm == pytest.approx(-111.0, abs=1e-4)
    assert upper.floor_dbc == pytest.approx(-120.0, abs=1e-3)
    assert upper.decided and lower.decided
    assert [product.name for product in found.products] == [UPPER, LOWER]


def test_each_product_is_read_against_its_nearer_tone():
    # f1 is 6 dB under f2, so the floor stands 6 dB higher in dBc of f1
    found = read(tones(-80.0, floor_dbc=-120.0, low_dbc=-70.0, low_tone=5e-3))
    lower = found.product(LOWER)
    assert lower.tone_dbm == pytest.approx(-36.02, abs=1e-2)
    assert lower.im3_dbc == pytest.approx(-70.0, abs=1e-4)
    assert lower.floor_dbc == pytest.approx(-120.0 + 6.02, abs=1e-2)
    assert found.product(UPPER).im3_dbc == pytest.approx(-80.0, abs=1e-4)


def test_off_grid_points_are_splined():
    found = read(tones(-80.0, floor_dbc=-140.0), jitter=0.3)
    assert found.off_grid > 0.9
    assert found.product(UPPER).im3_dbc == pytest.approx(-80.0, abs=1e-3)
    assert found.product(LOWER).im3_dbc == pytest.approx(-81.0, abs=1e-3)
    assert found.product(UPPER).floor_dbc == pytest.approx(-140.0, abs=0.1)


@pytest.mark.parametrize("shift", [-1e-19, 1e-19])
def test_points_a_hair_off_the_grid_count_as_landed(shift):
    # ngspice's sums of its steps drift by about 1e-19 s over a window
    time, value = signal(tones(-80.0))
    found = twotone.level(-50, time + shift, value, F1, F2, START, WINDOW, STEP, LOAD)
    assert found.off_grid == 0


def test_one_point_off_the_grid_is_counted():
    time, value = signal(tones(-80.0))
    time[1000] += 0.3 * STEP
    found = twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD)
    assert found.off_grid == pytest.approx(1 / round(WINDOW / STEP))


@pytest.mark.parametrize("margin, decided", [(10.01, True), (9.99, False)])
def test_decided_just_either_side_of_ten_db(margin, decided):
    found = read(tones(-100.0, floor_dbc=-100.0 - margin, low_dbc=-90.0))
    assert found.product(UPPER).decided is decided
    assert found.product(LOWER).decided


@pytest.mark.parametrize("margin, decided", [(10.01, True), (9.99, False)])
def test_lower_product_decided_just_either_side_of_ten_db(margin, decided):
    found = read(tones(-90.0, floor_dbc=-100.0 - margin, low_dbc=-100.0))
    assert found.product(LOWER).decided is decided
    assert found.product(UPPER).decided


@pytest.mark.parametrize("frequency", [875e6, 925e6, 865e6, 935e6, 1800e6])
def test_products_are_not_floor(frequency):
    lines = tones(-80.0, floor_dbc=-130.0)
    lines[frequency] = 1e-2 * 10 ** (-90 / 20)
    assert read(lines).product(UPPER).floor_dbc == pytest.approx(-130.0, abs=1e-3)


@pytest.mark.parametrize("frequency", [700e6, 900e6, 1100e6, 890e6, 945e6])
def test_free_bins_are_floor(frequency):
    assert read(tones(-80.0, floor_dbc=-125.0, floor_at=frequency)).product(UPPER).floor_dbc == pytest.approx(-125.0, abs=1e-3)


def test_floor_is_the_largest_free_line_in_both_orders():
    for first, second in ((-125.0, -135.0), (-135.0, -125.0)):
        lines = tones(-80.0)
        lines[890e6] = 1e-2 * 10 ** (first / 20)
        lines[1000e6] = 1e-2 * 10 ** (second / 20)
        assert read(lines).product(UPPER).floor_dbc == pytest.approx(-125.0, abs=1e-3)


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

def level(pin, im3_dbc, floor_dbc=-200.0, low_dbc=None):
    """A level whose tones read pin - 20 dBm, with 915 MHz at im3_dbc and 885 MHz at low_dbc."""
    low_dbc = im3_dbc if low_dbc is None else low_dbc
    products = tuple(twotone.Product(frequency, -20.0 + pin, -20.0 + pin + dbc, floor_dbc)
                     for frequency, dbc in ((2 * F2 - F1, im3_dbc), (2 * F1 - F2, low_dbc)))
    return twotone.Level(pin, products)


def test_intercept_held_slope_hand_figure():
    # IM3 at -110, -100 and -90 dBc for -60, -55 and -50 dBm is an intercept of -5 dBm
    found = twotone.intercept([level(-60, -110), level(-55, -100), level(-50, -90)])
    assert found.iip3_dbm == pytest.approx(-5.0)
    assert found.slope == pytest.approx(3.0)
    assert found.decided == 3 and not found.slope_assumed and not found.floor_limited


def test_free_slope_is_printed_beside_the_held_one():
    # IM3 rising 2.5 dB a dB: the held fit averages, the free slope shows 2.5
    found = twotone.fit([level(-60, -100), level(-50, -85)], UPPER)
    assert found.slope == pytest.approx(2.5)
    assert found.iip3_dbm == pytest.approx(-8.75)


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


@pytest.mark.parametrize("upper_dbc, lower_dbc, product, iip3", [(-90.0, -100.0, UPPER, -5.0), (-100.0, -90.0, LOWER, -5.0)])
def test_lower_iip3_and_its_product_in_both_orders(upper_dbc, lower_dbc, product, iip3):
    levels = [level(pin, upper_dbc + 2 * (pin + 50), -200.0, lower_dbc + 2 * (pin + 50)) for pin in (-60, -55, -50)]
    found = twotone.intercept(levels)
    assert found.product == product
    assert found.iip3_dbm == pytest.approx(iip3)
    assert {one.product: round(one.iip3_dbm, 6) for one in twotone.fits(levels)} == {product: iip3, ({UPPER, LOWER} - {product}).pop(): 0.0}


@pytest.mark.parametrize("undecided", [UPPER, LOWER])
def test_undecided_product_is_not_fitted_and_the_other_still_is(undecided):
    # floor at -130 dBc: one product at -100 dBc is decided, the other at -125 dBc is not
    other = ({UPPER, LOWER} - {undecided}).pop()
    dbc = {undecided: -125.0, other: -100.0}
    levels = [level(-50, dbc[UPPER], -130.0, dbc[LOWER])]
    fitted = {one.product: one for one in twotone.fits(levels)}
    assert fitted[undecided].floor_limited and fitted[undecided].decided == 0
    assert not fitted[other].floor_limited and fitted[other].slope_assumed
    assert fitted[other].iip3_dbm == pytest.approx(0.0)
    # the bound lies over the measured figure, so the lower IIP3 is the measured one
    found = twotone.intercept(levels)
    assert found.product == other and not found.floor_limited


def test_bound_under_the_measured_figure_is_reported_as_a_bound():
    # 915 MHz decided at +14.75 dBm, 885 MHz 9.5 dB over the floor with a bound of +14.0 dBm
    levels = [level(-50, -129.5, -140.0, -130.5)]
    found = twotone.intercept(levels)
    assert found.product == LOWER and found.floor_limited
    assert found.iip3_dbm == pytest.approx(-50 - (-130.5 + 20 * math.log10(1 + 10 ** (-9.5 / 20))) / 2)
    assert found.iip3_dbm < twotone.fit(levels, UPPER).iip3_dbm == pytest.approx(14.75)


@pytest.mark.parametrize("margin, fitted", [(10.01, True), (9.99, False)])
def test_product_just_either_side_of_the_decided_rule_in_the_fit(margin, fitted):
    found = {one.product: one for one in twotone.fits([level(-50, -100.0, -100.0 - margin, -80.0)])}
    assert found[UPPER].floor_limited is not fitted
    assert not found[LOWER].floor_limited


def test_missing_product_in_a_run_fails():
    whole = level(-55, -100)
    part = twotone.Level(-50, whole.products[:1])
    with pytest.raises(twotone.TwoToneError, match="different products"):
        twotone.intercept([whole, part])
    with pytest.raises(twotone.TwoToneError, match="not the two IM3 products"):
        twotone.intercept([part])
    with pytest.raises(twotone.TwoToneError, match="no product at 885 MHz"):
        twotone.fit([part], LOWER)


def test_level_twice_fails():
    with pytest.raises(twotone.TwoToneError, match="twice"):
        twotone.intercept([level(-50, -90), level(-50, -90)])


def test_no_level_fails():
    with pytest.raises(twotone.TwoToneError):
        twotone.intercept([])


# Hann taper

def test_hann_reads_the_rectangular_figures_of_lines_on_bins():
    lines = tones(-80.0, floor_dbc=-120.0, floor_at=850e6)
    time, value = signal(lines)
    for taper in ("rectangular", "hann"):
        found = twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD, taper)
        assert found.product(UPPER).tone_dbm == pytest.approx(-30.0, abs=1e-6)
        assert found.product(UPPER).im3_dbc == pytest.approx(-80.0, abs=1e-4)
        assert found.product(UPPER).floor_dbc == pytest.approx(-120.0, abs=1e-3)


@pytest.mark.parametrize("frequency, counted", [(855e6, True), (860e6, False), (940e6, False), (945e6, True)])
def test_hann_floor_leaves_out_the_main_lobes_of_products(frequency, counted):
    time, value = signal(tones(-80.0, floor_dbc=-110.0, floor_at=frequency))
    found = twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD, "hann")
    # a line left out still reaches its free neighbour at -6 dB
    assert found.product(UPPER).floor_dbc == pytest.approx(-110.0 if counted else -116.02, abs=0.01)


def test_hann_takes_the_leakage_of_a_drifting_tone_off_the_floor():
    # tones whose amplitude drifts by 1e-4 over the window, as the gate bias does after the ramp
    time, value = signal(tones(-80.0))
    value = value * (1 + 1e-4 * (time - START) / WINDOW)
    rectangular = twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD, "rectangular")
    hann = twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD, "hann")
    assert rectangular.product(UPPER).floor_dbc > -130.0
    assert hann.product(UPPER).floor_dbc < rectangular.product(UPPER).floor_dbc - 40.0


def test_unknown_taper_fails():
    time, value = signal(tones(-80.0))
    with pytest.raises(twotone.TwoToneError, match="unknown window"):
        twotone.level(-50, time, value, F1, F2, START, WINDOW, STEP, LOAD, "blackman")
