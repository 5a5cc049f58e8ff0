# Device area estimate tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import device_area  # noqa: E402
from device_area import AreaError  # noqa: E402


def run_area(*args):
    return subprocess.run([sys.executable, "tools/device_area.py", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_known_answer_with_fingers_repeats_and_passives():
    areas, devices = device_area.cell_area("area_fingers", CASES)
    print(f"areas {areas}, devices {devices}")
    assert areas["MOS gate"] == pytest.approx(10 * 2 + 2 * 3 * 1)
    assert areas["res_high_po"] == pytest.approx(0.35 * 100 + 2 * 7)
    assert areas["cap_mim_m3_1"] == pytest.approx(10 * 5)
    assert areas["pnp"] == pytest.approx(6.7 * 6.7)
    assert devices == 7


def test_command_prints_block_and_total():
    result = run_area("--folder", str(CASES), "area_fingers")
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert "estimate" in result.stdout
    block = [line for line in result.stdout.splitlines() if line.startswith("area_fingers")]
    total = [line for line in result.stdout.splitlines() if line.startswith("total")]
    assert float(block[0].split()[-1]) == pytest.approx(169.89, abs=0.5)
    assert float(total[0].split()[-1]) == pytest.approx(169.89, abs=0.5)


def test_missing_file_fails():
    with pytest.raises(AreaError, match="missing netlist"):
        device_area.cell_area("area_absent", CASES)
    result = run_area("--folder", str(CASES), "area_absent")
    assert result.returncode != 0
    assert "missing netlist" in result.stderr


def test_garbled_device_line_fails():
    with pytest.raises(AreaError, match="not a plain number"):
        device_area.cell_area("area_garbled", CASES)
    assert run_area("--folder", str(CASES), "area_garbled").returncode != 0


def test_unknown_model_fails():
    with pytest.raises(AreaError, match="unknown device model"):
        device_area.cell_area("area_unknown_model", CASES)


def test_every_undrawn_block_reads():
    result = run_area()
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for cell in device_area.BLOCKS:
        line = [line for line in result.stdout.splitlines() if line.startswith(cell + " ")]
        assert line and float(line[0].split()[-1]) > 0


def test_shared_leaf_counts_inside_each_user():
    areas, devices = device_area.cell_area("area_shared_user", CASES,
                                           shared_cells=("area_shared_leaf",))
    assert areas["MOS gate"] == pytest.approx(2 * 8)
    assert areas["res_high_po"] == pytest.approx(3)
    assert devices == 3


def test_missing_shared_leaf_fails():
    with pytest.raises(AreaError, match="unknown device model"):
        device_area.cell_area("area_shared_user", CASES, shared_cells=())
