import dataclasses
import re
import tomllib

import numpy as np
import pytest

from towline import __main__ as cli
from towline import design, netlist, spec

# hand values are of the first point
DEFAULT = "tests/cases/design_first_point.toml"


def table():
    return tomllib.loads(open(DEFAULT).read())


def test_finger_counts():
    chosen = design.read(DEFAULT)
    text = netlist.lna_core(chosen)
    for prefix, device in (("XMA", chosen.main), ("XMC", chosen.cascode), ("XMB", chosen.aux)):
        lines = re.findall(rf"(?m)^{prefix}\d+ .*W=(\S+) L=(\S+)$", text)
        assert len(lines) == device.fingers
        assert {float(w) for w, _ in lines} == {device.finger_width_um}


def test_no_multiplier_and_kit_devices_only():
    chosen = design.read(DEFAULT)
    for text in (netlist.lna_core(chosen), netlist.lna(chosen)):
        assert not re.search(r"(?i)\bm\s*=", text)
        for line in text.splitlines():
            if line and line[0] in "Xx":
                assert line.split()[-3 if "W=" in line else -1].startswith(("sky130_fd_pr__", "lna_core"))
    assert not re.search(r"(?im)^[rcl]\w* ", netlist.lna_core(chosen))


def test_ports_and_plates():
    text = netlist.lna_core(design.read(DEFAULT))
    assert text.splitlines()[1] == ".subckt lna_core RFIN SA SB OUT VDD VSS VBM VBA"
    assert re.search(r"(?m)^XCEX1 RFIN SA sky130_fd_pr__cap_mim_m3_1 ", text)
    assert re.search(r"(?m)^XCC1 GB SA sky130_fd_pr__cap_mim_m3_1 ", text)


@pytest.mark.parametrize("l_g, good", [(38.0, True), (38.01, False)])
def test_gate_inductors_within_largest(l_g, good):
    case = table()
    case["board"]["l_g_nh"], case["board"]["l_a_nh"] = l_g, 2.0
    if good:
        design.parse(case)
    else:
        with pytest.raises(design.DesignError, match="L_G \\+ L_A"):
            design.parse(case)


@pytest.mark.parametrize("fingers, good", [(66, True), (67, False)])
def test_aux_finger_limit(fingers, good):
    case = table()
    case["aux"]["fingers"] = fingers
    if good:
        design.parse(case)
    else:
        with pytest.raises(design.DesignError, match="at most 66"):
            design.parse(case)


@pytest.mark.parametrize("edit, words", [
    (lambda case: case["main"].pop("fingers"), "missing key main.fingers"),
    (lambda case: case["aux"].update(fingers=60.5), "aux.fingers must be a whole number"),
    (lambda case: case["c_ex"].update(width_um="big"), "c_ex.width_um must be a number"),
    (lambda case: case.pop("bias"), r"missing section \[bias\]"),
    (lambda case: case["r_ga"].update(width_um=0.5), "r_ga.width_um must be one of"),
    (lambda case: case["cascode"].update(fingers=19), "same fingers"),
    (lambda case: case["bias"].update(main_wiring_ohm=-0.1), "must not be negative"),
    (lambda case: case.pop("c_dec"), r"missing section \[c_dec\]"),
])
def test_bad_design(edit, words):
    case = table()
    edit(case)
    with pytest.raises(design.DesignError, match=words):
        design.parse(case)


# 4.2 mA main in 20 fingers and aux in 60, with the 0.1 mA bias allowance: the budget of
# 6 mA is met exactly at aux = (6 - 4.2 - 0.21 - 0.1) * 60 / 61 = 1.465574 mA
@pytest.mark.parametrize("aux, good", [(1.4655, True), (1.4656, False)])
def test_budget_counts_replicas_and_allowance(aux, good):
    case = table()
    case["bias"].update(main_ma=4.2, aux_ma=aux)
    if good:
        assert design.parse(case).supply_ma() == pytest.approx(4.2 + aux + 0.21 + aux / 60 + 0.1)
    else:
        with pytest.raises(design.DesignError, match="exceed the budget of 6 mA"):
            design.parse(case)


