"""Detector bench and period qualifier."""

import re

from komet import spice

ROOT = spice.ROOT
RECORDED_MODE_MHZ = ("3.8", "5.3", "6.3", "8.2", "11.2", "11.5")


def deck_lines(path):
    """Deck lines with continuation lines joined."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def test_bench_drives_every_recorded_mode():
    print("checking that the detector bench drives the clipped mode at every recorded frequency")
    lines = deck_lines("benches/detector.spice")
    mode = next(line for line in lines if line.startswith("bmode "))
    assert "max(" in mode and "min(" in mode, "the mode is not clipped"
    for frequency in RECORDED_MODE_MHZ:
        print(f"  {frequency} MHz")
        assert re.search(rf"sin\(2 \* pi \* {re.escape(frequency)}e6 \* time\)", mode), f"{frequency} MHz is not driven"
    sources = [line for line in lines if line.startswith("bsp ")]
    assert sources and "v(mode)" in sources[0], "the mode does not reach the pins through the source network"


def test_bench_counts_a_pulse_during_every_mode():
    print("checking that a READY pulse during each mode window adds to errors")
    text = (ROOT / "benches/detector.spice").read_text()
    for frequency in RECORDED_MODE_MHZ:
        message = f"clipped mode at {frequency} MHz"
        print(f"  {message}")
        block = text[:text.index(message)].rsplit("let level = -10", 1)[1]
        assert "meas tran level max v(ready)" in block
        assert "let errors = errors + 1" in block


def test_qualifier_sits_ahead_of_the_filter():
    print("checking that the edge stage's gates sit on the pins themselves")
    lines = [line.split() for line in spice.subcircuit((ROOT / "circuits/amp_detector.spice").read_text(), "amp_detector")]
    gates = {tokens[2] for tokens in lines if tokens and tokens[0].lower().startswith("xme") and len(tokens) > 5}
    print(f"  edge stage gates: {sorted(gates)}")
    assert {"xp", "xn"} <= gates
    held = [tokens for tokens in lines if tokens and tokens[0].lower().startswith("xmnor") and tokens[2] == "held"]
    print(f"  READY gate devices on the hold: {len(held)}")
    assert len(held) == 2
