"""Tests of the model's parameter fits, its comparison and the SystemVerilog model itself."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import model_bench  # noqa: E402

TEMPS = np.array([-40.0, -15.0, 10.0, 27.0, 60.0, 85.0])


# resistor fit
def test_relative_quadratic_known_answer():
    dt = TEMPS - 27.0
    values = 1602.2 * (1 + 4.4e-4 * dt + 1.05e-6 * dt ** 2)
    r0, tc1, tc2 = fit.relative_quadratic(TEMPS, values, 27.0)
    assert r0 == pytest.approx(1602.2, rel=1e-9)
    assert tc1 == pytest.approx(4.4e-4, rel=1e-6)
    assert tc2 == pytest.approx(1.05e-6, rel=1e-6)


def test_relative_quadratic_sign_of_slope():
    dt = TEMPS - 27.0
    _, tc1, _ = fit.relative_quadratic(TEMPS, 1000 * (1 - 2e-3 * dt), 27.0)
    assert tc1 == pytest.approx(-2e-3, rel=1e-6)


# base-emitter voltage
def test_base_emitter_known_answer():
    vbe = fit.base_emitter_value(TEMPS, 1.15, 0.70, 3.5, 27.0)
    vg0, vbe_nominal, eta = fit.base_emitter(TEMPS, vbe, 27.0)
    assert vg0 == pytest.approx(1.15, abs=1e-9)
    assert vbe_nominal == pytest.approx(0.70, abs=1e-9)
    assert eta == pytest.approx(3.5, abs=1e-6)


def test_base_emitter_falls_about_two_millivolts_a_degree():
    vbe = fit.base_emitter_value(np.array([26.0, 28.0]), 1.15, 0.70, 3.5, 27.0)
    slope = (vbe[1] - vbe[0]) / 2.0
    assert -2.0e-3 < slope < -1.0e-3


def test_delta_vbe_known_answer():
    dt = TEMPS - 27.0
    delta = 1.013 * (1 + 2.5e-5 * dt) * fit.thermal_voltage(TEMPS) * math.log(8.0)
    ideality, tc = fit.delta_vbe_ideality(TEMPS, delta, 27.0)
    assert ideality == pytest.approx(1.013, rel=1e-9)
    assert tc == pytest.approx(2.5e-5, rel=1e-5)


def test_thermal_voltage_at_room_temperature():
    assert float(fit.thermal_voltage(27.0)) == pytest.approx(25.865e-3, rel=1e-4)


def test_supply_slope_sign():
    assert fit.supply_slope([3.0, 3.3, 3.6], [1.0, 1.0003, 1.0006]) == pytest.approx(1e-3, rel=1e-6)
    assert fit.supply_slope([3.6, 3.0], [1.0, 1.0006]) == pytest.approx(-1e-3, rel=1e-6)


# worst difference, in both orders
def test_worst_difference_picks_the_largest_either_way():
    model = [1.000, 1.002, 0.995]
    circuit = [1.001, 1.000, 1.000]
    error, index = fit.worst_difference(model, circuit)
    assert error == pytest.approx(0.005)
    assert index == 2
    error, index = fit.worst_difference(circuit, model)
    assert error == pytest.approx(0.005)
    assert index == 2


def test_worst_difference_reversed_points():
    model = [0.995, 1.002, 1.000]
    circuit = [1.000, 1.000, 1.001]
    error, index = fit.worst_difference(model, circuit)
    assert error == pytest.approx(0.005)
    assert index == 0


# garbled input
@pytest.mark.parametrize("temps, values", [
    (TEMPS, np.append(TEMPS[:-1], np.nan)),
    (TEMPS[:2], np.array([1.0, 2.0])),
    (TEMPS, TEMPS[:-1]),
    (np.array([27.0, 27.0, 27.0]), np.array([1.0, 1.0, 1.0])),
])
def test_fit_rejects_garbled_points(temps, values):
    with pytest.raises(fit.FitError):
        fit.relative_quadratic(temps, values, 27.0)


def test_worst_difference_rejects_missing_points():
    with pytest.raises(fit.FitError):
        fit.worst_difference([1.0, 1.0], [1.0])
    with pytest.raises(fit.FitError):
        fit.worst_difference([], [])
    with pytest.raises(fit.FitError):
        fit.worst_difference([1.0, float("nan")], [1.0, 1.0])


# bench plumbing
def test_missing_figure_fails():
    sim = model_bench.Simulator(Path("."), "header", "netlist")
    with pytest.raises(model_bench.BenchError):
        sim.figures("rp = 2.15\nrm = 1.65\n", ("rp", "rm", "rn"), "outstage.sp")


def test_figures_read_from_measure_lines():
    sim = model_bench.Simulator(Path("."), "header", "netlist")
    text = "rp                  =  2.152729e+00 from=  7.0e-05 to=  8.0e-05\nrm = -1.5e-3\n"
    assert sim.figures(text, ("rp", "rm"), "outstage.sp") == {"rp": 2.152729, "rm": -1.5e-3}


def test_relative_includes_become_absolute():
    text = model_bench.absolute_includes(".include spice/sisbar_analog.spice\n.include /abs/x.spice\n")
    lines = text.splitlines()
    assert lines[0] == f".include {ROOT / 'spice/sisbar_analog.spice'}"
    assert lines[1] == ".include /abs/x.spice"


# the SystemVerilog model against its own equations
def test_model_equations(tmp_path):
    params = {"T_NOM": 27.0, "VDD_NOM": 3.3, "R_UNIT": 1600.0, "VG0": 1.15, "VBE_NOM": 0.70,
              "ETA": 3.5, "K": 0.5, "K_CM": 0.5, "R_CM": 550e3, "VOS_P": 1e-3, "VOS_N": -2e-3,
              "ROUT_P": 1000.0, "ROUT_N": 2000.0, "VOS": 1e-4, "K_VDD": 0.01, "R_SWITCH": 15.0}
    points = [(27.0, 3.3, 0.0, 40), (85.0, 3.3, 0.0, 40), (27.0, 3.6, 1e-6, 40), (27.0, 3.3, 0.0, 32),
              (27.0, 3.3, 0.0, 63), (27.0, 3.3, 0.0, 0)]
    table = model_bench.run_model(tmp_path, params, points)

    # same equations, by hand: code 40 leaves 1 + 4 units in R3 and closes four switches
    r3_units = {40: (125.0, 4), 32: (124.0, 5), 63: (127.875, 0), 0: (120.0, 6)}
    for (temp, vdd, load, code), vref in zip(points, table["vref"]):
        r_unit = 1600.0
        units, closed = r3_units[code]
        vt = fit.thermal_voltage(temp)
        vbe = fit.base_emitter_value(temp, 1.15, 0.70, 3.5, 27.0)
        r3 = units * r_unit + closed * 15.0
        current = (vt * math.log(8) - 1e-4) / (13 * r_unit) + (vbe - 1e-4) / r3
        k = 0.5 * (1 + 0.01 * (vdd - 3.3))
        expected = k * current * 204 * r_unit + 1e-3 + 2e-3 - 3000.0 * load
        assert vref == pytest.approx(expected, abs=1e-8)
    assert table["vref"][0] == pytest.approx(1.0, abs=0.05)

    # a larger code puts more R3 in and lowers Vref
    by_code = dict(zip([point[3] for point in points[3:]], table["vref"][3:]))
    assert by_code[0] > by_code[32] > by_code[63]


def test_model_power_down_sequence(tmp_path):
    model_bench.run_model(tmp_path, {"R_UNIT": 1600.0, "T_WAKE": 20e-6}, [(27.0, 3.3, 0.0, 32)])
    log = (tmp_path / "vvp.log").read_text()
    assert "wake-up after 20.0 us" in log
    assert "power-down, 8 checks, 0 failures" in log


def test_model_rejects_a_code_out_of_range(tmp_path):
    params = {"R_UNIT": 1600.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, params, [(27.0, 3.3, 0.0, 64)])


def test_model_counts_equal_the_array_generators():
    sys.path.insert(0, str(ROOT / "tools"))
    import gen_array
    assert model_bench.N_R1 == gen_array.R1_STRING_UNITS / gen_array.R1_STRINGS
    assert model_bench.N_R3_BASE == gen_array.R3_BASE_UNITS
    assert model_bench.N_R2 == gen_array.R2A_UNITS + gen_array.R2B_UNITS
    assert model_bench.TRIM_WEIGHTS == [gen_array.segment_weight(bit)
                                        for bit in range(gen_array.TRIM_BITS)]
    assert model_bench.TRIM_RESET == gen_array.TRIM_RESET
    assert model_bench.CHECK_CODE != model_bench.TRIM_RESET
