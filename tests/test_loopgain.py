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


def running_record(tone_amplitude, admittance, high_pass_hz=3.9e6, shift_s=0.0, size=1.0, cycles=80, points=64):
    """High-pass mode with harmonics, plus a tone driven into a known admittance."""
    time = np.arange(cycles * points) / (F0 * points)
    omega = 2 * math.pi * F0
    mode = 2 * math.pi * high_pass_hz * (time - shift_s)
    voltage = size * (0.8 * np.sin(mode) + 0.05 * np.sin(3 * mode) + 0.02 * np.sin(7 * mode))
    current = 1e-3 * np.sin(mode + 0.4) + 2e-5 * np.sin(7 * mode)
    response = tone_amplitude / admittance
    voltage = voltage + abs(response) * np.cos(omega * time + np.angle(response))
    current = current + tone_amplitude * np.cos(omega * time)
    return time, voltage, current


def test_tone_admittance_from_two_signs():
    omega = 2 * math.pi * F0
    admittance = complex(-0.9e-3, omega * 9e-12)
    time, voltage_plus, current_plus = running_record(3e-6, admittance, shift_s=0.2e-9, size=1.002)
    _, voltage_minus, current_minus = running_record(-3e-6, admittance)
    value = loopgain.tone_admittance(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                     F0, 20 / F0, time[-1])
    print(f"tone admittance {value.real * 1e3:.4f} mS, {value.imag / omega * 1e12:.4f} pF")
    assert value.real == pytest.approx(admittance.real, rel=1e-2)
    assert value.imag == pytest.approx(admittance.imag, rel=1e-2)

    # Swap the signs
    swapped = loopgain.tone_admittance(time, voltage_minus, current_minus, voltage_plus, current_plus,
                                       F0, 20 / F0, time[-1])
    print(f"signs swapped: {swapped.real * 1e3:.4f} mS")
    assert swapped.real == pytest.approx(admittance.real, rel=1e-2)


def test_tone_missing_or_garbled_fails():
    omega = 2 * math.pi * F0
    time, voltage, current = running_record(0.0, complex(-1e-3, omega * 9e-12))
    print("runs without a tone, a record with a gap and a short window must fail")
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, voltage, current, voltage, current, F0, 20 / F0, time[-1])
    _, voltage_plus, current_plus = running_record(3e-6, complex(-1e-3, omega * 9e-12))
    garbled = voltage_plus.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, garbled, current_plus, voltage, current, F0, 20 / F0, time[-1])
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, voltage_plus, current_plus, voltage, current, F0, 20 / F0, 22 / F0)
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, voltage_plus[:-1], current_plus, voltage, current, F0, 20 / F0, time[-1])


def sideband_record(tone_amplitude, admittance, mode_hz=3.9e6, cycles=80, points=64):
    """Tone response with a strong image 1.3 MHz below the tone, at 13 f_mode - f_tone."""
    time = np.arange(cycles * points) / (F0 * points)
    omega = 2 * math.pi * F0
    mode = 2 * math.pi * mode_hz * time
    response = tone_amplitude / admittance
    sideband = 2 * math.pi * (13 * mode_hz - F0) * time
    voltage = 0.8 * np.sin(mode) + abs(response) * np.cos(omega * time + np.angle(response))
    voltage = voltage + 0.5 * abs(response) * np.cos(sideband + 1.0)
    current = tone_amplitude * np.cos(omega * time)
    return time, voltage, current


def test_tone_sideband_is_parted_or_undecided():
    omega = 2 * math.pi * F0
    admittance = complex(-0.2e-3, omega * 7e-12)
    time, voltage_plus, current_plus = sideband_record(3e-6, admittance)
    _, voltage_minus, current_minus = sideband_record(-3e-6, admittance)
    value = loopgain.tone_admittance(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                     F0, 20 / F0, time[-1])
    print(f"with the sideband fitted: {value.real * 1e3:.4f} mS, {value.imag / omega * 1e12:.4f} pF")
    assert value.real == pytest.approx(admittance.real, rel=1e-3)
    assert value.imag == pytest.approx(admittance.imag, rel=1e-3)
    print("a window shorter than the sideband's beat must fail")
    with pytest.raises(ValueError):
        loopgain.tone_admittance(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                 F0, 20 / F0, 36 / F0)


