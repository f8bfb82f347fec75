#!/usr/bin/env python3
"""Start-up record"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import whole  # noqa: E402
from komet import clock, code, crystal, spice  # noqa: E402

PERIOD = whole.PERIOD
POINTS = 60

# A full start-up takes thousands of cycles, so the motional arm is scaled: L1 / SCALE and C1 * SCALE
# keep f_s and R1, and the crystal's growth runs SCALE times faster. The regulator and detector are not scaled.
SCALE = 100
SEED_SHARE = 0.05
CYCLES = 500
WINDOW_CYCLES = 10


def arm_deck(model, seed):
    inductance = model.l1 / SCALE
    capacitance = model.c1 * SCALE
    return f"""* Crystal with its motional arm scaled by {SCALE}
.subckt crystal_scaled a b
c0 a b {model.c0:.6g}
r1 a m1 {model.r1:.6g}
l1 m1 m2 {inductance:.6g}
vseed m2 m3 pwl(0 {seed:.6g} 20p 0)
c1 m3 b {capacitance:.6g}
.ends crystal_scaled"""


# Run the analog blocks with the array lines held at the reset codes
def record(vdd, amplitude, load, model):
    levels = code.lines(whole.COARSE_RESET, whole.FINE_RESET)
    held = [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]
    ports = " ".join([f"csel{j}" for j in range(63)] + [f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])
    seed = SEED_SHARE * 2 * amplitude * (model.c0 + load) / (model.c1 * SCALE)
    deck = f"""Start-up at the reset codes
{whole.header(vdd)}
.include {whole.ROOT}/circuits/komet_xtal_analog.spice
{arm_deck(model, seed)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
{chr(10).join(held)}
xanalog vdd 0 xp xn pd sq_pd hp_sel0 hp_sel1 clk_out ready {ports} komet_xtal_analog
xcrystal xp xn crystal_scaled
xpadp xp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xpadn xn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xloadclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xloadready ready 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ic v(clk_out)=0
.options {whole.WHOLE_OPTIONS}
.control
set num_threads=1
save xp xn clk_out ready l.xcrystal.l1#branch xanalog.xcore.reg xanalog.vpeak
tran {PERIOD / POINTS} {CYCLES * PERIOD} 0 {PERIOD / POINTS}
let vdiff = v(xp) - v(xn)
let imotional = l.xcrystal.l1#branch
wrdata startup.txt vdiff v(ready) imotional v(xanalog.xcore.reg) v(xanalog.vpeak) v(clk_out)
.endc
.end
"""
    spice.run(deck, "startup_record", timeout_s=10800)
    return spice.read_wrdata(Path(spice.work_dir()) / "startup.txt", 6)


def split_window(time_s, vdiff, start, stop):
    """26 MHz amplitude of the pins' difference over a window, and the amplitude of the rest."""
    inside = (time_s >= start) & (time_s <= stop)
    grid = np.linspace(start, stop, 40 * WINDOW_CYCLES + 1)
    values = np.interp(grid, time_s[inside], vdiff[inside])
    phase = 2 * math.pi * crystal.NOMINAL_HZ * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    rest = values - basis @ weights
    return float(math.hypot(weights[0], weights[1])), float(math.sqrt(2) * np.std(rest))


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    model = crystal.load_model()
    amplitude, _, load, _ = whole.final_amplitude(vdd, model)
    print(f"startup: final amplitude {amplitude:.3f} V a pin, C_L {load * 1e12:.3f} pF; seeding at "
          f"{SEED_SHARE:.2f} of it with the motional arm scaled by {SCALE}", flush=True)
    time_s, (vdiff, ready, motional, regulator, vpeak, clk) = record(vdd, amplitude, load, model)

    # Follow the crystal's and the high-pass mode's amplitudes
    rows = []
    for index in range(CYCLES // WINDOW_CYCLES):
        start, stop = index * WINDOW_CYCLES * PERIOD, (index + 1) * WINDOW_CYCLES * PERIOD
        crystal_v, rest_v = split_window(time_s, vdiff, start, stop)
        current = clock.amplitude_at(time_s, motional, start, stop)
        state = ready[(time_s >= start) & (time_s <= stop)]
        rows.append((stop, crystal_v, rest_v, current, float(np.interp(stop, time_s, regulator)),
                     float(np.interp(stop, time_s, vpeak)), float(state.max())))
    print("startup: window end (us), 26 MHz pin difference (V), rest of it (V), motional current (mA), "
          "reg (V), vpeak (V), READY high (V)", flush=True)
    for stop, crystal_v, rest_v, current, reg, peak, high in rows:
        print(f"startup: {stop * 1e6:7.3f} {crystal_v:7.4f} {rest_v:7.4f} {current * 1e3:8.5f} {reg:6.3f} "
              f"{peak:6.3f} {high:6.3f}", flush=True)
    np.savetxt(Path(spice.work_dir()) / "startup_envelope.csv", np.array(rows), delimiter=",",
               header="window_end_s,crystal_v,rest_v,motional_a,reg_v,vpeak_v,ready_max_v")

    # Time the take-over and READY
    hp_peak = max(row[2] for row in rows)
    over = [row[0] for row in rows if row[1] > row[2]]
    rises = clock.crossings(time_s, ready, vdd / 2, rising=True)
    if not over:
        raise spice.SimulationError("the crystal never took over from the rest of the pins' swing")
    if rises.size == 0:
        raise spice.SimulationError(f"READY did not rise in {CYCLES} cycles")
    takeover, ready_at = over[0], float(rises[0])
    print(f"startup: the rest of the pins' swing peaked at {hp_peak:.3f} V; the crystal's 26 MHz swing passed it "
          f"in the window ending at {takeover * 1e6:.3f} us; READY rose at {ready_at * 1e6:.3f} us, "
          f"{ready_at * SCALE * 1e6:.0f} us scaled back by {SCALE}", flush=True)
    print(f"hp_peak_v = {hp_peak:.4f}")
    print(f"takeover_us = {takeover * 1e6:.4f}")
    print(f"ready_us = {ready_at * 1e6:.4f}")
    print(f"ready_scaled_back_us = {ready_at * SCALE * 1e6:.1f}")
    print(f"arm_scale = {SCALE}")
    return 0


if __name__ == "__main__":
    spice.exit_with("startup_record", main)
