#!/usr/bin/env python3
# Fine array layout
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "fine_array.spice"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

# Unit cell pitch and the column channel
# A grounded metal3 grid keeps 1.34 um from every MIM (capm.11) and screens each plate from its neighbours.
# Rows of 5.1 um leave room for MIMs of up to 2.02 um.
PITCH_X = 7.5
PITCH_Y = 5.1
SCREEN_ROW = (4.40, 4.80)
SCREEN_COLUMN = (4.60, 5.00)
SCREEN_EDGE = 1.6
MIM_CENTRE = (1.2, 2.05)

# Gate contact height, 0.19 um clear of switches up to 0.91 um wide (licon.14)
GATE_Y = 1.885
TRACKS = 12
TRACK_X0 = 2.77
TRACK_PITCH = 0.40
TRACK_WIDTH = 0.26
ACTIVE = 32
RING = 1

# Bus lines below and above the array
BUS_PITCH = 0.40
BUS_WIDTH = 0.26
BUS_GAP = 1.0


def grid(value):
    return round(value / 0.005) * 0.005


def parse_schematic(path=SCHEMATIC):
    """Units of the schematic: (segment, index) -> side, switch width, gate net."""
    caps, switches = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        match = re.match(r"xcap(\d+)_(\d+)$", fields[0]) if fields else None
        if match:
            side = float(re.search(r"\bw=([\d.]+)", line).group(1))
            caps[int(match.group(1)), int(match.group(2))] = side
            continue
        match = re.match(r"xswitch(\d+)_(\d+)$", fields[0]) if fields else None
        if match:
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            switches[int(match.group(1)), int(match.group(2))] = (width, fields[2])
    if sorted(caps) != sorted(switches) or len(caps) != ACTIVE * ACTIVE:
        raise SystemExit(f"fine_array: {SCHEMATIC.name} holds {len(caps)} MIMs and {len(switches)} switches")
    return {key: (caps[key], *switches[key]) for key in caps}


def line_of(index):
    """Sub-group of a unit within its segment: 0 to 4, or 5 for the 32nd unit."""
    for group in range(5):
        if index < 2 ** (group + 1) - 1:
            return group
    return 5


def bit_reverse(value, bits=4):
    return int(f"{value:0{bits}b}"[::-1], 2)


def placement():
    """Active grid position (column, row) of every unit (segment, index)."""
    # Give each column pair a small and a large segment
    places = {}
    for pair in range(ACTIVE // 2):
        low = bit_reverse(pair)
        segments = (low, ACTIVE - 1 - low)
        left, right = pair, ACTIVE - 1 - pair
        for side, segment in enumerate(segments):
            # Rows of this segment in the left column, most central first
            rows = sorted(range(side, ACTIVE, 2), key=lambda row: (abs(row - 15.5), row))
            rows_of = {4: [rows[i] for i in (1, 2, 5, 6, 9, 10, 13, 14)],
                       3: [rows[i] for i in (3, 4, 11, 12)],
                       2: [rows[i] for i in (7, 8)],
                       1: [rows[15]],
                       0: [rows[0]]}
            units = {group: [u for u in range(ACTIVE) if line_of(u) == group] for group in range(6)}

            # Point-symmetric pairs about the array's centre
            for group in range(1, 5):
                for n, row in enumerate(rows_of[group]):
                    places[segment, units[group][2 * n]] = (left, row)
                    places[segment, units[group][2 * n + 1]] = (right, ACTIVE - 1 - row)
            places[segment, units[0][0]] = (left, rows_of[0][0])
            places[segment, units[5][0]] = (right, ACTIVE - 1 - rows_of[0][0])
    if len(set(places.values())) != ACTIVE * ACTIVE:
        raise SystemExit("fine_array: placement overlaps")
    return places


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)),
                                      layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def track_x(column, track):
    return column * PITCH_X + TRACK_X0 + track * TRACK_PITCH + TRACK_WIDTH / 2


