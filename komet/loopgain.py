"""Loop-gain and test-tone measurements of the oscillator core."""

import math

import numpy as np

from komet import describing


def _checked_sweep(frequency_hz, gain):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != gain.shape or frequency_hz.size < 2:
        raise ValueError("frequency and loop gain must be equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(gain))):
        raise ValueError("loop gain sweep holds a value that is not finite")
    order = np.argsort(frequency_hz)
    frequency_hz, gain = frequency_hz[order], gain[order]
    if not np.all(np.diff(frequency_hz) > 0):
        raise ValueError("loop gain sweep repeats a frequency")
    return frequency_hz, gain


def zero_degree_crossings(frequency_hz, gain):
    """Every point where the phase of L passes 0 degrees (mod 360).

    Returns (frequency, |L|) pairs, each interpolated linearly in phase
    between the two samples around it. A jump of the wrapped phase through
    180 degrees is a wrap, not a crossing.
    """
    frequency_hz, gain = _checked_sweep(frequency_hz, gain)
    phase = np.angle(gain)
    magnitude = np.abs(gain)
    crossings = []
    for index in range(len(phase) - 1):
        before, after = phase[index], phase[index + 1]
        if before == 0.0:
            crossings.append((frequency_hz[index], magnitude[index]))
            continue
        if before * after >= 0 or abs(after - before) >= math.pi:
            continue
        share = before / (before - after)
        frequency = frequency_hz[index] + share * (frequency_hz[index + 1] - frequency_hz[index])
        level = math.exp(math.log(magnitude[index]) + share * math.log(magnitude[index + 1] / magnitude[index]))
        crossings.append((frequency, level))
    if phase[-1] == 0.0:
        crossings.append((frequency_hz[-1], magnitude[-1]))
    return crossings


def zero_degree_gain(frequency_hz, gain):
    """Frequency and |L| of the strongest 0-degree point of a sweep.

    The mode that can start is the one with the largest gain where the loop
    phase is zero, so that crossing is taken. A sweep with none raises.
    """
    crossings = zero_degree_crossings(frequency_hz, gain)
    if not crossings:
        low, high = float(np.min(frequency_hz)), float(np.max(frequency_hz))
        raise ValueError(f"loop phase never passes 0 degrees between {low:.6g} and {high:.6g} Hz")
    return max(crossings, key=lambda crossing: crossing[1])


def mode_ratio(crystal_gain, high_pass_gain):
    """Crystal-mode loop gain over the high-pass mode's."""
    if not (math.isfinite(crystal_gain) and math.isfinite(high_pass_gain)):
        raise ValueError("loop gains must be finite")
    if crystal_gain <= 0 or high_pass_gain <= 0:
        raise ValueError("loop gains must be positive")
    return crystal_gain / high_pass_gain


def smallest(values):
    """Name and value of the smallest entry of a dict of figures."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    name = min(values, key=values.get)
    return name, values[name]


def tone_admittance(time_s, voltage_with, current_with, voltage_without, current_without, frequency_hz, cycles):
    """Incremental admittance at the test tone from runs with and without it.

    Both runs share one time grid. Their difference removes whatever the
    running circuit puts at the tone frequency on its own, so Y = dI1 / dV1.
    """
    voltage = np.asarray(voltage_with, dtype=float) - np.asarray(voltage_without, dtype=float)
    current = np.asarray(current_with, dtype=float) - np.asarray(current_without, dtype=float)
    delta_v = describing.fundamental(time_s, voltage, frequency_hz, cycles)
    delta_i = describing.fundamental(time_s, current, frequency_hz, cycles)
    if abs(delta_v) == 0 or abs(delta_i) == 0:
        raise ValueError("the test tone left no trace at its own frequency")
    return delta_i / delta_v


def motional_resistance(admittance_s, c0_f, frequency_hz):
    """Negative resistance the motional arm sees, -Re(1 / (Y + j w C0))."""
    total = complex(admittance_s) + 1j * 2 * math.pi * frequency_hz * c0_f
    if not (math.isfinite(total.real) and math.isfinite(total.imag)) or total == 0:
        raise ValueError(f"admittance {admittance_s!r} is not usable")
    return -(1.0 / total).real


def oscillation_frequency(time_s, signal, start_s, stop_s):
    """Frequency of a running oscillation from its rising mean crossings."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time_s >= start_s) & (time_s <= stop_s)
    time_s, signal = time_s[inside], signal[inside]
    if time_s.size < 8 or not np.all(np.isfinite(signal)):
        raise ValueError("too few finite samples to time the oscillation")
    signal = signal - np.mean(signal)
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 3:
        raise ValueError(f"fewer than two whole cycles between {start_s:.3g} and {stop_s:.3g} s")
    share = -signal[rising] / (signal[rising + 1] - signal[rising])
    crossings = time_s[rising] + share * (time_s[rising + 1] - time_s[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def common_window(tone_hz, other_hz, shortest, longest):
    """Tone cycles, from shortest to longest, that best hold whole cycles of both.

    Returns the count of tone cycles and how far the other frequency's count
    falls from a whole number, in cycles.
    """
    if not (tone_hz > 0 and other_hz > 0 and 0 < shortest <= longest):
        raise ValueError("frequencies and cycle counts must be positive")
    best = None
    for cycles in range(int(shortest), int(longest) + 1):
        other = cycles * other_hz / tone_hz
        residue = abs(other - round(other))
        if round(other) >= 1 and (best is None or residue < best[1]):
            best = (cycles, residue)
    if best is None:
        raise ValueError("no window holds a whole cycle of the slower frequency")
    return best
