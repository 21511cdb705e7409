import math
import sys
from pathlib import Path

import pytest

from towline import parasitics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitic_study"
sys.path.insert(0, str(ROOT / "benches"))

import parasitic_study  # noqa: E402

CORE = (CASES / "lna_core.spice").read_text()


def found():
    return parasitics.load(CASES / "parasitics.toml")


def made(names=parasitic_study.STEPS[:-1]):
    return {step.name: step for step in parasitic_study.steps(CORE, found(), names=names)}


def devices(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def added(step, before):
    """Lines of step that the step before it does not hold."""
    earlier = set(before.core.splitlines())
    return [line for line in step.core.splitlines()[1:] if line not in earlier]


def test_schematic_step_is_the_schematic():
    text = made(("schematic",))["schematic"].core
    assert text.splitlines()[1:] == CORE.splitlines()


def test_wiring_moves_every_main_source_and_leaves_the_capacitors_on_sa():
    text = made(("schematic", "wiring"))["wiring"].core
    main = devices(text, "XMA")
    assert len(main) == 2 and all(fields[3] == "SA_MAIN" and fields[2] == "RFIN" for fields in main)
    assert [fields[1:3] for fields in devices(text, "XCEX")] == [["RFIN_CEX", "SA"]] * 2
    assert [fields[1:3] for fields in devices(text, "XCC")] == [["GB", "SA"]] * 2
    assert all(fields[2:4] == ["GB_AUX", "SB_AUX"] for fields in devices(text, "XMB"))
    assert all(fields[2:4] == ["VDD", "X"] for fields in devices(text, "XMC"))
    assert devices(text, "XRGB") == [["XRGB", "VBA", "GB", "VSS", "sky130_fd_pr__res_xhigh_po", "W=0.69", "L=12.8"]]
    resistors = {fields[0]: (fields[1], fields[2], float(fields[3])) for fields in devices(text, "R")}
    assert resistors == {"Rsa_main": ("SA", "SA_MAIN", 1.5), "Rsb_aux": ("SB", "SB_AUX", 0.75),
                         "Rc_ex": ("RFIN", "RFIN_CEX", 9.0), "Rgate_aux": ("GB", "GB_AUX", 22.0)}


def test_wiring_leaves_the_gates_of_main_and_cascode_to_their_own_step():
    steps = made(("schematic", "wiring", "gates"))
    assert all(fields[2] == "RFIN" for fields in devices(steps["wiring"].core, "XMA"))
    text = steps["gates"].core
    assert all(fields[2] == "RFIN_MAIN" for fields in devices(text, "XMA"))
    assert all(fields[2] == "VDD_CASCODE" for fields in devices(text, "XMC"))
    assert added(steps["gates"], steps["wiring"])[-2:] == ["Rgate_main RFIN RFIN_MAIN 16",
                                                            "Rgate_cascode VDD VDD_CASCODE 25"]


@pytest.mark.parametrize("group", parasitics.GROUPS[1:])
def test_capacitor_group_adds_exactly_its_capacitors(group):
    steps = list(made().values())
    at = [step.name for step in steps].index(group)
    lines = added(steps[at], steps[at - 1])
    assert all(line.startswith("C") and len(line.split()) == 4 for line in lines)
    written = {tuple(sorted(net.lower() for net in line.split()[1:3])): float(line.split()[3]) for line in lines}
    expected = found().group(group)
    assert len(lines) == len(expected) and written.keys() == expected.keys()
    assert all(math.isclose(written[pair], farad, rel_tol=1e-6) for pair, farad in expected.items())


def test_groups_together_add_the_whole_extraction():
    text = made()["rest"].core
    total = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))
    assert math.isclose(total, sum(found().capacitance.values()), rel_tol=1e-6)


def test_bias_capacitors_stay_on_their_own_pins():
    text = made()["rest"].core
    assert "Crfin_vbm RFIN VBM 5e-16" in text.splitlines()
    assert "Cgb_vba GB VBA 2.5e-16" in text.splitlines()


def test_a_device_off_its_net_fails():
    core = CORE.replace("XMA2 X RFIN SA VSS", "XMA2 X RFIN VSS VSS")
    with pytest.raises(parasitic_study.StudyError, match="XMA2 has VSS at terminal 3, not SA"):
        parasitic_study.steps(core, found(), names=("wiring",))


def test_a_schematic_without_a_device_fails():
    core = "\n".join(line for line in CORE.splitlines() if not line.startswith("XCEX"))
    with pytest.raises(parasitic_study.StudyError, match="no device XCEX1"):
        parasitic_study.steps(core, found(), names=("wiring",))


