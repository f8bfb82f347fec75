"""Envelope model of the amplitude regulator."""

import math
from dataclasses import dataclass

import numpy as np


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ValueError("input is not finite")


def plane(amplitudes, tails, resistances):
    """Fit R = R0 + dR/dA (A - A0) + dR/dI (I - I0) about the first point.

    Returns (R0, dR/dA, dR/dI). Three points give an exact plane, more a
    least-squares one. Points that do not span both directions raise.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    tails = np.asarray(tails, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if not amplitudes.shape == tails.shape == resistances.shape or amplitudes.size < 3:
        raise ValueError("need at least three points of equal length")
    _finite(amplitudes, tails, resistances)
    matrix = np.column_stack([np.ones_like(amplitudes), amplitudes - amplitudes[0], tails - tails[0]])
    if np.linalg.matrix_rank(matrix, tol=1e-12 * np.abs(matrix).max()) < 3:
        raise ValueError("points do not span amplitude and tail current")
    solution, *_ = np.linalg.lstsq(matrix, resistances, rcond=None)
    return tuple(float(value) for value in solution)


@dataclass(frozen=True)
class EnvelopeLoop:
    """Linearised amplitude loop about the regulated point.

    The motional current obeys dI/dt = (R_neg - R1) / (2 L1) I, and the pin
    amplitude A follows it in proportion, so a small change gives
    d(dA)/dt = A / (2 L1) (dR/dA dA + dR/dI_tail dI_tail).
    """

    amplitude_v: float
    inductance_h: float
    dr_da: float
    dr_dtail: float
    detector_gain: float
    detector_tau_s: float

    def __post_init__(self):
        _finite(self.amplitude_v, self.inductance_h, self.dr_da, self.dr_dtail,
                self.detector_gain, self.detector_tau_s)
        if self.amplitude_v <= 0 or self.inductance_h <= 0 or self.detector_tau_s < 0:
            raise ValueError("amplitude, L1 and detector time constant must be positive")
        if self.dr_da >= 0:
            raise ValueError(f"dR/dA of {self.dr_da:.4g} ohm/V does not fall with amplitude, so the envelope has no stable pole")

    @property
    def envelope_rate(self):
        """Pole of the envelope in 1/s, the rate of its own recovery."""
        return -self.amplitude_v * self.dr_da / (2.0 * self.inductance_h)

    def envelope(self, frequency_hz):
        """Pin amplitude per ampere of tail current."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return self.amplitude_v * self.dr_dtail / (2.0 * self.inductance_h) / (s + self.envelope_rate)

    def detector(self, frequency_hz):
        """vpeak per volt of pin amplitude."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return self.detector_gain / (1.0 + s * self.detector_tau_s)

    def loop_gain(self, frequency_hz, regulator):
        """Return ratio around the loop, positive at DC for negative feedback.

        regulator is the tail current per volt of vpeak at each frequency,
        negative at DC because a higher vpeak lowers the tail.
        """
        regulator = np.asarray(regulator, dtype=complex)
        _finite(regulator)
        return -self.envelope(frequency_hz) * self.detector(frequency_hz) * regulator


@dataclass(frozen=True)
class Margin:
    margin_deg: float
    frequency_hz: float
    dc_gain: float
    crosses: bool


def phase_margin(frequency_hz, loop):
    """Phase margin at the first unity crossing of a return ratio.

    The return ratio must start above zero phase at DC (negative feedback).
    A loop that never reaches unity gives the phase margin at its largest
    gain and crosses = False. A loop still above unity at the last
    frequency raises, since its crossing was not reached.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != loop.shape or frequency_hz.size < 2:
        raise ValueError("frequencies and loop gain must be equal 1-D arrays")
    _finite(frequency_hz, loop)
    if not np.all(np.diff(frequency_hz) > 0) or frequency_hz[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if loop[0].real <= 0:
        raise ValueError(f"loop gain {loop[0]:.4g} at the lowest frequency is not negative feedback")
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    dc_gain = float(magnitude[0])

    # Take the largest gain when unity is never reached
    if magnitude.max() < 1.0:
        peak = int(np.argmax(magnitude))
        return Margin(180.0 + math.degrees(phase[peak]), float(frequency_hz[peak]), dc_gain, False)

    # Interpolate the first fall through unity on log axes
    above = magnitude >= 1.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError("loop gain is still above unity at the highest frequency")
    k = int(falls[0])
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    log_f = math.log(frequency_hz[k]) + share * (math.log(frequency_hz[k + 1]) - math.log(frequency_hz[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return Margin(180.0 + math.degrees(crossing_phase), math.exp(log_f), dc_gain, True)


def single_pole(frequency_hz, response):
    """DC value and -3 dB frequency of a low-pass .ac response."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    _finite(frequency_hz, magnitude)
    if magnitude.size < 2 or magnitude[0] == 0:
        raise ValueError("response is empty or zero at DC")
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB")
    k = int(below[0])
    if k == 0:
        raise ValueError("response is already 3 dB down at the first frequency")
    level = magnitude[0] / math.sqrt(2.0)
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return complex(np.asarray(response)[0]), float(
        math.exp(math.log(frequency_hz[k - 1]) + share * (math.log(frequency_hz[k]) - math.log(frequency_hz[k - 1]))))


def step_time_constant(time_s, signal, step_s, settle_s):
    """Time constant of a step response, from its 63 % point.

    The level before the step is the mean over the last 10 % ahead of it,
    the final level the mean over the last 10 % of the window after it.
    """
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.shape != signal.shape or time_s.size < 8:
        raise ValueError("time and signal must be equal arrays of at least 8 samples")
    _finite(time_s, signal)
    before = signal[(time_s >= step_s - 0.1 * settle_s) & (time_s < step_s)]
    after = signal[(time_s > step_s + 0.9 * settle_s) & (time_s <= step_s + settle_s)]
    if before.size == 0 or after.size == 0:
        raise ValueError("record does not cover the step and its settling window")
    start, final = before.mean(), after.mean()
    if final == start:
        raise ValueError("signal did not move at the step")
    window = (time_s >= step_s) & (time_s <= step_s + settle_s)
    times = time_s[window]
    progress = (signal[window] - start) / (final - start)
    threshold = 1.0 - math.exp(-1.0)
    reached = np.nonzero(progress >= threshold)[0]
    if reached.size == 0 or reached[0] == 0:
        raise ValueError("63 % point not resolved inside the window")
    k = int(reached[0])
    share = (threshold - progress[k - 1]) / (progress[k] - progress[k - 1])
    return float(times[k - 1] + share * (times[k] - times[k - 1]) - step_s)
