import math

import numpy as np
import pytest

from komet import spice, stability

FREQUENCY = np.logspace(1, 10, 361)


def two_pole(frequency_hz, gain, first_hz, second_hz):
    s = 1j * np.asarray(frequency_hz)
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def exact_margin(gain, first_hz, second_hz):
    """Crossing and margin of the two-pole loop, solved in closed form."""
    # |T| = 1 gives a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossing = math.sqrt(square)
    lag = math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))
    return crossing, 180 - lag


@pytest.mark.parametrize("gain, first_hz, second_hz", [(100, 1e4, 1e7), (1000, 1e3, 2e6), (30, 1e5, 3e5)])
def test_two_pole_margin(gain, first_hz, second_hz):
    crossing, margin = exact_margin(gain, first_hz, second_hz)
    found = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, first_hz, second_hz))
    print(f"two poles at {first_hz:.3g} and {second_hz:.3g} Hz, gain {gain}: {found.margin_deg:.2f} degrees "
          f"at {found.frequency_hz / 1e6:.4f} MHz, exactly {margin:.2f} at {crossing / 1e6:.4f} MHz")
    assert found.margin_deg == pytest.approx(margin, abs=0.5)
    assert found.frequency_hz == pytest.approx(crossing, rel=0.01)


def test_lag_past_180_reads_negative():
    frequency = np.logspace(1, 6, 201)
    gain = two_pole(frequency, 1000, 1e3, 1e4) * np.exp(-1j * 2 * np.pi * frequency * 1e-6)
    found = stability.phase_margin(frequency, gain)
    print(f"delayed loop: {found.margin_deg:.1f} degrees at {found.frequency_hz / 1e6:.4f} MHz")
    assert found.margin_deg == pytest.approx(6.0 - 36.0, abs=1.0)


def test_worst_of_several_crossings():
    # A resonant bump pokes |T| back above 1 with more lag
    frequency = np.logspace(1, 10, 1801)
    base = two_pole(frequency, 100, 1e4, 1e9)
    resonance = 1 + 200 / (1 + 1j * 5 * (frequency / 5e7 - 5e7 / frequency))
    crossings = stability.crossings(frequency, base * resonance)
    found = stability.phase_margin(frequency, base * resonance)
    print(f"{len(crossings)} crossings, least margin {found.margin_deg:.1f} degrees at {found.frequency_hz / 1e6:.2f} MHz")
    assert len(crossings) == 3
    assert found.margin_deg == min(crossing.margin_deg for crossing in crossings)
    assert found.frequency_hz == pytest.approx(66e6, rel=0.02)


def test_loop_that_never_crosses():
    found = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.8, 1e4, 1e7))
    print("gain 0.8: no crossing")
    assert found is None
    assert stability.smallest({"low": None}) == (None, None)


def test_smallest_skips_loops_without_a_crossing():
    crossing = stability.Crossing(4.6e6, 28.0)
    name, found = stability.smallest({"quiet": None, "core": crossing,
                                      "squarer": stability.Crossing(5e7, 44.0)})
    print(f"smallest: {name} at {found.margin_deg} degrees")
    assert (name, found) == ("core", crossing)


def test_sweep_ending_above_unity_fails():
    with pytest.raises(ValueError, match="beyond"):
        stability.phase_margin(FREQUENCY[:100], two_pole(FREQUENCY[:100], 1e4, 1e4, 1e7))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.full(FREQUENCY.shape, np.nan + 0j)),
    (FREQUENCY[:-1], two_pole(FREQUENCY, 100, 1e4, 1e7)),
    (FREQUENCY[::-1], two_pole(FREQUENCY, 100, 1e4, 1e7)),
    (FREQUENCY[:2], two_pole(FREQUENCY[:2], 100, 1e4, 1e7)),
    (FREQUENCY, np.zeros(FREQUENCY.shape, dtype=complex)),
    (np.array(["1", "10", "x"]), np.ones(3)),
])
def test_garbled_sweep_fails(frequency, gain):
    print(f"garbled sweep of {len(frequency)} points")
    with pytest.raises(ValueError):
        stability.phase_margin(frequency, gain)


def test_sweep_too_coarse_to_unwrap_fails():
    frequency = np.logspace(1, 10, 10)
    gain = two_pole(frequency, 100, 1e4, 1e5) * np.exp(-1j * 2 * np.pi * frequency * 1e-6)
    print("ten points over nine decades with a delay")
    with pytest.raises(ValueError, match="unwrap"):
        stability.phase_margin(frequency, gain)


def test_garbled_wrdata_fails(tmp_path):
    sweep = tmp_path / "stability_loop.txt"
    sweep.write_text(" 1.0e1 5.0e1 1.0e1 -1.0e-2\n 1.1e1 nan-ish\n")
    print(f"reading {sweep.name} with a cut row")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(sweep, 2)
    sweep.write_text(" 1.0e1 5.0e1 1.0e1 -1.0e-2\n 1.1e1 inf 1.1e1 0\n 1.2e1 4.0e1 1.2e1 -2.0e-2\n")
    frequency, (real, imag) = spice.read_wrdata(sweep, 2)
    with pytest.raises(ValueError):
        stability.phase_margin(frequency, real + 1j * imag)
