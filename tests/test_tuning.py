"""Tuning curve tests."""

import math

import numpy as np
import pytest

from komet import crystal, tuning

MODEL = crystal.load_model()
OMEGA = 2 * math.pi * crystal.NOMINAL_HZ


def linear_loads(first=6e-12, coarse_step=120e-15, fine_step=1.5e-15):
    coarse = np.arange(tuning.COARSE_CODES)[:, None]
    fine = np.arange(tuning.FINE_CODES)[None, :]
    return first + coarse * coarse_step + fine * fine_step


def ramp_map(step=0.02, coarse_step=0.7):
    coarse = np.arange(tuning.COARSE_CODES)[:, None]
    fine = np.arange(tuning.FINE_CODES)[None, :]
    return 30.0 - coarse * coarse_step - fine * step


def unit_steps(coarse_unit, fine_unit):
    steps = {name: coarse_unit for name in tuning.COARSE_LINES}
    for name in tuning.FINE_LINES:
        units = 1 if name.startswith("full") else 2 ** (int(name[3:]) % 5)
        steps[name] = units * fine_unit
    return steps


def log_text(values):
    rows = []
    for name, value in values.items():
        rows += [f"line {name}", f"yr = {value.real:.12e}", f"yi = {value.imag:.12e}"]
    return "\n".join(rows)


# Sum the lines
def test_array_map_counts_units():
    print("summing unit lines over the code map")
    on = {name: 1e-3j + step for name, step in unit_steps(10e-6j, 0.2e-6j).items()}
    arrays = tuning.array_map(1e-3j, on)
    assert arrays.shape == (64, 1024)
    assert arrays[0, 0] == pytest.approx(1e-3j)
    assert arrays[17, 300] == pytest.approx(1e-3j + 17 * 10e-6j + 300 * 0.2e-6j)
    assert arrays[63, 1023] == pytest.approx(1e-3j + 63 * 10e-6j + 1023 * 0.2e-6j)


def test_array_map_without_a_line_fails():
    print("summing with one line missing")
    on = {name: 1e-3j + step for name, step in unit_steps(10e-6j, 0.2e-6j).items()}
    del on["sub77"]
    with pytest.raises(ValueError):
        tuning.array_map(1e-3j, on)


def test_sum_miss_is_relative_to_direct():
    print("checking the line-sum miss")
    assert tuning.sum_miss([2.0j, 4.0j], [2.002j, 3.996j]) == pytest.approx(1e-3)
    assert tuning.sum_miss([4.0j, 2.0j], [3.996j, 2.006j]) == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        tuning.sum_miss([1.0j, 2.0j], [1.0j])


# Read the logs
def test_admittances_read_back():
    print("reading admittance blocks")
    values = {"off": 1e-9 + 2e-3j, "csel0": -3e-12 + 4e-5j}
    assert tuning.read_admittances(log_text(values), ["off", "csel0"]) == pytest.approx(values)


def test_missing_line_fails():
    print("reading a log without one line")
    text = log_text({"off": 2e-3j})
    with pytest.raises(ValueError):
        tuning.read_admittances(text, ["off", "csel0"])
    with pytest.raises(ValueError):
        tuning.read_admittances("line csel0\nyr = 1e-9\n", ["csel0"])


def test_garbled_line_fails():
    print("reading a log with a NaN and a repeated line")
    with pytest.raises(ValueError):
        tuning.read_admittances("line off\nyr = nan\nyi = 1e-3\n", ["off"])
    with pytest.raises(ValueError):
        tuning.read_admittances(log_text({"off": 2e-3j}) + "\n" + log_text({"off": 2e-3j}), ["off"])


# Solve the loads
def test_loads_of_pure_capacitance():
    print("solving a linear capacitance map with no active part")
    loads = linear_loads()
    found, _ = tuning.solve_loads(1j * OMEGA * loads, np.array([1e-12, 40e-12]), np.zeros(2, complex), MODEL)
    assert np.max(np.abs(found - loads)) < 1e-18


def test_loads_with_running_negative_capacitance():
    print("solving against an active part that grows with C_T")
    share = 0.2
    loads = linear_loads()
    totals = np.array([5e-12, 25e-12])
    running = -1j * OMEGA * share * totals
    found, _ = tuning.solve_loads(1j * OMEGA * loads, totals, running, MODEL)
    expected = (loads - share * MODEL.c0) / (1 + share)
    assert np.max(np.abs(found - expected)) < 1e-17


def test_one_running_load_fails():
    print("solving with a single running load")
    with pytest.raises(ValueError):
        tuning.solve_loads(np.array([1e-3j]), np.array([10e-12]), np.array([-1e-4j]), MODEL)


