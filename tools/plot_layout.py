#!/usr/bin/env python3
"""Draw a flattened SG13G2 layout as a small PNG with a layer legend and a scale bar.

Usage: $PYTHON_EXE tools/plot_layout.py IN.gds OUT.png
"""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn bottom to top: KLayout paints later entries over earlier ones.
LAYERS = [
    ("NWell", 31, 0, 0xb09030, 40),
    ("Activ", 1, 0, 0x00a000, 8),
    ("PolyRes", 128, 0, 0x8000c0, 15),
    ("GatPoly", 5, 0, 0xe00000, 0),
    ("Metal1", 8, 0, 0x0060ff, 5),
    ("Metal2", 10, 0, 0xc000c0, 26),
    ("Metal3", 30, 0, 0x00a0a0, 25),
    ("Metal4", 50, 0, 0xc06000, 35),
    ("Metal5", 67, 0, 0x707000, 38),
    ("MIM", 36, 0, 0xff4090, 21),
    ("TopMetal1", 126, 0, 0xffa000, 36),
    ("TopMetal2", 134, 0, 0x404040, 46),
]
LABEL_LAYER = (9999, 0)

WIDTH_PX = 1000
MARGIN_PX = 20
TITLE_PX = 50
FOOT_PX = 50
LEGEND_PX = 220
ROW_PX = 26
TEXT_PX = 14
FONT_SIZE = 2
MAX_DRAWING_PX = 800


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def read_top(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read: {error}")
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no cell")

    # A stray top cell next to the real one is left out, the largest is drawn.
    top = max(tops, key=lambda cell: cell.dbbox().area())
    layout.flatten(top.cell_index(), -1, True)

    # Port labels would bury a full core at this size, so only the legend's own texts are drawn.
    for layer in layout.layer_indexes():
        top.shapes(layer).clear(db.Shapes.STexts)
    if top.dbbox().area() <= 0:
        fail(f"{path}: nothing drawn in {top.name}")
    return layout, top


def add_text(layout, cell, text, x, y):
    cell.shapes(layout.layer(*LABEL_LAYER)).insert(db.DText(text, x, y))


def nice_length(length):
    decade = 10 ** math.floor(math.log10(length))
    return max(step * decade for step in (1, 2, 5) if step * decade <= length)


def format_um(value):
    return f"{value:.6g}"


def annotate(layout, top, name, box):
    """Add the title, legend and scale bar around the cell as shapes, placed in pixels of the image."""
    drawing_px = WIDTH_PX - LEGEND_PX - 3 * MARGIN_PX
    scale = max(box.width() / drawing_px, box.height() / MAX_DRAWING_PX)
    legend_height_px = ROW_PX * len(LAYERS)
    body_px = max(box.height() / scale, legend_height_px)
    height_px = round(TITLE_PX + body_px + FOOT_PX)

    left = box.left - MARGIN_PX * scale
    top_edge = box.top + TITLE_PX * scale
    bottom = top_edge - height_px * scale
    right = left + WIDTH_PX * scale
    add_text(layout, top, f"{name}, {format_um(box.width())} x {format_um(box.height())} um, flattened",
             box.left, top_edge - (TITLE_PX + TEXT_PX) / 2 * scale)

    legend_x = right - (LEGEND_PX + MARGIN_PX) * scale
    for row, (label, number, datatype, _, _) in enumerate(LAYERS):
        y = box.top - (row + 1) * ROW_PX * scale
        swatch = db.DBox(legend_x, y, legend_x + 34 * scale, y + 18 * scale)
        top.shapes(layout.layer(number, datatype)).insert(swatch)
        add_text(layout, top, f"{label} {number}/{datatype}", legend_x + 44 * scale, y + 3 * scale)

    bar = nice_length(max(box.width(), box.height()) / 4)
    bar_y = bottom + (FOOT_PX - 10) / 2 * scale
    top.shapes(layout.layer(*LABEL_LAYER)).insert(db.DBox(box.left, bar_y, box.left + bar, bar_y + 6 * scale))
    add_text(layout, top, f"{format_um(bar)} um", box.left + bar + 10 * scale, bar_y - 2 * scale)

    return db.DBox(left, bottom, right, top_edge), WIDTH_PX, height_px


def render(layout, image_box, width, height, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-font-size", str(FONT_SIZE))
    view.show_layout(layout, False)
    view.clear_layers()

    styles = LAYERS + [("labels", *LABEL_LAYER, 0x000000, 0)]
    for label, number, datatype, color, pattern in styles:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.name = label
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.save_image_with_options(target, width, height, 1, 1, 0, image_box, False)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = arguments
    layout, top = read_top(source)
    box = top.dbbox()
    name = top.name
    image_box, width, height = annotate(layout, top, name, box)
    try:
        render(layout, image_box, width, height, target)
    except RuntimeError as error:
        fail(f"{target}: cannot write: {error}")
    print(f"plot_layout: {target}: {name}, {format_um(box.width())} x {format_um(box.height())} um, "
          f"{width} x {height} px, {os.path.getsize(target)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