def test_diffusion_spreads_each_nets_extracted_area_over_its_fingers():
    areas = parasitic_study.diffusion(CASES / "extracted.spice")
    text = parasitic_study.steps(CORE, found(), areas, names=("wiring", "gates", "diffusion"))[-1].core

    def params(fields):
        return {key: float(value) for key, value in (field.split("=") for field in fields[6:])}
    for fields in devices(text, "XMA"):
        assert params(fields) == pytest.approx({"W": 5, "L": 0.15, "ad": 0.7, "pd": 5.28, "as": 1.1, "ps": 7.89})
    for fields in devices(text, "XMB"):
        assert params(fields) == pytest.approx({"W": 10, "L": 0.15, "ad": 1.4, "pd": 10.28, "as": 1.9, "ps": 13.72})


def test_diffusion_with_another_finger_count_fails():
    areas = parasitic_study.diffusion(CASES / "extracted.spice")
    core = "\n".join(line for line in CORE.splitlines() if not line.startswith("XMB3"))
    with pytest.raises(parasitic_study.StudyError, match="M_B has 2 terminals on SB in the schematic and 3"):
        parasitic_study.steps(core, found(), areas, names=("diffusion",))


def test_post_figures():
    assert parasitic_study.figures((CASES / "post_cancel.log").read_text(), "post") == {
        "iip3_aux_dbm": 8.4891, "iip3_open_dbm": 3.16666, "iip3_gain_db": 5.32244}


@pytest.mark.parametrize("name, message", [
    ("post_bound.log", "printed no iip3_aux_dbm"),
    ("post_garbled.log", "17: line not understood: 'iip3_gain_db = 5.32244 dB'"),
    ("post_nan.log", "iip3_aux_dbm = nan is not a finite number"),
])
def test_a_post_without_its_figures_fails(name, message):
    with pytest.raises(parasitic_study.StudyError, match=message):
        parasitic_study.figures((CASES / name).read_text(), name)


def test_an_empty_post_fails():
    with pytest.raises(parasitic_study.StudyError, match="printed no iip3_aux_dbm"):
        parasitic_study.figures("", "post")


def test_a_gain_that_does_not_add_up_fails():
    text = (CASES / "post_cancel.log").read_text().replace("iip3_gain_db = 5.32244", "iip3_gain_db = 6.32244")
    with pytest.raises(parasitic_study.StudyError, match="not iip3_aux_dbm less iip3_open_dbm"):
        parasitic_study.figures(text, "post")


def test_a_step_that_has_not_run_fails(tmp_path):
    with pytest.raises(parasitic_study.StudyError, match="no run.log; the step has not run"):
        parasitic_study.reading(tmp_path)
    (tmp_path / "run.log").write_text("la#branch 0.00488202\nlb#branch 0.000320254\n")
    with pytest.raises(parasitic_study.StudyError, match="no post.log"):
        parasitic_study.reading(tmp_path)


def test_a_run_without_its_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("la#branch 0.00488202\n")
    (tmp_path / "post.log").write_text((CASES / "post_cancel.log").read_text())
    with pytest.raises(parasitic_study.StudyError, match="no lb#branch"):
        parasitic_study.reading(tmp_path)


DECK = ("lna cancel\n.include cells.spice\n.param sbopen=0\n.param wiring=1\nImain vdd rtop 1m\n"
        ".param tstep=4p start=100n window=200n\n.end\n")
STEPPED = DECK.replace("tstep=4p", "tstep=2.5p")


def test_only_the_schematic_step_takes_the_replicas_wiring_out():
    assert ".param wiring=0" in parasitic_study.deck_of(DECK, "schematic").splitlines()
    for step in parasitic_study.STEPS[1:]:
        assert parasitic_study.deck_of(DECK, step) == STEPPED


def test_every_step_runs_at_the_study_step():
    for step in parasitic_study.STEPS:
        assert ".param tstep=2.5p start=100n window=200n" in parasitic_study.deck_of(DECK, step).splitlines()


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".param wiring=1\n", ""), "holds 0 lines"),
    (DECK.replace(".param wiring=1\n", ".param wiring=1\n.param wiring=1\n"), "holds 2 lines"),
    (DECK.replace(".include cells.spice\n", ""), "does not include cells.spice"),
    (DECK.replace(".param tstep=4p start=100n window=200n\n", ""), "holds 0 lines '.param tstep='"),
    (DECK.replace(".end\n", ".param tstep=4p start=50n window=200n\n.end\n"), "holds 2 lines '.param tstep='"),
])
def test_a_base_deck_of_another_form_fails(deck, message):
    with pytest.raises(parasitic_study.StudyError, match=message):
        parasitic_study.deck_of(deck, "wiring")
