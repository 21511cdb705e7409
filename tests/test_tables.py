import numpy as np
import pytest

from towline import design, extract, linear, predict, wnl
from towline.extract import tables


def table(g3_sign=1.0):
    """A finger whose current is exp((v - 0.5)/0.05) uA and whose G300 crosses zero at 0.6 V."""
    gates = np.linspace(0.4, 0.8, 41)
    current = 1e-6 * np.exp((gates - 0.5) / 0.05)
    taylor = {(0, 0, 0): current, (1, 0, 0): current / 0.05, (3, 0, 0): g3_sign * (0.6 - gates)}
    capacitance = np.broadcast_to(np.eye(3) * 1e-15, (41, 3, 3)).copy()
    return tables.Table(vgs=gates, taylor=taylor, capacitance=capacitance, noise=np.full(41, 1e-23), vds=0.8, vbs=0.0)


def test_gate_for_inverts_the_current():
    assert table().gate_for(1e-6 * np.exp(2.0)) == pytest.approx(0.6, abs=1e-5)
    assert np.allclose(table().gate_for(np.array([1e-6, 1e-6 * np.e])), [0.5, 0.55], atol=1e-5)


@pytest.mark.parametrize("current", [1e-6 * np.exp(-2.0) * 0.999, 1e-6 * np.exp(6.0) * 1.001])
def test_a_current_just_past_the_table_fails(current):
    with pytest.raises(extract.ExtractError, match="leaves the table"):
        table().gate_for(current)


@pytest.mark.parametrize("gate", [0.3999, 0.8001])
def test_a_gate_just_past_the_table_fails(gate):
    with pytest.raises(extract.ExtractError, match="leaves the table"):
        table().at([gate])


def test_the_crossing_against_a_hand_value():
    # G300 turns negative at 0.6 V, where the current is exp(2) uA
    assert table().crossing() == pytest.approx(1e-6 * np.exp(2.0), rel=1e-4)


def test_a_g3_that_never_turns_negative_has_no_crossing():
    with pytest.raises(extract.ExtractError, match="does not cross zero"):
        table(g3_sign=-1.0).crossing()


@pytest.mark.parametrize("field, value", [("capacitance", np.zeros((40, 3, 3))), ("noise", np.ones(40)),
                                          ("vgs", np.linspace(0.8, 0.4, 41))])
def test_a_garbled_table_is_refused(field, value):
    found = table()
    parts = {"vgs": found.vgs, "taylor": found.taylor, "capacitance": found.capacitance, "noise": found.noise}
    parts[field] = value
    with pytest.raises(extract.ExtractError):
        tables.Table(vds=0.8, vbs=0.0, **parts)


def test_a_garbled_cache_file_fails(tmp_path):
    corner = extract.corner("tt")
    device = extract.Device(5.0, 0.15)
    settings = {"span": list(tables.SPANS_V["main"]), "vds": 0.78, "vbs": -0.014, "frequency": 9e8,
                "fit": tables.FIT_STEP_V, "knot": tables.KNOT_STEP_V,
                "windows": [extract.WINDOW_V, extract.DRAIN_WINDOW_V, extract.BULK_WINDOW_V], "order": extract.ORDER}
    key = extract.ngspice.cache_key("table", corner, device.line(), settings, "")
    (tmp_path / f"table-{key}.npz").write_bytes(b"not an archive")
    with pytest.raises(extract.ExtractError, match="unreadable cache file"):
        tables.table(corner, device, "main", 0.78, -0.014, 9e8, cache=tmp_path)


def test_an_unknown_role_fails():
    with pytest.raises(extract.ExtractError, match="no gate span"):
        tables.table(extract.corner("tt"), extract.Device(5.0, 0.15), "bias", 0.78, 0.0, 9e8)


# S matrix of the linear network

@pytest.fixture(scope="module")
def design_point():
    chosen = design.read("tests/cases/design_first_point.toml")
    predictor = predict.Predictor(chosen, extract.corner("tt"), wiring=True)
    return predictor, predictor.values_at(predictor.design_bias())


def test_s_matrix_at_the_band_centre_equals_the_figures(design_point):
    # a second way to the same S11 and S21: two port solves against the EMF-driven solve
    predictor, values = design_point
    found = linear.figures(predictor, values, layout=True, channel="extracted", c_ex_ohm=8.6)
    matrix = linear.s_parameters(predictor, values, [900e6], layout=True, channel="extracted", c_ex_ohm=8.6)[0, 0]
    assert 20 * np.log10(abs(matrix[0, 0])) == pytest.approx(found.s11_db, abs=1e-9)
    assert 20 * np.log10(abs(matrix[1, 0])) == pytest.approx(found.s21_db, abs=1e-9)
    # the amplifier barely works backwards
    assert abs(matrix[0, 1]) < 0.1 * abs(matrix[1, 0])


def test_a_port_on_ground_is_refused(design_point):
    predictor, values = design_point
    with pytest.raises(wnl.ModelError, match="ground"):
        wnl.port_impedances(linear.network(predictor, values), [900e6], (wnl.GROUND, 0))
