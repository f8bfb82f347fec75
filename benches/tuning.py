#!/usr/bin/env python3
"""Tuning bench."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, blocks, code, crystal, describing, spice, tuning  # noqa: E402

FREQUENCY = crystal.NOMINAL_HZ
PERIOD = 1.0 / FREQUENCY
POINTS = 150
DRIVEN_CYCLES = 45
WINDOW_CYCLES = 15
AMPLITUDES = [0.15, 0.25, 0.35, 0.45, 0.55, 0.65]
REFINE_POINTS = 6
LOADS = [(0, 0), (16, 256), (32, 512), (48, 768), (63, 1023)]
CHECKS = [(0, 0), (32, 512), (63, 1023), (17, 300)]
MISS_LIMIT = 0.002
LINES = tuning.COARSE_LINES + tuning.FINE_LINES

# Load each pin with the bench's 1.0 pF pad and the top's wire
PIN_MIM = "sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"


def header(vdd):
    return "\n".join(spice.header_lines() + [f".param vdd={vdd}"])


def wrap(words, width=100):
    rows, row = [], ""
    for word in words:
        if row and len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+ " + word
        else:
            row = f"{row} {word}" if row else word
    rows.append(row)
    return "\n".join(rows)


def admittance_print(marker, source):
    return f"""let yr = real(-i({source}))
