"""The sp deck run by ngspice on stand-in two-ports, and its post."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from towline import runlog, twoport

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"

# the pins that a stand-in two-port leaves unused
TIES = """Rsa sa vss 1k
Rsb sb vss 1k
Rvdd vdd vss 10k
Rvbm vbm vss 1meg
Rvba vba vss 1meg
"""

# L-pad of 30 ohm in series and 100 ohm to ground at the output. On 50 ohm ports
# Zin = 30 + 100 || 50 = 190/3 and Zout = 100 || 80 = 400/9 ohm.
LPAD = """
.subckt lna rfin sa sb out vdd vss vbm vba
Rseries rfin out 30
Rshunt out 0 100
""" + TIES + """.ends
"""
LPAD_S = np.array([[2 / 17, 10 / 17], [10 / 17, -1 / 17]])

# 6.02 dB pi attenuator, matched to 50 ohm
PI = """
.subckt lna rfin sa sb out vdd vss vbm vba
Rin rfin 0 150
Rseries rfin out 37.5
Rout out 0 150
""" + TIES + """.ends
"""
PI_S = np.array([[0, 0.5], [0.5, 0]])

# Board parts between the ports and the stand-in, made negligible. Each series part
# is under 1e-4 ohm and the shunt Ld over 6e6 ohm from 0.1 to 6 GHz. Keep the values
# moderate, as cblock = cout = 1 F with ld = 1 H left errors of 2e-4 at a few points.
BARE_BOARD = ".param cblock=1m lg=1e-15 rlg=1e-6 ld=10m cout=1m"


def bench(folder, stub, edits=(), params="", design_edits=()):
    """Run benches/sp.sp in folder on a stand-in lna, with text edits of the deck, and return the log."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the sky130 models of board.spice cannot load"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"

    text = (BENCHES / "sp.sp").read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in benches/sp.sp"
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    assert "\n.control\n" in rest, "benches/sp.sp has no .control line"
    rest = rest.replace("\n.control\n", f"\n{params}\n.control\n", 1)
    models = f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    (folder / "sp.sp").write_text("\n".join([title, models, stub, rest]))
    for name in ("design.spice", "board.spice", "standin.spice"):
        shutil.copy(BENCHES / name, folder / name)
    design = (folder / "design.spice").read_text()
    for old, new in design_edits:
        assert old in design, f"{old!r} is not in benches/design.spice"
        design = design.replace(old, new)
    (folder / "design.spice").write_text(design)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    run = subprocess.run(["ngspice", "-b", "sp.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(run.stdout)
    errors = [line for line in run.stdout.splitlines() if line.lower().startswith("error")]
    assert run.returncode == 0 and not errors, run.stdout[-3000:]
    return run.stdout


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "sp_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def test_bench_passes_its_post(tmp_path):
    log = bench(tmp_path, LPAD)
    assert "rsource = " in log and "rload = " in log
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"mu_min", "mu_min_ghz", "mu_min_above_500mhz", "mu_min_above_500mhz_ghz"}
    assert printed["mu_min"] <= printed["mu_min_above_500mhz"]
    assert printed["mu_min_above_500mhz_ghz"] > 0.5


def test_another_band_centre_is_a_point_of_both_grids(tmp_path):
    bench(tmp_path, LPAD, params=BARE_BOARD, design_edits=[(".param fcentre=900e6", ".param fcentre=868e6"),
                                              (".param spstart=100e6 spstop=6000e6 sppoints=591",
                                               ".param spstart=98e6 spstop=6008e6 sppoints=592")])
    assert runlog.logged(tmp_path / "run.log", ("fcentre_hz",))["fcentre_hz"] == 868e6
    network = twoport.read(tmp_path / "lna.s2p")
    frequencies = np.asarray(network.f)
    assert len(frequencies) == 592 and frequencies[0] == pytest.approx(98e6) and frequencies[-1] == pytest.approx(6008e6)
    assert min(abs(frequencies - 868e6)) < 1.0
    # the bare board's L-pad, read at the band centre
    assert runlog.logged(tmp_path / "run.log", ("s11_db",))["s11_db"] == pytest.approx(20 * np.log10(2 / 17), abs=1e-3)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr


def test_wrong_port_impedance_fails(tmp_path):
    bench(tmp_path, LPAD, edits=[("portnum 2 z0 {rload}", "portnum 2 z0 75")])
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:") and "dB apart" in result.stderr
    assert "mu_min" not in result.stdout


def test_wrong_reference_label_fails(tmp_path):
    bench(tmp_path, LPAD, edits=[(".csparam rbase={rload}", ".csparam rbase=75")])
    assert "# Hz S RI R 75" in (tmp_path / "lna.s2p").read_text()
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:") and "dB apart" in result.stderr


@pytest.mark.parametrize("stub, expected", [(LPAD, LPAD_S), (PI, PI_S)], ids=["l_pad", "pi_attenuator"])
def test_both_analyses_match_the_hand_figures(tmp_path, stub, expected):
    bench(tmp_path, stub, params=BARE_BOARD)
    resistances = runlog.logged(tmp_path / "run.log", ("rsource", "rload"))
    assert resistances == {"rsource": 50, "rload": 50}

    touchstone = twoport.read(tmp_path / "lna.s2p")
    ac = twoport.read_ac(tmp_path / "lna_ac.txt", 50, 50)
    twoport.same_grid(touchstone, ac)
    for network in (touchstone, ac):
        assert len(network.f) == 591
        assert network.f[0] == pytest.approx(100e6) and network.f[-1] == pytest.approx(6e9)
        assert np.max(abs(network.s - expected)) < 1e-5, network.name

    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
