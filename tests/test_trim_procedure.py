# Tests of the one- and two-temperature trim procedures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_array  # noqa: E402
import trim_procedure as trim  # noqa: E402

READING = dict(vbe1=0.70, dvbe=0.0538, t0=27.0, vg0=1.20, eta=3.5)


# optimum ratio
def test_linear_vbe_gives_the_exact_ratio():
    # With ETA = 0 the CTAT and PTAT parts are both linear in T, so the ratio
    # (VG0 - Vbe1) / dVbe cancels the slope exactly.
    ratio = trim.optimum_ratio(0.70, 0.05, 27.0, 1.20, 0.0)
    print(f"ratio {ratio:.6f}, expected 10")
    assert ratio == pytest.approx(10.0, rel=1e-6)


def test_linear_vbe_does_not_depend_on_the_reading_temperature():
    vbe_cold = float(trim.base_emitter(-40.0, 0.70, 27.0, 1.20, 0.0))
    dvbe_cold = float(trim.delta_vbe(-40.0, 0.05, 27.0))
    ratio = trim.optimum_ratio(vbe_cold, dvbe_cold, -40.0, 1.20, 0.0)
    assert ratio == pytest.approx(10.0, rel=1e-6)


def test_curvature_puts_the_flat_point_near_twenty_degrees():
    ratio = trim.optimum_ratio(**READING)
    flat = trim.zero_slope_temp(ratio, **READING)
    print(f"ratio {ratio:.4f}, flat at {flat:g} C")
    assert 15.0 <= flat <= 25.0


def test_curvature_balances_the_ends_of_the_box():
    ratio = trim.optimum_ratio(**READING)
    temps = np.array([-40.0, 85.0])
    shape = (trim.base_emitter(temps, 0.70, 27.0, 1.20, 3.5)
             + ratio * trim.delta_vbe(temps, 0.0538, 27.0))
    assert abs(shape[0] - shape[1]) < 20e-6


def test_optimum_beats_its_neighbours():
    ratio = trim.optimum_ratio(**READING)
    best = trim.ratio_tc_ppm(ratio, **READING)
    for step in (-0.02, 0.02):
        assert trim.ratio_tc_ppm(ratio * (1 + step), **READING) > best


def test_optimum_agrees_with_a_scan():
    ratios = np.linspace(9.0, 13.0, 4001)
    tcs = [trim.ratio_tc_ppm(ratio, **READING) for ratio in ratios]
    scanned = ratios[int(np.argmin(tcs))]
    assert trim.optimum_ratio(**READING) == pytest.approx(scanned, abs=2e-3)


def test_larger_eta_needs_more_ptat():
    low = trim.optimum_ratio(0.70, 0.0538, 27.0, 1.20, 2.0)
    high = trim.optimum_ratio(0.70, 0.0538, 27.0, 1.20, 4.0)
    assert high > low


def test_larger_dvbe_needs_less_ptat():
    low = trim.optimum_ratio(0.70, 0.050, 27.0, 1.20, 3.5)
    high = trim.optimum_ratio(0.70, 0.060, 27.0, 1.20, 3.5)
    assert high == pytest.approx(low * 0.050 / 0.060, rel=1e-6)


def test_dvbe_drift_known_answer():
    # With ETA = 0, a drift tc makes the PTAT slope at 27 C dVbe (1/T0 + tc), so the
    # ratio that nulls the slope there is (VG0 - Vbe1) / T0 / (dVbe (1/T0 + tc)).
    tc = 3e-5
    kelvin = 27.0 + trim.KELVIN
    expected = (1.20 - 0.70) / kelvin / (0.05 * (1.0 / kelvin + tc))
    ratio = trim.optimum_ratio(0.70, 0.05, 27.0, 1.20, 0.0, tc)
    print(f"ratio {ratio:.5f}, slope-null ratio {expected:.5f}")
    assert ratio == pytest.approx(expected, rel=2e-3)
    assert ratio < 10.0 * (1 - 0.005)


def test_dvbe_drift_agrees_with_a_scan():
    ratios = np.linspace(9.0, 13.0, 4001)
    tcs = [trim.ratio_tc_ppm(ratio, **READING, dvbe_tc=2.4e-5) for ratio in ratios]
    scanned = ratios[int(np.argmin(tcs))]
    assert trim.optimum_ratio(**READING, dvbe_tc=2.4e-5) == pytest.approx(scanned, abs=2e-3)


def test_dvbe_drift_is_referred_to_27_degrees():
    # the same pair read at -40 C must ask for the same ratio
    tc = 2.4e-5
    dvbe_cold = float(trim.delta_vbe(-40.0, 0.0538, 27.0, tc))
    vbe_cold = float(trim.base_emitter(-40.0, 0.70, 27.0, 1.20, 3.5))
    warm = trim.optimum_ratio(0.70, 0.0538, 27.0, 1.20, 3.5, tc)
    cold = trim.optimum_ratio(vbe_cold, dvbe_cold, -40.0, 1.20, 3.5, tc)
    assert cold == pytest.approx(warm, rel=1e-6)


