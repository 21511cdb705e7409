"""The bias stand-in in a transient of the board, and the supply current that it draws."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towline import design, extract, runlog, transient

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
NO_POLE = CASES / "standin_no_pole.spice"


def needs_ngspice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the sky130 models cannot load"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


def typical():
    return extract.corner("tt", ROOT / "signoff/lna.limits.toml")


# transients on the schematic at tt

def test_board_runs_two_nanoseconds(tmp_path):
    needs_ngspice()
    transient.write_run(tmp_path, typical(), root=ROOT)
    operating, found = transient.run(tmp_path)
    assert found["time"][-1] == pytest.approx(transient.STOP_S)

    # the gates sit on their servos' capacitors as on a decoupled bias
    for name in ("vbm", "vba"):
        assert np.max(np.abs(found[f"v({name})"] - operating[f"{name}_op"])) < 1e-5, name


def test_servo_without_a_pole_stops_the_run(tmp_path):
    needs_ngspice()
    transient.write_run(tmp_path, typical(), standin=NO_POLE, root=ROOT)
    with pytest.raises(transient.TransientError, match="(?i)timestep too small"):
        transient.run(tmp_path)


# supply current of the op bench

def op_currents(folder, standin):
    needs_ngspice()
    transient.write_run(folder, typical(), standin=standin, root=ROOT)
    title, rest = (ROOT / "benches/op.sp").read_text().split("\n", 1)
    rest = rest.replace("\n.control\n", "\n.param wiring=0\n.control\n", 1)
    (folder / "op.sp").write_text("\n".join([title, ".include models.spice", ".include cells.spice", rest]))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (folder / "run.log").write_text(done.stdout)
    extract.check_log(folder / "run.log")
    assert done.returncode == 0, done.stdout[-3000:]
    return runlog.logged(folder / "run.log", ("idd_ma", "main_ma", "aux_ma"))


# idd less the core's main and aux currents and the replicas' shares of them
@pytest.mark.parametrize("standin, drawn_ma", [(ROOT / "benches/standin.spice", 0.1), (NO_POLE, 0.0)],
                         ids=["standin", "without_allowance"])
def test_op_counts_the_allowance(tmp_path, standin, drawn_ma):
    currents = op_currents(tmp_path, standin)
    chosen = design.read(ROOT / "design/lna900/design.toml", root=ROOT)
    bias = chosen.bias
    replicas = bias.main_ma / chosen.main.fingers + bias.aux_ma / chosen.aux.fingers
    rest = currents["idd_ma"] - currents["main_ma"] - currents["aux_ma"] - replicas
    assert rest == pytest.approx(drawn_ma, abs=1e-4)
    assert currents["main_ma"] == pytest.approx(bias.main_ma, rel=0.03)
    assert currents["aux_ma"] == pytest.approx(bias.aux_ma, rel=0.03)


# the run check on written folders

GOOD_LOG = "vbm_op = 8.973184e-01\nvba_op = 6.503132e-01\nNo. of Data Rows : 810\n"
NAMES = ("time",) + transient.VECTORS


def raw_bytes(names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def written(folder, points=800, stop=transient.STOP_S, names=NAMES, log=GOOD_LOG):
    time = np.linspace(0, stop, points)
    rows = np.column_stack([time] + [np.full(points, 0.5)] * (len(names) - 1))
    (folder / "tran.raw").write_bytes(raw_bytes(names, rows))
    (folder / "run.log").write_text(log)
    return folder


def test_whole_run_passes(tmp_path):
    operating, found = transient.check(written(tmp_path))
    assert operating == {"vbm_op": 0.8973184, "vba_op": 0.6503132}
    assert found["time"].size == 800


@pytest.mark.parametrize("case, words", [
    ("one_point_short", "799 points, fewer than the 800"),
    ("ends_early", "ends at 1.9"),
    ("no_vector", "no vector v\\(vba\\)"),
    ("timestep", "Timestep too small"),
    ("aborted", "aborted"),
    ("no_operating_point", "vbm_op was not printed"),
    ("no_log", "wrote no log"),
    ("no_raw", "wrote no output"),
    ("garbled_raw", "garbled"),
])
def test_broken_run_fails(tmp_path, case, words):
    if case == "one_point_short":
        written(tmp_path, points=799)
    elif case == "ends_early":
        written(tmp_path, stop=1.9e-9)
    elif case == "no_vector":
        written(tmp_path, names=NAMES[:-1])
    elif case == "timestep":
        written(tmp_path, log=GOOD_LOG + 'doAnalyses: TRAN:  Timestep too small; time = 3.01219e-11, timestep = 3.125e-24: '
                                         'trouble with node "evba#branch"\n')
    elif case == "aborted":
        written(tmp_path, log=GOOD_LOG + "tran simulation(s) aborted\n")
    elif case == "no_operating_point":
        written(tmp_path, log="No. of Data Rows : 810\n")
    elif case == "no_log":
        written(tmp_path).joinpath("run.log").unlink()
    elif case == "no_raw":
        written(tmp_path).joinpath("tran.raw").unlink()
    elif case == "garbled_raw":
        written(tmp_path).joinpath("tran.raw").write_text("Title: test\nValues:\n 0 0.0 1.0\n")
    with pytest.raises(transient.TransientError, match=words):
        transient.check(tmp_path)
