#!/usr/bin/env python3
"""Amplitude regulator bench."""

import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, blocks, code, crystal, describing, regulation, spice  # noqa: E402

FREQUENCY = crystal.NOMINAL_HZ
PERIOD = 1.0 / FREQUENCY
OMEGA = 2.0 * math.pi * FREQUENCY
POINTS = 100
DRIVEN_CYCLES = 80
WINDOW_CYCLES = 30
SET_AMPLITUDE = 0.30
DETECTOR_STEP = 0.02
STEP_CYCLES = (60, 110, 160)
AMPLITUDE_STEP = 0.02
TAIL_STEP_SHARE = 0.15
REFINE_AMPLITUDE = 0.015
REFINE_TAIL_SHARE = 0.08
NOMINAL_LOAD_F = 8e-12
# The one-period average that smooths vpeak is flat to 2 % up to here
DETECTOR_VALID_HZ = 3e6
COARSE_RESET, FINE_RESET = 32, 512
PLATE_SIDE = 30
PLATE_GROWTH = 0.15
# The tail diode carries 1/90 of the tail, so this moves the tail by about 27 uA
TAIL_NUDGE_A = 0.3e-6
STEP_CYCLES_CRYSTAL = (50, 200)
SEED_CYCLES = 40


# Step the pin amplitude into the detector, up and back down
def detector_step(vdd, level, low, high):
    rise, fall, stop = (cycles * PERIOD for cycles in STEP_CYCLES)
    step = high - low
    sources = []
    for pin, phase in (("p", 90), ("n", 270)):
        sources += [
            f"vbase{pin} x{pin} s1{pin} sin({level} {low} {FREQUENCY} 0 0 {phase})",
            f"vrise{pin} s1{pin} s2{pin} sin(0 {step} {FREQUENCY} {rise} 0 {phase})",
            f"vfall{pin} s2{pin} 0 sin(0 {-step} {FREQUENCY} {fall} 0 {phase})",
        ]
    deck = f"""Detector amplitude step
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
{chr(10).join(sources)}
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.options method=trap
.control
set num_threads=1
save vpeak
tran {PERIOD / POINTS} {stop} 0 {PERIOD / POINTS}
linearize
wrdata regulator_step.txt v(vpeak)
.endc
.end
"""
    spice.run(deck, "regulator_step")
    time_s, (vpeak,) = spice.read_wrdata(Path(spice.work_dir()) / "regulator_step.txt", 1)

    # Average out the carrier ripple over one centred period
    kernel = np.ones(POINTS) / POINTS
    smooth = np.convolve(vpeak, kernel, mode="same")
    settle = 0.8 * (fall - rise)
    tau_up = regulation.step_time_constant(time_s, smooth, rise, settle)
    tau_down = regulation.step_time_constant(time_s, smooth, fall, settle)

    def level_before(moment):
        return float(smooth[(time_s > moment - 5 * PERIOD) & (time_s < moment - PERIOD)].mean())

    low_v, high_v = level_before(rise), level_before(fall)

    # The whole step response, for the detector's phase near the loop's crossing
    def response(frequency_hz):
        window = fall - rise - 2 * PERIOD
        up = regulation.step_response(time_s, smooth, rise, window, step, frequency_hz, DETECTOR_VALID_HZ, PERIOD)
        down = regulation.step_response(time_s, smooth, fall, window, -step, frequency_hz, DETECTOR_VALID_HZ, PERIOD)
        return 0.5 * (up + down)

    return float(vpeak[0]), low_v, (high_v - low_v) / step, max(tau_up, tau_down), tau_up, tau_down, response


# Sweep vpeak into the regulator with the pins held at rest
def regulator_sweep(vdd, level):
    deck = f"""Regulator transfer
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vxp xp 0 {level}
vxn xn 0 {level}
vforce vpeak 0 0.6
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
.control
set num_threads=1
dc vforce 0.3 1.0 0.002
let isum = -(vxp#branch + vxn#branch)
wrdata regulator_sweep.txt isum
.endc
.end
"""
    spice.run(deck, "regulator_sweep")
    vpeak, (current,) = spice.read_wrdata(Path(spice.work_dir()) / "regulator_sweep.txt", 1)
    return vpeak, current