def test_linear_map_steps():
    print("taking fine steps through the crystal equations")
    loads = linear_loads()
    offset = tuning.offsets(loads, MODEL)
    steps = tuning.fine_steps(offset)
    largest = MODEL.offset_ppm(loads[0, 0]) - MODEL.offset_ppm(loads[0, 1])
    smallest = MODEL.offset_ppm(loads[63, 1022]) - MODEL.offset_ppm(loads[63, 1023])
    assert steps.max() == pytest.approx(largest, rel=1e-9)
    assert steps.min() == pytest.approx(smallest, rel=1e-9)
    slope = MODEL.slope_ppm_per_pf(loads[0, 0]) * 1.5e-3
    assert largest == pytest.approx(slope, rel=2e-3)


# Find the amplitude crossing
def test_crossing_of_falling_conductance():
    print("finding the amplitude where R1 is met")
    amplitudes = np.linspace(0.1, 0.5, 41)
    active = -2e-4 + 4e-4 * amplitudes + 0j
    passive = 1j * (1e-3 - OMEGA * MODEL.c0)
    root = (-1 + math.sqrt(1 - 4 * MODEL.r1 ** 2 * 1e-6)) / (2 * MODEL.r1)
    amplitude, running = tuning.crossing(amplitudes, active, passive, MODEL)
    assert amplitude == pytest.approx((2e-4 + root) / 4e-4, rel=1e-3)
    assert running.real == pytest.approx(root, rel=1e-2)
    flipped, _ = tuning.crossing(amplitudes[::-1], active[::-1], passive, MODEL)
    assert flipped == pytest.approx(amplitude)


def test_crossing_missing_fails():
    print("finding no crossing")
    with pytest.raises(ValueError):
        tuning.crossing([0.1, 0.2], [1e-5 + 0j, 2e-5 + 0j], 1e-3j, MODEL)
    with pytest.raises(ValueError):
        tuning.crossing([0.1, 0.2], [np.nan + 0j, -1e-4 + 0j], 1e-3j, MODEL)


def test_drive_level():
    print("taking the drive level")
    total = 1j * OMEGA * (10e-12 - MODEL.c0)
    current = 2 * 0.5 * OMEGA * 10e-12
    assert tuning.drive_level(0.5, total, MODEL) == pytest.approx(MODEL.r1 * current ** 2 / 2)


# Extract the map's figures
def test_fine_step_extremes_first_and_last():
    print("placing the worst fine steps first and last")
    offset = ramp_map()
    offset[0, 1:] -= 0.05
    offset[63, 1023] += 0.03
    steps = tuning.fine_steps(offset)
    assert steps.max() == pytest.approx(0.07)
    assert steps.min() == pytest.approx(-0.01)
    offset = ramp_map()
    offset[0, 1:] += 0.03
    offset[63, 1023] -= 0.05
    steps = tuning.fine_steps(offset)
    assert steps.max() == pytest.approx(0.07)
    assert steps.min() == pytest.approx(-0.01)


def test_ranges_take_the_smaller_side():
    print("taking ranges from both sides")
    offset = ramp_map()
    offset[32, 0] += 1.0
    offset[0, 512] += 2.0
    assert tuning.fine_range(offset) == pytest.approx(0.02 * 511)
    assert tuning.coarse_range(offset) == pytest.approx(0.7 * 31)
    offset = ramp_map()
    offset[32, 1023] -= 1.0
    offset[63, 512] -= 2.0
    assert tuning.fine_range(offset) == pytest.approx(0.02 * 512)
    assert tuning.coarse_range(offset) == pytest.approx(0.7 * 32)


def test_coarse_step_ratio_worst_first_and_last():
    print("placing the worst coarse step first and last")
    span = 0.02 * 1023
    offset = ramp_map()
    assert tuning.coarse_step_ratio(offset) == pytest.approx(0.7 / span)
    offset[1:, :] -= 0.3
    assert tuning.coarse_step_ratio(offset) == pytest.approx(1.0 / span)
    offset = ramp_map()
    offset[63, :] -= 0.3
    assert tuning.coarse_step_ratio(offset) == pytest.approx(1.0 / span)


def test_reversed_fine_span_fails():
    print("reversing one coarse code's fine span")
    offset = ramp_map()
    offset[5, :] = offset[5, ::-1]
    with pytest.raises(ValueError):
        tuning.coarse_step_ratio(offset)


def test_centre_and_reach_are_magnitudes():
    print("taking centre offset and trim reach")
    offset = ramp_map() - 30.0 + 0.7 * 32 + 0.02 * 512 - 0.4
    assert tuning.centre_offset(offset) == pytest.approx(0.4)
    assert tuning.trim_reach(offset) == pytest.approx(0.7 * 32 - 0.4)
    assert tuning.trim_reach(-offset) == pytest.approx(0.7 * 32 - 0.4)


def test_short_or_garbled_map_fails():
    print("checking a short map and a NaN")
    with pytest.raises(ValueError):
        tuning.fine_steps(ramp_map()[:, :1000])
    offset = ramp_map()
    offset[10, 10] = np.nan
    for extract in (tuning.fine_steps, tuning.fine_range, tuning.coarse_step_ratio, tuning.trim_reach):
        with pytest.raises(ValueError):
            extract(offset)
