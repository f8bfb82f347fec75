"""Phase margin of a broken feedback loop."""

import math
from dataclasses import dataclass

import numpy as np

# Adjacent points further apart than this in phase leave the unwrapping in doubt
LARGEST_PHASE_STEP_DEG = 60.0


@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    margin_deg: float


def _checked_sweep(frequency_hz, gain):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != gain.shape or frequency_hz.size < 3:
        raise ValueError("frequency and loop gain must be equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(gain))):
        raise ValueError("loop gain sweep holds a value that is not finite")
    if np.any(frequency_hz <= 0) or not np.all(np.diff(frequency_hz) > 0):
        raise ValueError("loop gain sweep must rise in frequency from above 0 Hz")
    if np.any(gain == 0):
        raise ValueError("loop gain sweep holds a zero, so its phase can't be read")
    return frequency_hz, gain


def phase_deg(frequency_hz, gain):
    """Unwrapped phase of the return ratio, its first point within (-180, 180] degrees.

    A step of more than LARGEST_PHASE_STEP_DEG between two points raises,
    because the sweep is then too coarse to tell a lag from a lead.
    """
    frequency_hz, gain = _checked_sweep(frequency_hz, gain)
    wrapped = np.degrees(np.angle(gain))
    steps = (np.diff(wrapped) + 180.0) % 360.0 - 180.0
    if np.any(np.abs(steps) > LARGEST_PHASE_STEP_DEG):
        index = int(np.argmax(np.abs(steps)))
        raise ValueError(f"loop phase steps {steps[index]:.1f} degrees between {frequency_hz[index]:.6g} "
                         f"and {frequency_hz[index + 1]:.6g} Hz, too far to unwrap")
    return np.concatenate([[wrapped[0]], wrapped[0] + np.cumsum(steps)])


def crossings(frequency_hz, gain):
    """Every point where |T| passes 1, with its phase margin.

    T is the return ratio, minus the sensed over the driven voltage, so a
    negative-feedback loop starts near 0 degrees. The margin is 180 less the
    magnitude of the unwrapped phase, which reads a lag and a lead alike.
    Each crossing is interpolated in log frequency and log |T|.
    """
    frequency_hz, gain = _checked_sweep(frequency_hz, gain)
    phase = phase_deg(frequency_hz, gain)
    level = np.log(np.abs(gain))
    found = []
    for index in range(len(level) - 1):
        before, after = level[index], level[index + 1]
        if before == 0.0:
            share = 0.0
        elif before * after < 0:
            share = before / (before - after)
        else:
            continue
        low, high = math.log(frequency_hz[index]), math.log(frequency_hz[index + 1])
        frequency = math.exp(low + share * (high - low))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append(Crossing(frequency, 180.0 - abs(angle)))
    if level[-1] == 0.0:
        found.append(Crossing(float(frequency_hz[-1]), 180.0 - abs(float(phase[-1]))))
    return found


def phase_margin(frequency_hz, gain):
    """The crossing of least margin, or None when |T| stays below 1.

    A loop whose gain never reaches 1 has no margin to read and can't
    oscillate on its own. A sweep that ends with |T| still at 1 or above has
    not found the loop's last crossing, so it raises.
    """
    frequency_hz, gain = _checked_sweep(frequency_hz, gain)
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1.0:
        raise ValueError(f"|T| is {magnitude[-1]:.3g} at the sweep's end ({frequency_hz[-1]:.6g} Hz), "
                         f"so the last unity crossing lies beyond it")
    found = crossings(frequency_hz, gain)
    if not found:
        return None
    return min(found, key=lambda crossing: crossing.margin_deg)


def smallest(margins):
    """Name and crossing of the least margin among loops, None for a loop that never crosses.

    Returns (None, None) when no loop reaches a gain of 1.
    """
    if not margins:
        raise ValueError("no loop margins to compare")
    crossed = {name: crossing for name, crossing in margins.items() if crossing is not None}
    if not crossed:
        return None, None
    name = min(crossed, key=lambda key: crossed[key].margin_deg)
    return name, crossed[name]
