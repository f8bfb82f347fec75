"""Tuning curve of the code map."""

import math
import re

import numpy as np

from komet import code, crystal, describing

COARSE_CODES = 64
FINE_CODES = 1024
CENTRE = (32, 512)
OMEGA = 2.0 * math.pi * crystal.NOMINAL_HZ

COARSE_LINES = [f"csel{j}" for j in range(63)]
FINE_LINES = [f"full{k}" for k in range(31)] + [f"sub{n}" for n in range(160)]
LINE = re.compile(r"^\s*line\s+(\S+)\s*$")
PART = re.compile(r"^\s*(yr|yi)\s*=\s*(\S+)\s*$")


def finite(values, what):
    values = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} is empty or not finite")
    return values


# Read the admittance blocks of a log
def read_admittances(text, names):
    """Admittance G + jB printed after each 'line NAME' marker of a log.

    Every name asked for must appear with both parts, and a repeated name is
    an error, so a skipped or garbled run never passes as a result.
    """
    found, current, parts = {}, None, {}
    for line in text.splitlines():
        marker = LINE.match(line)
        if marker:
            current, parts = marker.group(1), {}
            if current in found:
                raise ValueError(f"line {current} is printed twice")
            continue
        part = PART.match(line)
        if part and current is not None:
            parts[part.group(1)] = float(part.group(2))
            if len(parts) == 2:
                found[current] = complex(parts["yr"], parts["yi"])
                finite([found[current]], f"admittance of {current}")
                current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no admittance for {len(missing)} lines, first {missing[0]}")
    return {name: found[name] for name in names}


# Sum the lines of every code
def coarse_sums(steps):
    """Admittance added by the coarse lines at each coarse code."""
    steps = finite([steps[name] for name in COARSE_LINES], "coarse steps")
    return np.concatenate([[0.0], np.cumsum(steps)])


def fine_sums(steps):
    """Admittance added by the fine lines at each fine code."""
    values = finite([steps[name] for name in FINE_LINES], "fine steps")
    levels = np.array([[code.lines(0, fine)[name] for name in FINE_LINES] for fine in range(FINE_CODES)])
    return levels @ values


def array_map(baseline, on):
    """Per-pin admittance of both arrays at every code pair, [coarse, fine].

    `on` holds the admittance with each line alone switched on, and a line's
    step is its difference from the all-off baseline.
    """
    finite([baseline], "baseline")
    missing = [name for name in COARSE_LINES + FINE_LINES if name not in on]
    if missing:
        raise ValueError(f"no admittance for {len(missing)} lines, first {missing[0]}")
    steps = {name: on[name] - baseline for name in COARSE_LINES + FINE_LINES}
    return baseline + coarse_sums(steps)[:, None] + fine_sums(steps)[None, :]


def sum_miss(direct, summed):
    """Largest miss of the line sum against direct code pairs, as a share of the direct value."""
    direct = finite(direct, "direct admittances")
    summed = finite(summed, "summed admittances")
    if direct.shape != summed.shape:
        raise ValueError("direct and summed code pairs differ in number")
    return float(np.max(np.abs(summed - direct) / np.abs(direct)))


# Find where the motional arm sees R1
def crossing(amplitudes, active, passive, model):
    """Amplitude where Re(1 / (Y_active(A) + Y_passive + jwC0)) = -R1, and Y_active there."""
    amplitudes = finite(amplitudes, "amplitudes")
    active = finite(active, "active admittances")
    if amplitudes.shape != active.shape:
        raise ValueError("amplitudes and admittances differ in number")
    total = active + passive
    resistances = [-model.series_resistance(y.real, y.imag) for y in total]
    amplitude = describing.crossing_amplitude(amplitudes, resistances, model.r1)
    order = np.argsort(amplitudes)
    running = complex(np.interp(amplitude, amplitudes[order], active.real[order]),
                      np.interp(amplitude, amplitudes[order], active.imag[order]))
    return amplitude, running


# Solve every code's own load
def load_of(conductance, susceptance, model):
    return np.vectorize(model.load_from_admittance, otypes=[float])(conductance, susceptance)


def solve_loads(passive, totals, running, model, tolerance_f=1e-19, rounds=60):
    """C_L at every passive admittance, with the active part taken at its own C_T.

    `totals` are the C_T = C0 + C_L of the running loads and `running` their
    active admittances, interpolated against C_T.
    """
    passive = finite(passive, "passive admittances")
    totals = finite(totals, "running loads")
    running = finite(running, "running admittances")
    if totals.shape != running.shape or totals.size < 2:
        raise ValueError("need at least two running loads")
    order = np.argsort(totals)
    totals, running = totals[order], running[order]
    if np.any(np.diff(totals) <= 0):
        raise ValueError("running loads must differ")

    def active_at(c_total):
        return np.interp(c_total, totals, running.real) + 1j * np.interp(c_total, totals, running.imag)

    load = load_of(passive.real, passive.imag, model)
    for _ in range(rounds):
        total = passive + active_at(model.c0 + load)
        updated = load_of(total.real, total.imag, model)
        change = np.max(np.abs(updated - load))
        load = updated
        if change < tolerance_f:
            return load, total
    raise ValueError(f"load solution did not settle, last change {change:.3g} F")


def offsets(load, model):
    return np.vectorize(model.offset_ppm, otypes=[float])(load)


def drive_level(amplitude, total, model):
    """R1 |I_m|^2 / 2, with I_m = 2A |Y + jwC0| driven by the differential pin swing."""
    motional = 2.0 * np.asarray(amplitude) * np.abs(total + 1j * OMEGA * model.c0)
    return model.r1 * motional ** 2 / 2.0


# Extract the figures of the offset map
def check_map(offset):
    offset = finite(offset, "offset map")
    if offset.shape != (COARSE_CODES, FINE_CODES):
        raise ValueError(f"offset map is {offset.shape}, not {COARSE_CODES} x {FINE_CODES}")
    return offset


def fine_steps(offset):
    """offset(n) - offset(n + 1) over every coarse code, so a fall in frequency is positive."""
    offset = check_map(offset)
    return offset[:, :-1] - offset[:, 1:]


def fine_range(offset):
    offset = check_map(offset)
    coarse, fine = CENTRE
    centre = offset[coarse, fine]
    return min(abs(offset[coarse, 0] - centre), abs(offset[coarse, -1] - centre))


def coarse_range(offset):
    offset = check_map(offset)
    coarse, fine = CENTRE
    centre = offset[coarse, fine]
    return min(abs(offset[0, fine] - centre), abs(offset[-1, fine] - centre))


def coarse_step_ratio(offset):
    """Largest coarse step at fine 512 over the fine span of the lower coarse code."""
    offset = check_map(offset)
    fine = CENTRE[1]
    steps = offset[:-1, fine] - offset[1:, fine]
    spans = offset[:-1, 0] - offset[:-1, -1]
    if np.any(spans <= 0):
        raise ValueError(f"fine span is not positive at coarse {int(np.argmin(spans))}")
    return float(np.max(steps / spans))


def centre_offset(offset):
    offset = check_map(offset)
    return abs(offset[CENTRE])


def trim_reach(offset):
    offset = check_map(offset)
    fine = CENTRE[1]
    return min(abs(offset[0, fine]), abs(offset[-1, fine]))
