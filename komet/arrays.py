"""Coarse and fine array sizing"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from komet import crystal

ROOT = Path(__file__).resolve().parent.parent
COARSE_FILE = ROOT / "circuits" / "coarse_array.spice"
FINE_FILE = ROOT / "circuits" / "fine_array.spice"
FINE_ESTIMATED_FILE = ROOT / "circuits" / "fine_array_estimated.spice"

# Running-state load of the core
LOAD_CONDUCTANCE_S = 25e-6
HIGH_PASS_X = 1.0

# Code map at tt, fine 512
COARSE_SEGMENTS = 63
COARSE_TOP_PPM = 24.0
COARSE_BOTTOM_PPM = -24.0
CENTRE_COARSE = 32

# Fine array at coarse 32
FINE_SEGMENTS = 32
UNITS_PER_SEGMENT = 32
CENTRE_FINE = 512
# The running core and the plate wiring at the cap-low corner take up to 14 % off this range.
FINE_HALF_RANGE_PPM = 11.9
FINE_STEP_PPM = FINE_HALF_RANGE_PPM / CENTRE_FINE

# Pin loads that are not the arrays', per pin
PAD_F = 1.0e-12
PARASITIC_F = 1.0e-12
BLOCKS_F = 0.5e-12
# Side of the core's MIM from each pin to pg (xstabilise), a load on the pin in the oscillation mode
STABILISE_SIDE_UM = 22.2

# Kit MIM at tt, square plates
# The model grows each side by 0.15 um, which is its whole perimeter term (0.15 fF/um).
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_GROWTH_UM = 0.15
MIM_MIN_SIDE_UM = 1.0
MIM_MAX_SIDE_UM = 40.0
GRID_UM = 0.005

# Switch geometry
SWITCH_UM_PER_F = 0.42 / 4.2e-15
SWITCH_MIN_UM = 0.42
SWITCH_LENGTH_UM = 0.15
DIFFUSION_UM = 0.29

# Off switch's plate capacitance at 0 V, from .ac of single units at tt
PLATE_F_PER_UM = 0.911e-15
PLATE_F = 0.026e-15

FIXED_INSTANCES = 4

# Fine unit's plate wiring, from the drawn array's extraction (Magic, capacitance only)
# It holds the bottom plate's fringe to the substrate, its gate stub, its neighbours and the top plate's fringe.
FINE_WIRING_F = 1.15e-15
FINE_LINE_F = 0.17e-15
FINE_TOP_F = 0.25e-15

# Pin route between the blocks, 1.0 pF less the 0.41 pF that the fine array's rails and strips hold
FINE_PIN_WIRING_F = 0.41e-12
WIRE_MIM = "sky130_fd_pr__cap_mim_m3_1 w=16.965 l=16.965"


def omega(frequency_hz=crystal.NOMINAL_HZ):
    return 2.0 * math.pi * frequency_hz


def core_capacitance(load_f, model):
    """Negative capacitance the running core adds across the pins."""
    total = model.c0 + load_f
    loss = model.r1 * (omega() * total) ** 2 + LOAD_CONDUCTANCE_S
    return loss / (omega() * HIGH_PASS_X)


def physical_load(load_f, model):
    """Differential physical capacitance (C_pin / 2) that gives C_L."""
    return load_f + core_capacitance(load_f, model)


def load_at_offset(offset_ppm, model):
    """C_L that pulls the crystal to offset_ppm from 26 MHz."""
    ratio = crystal.NOMINAL_HZ * (1.0 + offset_ppm * 1e-6) / model.series_hz
    if ratio <= 1.0:
        raise ValueError(f"offset {offset_ppm} ppm is at or below series resonance")
    return model.c1 / (ratio ** 2 - 1.0) - model.c0


def pin_capacitance_at(offset_ppm, model):
    return 2.0 * physical_load(load_at_offset(offset_ppm, model), model)


def coarse_offset(code):
    step = (COARSE_TOP_PPM - COARSE_BOTTOM_PPM) / COARSE_SEGMENTS
    return COARSE_TOP_PPM - code * step


def fine_offset(code):
    """Offset at coarse 32 and fine code, in equal ppm steps."""
    return coarse_offset(CENTRE_COARSE) + FINE_STEP_PPM * (CENTRE_FINE - code)


def coarse_steps(model):
    """Per-pin step C_on - C_off of each coarse segment."""
    return [
        pin_capacitance_at(coarse_offset(j + 1), model) - pin_capacitance_at(coarse_offset(j), model)
        for j in range(COARSE_SEGMENTS)
    ]


def fine_unit_steps(model):
    """Per-pin step of one unit in each fine segment, averaged over its 32 codes."""
    steps = []
    for k in range(FINE_SEGMENTS):
        first = k * UNITS_PER_SEGMENT
        span = pin_capacitance_at(fine_offset(first + UNITS_PER_SEGMENT), model) - pin_capacitance_at(
            fine_offset(first), model
        )
        steps.append(span / UNITS_PER_SEGMENT)
    return steps


def mim_capacitance(side_um, area=MIM_AREA_F_PER_UM2, growth=MIM_GROWTH_UM):
    if side_um < MIM_MIN_SIDE_UM:
        raise ValueError(f"MIM side {side_um} um is below the kit's {MIM_MIN_SIDE_UM} um")
    return area * (side_um + growth) ** 2


def stabilise_capacitance():
    return mim_capacitance(STABILISE_SIDE_UM)


def mim_side(capacitance_f, area=MIM_AREA_F_PER_UM2, growth=MIM_GROWTH_UM):
    """Square MIM side for a capacitance, on the manufacturing grid."""
    if capacitance_f <= 0:
        raise ValueError(f"capacitance {capacitance_f!r} F is not positive")
    side = math.sqrt(capacitance_f / area) - growth
    side = round(side / GRID_UM) * GRID_UM
    if not MIM_MIN_SIDE_UM <= side <= MIM_MAX_SIDE_UM:
        raise ValueError(f"MIM side {side:.3f} um for {capacitance_f * 1e15:.2f} fF is outside the kit's limits")
    return side


def switch_width(capacitance_f):
    width = max(SWITCH_MIN_UM, capacitance_f * SWITCH_UM_PER_F)
    return round(width / GRID_UM) * GRID_UM


def off_capacitance(capacitance_f, width_um, wiring_f=0.0):
    """MIM in series with the off switch's plate capacitance."""
    plate = PLATE_F_PER_UM * width_um + PLATE_F + wiring_f
    return capacitance_f * plate / (capacitance_f + plate)


