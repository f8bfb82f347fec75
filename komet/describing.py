"""Describing-function measurements from driven-sine runs."""

import math

import numpy as np


def fundamental(time_s, signal, frequency_hz, cycles):
    """Complex amplitude of the fundamental over the last whole `cycles`.

    The phase is that of a cosine at t = 0, so a signal A cos(wt + p) gives
    A exp(jp). The samples may be unevenly spaced, as a transient writes them.
    """
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 8:
        raise ValueError("time and signal must be equal 1-D arrays of at least 8 samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("signal is not finite or time is not increasing")
    if cycles <= 0 or frequency_hz <= 0:
        raise ValueError("cycles and frequency must be positive")
    window = cycles / frequency_hz
    start = time_s[-1] - window
    if start < time_s[0] - 1e-15:
        raise ValueError(f"record of {time_s[-1] - time_s[0]:.3g} s is shorter than {cycles} cycles")

    # resample the window evenly, 256 points a cycle
    points = int(256 * cycles)
    grid = start + (np.arange(points) + 0.5) * window / points
    values = np.interp(grid, time_s, signal)
    phase = 2.0 * math.pi * frequency_hz * grid
    return 2.0 * np.mean(values * np.exp(-1j * phase))


def admittance(time_s, voltage, current, frequency_hz, cycles):
    """Large-signal admittance I1 / V1 at the fundamental."""
    v1 = fundamental(time_s, voltage, frequency_hz, cycles)
    if abs(v1) == 0:
        raise ValueError("no drive at the fundamental")
    return fundamental(time_s, current, frequency_hz, cycles) / v1


def crossing_amplitude(amplitudes, resistances, target):
    """Amplitude at which a falling series resistance reaches `target`.

    The motional arm settles where the chip's negative resistance has fallen
    to the crystal's R1. Points are sorted by amplitude; the first falling
    crossing is interpolated. A set that never crosses raises.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if amplitudes.shape != resistances.shape or amplitudes.size < 2:
        raise ValueError("need at least two amplitude points")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(resistances))):
        raise ValueError("amplitudes and resistances must be finite")
    order = np.argsort(amplitudes)
    amplitudes, resistances = amplitudes[order], resistances[order]
    for index in range(len(amplitudes) - 1):
        high, low = resistances[index], resistances[index + 1]
        if high >= target > low:
            share = (high - target) / (high - low)
            return amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index])
    raise ValueError(f"negative resistance never falls through {target} ohm over {amplitudes.min():.3g} to {amplitudes.max():.3g} V")
