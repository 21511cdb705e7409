import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "benches/sweep_speed.py"
spec = importlib.util.spec_from_file_location("sweep_speed", SCRIPT)
sweep_speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_speed)


@pytest.mark.parametrize("times, slow", [((0.0499, 0.0501), ["WNL"]), ((0.0501, 0.0499), ["Volterra"])])
def test_limit_just_either_side_in_both_orders(times, slow):
    assert sweep_speed.over_limit({"Volterra": times[0], "WNL": times[1]}) == slow


def test_unmeasured_time_is_over_the_limit():
    assert sweep_speed.over_limit({"WNL": float("nan")}) == ["WNL"]


def test_report_of_the_transients_reads(tmp_path):
    (tmp_path / "dense.txt").write_text("least IM3, simulated: 0.6272 V\n101 transients took 6201.0 s of ngspice, one thread each\n")
    assert sweep_speed.transients(tmp_path / "dense.txt") == (101, 6201.0)


@pytest.mark.parametrize("text", [None, "101 transients took some time\n"])
def test_missing_or_garbled_report_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "dense.txt").write_text(text)
    with pytest.raises(SystemExit, match="error"):
        sweep_speed.transients(tmp_path / "dense.txt")
