import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from towline import kit, mismatch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_study  # noqa: E402


def fingers_of(name, width=10, length=0.15):
    text = (CASES / name).read_text()
    return text, mismatch.aux_fingers(text, width, length)


def test_extracted_fingers_on_sb_either_way_round():
    text, found = fingers_of("extracted.spice")
    lines = text.splitlines()
    assert [lines[number].split()[0] for number in found] == ["X2", "X3"]


def test_schematic_fingers():
    text, found = fingers_of("schematic.spice")
    assert [text.splitlines()[number].split()[0] for number in found] == ["XMB1", "XMB2"]


def test_other_length_and_net_are_left_out():
    _, found = fingers_of("extracted.spice", length=0.3)
    assert len(found) == 1
    _, found = fingers_of("extracted.spice", width=5)
    assert found == []


@pytest.mark.parametrize("case", ["garbled_width.spice", "three_nodes.spice", "no_width.spice"])
def test_garbled_instance_fails(case):
    with pytest.raises(mismatch.MismatchError):
        fingers_of(case)


def test_offset_goes_in_series_with_each_gate():
    text, found = fingers_of("extracted.spice")
    shifted = mismatch.offset(text, found, [0.004, -0.002])
    lines = shifted.splitlines()
    x2 = next(line for line in lines if line.startswith("X2 "))
    source = lines[lines.index(x2) + 1].split()
    assert source[0].startswith("Vmbvt") and source[1] == x2.split()[2]
    assert source[2] == "xcore_gb__a_6733_n507t59"
    # a higher threshold is a lower gate
    assert float(source[4]) == pytest.approx(-0.004)
    x3 = next(line for line in lines if line.startswith("X3 "))
    assert float(lines[lines.index(x3) + 1].split()[4]) == pytest.approx(0.002)
    assert sum(line.startswith("Vmbvt") for line in lines) == 2
    assert len(set(line.split()[1] for line in lines if line.startswith("Vmbvt"))) == 2


def test_offset_count_must_match():
    text, found = fingers_of("extracted.spice")
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset(text, found, [0.001])
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset(text, [], [])
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset(text, found, [0.001, math.nan])


def test_draws_are_fixed_and_of_their_sigma():
    assert np.array_equal(mismatch.draws(3, 64, 0.004), mismatch.draws(3, 64, 0.004))
    assert not np.array_equal(mismatch.draws(3, 64, 0.004), mismatch.draws(4, 64, 0.004))
    many = mismatch.draws(1, 20000, 0.004)
    assert np.std(many) == pytest.approx(0.004, rel=0.02)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draws(1, 4, 0.0)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_spread_ends_in_both_orders(order):
    values = dict(zip(order, (6.05, 6.80, 7.40)))
    found = mismatch.spread(values)
    assert (found.least, found.least_at) == (6.05, order[0])
    assert (found.greatest, found.greatest_at) == (7.40, order[2])
    assert found.mean == pytest.approx(6.75)
    assert found.sigma == pytest.approx(np.std([6.05, 6.80, 7.40], ddof=1))


def test_spread_needs_two_finite_samples():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread({"a": 1.0})
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread({"a": 1.0, "b": math.inf})


def test_share_is_the_variance_ratio():
    whole = mismatch.spread({"a": 0.0, "b": 2.0})
    part = mismatch.spread({"a": 0.0, "b": 1.0})
    assert mismatch.share(part, whole) == pytest.approx(0.25)
    with pytest.raises(mismatch.MismatchError):
        mismatch.share(part, mismatch.spread({"a": 1.0, "b": 1.0}))


def test_finger_sigma_against_the_kit_formula():
    # sw_mm_vth0 of 3.356 mV over sqrt(10 x 0.15) um, times the kit's delvto shape at w 10, l 0.15:
    # (0.064/0.15 + 0.992)(0.0245 + 0.965)(0.056/1.5 + 0.999) = 1.4547
    aux = mismatch_study.designs.Transistor(64, 10, 0.15)
    assert mismatch_study.finger_sigma_v(aux) == pytest.approx(3.356e-3 / math.sqrt(1.5) * 1.4547, rel=1e-3)


def deck(shift, offsets):
    """Nominal fingers, the kit's threshold term at shift volts, each gate lowered by its offset."""
    lines = [f"* threshold against gate offset\n.lib {kit.models()} tt",
             f".param sw_vth0_sky130_fd_pr__nfet_01v8={shift}", "Vg g 0 0.57"]
    for index, offset in enumerate(offsets):
        lines += [f"Vd{index} d{index} 0 0.87", f"Voff{index} g{index} g dc {-offset}",
                  f"X{index} d{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15"]
    lines += [".control", "op"] + [f"print -1e6*i(vd{index})" for index in range(len(offsets))]
    return "\n".join(lines + [".endc", ".end", ""])


def currents_ua(folder, text):
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("-1e6*i(vd")]
    assert done.returncode == 0 and found, done.stdout[-2000:]
    return found


def test_gate_offset_is_the_kit_threshold_shift(tmp_path):
    # The kit scales sw_vth0 by the delvto shape (1.4547 at this size), so a 10 mV term is a
    # 14.547 mV threshold shift. The gate offset repeats its change of drain current within 3 %;
    # the rest is the threshold's own share in BSIM4's mobility term, which a gate offset leaves out.
    nominal, offset, other_sense = currents_ua(tmp_path, deck(0, [0, 0.010 * 1.4547, -0.010 * 1.4547]))
    [shifted] = currents_ua(tmp_path, deck(0.010, [0]))
    assert shifted < 0.8 * nominal
    assert (offset - nominal) / (shifted - nominal) == pytest.approx(1, abs=0.03)
    assert other_sense > 1.2 * nominal


def test_study_needs_every_signoff_sample(tmp_path):
    for index in range(1, 30):
        (tmp_path / f"tt_sample_{index}").mkdir()
    with pytest.raises(mismatch_study.StudyError, match="29 sample runs"):
        mismatch_study.signoff_samples(tmp_path)
    with pytest.raises(mismatch_study.StudyError, match="0 sample runs"):
        mismatch_study.signoff_samples(tmp_path / "missing")


def test_study_refuses_a_netlist_with_other_fingers(tmp_path):
    base = tmp_path / "base"
    base.mkdir()
    (base / "run.sp").write_text("* deck\n")
    aux = mismatch_study.designs.Transistor(64, 10, 0.15)
    with pytest.raises(mismatch_study.StudyError, match="2 fingers of M_B, the design 64"):
        mismatch_study.write_run(1, (CASES / "extracted.spice").read_text(), aux, 0.004, base=base,
                                 spiceinit=base / "run.sp", root=tmp_path / "runs")


def test_study_writes_each_sample_with_its_own_offsets(tmp_path):
    base = tmp_path / "base"
    base.mkdir()
    (base / "run.sp").write_text("* deck\n")
    aux = mismatch_study.designs.Transistor(2, 10, 0.15)
    cells = (CASES / "extracted.spice").read_text()
    one = mismatch_study.write_run(1, cells, aux, 0.004, base=base, spiceinit=base / "run.sp", root=tmp_path / "runs")
    two = mismatch_study.write_run(2, cells, aux, 0.004, base=base, spiceinit=base / "run.sp", root=tmp_path / "runs")
    first, second = ((folder / "cells.spice").read_text() for folder in (one, two))
    assert first != second and first.count("Vmbvt") == second.count("Vmbvt") == 2
