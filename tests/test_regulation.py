import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from komet import regulation

FREQUENCY = np.logspace(0, 8, 801)


def first_order(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCY / pole_hz)


def test_first_order_margin():
    margin = regulation.phase_margin(FREQUENCY, first_order(10.0, 1e3))
    print(f"first order: {margin.margin_deg:.2f} deg at {margin.frequency_hz:.1f} Hz")
    assert margin.crosses
    assert margin.dc_gain == pytest.approx(10.0, rel=1e-4)
    assert margin.frequency_hz == pytest.approx(1e3 * math.sqrt(99), rel=2e-3)
    assert margin.margin_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.1)


def test_second_order_margin():
    # Two equal poles reach unity at p sqrt(K - 1) with 2 atan(sqrt(K - 1)) of lag
    for gain, expected in ((4.0, 60.0), (8.0, 180 - 2 * math.degrees(math.atan(math.sqrt(7))))):
        loop = first_order(gain, 2e3) * first_order(1.0, 2e3)
        margin = regulation.phase_margin(FREQUENCY, loop)
        print(f"second order, K = {gain}: {margin.margin_deg:.2f} deg at {margin.frequency_hz:.1f} Hz")
        assert margin.frequency_hz == pytest.approx(2e3 * math.sqrt(gain - 1), rel=2e-3)
        assert margin.margin_deg == pytest.approx(expected, abs=0.1)


def test_loop_below_unity_reports_largest_gain():
    margin = regulation.phase_margin(FREQUENCY, first_order(0.5, 1e3))
    print(f"below unity: {margin.margin_deg:.2f} deg at {margin.frequency_hz:.1f} Hz")
    assert not margin.crosses
    assert margin.frequency_hz == pytest.approx(1.0)
    assert margin.margin_deg == pytest.approx(180.0, abs=0.1)


def test_positive_feedback_and_unfinished_loop_fail():
    with pytest.raises(ValueError):
        regulation.phase_margin(FREQUENCY, -first_order(10.0, 1e3))
    with pytest.raises(ValueError):
        regulation.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 5.0 + 0j))


def test_garbled_loop_fails():
    loop = first_order(10.0, 1e3)
    loop[100] = np.nan
    with pytest.raises(ValueError):
        regulation.phase_margin(FREQUENCY, loop)
    with pytest.raises(ValueError):
        regulation.phase_margin(FREQUENCY[::-1], first_order(10.0, 1e3))


def envelope_loop(dr_dtail=300e3):
    return regulation.EnvelopeLoop(amplitude_v=0.3, inductance_h=0.02, dr_da=-500.0, dr_dtail=dr_dtail,
                                   detector_gain=0.36, detector_tau_s=200e-9)


def test_envelope_pole_and_dc_gain():
    loop = envelope_loop()
    regulator = first_order(-0.013, 170e3)
    gain = loop.loop_gain(FREQUENCY, regulator)
    print(f"envelope rate {loop.envelope_rate:.1f} 1/s, DC gain {gain[0].real:.4f}")
    assert loop.envelope_rate == pytest.approx(0.3 * 500 / (2 * 0.02))
    assert gain[0].real == pytest.approx(300e3 * 0.36 * 0.013 / 500, rel=1e-4)
    assert abs(gain[0].imag) < 2e-3 * gain[0].real


def pole_product_crossing(dc, poles):
    """Unity crossing and phase margin of dc over a product of real poles, by bisection on |T| = 1."""
    def magnitude(f):
        return dc / math.prod(math.hypot(1, f / p) for p in poles)

    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low, 180 - sum(math.degrees(math.atan(low / p)) for p in poles)


