"""Crystal equations of the 26 MHz bench crystal."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

MODEL_FILE = Path(__file__).resolve().parent.parent / "benches" / "crystal_26m.spice"
NOMINAL_HZ = 26.0e6

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Read a SPICE number such as 1.805f or 20.763419m."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for key in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(key):
            return value * _SUFFIX[key]
    raise ValueError(f"unknown SPICE suffix in {text!r}")


@dataclass(frozen=True)
class Crystal:
    c0: float
    c1: float
    l1: float
    r1: float

    @property
    def series_hz(self):
        return 1.0 / (2.0 * math.pi * math.sqrt(self.l1 * self.c1))

    @property
    def decay_per_s(self):
        """Envelope decay rate of the motional current, R1 / 2 L1."""
        return self.r1 / (2.0 * self.l1)

    def frequency(self, load_f):
        """Oscillation frequency with C_L across the pins (C0 added here)."""
        if load_f + self.c0 <= 0:
            raise ValueError(f"load {load_f!r} F leaves no positive C0 + C_L")
        return self.series_hz * math.sqrt(1.0 + self.c1 / (self.c0 + load_f))

    def offset_ppm(self, load_f):
        return (self.frequency(load_f) / NOMINAL_HZ - 1.0) * 1e6

    def slope_ppm_per_pf(self, load_f):
        """Pulling slope, C1 / 2 (C0 + C_L)^2, in ppm/pF."""
        return self.c1 / (2.0 * (self.c0 + load_f) ** 2) * 1e6 * 1e-12

    def load_from_admittance(self, conductance_s, susceptance_s, frequency_hz=NOMINAL_HZ):
        """Effective C_L of a differential pin admittance G + jB.

        The motional arm sees the pin network in parallel with C0, so the
        reactance it must cancel is Im(1 / (G + jB + jwC0)). With G = 0 this
        is B / w, the usual C_L.
        """
        omega = 2.0 * math.pi * frequency_hz
        total_b = susceptance_s + omega * self.c0
        if total_b <= 0:
            raise ValueError("pin network is not capacitive")
        reactance = -total_b / (conductance_s ** 2 + total_b ** 2)
        return -1.0 / (omega * reactance) - self.c0

    def series_resistance(self, conductance_s, susceptance_s, frequency_hz=NOMINAL_HZ):
        """Series resistance that the motional arm sees, Re(1 / (Y + jwC0))."""
        omega = 2.0 * math.pi * frequency_hz
        total_b = susceptance_s + omega * self.c0
        return conductance_s / (conductance_s ** 2 + total_b ** 2)


def load_model(path=MODEL_FILE):
    """Read C0, C1, L1 and R1 from the bench model."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+xtal_(c0|c1|l1|r1)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2))
    missing = {"c0", "c1", "l1", "r1"} - set(values)
    if missing:
        raise ValueError(f"{path}: missing {sorted(missing)}")
    return Crystal(**values)
