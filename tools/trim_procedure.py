#!/usr/bin/env python3
# SISBAR trim procedure

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_array  # noqa: E402
from measure import MeasureError, box_tc_ppm  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Box of the specification and the grid the optimum is sought on
BOX_LOW = -40.0
BOX_HIGH = 85.0
T_NOMINAL = 27.0
GRID = np.linspace(BOX_LOW, BOX_HIGH, 126)
SEARCH_STEPS = 80


class ProcedureError(Exception):
    pass


@dataclass
class TrimCode:
    code: int
    ideal: float
    clamped: bool


def _number(value, name, low=None, high=None):
    """A finite float within its range, or ProcedureError."""
    if value is None or isinstance(value, bool):
        raise ProcedureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ProcedureError(f"{name} is '{value}', not a number")
    if not math.isfinite(number):
        raise ProcedureError(f"{name} is not finite")
    if low is not None and number <= low:
        raise ProcedureError(f"{name} = {number:g} is not above {low:g}")
    if high is not None and number >= high:
        raise ProcedureError(f"{name} = {number:g} is not below {high:g}")
    return number


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


def base_emitter(temps, vbe1, t0, vg0, eta):
    """Vbe1(T) = VG0 - (VG0 - Vbe1(T0)) T/T0 - ETA Vt ln(T/T0)."""
    ratio = (np.asarray(temps, dtype=float) + KELVIN) / (t0 + KELVIN)
    return vg0 - (vg0 - vbe1) * ratio - eta * thermal_voltage(temps) * np.log(ratio)


def delta_vbe(temps, dvbe, t0, dvbe_tc=0.0):
    """dVbe(T) in proportion to T, times the pair's own drift (1 + dvbe_tc (T - 27 C))."""
    temps = np.asarray(temps, dtype=float)
    drift = (1.0 + dvbe_tc * (temps - T_NOMINAL)) / (1.0 + dvbe_tc * (t0 - T_NOMINAL))
    return dvbe * (temps + KELVIN) / (t0 + KELVIN) * drift


def check_reading(vbe1, dvbe, t0, vg0, eta, dvbe_tc=0.0):
    vbe1 = _number(vbe1, "Vbe1", 0.2, 1.1)
    dvbe = _number(dvbe, "dVbe", 0.0, 0.2)
    t0 = _number(t0, "T0", -60.0, 150.0)
    vg0 = _number(vg0, "VG0", vbe1, 2.0)
    eta = _number(eta, "ETA", -2.0, 10.0)
    dvbe_tc = _number(dvbe_tc, "dVbe drift", -1e-3, 1e-3)
    return vbe1, dvbe, t0, vg0, eta, dvbe_tc


def ratio_tc_ppm(ratio, vbe1, dvbe, t0, vg0, eta, dvbe_tc=0.0):
    """Box TC of Vbe1(T) + ratio dVbe(T), which Vref follows times k R2 / R3."""
    shape = base_emitter(GRID, vbe1, t0, vg0, eta) + ratio * delta_vbe(GRID, dvbe, t0, dvbe_tc)
    try:
        return box_tc_ppm(GRID, shape, t_nominal=T_NOMINAL, min_points=len(GRID))
    except MeasureError as error:
        raise ProcedureError(str(error))


def optimum_ratio(vbe1, dvbe, t0, vg0, eta, dvbe_tc=0.0):
    """R3/R1 that gives Vref the lowest box TC over -40 to 85 C."""
    reading = check_reading(vbe1, dvbe, t0, vg0, eta, dvbe_tc)
    vbe1, dvbe, t0, vg0, eta, dvbe_tc = reading

    # bracket around the ratio that nulls the slope at T0
    kelvin = t0 + KELVIN
    slope_vbe = -(vg0 - vbe1) / kelvin - eta * BOLTZMANN / CHARGE
    slope_dvbe = dvbe / kelvin + dvbe * dvbe_tc / (1.0 + dvbe_tc * (t0 - T_NOMINAL))
    centre = -slope_vbe / slope_dvbe
    low, high = 0.5 * centre, 1.5 * centre

    # golden-section search: the box TC is unimodal in the ratio
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    inner_low = high - golden * (high - low)
    inner_high = low + golden * (high - low)
    tc_low = ratio_tc_ppm(inner_low, *reading)
    tc_high = ratio_tc_ppm(inner_high, *reading)
    for _ in range(SEARCH_STEPS):
        if tc_low < tc_high:
            high, inner_high, tc_high = inner_high, inner_low, tc_low
            inner_low = high - golden * (high - low)
            tc_low = ratio_tc_ppm(inner_low, *reading)
        else:
            low, inner_low, tc_low = inner_low, inner_high, tc_high
            inner_high = low + golden * (high - low)
            tc_high = ratio_tc_ppm(inner_high, *reading)
    return 0.5 * (low + high)