def test_envelope_margin_matches_its_own_poles():
    loop = envelope_loop()
    margin = regulation.phase_margin(FREQUENCY, loop.loop_gain(FREQUENCY, first_order(-0.013, 170e3)))

    # Solve the three-pole product independently
    dc = 300e3 * 0.36 * 0.013 / 500
    low, expected = pole_product_crossing(dc, [loop.envelope_rate / (2 * math.pi), 1 / (2 * math.pi * 200e-9), 170e3])
    print(f"envelope loop: {margin.margin_deg:.2f} deg at {margin.frequency_hz:.1f} Hz, expected {expected:.2f} at {low:.1f}")
    assert margin.frequency_hz == pytest.approx(low, rel=2e-3)
    assert margin.margin_deg == pytest.approx(expected, abs=0.1)


def test_swapped_sign_fails():
    loop = envelope_loop(dr_dtail=-300e3)
    with pytest.raises(ValueError):
        regulation.phase_margin(FREQUENCY, loop.loop_gain(FREQUENCY, first_order(-0.013, 170e3)))
    with pytest.raises(ValueError):
        regulation.EnvelopeLoop(0.3, 0.02, 500.0, 300e3, 0.36, 200e-9)
    with pytest.raises(ValueError):
        regulation.EnvelopeLoop(0.3, 0.02, -500.0, math.nan, 0.36, 200e-9)


def test_plane_in_either_order():
    def resistance(a, i):
        return 57.0 - 500.0 * (a - 0.3) + 3e5 * (i - 5e-4)

    points = [(0.3, 5e-4), (0.32, 5e-4), (0.3, 4e-4)]
    for order in (points, points[::-1]):
        r0, dr_da, dr_dtail = regulation.plane([a for a, _ in order], [i for _, i in order],
                                               [resistance(a, i) for a, i in order])
        print(f"plane: R0 {r0:.3f}, dR/dA {dr_da:.2f}, dR/dI {dr_dtail:.1f}")
        assert r0 == pytest.approx(resistance(*order[0]))
        assert dr_da == pytest.approx(-500.0)
        assert dr_dtail == pytest.approx(3e5)


def test_plane_without_spread_or_value_fails():
    with pytest.raises(ValueError):
        regulation.plane([0.3, 0.32, 0.34], [5e-4, 5e-4, 5e-4], [57.0, 47.0, 37.0])
    with pytest.raises(ValueError):
        regulation.plane([0.3, 0.32, 0.3], [5e-4, 5e-4, 4e-4], [57.0, math.nan, 25.0])


def test_single_pole():
    response = first_order(-0.013, 170e3)
    dc, pole = regulation.single_pole(FREQUENCY, response)
    print(f"regulator: {dc.real * 1e3:.4f} mA/V, pole {pole / 1e3:.2f} kHz")
    assert dc.real == pytest.approx(-0.013, rel=1e-4)
    assert pole == pytest.approx(170e3, rel=5e-3)
    with pytest.raises(ValueError):
        regulation.single_pole(FREQUENCY, np.full(FREQUENCY.size, 1.0 + 0j))


def test_step_time_constant_up_and_down():
    time = np.linspace(0, 4e-6, 40001)
    step = 1e-6
    for sign in (1.0, -1.0):
        signal = 0.65 + sign * 0.014 * (time > step) * (1 - np.exp(-(time - step) / 200e-9))
        tau = regulation.step_time_constant(time, signal, step, 2.5e-6)
        print(f"step {sign:+.0f}: {tau * 1e9:.2f} ns")
        assert tau == pytest.approx(200e-9, rel=1e-2)


def test_step_without_change_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(ValueError):
        regulation.step_time_constant(time, np.full(time.size, 0.65), 1e-6, 2.5e-6)
    with pytest.raises(ValueError):
        regulation.step_time_constant(time, np.full(time.size, np.nan), 1e-6, 2.5e-6)


def fast_loop(dc_dtail=-3.8e-9, dc_da=0.0):
    return regulation.EnvelopeLoop(amplitude_v=0.3, inductance_h=0.02, dr_da=-500.0, dr_dtail=300e3,
                                   detector_gain=0.36, detector_tau_s=200e-9, capacitance_f=9.5e-12,
                                   dc_da=dc_da, dc_dtail=dc_dtail)