def test_sidebands_of_a_known_mode():
    orders = loopgain.sideband_orders(26e6, 4e6, 60e6)
    frequencies = sorted(abs(26e6 + k * 4e6) for k in orders)
    print(f"sideband orders {orders}")
    assert 0 not in orders and -13 in orders and 8 in orders and 9 not in orders
    assert min(abs(f - 26e6) for f in frequencies) == 0.0
    assert max(frequencies) <= 60e6
    orders = loopgain.sideband_orders(26e6, 4.1e6, 60e6)
    assert min(abs(abs(26e6 + k * 4.1e6) - 26e6) for k in orders) == pytest.approx(1.3e6)
    with pytest.raises(ValueError):
        loopgain.sideband_orders(26e6, 0.0, 60e6)


def test_wandering_mode_is_followed():
    omega = 2 * math.pi * F0
    admittance = complex(-0.3e-3, omega * 8e-12)
    time = np.arange(150 * 64) / (F0 * 64)
    # Sweep the mode from 4.40 to 4.37 MHz so that its 12th-order image passes 0.4 MHz from the tone
    mode_hz = 4.40e6 - 0.03e6 * time / time[-1]
    phase = 2 * math.pi * np.cumsum(mode_hz) * (time[1] - time[0])
    records = []
    for sign in (1, -1):
        response = sign * 3e-6 / admittance
        voltage = 0.8 * np.sin(phase) + 0.04 * np.sin(3 * phase)
        voltage = voltage + abs(response) * np.cos(omega * time + np.angle(response))
        voltage = voltage + 0.3 * abs(response) * np.cos(omega * time - 12 * phase + 0.5) * sign
        records += [voltage, sign * 3e-6 * np.cos(omega * time)]
    value = loopgain.tone_admittance(time, *records, F0, 10 / F0, time[-1])
    print(f"wandering mode: {value.real * 1e3:.4f} mS, {value.imag / omega * 1e12:.4f} pF")
    assert value.real == pytest.approx(admittance.real, rel=1e-2)
    assert value.imag == pytest.approx(admittance.imag, rel=1e-2)


def test_oscillation_frequency():
    time, voltage, _ = running_record(0.0, 1.0, high_pass_hz=3.9e6)
    frequency = loopgain.oscillation_frequency(time, voltage, 0.5e-6, time[-1])
    print(f"high-pass mode {frequency / 1e6:.5f} MHz")
    assert frequency == pytest.approx(3.9e6, rel=1e-4)
    with pytest.raises(ValueError):
        loopgain.oscillation_frequency(time, np.zeros_like(time), 0.0, time[-1])


def subharmonic_record(sign, admittance, pull_rad, tone_amplitude=1e-6, mode_hz=8.76e6, cycles=140, points=40):
    """Mode near 26/3 MHz whose phase the tone moves, plus its 6th-order image 0.56 MHz above the tone."""
    time = np.arange(cycles * points) / (F0 * points)
    omega = 2 * math.pi * F0
    steady = 2 * math.pi * mode_hz * time
    beat = 2 * math.pi * (3 * mode_hz - F0) * time
    phase = steady + sign * pull_rad * np.cos(beat + 0.7)
    voltage = 1.2 * np.sin(phase) + 0.08 * np.sin(3 * phase) + 0.03 * np.sin(6 * phase)
    response = sign * tone_amplitude / admittance
    voltage = voltage + abs(response) * np.cos(omega * time + np.angle(response))
    voltage = voltage + 0.4 * abs(response) * np.cos(omega * time - 6 * steady + 0.3)
    current = 1e-3 * np.sin(phase + 0.4) + sign * tone_amplitude * np.cos(omega * time)
    return time, voltage, current