def draw_unit(draw, x, y, side, width, dummy):
    """One MIM with its switch, lower-left corner of the cell at (x, y)."""
    cx, cy = x + MIM_CENTRE[0], y + MIM_CENTRE[1]

    # Substrate tap under the ground rail
    draw.box("tap", x + 0.34, y + 0.08, x + 1.19, y + 0.36)
    draw.box("psdm", x + 0.215, y - 0.045, x + 1.315, y + 0.485)
    for cx_tap in (0.545, 0.985):
        draw.square("licon", x + cx_tap, y + 0.22, 0.17)
        draw.square("mcon", x + cx_tap, y + 0.22, 0.17)
    draw.box("li", x + 0.34, y + 0.10, x + 1.19, y + 0.34)

    # Switch: source at the left, drain at the right
    d0 = y + 0.70
    d1 = d0 + width
    draw.box("diff", x + 0.40, d0, x + 1.13, d1)
    draw.box("nsdm", x + 0.275, d0 - 0.125, x + 1.255, d1 + 0.125)
    draw.box("poly", x + 0.69, d0 - 0.13, x + 0.84, y + GATE_Y - 0.085)
    contacts = max(1, int((width - 0.08 + 0.17) // 0.34))
    first = grid((d0 + d1) / 2 - (contacts - 1) * 0.17)
    for n in range(contacts):
        yc = first + n * 0.34
        draw.square("licon", x + 0.545, yc, 0.17)
        draw.square("licon", x + 0.985, yc, 0.17)
    top = first + (contacts - 1) * 0.34 + 0.085
    draw.box("li", x + 0.46, y + 0.10, x + 0.63, top + 0.08)
    draw.box("li", x + 0.90, first - 0.165, x + 1.07, top + 0.08)

    # Gate contact and its stub towards the channel
    draw.box("poly", x + 0.63, y + GATE_Y - 0.165, x + 0.90, y + GATE_Y + 0.165)
    draw.square("licon", x + 0.765, y + GATE_Y, 0.17)
    draw.box("npc", x + 0.58, y + GATE_Y - 0.185, x + 0.95, y + GATE_Y + 0.185)
    draw.box("li", x + 0.60, y + GATE_Y - 0.085, x + 0.93, y + GATE_Y + 0.085)
    draw.square("mcon", x + 0.765, y + GATE_Y, 0.17)

    # Drain up to the bottom plate, beside the MIM
    draw.box("li", x + 0.90, y + 0.93, x + 2.60, y + 1.17)
    draw.square("mcon", x + 2.43, y + 1.05, 0.17)
    draw.box("met1", x + 2.23, y + 0.86, x + 2.63, y + 1.24)
    draw.square("via1", x + 2.43, y + 1.05, 0.15)
    draw.box("met2", x + 2.23, y + 0.86, x + 2.63, y + 1.24)
    draw.square("via2", x + 2.43, y + 1.05, 0.20)

    # MIM: bottom plate on metal3, top plate contacted by via3
    # The plate keeps the kit's least margin where the pin's strip crosses it, and a tab takes via2.
    left, bottom = grid(cx - side / 2), grid(cy - side / 2)
    top = bottom + side + 0.14
    draw.box("capm", left, bottom, left + side, bottom + side)
    draw.box("met3", left - 0.14, bottom - 0.14, left + side + 0.14, top)
    draw.box("met3", left + side, y + 0.885, x + 2.63, top if dummy else bottom + 0.5)
    if not dummy:
        draw.square("via3", cx, cy, 0.20)
        return

    # Dummy: both plates and the switch tied to ground, clear of the pin's strip
    draw.square("via3", cx + 0.63, cy, 0.20)
    draw.box("met4", cx + 0.465, cy - 0.19, x + 2.63, cy + 0.19)
    draw.square("via3", x + 2.43, cy, 0.20)
    draw.box("met1", x + 2.23, y + 0.06, x + 2.63, y + 0.86)


def draw_gate_stub(draw, x, y, column, track):
    end = track_x(column, track)
    draw.box("met1", x + 0.62, y + GATE_Y - 0.14, end + 0.16, y + GATE_Y + 0.14)
    draw.square("via1", end, y + GATE_Y, 0.15)


def build(path):
    units = parse_schematic()
    places = placement()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("fine_array")
    draw = Drawing(cell)
    cells = ACTIVE + 2 * RING

    # Lines in each column and their bus side
    column_lines = {}
    for (segment, index), (column, row) in places.items():
        gate = units[segment, index][2]
        if gate != "vss":
            column_lines.setdefault(column, set()).add(gate)
    pair_of = {column: min(column, ACTIVE - 1 - column) for column in range(ACTIVE)}
    bus_below = {column: pair_of[column] % 2 == 0 for column in range(ACTIVE)}
    tracks = {}
    for column, lines in column_lines.items():
        if len(lines) > TRACKS - 2:
            raise SystemExit(f"fine_array: column {column} needs {len(lines)} tracks")
        order = sorted(lines, key=lambda name: (name.rstrip("0123456789"), int(re.sub(r"\D", "", name))))
        for n, name in enumerate(order):
            tracks[column, name] = n + 1

    # Bus rows: lines that reach two columns
    columns_of = {}
    for (column, name) in tracks:
        columns_of.setdefault(name, []).append(column)
    # Inner column pairs take the bus rows nearest the array, so no track crosses another pair's bus line
    bus_rows = {True: [], False: []}
    for name, columns in sorted(columns_of.items(), key=lambda item: (-min(item[1]), item[0])):
        if len(columns) == 2:
            bus_rows[bus_below[columns[0]]].append(name)
    bus_height = max(len(rows) for rows in bus_rows.values()) * BUS_PITCH + 2 * BUS_GAP
    y_array = bus_height
    array_top = y_array + cells * PITCH_Y

    def bus_y(name):
        below = bus_below[columns_of[name][0]]
        n = bus_rows[below].index(name)
        if below:
            return y_array - BUS_GAP - n * BUS_PITCH - BUS_WIDTH / 2
        return array_top + BUS_GAP + n * BUS_PITCH + BUS_WIDTH / 2

    # Unit cells, active and dummy
    unit_at = {place: unit for unit, place in places.items()}
    rows_of_line = {}
    for grid_column in range(cells):
        for grid_row in range(cells):
            x = grid_column * PITCH_X
            y = y_array + grid_row * PITCH_Y
            column, row = grid_column - RING, grid_row - RING
            active = 0 <= column < ACTIVE and 0 <= row < ACTIVE
            if active:
                unit = unit_at[column, row]
                side, width, gate = units[unit]
                draw_unit(draw, x, y, side, width, dummy=False)
                track = 0 if gate == "vss" else tracks[column, gate]
                if gate != "vss":
                    rows_of_line.setdefault((column, gate), []).append(y)
            else:
                side, width = max(units.values())[:2]
                draw_unit(draw, x, y, side, width, dummy=True)
                track = 0
            draw_gate_stub(draw, x, y, grid_column, track)

    # Ground rails and the channel's two ground tracks
    width_total = cells * PITCH_X
    for grid_row in range(cells):
        y = y_array + grid_row * PITCH_Y
        draw.box("met1", 0.0, y + 0.06, width_total, y + 0.38)
        for grid_column in range(cells):
            for track in (0, TRACKS - 1):
                draw.square("via1", track_x(grid_column, track), y + 0.22, 0.15)
    for grid_column in range(cells):
        for track in (0, TRACKS - 1):
            xt = track_x(grid_column, track)
            draw.box("met2", xt - TRACK_WIDTH / 2, y_array, xt + TRACK_WIDTH / 2, array_top)
    draw.label("met1", "vss", 0.2, y_array + 0.22)

    # Metal3 screen between the units, tied to the rails at both sides
    for grid_row in range(cells):
        y = y_array + grid_row * PITCH_Y
        draw.box("met3", -SCREEN_EDGE, y + SCREEN_ROW[0], width_total + SCREEN_EDGE, y + SCREEN_ROW[1])
        draw.box("met1", -SCREEN_EDGE, y + 0.06, width_total + SCREEN_EDGE, y + 0.38)
        for x_stack in (-SCREEN_EDGE + 0.2, width_total + SCREEN_EDGE - 0.2):
            draw.square("via1", x_stack, y + 0.22, 0.15)
    for grid_column in range(cells):
        x = grid_column * PITCH_X
        draw.box("met3", x + SCREEN_COLUMN[0], y_array + SCREEN_ROW[0] - PITCH_Y,
                 x + SCREEN_COLUMN[1], array_top - PITCH_Y + SCREEN_ROW[1])
    for x_edge in (-SCREEN_EDGE, width_total + SCREEN_EDGE - 0.4):
        draw.box("met3", x_edge, y_array + SCREEN_ROW[0] - PITCH_Y, x_edge + 0.4, array_top - PITCH_Y + SCREEN_ROW[1])
        draw.box("met2", x_edge, y_array, x_edge + 0.4, array_top)
        for grid_row in range(cells):
            y = y_array + grid_row * PITCH_Y
            draw.square("via2", x_edge + 0.2, y + SCREEN_ROW[0] + 0.2, 0.20)

    # Line tracks, from the bus to the farthest unit
    for (column, name), track in tracks.items():
        grid_column = column + RING
        xt = track_x(grid_column, track)
        ys = [y + GATE_Y for y in rows_of_line[column, name]]
        if name in columns_of and len(columns_of[name]) == 2:
            end = bus_y(name)
        else:
            end = y_array - BUS_GAP / 2 if bus_below[column] else array_top + BUS_GAP / 2
        low = min(ys + [end]) - 0.16
        high = max(ys + [end]) + 0.16
        draw.box("met2", xt - TRACK_WIDTH / 2, low, xt + TRACK_WIDTH / 2, high)
        if len(columns_of[name]) == 1:
            draw.label("met2", name, xt, end)

    # Bus lines joining a line's two columns
    for name, columns in columns_of.items():
        if len(columns) != 2:
            continue
        yb = bus_y(name)
        xs = [track_x(column + RING, tracks[column, name]) for column in columns]
        draw.box("met1", min(xs) - 0.16, yb - BUS_WIDTH / 2, max(xs) + 0.16, yb + BUS_WIDTH / 2)
        for xt in xs:
            draw.square("via1", xt, yb, 0.15)
        draw.label("met1", name, min(xs), yb)

    # Top-plate strips over the active columns, joined by rails above and below the array
    x_first = RING * PITCH_X + MIM_CENTRE[0]
    x_last = (RING + ACTIVE - 1) * PITCH_X + MIM_CENTRE[0]
    rails = (y_array - 0.8, array_top + 0.4)
    for column in range(ACTIVE):
        xc = x_first + column * PITCH_X
        draw.box("met4", xc - 0.165, rails[0], xc + 0.165, rails[1] + 0.4)
    for rail in rails:
        draw.box("met4", x_first - 0.165, rail, x_last + 0.165, rail + 0.4)
    draw.label("met4", "pin", x_first, rails[0] + 0.2)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"fine_array: {len(places)} units, {cells * cells - len(places)} dummies, "
          f"{len(tracks)} line tracks, {cells * PITCH_X:.1f} x {array_top + bus_height:.1f} um, wrote {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "fine_array.gds")
