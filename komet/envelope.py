"""Envelope of a sinusoidal transient record."""

import numpy as np


def peaks(time_s, signal):
    """Times and heights of the positive peaks, refined by a parabola."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 5:
        raise ValueError("time and signal must be equal 1-D arrays of at least 5 samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("signal is not finite or time is not increasing")
    middle = signal[1:-1]
    index = np.nonzero((middle > signal[:-2]) & (middle >= signal[2:]) & (middle > 0))[0] + 1
    if index.size < 2:
        raise ValueError("fewer than two positive peaks in the record")
    times, heights = [], []
    for k in index:
        t0, t1, t2 = time_s[k - 1:k + 2]
        y0, y1, y2 = signal[k - 1:k + 2]
        fit = np.polyfit([t0 - t1, 0.0, t2 - t1], [y0, y1, y2], 2)
        if fit[0] >= 0:
            times.append(t1)
            heights.append(y1)
            continue
        offset = -fit[1] / (2 * fit[0])
        times.append(t1 + offset)
        heights.append(np.polyval(fit, offset))
    return np.array(times), np.array(heights)


def decay_rate(time_s, signal):
    """Exponential decay rate of the envelope in 1/s (negative for growth)."""
    times, heights = peaks(time_s, signal)
    if np.any(heights <= 0):
        raise ValueError("envelope is not positive")
    slope, _ = np.polyfit(times, np.log(heights), 1)
    return -slope