def test_fast_path_ends_and_dc():
    # dC/dA of 5 pF/V makes k = 0.3 / (1 + 0.3 * 5 / 9.5) = 0.2591, not A
    loop = fast_loop(dc_da=5e-12)
    k = 0.3 / (1 + 0.3 * 5e-12 / 9.5e-12)
    low, high = loop.envelope(np.array([1e-3, 1e9]))
    print(f"fast path: k {loop.swing_share:.4f}, DC {low.real:.5g} V/A, at 1 GHz {high.real:.5g} V/A")
    assert loop.swing_share == pytest.approx(k, rel=1e-9)
    assert loop.envelope_rate == pytest.approx(k * 500 / (2 * 0.02))
    assert low.real == pytest.approx(300e3 / 500, rel=1e-4)
    assert high.real == pytest.approx(k * 3.8e-9 / 9.5e-12, rel=1e-4)
    assert loop.fast_gain == pytest.approx(k * 3.8e-9 / 9.5e-12)


def test_fast_path_sets_the_margin_above_the_envelope():
    # Far above the envelope pole the loop is the fast path through three poles
    regulator = first_order(-0.084, 190e3)
    loop = fast_loop()
    margin = regulation.phase_margin(FREQUENCY, loop.loop_gain(FREQUENCY, regulator))
    envelope_only = regulation.phase_margin(FREQUENCY, envelope_loop().loop_gain(FREQUENCY, regulator))
    dc = 0.3 * 3.8e-9 / 9.5e-12 * 0.36 * 0.084
    low, expected = pole_product_crossing(dc, [1 / (2 * math.pi * 200e-9), 190e3])
    print(f"fast path: {margin.margin_deg:.2f} deg at {margin.frequency_hz:.0f} Hz, expected {expected:.2f} at {low:.0f}; "
          f"envelope alone {envelope_only.margin_deg:.2f} deg at {envelope_only.frequency_hz:.0f} Hz")
    assert margin.frequency_hz == pytest.approx(low, rel=0.02)
    assert margin.margin_deg == pytest.approx(expected, abs=1.0)
    assert margin.frequency_hz > 10 * envelope_only.frequency_hz
    assert margin.margin_deg < envelope_only.margin_deg - 10


def test_fast_path_garbled_fails():
    with pytest.raises(ValueError):
        fast_loop(dc_da=-40e-12)
    with pytest.raises(ValueError):
        fast_loop(dc_dtail=math.nan)
    with pytest.raises(ValueError):
        regulation.EnvelopeLoop(0.3, 0.02, -500.0, 300e3, 0.36, 200e-9, capacitance_f=0.0)


def two_pole_step(size=0.02, step_s=1e-6, lead_s=0.0):
    time = np.linspace(0, 20e-6, 200001)
    a, b = 2 * math.pi * 3e5, 2 * math.pi * 1e6
    tau = np.clip(time - step_s, 0, None)
    unit = 1 - (b * np.exp(-a * tau) - a * np.exp(-b * tau)) / (b - a)
    return time, 0.1 + 0.5 * size * unit


def test_step_response_of_two_poles_in_both_signs():
    frequency = np.array([1e3, 1e5, 3e5, 1e6])
    expected = 0.5 / ((1 + 1j * frequency / 3e5) * (1 + 1j * frequency / 1e6))
    for size in (0.02, -0.02):
        time, record = two_pole_step(size)
        response = regulation.step_response(time, record, 1e-6, 15e-6, size, frequency, 2e6)
        print(f"step of {size} V: |H| {np.abs(response).round(4)}, phase {np.degrees(np.angle(response)).round(2)}")
        assert np.allclose(response, expected, rtol=1e-4)


def test_step_response_above_its_valid_band_adds_lag_only():
    time, record = two_pole_step()
    frequency = np.array([2e6, 4e6, 2e7])
    response = regulation.step_response(time, record, 1e-6, 15e-6, 0.02, frequency, 2e6)
    assert abs(response[1]) < abs(response[0]) and abs(response[2]) < abs(response[1])
    assert np.angle(response[1]) < np.angle(response[0])