def zero_slope_temp(ratio, vbe1, dvbe, t0, vg0, eta, dvbe_tc=0.0):
    """Temperature where Vbe1(T) + ratio dVbe(T) is flat, from the grid."""
    shape = base_emitter(GRID, vbe1, t0, vg0, eta) + ratio * delta_vbe(GRID, dvbe, t0, dvbe_tc)
    return float(GRID[int(np.argmax(shape))])


def r3_units(code, base=None, weights=None, switch_units=0.0):
    """R3 at a trim code: the base, every segment whose bit is set, and each closed switch."""
    base = gen_array.R3_BASE_UNITS if base is None else base
    weights = segment_weights() if weights is None else weights
    kept = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    closed = sum(1 for bit in range(len(weights)) if not code >> bit & 1)
    return base + kept + closed * switch_units


def segment_weights():
    return [gen_array.segment_weight(bit) for bit in range(gen_array.TRIM_BITS)]


def code_for_r3(target, base=None, weights=None, switch_units=0.0):
    """Code whose R3 lies nearest the target, clamped to the codes that exist."""
    target = _number(target, "R3 target", 0.0)
    switch_units = _number(switch_units, "switch resistance", -1e-12, 1.0)
    base = gen_array.R3_BASE_UNITS if base is None else base
    weights = segment_weights() if weights is None else weights
    codes = range(1 << len(weights))
    values = np.array([r3_units(code, base, weights, switch_units) for code in codes])
    code = int(np.argmin(np.abs(values - target)))
    lsb = min(weights)
    ideal = code + (target - values[code]) / lsb
    clamped = bool(target < values.min() - lsb / 2 or target > values.max() + lsb / 2)
    return TrimCode(code, ideal, clamped)


def one_temperature_code(vbe1, dvbe, t0, vg0, eta, dvbe_tc=0.0, r1_units=None, base=None,
                         weights=None, switch_units=0.0):
    """Code from E1 and E1 - E2 read at T0; returns the code and the R3/R1 it aims at."""
    r1_units = gen_array.R1_UNITS if r1_units is None else r1_units
    r1_units = _number(r1_units, "R1 units", 0.0)
    ratio = optimum_ratio(vbe1, dvbe, t0, vg0, eta, dvbe_tc)
    return code_for_r3(ratio * r1_units, base, weights, switch_units), ratio


def two_temperature_code(vref_low, vref_high, slope_per_code, reset=None, t_low=BOX_LOW,
                         t_high=BOX_HIGH, codes=None):
    """Code that nulls the end-to-end slope, from Vref at both ends of the box at the reset code."""
    vref_low = _number(vref_low, "Vref at the low temperature", 0.0, 10.0)
    vref_high = _number(vref_high, "Vref at the high temperature", 0.0, 10.0)
    slope_per_code = _number(slope_per_code, "slope per code")
    if slope_per_code == 0.0:
        raise ProcedureError("slope per code is zero, so no code can null the slope")
    t_low = _number(t_low, "low temperature")
    t_high = _number(t_high, "high temperature", t_low)
    reset = gen_array.TRIM_RESET if reset is None else reset
    codes = (1 << gen_array.TRIM_BITS) if codes is None else codes
    slope = (vref_high - vref_low) / (t_high - t_low)
    ideal = reset - slope / slope_per_code
    code = int(min(max(round(ideal), 0), codes - 1))
    clamped = bool(ideal < -0.5 or ideal > codes - 0.5)
    return TrimCode(code, ideal, clamped)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="one-temperature trim code from E1 and E2")
    parser.add_argument("--e1", required=True, help="E1 (Vbe1) in V")
    parser.add_argument("--e2", required=True, help="E2 in V")
    parser.add_argument("--t0", default="27", help="reading temperature in C")
    parser.add_argument("--vg0", required=True, help="pnp VG0 in V")
    parser.add_argument("--eta", required=True, help="pnp ETA")
    parser.add_argument("--dvbe-tc", default="0", help="drift of dVbe / T in 1/C")
    parser.add_argument("--switch", default="0", help="closed trim switch in units")
    args = parser.parse_args(argv)
    try:
        e1 = _number(args.e1, "E1")
        e2 = _number(args.e2, "E2")
        result, ratio = one_temperature_code(e1, e1 - e2, args.t0, args.vg0, args.eta,
                                             args.dvbe_tc, switch_units=args.switch)
    except ProcedureError as error:
        print(f"trim_procedure: {error}", file=sys.stderr)
        return 1
    print(f"r3_r1 = {ratio:.6f}")
    print(f"trim_code = {result.code}")
    print(f"trim_code_ideal = {result.ideal:.3f}")
    if result.clamped:
        print("trim_procedure: the code is clamped to the end of the range", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
