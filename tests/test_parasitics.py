import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from towline import block, design, extract, linear, parasitics, predict, wnl

CASES = Path(__file__).parent / "cases" / "parasitics"
DESIGN = Path(__file__).parents[1] / "design" / "lna900" / "design.toml"


@pytest.fixture(scope="module")
def chosen():
    return design.read(DESIGN)


@pytest.fixture(scope="module")
def hand(chosen):
    return parasitics.read(CASES / "hand.spice", chosen)


def test_two_capacitors_on_one_pair_add(hand):
    # Cw0 from SA's source node and Cw1 from the SA pin, both to VSS subnodes: 2 + 3 fF
    assert hand.capacitance["sa", "vss"] == pytest.approx(5e-15, rel=1e-12)
    assert hand.capacitance["rfin", "sa"] == pytest.approx(5e-15, rel=1e-12)
    assert hand.capacitance["sb", "x"] == pytest.approx(1e-15, rel=1e-12)
    assert len(hand.capacitance) == 8
    # all that touches SA: 5 + 5 fF
    assert hand.to_ground("sa") == pytest.approx(10e-15, rel=1e-12)


def test_wiring_by_hand(hand, chosen):
    expected = {"sa_main": 2.0, "sb_aux": 3.0, "c_ex": 6.0, "gate_main": 40.0, "gate_aux": 30.0, "gate_cascode": 50.0}
    assert hand.wiring == pytest.approx(expected, rel=1e-9)
    models = parasitics.gate_models(chosen)
    assert hand.route["aux"] == pytest.approx(30.0 - models["aux"], rel=1e-9)
    # the gate model of 37 fingers of 5 um at tt is about 13.7 ohm
    assert 10 < models["main"] < 20


def test_groups_hold_every_capacitor_once(hand):
    grouped = [pair for name in parasitics.GROUPS for pair in hand.group(name)]
    assert sorted(grouped) == sorted(hand.capacitance)
    assert set(hand.group("x")) == {("sb", "x"), ("vss", "x")}
    assert set(hand.group("sb")) == {("sb", "vss")}
    with pytest.raises(parasitics.ParasiticsError, match="no group"):
        hand.group("vdd")


@pytest.mark.parametrize("case, says", [("missing_sb", "no capacitance on net sb"), ("garbled", "not a positive number"),
                                        ("unknown_net", "xcore_y"), ("no_ends", "no .ends")])
def test_a_bad_netlist_fails(case, says, chosen):
    with pytest.raises(parasitics.ParasiticsError, match=says):
        parasitics.read(CASES / f"{case}.spice", chosen)


def test_written_file_reads_back(hand, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(parasitics.text_of(hand, "a test"))
    found = parasitics.load(path)
    assert found.wiring == pytest.approx(hand.wiring, abs=1e-4)
    assert found.route == pytest.approx(hand.route, abs=1e-4)
    assert found.capacitance == pytest.approx(hand.capacitance, abs=1e-18)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("[route]", "[routes]"), "no \\[route\\]"),
    (lambda text: text.replace("sa_main = 2.0000", "sa_main = -2.0"), "not a non-negative number"),
    (lambda text: text.replace('"sa-vss"', '"vss-sa"'), "not a sorted pair"),
    (lambda text: text.replace("sb_aux = 3.0000\n", ""), "no wiring sb_aux"),
    (lambda text: text + "garbled line\n", "cannot be read"),
])
def test_a_bad_file_fails(edit, says, hand, tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(edit(parasitics.text_of(hand, "a test")))
    with pytest.raises(parasitics.ParasiticsError, match=says):
        parasitics.load(path)


def test_committed_file_loads():
    found = parasitics.load()
    assert found.capacitance["gb", "sa"] > 100e-15
    assert set(found.wiring) == set(parasitics.WIRING)
