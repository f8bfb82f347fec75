import math

import numpy as np
import pytest

from komet import describing

F = 26e6


def record(cycles=12, points=150, jitter=False):
    time = np.linspace(0, cycles / F, cycles * points + 1)
    if jitter:
        time[1:-1] += (np.random.default_rng(1).random(time.size - 2) - 0.5) * 0.2 / (F * points)
    return time


def test_fundamental_amplitude_and_phase():
    time = record(jitter=True)
    signal = 0.4 * np.cos(2 * math.pi * F * time + 0.3) + 0.1 * np.cos(6 * math.pi * F * time) + 1.1
    value = describing.fundamental(time, signal, F, 10)
    assert abs(value) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-3)


def test_admittance_of_negative_conductance_and_capacitor():
    time = record()
    omega = 2 * math.pi * F
    voltage = 0.8 * np.cos(omega * time)
    conductance, capacitance = -0.2e-3, 3e-12
    current = conductance * voltage - capacitance * 0.8 * omega * np.sin(omega * time)
    value = describing.admittance(time, voltage, current, F, 10)
    assert value.real == pytest.approx(conductance, rel=1e-3)
    assert value.imag / omega == pytest.approx(capacitance, rel=1e-3)


def test_short_record_fails():
    time = record(cycles=3)
    with pytest.raises(ValueError):
        describing.fundamental(time, np.sin(time), F, 10)


def test_garbled_record_fails():
    time = record()
    signal = np.cos(2 * math.pi * F * time)
    signal[40] = np.nan
    with pytest.raises(ValueError):
        describing.fundamental(time, signal, F, 10)
    with pytest.raises(ValueError):
        describing.fundamental(time[::-1], signal, F, 10)


def test_crossing_found_in_either_order():
    amplitudes = [0.3, 0.6, 0.9, 1.2]
    resistances = [-300.0, -140.0, -60.0, -20.0]
    magnitudes = [-value for value in resistances]
    forward = describing.crossing_amplitude(amplitudes, magnitudes, 100.0)
    backward = describing.crossing_amplitude(amplitudes[::-1], magnitudes[::-1], 100.0)
    assert forward == pytest.approx(0.6 + 0.3 * 40 / 80)
    assert backward == pytest.approx(forward)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        describing.crossing_amplitude([0.3, 0.6], [300.0, 200.0], 60.0)
