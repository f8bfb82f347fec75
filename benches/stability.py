#!/usr/bin/env python3
"""Feedback stability bench."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, code, spice, stability  # noqa: E402

ROOT = spice.ROOT
RESET_CODES = (32, 512)
SWEEP = (10.0, 10e9, 40)
# Huge enough to stay open above the sweep's start and shorted at the operating point
BREAK_HENRY = 1e9
INJECT_FARAD = 1.0
# A negative-feedback loop starts near 0 degrees
START_PHASE_LIMIT_DEG = 45.0
PIN_MIM = "sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"
CONNECTIONS = {
    # READY high: the running state, with the core's start-up ceiling released
    "xcore": "vdd 0 xp xn ibias vpeak_core pd hp_sel0 hp_sel1 vdd vdd vdd vdd vdd vdd vdd vdd",
    "xsquarer": "vdd 0 xp xn sq_pd clk_out",
    "xdetector": "vdd 0 xp xn pd ready vpeak",
}

# Loop, side, instances whose gates were moved, and the node broken at those gates
BREAKS = [
    ("detector", "p", ("xdetector",), "gp"),
    ("detector", "n", ("xdetector",), "gn"),
    ("squarer", "p", ("xsquarer",), "gp"),
    ("squarer", "n", ("xsquarer",), "gn"),
    ("core_cm", "", ("xcore.xhalfp", "xcore.xhalfn"), "pg"),
]


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for line in spice.subcircuit(text, name):
        line = re.sub(r"\s\$.*$", "", line).strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def is_transistor(tokens):
    return tokens[0].lower().startswith("x") and len(tokens) > 5 and "fet" in tokens[5].lower()


def open_gates(lines, name, node):
    """A copy of a subcircuit with every transistor gate on `node` moved to `node`_drive.

    The rest of the node stays on `node`, so the loop can be broken between
    the two and the moved devices replicated on the sensed side.
    """
    drive = f"{node}_drive"
    opened, moved = [], []
    for line in lines:
        tokens = line.split()
        if is_transistor(tokens) and tokens[2] == node:
            moved.append(list(tokens))
            tokens[2] = drive
            line = " ".join(tokens)
        opened.append(line)
    if not moved:
        raise spice.SimulationError(f"no transistor gate sits on {node} in {name}")
    others = [line for line in opened[1:-1] if node in line.split()[1:]]
    if not others:
        raise spice.SimulationError(f"{node} in {name} holds nothing but the gates, so no loop closes through it")
    return opened, moved


def renamed(lines, old, new, ports=()):
    """The subcircuit under a new name, with extra ports appended."""
    head = lines[0].split()
    if head[1] != old:
        raise spice.SimulationError(f"expected subcircuit {old}, found {head[1]}")
    return [" ".join([".subckt", new] + head[2:] + list(ports))] + lines[1:-1] + [f".ends {new}"]


def open_blocks(text):
    """Opened copies of the detector, the squarer and the core.

    Returns the deck text, the ports and connections of every scope that a
    break reaches, and the gates moved at each break.
    """
    decks, moved = [], {}
    scopes = {instance: (None, connections.split()) for instance, connections in CONNECTIONS.items()}

    # Open both chains of the detector and the squarer
    for cell, instance in (("amp_detector", "xdetector"), ("squarer", "xsquarer")):
        lines = subcircuit(text, cell)
        for node in ("gp", "gn"):
            lines, devices = open_gates(lines, cell, node)
            moved[(instance, node)] = devices
        scopes[instance] = (lines[0].split()[2:], scopes[instance][1])
        decks.append("\n".join(renamed(lines, cell, f"{cell}_open")))

    # Bring pg_drive out of each half, so both halves share it inside the core
    half, devices = open_gates(subcircuit(text, "xtal_core_half"), "xtal_core_half", "pg")
    half = renamed(half, "xtal_core_half", "xtal_core_half_open", ["pg_drive"])
    moved[("xcore.xhalfp", "pg")] = moved[("xcore.xhalfn", "pg")] = devices
    core = subcircuit(text, "xtal_core")
    halves = 0
    for index, line in enumerate(core):
        tokens = line.split()
        if tokens[-1] == "xtal_core_half":
            tokens = tokens[:-1] + ["pg_drive", "xtal_core_half_open"]
            core[index] = " ".join(tokens)
            halves += 1
            scopes[f"xcore.{tokens[0]}"] = (half[0].split()[2:], tokens[1:-1])
    if halves != 2 or not {"xcore.xhalfp", "xcore.xhalfn"} <= set(scopes):
        raise spice.SimulationError(f"xtal_core holds {halves} halves, expected xhalfp and xhalfn")
    scopes["xcore"] = (core[0].split()[2:], scopes["xcore"][1])
    decks += ["\n".join(half), "\n".join(renamed(core, "xtal_core", "xtal_core_open"))]
    return "\n\n".join(decks), scopes, moved


def flat(scopes, instance, node):
    """Flattened name of a node inside an instance, following ports out to the top."""
    ports, connections = scopes[instance]
    if node not in ports:
        return f"{instance}.{node}"
    outer = connections[ports.index(node)]
    parent = instance.rpartition(".")[0]
    return flat(scopes, parent, outer) if parent else outer


def break_fixture(label, instances, node, moved, scopes):
    """Break, injection and replica gate load of one loop.

    The inductor carries the operating point across the break and opens it
    for the sweep, and the capacitor drives the gate side from the test
    source. Each replica's drain, source and bulk follow the original's
    through unity-gain sources, so the sensed side sees the same Cgs and
    Miller Cgd while the replicas draw their current from the bench.
    """
    drives = {flat(scopes, instance, f"{node}_drive") for instance in instances}
    senses = {flat(scopes, instance, node) for instance in instances}
    if len(drives) != 1 or len(senses) != 1:
        raise spice.SimulationError(f"the {label} break does not reach one node from {', '.join(instances)}")
    drive, sense = drives.pop(), senses.pop()
    lines = [
        f"* Break the {label} loop at {sense}",
        f"lbreak_{label} {drive} {sense} {BREAK_HENRY}",
        f"cinject_{label} test_{label} {drive} {INJECT_FARAD}",
        f"vtest_{label} test_{label} 0 dc 0 ac 0",
    ]
    followers = {}
    for instance in instances:
        for tokens in moved[(instance, node)]:
            pins = []
            for terminal in (tokens[1], tokens[3], tokens[4]):
                target = flat(scopes, instance, terminal)
                if target == "0":
                    pins.append("0")
                    continue
                if target not in followers:
                    follower = f"follow_{label}_{len(followers)}"
                    followers[target] = follower
                    lines.append(f"e{follower} {follower} 0 {target} 0 1")
                pins.append(followers[target])
            name = f"xreplica_{label}_{instance.rpartition('.')[2]}_{tokens[0]}"
            lines.append(f"{name} {pins[0]} {sense} {pins[1]} {pins[2]} {' '.join(tokens[5:])}")
    return lines, drive, sense


def label_of(loop, side):
    return f"{loop}_{side}" if side else loop


def deck(vdd, text):
    blocks, scopes, moved = open_blocks(text)
    levels = code.lines(*RESET_CODES)
    csel = " ".join(f"csel{j}" for j in range(63))
    fine = " ".join([f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])

    # Sweep each loop with the others' test sources at zero
    fixtures, control, saved = [], [], []
    for loop, side, instances, node in BREAKS:
        label = label_of(loop, side)
        lines, drive, sense = break_fixture(label, instances, node, moved, scopes)
        fixtures += lines + [""]
        saved += [drive, sense]
        control += [
            f"alter vtest_{label} ac = 1",
            f"ac dec {SWEEP[2]} {SWEEP[0]} {SWEEP[1]}",
            f"let loop = -v({sense})/v({drive})",
            "let loop_re = real(loop)",
            "let loop_im = imag(loop)",
            f"wrdata stability_{label}.txt loop_re loop_im",
            f"alter vtest_{label} ac = 0",
        ]

    return f"""Feedback loops broken at high-impedance nodes
{chr(10).join(spice.header_lines())}
.param vdd={vdd}
.include {ROOT}/benches/crystal_26m.spice
{blocks}

