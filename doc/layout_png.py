#!/usr/bin/env python3
# =============================================================================
# layout_png.py   Layout picture of a drawn block for the docs
# =============================================================================
# Usage: $PYTHON_EXE doc/layout_png.py GDS TOP_CELL PNG

import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT_MIN = 200
LABEL_DATATYPE = 5

# =============================================================================
# SKY130 layers
# =============================================================================

# Keep the list in stack order, as later entries are drawn over earlier ones.
LAYERS = [
    # name    source   colour    stipple
    ("nwell", "64/20", 0x9a9a9a, 3),
    ("diff",  "65/20", 0x00b050, 2),
    ("tap",   "65/44", 0x006b30, 2),
    ("poly",  "66/20", 0xe02020, 8),
    ("licon", "66/44", 0x303030, 0),
    ("li1",   "67/20", 0xa060ff, 5),
    ("mcon",  "67/44", 0x5020a0, 0),
    ("met1",  "68/20", 0x2060ff, 4),
    ("via",   "68/44", 0x0030a0, 0),
    ("met2",  "69/20", 0xe040e0, 8),
    ("via2",  "69/44", 0x900090, 0),
    ("met3",  "70/20", 0x00b0b0, 5),
    ("via3",  "70/44", 0x006060, 0),
    ("met4",  "71/20", 0xff8000, 9),
]


def fail(message):
    sys.exit(f"layout_png: {message}")

# =============================================================================
# Render
# =============================================================================

if len(sys.argv) != 4:
    fail("usage: layout_png.py GDS TOP_CELL PNG")
gds, top, png = sys.argv[1:]

view = lay.LayoutView()
try:
    cellview = view.cellview(view.load_layout(gds, True))
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
layout = cellview.layout()
cell = layout.cell(top)
if cell is None:
    fail(f"no cell {top} in {gds}")
box = cell.dbbox()
if box.empty() or box.width() <= 0:
    fail(f"cell {top} in {gds} is empty")

# Layers and view
# List the label layers one by one, as a wildcard source matches nothing.
labels = [("label", f"{info.layer}/{info.datatype}", 0x000000, 1)
          for info in layout.layer_infos() if info.datatype == LABEL_DATATYPE]
view.clear_layers()
for name, source, colour, stipple in LAYERS + labels:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color",  "#ffffff")
view.set_config("grid-visible",      "false")
view.set_config("text-color",        "#000000")
view.set_config("default-font-size", "2")
cellview.cell = cell
view.max_hier()
view.zoom_fit()

# Image
height = max(HEIGHT_MIN, round(WIDTH * box.height() / box.width()))
try:
    view.save_image(png, WIDTH, height)
except RuntimeError as error:
    fail(f"cannot write {png}: {error}")
print(f"{png}: {top}, {WIDTH} x {height} px")
