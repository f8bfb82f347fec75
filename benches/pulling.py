#!/usr/bin/env python3
"""Squarer pulling bench."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, blocks, crystal, describing, pulling, spice  # noqa: E402

FREQUENCY = crystal.NOMINAL_HZ
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
POINTS = 100
DRIVEN_CYCLES = 80
WINDOW_CYCLES = 30
SCAN = [0.22, 0.28, 0.34, 0.40]
HALF_SPAN = 0.005
MAX_PAIRS = 6
PIN_MIM = "sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"


def admittance_lines(marker, source, scale):
    return f"""let yr = real(-i({source})) / {scale}
let yi = imag(-i({source})) / {scale}
echo "{marker}_r = $&yr"
echo "{marker}_i = $&yi\""""


def read(values, marker):
    if f"{marker}_r" not in values or f"{marker}_i" not in values:
        raise spice.SimulationError(f"{marker} admittance was not printed")
    return complex(values[f"{marker}_r"], values[f"{marker}_i"])


# Take the squarer's .ac pin admittance with SQ_PD low and high
def squarer_ac(vdd, level):
    deck = f"""Squarer pin admittance
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vsq sq_pd 0 0
vxp xp 0 dc {level} ac 0.5
vxn xn 0 dc {level} ac 0.5 180
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
.control
set num_threads=1
set numdgt=12
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{admittance_lines("low", "vxp", 0.5)}
alter vsq dc = {vdd}
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{admittance_lines("high", "vxp", 0.5)}
.endc
.end
"""
    values = spice.figures(spice.run(deck, "pulling_squarer_ac"))
    return read(values, "low"), read(values, "high")


# Measure one pin's arrays, pad and wire at codes 0,0
def passive_pin(vdd, level):
    coarse = " ".join(["0"] * 63)
    fine = " ".join(["0"] * 191)
    deck = f"""Pin network at codes 0,0
{blocks.header(vdd)}
vpin pin 0 dc {level} ac 1
xcoarse pin 0 {coarse} coarse_array
xfine pin 0 {fine} fine_array
xpad pin 0 {PIN_MIM}
xwire pin 0 {arrays.WIRE_MIM}
.control
set num_threads=1
set numdgt=12
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{admittance_lines("pin", "vpin", 1)}
.endc
.end
"""
    return read(spice.figures(spice.run(deck, "pulling_passive")), "pin")


# Drive the active blocks with a sine on both pins
def driven_run(vdd, amplitude, level, asserted):
    name = f"pulling_driven_{amplitude:.4f}_{int(asserted)}"
    # The regulator's filter takes tens of us to settle, so the core's vpeak input is held where the
    # detector settles for this amplitude, which is the state the regulator settles in
    held = blocks.detector_level(vdd, level, amplitude, FREQUENCY, f"pulling_detector_{amplitude:.4f}")
    deck = f"""Driven sine of the active blocks
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 {vdd if asserted else 0}
vxp xp 0 sin({level} {amplitude} {FREQUENCY} 0 0 90)
vxn xn 0 sin({level} {amplitude} {FREQUENCY} 0 0 270)
vcorep xp corep 0
vcoren xn coren 0
vsquarep xp squarep 0
vsquaren xn squaren 0
xbias vdd 0 pd ibias gm_bias
vhold vhold 0 {held}
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 corep coren ibias vhold pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xsquarer vdd 0 squarep squaren sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwirec clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.options method=trap
.control
set num_threads=1
save vxp#branch vxn#branch vcorep#branch vcoren#branch vsquarep#branch vsquaren#branch xp xn vpeak
tran {PERIOD / POINTS} {DRIVEN_CYCLES * PERIOD} 0 {PERIOD / POINTS}
linearize
let vdiff = v(xp) - v(xn)
let itotal = -(vxp#branch - vxn#branch) / 2
let icore = (vcorep#branch - vcoren#branch) / 2
let isquarer = (vsquarep#branch - vsquaren#branch) / 2
wrdata {name}.txt vdiff itotal icore isquarer v(vpeak)
.endc
.end
"""
    spice.run(deck, name)
    time_s, (vdiff, total, core, squarer, vpeak) = spice.read_wrdata(Path(spice.work_dir()) / f"{name}.txt", 5)
    result = {
        name: describing.admittance(time_s, vdiff, current, FREQUENCY, WINDOW_CYCLES)
        for name, current in (("total", total), ("core", core), ("squarer", squarer))
    }
    result["vpeak"] = float(vpeak[-1])
    return result


def report_run(amplitude, asserted, run, resistance, load):
    print(f"pulling: {amplitude:.4f} V a pin, SQ_PD {int(asserted)}: R_neg {resistance:.2f} ohm, C_L {load * 1e12:.4f} pF, "
          f"squarer {2 * run['squarer'].real * 1e6:.4f} uS {2 * run['squarer'].imag / OMEGA * 1e15:.3f} fF a pin, "
          f"vpeak {run['vpeak']:.4f} V", flush=True)