@dataclass(frozen=True)
class Switched:
    side_um: float
    width_um: float
    wiring_f: float = 0.0
    top_f: float = 0.0

    @property
    def on_f(self):
        return mim_capacitance(self.side_um) + self.top_f

    @property
    def off_f(self):
        return off_capacitance(self.on_f, self.width_um, self.wiring_f)

    @property
    def step_f(self):
        return self.on_f - self.off_f


def size_switched(step_f, wiring_f=0.0, top_f=0.0):
    """MIM and switch whose C_on - C_off is step_f, with the plate's wiring to ground and to the pin."""
    if step_f <= 0:
        raise ValueError(f"step {step_f!r} F is not positive")
    capacitance = step_f
    for _ in range(50):
        width = (capacitance - top_f) * SWITCH_UM_PER_F
        plate = PLATE_F_PER_UM * width + PLATE_F + wiring_f
        capacitance = step_f + capacitance * plate / (capacitance + plate)
    side = mim_side(capacitance - top_f)
    return Switched(side, switch_width(mim_capacitance(side)), wiring_f, top_f)


@dataclass(frozen=True)
class Design:
    coarse: list
    fine: list
    fixed_side_um: float
    fixed_f: float


def off_state(design):
    """Per-pin capacitance of both arrays with every line low, fixed MIM excluded."""
    coarse = sum(segment.off_f for segment in design.coarse)
    fine = sum(unit.off_f for unit in design.fine) * UNITS_PER_SEGMENT
    return coarse + fine


def arrays_at(design, coarse_code, fine_code):
    """Per-pin capacitance of both arrays at a code pair, fixed MIM excluded."""
    total = 0.0
    for j, segment in enumerate(design.coarse):
        total += segment.on_f if j < coarse_code else segment.off_f
    for k, unit in enumerate(design.fine):
        on = min(max(fine_code - k * UNITS_PER_SEGMENT, 0), UNITS_PER_SEGMENT)
        total += on * unit.on_f + (UNITS_PER_SEGMENT - on) * unit.off_f
    return total