def test_whole_budget_in_core_fails():
    # the first point's 4.5 + 1.5 mA leaves nothing for the replicas
    case = table()
    case["bias"].update(main_ma=4.5, aux_ma=1.5)
    with pytest.raises(design.DesignError, match="6.35 mA of core, replicas"):
        design.parse(case)


def test_decoupling_between_supplies():
    chosen = design.read(DEFAULT)
    lines = re.findall(r"(?m)^XCD\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 ", netlist.lna_core(chosen))
    assert len(lines) == chosen.c_dec.units
    assert set(lines) == {("VDD", "VSS")}


def test_replica_parameters_against_hand_values():
    text = netlist.board(design.read(DEFAULT))
    # 4.2 mA over 20 fingers, 1.4 mA over 60, and M_C's density of 5.6 mA over 20 fingers of 5 um
    assert ".param imain=4.2m iaux=1.4m" in text
    assert "irep_main=0.21m nrep_main=20 rwire_main=2.5" in text
    assert "irep_aux=0.0233333m nrep_aux=60 rwire_aux=0.88" in text
    assert ".param wrep_cas=3.75 " in text
    # the budget's allowance for lna_bias, which the stand-in draws
    assert ".param iallowance=0.1m" in text


def test_capacitor_against_hand_value():
    # 4 units of (18.6 + 0.15) um squared at 2 fF/um2
    assert design.read(DEFAULT).c_ex.value_pf() == pytest.approx(4 * 2e-3 * 18.75 ** 2, rel=1e-9)


def test_bad_input_writes_nothing(tmp_path):
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs/lna900.toml").write_text(open("tests/cases/spec_nokit.toml").read())
    (tmp_path / "design.toml").write_text(open(DEFAULT).read())
    assert cli.main(["netlist", str(tmp_path / "design.toml"), "--root", str(tmp_path)]) == 2
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["design.toml", "lna900.toml", "specs"]


def test_good_input_writes_three_files(tmp_path):
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs/lna900.toml").write_text(open("specs/lna900.toml").read())
    (tmp_path / "design.toml").write_text(open(DEFAULT).read())
    assert cli.main(["netlist", str(tmp_path / "design.toml"), "--root", str(tmp_path)]) == 0
    assert (tmp_path / "cells/lna_core.spice").read_text().startswith("* lna_core: written by towline.netlist")


@pytest.mark.parametrize("path, words", [
    ("tests/cases/design_garbled.toml", "not valid TOML"),
    ("tests/cases/design_absent.toml", "no such design file"),
])
def test_missing_or_garbled_design(path, words):
    with pytest.raises(design.DesignError, match=words):
        design.read(path)


@pytest.mark.parametrize("centre, start, stop, points", [(900.0, 100e6, 6e9, 591), (868.0, 98e6, 6008e6, 592),
                                                         (868.5, 98.5e6, 6008.5e6, 592), (100.0, 100e6, 6e9, 591),
                                                         (6000.0, 100e6, 6e9, 591)])
def test_sp_grid_holds_the_band_centre(centre, start, stop, points):
    chosen = dataclasses.replace(spec.read("specs/lna900.toml"), band_centre_mhz=centre)
    found = netlist.sp_grid(chosen)
    assert found == (pytest.approx(start), pytest.approx(stop), points)
    grid = start + netlist.SP_STEP_HZ * np.arange(points)
    assert min(abs(grid - centre * 1e6)) < 1.0
    assert grid[0] <= 100e6 + netlist.SP_STEP_HZ and grid[-1] >= 6e9


def test_bench_parameters_of_another_band_centre():
    chosen = design.read(DEFAULT)
    other = dataclasses.replace(chosen, spec=dataclasses.replace(chosen.spec, band_centre_mhz=868.0))
    text = netlist.board(other)
    assert ".param fcentre=868e6\n" in text
    assert ".param ftone1=863e6 ftone2=873e6 twindow=1000n\n" in text
    assert ".param spstart=98e6 spstop=6008e6 sppoints=592\n" in text
    # omega L / Q at the new centre
    assert f"rlg={2 * 3.141592653589793 * 868e6 * chosen.board.l_g_nh * 1e-9 / 30:.6g}" in text
