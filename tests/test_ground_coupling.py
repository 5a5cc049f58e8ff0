# Coupling capacitance lumped to ground

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))

import ground_coupling  # noqa: E402


def lumped(name):
    lines = (CASES / name).read_text().splitlines()
    return ground_coupling.lump(lines, "VSS")


def caps(out):
    return {line.split()[1]: float(line.split()[3]) for line in out if line.startswith("Cg")}


def test_each_net_keeps_its_coupling_and_ground_capacitance():
    out, coupled, total = lumped("coupled_array.spice")
    print(out)
    assert coupled == 1
    values = caps(out)
    assert abs(values["A"] - 3e-15) < 1e-21
    assert abs(values["B"] - 1.5e-15) < 1e-21
    assert abs(total - 4.5e-15) < 1e-21


def test_nothing_else_changes_and_caps_stay_inside_the_subcircuit():
    out, _, _ = lumped("coupled_array.spice")
    assert out[-1] == ".ends pair"
    assert "X0 A B VSS sky130_fd_pr__res_high_po_1p41 l=5.75" in out
    assert not [line for line in out if line.startswith("Cw")]


def test_a_capacitor_without_value_fails():
    try:
        lumped("coupled_garbled.spice")
    except ValueError as error:
        assert "unreadable capacitor" in str(error)
    else:
        raise AssertionError("a garbled capacitor was accepted")


def test_a_missing_file_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/ground_coupling.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_ground_that_is_no_port_fails():
    lines = (CASES / "coupled_array.spice").read_text().splitlines()
    try:
        ground_coupling.lump(lines, "GND")
    except ValueError as error:
        assert "not a port" in str(error)
    else:
        raise AssertionError("a ground net that is no port was accepted")