def test_tone_near_third_harmonic_of_mode():
    omega = 2 * math.pi * F0
    admittance = complex(-0.15e-3, omega * 3e-12)
    pull = math.radians(1.0)
    time, voltage_plus, current_plus = subharmonic_record(1, admittance, pull)
    _, voltage_minus, current_minus = subharmonic_record(-1, admittance, pull)

    # Add the share of the pulled 3rd harmonic that lands on the tone
    voltage = 1e-6 / admittance + 1.5 * 0.08 * pull * np.exp(-0.7j)
    expected = 1e-6 / voltage
    readings = []
    for start, stop in ((1.4e-6, time[-1]), (1.4e-6, time[-1] - 0.8e-6), (2.2e-6, time[-1])):
        value = loopgain.tone_admittance(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                         F0, start, stop)
        readings.append(value)
        print(f"{start * 1e6:.1f} to {stop * 1e6:.1f} us: {value.real * 1e3:.4f} mS, "
              f"{value.imag / omega * 1e12:.4f} pF, expected {expected.real * 1e3:.4f} mS")
    for value in readings:
        assert value.real == pytest.approx(expected.real, rel=2e-2)
        assert value.imag == pytest.approx(expected.imag, rel=2e-2)
    found = loopgain.mode_pull(time, voltage_plus, voltage_minus, 1.4e-6, time[-1])
    print(f"pull between the signs {math.degrees(found):.2f} degrees")
    assert 1.0 < math.degrees(found) < math.degrees(loopgain.PULL_LIMIT_RAD)


def test_tone_that_pulls_the_mode_fails():
    omega = 2 * math.pi * F0
    admittance = complex(-0.15e-3, omega * 3e-12)
    time, voltage_plus, current_plus = subharmonic_record(1, admittance, math.radians(15.0), tone_amplitude=1e-5)
    _, voltage_minus, current_minus = subharmonic_record(-1, admittance, math.radians(15.0), tone_amplitude=1e-5)
    print("a mode pulled 30 degrees apart between the signs must fail")
    with pytest.raises(ValueError, match="pulls"):
        loopgain.tone_admittance(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                 F0, 1.4e-6, time[-1])


def test_tone_windows_of_a_known_span():
    windows = loopgain.tone_windows(1.4e-6, 4.6e-6)
    print(f"windows of 1.4 to 4.6 us: {windows}")
    assert windows["full"] == (1.4e-6, 4.6e-6)
    assert windows["first"] == pytest.approx((1.4e-6, 3.96e-6), rel=1e-12)
    assert windows["last"] == pytest.approx((2.04e-6, 4.6e-6), rel=1e-12)
    print("a reversed window and a share outside 0 to 1 must fail")
    with pytest.raises(ValueError):
        loopgain.tone_windows(4.6e-6, 1.4e-6)
    with pytest.raises(ValueError):
        loopgain.tone_windows(1.4e-6, 4.6e-6, share=1.0)


def test_window_figure_is_the_smallest_reading():
    # Use the readings of the long window at codes 0,0 at ff_hot
    readings = {"full": (0j, 92.0), "first": (0j, 83.3), "last": (0j, 89.9)}
    name, value = loopgain.window_figure(readings)
    print(f"full 92.0, first 83.3, last 89.9 ohm: {value} ohm from the {name} window")
    assert (name, value) == ("first", 83.3)
    assert loopgain.window_figure(dict(reversed(list(readings.items())))) == ("first", 83.3)
    assert loopgain.window_figure({"full": (0j, 70.0), "first": (0j, 83.3), "last": (0j, 89.9)}) == ("full", 70.0)
    assert loopgain.window_figure({"full": (0j, 92.0), "first": (0j, 95.0), "last": (0j, -12.0)}) == ("last", -12.0)
    print("a missing window and a NaN reading must fail")
    with pytest.raises(ValueError):
        loopgain.window_figure({"full": (0j, 92.0), "first": (0j, 83.3)})
    with pytest.raises(ValueError):
        loopgain.window_figure({"full": (0j, 92.0), "first": (0j, float("nan")), "last": (0j, 89.9)})


