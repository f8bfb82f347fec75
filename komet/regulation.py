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

    The motional current I obeys dI/dt = (R_neg - R1) / (2 L1) I. The pin
    amplitude is A = I / (2 w C), where C = |Y + j w C0| / w is the pins'
    effective capacitance, read as the motional current over the
    differential pin swing in a run with the crystal in place. While I holds,
    C moves with the amplitude at once and with the tail current through the
    core, so its tail term is dC/dI_tail G(s). G is the measured lag of that
    fast path (G = 1 when no lag is given). Small changes give

        dA / A = dI / I - (dC/dA dA + dC/dI_tail G dI_tail) / C
        d(dI / I) / dt = (dR/dA dA + dR/dI_tail dI_tail) / (2 L1)

    With k = A / (1 + A dC/dA / C) and the envelope's own rate
    p = -k dR/dA / (2 L1), the pin amplitude per ampere of tail current is

        k [ (dR/dI_tail - dR/dA k dC/dI_tail G / C) / (2 L1) / (s + p) - dC/dI_tail G / C ]

    The first term is the slow path through the crystal's envelope. The second
    is the fast path: the pin swing follows the core's running capacitance,
    delayed only by G. At DC the two give -dR/dI_tail / dR/dA; above p only
    the fast path is left. With dC/dA = dC/dI_tail = 0 the loop is the
    envelope alone. G comes from fast_path_lag, which reads the detector's
    output after a tail step with the crystal holding I, so it also carries
    the pins' common level into the detector.
    """

    amplitude_v: float
    inductance_h: float
    dr_da: float
    dr_dtail: float
    detector_gain: float
    detector_tau_s: float
    capacitance_f: float = 1.0
    dc_da: float = 0.0
    dc_dtail: float = 0.0

    def __post_init__(self):
        _finite(self.amplitude_v, self.inductance_h, self.dr_da, self.dr_dtail,
                self.detector_gain, self.detector_tau_s, self.capacitance_f, self.dc_da, self.dc_dtail)
        if self.amplitude_v <= 0 or self.inductance_h <= 0 or self.detector_tau_s < 0 or self.capacitance_f <= 0:
            raise ValueError("amplitude, L1, capacitance and detector time constant must be positive")
        if self.dr_da >= 0:
            raise ValueError(f"dR/dA of {self.dr_da:.4g} ohm/V does not fall with amplitude, so the envelope has no stable pole")
        if 1.0 + self.amplitude_v * self.dc_da / self.capacitance_f <= 0:
            raise ValueError(f"dC/dA of {self.dc_da:.4g} F/V turns the pin swing against the motional current")

    @property
    def swing_share(self):
        """k, the pin amplitude per unit of relative motional current."""
        return self.amplitude_v / (1.0 + self.amplitude_v * self.dc_da / self.capacitance_f)

    @property
    def envelope_rate(self):
        """Pole of the envelope in 1/s, the rate of its own recovery."""
        return -self.swing_share * self.dr_da / (2.0 * self.inductance_h)

    @property
    def fast_gain(self):
        """Pin amplitude per ampere of tail current through the capacitance alone, in V/A."""
        return -self.swing_share * self.dc_dtail / self.capacitance_f

    def envelope(self, frequency_hz, lag=None):
        """Pin amplitude per ampere of tail current, with G = lag at each frequency."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        k, share = self.swing_share, self.dc_dtail / self.capacitance_f * _lag(s, lag)
        slow = k * (self.dr_dtail - self.dr_da * k * share) / (2.0 * self.inductance_h) / (s + self.envelope_rate)
        return slow - k * share

    def detector(self, frequency_hz):
        """vpeak per volt of pin amplitude."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return self.detector_gain / (1.0 + s * self.detector_tau_s)

    def loop_gain(self, frequency_hz, regulator, detector=None, lag=None):
        """Return ratio around the loop, positive at DC for negative feedback.

        regulator is the tail current per volt of vpeak at each frequency,
        negative at DC because a higher vpeak lowers the tail. detector, when
        given, is the measured vpeak per volt of pin amplitude at the same
        frequencies and replaces the single-pole detector. lag is G, the
        fast path's measured lag at the same frequencies.
        """
        regulator = np.asarray(regulator, dtype=complex)
        _finite(regulator)
        if detector is None:
            detector = self.detector(frequency_hz)
        else:
            detector = np.asarray(detector, dtype=complex)
            _finite(detector)
            if detector.shape != regulator.shape:
                raise ValueError("detector response does not match the frequencies")
        return -self.envelope(frequency_hz, lag) * detector * regulator


def _lag(s, lag):
    if lag is None:
        return np.ones_like(s)
    lag = np.asarray(lag, dtype=complex)
    _finite(lag)
    if lag.shape != s.shape:
        raise ValueError("fast-path lag does not match the frequencies")
    return lag


def running_admittance(time_s, voltage, current, frequency_hz):
    """Admittance I1 / V1 at the fundamental over a centred one-period window.

    The record must be uniform with a whole number of samples a period.
    Returns the window centres and the admittance at each, so a record of N
    samples and P a period gives N - P + 1 values.
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time_s.shape == voltage.shape == current.shape or time_s.ndim != 1:
        raise ValueError("time, voltage and current must be equal 1-D arrays")
    _finite(time_s, voltage, current, frequency_hz)
    if frequency_hz <= 0 or time_s.size < 2:
        raise ValueError("need a positive frequency and a record")
    step = np.diff(time_s)
    if np.ptp(step) > 1e-6 * step.mean() or step.mean() <= 0:
        raise ValueError("record is not uniformly sampled")
    points = (1.0 / frequency_hz) / step.mean()
    if abs(points - round(points)) > 1e-3 or round(points) < 8:
        raise ValueError(f"{points:.4f} samples a period is not a whole number of at least 8")
    points = int(round(points))
    if time_s.size < 2 * points:
        raise ValueError("record is shorter than two periods")

    # Sum each window of the rotated signals with one cumulative sum
    rotation = np.exp(-2j * math.pi * frequency_hz * time_s)

    def fundamental(signal):
        total = np.concatenate([[0], np.cumsum(signal * rotation)])
        return (total[points:] - total[:-points]) * 2.0 / points

    v1 = fundamental(voltage)
    if np.any(np.abs(v1) == 0):
        raise ValueError("no drive at the fundamental")
    centres = time_s[:time_s.size - points + 1] + 0.5 * (points - 1) * step.mean()
    return centres, fundamental(current) / v1


