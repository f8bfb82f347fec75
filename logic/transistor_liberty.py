#!/usr/bin/env python3
"""Liberty copy costed in transistors"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gates_to_spice import kit_cells  # noqa: E402

CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)')
AREA = re.compile(r"^(\s*area\s*:\s*)[\d.]+(\s*;.*)$", re.S)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: transistor_liberty.py KIT.spice IN.lib OUT.lib")
    kit, source, target = sys.argv[1:]
    cells = kit_cells(kit)

    # Replace each cell's area by its transistor count
    # The whole-circuit transient pays for every transistor of the logic at every time point,
    # so ABC maps for the fewest transistors instead of the least area.
    cell, costed, lines = None, 0, []
    for line in Path(source).read_text().splitlines(True):
        if match := CELL.match(line):
            cell = match.group(1)
        elif (match := AREA.match(line)) and cells.get(cell, [None, 0])[1]:
            line = f"{match.group(1)}{cells[cell][1]}{match.group(2)}"
            costed += 1
        lines.append(line)
    if not costed:
        sys.exit(f"transistor_liberty: no cell area of {source} was replaced")
    Path(target).write_text("".join(lines))
    print(f"transistor_liberty: {costed} cells costed in transistors, written to {target}")


if __name__ == "__main__":
    main()
