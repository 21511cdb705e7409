import subprocess
import sys
from pathlib import Path

import pytest

from towline import wiring

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def solve(case, pin="SA", gate="RFIN"):
    return wiring.resistance(wiring.read(CASES / f"wiring_{case}.spice"), pin, gate)


# SA - 1 ohm - a, a - 2 ohm - t1, a - 4 ohm - t2, 0.5 A at each terminal:
# V(a) = 1, V(t1) = 2, V(t2) = 3, so the mean is 2.5 and the largest 3
@pytest.mark.parametrize("case", ["hand", "reversed", "swapped", "continued", "other_gate"])
def test_hand_network(case):
    found = solve(case)
    assert found.count == 2
    assert found.mean == pytest.approx(2.5, rel=1e-12)
    assert found.largest == pytest.approx(3.0, rel=1e-12)


def test_terminal_on_the_pin_node():
    # V(SA) = 0, V(a) = 0.5, V(t2) = 0.5 + 4 * 0.5 = 2.5
    found = solve("pin_node")
    assert found.count == 2
    assert found.mean == pytest.approx(1.25, rel=1e-12)
    assert found.largest == pytest.approx(2.5, rel=1e-12)


def test_command_line(capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), "--pin", "SA", "--gate", "RFIN"]) == 0
    out = capsys.readouterr().out
    assert out == "SA to 2 terminals of RFIN devices: 2.500 ohm mean, 3.000 ohm largest\n"


def test_module_runs():
    result = subprocess.run([sys.executable, "-m", "towline.wiring", str(CASES / "wiring_island.spice"),
                             "--pin", "SA", "--gate", "RFIN"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: terminal SA__t2 is not joined to SA")


# failing inputs
@pytest.mark.parametrize("case, match", [
    ("garbled_value", r"Rw1 has value '2\.0\.1'"),
    ("zero_value", r"Rw1 has value '0'"),
    ("missing_value", "line not understood: Rw1"),
    ("unknown_line", "line not understood: L0"),
    ("no_body", "X0 has too few fields"),
    ("no_model", "X0 has no model"),
    ("no_subckt", "no .subckt"),
    ("no_ends", "no .ends"),
])
def test_unreadable_netlist(case, match):
    with pytest.raises(wiring.WiringError, match=match):
        wiring.read(CASES / f"wiring_{case}.spice")


@pytest.mark.parametrize("case, pin, gate, match", [
    ("hand", "SC", "RFIN", "SC is not a port"),
    ("hand", "SA", "VBM", "no device with its gate on VBM"),
    ("hand", "SA", "RFI", "no device with its gate on RFI"),
    ("hand", "VSS", "RFIN", "no device with its gate on RFIN has a terminal on VSS"),
    ("island", "SA", "RFIN", "terminal SA__t2 is not joined to SA"),
    ("joined_nets", "SA", "RFIN", "joins SA to another net"),
])
def test_unsolvable_network(case, pin, gate, match):
    with pytest.raises(wiring.WiringError, match=match):
        solve(case, pin, gate)


@pytest.mark.parametrize("path", [CASES / "wiring_absent.spice", CASES])
def test_missing_file(path, capsys):
    assert wiring.main([str(path), "--pin", "SA", "--gate", "RFIN"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"error: {path}: cannot be read")
