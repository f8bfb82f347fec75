"""Frequency pulling of a change of pin admittance."""

import math

import numpy as np

from komet import crystal


def load_change(delta_c_pin_f, delta_g_pin_s, high_pass_x, frequency_hz=crystal.NOMINAL_HZ):
    """Change of the differential C_L in the running state.

    Two pins in series halve a per-pin change. More loss on the pins makes
    the current-limited core run with more negative capacitance, by
    delta_G / (2 pi f x) differential, so a conductance rise lowers C_L.
    """
    for value in (delta_c_pin_f, delta_g_pin_s, high_pass_x):
        if not math.isfinite(value):
            raise ValueError("admittance change or x is not finite")
    if high_pass_x <= 0:
        raise ValueError(f"x of {high_pass_x!r} is not positive")
    omega = 2.0 * math.pi * frequency_hz
    return delta_c_pin_f / 2.0 - delta_g_pin_s / 2.0 / (omega * high_pass_x)


def shift_ppm(delta_load_f, load_f, model):
    """Frequency change of a C_L change at C_L = load_f, in ppm."""
    if not (math.isfinite(delta_load_f) and math.isfinite(load_f)):
        raise ValueError("load or its change is not finite")
    return -model.slope_ppm_per_pf(load_f) * delta_load_f * 1e12


def pin_change(before, after):
    """Per-pin capacitance (F) and conductance (S) change of two pin admittances."""
    before, after = complex(before), complex(after)
    if not (np.isfinite(before) and np.isfinite(after)):
        raise ValueError("pin admittance is not finite")
    omega = 2.0 * math.pi * crystal.NOMINAL_HZ
    change = after - before
    return change.imag / omega, change.real


def larger(*shifts):
    """Largest magnitude of several frequency shifts."""
    values = np.asarray(shifts, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a frequency shift is missing or not finite")
    return float(np.abs(values).max())


def secant(amplitudes, values, target, reach=3.0):
    """Amplitude at which a value through two points reaches target.

    The answer may lie outside the pair by up to `reach` times its span, since
    the pair is placed around an estimate of the crossing.
    """
    (a1, a2), (v1, v2) = amplitudes, values
    for value in (a1, a2, v1, v2, target):
        if not math.isfinite(value):
            raise ValueError("amplitude or value is not finite")
    if a1 == a2 or v1 == v2:
        raise ValueError("the two points do not define a slope")
    amplitude = a1 + (target - v1) * (a2 - a1) / (v2 - v1)
    if abs(amplitude - 0.5 * (a1 + a2)) > reach * abs(a2 - a1):
        raise ValueError(f"crossing at {amplitude:.4g} V lies far outside {a1:.4g} to {a2:.4g} V")
    return amplitude


def between(amplitudes, values, amplitude):
    """Linear interpolation of complex values at one amplitude, through two points."""
    (a1, a2), (v1, v2) = amplitudes, values
    share = (amplitude - a1) / (a2 - a1)
    return v1 + share * (v2 - v1)
