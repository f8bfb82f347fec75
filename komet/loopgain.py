"""Loop-gain and test-tone measurements of the oscillator core."""

import math

import numpy as np

# Largest phase pull between the tone's signs that still reads as small-signal
PULL_LIMIT_RAD = math.radians(5.0)

# Share of the tone window that each sub-window covers
SUB_WINDOW_SHARE = 0.8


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


def sideband_orders(tone_hz, mode_hz, highest_hz):
    """Orders k, not 0, of the sidebands |f_tone + k f_mode| up to `highest_hz`.

    A tone into a circuit that runs at f_mode comes back at these frequencies
    as well as its own, and an image k f_mode - f_tone can fall close to it.
    """
    if not (tone_hz > 0 and mode_hz > 0 and highest_hz > tone_hz):
        raise ValueError("tone, mode and highest frequency must be positive and ordered")
    reach = int(math.ceil((highest_hz + tone_hz) / mode_hz))
    return [k for k in range(-reach, reach + 1) if k != 0 and abs(tone_hz + k * mode_hz) <= highest_hz]


def mode_phase(time_s, mode, start_s, stop_s):
    """Phase of a running mode in radians over a window, and its mean frequency.

    The phase grows by 2 pi from each rising mean crossing to the next and is
    linear between them, so a mode whose frequency wanders is followed. Beyond
    the first and last crossings it runs on at the end cycles' rate.
    """
    inside = (time_s >= start_s) & (time_s <= stop_s)
    level = float(np.mean(mode[inside]))
    below = mode < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - mode[index]) / (mode[index + 1] - mode[index])
    crossings = time_s[index] + share * (time_s[index + 1] - time_s[index])
    within = crossings[(crossings >= start_s) & (crossings <= stop_s)]
    if within.size < 3:
        raise ValueError("the running mode crosses its mean fewer than 3 times in the window")
    phase = 2 * math.pi * np.arange(crossings.size)
    time = time_s[inside]
    result = np.interp(time, crossings, phase)
    early, late = time < crossings[0], time > crossings[-1]
    result[early] = (time[early] - crossings[0]) * 2 * math.pi / (crossings[1] - crossings[0])
    result[late] = phase[-1] + (time[late] - crossings[-1]) * 2 * math.pi / (crossings[-1] - crossings[-2])
    frequency = (within.size - 1) / (within[-1] - within[0])
    return result, frequency


def mode_pull(time_s, mode_plus, mode_minus, start_s, stop_s):
    """Largest phase change of a running mode from one run to the other, in radians.

    A steady offset and a steady drift between the runs are left out, because
    the tone fit takes them up through the mode's slope.
    """
    time_s = np.asarray(time_s, dtype=float)
    phase_plus, _ = mode_phase(time_s, np.asarray(mode_plus, dtype=float), start_s, stop_s)
    phase_minus, _ = mode_phase(time_s, np.asarray(mode_minus, dtype=float), start_s, stop_s)
    time = time_s[(time_s >= start_s) & (time_s <= stop_s)]
    centred = (time - time.mean()) / (stop_s - start_s)
    difference = phase_plus - phase_minus
    trend = np.polyval(np.polyfit(centred, difference, 1), centred)
    return float(np.max(np.abs(difference - trend)))


