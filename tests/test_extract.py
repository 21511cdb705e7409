import concurrent.futures
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from towline import design, extract, kit
from towline.extract import ngspice, sweeps

CASES = Path(__file__).parent / "cases/extract"
FIXTURES = Path(__file__).parent / "fixtures/extract"
MAIN = extract.Device(5.0, 0.15)


@pytest.fixture
def cache(tmp_path):
    return tmp_path / "extract"


@pytest.fixture(scope="module")
def chosen():
    return design.read("design/lna900/design.toml")


@pytest.fixture(scope="module")
def shared(tmp_path_factory):
    return tmp_path_factory.mktemp("extract")


# corners

def test_corners_of_the_specification():
    found = extract.corners()
    assert list(found) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert found["ss_cold"] == extract.Corner("ss_cold", "ss", 1.71, -40.0, "high", "high")
    assert found["tt_hot"] == extract.Corner("tt_hot", "tt", 1.8, 125.0)


@pytest.mark.parametrize("name", ["ss_cold", "tt"])
def test_includes_are_sign_off_s(name):
    wanted = [line.replace("$PDK", str(kit.root())) for line in (FIXTURES / f"{name}.spice").read_text().splitlines()
              if not line.startswith("*")]
    assert extract.corner(name).includes(kit.root()) == wanted


def test_unknown_corner_raises():
    with pytest.raises(extract.ExtractError, match="no corner named 'fs_hot'"):
        extract.corner("fs_hot")