@pytest.mark.xfail(strict=True, reason="listed miss: the settling check compares the last tenth's spread with "
                   "the whole step, so a response still rising slowly passes it")
def test_step_response_cut_before_settling_fails():
    # 1 us after the step the 300 kHz pole has 15 % of the step still to go
    time, record = two_pole_step()
    with pytest.raises(ValueError):
        regulation.step_response(time, record, 1e-6, 1e-6, 0.02, np.array([1e5]), 2e6)


def test_step_response_uncovered_or_garbled_fails():
    time, record = two_pole_step()
    with pytest.raises(ValueError):
        regulation.step_response(time, record, 0.0, 15e-6, 0.02, np.array([1e5]), 2e6)
    with pytest.raises(ValueError):
        regulation.step_response(time, record, 1e-6, 15e-6, 0.0, np.array([1e5]), 2e6)
    record[5000] = np.nan
    with pytest.raises(ValueError):
        regulation.step_response(time, record, 1e-6, 15e-6, 0.02, np.array([1e5]), 2e6)


CASES = Path(__file__).resolve().parent / "cases"


def load_case(name):
    case = json.loads((CASES / name).read_text())
    frequency = np.array(case["frequency_hz"])

    def complex_column(key):
        pairs = np.array(case[key])
        if pairs.shape != (frequency.size, 2):
            raise ValueError(f"{key} does not match the frequency grid")
        return pairs[:, 0] + 1j * pairs[:, 1]

    loop = regulation.EnvelopeLoop(case["amplitude_v"], case["inductance_h"], case["dr_da_ohm_per_v"],
                                   case["dr_dtail_ohm_per_a"], case["detector_gain"], case["detector_tau_s"],
                                   case["capacitance_f"], case["dc_da_f_per_v"], case["dc_dtail_f_per_a"])
    return case, frequency, loop, complex_column("regulator_a_per_v"), complex_column("detector_v_per_v"), \
        complex_column("fast_path_lag")


@pytest.mark.parametrize("name", ["regulator_ff_hot_2p5pf.json", "regulator_ff_hot_25pf.json"])
def test_case_reproduces_its_bench_margins(name):
    case, frequency, loop, regulator, detector, lag = load_case(name)
    held = regulation.phase_margin(frequency, loop.loop_gain(frequency, regulator, detector))
    lagged = regulation.phase_margin(frequency, loop.loop_gain(frequency, regulator, detector, lag))
    print(f"{name}: {held.margin_deg:.2f} deg without, {lagged.margin_deg:.2f} deg with the fast-path lag "
          f"at {lagged.frequency_hz / 1e3:.1f} kHz")
    assert held.margin_deg == pytest.approx(case["held_margin_deg"], abs=0.01)
    assert lagged.margin_deg == pytest.approx(case["margin_deg"], abs=0.01)


def test_ringing_filter_reads_below_45_degrees():
    _, frequency, loop, regulator, detector, lag = load_case("regulator_ff_hot_2p5pf.json")
    margin = regulation.phase_margin(frequency, loop.loop_gain(frequency, regulator, detector, lag))
    print(f"2.5 pF filter, ff_hot: {margin.margin_deg:.2f} deg at {margin.frequency_hz / 1e3:.1f} kHz")
    assert margin.margin_deg < 45


def test_garbled_case_fails(tmp_path, monkeypatch):
    case = json.loads((CASES / "regulator_ff_hot_2p5pf.json").read_text())
    del case["dc_dtail_f_per_a"]
    (tmp_path / "missing.json").write_text(json.dumps(case))
    case = json.loads((CASES / "regulator_ff_hot_2p5pf.json").read_text())
    case["fast_path_lag"] = case["fast_path_lag"][:-1]
    (tmp_path / "short.json").write_text(json.dumps(case))
    monkeypatch.setattr(sys.modules[__name__], "CASES", tmp_path)
    with pytest.raises(KeyError):
        load_case("missing.json")
    with pytest.raises(ValueError):
        load_case("short.json")


