import math

import numpy as np
import pytest

from komet import loopgain

F0 = 26e6
Q = 40.0
PEAK = 3.0


def resonance(frequency_hz, peak=PEAK, centre_hz=F0, quality=Q):
    """Band-pass loop of known 0-degree point (centre_hz) and gain (peak)."""
    detune = quality * (frequency_hz / centre_hz - centre_hz / frequency_hz)
    return peak / (1 + 1j * detune)


def test_zero_degree_point_of_resonance():
    frequency = np.linspace(25e6, 27e6, 401)
    found_hz, gain = loopgain.zero_degree_gain(frequency, resonance(frequency))
    print(f"resonance: 0 degrees at {found_hz / 1e6:.6f} MHz, |L| {gain:.5f}")
    assert found_hz == pytest.approx(F0, rel=1e-6)
    assert gain == pytest.approx(PEAK, rel=1e-3)


def test_zero_degree_point_off_grid_and_reversed():
    frequency = np.linspace(25.1e6, 26.9e6, 173)
    centre = 26.0031e6
    gain = resonance(frequency, centre_hz=centre)
    forward = loopgain.zero_degree_gain(frequency, gain)
    backward = loopgain.zero_degree_gain(frequency[::-1], gain[::-1])
    print(f"off grid: forward {forward[0]:.1f} Hz, backward {backward[0]:.1f} Hz")
    assert forward[0] == pytest.approx(centre, rel=2e-5)
    assert forward[1] == pytest.approx(PEAK, rel=2e-3)
    assert backward == pytest.approx(forward)


def test_phase_wrap_is_not_a_crossing():
    frequency = np.linspace(1e6, 2e6, 50)
    gain = -resonance(frequency, centre_hz=1.5e6)
    print("inverted resonance: phase sits near 180 degrees")
    assert loopgain.zero_degree_crossings(frequency, gain) == []
    with pytest.raises(ValueError):
        loopgain.zero_degree_gain(frequency, gain)


def test_strongest_crossing_is_taken():
    frequency = np.linspace(1e6, 4e6, 301)
    phase = np.radians(100) * np.sin(2 * np.pi * (frequency - 1.2e6) / 2e6)
    magnitude = np.where(frequency < 2.5e6, 0.4, 1.6)
    gain = magnitude * np.exp(1j * phase)
    crossings = loopgain.zero_degree_crossings(frequency, gain)
    found_hz, level = loopgain.zero_degree_gain(frequency, gain)
    backward = loopgain.zero_degree_gain(frequency[::-1], gain[::-1])
    print(f"{len(crossings)} crossings, strongest at {found_hz / 1e6:.4f} MHz with |L| {level:.2f}")
    assert len(crossings) == 3
    assert found_hz == pytest.approx(3.2e6, rel=1e-6)
    assert level == pytest.approx(1.6)
    assert backward == pytest.approx((found_hz, level))


def test_garbled_sweep_fails():
    frequency = np.linspace(25e6, 27e6, 101)
    gain = resonance(frequency)
    gain[30] = np.nan
    print("sweep with a NaN and a short sweep must fail")
    with pytest.raises(ValueError):
        loopgain.zero_degree_gain(frequency, gain)
    with pytest.raises(ValueError):
        loopgain.zero_degree_gain(frequency[:1], resonance(frequency[:1]))
    with pytest.raises(ValueError):
        loopgain.zero_degree_gain(frequency[:50], resonance(frequency)[:60])


def test_ratio_and_smallest_in_both_orders():
    ratio = loopgain.mode_ratio(3.6, 0.9)
    print(f"ratio {ratio:.3f}")
    assert ratio == pytest.approx(4.0)
    assert loopgain.mode_ratio(0.9, 3.6) == pytest.approx(0.25)
    ratios = {"centre": 5.1, "low": 6.2, "high": 3.8}
    assert loopgain.smallest(ratios) == ("high", 3.8)
    assert loopgain.smallest(dict(reversed(list(ratios.items())))) == ("high", 3.8)
    assert loopgain.smallest({"centre": 120.0, "low": 95.0}) == ("low", 95.0)
    assert loopgain.smallest({"low": 95.0, "centre": 120.0}) == ("low", 95.0)


