"""Clock and envelope figures of the whole-circuit transient."""

import numpy as np

from komet import envelope


def crossings(time_s, signal, level, rising=True):
    """Interpolated times at which `signal` crosses `level`."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 3:
        raise ValueError("time and signal must be equal 1-D arrays of at least 3 samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time_s) > 0):
        raise ValueError("signal is not finite or time is not increasing")
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def sustained_cycles(time_s, clock, ready, vdd, period_s, start_s, cycles, tolerance=0.01):
    """Full-swing clock cycles within `tolerance` of `period_s` among `cycles` cycles.

    A cycle runs from one rising mid-supply crossing to the next. The window
    holds the first `cycles` cycles that begin at or after `start_s`, so a
    clock a few ppm off the period still has all of them in it, and an edge
    that is lost merges two cycles into one that fails. A cycle counts when
    its length is within the tolerance, the clock went below 10 % and above
    90 % of the supply inside it, and READY was above mid-supply over the
    whole cycle. The record must run one period and the tolerance past the
    window's nominal end.
    """
    time_s = np.asarray(time_s, dtype=float)
    clock = np.asarray(clock, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if ready.shape != time_s.shape:
        raise ValueError("READY record does not match the time axis")
    if not np.all(np.isfinite(ready)):
        raise ValueError("READY record is not finite")
    stop_s = start_s + cycles * period_s
    if time_s[0] > start_s or time_s[-1] < stop_s + (1.0 + tolerance) * period_s:
        raise ValueError(f"record from {time_s[0]:.4g} to {time_s[-1]:.4g} s does not cover the window and its last cycle")
    edges = crossings(time_s, clock, vdd / 2, rising=True)
    edges = edges[edges >= start_s][:cycles + 1]
    count = 0
    for begin, end in zip(edges[:-1], edges[1:]):
        if abs((end - begin) / period_s - 1.0) > tolerance:
            continue
        inside = (time_s >= begin) & (time_s <= end)
        if not np.any(inside):
            continue
        if clock[inside].min() > 0.1 * vdd or clock[inside].max() < 0.9 * vdd:
            continue
        if ready[inside].min() < vdd / 2:
            continue
        count += 1
    return count


def amplitude_at(time_s, signal, start_s, stop_s):
    """Half the mean peak-to-peak swing of `signal` between two times.

    The positive and the negative peaks are averaged apart and their
    difference halved, so an offset cancels even where the samples are
    uneven, as the simulator's own time points are.
    """
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"no samples between {start_s:.4g} and {stop_s:.4g} s")
    times, values = time_s[inside], signal[inside]
    middle = 0.5 * (values.max() + values.min())
    _, highs = envelope.peaks(times, values - middle)
    _, lows = envelope.peaks(times, middle - values)
    return float(0.5 * (np.mean(highs) + np.mean(lows)))


def mean_over(time_s, signal, start_s, stop_s):
    """Time average of `signal` between two times, trapezoidal."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise ValueError("signal does not match the time axis or is not finite")
    if time_s[0] > start_s or time_s[-1] < stop_s or stop_s <= start_s:
        raise ValueError("the record does not cover the averaging window")
    grid = np.linspace(start_s, stop_s, 20001)
    values = np.interp(grid, time_s, signal)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(area / (stop_s - start_s))


def records(time_s, *signals):
    """Records as float arrays, checked to share the time axis and to be finite."""
    arrays = [np.asarray(values, dtype=float) for values in (time_s, *signals)]
    if any(values.shape != arrays[0].shape for values in arrays[1:]):
        raise ValueError("records do not match the time axis")
    if not all(np.all(np.isfinite(values)) for values in arrays[1:]):
        raise ValueError("a record is not finite")
    return arrays


def due_edges(time_s, clock, enable, vdd, period_s):
    """Rising clock edges at which a clock gate passes a pulse for `enable`.

    The gate's latch is open while the clock is low, so an edge is due when
    the enable was above mid-supply a quarter period before it, in the low
    phase that ends at the edge.
    """
    time_s, clock, enable = records(time_s, clock, enable)
    if period_s <= 0 or vdd <= 0:
        raise ValueError("period and supply must be positive")
    edges = crossings(time_s, clock, vdd / 2, rising=True)
    edges = edges[edges - 0.25 * period_s >= time_s[0]]
    return np.array([edge for edge in edges if np.interp(edge - 0.25 * period_s, time_s, enable) > vdd / 2])


def update_edges(time_s, update, clock, vdd, period_s, word_s):
    """UPDATE's first rise after word_s and the first clock edge due for it."""
    rises = crossings(time_s, update, vdd / 2, rising=True)
    rises = rises[rises > word_s]
    if rises.size == 0:
        raise ValueError("UPDATE never rose after the word changed")
    due = due_edges(time_s, clock, update, vdd, period_s)
    due = due[due > rises[0]]
    if due.size == 0:
        raise ValueError("no clock edge was due after UPDATE rose")
    return float(rises[0]), float(due[0])


def update_applied(time_s, line, update, clock, vdd, period_s, word_s, stop_s, old=0, new=1):
    """1 when an array line takes its new level at the gated edge due after UPDATE.

    UPDATE's first rising mid-supply crossing after the word changed at
    word_s requests the load, and the first clock edge due for it loads the
    registers. The line must stay on the old side of the quarter-supply band
    from word_s until that edge, be on the new side a quarter period after
    it, and stay there until stop_s. A record without the UPDATE edge or the
    due clock edge can't be judged and raises.
    """
    time_s, line, update = records(time_s, line, update)
    if {old, new} != {0, 1}:
        raise ValueError(f"old and new levels {old!r} and {new!r} must be 0 and 1, one each")
    if time_s[0] > word_s or time_s[-1] < stop_s:
        raise ValueError("the record does not cover the word change and the window")
    _, edge_s = update_edges(time_s, update, clock, vdd, period_s, word_s)
    settled_s = edge_s + 0.25 * period_s
    if settled_s >= stop_s:
        raise ValueError(f"the due edge at {edge_s:.4g} s leaves no settled part before {stop_s:.4g} s")

    # Read the line on each side of the due edge
    before = line[(time_s >= word_s) & (time_s <= edge_s)]
    after = line[(time_s >= settled_s) & (time_s <= stop_s)]
    if before.size == 0 or after.size == 0:
        raise ValueError("no samples on one side of the due edge")
    low, high = 0.25 * vdd, 0.75 * vdd

    def held(values, level):
        return values.max() < low if level == 0 else values.min() > high

    return int(held(before, old) and held(after, new))


def stray_pulses(time_s, gated, clock, enable, vdd, period_s):
    """Times of gated clock pulses that no due edge called for.

    Every rise of `gated` through a quarter of the supply counts, so a runt
    that could load some registers and not others counts too. A pulse is
    called for when it rises within an eighth of a period of an edge due for
    `enable`.
    """
    time_s, gated = records(time_s, gated)
    due = due_edges(time_s, clock, enable, vdd, period_s)
    pulses = crossings(time_s, gated, 0.25 * vdd, rising=True)
    pulses = pulses[pulses - 0.25 * period_s >= time_s[0]]
    if due.size == 0:
        return [float(pulse) for pulse in pulses]
    nearest = np.min(np.abs(pulses[:, None] - due[None, :]), axis=1)
    return [float(pulse) for pulse, gap in zip(pulses, nearest) if gap > 0.125 * period_s]
