#!/usr/bin/env python3
"""Amplitude regulator closed-loop transient."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import blocks, code, crystal, spice  # noqa: E402

FREQUENCY = crystal.NOMINAL_HZ
PERIOD = 1.0 / FREQUENCY
POINTS = 60
CYCLES = int(os.environ.get("REGULATOR_LOOP_CYCLES", "240"))
COARSE_RESET, FINE_RESET = 32, 512
# Regulated point of the regulator bench at ff_hot with the 25 pF filter
AMPLITUDE = float(os.environ.get("REGULATOR_LOOP_AMPLITUDE", "0.3557"))
VPEAK = float(os.environ.get("REGULATOR_LOOP_VPEAK", "0.7133"))
# A seed for 10.4 pF gave 0.43 V a pin instead of 0.356 at ff_hot, so the pins load the crystal with about 8.3 pF here
LOAD_F = 8.3e-12
FILTER_KICK = 0.15
OPTIONS = "method=trap trtol=1.5 klu bypass=1"


def header(vdd):
    return "\n".join([blocks.header(vdd), f".include {spice.ROOT}/benches/crystal_26m.spice"])


# Find the filter voltage that the regulated vpeak holds
def settled_filter(vdd, level):
    deck = f"""Settled regulator filter
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vxp xp 0 {level}
vxn xn 0 {level}
vforce vpeak 0 {VPEAK}
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
.control
set num_threads=1
op
let filter = v(xcore.reg)
echo "filter_v = $&filter"
.endc
.end
"""
    values = spice.figures(spice.run(deck, "regulator_loop_filter"))
    if "filter_v" not in values:
        raise spice.SimulationError("settled filter voltage was not printed")
    return values["filter_v"]


def closed_loop(vdd, filter_v, model):
    levels = code.lines(COARSE_RESET, FINE_RESET)
    lines = [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    csel = " ".join(f"csel{j}" for j in range(63))
    fine = " ".join([f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])
    seed = 2 * AMPLITUDE * (model.c0 + LOAD_F) / model.c1
    deck = f"""Amplitude regulator closed loop
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
{chr(10).join(lines)}
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xcrystal xp xn crystal_26m vseed={seed:.6g}
xcoarsep xp 0 {csel} coarse_array
xcoarsen xn 0 {csel} coarse_array
xfinep xp 0 {fine} fine_array
xfinen xn 0 {fine} fine_array
xpadp xp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xpadn xn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadready ready 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ic v(xcore.reg)={filter_v + FILTER_KICK} v(vpeak)={VPEAK}
.options {OPTIONS}
.control
set num_threads=1
save xp xn xcore.reg
tran {PERIOD / POINTS} {CYCLES * PERIOD} 0 {PERIOD / POINTS}
linearize
let vdiff = v(xp) - v(xn)
wrdata regulator_loop.txt vdiff v(xcore.reg)
.endc
.end
"""
    spice.run(deck, "regulator_loop", timeout_s=3600)
    return spice.read_wrdata(Path(spice.work_dir()) / "regulator_loop.txt", 2)


def ringing(series):
    """Ring frequency in cycles of the carrier and decay per ring period, from the peaks of a per-cycle record."""
    deviation = series - series[-len(series) // 4:].mean()
    peaks = [k for k in range(1, len(deviation) - 1)
             if abs(deviation[k]) >= abs(deviation[k - 1]) and abs(deviation[k]) > abs(deviation[k + 1])
             and np.sign(deviation[k]) != 0]
    maxima = [k for k in peaks if deviation[k] > 0 and deviation[k] == deviation[max(0, k - 5):k + 6].max()]
    if len(maxima) < 3:
        return None, None, deviation
    spacing = float(np.median(np.diff(maxima)))
    heights = deviation[maxima]
    decay = float(np.exp(np.polyfit(np.arange(len(heights)), np.log(np.abs(heights)), 1)[0]))
    return spacing, decay, deviation


def main():
    start = time.time()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    model = crystal.load_model()
    level = blocks.rest_level(vdd, "regulator_loop_level")
    filter_v = settled_filter(vdd, level)
    print(f"regulator_loop: {corner}, filter settles at {filter_v:.4f} V for vpeak {VPEAK:.4f} V; "
          f"starting it {FILTER_KICK} V above, {CYCLES} cycles", flush=True)
    time_s, (vdiff, filter_trace) = closed_loop(vdd, filter_v, model)

    # Take each carrier cycle's differential amplitude and filter mean
    count = len(time_s) // POINTS
    swing = np.array([np.ptp(vdiff[k * POINTS:(k + 1) * POINTS]) / 2 for k in range(count)])
    control = np.array([filter_trace[k * POINTS:(k + 1) * POINTS].mean() for k in range(count)])
    print(f"regulator_loop: transient of {CYCLES} cycles took {time.time() - start:.0f} s", flush=True)
    for k in range(0, count, max(1, count // 12)):
        print(f"regulator_loop: cycle {k:4d}, differential amplitude {swing[k]:.4f} V, filter {control[k]:.4f} V", flush=True)

    # Read the ring from the filter and the swing
    for name, series in (("filter", control), ("swing", swing)):
        spacing, decay, deviation = ringing(series[5:])
        early, late = np.ptp(deviation[:count // 4]), np.ptp(deviation[-count // 4:])
        if spacing is None:
            print(f"regulator_loop: {name} shows no ring, spread {early:.4g} early and {late:.4g} late", flush=True)
            continue
        ring_hz = FREQUENCY / spacing
        damping = -math.log(decay) / math.sqrt(4 * math.pi ** 2 + math.log(decay) ** 2) if decay > 0 else float("nan")
        state = "rings down" if decay < 0.95 else ("holds a sustained cycle" if decay < 1.05 else "grows")
        print(f"regulator_loop: {name} {state} at {ring_hz / 1e3:.0f} kHz, {decay:.3f} a ring period, "
              f"damping ratio {damping:.3f}; spread {early:.4g} early and {late:.4g} late", flush=True)
        print(f"{name}_ring_khz = {ring_hz / 1e3:.1f}")
        print(f"{name}_decay_per_ring = {decay:.4f}")
        print(f"{name}_damping_ratio = {damping:.4f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("regulator_loop", main)