def pin_capacitance(time_s, voltage, motional, frequency_hz):
    """C = |I1| / (w |V1|), the motional current over the differential pin swing at the fundamental.

    The record must suit running_admittance. The value is the mean over its
    one-period windows.
    """
    _, admittance = running_admittance(time_s, voltage, motional, frequency_hz)
    capacitance = float(np.abs(admittance).mean() / (2.0 * math.pi * frequency_hz))
    if not capacitance > 0:
        raise ValueError("no motional current at the fundamental")
    return capacitance


def fast_path_lag(frequency_hz, vpeak, tail, step_s, settle_s, valid_hz, fast_gain, detector, lead_s=0.0):
    """G(f), vpeak per ampere of tail with the motional current held, over fast_gain times the detector.

    vpeak and tail are (time, change) records of one tail step at step_s
    with the crystal in place, each the difference from a run without the
    step. Both go through step_response, so the tail's own rise cancels.
    detector is the measured vpeak per volt of pin amplitude at the same
    frequencies.
    """
    detector = np.asarray(detector, dtype=complex)
    _finite(detector, fast_gain)
    if detector.shape != np.shape(frequency_hz) or fast_gain == 0 or np.any(detector == 0):
        raise ValueError("detector response must match the frequencies and neither it nor the fast gain may be zero")
    moved = step_response(tail[0], tail[1], step_s, settle_s, 1.0, frequency_hz, valid_hz, lead_s)
    if np.any(np.abs(moved) < 1e-9 * np.abs(moved).max()) or not np.abs(moved).max() > 0:
        raise ValueError("tail did not move at the step")
    followed = step_response(vpeak[0], vpeak[1], step_s, settle_s, 1.0, frequency_hz, valid_hz, lead_s)
    return followed / moved / (fast_gain * detector)


def step_response(time_s, signal, step_s, settle_s, size, frequency_hz, valid_hz, lead_s=0.0):
    """Frequency response of a linear block from its step response.

    H(f) = (1 / size) sum of dy exp(-j 2 pi f (t - step)) over the settling
    window, the Stieltjes sum of the step's derivative. The window opens
    lead_s ahead of the step, for a record smoothed by a centred average, and
    time counts from the step itself. The record must have settled by the
    window's end. Above valid_hz, where the record's ripple
    and sampling spoil the sum, it continues from its value there through one
    more pole at valid_hz, which adds lag and never gain.
    """
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if time_s.shape != signal.shape or time_s.ndim != 1 or time_s.size < 8:
        raise ValueError("time and signal must be equal 1-D arrays of at least 8 samples")
    _finite(time_s, signal, frequency_hz, size)
    if size == 0 or valid_hz <= 0:
        raise ValueError("step size and valid frequency must be non-zero")
    opens = step_s - lead_s
    window = (time_s >= opens) & (time_s <= step_s + settle_s)
    before = signal[(time_s >= opens - 0.1 * settle_s) & (time_s < opens)]
    if np.count_nonzero(window) < 8 or before.size == 0:
        raise ValueError("record does not cover the step and its settling window")
    times = np.concatenate([[opens], time_s[window]])
    values = np.concatenate([[before.mean()], signal[window]])
    tail = values[-max(2, values.size // 10):]
    if np.ptp(tail) > 0.1 * abs(values[-1] - values[0]):
        raise ValueError("step response has not settled by the end of its window")
    steps = np.diff(values)
    middles = 0.5 * (times[1:] + times[:-1]) - step_s

    def measured(f):
        return np.exp(-2j * math.pi * np.outer(f, middles)) @ steps / size

    response = measured(np.minimum(frequency_hz, valid_hz))
    above = frequency_hz > valid_hz
    response[above] = response[above] * (1 + 1j) / (1 + 1j * frequency_hz[above] / valid_hz)
    return response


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
