#!/usr/bin/env python3
"""Clock gate trace"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import clock, crystal, spice  # noqa: E402

PERIOD = 1.0 / crystal.NOMINAL_HZ
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REGISTERS = 16
# Edges of CLK_OUT as the squarer might give them, from a kit buffer's to a slow stage's
FALL_TIMES_S = [0.2e-9, 0.5e-9, 1e-9, 2e-9, 4e-9]
CYCLES = 8
UPDATE_CYCLE = 3
# The whole bench's solver settings, and a tight set to tell a numerical flip from the circuit's
SETTINGS = {"whole": ("method=trap trtol=1.5 klu bypass=1", 60), "tight": ("method=trap trtol=1 reltol=1e-4 klu bypass=0", 2000)}


# Clock the kit's gate cell and 16 register clock pins from given CLK and UPDATE waveforms
def gate_deck(clock_pwl, update_pwl, stop_s, name, setting, launch=False):
    options, points = SETTINGS[setting]
    # Launch UPDATE from the kit flop through 1 kohm as the whole bench does, or drive it as recorded
    if launch:
        update = (f"vrequest request 0 {update_pwl}\n"
                  "xlaunch clk request vss vss vdd vdd launched sky130_fd_sc_hd__dfxtp_1\n"
                  "rlaunch launched update 1000")
    else:
        update = f"vupdate update 0 {update_pwl}"
    registers = "\n".join(f"xreg{k} gclk d{k} rst_n vss vss vdd vdd q{k} sky130_fd_sc_hd__dfrtp_1" for k in range(REGISTERS))
    data = "\n".join(f"vd{k} d{k} 0 {{vdd * {k % 2}}}" for k in range(REGISTERS))
    return f"""Clock gate alone, {name}
{chr(10).join(spice.header_lines())}
.param vdd={os.environ.get("SIGNOFF_VDD", "1.8")}
.include {KIT_CELLS}
vdd vdd 0 {{vdd}}
vss vss 0 0
vrst rst_n 0 {{vdd}}
vclk clk 0 {clock_pwl}
{update}
xgate clk update vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
{registers}
{data}
.options {options}
.control
set num_threads=1
tran {PERIOD / points} {stop_s} 0 {PERIOD / points}
wrdata {name}.txt v(clk) v(update) v(gclk)
.endc
.end
"""


def pwl(times, values):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)) + ")"


# Trapezoid clock with the given fall time, UPDATE launched just after one rising edge
def synthetic(fall_s, vdd):
    rise_s = 0.2e-9
    times, values = [0.0], [0.0]
    for cycle in range(CYCLES):
        start = (cycle + 0.25) * PERIOD
        times += [start, start + rise_s, start + 0.5 * PERIOD, start + 0.5 * PERIOD + fall_s]
        values += [0.0, vdd, vdd, 0.0]
    update_at = (UPDATE_CYCLE + 0.25) * PERIOD + 0.3e-9
    update = pwl([0, update_at, update_at + 0.2e-9, update_at + 2 * PERIOD, update_at + 2 * PERIOD + 0.2e-9],
                 [0, 0, vdd, vdd, 0])
    return pwl(times, values), update, CYCLES * PERIOD


# Cut CLK_OUT and UPDATE around UPDATE's rise from a whole-bench record
def recorded(path, vdd):
    time_s, (clk, update) = read_record(path)
    rise = clock.crossings(time_s, update, vdd / 2, rising=True)[0]
    inside = (time_s >= rise - 3 * PERIOD) & (time_s <= rise + 5 * PERIOD)
    times = time_s[inside] - time_s[inside][0]
    return pwl(times, clk[inside]), pwl(times, update[inside]), float(times[-1])


# The launch flop's request, rising half a cycle before the edge that launched the recorded UPDATE
def request(path, vdd, high_cycles):
    time_s, (clk, update) = read_record(path)
    rise = clock.crossings(time_s, update, vdd / 2, rising=True)[0]
    start = rise - 3 * PERIOD
    at = rise - start - 0.3 * PERIOD
    return pwl([0, at, at + 0.2e-9, at + high_cycles * PERIOD, at + high_cycles * PERIOD + 0.2e-9], [0, 0, vdd, vdd, 0])


def read_record(path):
    columns = int(os.environ.get("CLOCK_RECORD_COLUMNS", "2"))
    clk_index = int(os.environ.get("CLOCK_RECORD_CLK", "0"))
    update_index = int(os.environ.get("CLOCK_RECORD_UPDATE", "1"))
    time_s, vectors = spice.read_wrdata(path, columns)
    return time_s, (vectors[clk_index], vectors[update_index])


def trace(clock_pwl, update_pwl, stop_s, name, vdd, setting="whole", launch=False):
    name = f"{name}_{setting}"
    spice.run(gate_deck(clock_pwl, update_pwl, stop_s, name, setting, launch), name)
    time_s, (clk, update, gated) = spice.read_wrdata(Path(spice.work_dir()) / f"{name}.txt", 3)
    stray = clock.stray_pulses(time_s, gated, clk, update, vdd, PERIOD)
    falls = clock.crossings(time_s, clk, vdd / 2, rising=False)
    near = [fall for fall in falls if any(abs(fall - s) < 0.125 * PERIOD for s in stray)]
    # Read GCLK over each low phase of CLK, where it must stay low
    lows = [gated[(time_s > f + 0.1 * PERIOD) & (time_s < f + 0.45 * PERIOD)] for f in falls if f + 0.45 * PERIOD < time_s[-1]]
    peak = max((values.max() for values in lows if values.size), default=float("nan"))
    print(f"clock gate {name}: {len(stray)} stray pulses"
          + (f" at cycles {', '.join(f'{s / PERIOD:.2f}' for s in stray)}" if stray else "")
          + f", {len(near)} of them on a falling edge of CLK; highest GCLK while CLK was low {peak:.3f} V", flush=True)
    # Read where UPDATE moved against CLK, and which due edges gave a pulse
    moves = np.concatenate([clock.crossings(time_s, update, vdd / 2, rising=True), clock.crossings(time_s, update, vdd / 2, rising=False)])
    levels = ", ".join(f"{moment / PERIOD:.3f} (CLK {np.interp(moment, time_s, clk):.2f} V)" for moment in np.sort(moves))
    due = clock.due_edges(time_s, clk, update, vdd, PERIOD)
    pulses = clock.crossings(time_s, gated, vdd / 2, rising=True)
    given = sum(1 for edge in due if np.any(np.abs(pulses - edge) < 0.125 * PERIOD))
    print(f"clock gate {name}: UPDATE crossed mid-supply at cycles {levels}; {given} of {len(due)} due edges gave a pulse", flush=True)
    return len(stray)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    counts = {}

    # Sweep the clock's fall time
    for fall_s in FALL_TIMES_S:
        name = f"fall_{fall_s * 1e12:.0f}ps"
        counts[name] = trace(*synthetic(fall_s, vdd), name, vdd)

    # Trace the recorded edges
    record = os.environ.get("CLOCK_RECORD")
    if record:
        clock_pwl, update_pwl, stop_s = recorded(record, vdd)
        launch_pwl = request(record, vdd, 2)
        for setting in SETTINGS:
            counts[f"recorded_{setting}"] = trace(clock_pwl, update_pwl, stop_s, "recorded", vdd, setting)
            counts[f"launched_{setting}"] = trace(clock_pwl, launch_pwl, stop_s, "launched", vdd, setting, launch=True)
    else:
        print("clock gate: no CLOCK_RECORD given, so the recorded edges were not traced", flush=True)

    for name, count in counts.items():
        print(f"stray_pulses_{name} = {count}")
    return 0


if __name__ == "__main__":
    spice.exit_with("clock_gate_trace", main)