def size(model=None):
    """Size both arrays and the fixed MIM for the tt code map."""
    model = model or crystal.load_model()
    coarse = [size_switched(step) for step in coarse_steps(model)]
    fine = [size_switched(step, FINE_WIRING_F, FINE_TOP_F) for step in fine_unit_steps(model)]
    partial = Design(coarse, fine, 0.0, 0.0)

    # Fill the centre codes' pin capacitance with the fixed MIM
    target = pin_capacitance_at(coarse_offset(CENTRE_COARSE), model)
    known = PAD_F + PARASITIC_F + BLOCKS_F + stabilise_capacitance() + arrays_at(partial, CENTRE_COARSE, CENTRE_FINE)
    fixed = target - known
    side = mim_side(fixed / FIXED_INSTANCES)
    return Design(coarse, fine, side, FIXED_INSTANCES * mim_capacitance(side))


def pin_capacitance(design, coarse_code, fine_code):
    """Modelled per-pin capacitance at a code pair, pad and blocks included."""
    return (PAD_F + PARASITIC_F + BLOCKS_F + stabilise_capacitance() + design.fixed_f
            + arrays_at(design, coarse_code, fine_code))


def offset_from_pin(pin_f, model):
    """Running-state offset for a per-pin physical capacitance."""
    physical = pin_f / 2.0
    low, high = 0.1e-12, physical
    for _ in range(100):
        middle = 0.5 * (low + high)
        if physical_load(middle, model) < physical:
            low = middle
        else:
            high = middle
    return model.offset_ppm(0.5 * (low + high))


# SPICE writers

def switch_geometry(width):
    area = DIFFUSION_UM * width
    perimeter = 2.0 * (width + DIFFUSION_UM)
    return f"w={width:.3f} l={SWITCH_LENGTH_UM} ad={area:.5f} as={area:.5f} pd={perimeter:.3f} ps={perimeter:.3f}"


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def coarse_text(design):
    # Every kit device is written flat with literal sizes: ngspice expands nested subcircuits
    # with parameters about ten times slower than the same devices written flat.
    fixed = f"w={design.fixed_side_um:.3f} l={design.fixed_side_um:.3f}"
    lines = [
        "* Coarse array, generated by komet/arrays.py",
        "",
        wrap([".subckt coarse_array pin vss"] + [f"csel{j}" for j in range(COARSE_SEGMENTS)]),
        "",
        "* Fixed load",
        f"* {design.fixed_f * 1e12:.3f} pF sets coarse 32, fine 512 at C_L = "
        f"{load_at_offset(coarse_offset(CENTRE_COARSE), crystal.load_model()) * 1e12:.2f} pF at tt. It assumes",
        f"* {PAD_F * 1e12:.1f} pF of pad, {PARASITIC_F * 1e12:.1f} pF of wiring and "
        f"{BLOCKS_F * 1e12:.1f} pF for the core, squarer and detector on",
        f"* each pin besides both arrays and the core's {stabilise_capacitance() * 1e12:.2f} pF from the pin to pg,",
        "* and the core's running negative capacitance at x = 1.",
        "* It is trimmed once the whole pin network is measured. Four plates keep each side",
        f"* under the kit's {MIM_MAX_SIDE_UM:.0f} um limit.",
    ]
    for index in range(FIXED_INSTANCES):
        lines.append(f"xfixed{index} pin vss sky130_fd_pr__cap_mim_m3_1 {fixed}")
    lines += [
        "",
        "* Segments graded along the pulling curve, 0.76 ppm each at fine 512, each a MIM and its switch.",
        "* 0.1 um of switch per fF of MIM keeps R_on C near 2e-3 rad at 26 MHz and C_off near 9% of the MIM.",
    ]
    for j, segment in enumerate(design.coarse):
        lines.append(
            f"xcap{j} pin plate{j} sky130_fd_pr__cap_mim_m3_1 w={segment.side_um:.3f} l={segment.side_um:.3f}"
        )
        lines.append(
            f"xswitch{j} plate{j} csel{j} vss vss sky130_fd_pr__nfet_01v8 {switch_geometry(segment.width_um)}"
        )
    lines += [".ends", ""]
    return "\n".join(lines)


