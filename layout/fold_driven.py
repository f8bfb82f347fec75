#!/usr/bin/env python3
# Fold the fine array's couplings to its driven lines into ground
# Every full and sub line is held by a source or a logic driver in every bench, so a coupling
# capacitor to a line acts on the other node as a capacitor to ground, except during a line's
# own edge. Folding them keeps all of Magic's capacitance and takes out about two thirds of the
# elements, which the whole-circuit transient pays for at every time point.
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"(full|sub)\d+$")
VALUE = re.compile(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpa]?)$")
SCALE = {"": 1.0, "p": 1e-12, "f": 1e-15, "a": 1e-18}
GROUND = "vss"


def value(text):
    match = VALUE.match(text)
    if not match:
        raise SystemExit(f"fold_driven: unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def fold(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt fine_array ") for line in lines):
        raise SystemExit(f"fold_driven: {source} holds no subcircuit fine_array")
    capacitance, order, kept, before = defaultdict(float), [], [], 0

    # Sum every coupling by its pair of nets, a driven line's side taken to ground
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            kept.append(line)
            continue
        if len(fields) != 4:
            raise SystemExit(f"fold_driven: unreadable capacitor line {line!r}")
        before += 1
        first, second, farads = fields[1], fields[2], value(fields[3])
        ends = [first, second]
        if LINE.match(first) and LINE.match(second):
            pairs = [((first, GROUND), farads / 2), ((second, GROUND), farads / 2)]
        elif LINE.match(first) and second not in ("pin", GROUND):
            pairs = [((second, GROUND), farads)]
        elif LINE.match(second) and first not in ("pin", GROUND):
            pairs = [((first, GROUND), farads)]
        else:
            pairs = [(tuple(ends), farads)]
        for pair, part in pairs:
            key = tuple(sorted(pair))
            if key not in capacitance:
                order.append(key)
            capacitance[key] += part

    # Write the folded capacitors before the subcircuit's end
    out = ["* Fine array, Magic's extraction with couplings to driven lines folded to ground by layout/fold_driven.py"]
    for line in kept:
        if line.lower().startswith(".ends"):
            out += [f"Cf{index} {a} {b} {capacitance[a, b]:.6e}" for index, (a, b) in enumerate(order)]
        out.append(line)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    total = sum(capacitance.values())
    print(f"fold_driven: {before} capacitors to {len(order)}, {total * 1e15:.1f} fF kept, wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fold_driven.py EXTRACTED FOLDED")
    fold(sys.argv[1], sys.argv[2])