let yi = imag(-i({source}))
echo "line {marker}"
print yr
print yi"""


# Find the resting pin level and the blocks' .ac admittance
def rest_run(vdd):
    deck = f"""Active blocks at rest
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
iacp 0 xp dc 0 ac 1
iacn xn 0 dc 0 ac 1
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd hp_sel0 hp_sel1 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
.control
set num_threads=1
set numdgt=12
op
let pin_p = v(xp)
let pin_n = v(xn)
print pin_p
print pin_n
ac lin 1 {FREQUENCY} {FREQUENCY}
let ydiff = 1 / (v(xp) - v(xn))
let yr = real(ydiff)
let yi = imag(ydiff)
echo "line rest"
print yr
print yi
.endc
.end
"""
    text = spice.run(deck, "tuning_rest")
    values = spice.figures(text)
    if "pin_p" not in values or "pin_n" not in values:
        raise spice.SimulationError("resting pin level was not printed")
    level = 0.5 * (values["pin_p"] + values["pin_n"])
    return level, tuning.read_admittances(text, ["rest"])["rest"]


# Measure one pin's arrays line by line in one session
def array_run(vdd, level):
    sources = "\n".join(f"v{name} {name} 0 0" for name in LINES)
    checks = []
    for coarse, fine in CHECKS:
        on = [name for name, value in code.lines(coarse, fine).items() if value]
        checks += [f"alter v{name} dc = {vdd}" for name in on]
        checks += ["op", f"ac lin 1 {FREQUENCY} {FREQUENCY}", admittance_print(f"pair{coarse}_{fine}", "vpin"),
                   "destroy all"]
        checks += [f"alter v{name} dc = 0" for name in on]
    # Take the baseline from a second operating point, because the first one at
    # ss_cold leaves 0.05 to 0.09 fF more off-state capacitance.
    deck = f"""Arrays line by line
{header(vdd)}
vpin pin 0 dc {level} ac 1
vpad pad 0 dc {level} ac 1
{wrap(["xcoarse pin 0"] + tuning.COARSE_LINES + ["coarse_array"])}
{wrap(["xfine pin 0"] + tuning.FINE_LINES + ["fine_array"])}
xpad pad 0 {PIN_MIM}
xwire pad 0 {arrays.WIRE_MIM}
{sources}
.control
set num_threads=1
set numdgt=12
op
ac lin 1 {FREQUENCY} {FREQUENCY}
destroy all
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{admittance_print("off", "vpin")}
{admittance_print("pad", "vpad")}
destroy all
{wrap(["foreach name"] + LINES)}
alter v$name dc = {vdd}
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{admittance_print("$name", "vpin")}
destroy all
alter v$name dc = 0
end
{chr(10).join(checks)}
.endc
.end
"""
    text = spice.run(deck, "tuning_arrays")
    pairs = [f"pair{coarse}_{fine}" for coarse, fine in CHECKS]
    return tuning.read_admittances(text, ["off", "pad"] + LINES + pairs)


# Drive the active blocks with a sine on both pins
# The regulator's filter takes tens of us to settle, so the core's vpeak input is held where the
# detector settles for this amplitude, which is the state the regulator settles in
def driven_run(vdd, amplitude, level):
    stop = DRIVEN_CYCLES * PERIOD
    name = f"tuning_driven_{amplitude:.4f}"
    held = blocks.detector_level(vdd, level, amplitude, FREQUENCY, f"tuning_detector_{amplitude:.4f}")
    deck = f"""Driven sine of the active blocks
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
vxp xp 0 sin({level} {amplitude} {FREQUENCY} 0 0 90)
vxn xn 0 sin({level} {amplitude} {FREQUENCY} 0 0 270)
xbias vdd 0 pd ibias gm_bias
vhold vhold 0 {held}
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vhold pd hp_sel0 hp_sel1 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
.options method=trap
.control
set num_threads=1
save vxp#branch vxn#branch xp xn
tran {PERIOD / POINTS} {stop} 0 {PERIOD / POINTS}
linearize
let ipin = -(vxp#branch - vxn#branch) / 2
let vdiff = v(xp) - v(xn)
wrdata {name}.txt vdiff ipin
.endc
.end
"""
    spice.run(deck, name)
    time_s, (vdiff, current) = spice.read_wrdata(Path(spice.work_dir()) / f"{name}.txt", 2)
    return describing.admittance(time_s, vdiff, current, FREQUENCY, WINDOW_CYCLES)


def main():
    start = time.time()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    model = crystal.load_model()
    omega = tuning.OMEGA

    level, rest = rest_run(vdd)
    print(f"tuning: {corner}, pins rest at {level:.4f} V, blocks' .ac {rest.real * 1e6:.1f} uS "
          f"{rest.imag / omega * 1e12:.3f} pF", flush=True)

    # Sum the lines and check the sum against direct code pairs
    measured = array_run(vdd, level)
    arrays = tuning.array_map(measured["off"], measured)
    direct = [measured[f"pair{coarse}_{fine}"] for coarse, fine in CHECKS]
    summed = [arrays[coarse, fine] for coarse, fine in CHECKS]
    miss = tuning.sum_miss(direct, summed)
    print(f"tuning: arrays {measured['off'].imag / omega * 1e12:.4f} pF a pin with every line off, "
          f"pad and wire {measured['pad'].imag / omega * 1e12:.4f} pF, sum misses direct pairs by {miss * 100:.4f} %",
          flush=True)
    if miss > MISS_LIMIT:
        raise spice.SimulationError(f"line sum misses a direct code pair by {miss * 100:.3f} %")
    passive = (arrays + measured["pad"]) / 2.0

    # Find the running state at five loads
    driven = {}
    for amplitude in AMPLITUDES:
        driven[amplitude] = driven_run(vdd, amplitude, level)
    levels = sorted(driven)
    first = [tuning.crossing(levels, [driven[a] for a in levels], passive[codes], model)[0] for codes in LOADS]

    # Refine each bracket that holds a crossing
    # The regulator turns the core's conductance around within a few tens of mV,
    # so the coarse points alone leave the crossing to a straight line across it.
    brackets = sorted({(max(a for a in levels if a <= x), min(a for a in levels if a >= x)) for x in first})
    share = max(2, REFINE_POINTS // len(brackets))
    for low, high in brackets:
        for amplitude in np.linspace(low, high, share + 2)[1:-1]:
            amplitude = round(float(amplitude), 4)
            if high > low and amplitude not in driven:
                driven[amplitude] = driven_run(vdd, amplitude, level)
    levels = sorted(driven)
    active = [driven[a] for a in levels]
    for amplitude in levels:
        admittance = driven[amplitude]
        print(f"tuning: {amplitude:.3f} V a pin gives {admittance.real * 1e6:.1f} uS "
              f"{admittance.imag / omega * 1e12:.3f} pF", flush=True)

    totals, running, amplitudes = [], [], []
    for coarse, fine in LOADS:
        amplitude, admittance = tuning.crossing(levels, active, passive[coarse, fine], model)
        total = passive[coarse, fine] + admittance
        load = model.load_from_admittance(total.real, total.imag)
        totals.append(model.c0 + load)
        running.append(admittance)
        amplitudes.append(amplitude)
        print(f"tuning: codes {coarse},{fine} run at {amplitude:.3f} V a pin, C_T {totals[-1] * 1e12:.3f} pF, "
              f"core {admittance.real * 1e6:.1f} uS {admittance.imag / omega * 1e12:.3f} pF", flush=True)

    # Solve every code pair
    load, total = tuning.solve_loads(passive, np.array(totals), np.array(running), model)
    offset = tuning.offsets(load, model)
    order = np.argsort(totals)
    amplitude_map = np.interp(model.c0 + load, np.array(totals)[order], np.array(amplitudes)[order])
    drive = tuning.drive_level(amplitude_map, total, model)
    steps = tuning.fine_steps(offset)
    centre = LOADS.index(tuning.CENTRE)
    print(f"tuning: C_L from {load.min() * 1e12:.3f} to {load.max() * 1e12:.3f} pF, "
          f"{time.time() - start:.0f} s", flush=True)

    print(f"fine_step_min_ppm = {steps.min():.5f}")
    print(f"fine_step_max_ppm = {steps.max():.5f}")
    print(f"fine_range_ppm = {tuning.fine_range(offset):.4f}")
    print(f"coarse_range_ppm = {tuning.coarse_range(offset):.4f}")
    print(f"coarse_step_ratio = {tuning.coarse_step_ratio(offset):.4f}")
    print(f"centre_offset_ppm = {tuning.centre_offset(offset):.4f}")
    print(f"trim_reach_ppm = {tuning.trim_reach(offset):.4f}")
    print(f"core_ac_pf = {rest.imag / omega * 1e12:.4f}")
    print(f"core_running_pf = {running[centre].imag / omega * 1e12:.4f}")
    print(f"centre_amplitude_v = {amplitudes[centre]:.4f}")
    print(f"drive_level_max_uw = {drive.max() * 1e6:.3f}")
    print(f"array_sum_miss_pct = {miss * 100:.4f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("tuning", main)
