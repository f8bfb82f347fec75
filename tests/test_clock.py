import math

import numpy as np
import pytest

from komet import clock

F = 26e6
PERIOD = 1 / F
VDD = 1.8


def square(cycles=60, points=150, period=PERIOD, duty=0.5):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1.0
    wave = np.where(phase < duty, VDD, 0.0)
    return time, wave


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10 / F, 10 * 200 + 1)
    wave = 0.9 + 0.9 * np.sin(2 * math.pi * F * time)
    rising = clock.crossings(time, wave, 0.9, rising=True)
    falling = clock.crossings(time, wave, 0.9, rising=False)
    print(f"first rising {rising[0]:.4e} s, first falling {falling[0]:.4e} s")
    assert falling[0] == pytest.approx(0.5 / F, rel=1e-3)
    assert rising[0] == pytest.approx(1.0 / F, rel=1e-3)


def test_all_cycles_count_in_a_clean_window():
    time, wave = square()
    ready = np.full_like(time, VDD)
    count = clock.sustained_cycles(time, wave, ready, VDD, PERIOD, 5 * PERIOD + 0.1e-9, 50)
    print(f"counted {count} of 50")
    assert count in (49, 50)


def test_wrong_period_counts_nothing():
    time, wave = square(period=2 * PERIOD, cycles=40)
    ready = np.full_like(time, VDD)
    assert clock.sustained_cycles(time, wave, ready, VDD, PERIOD, PERIOD, 50) == 0


def test_ready_low_stops_the_count():
    time, wave = square()
    ready = np.where(time < 30 * PERIOD, VDD, 0.0)
    early = clock.sustained_cycles(time, wave, ready, VDD, PERIOD, 5 * PERIOD + 0.1e-9, 50)
    assert 20 <= early <= 25


def test_small_swing_does_not_count():
    time, wave = square()
    ready = np.full_like(time, VDD)
    weak = 0.5 * VDD + 0.3 * (wave - 0.5 * VDD)
    assert clock.sustained_cycles(time, weak, ready, VDD, PERIOD, PERIOD, 50) == 0


def test_short_record_fails():
    time, wave = square(cycles=20)
    with pytest.raises(ValueError):
        clock.sustained_cycles(time, wave, np.full_like(time, VDD), VDD, PERIOD, PERIOD, 50)


def test_garbled_ready_fails():
    time, wave = square()
    ready = np.full_like(time, VDD)
    ready[100] = np.nan
    with pytest.raises(ValueError):
        clock.sustained_cycles(time, wave, ready, VDD, PERIOD, PERIOD, 50)


def test_amplitude_of_growing_sine_in_both_windows():
    time = np.linspace(0, 100 / F, 100 * 150 + 1)
    wave = 1.0 + (0.5 + 0.001 * time * F) * np.cos(2 * math.pi * F * time)
    first = clock.amplitude_at(time, wave, 0, 10 / F)
    last = clock.amplitude_at(time, wave, 90 / F, 100 / F)
    print(f"amplitude {first:.4f} V then {last:.4f} V")
    assert first == pytest.approx(0.505, abs=0.002)
    assert last == pytest.approx(0.595, abs=0.002)
    assert last > first


def test_mean_of_known_current():
    time = np.linspace(0, 1e-6, 5001)
    current = 500e-6 + 100e-6 * np.sin(2 * math.pi * F * time)
    assert clock.mean_over(time, current, 0, 26 / F) == pytest.approx(500e-6, rel=1e-3)
    with pytest.raises(ValueError):
        clock.mean_over(time, current, 0, 2e-6)