def fine_text(design, estimated=False):
    # Every kit device is written flat with literal sizes, as in the coarse array.
    gates = []
    for i in range(5):
        gates += [i] * (2 ** i)
    gates.append(None)
    title = "* Fine array with estimated plate wiring" if estimated else "* Fine array"
    lines = [
        f"{title}, generated by komet/arrays.py",
        "",
        wrap(
            [".subckt fine_array pin vss"]
            + [f"full{k}" for k in range(FINE_SEGMENTS - 1)]
            + [f"sub{n}" for n in range(5 * FINE_SEGMENTS)]
        ),
        "",
        "* Dummy units around the array are drawn in the layout only.",
        "* Segments graded for equal ppm steps at coarse 32. A segment's 32 units are",
        "* sub-groups of 1, 2, 4, 8 and 16 units, then the 32nd unit on the full line.",
        "* Each unit is a MIM and its own switch. 0.1 um of switch per fF of MIM keeps R_on C",
        "* near 2e-3 rad at 26 MHz. The plate's wiring in the drawn array puts C_off at 18 to 23% of",
        "* the MIM, so each MIM is sized for its step with that wiring. The switch's drain junction",
        "* is the off plate's only DC path, to avoid a pull device per unit.",
    ]
    if estimated:
        ground = FINE_WIRING_F - FINE_LINE_F
        lines += [
            "* Each plate carries the wiring of the drawn array (median of its extraction, capacitance only):",
            f"* {ground * 1e15:.2f} fF to ground and other plates, {FINE_LINE_F * 1e15:.2f} fF to its line and "
            f"{FINE_TOP_F * 1e15:.2f} fF to the pin.",
            f"* The top-plate strips and rails carry {FINE_PIN_WIRING_F * 1e12:.2f} pF of the pin's route to ground.",
            "* They are ideal capacitors, as in an extraction. LVS takes the devices alone from fine_array.spice.",
            "",
            f"cpin pin vss {FINE_PIN_WIRING_F * 1e12:.2f}p",
        ]
    for k, unit in enumerate(design.fine):
        full = f"full{k}" if k < FINE_SEGMENTS - 1 else "vss"
        lines += ["", f"* Segment {k}: {unit.side_um:.3f} um plates"]
        if k == FINE_SEGMENTS - 1:
            lines.append("* The last segment's 32nd unit is held off, so every segment is drawn alike.")
        switch = switch_geometry(unit.width_um)
        for index, group in enumerate(gates):
            gate = full if group is None else f"sub{5 * k + group}"
            name = f"{k}_{index}"
            lines.append(f"xcap{name} pin plate{name} sky130_fd_pr__cap_mim_m3_1 w={unit.side_um:.3f} l={unit.side_um:.3f}")
            lines.append(f"xswitch{name} plate{name} {gate} vss vss sky130_fd_pr__nfet_01v8 {switch}")
            if estimated:
                lines.append(f"cground{name} plate{name} vss {ground * 1e15:.2f}f")
                lines.append(f"cline{name} plate{name} {gate} {FINE_LINE_F * 1e15:.2f}f")
                lines.append(f"ctop{name} pin plate{name} {FINE_TOP_F * 1e15:.2f}f")
    lines += [".ends", ""]
    return "\n".join(lines)


def write(design=None, coarse_path=COARSE_FILE, fine_path=FINE_FILE, estimated_path=FINE_ESTIMATED_FILE):
    design = design or size()
    Path(coarse_path).write_text(coarse_text(design))
    Path(fine_path).write_text(fine_text(design))
    Path(estimated_path).write_text(fine_text(design, estimated=True))
    return design


def report(design, model):
    print(f"fixed MIM {design.fixed_f * 1e12:.3f} pF per pin, side {design.fixed_side_um:.3f} um x {FIXED_INSTANCES}")
    print(f"off-state arrays {off_state(design) * 1e12:.3f} pF per pin")
    for j, segment in enumerate(design.coarse):
        print(f"coarse {j:2d} side {segment.side_um:7.3f} um width {segment.width_um:6.3f} um "
              f"on {segment.on_f * 1e15:7.2f} fF off {segment.off_f * 1e15:6.2f} fF step {segment.step_f * 1e15:7.2f} fF")
    for k, unit in enumerate(design.fine):
        print(f"fine {k:2d} side {unit.side_um:6.3f} um width {unit.width_um:5.3f} um "
              f"on {unit.on_f * 1e15:5.2f} fF off {unit.off_f * 1e15:5.3f} fF step {unit.step_f * 1e15:5.2f} fF")
    for codes in [(0, 0), (0, 512), (32, 512), (63, 512), (63, 1023)]:
        pin = pin_capacitance(design, *codes)
        print(f"codes {codes}: C_pin {pin * 1e12:.3f} pF, offset {offset_from_pin(pin, model):+.2f} ppm")


if __name__ == "__main__":
    model = crystal.load_model()
    print("sizing arrays")
    sized = size(model)
    report(sized, model)
    if "--write" in sys.argv:
        write(sized)
        written = [COARSE_FILE, FINE_FILE, FINE_ESTIMATED_FILE]
        print("wrote " + ", ".join(str(path.relative_to(ROOT)) for path in written))