* Supplies and static controls
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
{chr(10).join(f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items())}

* Blocks on the pins at the reset codes
xbias vdd 0 pd ibias gm_bias
xcore {CONNECTIONS['xcore']} xtal_core_open
xcoarsep xp 0 {csel} coarse_array
xcoarsen xn 0 {csel} coarse_array
xfinep xp 0 {fine} fine_array
xfinen xn 0 {fine} fine_array
xsquarer {CONNECTIONS['xsquarer']} squarer_open
xdetector {CONNECTIONS['xdetector']} amp_detector_open
xloadclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xloadready ready 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Pads, pin wiring and the crystal
xpadp xp 0 {PIN_MIM}
xpadn xn 0 {PIN_MIM}
xwirep xp 0 {arrays.WIRE_MIM}
xwiren xn 0 {arrays.WIRE_MIM}
xcrystal xp xn crystal_26m

* Hold the regulator at rest
* The core's vpeak input is tied low, so reg sits at the bottom with the tail at full current,
* as at rest, and the amplitude loop stays open during the sweeps.
vrest vpeak_core 0 0

{chr(10).join(fixtures)}
.control
set num_threads=1
save {" ".join(dict.fromkeys(saved + ["xp", "xn", "xcore.reg", "xcore.pg"]))}
op
let pins = (v(xp) + v(xn))/2
let regulator = v(xcore.reg)
let gate = v(xcore.pg)
let tail = 1e6*(@m.xcore.xtail0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail4.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail5.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail6.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail7.msky130_fd_pr__nfet_01v8[id])
echo "rest_pin_v = $&pins"
echo "rest_reg_v = $&regulator"
echo "rest_pg_v = $&gate"
echo "rest_tail_ua = $&tail"
{chr(10).join(control)}
.endc
.end
"""


def read_loop(directory, label):
    frequency, (real, imag) = spice.read_wrdata(directory / f"stability_{label}.txt", 2)
    return frequency, real + 1j * imag


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "local")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise spice.SimulationError("SIGNOFF_NETLIST must be set (run through signoff)")
    directory = Path(spice.work_dir())
    began = time.time()
    values = spice.figures(spice.run(deck(vdd, spice.netlist_text(netlist)), "stability", timeout_s=900))
    for key in ("rest_pin_v", "rest_reg_v", "rest_pg_v", "rest_tail_ua"):
        if key not in values:
            raise spice.SimulationError(f"{key} was not printed")
    print(f"stability: {corner}, ngspice took {time.time() - began:.0f} s; at rest the pins sit at "
          f"{values['rest_pin_v']:.4f} V, pg at {values['rest_pg_v']:.4f} V, reg at {values['rest_reg_v']:.4f} V "
          f"and the tail carries {values['rest_tail_ua']:.1f} uA", flush=True)

    # Read every side, and take each loop's worse side
    sides = {}
    for loop, side, _, _ in BREAKS:
        label = label_of(loop, side)
        frequency, gain = read_loop(directory, label)
        start = stability.phase_deg(frequency, gain)[0]
        if abs(start) > START_PHASE_LIMIT_DEG:
            raise spice.SimulationError(f"{label} starts at {start:.1f} degrees at {frequency[0]:.3g} Hz, "
                                        f"so the break does not see a negative-feedback loop")
        crossing = stability.phase_margin(frequency, gain)
        if crossing is None:
            print(f"stability: {label} loop peaks at |T| {abs(gain).max():.3f} and never reaches 1", flush=True)
        else:
            print(f"stability: {label} loop, |T| {abs(gain[0]):.2f} at {frequency[0]:.0f} Hz, crosses 1 at "
                  f"{crossing.frequency_hz / 1e6:.3f} MHz with {crossing.margin_deg:.1f} degrees of margin", flush=True)
        sides.setdefault(loop, []).append(crossing)
    margins = {}
    for loop, crossings in sides.items():
        crossed = [crossing for crossing in crossings if crossing is not None]
        margins[loop] = min(crossed, key=lambda crossing: crossing.margin_deg) if crossed else None

    # Print each loop, then the least margin
    for loop, crossing in margins.items():
        if crossing is None:
            print(f"stability: the {loop} loop never reaches a gain of 1, so it sets no margin")
            continue
        print(f"{loop}_margin_deg = {crossing.margin_deg:.2f}")
        print(f"{loop}_crossing_mhz = {crossing.frequency_hz / 1e6:.4f}")

    loop, crossing = stability.smallest(margins)
    if crossing is None:
        # No loop crosses, so none can ring, and the figure takes the ceiling of a margin
        print("stability: no loop reaches a gain of 1")
        print("feedback_margin_deg = 180.00")
    else:
        print(f"stability: the {loop} loop sets the smallest margin")
        print(f"feedback_margin_deg = {crossing.margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("stability", main)