# codes
def test_reset_ratio_gives_the_reset_code():
    target = gen_array.R3_UNITS
    result = trim.code_for_r3(target)
    assert result.code == gen_array.TRIM_RESET
    assert not result.clamped


def test_code_counts_in_eighths_of_a_unit():
    base = gen_array.R3_BASE_UNITS
    assert trim.code_for_r3(base + 5.0).code == 40
    assert trim.code_for_r3(base + 0.125).code == 1
    assert trim.code_for_r3(base + 7.875).code == 63


def test_code_rounds_to_the_nearest():
    base = gen_array.R3_BASE_UNITS
    assert trim.code_for_r3(base + 4.0 + 0.06).code == 32
    assert trim.code_for_r3(base + 4.0 + 0.07).code == 33


def test_switch_resistance_lowers_the_code():
    base = gen_array.R3_BASE_UNITS
    plain = trim.code_for_r3(base + 4.0)
    switched = trim.code_for_r3(base + 4.0, switch_units=0.03)
    assert (plain.code, switched.code) == (32, 31)


def test_r3_from_weights():
    weights = trim.segment_weights()
    assert weights == [0.125, 0.25, 0.5, 1.0, 2.0, 4.0]
    base = gen_array.R3_BASE_UNITS
    assert trim.r3_units(0) == base
    assert trim.r3_units(32) == base + 4.0
    assert trim.r3_units(63) == pytest.approx(base + 7.875)
    assert trim.r3_units(0, switch_units=0.01) == pytest.approx(base + 0.06)


def test_codes_beyond_the_range_are_clamped():
    base = gen_array.R3_BASE_UNITS
    high = trim.code_for_r3(base + 20.0)
    low = trim.code_for_r3(base - 3.0)
    assert (high.code, high.clamped) == (63, True)
    assert (low.code, low.clamped) == (0, True)
    assert high.ideal > 63
    assert low.ideal < 0


def test_one_temperature_code_from_a_reading():
    # 124 units of R3 over 13 of R1 is the reset code, so a reading built to want
    # exactly that ratio (ETA = 0) must give code 32.
    r1 = gen_array.R1_UNITS
    ratio = gen_array.R3_UNITS / r1
    dvbe = 0.05
    vbe1 = 1.20 - ratio * dvbe
    result, found = trim.one_temperature_code(vbe1, dvbe, 27.0, 1.20, 0.0)
    assert found == pytest.approx(ratio, rel=1e-6)
    assert result.code == gen_array.TRIM_RESET


def test_one_temperature_code_moves_the_right_way():
    r1 = gen_array.R1_UNITS
    ratio = (gen_array.R3_UNITS + 1.0) / r1
    result, _ = trim.one_temperature_code(1.20 - ratio * 0.05, 0.05, 27.0, 1.20, 0.0)
    assert result.code == gen_array.TRIM_RESET + 8


# two temperatures
def test_two_temperature_known_answer():
    # 0.4 mV rise over 125 C is 3.2 uV/C; at 1.6 uV/C a code it takes two codes off
    result = trim.two_temperature_code(0.9990, 0.9994, 1.6e-6, reset=32)
    print(f"ideal {result.ideal:.3f}")
    assert result.ideal == pytest.approx(30.0, abs=1e-6)
    assert result.code == 30


def test_two_temperature_falling_slope_raises_the_code():
    result = trim.two_temperature_code(0.9994, 0.9990, 1.6e-6, reset=32)
    assert result.code == 34


def test_two_temperature_clamps():
    result = trim.two_temperature_code(0.98, 1.02, 1.6e-6, reset=32)
    assert (result.code, result.clamped) == (0, True)


# garbled or missing inputs
@pytest.mark.parametrize("field, value", [
    ("vbe1", None), ("vbe1", "0.7x"), ("vbe1", math.nan), ("dvbe", -0.05), ("dvbe", 0.0),
    ("vg0", 0.5), ("eta", math.inf), ("t0", None), ("vbe1", True), ("dvbe_tc", "2e-5x"),
    ("dvbe_tc", None)])
def test_bad_reading_raises(field, value):
    reading = dict(READING, **{field: value})
    with pytest.raises(trim.ProcedureError):
        trim.optimum_ratio(**reading)


def test_bad_target_raises():
    with pytest.raises(trim.ProcedureError):
        trim.code_for_r3(None)
    with pytest.raises(trim.ProcedureError):
        trim.code_for_r3("abc")


@pytest.mark.parametrize("args", [(None, 1.0, 1.6e-6), (1.0, "x", 1.6e-6), (1.0, 1.0, 0.0),
                                  (1.0, 1.0, math.nan), (1.0, 1.0, None)])
def test_bad_two_temperature_inputs_raise(args):
    with pytest.raises(trim.ProcedureError):
        trim.two_temperature_code(*args)


def test_command_line_prints_the_code(capsys):
    assert trim.main(["--e1", "0.70", "--e2", "0.6462", "--vg0", "1.2", "--eta", "3.5"]) == 0
    out = capsys.readouterr().out
    assert "trim_code = " in out


def test_command_line_rejects_a_garbled_reading(capsys):
    assert trim.main(["--e1", "0.7.0", "--e2", "0.6462", "--vg0", "1.2", "--eta", "3.5"]) == 1