def test_window_resistances_of_known_admittance():
    omega = 2 * math.pi * F0
    c0 = 1.5e-12
    chip = complex(-0.9e-3, omega * 9e-12)
    expected = loopgain.motional_resistance(chip, c0, F0)
    total = chip + 1j * omega * c0
    time, voltage_plus, current_plus = running_record(1e-6, total, shift_s=0.2e-9, size=1.002)
    _, voltage_minus, current_minus = running_record(-1e-6, total)
    readings = loopgain.window_resistances(time, voltage_plus, current_plus, voltage_minus, current_minus,
                                           F0, c0, 20 / F0, time[-1])
    for name, (admittance, resistance) in readings.items():
        print(f"{name} window: {admittance.real * 1e3:.4f} mS, R_neg {resistance:.2f} ohm, "
              f"expected {expected:.2f} ohm")
        assert admittance.real == pytest.approx(chip.real, rel=1e-2)
        assert admittance.imag == pytest.approx(chip.imag, rel=1e-2)
        assert resistance == pytest.approx(expected, rel=1e-2)
    name, value = loopgain.window_figure(readings)
    assert value == min(resistance for _, resistance in readings.values())


def test_window_figure_follows_a_weakening_chip():
    omega = 2 * math.pi * F0
    c0 = 1.5e-12
    strong = complex(-1.2e-3, omega * 9e-12)
    weak = complex(-0.6e-3, omega * 9e-12)
    records = []
    for sign in (1, -1):
        time, voltage_strong, current = running_record(sign * 1e-6, strong + 1j * omega * c0)
        _, voltage_weak, _ = running_record(sign * 1e-6, weak + 1j * omega * c0)
        # Switch the chip from strong to weak halfway through the window
        voltage = np.where(time < (20 / F0 + time[-1]) / 2, voltage_strong, voltage_weak)
        records += [voltage, current]
    readings = loopgain.window_resistances(time, *records, F0, c0, 20 / F0, time[-1])
    low = loopgain.motional_resistance(weak, c0, F0)
    high = loopgain.motional_resistance(strong, c0, F0)

    # R_neg is linear in the fitted voltage, so each window reads the mean weighted by its share before the step
    shares = {"full": 0.5, "first": 0.5 / 0.8, "last": 0.3 / 0.8}
    for name, (_, resistance) in readings.items():
        expected = shares[name] * high + (1 - shares[name]) * low
        print(f"{name} window: R_neg {resistance:.2f} ohm, expected {expected:.2f} ohm")
        assert resistance == pytest.approx(expected, rel=1e-2)
    name, value = loopgain.window_figure(readings)
    print(f"figure {value:.2f} ohm from the {name} window")
    assert name == "last"
    assert value < readings["full"][1] < readings["first"][1]


def arm_records(r_neg, harmonic_hz=None, harmonic_v=0.0, span=4.6e-6, samples=184001):
    """Arm current at 26 MHz, pins that deliver R_neg to it, and an optional mode harmonic."""
    time = np.linspace(0.0, span, samples)
    current = 20e-6 * np.cos(2 * math.pi * F0 * time)
    reactive = 600.0 * 20e-6 * np.sin(2 * math.pi * F0 * time)
    voltage = r_neg * current + reactive
    if harmonic_hz:
        # The mode's fundamental and its third harmonic on the pins
        voltage = voltage + harmonic_v * np.cos(2 * math.pi * harmonic_hz * time) \
            + 1.2 * np.sin(2 * math.pi * harmonic_hz / 3 * time)
    return time, voltage, current