def test_bad_ratio_inputs_fail():
    print("NaN, zero and empty inputs must fail")
    with pytest.raises(ValueError):
        loopgain.mode_ratio(float("nan"), 1.0)
    with pytest.raises(ValueError):
        loopgain.mode_ratio(3.0, 0.0)
    with pytest.raises(ValueError):
        loopgain.smallest({})
    with pytest.raises(ValueError):
        loopgain.smallest({"centre": 5.0, "low": float("nan")})


def test_motional_resistance_of_known_admittance():
    omega = 2 * math.pi * F0
    conductance, capacitance, c0 = -1.2e-3, 8e-12, 1.5e-12
    expected = -conductance / (conductance ** 2 + (omega * (capacitance + c0)) ** 2)
    value = loopgain.motional_resistance(complex(conductance, omega * capacitance), c0, F0)
    print(f"R_neg {value:.2f} ohm, expected {expected:.2f} ohm")
    assert value == pytest.approx(expected, rel=1e-9)
    assert value > 0
    assert loopgain.motional_resistance(complex(-conductance, omega * capacitance), c0, F0) < 0


def running_record(tone_amplitude, admittance, high_pass_hz=3.7e6, cycles=80, points=64):
    """High-pass mode with harmonics, plus a tone driven into a known admittance."""
    time = np.arange(cycles * points) / (F0 * points)
    omega = 2 * math.pi * F0
    mode = 2 * math.pi * high_pass_hz * time
    voltage = 0.8 * np.sin(mode) + 0.05 * np.sin(3 * mode) + 0.02 * np.sin(7 * mode)
    current = 1e-3 * np.sin(mode + 0.4) + 2e-5 * np.sin(7 * mode)
    response = tone_amplitude / admittance
    voltage = voltage + abs(response) * np.cos(omega * time + np.angle(response))
    current = current + tone_amplitude * np.cos(omega * time)
    return time, voltage, current


def test_tone_admittance_from_two_runs():
    omega = 2 * math.pi * F0
    admittance = complex(-0.9e-3, omega * 9e-12)
    time, voltage_with, current_with = running_record(3e-6, admittance)
    _, voltage_without, current_without = running_record(0.0, admittance)
    value = loopgain.tone_admittance(time, voltage_with, current_with, voltage_without, current_without, F0, 39)
    print(f"tone admittance {value.real * 1e3:.4f} mS, {value.imag / omega * 1e12:.4f} pF")
    assert value.real == pytest.approx(admittance.real, rel=1e-3)
    assert value.imag == pytest.approx(admittance.imag, rel=1e-3)


def test_tone_missing_fails():
    omega = 2 * math.pi * F0
    time, voltage, current = running_record(0.0, complex(-1e-3, omega * 9e-12))
    print("runs without a tone must fail")
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, voltage, current, voltage, current, F0, 39)


def test_oscillation_frequency_and_window():
    time, voltage, _ = running_record(0.0, 1.0, high_pass_hz=3.7e6)
    frequency = loopgain.oscillation_frequency(time, voltage, 0.5e-6, time[-1])
    cycles, residue = loopgain.common_window(F0, frequency, 20, 60)
    print(f"high-pass mode {frequency / 1e6:.5f} MHz, window {cycles} tone cycles, {residue:.4f} off")
    assert frequency == pytest.approx(3.7e6, rel=1e-4)
    assert abs(cycles * 3.7e6 / F0 - round(cycles * 3.7e6 / F0)) == pytest.approx(residue, abs=1e-3)
    assert residue < 0.05
    with pytest.raises(ValueError):
        loopgain.oscillation_frequency(time, np.zeros_like(time), 0.0, time[-1])
    with pytest.raises(ValueError):
        loopgain.common_window(F0, 0.0, 20, 60)