def test_lag_scales_the_fast_path():
    loop = regulation.EnvelopeLoop(0.3, 0.02, -500.0, 300e3, 0.36, 200e-9, 10e-12, 5e-12, -4e-9)
    frequency = np.array([1e5, 1e7])
    plain = loop.envelope(frequency)
    doubled = loop.envelope(frequency, np.full(2, 2.0 + 0j))
    turned = loop.envelope(frequency, np.full(2, -1.0 + 0j))
    print(f"fast path {loop.fast_gain:.1f} V/A; at 10 MHz {plain[1]:.2f}, doubled {doubled[1]:.2f}, turned {turned[1]:.2f}")
    assert plain[1] == pytest.approx(loop.fast_gain, rel=2e-3)
    assert doubled[1] == pytest.approx(2 * loop.fast_gain, rel=2e-3)
    assert turned[1] == pytest.approx(-loop.fast_gain, rel=2e-3)
    with pytest.raises(ValueError):
        loop.envelope(frequency, np.ones(3))
    with pytest.raises(ValueError):
        loop.envelope(frequency, np.array([1.0, np.nan]))


def modulated_record(susceptance_us, conductance_us=-250.0, step_s=2e-6, points=100, cycles=150):
    period = 1 / 26e6
    time = np.arange(cycles * points) * period / points
    rise = np.clip((time - step_s) / 5e-9, 0, 1)
    admittance = (conductance_us + 1j * (susceptance_us[0] + (susceptance_us[1] - susceptance_us[0]) * rise)) * 1e-6
    voltage = 0.6 * np.sin(2 * math.pi * 26e6 * time)
    phasor = 0.6 * np.exp(1j * (2 * math.pi * 26e6 * time - math.pi / 2))
    return time, voltage, np.real(admittance * phasor)


def test_running_admittance_follows_a_step():
    time, voltage, current = modulated_record((300.0, 330.0))
    centres, admittance = regulation.running_admittance(time, voltage, current, 26e6)
    early, late = admittance[centres < 1.5e-6], admittance[centres > 2.5e-6]
    print(f"running admittance {early.mean() * 1e6:.3f} uS before, {late.mean() * 1e6:.3f} uS after")
    assert np.allclose(early, (-250 + 300j) * 1e-6, atol=1e-9)
    assert np.allclose(late, (-250 + 330j) * 1e-6, atol=1e-9)
    middle = centres[np.argmin(np.abs(centres - 2e-6 - 2.5e-9))]
    assert abs(middle - 2e-6 - 2.5e-9) < 1e-10


def test_running_admittance_garbled_fails():
    time, voltage, current = modulated_record((300.0, 330.0))
    with pytest.raises(ValueError):
        regulation.running_admittance(time, voltage, current, 26.3e6)
    with pytest.raises(ValueError):
        regulation.running_admittance(time[:-1], voltage, current, 26e6)
    bent = time.copy()
    bent[10:] += 1e-12
    with pytest.raises(ValueError):
        regulation.running_admittance(bent, voltage, current, 26e6)
    current[40] = np.nan
    with pytest.raises(ValueError):
        regulation.running_admittance(time, voltage, current, 26e6)
    with pytest.raises(ValueError):
        regulation.running_admittance(time, np.zeros_like(voltage), current, 26e6)


def test_pin_capacitance_of_a_known_load():
    period = 1 / 26e6
    time = np.arange(40 * 100) * period / 100
    voltage = 0.7 * np.sin(2 * math.pi * 26e6 * time)
    phasor = 0.7 * np.exp(1j * (2 * math.pi * 26e6 * time - math.pi / 2))
    admittance = -150e-6 + 1j * 2 * math.pi * 26e6 * 8e-12
    current = np.real(admittance * phasor)
    capacitance = regulation.pin_capacitance(time, voltage, current, 26e6)
    print(f"pin capacitance {capacitance * 1e12:.4f} pF, expected {abs(admittance) / (2 * math.pi * 26e6) * 1e12:.4f} pF")
    assert capacitance == pytest.approx(abs(admittance) / (2 * math.pi * 26e6), rel=1e-6)
    assert regulation.pin_capacitance(time, voltage, 2 * current, 26e6) == pytest.approx(2 * capacitance, rel=1e-6)
    assert regulation.pin_capacitance(time, voltage, -current, 26e6) == pytest.approx(capacitance, rel=1e-6)


