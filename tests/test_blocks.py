import pytest

from komet import blocks, spice


def fake_run(log, decks):
    def run(deck, name, directory=None, timeout_s=1800):
        decks.append(deck)
        return log
    return run


def test_detector_level_reads_its_mean(monkeypatch):
    decks = []
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(spice, "run", fake_run("held = 6.49e-01 from= 1.9e-06 to= 2.3e-06\ndetector_vpeak = 0.649022\ndetector_peak = 0.702\n", decks))
    level = blocks.detector_level(1.8, 0.996, 0.3, 26e6, "detector")
    print(f"detector level {level}")
    assert level == pytest.approx(0.649022)
    # Both pins swing 0.3 V about the level in antiphase, and the mean covers the last 10 of 60 cycles
    assert "sin(0.996 0.3 26000000.0 0 0 90)" in decks[0] and "sin(0.996 0.3 26000000.0 0 0 270)" in decks[0]
    assert f"from={50 / 26e6}" in decks[0] and f"to={60 / 26e6}" in decks[0]


def test_detector_level_without_its_figure_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for log in ("", "detector_vpeak = \n", "held = 0.649\n"):
        monkeypatch.setattr(spice, "run", fake_run(log, []))
        with pytest.raises(spice.SimulationError):
            blocks.detector_level(1.8, 0.996, 0.3, 26e6, "detector")


def test_detector_levels_give_both_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(spice, "run", fake_run("detector_vpeak = 0.649\ndetector_peak = 0.702\n", []))
    vpeak, peak = blocks.detector_levels(1.8, 0.996, 0.3, 26e6, "detector")
    assert (vpeak, peak) == (pytest.approx(0.649), pytest.approx(0.702))

    # A hold level left at its sentinel or missing can't be preset
    for log in ("detector_vpeak = 0.649\n", "detector_vpeak = 0.649\ndetector_peak = -1\n"):
        monkeypatch.setattr(spice, "run", fake_run(log, []))
        with pytest.raises(spice.SimulationError):
            blocks.detector_levels(1.8, 0.996, 0.3, 26e6, "detector")