@pytest.mark.parametrize("case, words", [
    ("corner_process.toml", "process 'sf_hot'"),
    ("corner_key.toml", "unknown key corner.supply"),
    ("corner_twice.toml", "corner tt is given twice"),
    ("corner_garbled.toml", "not valid TOML"),
    ("corner_absent.toml", "no such specification"),
])
def test_bad_corner_tables_raise(case, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.corners(CASES / case)


def test_pairing_without_a_kit_file_raises():
    mixed = extract.corner("tt_rhigh", CASES / "corner_mixed.toml")
    with pytest.raises(extract.ExtractError, match="res_high__cap_typical.spice"):
        mixed.includes(kit.root())


# raw files and logs

def test_raw_file_reads():
    table = extract.read_raw(CASES / "sweep.bin")
    assert list(table) == ["v(v-sweep)", "v(g)", "i(drain)"]
    assert table["v(g)"] == pytest.approx(np.linspace(0.5, 0.51, 11), abs=1e-12)
    assert (np.diff(table["i(drain)"]) > 0).all()


@pytest.mark.parametrize("case, words", [
    ("absent.bin", "ngspice wrote no output"),
    ("truncated.bin", "truncated, 164 of 264 bytes"),
    ("long.bin", "garbled, 8 bytes past the data"),
    ("nan.bin", "NaN"),
    ("garbled_count.bin", "counts are not whole numbers"),
    ("garbled.bin", "garbled, not a binary raw file"),
])
def test_broken_raw_files_raise(case, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.read_raw(CASES / case)


def test_error_in_the_log_raises():
    with pytest.raises(extract.ExtractError, match="unknown subckt"):
        extract.check_log(CASES / "error.log")
    with pytest.raises(extract.ExtractError, match="wrote no log"):
        extract.check_log(CASES / "absent.log")


def test_grid_reads_and_a_grid_of_the_wrong_size_raises():
    table = extract.read_raw(CASES / "grid_3x4.bin")
    found = extract.grid_from_table(table, extract.Span(0.8, 0.82, 0.01), extract.Span(0.7, 0.73, 0.01))
    assert found.current.shape == (4, 3)
    assert found.vds == pytest.approx([0.7, 0.71, 0.72, 0.73])
    with pytest.raises(extract.ExtractError, match="12 points where the grid has 3 by 5"):
        extract.grid_from_table(table, extract.Span(0.8, 0.82, 0.01), extract.Span(0.7, 0.74, 0.01))
    with pytest.raises(extract.ExtractError, match="not a V_GS by V_DS grid"):
        extract.grid_from_table(table, extract.Span(0.8, 0.83, 0.01), extract.Span(0.7, 0.72, 0.01))


def test_sweep_of_the_wrong_length_raises():
    table = extract.read_raw(CASES / "sweep.bin")
    with pytest.raises(extract.ExtractError, match="11 points where the sweep has 12"):
        sweeps._sweep_vector(table, "drain", extract.Span(0.5, 0.511, 0.001), "case")


def test_span_off_the_step_raises():
    with pytest.raises(extract.ExtractError, match="whole number of steps"):
        extract.Span(0.0, 1.0, 0.3).count()


# cache keys

class Stopped(Exception):
    pass


AROUND = extract.Span.around


# digests of the runs as the cache in build/extract holds them, with the kit moved to /nokit
@pytest.mark.parametrize("kind, call, digest", [
    ("gate", lambda tt: extract.gate_sweep(tt, MAIN, 0.78, extract.Span(0.8, 0.9, 0.001)), "f7a85d89148546ab6b60"),
    ("source", lambda tt: extract.source_sweep(tt, MAIN, tt.vdd, 1.7788), "76b2f9a6a370c88192e0"),
    ("grid", lambda tt: extract.grid(tt, MAIN, AROUND(0.9, 0.02), AROUND(0.78, 0.04)), "011c3e0e1e9973bc5376"),
    ("op", lambda tt: extract.small_signal(tt, MAIN, 0.9, 0.78), "5f880e1c37f1957aa109"),
    ("terminal", lambda tt: extract.terminal_grid(tt, MAIN, AROUND(0.9, 0.02), AROUND(0.78, 0.04), AROUND(-0.01, 0.01)),
     "b9945cffde881fc594c3"),
    ("admittance", lambda tt: extract.admittance(tt, MAIN, 0.9, 0.78, -0.01), "65f17861682caabb32d8"),
    ("charge", lambda tt: sweeps.gate_column(tt, MAIN, 0.9, 0.78, -0.01), "2e054eb9e60843d7d6f0"),
])
def test_cache_keys_are_unchanged(monkeypatch, kind, call, digest):
    seen = []

    def capture(*arguments):
        seen.append(arguments)
        raise Stopped

    monkeypatch.setattr(sweeps, "run", capture)
    with pytest.raises(Stopped):
        call(extract.corner("tt"))
    found, corner, what, settings, deck, _, _ = seen[0]
    deck = deck.replace(str(kit.root()), "/nokit/sky130A")
    monkeypatch.setattr(kit, "root", lambda: Path("/nokit/sky130A"))
    assert (found, ngspice.cache_key(found, corner, what, settings, deck)) == (kind, digest)


# fits without ngspice

def polynomial(voltage, terms):
    return sum(value * voltage ** power for power, value in enumerate(terms))


def test_local_fit_gives_taylor_coefficients():
    voltage = np.arange(0.0, 1.0 + 1e-12, 5e-4)
    terms = (1e-4, 2e-3, 3e-3, -5e-3, 0.0, 0.05)
    found = extract.local_fit(voltage, polynomial(voltage - 0.4, terms), 0.4, 0.02, 6)
    assert found[:6] == pytest.approx(terms, rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("centre, window, order, words", [
    (0.99, 0.02, 5, "leaves the sweep"),
    (0.5, 0.001, 5, "too few for order 5"),
])
def test_local_fit_refuses(centre, window, order, words):
    voltage = np.arange(0.0, 1.0 + 1e-12, 5e-4)
    with pytest.raises(extract.ExtractError, match=words):
        extract.local_fit(voltage, voltage, centre, window, order)


def test_local_fit_2d_gives_taylor_coefficients():
    vgs, vds = np.linspace(0.88, 0.92, 21), np.linspace(0.74, 0.82, 21)
    gate, drain = np.meshgrid(vgs - 0.9, vds - 0.78)
    wanted = {(1, 0): 1.6e-3, (0, 1): 1e-4, (2, 0): 2.6e-3, (1, 1): 5e-4, (0, 2): -8e-6,
              (3, 0): -6.3e-3, (2, 1): -1e-4, (1, 2): -8e-5, (0, 3): 8e-6}
    current = 2e-4 + sum(value * gate ** m * drain ** n for (m, n), value in wanted.items())
    found = extract.local_fit_2d(extract.Grid(vgs, vds, current), (0.9, 0.78), (0.02, 0.04), 6)
    for term, value in wanted.items():
        assert found[term] == pytest.approx(value, rel=1e-6)


def test_solve_finds_the_crossing():
    voltage = np.arange(0.0, 1.0 + 1e-12, 5e-4)
    current = 1e-6 * np.exp(voltage / 0.05)
    assert extract.solve(voltage, current, 1e-3) == pytest.approx(0.05 * np.log(1e3), abs=1e-9)
    assert extract.solve(voltage, current[::-1], 1e-3) == pytest.approx(1 - 0.05 * np.log(1e3), abs=1e-9)


@pytest.mark.parametrize("target, words", [(1.0, "outside the sweep"), (0.0, "not positive")])
def test_solve_outside_the_sweep_raises(target, words):
    voltage = np.linspace(0.0, 1.0, 101)
    with pytest.raises(extract.ExtractError, match=words):
        extract.solve(voltage, 1e-3 * voltage, target)


def test_solve_with_two_crossings_raises():
    voltage = np.linspace(0.0, 1.0, 101)
    with pytest.raises(extract.ExtractError, match="crosses"):
        extract.solve(voltage, 1e-3 * (1 - (voltage - 0.5) ** 2), 0.9e-3)


# limits of the checks

@pytest.mark.parametrize("share, good", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_gm_check_limit(share, good, sign):
    g1 = 1e-3 * (1 + sign * share * extract.GM_LIMIT)
    if good:
        extract.check_gm(g1, 1e-3)
    else:
        with pytest.raises(extract.ExtractError, match="outside 0.1 %"):
            extract.check_gm(g1, 1e-3)


@pytest.mark.parametrize("error, good", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
@pytest.mark.parametrize("term", ["g1", "g2", "g3"])
def test_polynomial_check_limit(error, good, term):
    expected = {"g1": 1.65e-3, "g2": 2.6e-3, "g3": -6.3e-3}
    values = dict(expected, **{term: expected[term] * (1 + error)})
    found = extract.Fit(id=2.1e-4, **values)
    if good:
        assert extract.check_polynomial(found, expected)[term] == pytest.approx(error)
    else:
        with pytest.raises(extract.ExtractError, match=f"{term} comes back"):
            extract.check_polynomial(found, expected)


def test_polynomial_check_without_a_known_term_fails():
    with pytest.raises(extract.ExtractError, match="known g2 is zero"):
        extract.check_polynomial(extract.Fit(2e-4, 1e-3, 0.0, 1e-3), {"g1": 1e-3, "g2": 0.0, "g3": 1e-3})


def test_polynomial_case_reads_and_refuses():
    case = extract.read_polynomial(CASES / "polynomial.toml")
    assert case.expected() == {"g1": 1.65e-3, "g2": 2.6e-3, "g3": -6.3e-3}
    assert case.line() == ("B1 d s I = 0.00021 + 0.00165*(v(g)-0.9) + 0.0026*(v(g)-0.9)*(v(g)-0.9)"
                           " - 0.0063*(v(g)-0.9)*(v(g)-0.9)*(v(g)-0.9)" + " + 0.05" + "*(v(g)-0.9)" * 5)
    with pytest.raises(extract.ExtractError, match="unknown key b2"):
        extract.read_polynomial(CASES / "polynomial_key.toml")
    with pytest.raises(extract.ExtractError, match="no such polynomial case"):
        extract.read_polynomial(CASES / "polynomial_absent.toml")


@pytest.mark.parametrize("fitted", [(0.0, 1.1, 1.5, 1.2), (0.0, 1.5, 1.1, 1.2), (0.0, 1.2, 1.1, 1.5)])
def test_worst_polynomial_error_is_the_largest(fitted):
    assert extract.worst_error(fitted, {"g1": 1.0, "g2": 1.0, "g3": 1.0}) == pytest.approx(0.5)


# choice of window and order

def table(g3, polynomial=0.0):
    """A study table over three windows and three orders from a dict of g3 values."""
    return {(window, order): {"main": (1.0, 1.0, g3[window, order]), "polynomial": polynomial}
            for window in (1, 2, 3) for order in (3, 4, 5)}


def flat_at(*cells):
    g3 = {(window, order): 1.0 + 0.01 * (window + 3 * order) for window in (1, 2, 3) for order in (3, 4, 5)}
    for window, order in cells:
        for near in ((window, order), (window - 1, order), (window + 1, order), (window, order - 1), (window, order + 1)):
            g3[near] = 1.0
    return g3


def test_pick_takes_the_flat_cell():
    assert extract.pick(table(flat_at((2, 4))), ["main"]) == (2, 4)


def test_pick_refuses_when_nothing_is_flat():
    with pytest.raises(extract.ExtractError, match="no window and order"):
        extract.pick(table(flat_at()), ["main"])


def test_pick_refuses_a_flat_cell_that_misses_the_polynomial():
    with pytest.raises(extract.ExtractError, match="no window and order"):
        extract.pick(table(flat_at((2, 4)), polynomial=0.0101), ["main"])


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_prefers_the_wider_window_then_the_lower_order(reverse):
    windows = (1, 2, 3, 4)
    orders = (3, 4, 5, 6)
    g3 = {(window, order): 1.0 for window in windows for order in orders}
    cells = {(window, order): {"main": (1.0, 1.0, g3[window, order]), "polynomial": 0.0} for window in windows for order in orders}
    if reverse:
        cells = dict(reversed(list(cells.items())))
    assert extract.pick(cells, ["main"]) == (3, 4)


# ngspice runs

def test_two_writers_of_one_entry_each_run_in_their_own_folder(monkeypatch, tmp_path):
    both = threading.Barrier(2, timeout=30)
    folders = []

    def simulate(folder):
        folders.append(Path(folder))
        (Path(folder) / "out.raw").write_text("made")
        both.wait()

    monkeypatch.setattr(ngspice, "simulate", simulate)
    monkeypatch.setattr(ngspice, "read_raw", lambda path: {"v": np.array([float(len(Path(path).read_text()))])})
    corner = extract.corner("tt")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda _: ngspice.run("case", corner, "one", {}, "deck", ["out.raw"], tmp_path), range(2)))
    assert len(set(folders)) == 2
    assert all(run["out.raw"]["v"][0] == 4.0 for run in found)
    assert [path.name for path in tmp_path.glob("*.npz")] == [f"case-{ngspice.cache_key('case', corner, 'one', {}, 'deck')}.npz"]

def test_known_polynomial_through_ngspice(shared):
    case = extract.read_polynomial(CASES / "polynomial.toml")
    found = extract.polynomial_check(extract.corner("tt"), case, cache=shared)
    errors = extract.check_polynomial(found, case.expected())
    assert max(abs(error) for error in errors.values()) < 1e-6


def test_gm_check_through_ngspice(chosen, shared):
    rows = extract.gm_check(extract.corner("tt"), extract.gm_points(chosen), cache=shared)
    extract.check_gm_rows(rows, "tt")
    assert len(rows) == 6
    assert {row["device"].finger_width_um for row in rows} == {5.0, 10.0}
    # weak to strong inversion
    assert min(row["gm_over_id"] for row in rows) < 10 < 20 < max(row["gm_over_id"] for row in rows)


@pytest.mark.parametrize("vgs, vds, limit", [(0.6, 0.78, 2e-3), (1.2, 0.05, 1e-2)])
def test_capacitances_agree_with_an_ac_run(vgs, vds, limit, shared):
    point = extract.small_signal(extract.corner("tt"), MAIN, vgs, vds, shared)
    for name in ("cgg", "cgs", "cgd"):
        assert getattr(point, name) > 0
        assert getattr(point, name) == pytest.approx(getattr(point, f"{name}_ac"), rel=limit)


def test_operating_point_and_cascode(chosen, shared):
    tt = extract.corner("tt")
    vgs = extract.operating_point(tt, MAIN, 0.21e-3, 0.78, shared)
    assert extract.small_signal(tt, MAIN, vgs, 0.78, shared).id == pytest.approx(0.21e-3, rel=1e-3)
    vx = extract.cascode_vx(tt, MAIN, 0.28e-3, tt.vdd, cache=shared)
    sweep = extract.source_sweep(tt, MAIN, tt.vdd, tt.vdd, cache=shared)
    assert 0 < vx < tt.vdd
    assert np.interp(vx, sweep.voltage, sweep.current) == pytest.approx(0.28e-3, rel=1e-3)


def test_cascode_with_a_drain_off_the_sweep_grid(shared):
    # 1.7788 V is not a whole number of 0.5 mV steps, so the sweep must stop short of it
    tt = extract.corner("tt")
    sweep = extract.source_sweep(tt, MAIN, tt.vdd, 1.7788, cache=shared)
    assert sweep.voltage[-1] == pytest.approx(1.7785)
    assert 0 < extract.cascode_vx(tt, MAIN, 0.28e-3, tt.vdd, 1.7788, cache=shared) < 1.7788


def test_coefficients_agree_between_the_two_fits(shared):
    tt = extract.corner("tt")
    vgs = extract.operating_point(tt, MAIN, 0.21e-3, 0.78, shared)
    found = extract.coefficients(tt, MAIN, vgs, 0.78, cache=shared)
    assert found.id == pytest.approx(0.21e-3, rel=1e-3)
    assert found.K2gm == pytest.approx(found.g2, rel=1e-3)
    assert found.K3gm == pytest.approx(found.g3, rel=1e-3)
    assert found.g3 < 0 < found.gds


def test_ngspice_error_raises(cache):
    with pytest.raises(extract.ExtractError, match="unknown subckt"):
        extract.gate_sweep_line(extract.corner("tt"), "X1 d g s b no_such_fet W=5 L=0.15", 0.78, extract.Span(0.5, 0.51, 0.001), cache)


def test_wrong_instance_path_raises(cache, monkeypatch):
    monkeypatch.setattr(sweeps, "INSTANCE", "@m.x1.mno_such_fet")
    with pytest.raises(extract.ExtractError, match="no such device or model name"):
        extract.small_signal(extract.corner("tt"), MAIN, 0.9, 0.78, cache)


def test_second_call_reads_the_cache(cache, monkeypatch):
    tt, span = extract.corner("tt"), extract.Span(0.8, 0.9, 0.001)
    first = extract.gate_sweep(tt, MAIN, 0.78, span, cache)
    assert len(list(cache.glob("gate-*.npz"))) == 1

    def refuse(folder):
        raise AssertionError(f"ngspice ran in {folder}")

    monkeypatch.setattr(ngspice, "simulate", refuse)
    second = extract.gate_sweep(tt, MAIN, 0.78, span, cache)
    assert np.array_equal(first.current, second.current)
    with pytest.raises(AssertionError, match="ngspice ran"):
        extract.gate_sweep(tt, MAIN, 0.79, span, cache)


def test_corners_run_at_most_three_at_a_time():
    lock, running, most = threading.Lock(), [0], [0]

    def task(name):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return name

    names = [f"corner{index}" for index in range(7)]
    assert extract.across(names, task) == names
    assert most[0] <= extract.PROCESSES


def test_command_line_at_one_corner(capsys, cache):
    assert extract.main(["--limits", str(CASES / "limits_tt.toml"), "--cache", str(cache)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines[:2]] == [["tt", "main"], ["tt", "aux"]]
    assert (cache / "coefficients.json").is_file()


def test_study_picks_the_product_settings(chosen, shared):
    cases, found, choice = extract.study(chosen, cache=shared)
    assert choice == (extract.WINDOW_V, extract.ORDER)
    assert len(found) == len(extract.STUDY_WINDOWS_V) * len(extract.STUDY_ORDERS)
    assert found[extract.WINDOW_V, extract.ORDER]["main"][2] < 0 < found[extract.WINDOW_V, extract.ORDER]["aux"][2]


# three-terminal model without ngspice

def test_terminal_terms_are_every_term_up_to_the_order():
    terms = extract.terminal_terms(3)
    assert len(terms) == len(set(terms)) == 20
    assert terms[:4] == [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]
    assert max(sum(term) for term in terms) == 3


def cube(centre=(0.9, 0.78, -0.01), counts=(21, 21, 21), steps=(0.002, 0.004, 0.001)):
    axes = [middle + step * (np.arange(count) - (count - 1) / 2) for middle, count, step in zip(centre, counts, steps)]
    return axes


def test_local_fit_3d_gives_taylor_coefficients():
    case = extract.read_terminal_polynomial(CASES / "terminal_polynomial.toml")
    vgs, vds, vbs = cube(case.centre)
    bulk, drain, gate = np.meshgrid(vbs - case.centre[2], vds - case.centre[1], vgs - case.centre[0], indexing="ij")
    current = sum(value * gate ** m * drain ** n * bulk ** l for (m, n, l), value in case.terms.items())
    found = extract.local_fit_3d(extract.Grid3(vgs, vds, vbs, current), case.centre, (0.02, 0.04, 0.01), 6)
    for term, value in case.expected().items():
        assert found[term] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("order, good", [(3, True), (4, False)])
def test_local_fit_3d_point_count_limit(axis, order, good):
    # five values on the short axis carry order 3 and are one short for order 4
    counts = [7, 7, 7]
    counts[axis] = 5
    steps = (0.01, 0.01, 0.01)
    vgs, vds, vbs = cube((0.9, 0.78, -0.01), counts, steps)
    bulk, drain, gate = np.meshgrid(vbs, vds, vgs, indexing="ij")
    surface = extract.Grid3(vgs, vds, vbs, 1e-3 * gate + 1e-4 * drain + 2e-4 * bulk)
    windows = [0.03, 0.03, 0.03]
    windows[axis] = 0.02
    if good:
        found = extract.local_fit_3d(surface, (0.9, 0.78, -0.01), windows, order)
        assert found[1, 0, 0] == pytest.approx(1e-3) and found[0, 0, 1] == pytest.approx(2e-4)
    else:
        name = ("V_GS", "V_DS", "V_BS")[axis]
        with pytest.raises(extract.ExtractError, match=f"5 {name} values within 20 mV are too few for order 4"):
            extract.local_fit_3d(surface, (0.9, 0.78, -0.01), windows, order)


@pytest.mark.parametrize("axis, name", [(0, "V_GS"), (1, "V_DS"), (2, "V_BS")])
def test_local_fit_3d_window_off_the_grid_raises(axis, name):
    vgs, vds, vbs = cube()
    surface = extract.Grid3(vgs, vds, vbs, np.zeros((21, 21, 21)))
    windows = [0.02, 0.04, 0.01]
    windows[axis] *= 1.2
    with pytest.raises(extract.ExtractError, match=f"the {name} window .* leaves the grid"):
        extract.local_fit_3d(surface, (0.9, 0.78, -0.01), windows, 6)


def test_grid3_of_the_wrong_shape_raises():
    vgs, vds, vbs = cube()
    with pytest.raises(extract.ExtractError, match="currents of shape"):
        extract.Grid3(vgs, vds, vbs, np.zeros((21, 21, 20)))


def terminal_tables(*names):
    return [extract.read_raw(CASES / name) for name in names]


GATE_SPAN, DRAIN_SPAN, BULK_SPAN = extract.Span(0.88, 0.9, 0.01), extract.Span(0.78, 0.79, 0.01), extract.Span(-0.01, 0.0, 0.01)


def test_terminal_grid_reads():
    tables = terminal_tables("terminal_grid_b0.bin", "terminal_grid_b1.bin")
    found = extract.grid3_from_tables(tables, GATE_SPAN, DRAIN_SPAN, BULK_SPAN)
    assert found.current.shape == (2, 2, 3)
    assert found.vbs == pytest.approx([-0.01, 0.0])
    # forward body bias raises the current
    assert (found.current[1] > found.current[0]).all()


@pytest.mark.parametrize("names, spans, words", [
    (("terminal_grid_b1.bin", "terminal_grid_b0.bin"), (GATE_SPAN, DRAIN_SPAN, BULK_SPAN), "run at another bulk voltage"),
    (("terminal_grid_b0.bin",), (GATE_SPAN, DRAIN_SPAN, BULK_SPAN), "1 raw tables where the bulk sweep has 2"),
    (("terminal_grid_b0.bin", "terminal_grid_b1.bin"), (GATE_SPAN, extract.Span(0.78, 0.8, 0.01), BULK_SPAN),
     "6 points where the grid has 3 by 3"),
    (("terminal_grid_b0.bin", "terminal_grid_b1.bin"), (extract.Span(0.88, 0.89, 0.01), extract.Span(0.78, 0.8, 0.01), BULK_SPAN),
     "not a V_GS by V_DS grid"),
])
def test_terminal_grid_of_the_wrong_shape_raises(names, spans, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.grid3_from_tables(terminal_tables(*names), *spans)


def test_short_terminal_grid_file_raises():
    with pytest.raises(extract.ExtractError, match="truncated, 160 of 240 bytes"):
        terminal_tables("terminal_grid_b0.bin", "terminal_grid_truncated.bin")


def admittance_tables(bias=(0.894, 0.78, 0.0, -0.01)):
    tables = {"op.raw": {f"v({node})": np.array([value]) for node, value in zip("gdsb", bias)}}
    for column, driven in enumerate(extract.TERMINALS):
        tables[f"{driven}.raw"] = {f"into_{terminal}": np.array([complex(row + 1, column + 1)])
                                   for row, terminal in enumerate(extract.TERMINALS)}
    return tables


def test_admittance_reads_rows_and_columns():
    found = extract.admittance_from_tables(admittance_tables(), 0.894, 0.78, -0.01)
    assert found.conductance[2, 0] == 3 and found.conductance[0, 2] == 1
    assert found.capacitance[0, 2] == pytest.approx(3 / (2 * np.pi * extract.AC_HZ))


@pytest.mark.parametrize("change, words", [
    (lambda tables: tables.pop("drain.raw"), "no drain.raw"),
    (lambda tables: tables["source.raw"].pop("into_gate"), "no vector into_gate"),
    (lambda tables: tables["gate.raw"].update(into_drain=np.array([1j, 2j])), "2 complex128 points of into_drain"),
    (lambda tables: tables["gate.raw"].update(into_drain=np.array([1.0])), "1 float64 points of into_drain"),
    (lambda tables: tables["op.raw"].update({"v(b)": np.array([0.0])}), "v\\(b\\) is 0 V where the bias asks for -0.01 V"),
])
def test_garbled_admittance_tables_raise(change, words):
    tables = admittance_tables()
    change(tables)
    with pytest.raises(extract.ExtractError, match=words):
        extract.admittance_from_tables(tables, 0.894, 0.78, -0.01)


def test_charge_fit_gives_taylor_coefficients_of_the_charge():
    # C_kg = dQ_k/dv, so Q = [1, 2, 3] in v, v^2, v^3 gives C = 1 + 4 v + 9 v^2
    voltage = 0.9 + np.linspace(-0.05, 0.05, 21)
    offset = voltage - 0.9
    rows = np.array([scale * (1 + 4 * offset + 9 * offset ** 2) for scale in (1.0, -0.5, 0.25)])
    found = extract.charge_fit(extract.GateColumn(voltage, rows), 0.9, 0.05, 6)
    assert found == pytest.approx(np.outer([1.0, -0.5, 0.25], [1, 2, 3]), rel=1e-9)


@pytest.mark.parametrize("points, good", [(4, True), (3, False)])
def test_charge_fit_point_count_limit(points, good):
    voltage = 0.9 + np.linspace(-0.05, 0.05, 2 * points + 1)
    column = extract.GateColumn(voltage, np.ones((3, voltage.size)))
    if good:
        assert extract.charge_fit(column, 0.9, 0.05, 6)[:, 0] == pytest.approx(1.0)
    else:
        with pytest.raises(extract.ExtractError, match="7 points within 50 mV are too few for order 6"):
            extract.charge_fit(column, 0.9, 0.05, 6)


def test_garbled_gate_column_raises():
    with pytest.raises(extract.ExtractError, match="capacitances of shape"):
        extract.GateColumn(np.linspace(0.85, 0.95, 21), np.ones((2, 21)))
    tables = {"bias0.raw": {"v(g)": np.array([0.85]), "v(d)": np.array([0.78]), "v(s)": np.array([0.0]), "v(b)": np.array([-0.01])},
              "charge0.raw": {f"c_{terminal}": np.array([1e-15]) for terminal in extract.TERMINALS}}
    assert extract.gate_column_from_tables(tables, [0.85], 0.78, -0.01).capacitance.shape == (3, 1)
    with pytest.raises(extract.ExtractError, match="v\\(g\\) is 0.85 V where the bias asks for 0.86 V"):
        extract.gate_column_from_tables(tables, [0.86], 0.78, -0.01)
    with pytest.raises(extract.ExtractError, match="no bias1.raw"):
        extract.gate_column_from_tables(tables, [0.85, 0.86], 0.78, -0.01)


def test_terminal_polynomial_case_reads():
    case = extract.read_terminal_polynomial(CASES / "terminal_polynomial.toml")
    assert case.centre == (0.9, 0.78, -0.01)
    assert len(case.expected()) == 20 and all(case.expected().values())
    assert case.terms[3, 1, 1] == 200.0
    assert case.line().startswith("B1 d s I = 0.00021 + 0.00165*(v(g)-(0.9)) + 0.0001*(v(d)-(0.78)) + 0.00026*(v(b)-(-0.01))")


@pytest.mark.parametrize("name, words", [
    ("terminal_polynomial_key.toml", "unknown key h111"),
    ("terminal_polynomial_missing.toml", "missing key g021"),
    ("terminal_polynomial_string.toml", "g201 = '-2.8e-3' is not a number"),
    ("terminal_polynomial_garbled.toml", "not valid TOML"),
    ("terminal_polynomial_absent.toml", "no such terminal polynomial case"),
])
def test_bad_terminal_polynomial_cases_raise(name, words):
    with pytest.raises(extract.ExtractError, match=words):
        extract.read_terminal_polynomial(CASES / name)


# three-terminal model through ngspice

DESIGN_BIAS = (0.894, 0.78)


def test_known_terminal_polynomial_through_ngspice(shared):
    # The B-source is evaluated at the swept voltages themselves, so only rounding and the
    # conditioning of the fit remain. The worst term came back within 1.2e-9.
    case = extract.read_terminal_polynomial(CASES / "terminal_polynomial.toml")
    windows = (extract.WINDOW_V, extract.DRAIN_WINDOW_V, extract.BULK_WINDOW_V)
    spans = [extract.Span.around(middle, window) for middle, window in zip(case.centre, windows)]
    surface = extract.terminal_grid_line(extract.corner("tt"), case.line(), *spans, cache=shared)
    found = extract.local_fit_3d(surface, case.centre, windows, extract.ORDER)
    for term, value in case.expected().items():
        assert found[term] == pytest.approx(value, rel=1e-6), term


def test_admittance_agrees_with_small_signal(shared):
    # small_signal holds the bulk at the source, so the comparison is at V_BS = 0
    tt = extract.corner("tt")
    found = extract.admittance(tt, MAIN, *DESIGN_BIAS, 0.0, shared)
    point = extract.small_signal(tt, MAIN, *DESIGN_BIAS, shared)
    pairs = {"gm_ac": found.conductance[1, 0], "gds_ac": found.conductance[1, 1], "cgg_ac": found.capacitance[0, 0],
             "cgd_ac": -found.capacitance[0, 1], "cgs_ac": -found.capacitance[0, 2]}
    for name, value in pairs.items():
        assert value == pytest.approx(getattr(point, name), rel=1e-6), name


def terminal_against_coefficients(shared):
    tt = extract.corner("tt")
    taylor = extract.terminal_taylor(tt, MAIN, *DESIGN_BIAS, 0.0, shared)
    plane = extract.coefficients(tt, MAIN, *DESIGN_BIAS, cache=shared)
    pairs = {(1, 0, 0): plane.g1, (2, 0, 0): plane.g2, (3, 0, 0): plane.g3,
             (0, 1, 0): plane.gds, (1, 1, 0): plane.K2x, (0, 2, 0): plane.K2gd}
    differences = {term: taylor[term] / value - 1 for term, value in pairs.items()}
    print("terminal_taylor against coefficients at tt, 0.894 V, 0.78 V, V_BS 0")
    for term, difference in differences.items():
        print(f"  G{''.join(map(str, term))} {taylor[term]:+.6e} against {pairs[term]:+.6e}, {difference:+.2e}")
    return taylor, differences


def test_terminal_taylor_agrees_with_the_plane_fits(shared):
    # Both fits are of order 6 over the same windows, and they agreed within 5e-8 (G300). The
    # limit of 1e-5 leaves room for the 1-D sweep's finer 0.5 mV steps.
    taylor, differences = terminal_against_coefficients(shared)
    assert set(taylor) == set(extract.terminal_terms(3))
    for term, difference in differences.items():
        assert abs(difference) < 1e-5, term


def test_terminal_gmb_agrees_with_the_admittance(shared):
    tt = extract.corner("tt")
    taylor = extract.terminal_taylor(tt, MAIN, *DESIGN_BIAS, 0.0, shared)
    found = extract.admittance(tt, MAIN, *DESIGN_BIAS, 0.0, shared)
    assert taylor[0, 0, 1] > 0
    assert taylor[0, 0, 1] == pytest.approx(-found.conductance[1].sum(), rel=1e-4)


@pytest.mark.xfail(strict=True, reason="small_signal's gmbs is the BSIM4 instance's, without the source resistance of the kit "
                                       "subcircuit, and G001 is a terminal value 2.7 % below it, as gm_ac is below gm")
def test_terminal_gmb_agrees_with_the_instance_gmbs(shared):
    tt = extract.corner("tt")
    taylor = extract.terminal_taylor(tt, MAIN, *DESIGN_BIAS, 0.0, shared)
    point = extract.small_signal(tt, MAIN, *DESIGN_BIAS, shared)
    assert taylor[0, 0, 1] > 0
    assert taylor[0, 0, 1] == pytest.approx(point.gmbs, rel=1e-2)


def test_bulk_terms_do_not_depend_on_the_bulk_window(shared):
    # G00l at the design point against a 5 mV window, which stays clear of forward bias
    tt = extract.corner("tt")
    taylor = extract.terminal_taylor(tt, MAIN, *DESIGN_BIAS, -0.01, shared)
    windows = (extract.WINDOW_V, extract.DRAIN_WINDOW_V, 0.005)
    spans = [extract.Span.around(middle, window) for middle, window in zip((*DESIGN_BIAS, -0.01), windows)]
    narrow = extract.local_fit_3d(extract.terminal_grid(tt, MAIN, *spans, cache=shared), (*DESIGN_BIAS, -0.01), windows, extract.ORDER)
    for term in ((0, 0, 1), (0, 0, 2), (0, 0, 3), (1, 0, 1), (2, 0, 1), (1, 0, 2)):
        assert taylor[term] == pytest.approx(narrow[term], rel=1e-3), term


def test_charge_taylor_starts_at_the_admittance(shared):
    tt = extract.corner("tt")
    charge = extract.charge_taylor(tt, MAIN, *DESIGN_BIAS, -0.01, shared)
    found = extract.admittance(tt, MAIN, *DESIGN_BIAS, -0.01, shared)
    assert charge.shape == (3, 3)
    assert charge[0, 0] == pytest.approx(found.capacitance[0, 0], rel=1e-6)
    assert charge[:, 0] == pytest.approx(found.capacitance[:, 0], rel=1e-6)
