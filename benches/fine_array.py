#!/usr/bin/env python3
# Fine array steps at 26 MHz
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import code, spice, tuning  # noqa: E402

FREQUENCY = 26.0e6
CODES = 1024
LINES = tuning.FINE_LINES
CHECKS = [(15, 16), (511, 512), (991, 992)]
CANDIDATES = 4
# Off plates rest near 0 V, where the switch's capacitance can move by about 0.06 fF from one
# operating point to the next, so a summed step may miss a direct one by a few of those.
# The figures therefore come from direct runs of the extreme steps.
MISS_LIMIT = 0.02


def fine_lines(fine):
    return {name: value for name, value in code.lines(0, fine).items() if name in LINES}


def measure(marker):
    return ["op", f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let yr = real(-i(vpin))", "let yi = imag(-i(vpin))",
            f'echo "line {marker}"', "print yr", "print yi", "destroy all"]


def direct(vdd, codes):
    steps = []
    for fine in codes:
        on = [name for name, value in fine_lines(fine).items() if value]
        steps += [f"alter v{name} dc = {vdd}" for name in on] + measure(f"code{fine}")
        steps += [f"alter v{name} dc = 0" for name in on]
    return steps


def deck(vdd, codes, by_line=True):
    sources = "\n".join(f"v{name} {name} 0 0" for name in LINES)
    header = "\n".join(spice.header_lines() + [f".param vdd={vdd}"])

    # Each line alone, then codes directly
    steps = []
    for name in LINES if by_line else []:
        steps += [f"alter v{name} dc = {vdd}"] + measure(name) + [f"alter v{name} dc = 0"]
    steps += direct(vdd, codes)

    # Take the baseline from a second operating point, as the tuning bench does
    return f"""Fine array line by line
{header}
vpin pin 0 dc {vdd / 2} ac 1
xfine pin 0 {" ".join(LINES)} fine_array
{sources}
.control
set num_threads=1
set numdgt=12
op
ac lin 1 {FREQUENCY} {FREQUENCY}
destroy all
{chr(10).join(measure("off"))}
{chr(10).join(steps)}
.endc
.end
"""


def capacitances(text, names):
    """Pin capacitance in F of each run, from the admittance that it printed."""
    found = tuning.read_admittances(text, names)
    return {name: admittance.imag / (2.0 * math.pi * FREQUENCY) for name, admittance in found.items()}


def main():
    start = time.time()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    print(f"fine_array: {corner}, {len(LINES)} lines one .ac each", flush=True)
    checked = [fine for pair in CHECKS for fine in pair]
    measured = capacitances(spice.run(deck(vdd, checked), "fine_array"),
                          ["off"] + LINES + [f"code{fine}" for fine in checked])

    # Sum the lines into every code
    delta = {name: measured[name] - measured["off"] for name in LINES}
    capacitance = [measured["off"] + sum(delta[name] for name, value in fine_lines(fine).items() if value)
                   for fine in range(CODES)]
    steps = [(capacitance[n + 1] - capacitance[n]) * 1e15 for n in range(CODES - 1)]

    # Check the summed steps against direct runs
    misses = []
    for low, high in CHECKS:
        step = (measured[f"code{high}"] - measured[f"code{low}"]) * 1e15
        misses.append(abs(steps[low] - step) / abs(step))
        print(f"fine_array: step {low} to {high} {step:.4f} fF direct, {steps[low]:.4f} fF summed", flush=True)
    if max(misses) > MISS_LIMIT:
        raise spice.SimulationError(f"line sum misses a direct step by {max(misses) * 100:.2f} %")

    # Run the extreme steps directly
    order = sorted(range(CODES - 1), key=lambda n: steps[n])
    extremes = sorted(set(order[:CANDIDATES] + order[-CANDIDATES:]))
    codes = sorted({fine for n in extremes for fine in (n, n + 1)})
    print(f"fine_array: running steps from {extremes} directly", flush=True)
    again = capacitances(spice.run(deck(vdd, codes, by_line=False), "fine_array_extremes"),
                         [f"code{fine}" for fine in codes])
    for n in extremes:
        steps[n] = (again[f"code{n + 1}"] - again[f"code{n}"]) * 1e15
    smallest = min(extremes, key=lambda n: steps[n])
    largest = max(extremes, key=lambda n: steps[n])
    print(f"fine_array: {capacitance[0] * 1e15:.3f} fF at code 0, {capacitance[-1] * 1e15:.3f} fF at code {CODES - 1}; "
          f"smallest step {steps[smallest]:.4f} fF at {smallest} to {smallest + 1}, "
          f"largest {steps[largest]:.4f} fF at {largest} to {largest + 1}, {time.time() - start:.0f} s", flush=True)
    print(f"step_min_ff = {steps[smallest]:.5f}")
    print(f"step_max_ff = {steps[largest]:.5f}")
    print(f"range_ff = {(capacitance[-1] - capacitance[0]) * 1e15:.4f}")
    print(f"step_sum_miss_pct = {max(misses) * 100:.4f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("fine_array", main)
