import math
import shutil
import subprocess

import numpy as np
import pytest

from komet import crystal, envelope, spice

F = 26e6
ROOT = spice.ROOT


def test_decay_rate_of_known_envelope():
    time = np.linspace(0, 200 / F, 200 * 100 + 1)
    signal = 0.5 * np.exp(-2000.0 * time) * np.cos(2 * math.pi * F * time + 0.2)
    assert envelope.decay_rate(time, signal) == pytest.approx(2000.0, rel=0.01)


def test_growth_is_negative():
    time = np.linspace(0, 200 / F, 200 * 100 + 1)
    signal = 0.5 * np.exp(3000.0 * time) * np.cos(2 * math.pi * F * time)
    assert envelope.decay_rate(time, signal) == pytest.approx(-3000.0, rel=0.01)


def test_flat_record_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        envelope.peaks(time, np.zeros(100))


def test_crystal_alone_decays_at_r1_rate(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for name in ("crystal_decay.spice", "crystal_26m.spice"):
        shutil.copy(ROOT / "benches" / name, tmp_path / name)
    print("running the crystal known-answer deck")
    result = subprocess.run(["ngspice", "-b", "crystal_decay.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    time, (signal,) = spice.read_wrdata(tmp_path / "crystal_decay.txt", 1)
    expected = crystal.load_model().decay_per_s
    measured = envelope.decay_rate(time, signal)
    print(f"decay {measured:.2f} /s against R1 / 2 L1 = {expected:.2f} /s")
    assert measured == pytest.approx(expected, rel=0.01)
