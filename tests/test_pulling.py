import math

import pytest

from komet import crystal, pulling

OMEGA = 2 * math.pi * crystal.NOMINAL_HZ
MODEL = crystal.Crystal(c0=1.5e-12, c1=1.805e-15, l1=20.763419e-3, r1=60.0)


def test_conductance_change_through_running_core():
    # 1 uS more loss a pin at x = 1 lowers C_L by 1 uS / (2 w)
    change = pulling.load_change(0.0, 1e-6, 1.0)
    print(f"1 uS a pin: {change * 1e15:.4f} fF of C_L")
    assert change == pytest.approx(-1e-6 / (2 * OMEGA))
    assert pulling.load_change(0.0, 1e-6, 0.5) == pytest.approx(2 * change)


def test_capacitance_change_is_halved():
    assert pulling.load_change(2e-15, 0.0, 1.0) == pytest.approx(1e-15)


def test_shift_sign_and_size():
    load = 5.34e-12
    slope = MODEL.c1 / (2 * (MODEL.c0 + load) ** 2) * 1e6 * 1e-12
    more_c = pulling.shift_ppm(pulling.load_change(2e-15, 0.0, 1.0), load, MODEL)
    more_g = pulling.shift_ppm(pulling.load_change(0.0, 1e-6, 1.0), load, MODEL)
    print(f"slope {slope:.3f} ppm/pF: 2 fF a pin {more_c:+.5f} ppm, 1 uS a pin {more_g:+.5f} ppm")
    assert more_c == pytest.approx(-slope * 1e-3)
    assert more_g == pytest.approx(slope * 1e-6 / (2 * OMEGA) * 1e12)

    # Equal allocations nearly cancel when both fall
    both = pulling.shift_ppm(pulling.load_change(-2e-15, -0.37e-6, 1.0), load, MODEL)
    assert abs(both) < 0.2 * abs(more_c)


def test_pin_change():
    before = complex(6.2e-6, OMEGA * 107e-15)
    after = complex(5.9e-6, OMEGA * 105e-15)
    capacitance, conductance = pulling.pin_change(before, after)
    assert capacitance == pytest.approx(-2e-15)
    assert conductance == pytest.approx(-0.3e-6)


def test_larger_in_either_order():
    assert pulling.larger(-0.02, 0.01) == pytest.approx(0.02)
    assert pulling.larger(0.01, -0.02) == pytest.approx(0.02)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        pulling.larger()
    with pytest.raises(ValueError):
        pulling.larger(0.01, math.nan)
    with pytest.raises(ValueError):
        pulling.load_change(math.nan, 0.0, 1.0)
    with pytest.raises(ValueError):
        pulling.load_change(0.0, 1e-6, 0.0)
    with pytest.raises(ValueError):
        pulling.pin_change(complex(math.nan, 0), 1j)


def test_secant_crossing():
    amplitude = pulling.secant([0.33, 0.34], [75.0, 41.0], 60.0)
    print(f"crossing at {amplitude:.5f} V")
    assert amplitude == pytest.approx(0.33 + 0.01 * 15 / 34)
    assert pulling.secant([0.34, 0.33], [41.0, 75.0], 60.0) == pytest.approx(amplitude)
    assert pulling.between([0.33, 0.34], [1 + 2j, 3 + 4j], 0.335) == pytest.approx(2 + 3j)


def test_secant_without_crossing_fails():
    with pytest.raises(ValueError):
        pulling.secant([0.33, 0.34], [75.0, 75.0], 60.0)
    with pytest.raises(ValueError):
        pulling.secant([0.33, 0.34], [75.0, 74.0], 60.0)
    with pytest.raises(ValueError):
        pulling.secant([0.33, 0.34], [75.0, math.nan], 60.0)