def tone_admittance(time_s, voltage_plus, current_plus, voltage_minus, current_minus, frequency_hz, start_s, stop_s,
                    running=True):
    """Incremental admittance at a test tone from two runs with the tone in opposite signs.

    Half the difference of the runs holds the tone's response, and the running
    mode cancels from it except for a small change of its timing and size. The
    tone is fitted by least squares together with its sidebands, which follow
    the mode's own phase (w_tone t + k phi_mode), and with those changes, so that
    neither can leak into the reading. A sideband too close to the tone for the
    window to part them leaves the reading undecided, and raises. So does a tone
    that pulls the mode's phase apart in the two runs by more than
    PULL_LIMIT_RAD, since the half-difference then holds more of the mode than
    its first-order change. Y = dI1 / dV1. Where no mode runs (running False)
    the tone is fitted alone, with an offset and a drift.
    """
    time_s = np.asarray(time_s, dtype=float)
    records = [np.asarray(record, dtype=float) for record in (voltage_plus, current_plus, voltage_minus, current_minus)]
    if time_s.ndim != 1 or any(record.shape != time_s.shape for record in records):
        raise ValueError("tone records must match the time axis")
    if not all(np.all(np.isfinite(record)) for record in records) or not np.all(np.diff(time_s) > 0):
        raise ValueError("tone records are not finite or time is not increasing")
    if not (frequency_hz > 0 and stop_s > start_s):
        raise ValueError("tone frequency and window must be positive")
    span = stop_s - start_s
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if span * frequency_hz < 4 or np.count_nonzero(inside) < 16 * span * frequency_hz:
        raise ValueError("the window holds fewer than 4 tone cycles or 16 samples a cycle")

    voltage_plus, current_plus, voltage_minus, current_minus = records
    if not running:
        time = time_s[inside]
        centred = (time - time.mean()) / span
        tone_phase = 2 * math.pi * frequency_hz * time
        basis = np.column_stack([np.cos(tone_phase), np.sin(tone_phase), np.ones_like(time), centred])
        fits = [np.linalg.lstsq(basis, ((plus - minus) / 2)[inside], rcond=None)[0]
                for plus, minus in ((voltage_plus, voltage_minus), (current_plus, current_minus))]
        delta_v = complex(fits[0][0], -fits[0][1])
        delta_i = complex(fits[1][0], -fits[1][1])
        if abs(delta_i) == 0 or abs(delta_v) == 0:
            raise ValueError("the test tone left no trace at its own frequency")
        return delta_i / delta_v

    # Follow the running mode
    phase_mode, mode_hz = mode_phase(time_s, (voltage_plus + voltage_minus) / 2, start_s, stop_s)
    orders = sideband_orders(frequency_hz, mode_hz, 3 * frequency_hz)
    nearest = min(abs(abs(frequency_hz + k * mode_hz) - frequency_hz) for k in orders)
    if nearest * span < 1.0:
        raise ValueError(f"a sideband {nearest / 1e3:.0f} kHz from the tone needs a window longer than "
                         f"{span * 1e6:.2f} us")

    # Refuse a mode that the tone pulls
    pull = mode_pull(time_s, voltage_plus, voltage_minus, start_s, stop_s)
    if pull > PULL_LIMIT_RAD:
        raise ValueError(f"the tone pulls the running mode by {math.degrees(pull):.1f} degrees between its signs, "
                         f"more than {math.degrees(PULL_LIMIT_RAD):.0f}, so the reading is not incremental")

    # Fit the tone in each half-difference, with its sidebands and the mode's change
    time = time_s[inside]
    centred = (time - time.mean()) / span
    tone_phase = 2 * math.pi * frequency_hz * time
    waves = [np.cos(tone_phase), np.sin(tone_phase)]
    for k in orders:
        waves += [np.cos(tone_phase + k * phase_mode), np.sin(tone_phase + k * phase_mode)]
    fits = []
    for plus, minus in ((voltage_plus, voltage_minus), (current_plus, current_minus)):
        mode = (plus + minus) / 2
        slope = np.gradient(mode, time_s)[inside] / (2 * math.pi * frequency_hz)
        size = mode[inside] - np.mean(mode[inside])
        basis = np.column_stack(waves + [np.ones_like(time), centred, slope, centred * slope, size, centred * size])
        fit, *_ = np.linalg.lstsq(basis, ((plus - minus) / 2)[inside], rcond=None)
        fits.append((fit, size))
    (fit_voltage, size), (fit_current, _) = fits
    delta_v = complex(fit_voltage[0], -fit_voltage[1])
    delta_i = complex(fit_current[0], -fit_current[1])
    if abs(delta_i) == 0 or abs(delta_v) < 1e-9 * max(1.0, float(np.max(np.abs(size)))):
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


def tone_windows(start_s, stop_s, share=SUB_WINDOW_SHARE):
    """The full tone window and its first and last `share`, as name: (start, stop)."""
    if not (math.isfinite(start_s) and math.isfinite(stop_s) and stop_s > start_s):
        raise ValueError("the tone window must end after it starts")
    if not 0 < share < 1:
        raise ValueError("a sub-window must cover a share between 0 and 1 of the window")
    trim = (1 - share) * (stop_s - start_s)
    return {"full": (start_s, stop_s), "first": (start_s, stop_s - trim), "last": (start_s + trim, stop_s)}


