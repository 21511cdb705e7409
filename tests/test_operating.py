import importlib.util
from pathlib import Path

import pytest

from towline import operating

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).parents[1] / "benches/op_post.py"


def values(main=4.2, aux=1.4):
    return {"main_ma": main, "aux_ma": aux, "main_design_ma": 4.2, "aux_design_ma": 1.4}


def post(folder, monkeypatch, capsys, corner="tt"):
    spec = importlib.util.spec_from_file_location("op_post", POST)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    code = script.main()
    return code, capsys.readouterr()


def test_hand_figures():
    # 4.326 mA is 3 % over 4.2, and 1.358 mA is 3 % under 1.4
    found = operating.figures(values(4.326, 1.358))
    assert found["main_error_pct"] == pytest.approx(3.0)
    assert found["aux_error_pct"] == pytest.approx(-3.0)
    assert found["aux_ratio"] == pytest.approx(1.358 / 4.326)


@pytest.mark.parametrize("device", ["main", "aux"])
@pytest.mark.parametrize("share, good", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_just_inside_and_past_three_percent(device, share, good):
    currents = {"main": 4.2, "aux": 1.4}
    currents[device] *= share
    found = operating.figures(values(**currents))
    if good:
        operating.check(found, "tt")
    else:
        with pytest.raises(operating.OperatingError, match=f"the {device} current"):
            operating.check(found, "tt")


def test_other_corners_are_only_printed():
    operating.check(operating.figures(values(4.2 * 1.2, 1.4 * 0.8)), "ff_hot")


def test_unnamed_corner_fails():
    with pytest.raises(operating.OperatingError, match="corner is not named"):
        operating.check(operating.figures(values()), "")


@pytest.mark.parametrize("edit, words", [
    (lambda case: case.pop("aux_ma"), "aux_ma is missing"),
    (lambda case: case.update(main_ma=float("nan")), "not a finite number"),
    (lambda case: case.update(main_design_ma=0.0), "not a positive current"),
    (lambda case: case.update(main_ma=-4.2), "not a positive current"),
])
def test_bad_values_fail(edit, words):
    case = values()
    edit(case)
    with pytest.raises(operating.OperatingError, match=words):
        operating.figures(case)


def test_post_prints_a_good_run(monkeypatch, capsys):
    code, output = post(CASES / "op_run", monkeypatch, capsys)
    assert code == 0, output.err
    assert f"main_error_pct = {100 * (4.2063850338 / 4.2 - 1):.6g}" in output.out
    assert f"aux_ratio = {1.3947572931 / 4.2063850338:.6g}" in output.out


def test_post_fails_off_design_at_tt(tmp_path, monkeypatch, capsys):
    text = (CASES / "op_run/run.log").read_text().replace("main_ma = 4.2063850338e+00", "main_ma = 4.3300000000e+00")
    (tmp_path / "run.log").write_text(text)
    code, output = post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "main current is +3.10 %" in output.err
    assert output.out == ""
    code, output = post(tmp_path, monkeypatch, capsys, corner="ff_cold")
    assert code == 0, output.err


@pytest.mark.parametrize("garble", ["missing", "text", "twice", "no log", "no corner"])
def test_post_fails_on_bad_input(tmp_path, monkeypatch, capsys, garble):
    text = (CASES / "op_run/run.log").read_text()
    corner = "tt"
    if garble == "missing":
        text = text.replace("aux_design_ma = 1.4000000000e+00\n", "")
    elif garble == "text":
        text = text.replace("aux_ma = 1.3947572931e+00", "aux_ma = 1.39e+0O")
    elif garble == "twice":
        text += "main_ma = 4.2\n"
    elif garble == "no corner":
        corner = None
    if garble != "no log":
        (tmp_path / "run.log").write_text(text)
    code, output = post(tmp_path, monkeypatch, capsys, corner)
    assert code == 1
    assert output.err.startswith("Error:")
    assert output.out == ""