def test_arm_resistance_of_known_power():
    time, voltage, current = arm_records(150.0)
    reading = loopgain.arm_resistance(time, voltage, current, 1e-6, 4.6e-6)
    print(f"arm: R_neg {reading:.3f} ohm for 150 delivered, reactive pins beside it")
    # The window holds no whole number of cycles, which leaves a few tenths of an ohm
    assert reading == pytest.approx(150.0, rel=5e-3)


def test_arm_beat_window_averages_an_unlocked_harmonic():
    time, voltage, current = arm_records(150.0, harmonic_hz=F0 + 1.3e6, harmonic_v=0.5)
    begin, end, beats = loopgain.arm_beat_window(time, voltage, current, 1e-6, 4.6e-6)
    whole = loopgain.arm_resistance(time, voltage, current, begin, end)
    part = loopgain.arm_resistance(time, voltage, current, 1e-6, 1.3e-6)
    print(f"arm beside a harmonic 1.3 MHz off: {beats} beats to {end * 1e6:.3f} us read {whole:.1f} ohm, "
          f"a part beat {part:.1f} ohm")
    assert beats == 4
    assert whole == pytest.approx(150.0, rel=0.05)
    assert abs(part - 150.0) > 50.0


def test_arm_beat_window_keeps_a_locked_harmonic():
    time, voltage, current = arm_records(150.0)
    locked = voltage + 0.5 * np.cos(2 * math.pi * F0 * time + math.pi) + 1.2 * np.sin(2 * math.pi * F0 / 3 * time)
    begin, end, beats = loopgain.arm_beat_window(time, locked, current, 1e-6, 4.6e-6)
    reading = loopgain.arm_resistance(time, locked, current, begin, end)
    print(f"locked harmonic: {beats} beats, window to {end * 1e6:.2f} us, R_neg {reading:.0f} ohm")
    assert beats == 0 and end == 4.6e-6
    assert reading == pytest.approx(150.0 - 0.5 / 20e-6, rel=1e-2)


def test_arm_resistance_refuses_bad_records():
    time, voltage, current = arm_records(150.0, samples=4601)
    with pytest.raises(ValueError):
        loopgain.arm_resistance(time, voltage[:-1], current, 1e-6, 4.6e-6)
    with pytest.raises(ValueError):
        loopgain.arm_resistance(time, voltage, np.zeros_like(current), 1e-6, 4.6e-6)
    with pytest.raises(ValueError):
        loopgain.arm_resistance(time, voltage, current, 4.0e-6, 4.001e-6)


def test_nearest_third_code_from_running_modes():
    modes = {0: 11.18e6, 16: 9.11e6, 32: 8.135e6}
    nearest = loopgain.nearest_third_code(modes, F0)
    print(f"mode at 11.18, 9.11 and 8.135 MHz at codes 0, 16 and 32: nearest code {nearest}")
    assert 20 <= nearest <= 23
    assert loopgain.nearest_third_code({0: 8.2e6, 32: 6.0e6}, F0) == 0
    assert loopgain.nearest_third_code({0: None, 16: None, 32: 8.1e6}, F0) is None


def test_tone_admittance_without_a_mode():
    time = np.linspace(0.0, 3.2e-6, 40001)
    admittance = complex(-1.2e-3, 2.0e-3)
    tone = 1e-6 * np.exp(2j * math.pi * F0 * time)
    voltage = (tone / admittance).real
    current = tone.real
    found = loopgain.tone_admittance(time, voltage, current, -voltage, -current, F0, 0.0, 3.2e-6, running=False)
    print(f"no mode: admittance {found.real * 1e3:.4f} {found.imag * 1e3:+.4f}j mS")
    assert found == pytest.approx(admittance, rel=1e-4)
