"""SISBAR model parameter fits and comparison."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class FitError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


def _points(temps, values, least, what):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1:
        raise FitError(f"{what}: {temps.size} temperatures against {values.size} values")
    if temps.size < least:
        raise FitError(f"{what}: {temps.size} points, at least {least} needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a value is not finite")
    if np.unique(temps).size < least:
        raise FitError(f"{what}: fewer than {least} distinct temperatures")
    return temps, values


def relative_quadratic(temps, values, t_nominal, what="fit"):
    """Fit values = v0 (1 + tc1 dt + tc2 dt^2); return v0, tc1, tc2."""
    temps, values = _points(temps, values, 3, what)
    dt = temps - t_nominal
    c2, c1, c0 = np.polyfit(dt, values, 2)
    if c0 == 0:
        raise FitError(f"{what}: zero at the nominal temperature")
    return c0, c1 / c0, c2 / c0


def absolute_quadratic(temps, values, t_nominal, what="fit"):
    """Fit values = v0 + tc1 dt + tc2 dt^2; return v0, tc1, tc2."""
    temps, values = _points(temps, values, 3, what)
    c2, c1, c0 = np.polyfit(temps - t_nominal, values, 2)
    return c0, c1, c2


def absolute_line(temps, values, t_nominal, what="fit"):
    """Fit values = v0 + tc dt; return v0, tc."""
    temps, values = _points(temps, values, 2, what)
    c1, c0 = np.polyfit(temps - t_nominal, values, 1)
    return c0, c1


def base_emitter(temps, vbe, t_nominal, what="vbe"):
    """Fit Vbe = VG0 - (VG0 - VBE_NOM) T/T0 - ETA Vt ln(T/T0); return VG0, VBE_NOM, ETA."""
    temps, vbe = _points(temps, vbe, 3, what)
    kelvin = temps + KELVIN
    t0 = t_nominal + KELVIN
    ratio = kelvin / t0
    basis = np.column_stack([1.0 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
    (vg0, vbe_nominal, eta), *_ = np.linalg.lstsq(basis, vbe, rcond=None)
    return vg0, vbe_nominal, eta


def base_emitter_value(temp, vg0, vbe_nominal, eta, t_nominal):
    ratio = (np.asarray(temp, dtype=float) + KELVIN) / (t_nominal + KELVIN)
    return vg0 - (vg0 - vbe_nominal) * ratio - eta * thermal_voltage(temp) * np.log(ratio)


def delta_vbe_ideality(temps, delta_vbe, t_nominal, what="dvbe"):
    """Fit dVbe = N (1 + tc dt) Vt ln 8; return N, tc."""
    temps, delta_vbe = _points(temps, delta_vbe, 2, what)
    ideality = delta_vbe / (thermal_voltage(temps) * math.log(8.0))
    n0, slope = absolute_line(temps, ideality, t_nominal, what)
    return n0, slope / n0


def supply_slope(vdds, values, what="slope"):
    """Least-squares slope of values against supply, from at least two supplies."""
    vdds, values = _points(vdds, values, 2, what)
    slope, _ = np.polyfit(vdds, values, 1)
    return slope


def worst_difference(model, circuit, what="difference"):
    """Largest |model - circuit| and the index where it falls."""
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape or model.size == 0:
        raise FitError(f"{what}: {model.size} model points against {circuit.size} circuit points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(circuit))):
        raise FitError(f"{what}: a value is not finite")
    errors = np.abs(model - circuit)
    index = int(np.argmax(errors))
    return float(errors[index]), index
