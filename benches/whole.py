#!/usr/bin/env python3
"""Whole-circuit bench."""

import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, blocks, clock, code, crystal, describing, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 1.0 / crystal.NOMINAL_HZ
# The trapezoidal rule adds no loss, and no frequency is read, so 60 points a cycle serve as
# the largest step. At the default trtol of 7 single periods of CLK_OUT read up to 1.4 % off
# (1.6 % at ff_hot at trtol = 2), so the whole run takes trtol = 1.5, which holds a squarer
# deck's periods to 0.025 % at tt and 0.065 % at ff_hot, and keeps the simulator's own points.
# KLU and device bypass pay for the extra points; neither moved the squarer deck's edges (tt, and bypass at ff_hot).
POINTS = 60
WHOLE_OPTIONS = "method=trap trtol=1.5 klu bypass=1"
# The detector's and the regulator's filters start at their settled levels, and CLK_OUT's periods were
# within 1 % from the fourth cycle at every corner in the whole bench's records, so five cycles serve
SETTLE_CYCLES = 5
WINDOW_CYCLES = 200
# The window's last cycle ends just past it
TAIL_CYCLES = 2
AMPLITUDES = [0.15, 0.25, 0.35, 0.45]
DRIVEN_CYCLES = 200
BRACKET_V = 0.01
MAX_HALVINGS = 5
COARSE_RESET, FINE_RESET, FINE_UPDATED = 32, 512, 513
# Fine 513 turns on sub-group 0 of segment 16
UPDATED_LINE = "fine_sub80"
WORD_CYCLE = 50.3
# UPDATE is requested mid-cycle and launched on the next CLK_OUT edge
REQUEST_CYCLE = 60.4
REQUEST_CYCLES = 2
RESET_RELEASE_S = 20e-9
EDGE_S = 0.2e-9
SOURCE_OHMS = 1000
SEED_SHARE = 0.85
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DECODER = ROOT / "build/logic/xtal_decoder.vvp"
# The decoder's delay is an estimate of three kit gates at tt, not a timing figure
DECODER_DELAY_S = 0.3e-9
REGISTERS = [f"coarse_q{bit}" for bit in range(6)] + [f"fine_q{bit}" for bit in range(10)]
# Registers are read this far into the cycle after each gated edge
REGISTER_READ_CYCLES = 0.5


def header(vdd):
    return "\n".join(spice.header_lines() + [f".param vdd={vdd}", f".include {ROOT}/benches/crystal_26m.spice"])