def window_resistances(time_s, voltage_plus, current_plus, voltage_minus, current_minus, frequency_hz, c0_f,
                       start_s, stop_s, running=True):
    """Chip admittance and motional R_neg read over the full window and each sub-window.

    The records hold C0, so it is taken out of the chip's admittance and put
    back for R_neg. Any window whose reading is undecided or pulled raises.
    """
    readings = {}
    for name, (start, stop) in tone_windows(start_s, stop_s).items():
        total = tone_admittance(time_s, voltage_plus, current_plus, voltage_minus, current_minus, frequency_hz,
                                start, stop, running)
        chip = total - 1j * 2 * math.pi * frequency_hz * c0_f
        readings[name] = (chip, motional_resistance(chip, c0_f, frequency_hz))
    return readings


def window_figure(readings):
    """Smallest R_neg over the windows' readings, with the window that gave it.

    The windows disagree by a few percent where the mode wanders, and only
    the weakest reading is safe to take for the crystal.
    """
    if set(readings) != {"full", "first", "last"}:
        raise ValueError(f"tone readings hold windows {sorted(readings)}, expected full, first and last")
    return smallest({name: resistance for name, (_, resistance) in readings.items()})


def arm_resistance(time_s, voltage, current, start_s, stop_s):
    """Negative resistance that the motional arm sees, from the power that the pins deliver to it.

    The pins deliver mean(v i) to the arm, which loses R1 mean(i^2) and stores
    the rest, so R_neg = mean(v i) / mean(i^2), and the crystal gains energy
    where that exceeds R1. The window is the caller's; arm_beat_window gives
    one of whole beats where a mode's harmonic runs near the arm.
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.ndim != 1 or voltage.shape != time_s.shape or current.shape != time_s.shape:
        raise ValueError("arm records must match the time axis")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or not np.all(np.diff(time_s) > 0):
        raise ValueError("arm records are not finite or time is not increasing")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if np.count_nonzero(inside) < 16:
        raise ValueError("the arm window holds fewer than 16 samples")
    time, voltage, current = time_s[inside], voltage[inside], current[inside]
    weights = np.zeros_like(time)
    weights[1:] += np.diff(time) / 2
    weights[:-1] += np.diff(time) / 2
    stored = float(np.sum(weights * current ** 2))
    if not stored > 0:
        raise ValueError("the motional arm carries no current in the window")
    return float(np.sum(weights * voltage * current)) / stored


def arm_beat_window(time_s, voltage, current, start_s, stop_s, order=3):
    """Window of whole beats between a running mode's harmonic and the arm, and the beats it holds.

    A mode's harmonic of `order` that runs near the arm's frequency trades
    energy with the arm at their beat, so power read over part of a beat says
    nothing of the trend. The beat's phase, order times the mode's phase (from
    the pins) less the arm's (from its current), is followed from start_s, and
    the window ends where it has turned a whole number of times. Where it turns
    less than once, the harmonic is locked to the arm or beats slower than the
    window, and the whole window is kept.
    """
    time_s = np.asarray(time_s, dtype=float)
    phase_mode, _ = mode_phase(time_s, np.asarray(voltage, dtype=float), start_s, stop_s)
    phase_arm, _ = mode_phase(time_s, np.asarray(current, dtype=float), start_s, stop_s)
    time = time_s[(time_s >= start_s) & (time_s <= stop_s)]
    drift = np.abs((order * phase_mode - phase_arm) - (order * phase_mode[0] - phase_arm[0]))
    beats = int(drift[-1] // (2 * math.pi))
    if beats < 1:
        return start_s, stop_s, 0
    end = int(np.argmax(drift >= 2 * math.pi * beats))
    return start_s, float(time[end]), beats


def nearest_third_code(mode_hz, crystal_hz):
    """Coarse code whose running high-pass mode lies nearest a third of the crystal's frequency.

    mode_hz maps coarse codes to the running mode's frequency, None where no
    mode runs. 1/f^2 of the mode follows the load, so it is fitted against the
    code (a quadratic through three codes or more, a line through two) and the
    code where it reaches (3/f_crystal)^2 is taken, within 0 to 63. Returns
    None where the mode runs at fewer than two codes.
    """
    running = sorted((code, hz) for code, hz in mode_hz.items() if hz is not None)
    if len(running) < 2:
        return None
    codes = np.array([code for code, _ in running], dtype=float)
    inverse = np.array([1.0 / hz ** 2 for _, hz in running])
    if not (np.all(np.isfinite(inverse)) and np.all(inverse > 0)):
        raise ValueError("mode frequencies must be positive and finite")
    fit = np.polyfit(codes, inverse, 2 if len(running) >= 3 else 1)
    grid = np.arange(64, dtype=float)
    target = (3.0 / crystal_hz) ** 2
    return int(grid[np.argmin(np.abs(np.polyval(fit, grid) - target))])
