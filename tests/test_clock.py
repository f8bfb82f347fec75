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
    assert count == 50


def test_window_ending_on_the_record_fails():
    # The window's last cycle ends one period past it, so a record that stops with the window can't judge it
    time, wave = square(cycles=55)
    with pytest.raises(ValueError):
        clock.sustained_cycles(time, wave, np.full_like(time, VDD), VDD, PERIOD, 5 * PERIOD + 0.1e-9, 50)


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


def test_amplitude_on_uneven_points_with_an_offset():
    # Points crowd near one phase of each cycle, as they do near the clock's edges
    coarse = np.linspace(0, 20 / F, 20 * 40 + 1)
    crowd = np.concatenate([k / F + np.linspace(0.2, 0.3, 200) / F for k in range(20)])
    time = np.unique(np.concatenate([coarse, crowd]))
    wave = 0.3e-3 + 1.06e-3 * np.sin(2 * math.pi * F * time)
    value = clock.amplitude_at(time, wave, 2 / F, 12 / F)
    print(f"amplitude {value * 1e3:.5f} mA on {time.size} uneven points")
    assert value == pytest.approx(1.06e-3, rel=1e-3)


def test_mean_of_known_current():
    time = np.linspace(0, 1e-6, 5001)
    current = 500e-6 + 100e-6 * np.sin(2 * math.pi * F * time)
    assert clock.mean_over(time, current, 0, 26 / F) == pytest.approx(500e-6, rel=1e-3)
    with pytest.raises(ValueError):
        clock.mean_over(time, current, 0, 2e-6)


def test_clock_a_little_fast_still_fills_the_window():
    # 200 ppm fast: the window's 50 cycles end 0.01 periods before its nominal end
    time, wave = square(period=PERIOD * (1 - 2e-4))
    count = clock.sustained_cycles(time, wave, np.full_like(time, VDD), VDD, PERIOD, 5 * PERIOD - 0.005 * PERIOD, 50)
    print(f"counted {count} of 50 at 200 ppm fast")
    assert count == 50


def test_lost_edge_costs_a_cycle():
    time, wave = square()
    # Hold the clock high through the falling and rising edges around cycle 20
    lost = (time >= 20.4 * PERIOD) & (time < 21.2 * PERIOD)
    wave = np.where(lost, VDD, wave)
    count = clock.sustained_cycles(time, wave, np.full_like(time, VDD), VDD, PERIOD, 5 * PERIOD + 0.1e-9, 50)
    print(f"counted {count} of 50 with an edge lost")
    # The cycle from 20 to 22 fails, and the window's 50th cycle is the one after it
    assert count == 49


def test_one_late_edge_costs_the_two_cycles_around_it():
    time, wave = square()
    phase = (time / PERIOD) % 1.0
    # Delay the rising edge that starts cycle 20 by 2 % of the period
    late = (time >= 20 * PERIOD) & (time < 20.02 * PERIOD)
    wave = np.where(late, 0.0, wave)
    assert np.all(wave[late] == 0.0) and phase[late].max() < 0.03
    count = clock.sustained_cycles(time, wave, np.full_like(time, VDD), VDD, PERIOD, 5 * PERIOD + 0.1e-9, 50)
    print(f"counted {count} of 50 with one edge late")
    assert count == 48


def loaded_case(line_step_s, stray_at=None):
    time, clk = square(cycles=80, points=200)
    # UPDATE is launched just after the rising edge of cycle 40 and held for two cycles
    update = np.where((time >= 40.01 * PERIOD) & (time < 42.01 * PERIOD), VDD, 0.0)
    latched = np.interp(time - 0.5 * PERIOD, time, update, left=0.0)
    gated = np.where(latched > VDD / 2, clk, 0.0)
    if stray_at is not None:
        gated = np.where((time >= stray_at) & (time < stray_at + 0.05 * PERIOD), 0.4 * VDD, gated)
    line = np.where(time >= line_step_s, VDD, 0.0)
    return time, clk, update, gated, line


def test_edges_due_follow_the_latched_enable():
    time, clk, update, gated, _ = loaded_case(41.05 * PERIOD)
    due = clock.due_edges(time, clk, update, VDD, PERIOD)
    print(f"due edges at {[f'{edge / PERIOD:.2f}' for edge in due]} cycles")
    assert due == pytest.approx([41 * PERIOD, 42 * PERIOD], abs=0.01 * PERIOD)


def test_line_loaded_at_the_due_edge_applies():
    time, clk, update, _, line = loaded_case(41.05 * PERIOD)
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD) == 1


def test_line_loaded_half_a_cycle_early_does_not_apply():
    # A stray pulse on the falling edge after UPDATE rose loads the word before its due edge
    time, clk, update, _, line = loaded_case(40.55 * PERIOD)
    print("line loaded on the falling edge after UPDATE")
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD) == 0


def test_line_loaded_a_cycle_late_does_not_apply():
    time, clk, update, _, line = loaded_case(42.05 * PERIOD)
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD) == 0


def test_no_due_edge_fails():
    time, clk, update, _, line = loaded_case(41.05 * PERIOD)
    with pytest.raises(ValueError):
        clock.update_applied(time, line, update, np.zeros_like(clk), VDD, PERIOD, 30 * PERIOD, 78 * PERIOD)


def test_called_pulses_are_not_stray():
    time, clk, update, gated, _ = loaded_case(41.05 * PERIOD)
    assert clock.crossings(time, gated, VDD / 2).size == 2
    assert clock.stray_pulses(time, gated, clk, update, VDD, PERIOD) == []


def test_runt_on_the_falling_edge_is_stray():
    time, clk, update, gated, _ = loaded_case(41.05 * PERIOD, stray_at=40.5 * PERIOD)
    found = clock.stray_pulses(time, gated, clk, update, VDD, PERIOD)
    print(f"stray pulses at {[f'{edge / PERIOD:.2f}' for edge in found]} cycles")
    assert len(found) == 1 and found[0] == pytest.approx(40.5 * PERIOD, abs=0.01 * PERIOD)


def test_falling_line_needs_its_own_levels():
    time, clk, update, _, line = loaded_case(41.05 * PERIOD)
    line = VDD - line
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD, old=1, new=0) == 1
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD) == 0


def test_glitch_before_the_due_edge_does_not_apply():
    time, clk, update, _, line = loaded_case(41.05 * PERIOD)
    line = np.where((time > 35 * PERIOD) & (time < 35.2 * PERIOD), 0.6 * VDD, line)
    assert clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD) == 0


def test_missing_update_edge_fails():
    time, clk, update, _, line = loaded_case(41.05 * PERIOD)
    with pytest.raises(ValueError):
        clock.update_applied(time, line, np.zeros_like(update), clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD)


def test_garbled_records_fail():
    time, clk, update, gated, line = loaded_case(41.05 * PERIOD)
    with pytest.raises(ValueError):
        clock.update_applied(time, line, update[:-1], clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD)
    with pytest.raises(ValueError):
        clock.stray_pulses(time, gated[:-1], clk, update, VDD, PERIOD)
    line[10] = np.nan
    with pytest.raises(ValueError):
        clock.update_applied(time, line, update, clk, VDD, PERIOD, 30 * PERIOD, 78 * PERIOD)


def test_every_pulse_is_stray_without_enable():
    time, clk, update, _, _ = loaded_case(41.05 * PERIOD)
    print("a free-running gated clock with UPDATE low")
    assert len(clock.stray_pulses(time, clk, clk, np.zeros_like(update), VDD, PERIOD)) == 80
