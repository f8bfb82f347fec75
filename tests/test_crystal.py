import math

import pytest

from komet import crystal


def test_model_values_read_from_bench_model():
    model = crystal.load_model()
    assert model.l1 == pytest.approx(20.763419e-3, rel=1e-9)
    assert model.c1 == pytest.approx(1.805e-15, rel=1e-9)
    assert model.series_hz == pytest.approx(25.997530e6, abs=1.0)


def test_centre_load_gives_nominal_frequency_and_slope():
    model = crystal.load_model()
    assert model.offset_ppm(8e-12) == pytest.approx(0.0, abs=0.01)
    assert model.slope_ppm_per_pf(8e-12) == pytest.approx(10.0, rel=1e-3)
    assert model.offset_ppm(4.97e-12) == pytest.approx(44.5, abs=0.1)
    assert model.offset_ppm(12.21e-12) == pytest.approx(-29.2, abs=0.1)


def test_more_load_pulls_down():
    model = crystal.load_model()
    assert model.offset_ppm(9e-12) < model.offset_ppm(8e-12) < model.offset_ppm(7e-12)


def test_admittance_without_conductance_is_plain_load():
    model = crystal.load_model()
    omega = 2 * math.pi * 26e6
    assert model.load_from_admittance(0.0, omega * 8e-12) == pytest.approx(8e-12, rel=1e-9)


def test_conductance_adds_effective_load():
    model = crystal.load_model()
    omega = 2 * math.pi * 26e6
    susceptance = omega * 8e-12
    loaded = model.load_from_admittance(-0.5e-3, susceptance)
    total = 9.5e-12 * (1 + (0.5e-3 / (omega * 9.5e-12)) ** 2)
    assert loaded == pytest.approx(total - 1.5e-12, rel=1e-6)
    assert model.load_from_admittance(0.5e-3, susceptance) == pytest.approx(loaded, rel=1e-12)


def test_series_resistance_sign_and_ceiling():
    model = crystal.load_model()
    omega = 2 * math.pi * 26e6
    b = omega * (13.9e-12 - 1.5e-12)
    peak = model.series_resistance(-omega * 13.9e-12, b)
    assert peak == pytest.approx(-1 / (2 * omega * 13.9e-12), rel=1e-9)
    assert model.series_resistance(-1e-3, b) < 0 < model.series_resistance(1e-3, b)


def test_spice_numbers():
    assert crystal.spice_number("1.805f") == pytest.approx(1.805e-15)
    assert crystal.spice_number("20.763419m") == pytest.approx(20.763419e-3)
    assert crystal.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        crystal.spice_number("1.8x")
    with pytest.raises(ValueError):
        crystal.spice_number("fast")


def test_missing_parameter_fails(tmp_path):
    broken = tmp_path / "crystal.spice"
    broken.write_text(".param xtal_c0 = 1.5p\n.param xtal_c1 = 1.805f\n.param xtal_r1 = 60\n")
    with pytest.raises(ValueError, match="l1"):
        crystal.load_model(broken)


def test_no_positive_load_fails():
    with pytest.raises(ValueError):
        crystal.load_model().frequency(-2e-12)
