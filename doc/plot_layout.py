#!/usr/bin/env python3
# Fine array layout plot, the generator of doc/fine_array_layout.png
# Run it with $PYTHON_EXE, which has the klayout module: $PYTHON_EXE doc/plot_layout.py [GDS] [PNG]

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "fine_array.gds"
PNG = ROOT / "doc" / "fine_array_layout.png"
TOP = "fine_array"
WIDTH_PX = 1300
HEIGHT_PX = 700
MAX_BYTES = 200_000

# Layer, datatype, name, colour and KLayout stipple (0 solid, 1 hollow, 2 to 3 dotted, 4 to 15
# hatched), topmost first
LAYERS = [
    (71, 20, "met4", 0x1F77B4, 9),
    (89, 44, "MIM (capm)", 0xD62728, 5),
    (70, 20, "met3 plates", 0xFF9F1C, 0),
    (69, 20, "met2", 0x2CA02C, 2),
    (68, 20, "met1", 0x9467BD, 1),
    (66, 20, "poly", 0xE377C2, 0),
    (65, 20, "diffusion", 0x8C564B, 0),
    (65, 44, "tap", 0x7F7F7F, 0),
]
LEGEND_TEXT = (255, 0)  # a layer the kit does not use, for the legend's words only


def add_legend(layout, top, box):
    """Draw a swatch of every plotted layer and its name to the right of the array."""
    size = box.height() / (2.5 * len(LAYERS))
    left = box.right + 0.05 * box.width()
    text_layer = layout.layer(*LEGEND_TEXT)
    for row, (layer, datatype, name, _, _) in enumerate(LAYERS):
        bottom = box.top - (row + 1) * 2.0 * size
        swatch = db.DBox(left, bottom, left + size, bottom + size)
        top.shapes(layout.layer(layer, datatype)).insert(swatch)
        label = db.DText(name, db.DTrans(db.DVector(left + 1.4 * size, bottom + 0.5 * size)))
        label.size = 0.6 * size
        label.valign = db.VAlign.VAlignCenter
        top.shapes(text_layer).insert(label)


def plot(gds, png):
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is not there; build it first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(TOP):
        raise ValueError(f"{gds} has no cell {TOP}")
    top = layout.cell(TOP)
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"cell {TOP} of {gds} is empty")
    add_legend(layout, top, box)
    frame = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    frame.right += 0.3 * box.width()
    view.cellview(index).cell = top

    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    text = lay.LayerPropertiesNode()
    text.source = f"{LEGEND_TEXT[0]}/{LEGEND_TEXT[1]}@{index + 1}"
    text.frame_color = 0x000000
    text.fill_color = 0x000000
    view.insert_layer(view.end_layers(), text)

    view.max_hier()
    view.zoom_box(frame)
    view.save_image(str(png), WIDTH_PX, HEIGHT_PX)
    written = png.stat().st_size
    if written > MAX_BYTES:
        raise ValueError(f"{png} is {written} bytes, over {MAX_BYTES}")
    print(f"{png}: {written} bytes, cell {TOP} {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        plot(Path(arguments[0]) if arguments else GDS, Path(arguments[1]) if len(arguments) > 1 else PNG)
    except (OSError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