# Measure the arrays, pads and wires at the reset codes
def passive_admittance(vdd):
    levels = code.lines(COARSE_RESET, FINE_RESET)
    lines = [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    csel = " ".join(f"csel{j}" for j in range(63))
    fine = " ".join([f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])
    deck = f"""Pin network at the reset codes
{header(vdd)}
{chr(10).join(lines)}
vxp xp 0 dc 1.0 ac 0.5
vxn xn 0 dc 1.0 ac 0.5 180
xcoarsep xp 0 {csel} coarse_array
xcoarsen xn 0 {csel} coarse_array
xfinep xp 0 {fine} fine_array
xfinen xn 0 {fine} fine_array
xpadp xp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xpadn xn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xwirep xp 0 {arrays.WIRE_MIM}
xwiren xn 0 {arrays.WIRE_MIM}
.control
set num_threads=1
ac lin 1 {crystal.NOMINAL_HZ} {crystal.NOMINAL_HZ}
let ydiff = -i(vxp)
let yr = real(ydiff)
let yi = imag(ydiff)
echo "yr = $&yr"
echo "yi = $&yi"
.endc
.end
"""
    text = spice.run(deck, "whole_passive")
    values = spice.figures(text)
    if "yr" not in values or "yi" not in values:
        raise spice.SimulationError("pin network admittance was not printed")
    return complex(values["yr"], values["yi"])


# Drive the active blocks with a sine on both pins
# The regulator's filter takes tens of us to settle, so the core's vpeak input is held where the
# detector settles for this amplitude, which is the state the regulator settles in
def driven_run(vdd, amplitude, pin_dc):
    stop = DRIVEN_CYCLES * PERIOD
    held = blocks.detector_level(vdd, pin_dc, amplitude, crystal.NOMINAL_HZ, f"whole_detector_{amplitude:.4f}")
    deck = f"""Driven sine of the active blocks
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
vxp xp 0 sin({pin_dc} {amplitude} {crystal.NOMINAL_HZ} 0 0 90)
vxn xn 0 sin({pin_dc} {amplitude} {crystal.NOMINAL_HZ} 0 0 270)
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
save vxp#branch vxn#branch xp xn vpeak xcore.reg
tran {PERIOD / POINTS} {stop} 0 {PERIOD / POINTS}
linearize
let ipin = -(vxp#branch - vxn#branch) / 2
let vdiff = v(xp) - v(xn)
wrdata driven.txt vdiff ipin v(vpeak) v(xcore.reg)
.endc
.end
"""
    spice.run(deck, f"whole_driven_{amplitude:.4f}")
    time_s, (vdiff, current, vpeak, regulator) = spice.read_wrdata(Path(spice.work_dir()) / "driven.txt", 4)
    admittance = describing.admittance(time_s, vdiff, current, crystal.NOMINAL_HZ, 40)
    return admittance, float(vpeak[-1]), float(regulator[-1])


def final_amplitude(vdd, model):
    """Pin amplitude at which the motional arm sees exactly R1 of loss, with the regulator settled there."""
    omega = 2 * math.pi * crystal.NOMINAL_HZ
    runs = {}

    def measure(amplitude, active, vpeak, regulator):
        total = active + passive
        resistance = model.series_resistance(total.real, total.imag)
        runs[amplitude] = (-resistance, regulator, vpeak, model.load_from_admittance(total.real, total.imag))
        print(f"whole: {amplitude:.4f} V a pin gives {resistance:.1f} ohm, C_L {runs[amplitude][3] * 1e12:.3f} pF, "
              f"vpeak {vpeak:.4f} V, reg {regulator:.4f} V", flush=True)

    # Measure the pin network beside the first driven runs, since its set-up takes as long as they do
    with ThreadPoolExecutor(1) as pool:
        network = pool.submit(passive_admittance, vdd)
        level = blocks.rest_level(vdd, "whole_level")
        first = {amplitude: driven_run(vdd, amplitude, level) for amplitude in AMPLITUDES}
        passive = network.result()
    print(f"whole: pin level {level:.3f} V, pin network {passive.real * 1e6:.2f} uS, "
          f"{passive.imag / omega * 1e12:.3f} pF", flush=True)
    for amplitude, driven in first.items():
        measure(amplitude, *driven)

    # Halve the bracket, because the regulator turns R_neg around within a few tens of mV
    for _ in range(MAX_HALVINGS + 1):
        amplitudes = sorted(runs)
        estimate = describing.crossing_amplitude(amplitudes, [runs[a][0] for a in amplitudes], model.r1)
        low = max(a for a in amplitudes if a <= estimate)
        high = min(a for a in amplitudes if a >= estimate)
        if high - low <= BRACKET_V + 1e-9:
            break
        if len(runs) == len(AMPLITUDES) + MAX_HALVINGS:
            raise spice.SimulationError(f"final amplitude still between {low:.4f} and {high:.4f} V after {MAX_HALVINGS} halvings")
        middle = round((low + high) / 2, 5)
        measure(middle, *driven_run(vdd, middle, level))

    pair = [low, high] if high > low else [low, low]
    share = 0.0 if high == low else (estimate - low) / (high - low)

    def between(index):
        return runs[pair[0]][index] + share * (runs[pair[1]][index] - runs[pair[0]][index])

    return estimate, between(1), between(3), level


# Drive one control input from the PMIC's logic
# The request is ideal, so a kit buffer gives the edge and 1 kohm stands for the driver and trace.
# The PMIC's cells run from their own supply, so the supply current is the IP's alone.
def control_input(pin, request):
    return [f"vreq_{pin} req_{pin} 0 {request}",
            f"xbuf_{pin} req_{pin} 0 0 pmic pmic drv_{pin} sky130_fd_sc_hd__buf_1",
            f"rsrc_{pin} drv_{pin} {pin} {SOURCE_OHMS}"]


def level_request(old, new=None, change_at=None):
    if new is None or new == old:
        return f"{{vdd * {old}}}"
    return (f"pwl(0 {{vdd * {old}}} {change_at} {{vdd * {old}}} "
            f"{change_at + EDGE_S} {{vdd * {new}}})")


def pulse_request(rise_at, high_s):
    return f"pwl(0 0 {rise_at} 0 {rise_at + EDGE_S} {{vdd}} {rise_at + high_s} {{vdd}} {rise_at + high_s + EDGE_S} 0)"


def control_inputs():
    word_at = WORD_CYCLE * PERIOD
    lines = []
    for pin in ("pd", "sq_pd", "hp_sel0", "hp_sel1"):
        lines += control_input(pin, level_request(0))
    lines += control_input("rst_n", level_request(0, 1, RESET_RELEASE_S))
    for bit in range(6):
        lines += control_input(f"coarse{bit}", level_request((COARSE_RESET >> bit) & 1))
    for bit in range(10):
        lines += control_input(f"fine{bit}", level_request((FINE_RESET >> bit) & 1, (FINE_UPDATED >> bit) & 1, word_at))

    # Launch UPDATE from a flip-flop on CLK_OUT
    lines += [f"vreq_update req_update 0 {pulse_request(REQUEST_CYCLE * PERIOD, REQUEST_CYCLES * PERIOD)}",
              "xbuf_update req_update 0 0 pmic pmic d_update sky130_fd_sc_hd__buf_1",
              "xlaunch clk_out d_update 0 0 pmic pmic drv_update sky130_fd_sc_hd__dfxtp_1",
              f"rsrc_update drv_update update {SOURCE_OHMS}"]
    return lines


# Run the whole circuit from a seeded motional current
def whole_run(vdd, amplitude, regulator, detector, load, model, level):
    total = SETTLE_CYCLES + WINDOW_CYCLES + TAIL_CYCLES
    stop = total * PERIOD
    seed = SEED_SHARE * 2 * amplitude * (model.c0 + load) / model.c1
    # A motional current started from zero charges the pins by its own amplitude, so the pins start
    # that far the other way and the swing is centred from the first cycle
    offset = SEED_SHARE * amplitude
    vpeak, peak = detector
    coarse = " ".join(f"coarse{j}" for j in range(6))
    fine = " ".join(f"fine{j}" for j in range(10))
    if not DECODER.is_file():
        raise spice.SimulationError(f"{DECODER} is missing (make build compiles it)")
    registers = " ".join(f"v(xdut.xlogic.{name})" for name in REGISTERS)
    deck = f"""Whole circuit
{header(vdd)}
.include {KIT_CELLS}
.include {ROOT}/logic/xtal_registers.spice
.include {ROOT}/logic/xtal_logic.spice
.include {ROOT}/circuits/komet_xtal_analog.spice
.include {ROOT}/circuits/komet_xtal.spice
.model xtal_decoder d_cosim simulation="ivlng" sim_args=["{DECODER}"] delay={DECODER_DELAY_S}
vdd vdd 0 {vdd}
vpmic pmic 0 {vdd}
{chr(10).join(control_inputs())}
xdut vdd 0 xp xn pd sq_pd hp_sel0 hp_sel1 rst_n update {coarse} {fine} clk_out ready komet_xtal
xcrystal xp xn crystal_26m vseed={seed:.6g}
xpadp xp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xpadn xn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xloadready ready 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Preset the slow nodes
* An operating point that needs gmin stepping can leave CLK_OUT and every word line near 1.1 V, so CLK_OUT
* and the launching flip-flop start low.
* The detector's supply check, PD delay and period qualifier start as a running oscillation leaves them.
* A latch left near mid-supply by the operating point, or a first swing that does not cross the pins'
* mid level, leaves the edge stage without edges for a cycle, and an expired timer then holds READY low
* for 2.5 to 3.8 us.
.ic v(xdut.xanalog.xcore.reg)={regulator} v(xdut.xanalog.vpeak)={vpeak} v(xdut.xanalog.xdetector.peak)={peak} v(clk_out)=0 v(drv_update)=0
+ v(xdut.xanalog.xdetector.sdet)=0 v(xdut.xanalog.xdetector.sgood)={vdd} v(xdut.xanalog.xdetector.sbad)=0
+ v(xdut.xanalog.xdetector.pd_n)={vdd} v(xdut.xanalog.xdetector.pd_rc)={vdd} v(xdut.xanalog.xdetector.pd_late)=0
+ v(xdut.xanalog.xdetector.ta)=0 v(xdut.xanalog.xdetector.tb)=0 v(xdut.xanalog.xdetector.wait)={vdd}
+ v(xp)={level + offset:.6g} v(xn)={level - offset:.6g}
.options {WHOLE_OPTIONS}
.control
set num_threads=1
save xp xn clk_out ready update vdd#branch xdut.{UPDATED_LINE} xdut.xlogic.gated_clk l.xcrystal.l1#branch {registers}
tran {PERIOD / POINTS} {stop} 0 {PERIOD / POINTS}
let vdiff = v(xp) - v(xn)
let isupply = -vdd#branch
let imotional = l.xcrystal.l1#branch
wrdata whole.txt vdiff v(clk_out) v(ready) isupply imotional v(xdut.{UPDATED_LINE}) v(update) v(xdut.xlogic.gated_clk) {registers}
wrdata clock_gate.txt v(clk_out) v(update)
.endc
.end
"""
    began = time.monotonic()
    spice.run(deck, "whole_run", timeout_s=7200)
    minutes = (time.monotonic() - began) / 60
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    return spice.read_wrdata(Path(spice.work_dir()) / "whole.txt", 8 + len(REGISTERS)), minutes, peak_mb


# Compare the registers with the word after every gated clock edge
def register_mismatches(time_s, gated, registers, vdd, word_at):
    edges = clock.crossings(time_s, gated, vdd / 2, rising=True)
    mismatches = 0
    for edge in edges:
        # The word changes mid-cycle, so an edge within a cycle of it may load either word
        words = [FINE_RESET] if edge < word_at - PERIOD else [FINE_UPDATED] if edge > word_at + PERIOD \
            else [FINE_RESET, FINE_UPDATED]
        row = int(abs(time_s - (edge + REGISTER_READ_CYCLES * PERIOD)).argmin())
        levels = [int(column[row] > vdd / 2) for column in registers]
        held = sum(level << bit for bit, level in enumerate(levels[:6])), sum(level << bit for bit, level in enumerate(levels[6:]))
        agreed = held[0] == COARSE_RESET and held[1] in words
        if not agreed:
            mismatches += 1
        print(f"whole: gated edge at cycle {edge / PERIOD:.2f}, registers hold {held[0]}, {held[1]}"
              + ("" if agreed else f" against {COARSE_RESET}, {' or '.join(str(word) for word in words)}"), flush=True)
    if len(edges) == 0:
        print("whole: no gated clock edge, which counts as a mismatch", flush=True)
        mismatches = 1
    return mismatches, len(edges)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    model = crystal.load_model()
    began = time.monotonic()
    amplitude, regulator, load, level = final_amplitude(vdd, model)
    print(f"whole: final amplitude {amplitude:.3f} V a pin, C_L {load * 1e12:.3f} pF, seeding at {SEED_SHARE:.2f} of it", flush=True)

    # Preset the detector where it settles for the seeded swing
    detector = blocks.detector_levels(vdd, level, SEED_SHARE * amplitude, crystal.NOMINAL_HZ, "whole_seed_detector")
    print(f"whole: detector preset to vpeak {detector[0]:.4f} V and hold node {detector[1]:.4f} V", flush=True)
    (time_s, (vdiff, clk, ready, supply, motional, line, update, gated, *registers)), run_minutes, peak_mb = \
        whole_run(vdd, amplitude, regulator, detector, load, model, level)
    print(f"whole: transient took {run_minutes:.1f} min with a peak of {peak_mb:.0f} MB", flush=True)

    # Judge the window after the settling cycles
    start = SETTLE_CYCLES * PERIOD
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * PERIOD
    # The crystal's amplitude is its motional current. The pins' swing also follows the core's
    # capacitance while the regulator's 10 us filter settles, so it is printed but not judged
    first = clock.amplitude_at(time_s, motional, start, start + 10 * PERIOD)
    last = clock.amplitude_at(time_s, motional, stop - 10 * PERIOD, stop)
    pins_first = clock.amplitude_at(time_s, vdiff, start, start + 10 * PERIOD)
    pins_last = clock.amplitude_at(time_s, vdiff, stop - 10 * PERIOD, stop)
    cycles = clock.sustained_cycles(time_s, clk, ready, vdd, PERIOD, start, WINDOW_CYCLES)
    print(f"whole: motional current {first * 1e3:.5f} mA at the window's start, {last * 1e3:.5f} mA at its end; "
          f"differential pin amplitude {pins_first:.4f} V and {pins_last:.4f} V", flush=True)
    print(f"whole: {cycles} full-swing cycles within 1 % of the period while READY was high", flush=True)
    if last < first:
        print("whole: the crystal amplitude fell over the window, so no cycle counts", flush=True)
        cycles = 0
    current = clock.mean_over(time_s, supply, start, stop)
    drive = model.r1 * clock.mean_over(time_s, motional ** 2, start, stop)
    word_at = WORD_CYCLE * PERIOD
    applied = clock.update_applied(time_s, line, update, clk, vdd, PERIOD, word_at, stop)
    update_at, due_at = clock.update_edges(time_s, update, clk, vdd, PERIOD, word_at)
    before = line[(time_s >= word_at) & (time_s <= due_at)]
    after = line[(time_s >= due_at + 0.25 * PERIOD) & (time_s <= stop)]
    print(f"whole: UPDATE rose at cycle {update_at / PERIOD:.2f} and the clock edge due for it came at cycle "
          f"{due_at / PERIOD:.2f}; fine line 80 stayed between {before.min():.3f} and {before.max():.3f} V from the "
          f"word change until that edge, and between {after.min():.3f} and {after.max():.3f} V from a quarter cycle "
          f"after it", flush=True)

    # Count register clocks that no due edge called for, runts included
    stray = clock.stray_pulses(time_s, gated, clk, update, vdd, PERIOD)
    print(f"whole: {len(stray)} register clock pulses that UPDATE did not call for"
          + (f", at cycles {', '.join(f'{edge / PERIOD:.2f}' for edge in stray)}" if stray else ""), flush=True)

    mismatches, edges = register_mismatches(time_s, gated, registers, vdd, word_at)

    print(f"sustained_cycles = {cycles}")
    print(f"supply_current_ua = {current * 1e6:.2f}")
    print(f"drive_level_uw = {drive * 1e6:.2f}")
    print(f"update_applied = {applied}")
    print(f"stray_clock_pulses = {len(stray)}")
    print(f"register_edges = {edges}")
    print(f"register_mismatches = {mismatches}")
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.1f}")
    print(f"transient_minutes = {run_minutes:.1f}")
    print(f"peak_memory_mb = {peak_mb:.0f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("whole", main)