def main():
    start = time.time()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    model = crystal.load_model()

    level = blocks.rest_level(vdd, "pulling_level")
    low, high = squarer_ac(vdd, level)
    ac_c, ac_g = pulling.pin_change(low, high)
    print(f"pulling: {corner}, pins rest at {level:.4f} V; squarer .ac {low.real * 1e6:.4f} uS {low.imag / OMEGA * 1e15:.3f} fF "
          f"a pin with SQ_PD low, {high.real * 1e6:.4f} uS {high.imag / OMEGA * 1e15:.3f} fF high", flush=True)

    # Differential pin network is half of one pin's
    passive = passive_pin(vdd, level) / 2.0
    print(f"pulling: pin network at codes 0,0 {passive.real * 1e6:.3f} uS {passive.imag / OMEGA * 1e12:.4f} pF differential, "
          f"{time.time() - start:.0f} s", flush=True)

    def resistance(run):
        total = run["total"] + passive
        return -model.series_resistance(total.real, total.imag)

    def load(run):
        total = run["total"] + passive
        return model.load_from_admittance(total.real, total.imag)

    # Bracket the final amplitude with SQ_PD low
    tried = {}
    for amplitude in SCAN:
        run = driven_run(vdd, amplitude, level, False)
        tried[amplitude] = (run, resistance(run))
        report_run(amplitude, False, run, tried[amplitude][1], load(run))

    # Close in on it with pairs, because the regulator bends R_neg too sharply for a wide secant
    for attempt in range(MAX_PAIRS + 1):
        amplitudes = sorted(tried)
        estimate = describing.crossing_amplitude(amplitudes, [tried[a][1] for a in amplitudes], model.r1)
        index = max(k for k, a in enumerate(amplitudes) if a <= estimate)
        pair = amplitudes[index:index + 2]
        if pair[1] - pair[0] <= 2 * HALF_SPAN + 1e-9:
            break
        if attempt == MAX_PAIRS:
            raise spice.SimulationError(f"final amplitude not bracketed within {2 * HALF_SPAN} V after {MAX_PAIRS} pairs")
        for amplitude in (round(estimate - HALF_SPAN, 5), round(estimate + HALF_SPAN, 5)):
            run = driven_run(vdd, amplitude, level, False)
            tried[amplitude] = (run, resistance(run))
            report_run(amplitude, False, run, tried[amplitude][1], load(run))

    # Re-find it both ways on the same pair
    final, squarer, loads, cores = {}, {}, {}, {}
    for asserted in (False, True):
        if asserted:
            runs = [driven_run(vdd, amplitude, level, True) for amplitude in pair]
            for amplitude, run in zip(pair, runs):
                report_run(amplitude, True, run, resistance(run), load(run))
        else:
            runs = [tried[amplitude][0] for amplitude in pair]
        resistances = [resistance(run) for run in runs]
        final[asserted] = pulling.secant(pair, resistances, model.r1)
        squarer[asserted] = pulling.between(pair, [run["squarer"] for run in runs], final[asserted])
        loads[asserted] = pulling.between(pair, [load(run) for run in runs], final[asserted])
        cores[asserted] = [run["core"] for run in runs]

    # Take x from the core's own change along the regulated pair
    change = cores[False][1] - cores[False][0]
    if change.imag == 0 or change.real / change.imag <= 0:
        raise spice.SimulationError(f"core admittance change {change:.4g} S gives no positive x")
    high_pass_x = change.real / change.imag
    load_low = loads[False]
    slope = model.slope_ppm_per_pf(load_low)
    print(f"pulling: final amplitude {final[False]:.5f} V with SQ_PD low, {final[True]:.5f} V high, C_L {load_low * 1e12:.4f} pF, "
          f"slope {slope:.3f} ppm/pF, running x {high_pass_x:.3f}", flush=True)

    # Turn both changes into frequency
    large_c, large_g = pulling.pin_change(2 * squarer[False], 2 * squarer[True])
    ac_ppm = pulling.shift_ppm(pulling.load_change(ac_c, ac_g, high_pass_x), load_low, model)
    large_ppm = pulling.shift_ppm(pulling.load_change(large_c, large_g, high_pass_x), load_low, model)
    direct_ppm = pulling.shift_ppm(loads[True] - loads[False], load_low, model)
    print(f"pulling: {ac_ppm:+.5f} ppm small-signal, {large_ppm:+.5f} ppm at the final amplitude, "
          f"{direct_ppm:+.5f} ppm from C_L of the driven runs, {time.time() - start:.0f} s", flush=True)

    print(f"ac_delta_c_ff = {ac_c * 1e15:.4f}")
    print(f"ac_delta_g_us = {ac_g * 1e6:.5f}")
    print(f"large_delta_c_ff = {large_c * 1e15:.4f}")
    print(f"large_delta_g_us = {large_g * 1e6:.5f}")
    print(f"final_amplitude_v = {final[False]:.5f}")
    print(f"load_pf = {load_low * 1e12:.4f}")
    print(f"slope_ppm_per_pf = {slope:.4f}")
    print(f"running_x = {high_pass_x:.4f}")
    print(f"ac_ppm = {ac_ppm:.5f}")
    print(f"large_ppm = {large_ppm:.5f}")
    print(f"large_direct_ppm = {direct_ppm:.5f}")
    # Judge the largest of the three, because the direct C_L of the driven runs reads up to 45 % above the formula
    print(f"squarer_ppm = {pulling.larger(ac_ppm, large_ppm, direct_ppm):.5f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("pulling", main)