def test_pin_capacitance_garbled_fails():
    period = 1 / 26e6
    time = np.arange(40 * 100) * period / 100
    voltage = 0.7 * np.sin(2 * math.pi * 26e6 * time)
    with pytest.raises(ValueError):
        regulation.pin_capacitance(time, voltage, np.zeros_like(voltage), 26e6)
    with pytest.raises(ValueError):
        regulation.pin_capacitance(time, voltage, voltage[:-1], 26e6)
    current = 1e-3 * np.cos(2 * math.pi * 26e6 * time)
    current[7] = np.inf
    with pytest.raises(ValueError):
        regulation.pin_capacitance(time, voltage, current, 26e6)


def fast_path_records(fast_gain, extra_hz, detector_hz, tail_a=27e-6):
    # Step the tail in one sample and pass it through the detector's pole and one more
    time = np.linspace(0, 12e-6, 120001)
    tau = np.clip(time - 1e-6, 0, None)
    tail = tail_a * (tau > 0)
    a, b = 2 * math.pi * detector_hz, 2 * math.pi * extra_hz
    vpeak = fast_gain * 0.25 * tail_a * (1 - (b * np.exp(-a * tau) - a * np.exp(-b * tau)) / (b - a))
    return time, vpeak, tail


def test_fast_path_lag_of_one_extra_pole():
    frequency = np.array([1e4, 3e5, 1e6, 2e6])
    detector = 0.25 / (1 + 1j * frequency / 1e6)
    time, vpeak, tail = fast_path_records(120.0, 2e6, 1e6)
    lag = regulation.fast_path_lag(frequency, (time, vpeak), (time, tail), 1e-6, 10e-6, 5e6, 120.0, detector)
    print(f"fast-path lag {np.abs(lag).round(4)}, {np.degrees(np.angle(lag)).round(2)} deg")
    assert np.allclose(lag, 1 / (1 + 1j * frequency / 2e6), rtol=2e-3, atol=2e-3)
    doubled = regulation.fast_path_lag(frequency, (time, vpeak), (time, tail), 1e-6, 10e-6, 5e6, 60.0, detector)
    assert np.allclose(doubled, 2 / (1 + 1j * frequency / 2e6), rtol=2e-3, atol=4e-3)
    turned = regulation.fast_path_lag(frequency, (time, -vpeak), (time, tail), 1e-6, 10e-6, 5e6, 120.0, detector)
    assert np.allclose(turned, -1 / (1 + 1j * frequency / 2e6), rtol=2e-3, atol=2e-3)


def test_fast_path_lag_garbled_fails():
    frequency = np.array([1e4, 3e5, 1e6])
    detector = 0.25 / (1 + 1j * frequency / 1e6)
    time, vpeak, tail = fast_path_records(120.0, 2e6, 1e6)
    with pytest.raises(ValueError):
        regulation.fast_path_lag(frequency, (time, vpeak), (time, np.zeros_like(tail)), 1e-6, 10e-6, 5e6, 120.0, detector)
    with pytest.raises(ValueError):
        regulation.fast_path_lag(frequency, (time, vpeak), (time, tail), 1e-6, 10e-6, 5e6, 0.0, detector)
    with pytest.raises(ValueError):
        regulation.fast_path_lag(frequency, (time, vpeak), (time, tail), 1e-6, 10e-6, 5e6, 120.0, detector[:2])
    with pytest.raises(ValueError):
        regulation.fast_path_lag(frequency, (time, vpeak), (time, tail), 1e-6, 10e-6, 5e6, float("nan"), detector)
    with pytest.raises(ValueError):
        regulation.fast_path_lag(frequency, (time[:-1], vpeak), (time, tail), 1e-6, 10e-6, 5e6, 120.0, detector)