# Take the regulator's .ac response at the regulated vpeak
def regulator_ac(vdd, level, vpeak):
    deck = f"""Regulator response
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vxp xp 0 {level}
vxn xn 0 {level}
vforce vpeak 0 dc {vpeak} ac 1
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
.control
set num_threads=1
set numdgt=12
op
ac dec 20 1 1g
let tail = -(vxp#branch + vxn#branch)
let tail_r = real(tail)
let tail_i = imag(tail)
wrdata regulator_ac.txt tail_r tail_i
.endc
.end
"""
    spice.run(deck, "regulator_ac")
    frequency, (real, imaginary) = spice.read_wrdata(Path(spice.work_dir()) / "regulator_ac.txt", 2)
    return frequency, real + 1j * imaginary


# Measure one pin's network at the reset codes beside one plate
def pin_network(vdd):
    levels = code.lines(COARSE_RESET, FINE_RESET)
    lines = [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    csel = " ".join(f"csel{j}" for j in range(63))
    fine = " ".join([f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])
    deck = f"""Pin network and one plate
{blocks.header(vdd)}
{chr(10).join(lines)}
vxp xp 0 dc 1.0 ac 1
vplate plate 0 dc 1.0 ac 1
xcoarse xp 0 {csel} coarse_array
xfine xp 0 {fine} fine_array
xpad xp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xwire xp 0 {arrays.WIRE_MIM}
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 w={PLATE_SIDE} l={PLATE_SIDE}
.control
set num_threads=1
set numdgt=12
ac lin 1 {FREQUENCY} {FREQUENCY}
let cpin = imag(-i(vxp)) / {OMEGA}
let cplate = imag(-i(vplate)) / {OMEGA}
echo "pin_f = $&cpin"
echo "plate_f = $&cplate"
.endc
.end
"""
    values = spice.figures(spice.run(deck, "regulator_pins"))
    if "pin_f" not in values or "plate_f" not in values:
        raise spice.SimulationError("pin network capacitance was not printed")
    if not values["pin_f"] > values["plate_f"] > 0:
        raise spice.SimulationError(f"pin network {values['pin_f']:.4g} F is not larger than one plate {values['plate_f']:.4g} F")
    return values["pin_f"], values["plate_f"]


# Size plates that load each pin as its network does
def pin_plates(pin_f, plate_f):
    count = math.ceil(pin_f / plate_f)
    side = (PLATE_SIDE + PLATE_GROWTH) * math.sqrt(pin_f / (count * plate_f)) - PLATE_GROWTH
    lines = []
    for pin in ("xp", "xn"):
        lines += [f"xplate{pin}{j} {pin} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.4f} l={side:.4f}" for j in range(count)]
    return lines, count, side


# Run the core on the crystal with vpeak held, nudging the tail
# The crystal holds the motional current for the few microseconds of the run, far inside the envelope's time constant
def crystal_run(vdd, seed, vpeak, plates, name, nudge=0.0):
    at = STEP_CYCLES_CRYSTAL[0] * PERIOD
    deck = f"""Core on the crystal, vpeak held
{blocks.header(vdd)}
.include {spice.ROOT}/benches/crystal_26m.spice
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vforce vhold 0 {vpeak}
inudge 0 xcore.tailgate pwl(0 0 {at} 0 {at + 2e-9} {nudge})
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vddcore 0 xp xn ibias vhold pd 0 0 vddcore vddcore vddcore vddcore vddcore vddcore vddcore vddcore xtal_core
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xcrystal xp xn crystal_26m vseed={seed:.6g}
{chr(10).join(plates)}
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwirec clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.options method=trap
.control
set num_threads=1
save xp xn vpeak vddcore#branch v.xcrystal.vseed#branch
tran {PERIOD / POINTS} {STEP_CYCLES_CRYSTAL[1] * PERIOD} 0 {PERIOD / POINTS}
linearize
let vdiff = v(xp) - v(xn)
let core = -vddcore#branch
let motional = i(v.xcrystal.vseed)
wrdata {name}.txt vdiff v(vpeak) core motional
.endc
.end
"""
    spice.run(deck, name)
    return spice.read_wrdata(Path(spice.work_dir()) / f"{name}.txt", 4)


# Nudge the tail with the pins held at their resting level
def rest_nudge(vdd, level, vpeak):
    at = STEP_CYCLES_CRYSTAL[0] * PERIOD
    deck = f"""Tail nudge, pins at rest
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vxp xp 0 {level}
vxn xn 0 {level}
vforce vhold 0 {vpeak}
inudge 0 xcore.tailgate pwl(0 0 {at} 0 {at + 2e-9} {TAIL_NUDGE_A})
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vhold pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
.options method=trap
.control
set num_threads=1
save vxp#branch vxn#branch
tran {PERIOD / POINTS} {STEP_CYCLES_CRYSTAL[1] * PERIOD} 0 {PERIOD / POINTS}
linearize
let tail = -(vxp#branch + vxn#branch)
wrdata regulator_rest_nudge.txt tail
.endc
.end
"""
    spice.run(deck, "regulator_rest_nudge")
    return spice.read_wrdata(Path(spice.work_dir()) / "regulator_rest_nudge.txt", 1)


def at_index(time_s, moment):
    return int(np.searchsorted(time_s, moment))


# Drive the active blocks with vpeak held at the core
def driven_run(vdd, amplitude, level, vpeak):
    name = f"regulator_driven_{amplitude:.4f}_{vpeak:.4f}"
    deck = f"""Driven sine with the tail held
{blocks.header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vxp xp 0 sin({level} {amplitude} {FREQUENCY} 0 0 90)
vxn xn 0 sin({level} {amplitude} {FREQUENCY} 0 0 270)
vforce vhold 0 {vpeak}
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vhold pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwirec clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.options method=trap
.control
set num_threads=1
save vxp#branch vxn#branch xp xn
tran {PERIOD / POINTS} {DRIVEN_CYCLES * PERIOD} 0 {PERIOD / POINTS}
linearize
let vdiff = v(xp) - v(xn)
let ipin = -(vxp#branch - vxn#branch) / 2
let isum = -(vxp#branch + vxn#branch)
wrdata {name}.txt vdiff ipin isum
.endc
.end
"""
    spice.run(deck, name)
    time_s, (vdiff, current, total) = spice.read_wrdata(Path(spice.work_dir()) / f"{name}.txt", 3)
    window = time_s >= time_s[-1] - WINDOW_CYCLES * PERIOD
    return describing.admittance(time_s, vdiff, current, FREQUENCY, WINDOW_CYCLES), float(total[window].mean())


def main():
    start = time.time()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    model = crystal.load_model()

    level = blocks.rest_level(vdd, "regulator_level")
    low = SET_AMPLITUDE - DETECTOR_STEP
    zero_swing, low_v, gain, tau, tau_up, tau_down, detector_response = detector_step(vdd, level, low, SET_AMPLITUDE + DETECTOR_STEP)
    print(f"regulator: {corner}, pins rest at {level:.4f} V; detector {gain:.4f} V/V, vpeak {low_v:.4f} V at {low:.3f} V a pin, "
          f"time constant {tau_up * 1e9:.1f} ns up, {tau_down * 1e9:.1f} ns down", flush=True)

    def detector(amplitude):
        return low_v + gain * (amplitude - low)

    # Tail current against vpeak, relative to the tail at full current
    sweep_v, sweep_i = regulator_sweep(vdd, level)
    if np.any(np.diff(sweep_i) > 1e-7):
        raise spice.SimulationError("tail current does not fall monotonically with vpeak")
    full = sweep_i[0] - sweep_i[-1]
    if full <= 0:
        raise spice.SimulationError("the regulator does not move the tail")
    print(f"regulator: tail moves {full * 1e6:.1f} uA over vpeak {sweep_v[0]:.2f} to {sweep_v[-1]:.2f} V, "
          f"half of it at {np.interp(-0.5 * full, -(sweep_i - sweep_i[-1]), sweep_v):.4f} V; "
          f"detector at zero swing {zero_swing:.4f} V", flush=True)

    def tail_at(vpeak):
        return float(np.interp(vpeak, sweep_v, sweep_i))

    # Hold the tail at two levels and the pins at two amplitudes
    passive_f = None
    amplitude_step, tail_share = AMPLITUDE_STEP, TAIL_STEP_SHARE
    centre = SET_AMPLITUDE
    for _ in range(2):
        hold = detector(centre)
        held_tail = tail_at(hold) - sweep_i[-1]
        target = tail_at(hold) + (-tail_share if held_tail > 0.5 * full else tail_share) * full
        second = float(np.interp(-target, -sweep_i, sweep_v))
        points = [(centre, hold), (centre + amplitude_step, hold), (centre, second)]
        resistances, capacitances = [], []
        for amplitude, vpeak in points:
            active, pin_current = driven_run(vdd, amplitude, level, vpeak)
            if passive_f is None:
                passive_f = NOMINAL_LOAD_F - active.imag / OMEGA
            total = active + 1j * OMEGA * passive_f
            resistances.append(-model.series_resistance(total.real, total.imag))
            capacitances.append(abs(total + 1j * OMEGA * model.c0) / OMEGA)
            print(f"regulator: {amplitude:.4f} V a pin, vpeak held at {vpeak:.4f} V, tail {(tail_at(vpeak) - sweep_i[-1]) * 1e6:.1f} uA: "
                  f"R_neg {resistances[-1]:.2f} ohm, C_L {model.load_from_admittance(total.real, total.imag) * 1e12:.3f} pF, "
                  f"mean pin current {pin_current * 1e6:.1f} uA", flush=True)

        # Take the tail from the sweep, because the loads' mean current moves with amplitude
        tails = [tail_at(vpeak) for _, vpeak in points]
        r0, dr_da, dr_dtail = regulation.plane([a for a, _ in points], tails, resistances)
        c0_eff, dc_da, dc_dtail = regulation.plane([a for a, _ in points], tails, capacitances)

        # Close the loop on the plane, the detector line and the swept tail
        grid = np.linspace(0.02, 0.8, 3901)
        error = np.array([r0 + dr_da * (a - centre) + dr_dtail * (tail_at(detector(a)) - tails[0]) - model.r1 for a in grid])
        roots = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
        if roots.size == 0:
            raise spice.SimulationError(
                f"no regulated point: R_neg less R1 runs from {error.min():.1f} to {error.max():.1f} ohm "
                f"over 0.02 to 0.8 V a pin with vpeak from the detector")
        k = int(roots[np.argmin(np.abs(grid[roots] - centre))])
        operating = grid[k] - error[k] * (grid[k + 1] - grid[k]) / (error[k + 1] - error[k])
        vpeak = detector(operating)
        moved_tail = abs(tail_at(vpeak) - tails[0])
        print(f"regulator: regulated at {operating:.4f} V a pin, vpeak {vpeak:.4f} V, tail {(tail_at(vpeak) - sweep_i[-1]) * 1e6:.1f} uA; "
              f"dR/dA {dr_da:.1f} ohm/V, dR/dI {dr_dtail * 1e-3:.4f} ohm/mA; "
              f"pins' C {c0_eff * 1e12:.3f} pF, dC/dA {dc_da * 1e12:.3f} pF/V, dC/dI {dc_dtail * 1e9:.3f} pF/mA", flush=True)
        if abs(operating - centre) < 1.5 * REFINE_AMPLITUDE and moved_tail < 1.5 * REFINE_TAIL_SHARE * full:
            break
        centre = operating
        amplitude_step, tail_share = REFINE_AMPLITUDE, REFINE_TAIL_SHARE
    else:
        print("regulator: the regulated point still lies outside the held points after one refinement", flush=True)

    # Seed the crystal at the regulated amplitude from the pins' capacitance with the crystal in place
    pin_f, plate_f = pin_network(vdd)
    plates, count, side = pin_plates(pin_f, plate_f)
    guess = c0_eff + dc_da * (operating - centre) + dc_dtail * (tail_at(vpeak) - tails[0])
    time_s, (vdiff, _, _, motional) = crystal_run(vdd, 2 * guess * operating / model.c1, vpeak, plates, "regulator_seed")
    early = time_s < SEED_CYCLES * PERIOD
    first = regulation.pin_capacitance(time_s[early][POINTS:], vdiff[early][POINTS:], motional[early][POINTS:], FREQUENCY)
    seed = 2 * first * operating / model.c1
    print(f"regulator: pin network {pin_f * 1e12:.3f} pF a pin ({count} plates of {side:.2f} um); "
          f"pins' C on the crystal {first * 1e12:.3f} pF against {guess * 1e12:.3f} pF from the driven runs", flush=True)

    # Step the tail with the crystal holding the motional current
    runs = {key: crystal_run(vdd, seed, vpeak, plates, f"regulator_crystal_{key}", nudge)
            for key, nudge in (("base", 0.0), ("nudge", TAIL_NUDGE_A))}
    time_s, base = runs["base"]
    kernel = np.ones(POINTS) / POINTS
    stop = time_s.size - POINTS

    def change(key, column):
        return time_s[:stop], np.convolve(runs[key][1][column] - base[column], kernel, mode="same")[:stop]

    at = STEP_CYCLES_CRYSTAL[0] * PERIOD
    settle = (STEP_CYCLES_CRYSTAL[1] - STEP_CYCLES_CRYSTAL[0] - 2) * PERIOD
    last = time_s[:stop] > time_s[stop - 1] - 20 * PERIOD

    # Take C from the reseeded run, whose amplitude sits at the regulated point
    ahead = slice(POINTS, at_index(time_s, at))
    capacitance = regulation.pin_capacitance(time_s[ahead], base[0][ahead], base[3][ahead], FREQUENCY)
    amplitude_ahead = float(np.abs(np.fft.rfft(base[0][ahead][-POINTS:]))[1] / POINTS)
    nudged = float(change("nudge", 2)[1][last].mean())

    # Nudge the tail once more with the pins at rest
    rest_time, (rest_tail,) = rest_nudge(vdd, level, vpeak)
    rest_change = np.convolve(rest_tail - rest_tail[0], kernel, mode="same")[:stop]
    print(f"regulator: pins' C {capacitance * 1e12:.3f} pF on the reseeded crystal at {amplitude_ahead:.4f} V a pin; nudge moves the tail {nudged * 1e6:.1f} uA "
          f"and vpeak {float(change('nudge', 1)[1][last].mean()) * 1e3:.3f} mV, the tail at rest {float(rest_change[last].mean()) * 1e6:.1f} uA", flush=True)

    # Close the model loop
    frequency, rest_response = regulator_ac(vdd, level, vpeak)
    dc_response, pole = regulation.single_pole(frequency, rest_response)

    # Take the tail's own response to its gate with the pins swinging over that at rest, because the .ac holds the pins at rest
    swinging = regulation.step_response(*change("nudge", 2), at, settle, 1.0, frequency, DETECTOR_VALID_HZ, PERIOD)
    resting = regulation.step_response(rest_time[:stop], rest_change, at, settle, 1.0, frequency, DETECTOR_VALID_HZ, PERIOD)
    response = rest_response * swinging / resting

    slope = np.gradient(sweep_i, sweep_v)
    print(f"regulator: tail {dc_response.real * 1e3:.3f} mA/V from .ac and {np.interp(vpeak, sweep_v, slope) * 1e3:.3f} mA/V "
          f"from the sweep, pole at {pole / 1e3:.1f} kHz", flush=True)
    loop = regulation.EnvelopeLoop(operating, model.l1, dr_da, dr_dtail, gain, tau, capacitance, dc_da, dc_dtail)
    measured = detector_response(frequency)
    lag = regulation.fast_path_lag(frequency, change("nudge", 1), change("nudge", 2), at, settle, DETECTOR_VALID_HZ,
                                   loop.fast_gain, measured, PERIOD)
    rest_margin = regulation.phase_margin(frequency, loop.loop_gain(frequency, rest_response, measured, lag))
    return_ratio = loop.loop_gain(frequency, response, measured, lag)
    margin = regulation.phase_margin(frequency, return_ratio)
    held_margin = regulation.phase_margin(frequency, loop.loop_gain(frequency, response, measured))
    single = regulation.phase_margin(frequency, loop.loop_gain(frequency, response, None, lag))
    if not margin.crosses:
        print(f"regulator: the loop gain never reaches unity (largest {np.abs(return_ratio).max():.3f}), "
              f"so the margin is the phase at its largest gain", flush=True)
    at_crossing = np.array([margin.frequency_hz])
    print(f"regulator: detector at {margin.frequency_hz / 1e3:.1f} kHz {abs(detector_response(at_crossing)[0]):.4f} V/V, "
          f"{math.degrees(np.angle(detector_response(at_crossing)[0])):.1f} deg from its step, "
          f"{math.degrees(np.angle(loop.detector(at_crossing)[0])):.1f} deg as one pole; "
          f"with one pole the margin would read {single.margin_deg:.2f} deg", flush=True)
    for mark in (0.3e6, 1e6, 2e6, 3e6, 5e6):
        value = np.interp(mark, frequency, lag.real) + 1j * np.interp(mark, frequency, lag.imag)
        swing = np.interp(mark, frequency, response.real) + 1j * np.interp(mark, frequency, response.imag)
        rest = np.interp(mark, frequency, rest_response.real) + 1j * np.interp(mark, frequency, rest_response.imag)
        print(f"regulator: at {mark / 1e6:.1f} MHz fast-path lag {abs(value):.3f}, {math.degrees(np.angle(value)):.1f} deg; "
              f"tail per vpeak {abs(swing) * 1e3:.2f} mA/V, {math.degrees(np.angle(swing)):.1f} deg swinging, "
              f"{abs(rest) * 1e3:.2f} mA/V, {math.degrees(np.angle(rest)):.1f} deg at rest", flush=True)
    print(f"regulator: without the fast-path lag the margin would read {held_margin.margin_deg:.2f} deg "
          f"at {held_margin.frequency_hz / 1e3:.1f} kHz; with the regulator's .ac at rest {rest_margin.margin_deg:.2f} deg", flush=True)
    print(f"regulator: envelope pole {loop.envelope_rate / (2 * math.pi):.1f} Hz, fast path {loop.fast_gain:.1f} V/A "
          f"({loop.fast_gain * gain * abs(dc_response.real):.2f} around the loop above the envelope), {time.time() - start:.0f} s", flush=True)

    # Keep the model's inputs for the tests
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    filter_plates = [line.split()[-2:] for line in netlist.read_text().splitlines() if line.startswith("xcreg")]
    case = {
        "generated": "benches/regulator.py through signoff sim",
        "run": os.path.relpath(spice.work_dir(), spice.ROOT),
        "corner": corner,
        "schematic": f"schematic netlist {os.path.relpath(netlist, spice.ROOT)}, regulator filter of "
                     f"{len(filter_plates)} MIM plates {' '.join(filter_plates[0]) if filter_plates else 'none'}",
        "vdd_v": vdd,
        "amplitude_v": operating,
        "inductance_h": model.l1,
        "dr_da_ohm_per_v": dr_da,
        "dr_dtail_ohm_per_a": dr_dtail,
        "detector_gain": gain,
        "detector_tau_s": tau,
        "capacitance_f": capacitance,
        "dc_da_f_per_v": dc_da,
        "dc_dtail_f_per_a": dc_dtail,
        "margin_deg": margin.margin_deg,
        "held_margin_deg": held_margin.margin_deg,
        "frequency_hz": frequency.tolist(),
        "regulator_a_per_v": [[value.real, value.imag] for value in response],
        "detector_v_per_v": [[value.real, value.imag] for value in measured],
        "fast_path_lag": [[value.real, value.imag] for value in lag],
    }
    (Path(spice.work_dir()) / "regulator_case.json").write_text(json.dumps(case, indent=1) + "\n")

    print(f"loop_margin_deg = {margin.margin_deg:.2f}")
    print(f"loop_crosses = {int(margin.crosses)}")
    print(f"{'crossover_hz' if margin.crosses else 'largest_gain_hz'} = {margin.frequency_hz:.1f}")
    print(f"loop_dc_gain = {margin.dc_gain:.3f}")
    print(f"regulated_amplitude_v = {operating:.4f}")
    print(f"regulated_vpeak_v = {vpeak:.4f}")
    print(f"zero_swing_vpeak_v = {zero_swing:.4f}")
    print(f"envelope_pole_hz = {loop.envelope_rate / (2 * math.pi):.2f}")
    print(f"fast_path_v_per_a = {loop.fast_gain:.2f}")
    print(f"regulator_pole_khz = {pole / 1e3:.2f}")
    print(f"detector_tau_ns = {tau * 1e9:.2f}")
    print(f"unlagged_margin_deg = {held_margin.margin_deg:.2f}")
    print(f"rest_regulator_margin_deg = {rest_margin.margin_deg:.2f}")
    print(f"crystal_pin_capacitance_pf = {capacitance * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("regulator", main)
