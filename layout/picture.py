"""Draw integrator1's GDS as a small PNG for the datasheet (run with klayout -zz -r, or a Python that has klayout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = os.environ.get("LAYOUT_GDS", "build/layout/integrator1.gds")
TARGET = os.environ.get("LAYOUT_PNG", "doc/integrator1_layout.png")
WIDTH, HEIGHT = 560, 900
LIMIT_BYTES = 200_000

# layer, fill colour, dither pattern; drawn in this order
LAYERS = [
    ((31, 0), 0xd8d8a0, 1),    # NWell
    ((1, 0), 0x40a040, 0),     # Activ
    ((5, 0), 0xd04040, 0),     # GatPoly
    ((128, 0), 0xe08040, 0),   # PolyRes
    ((8, 0), 0x4060e0, 2),     # Metal1
    ((10, 0), 0xc040c0, 2),    # Metal2
    ((30, 0), 0x40c0c0, 2),    # Metal3
    ((67, 0), 0x806040, 3),    # Metal5
    ((36, 0), 0xe0c020, 0),    # MIM
    ((126, 0), 0xa0a0a0, 3),   # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(SOURCE, True)
layout = view.cellview(index).layout()
top = layout.cell("integrator1")
if top is None:
    sys.exit(f"{SOURCE} has no cell integrator1")
view.select_cell(top.cell_index(), index)
view.clear_layers()
for (number, datatype), colour, pattern in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(TARGET, WIDTH, HEIGHT)
size = os.path.getsize(TARGET)
if size >= LIMIT_BYTES:
    sys.exit(f"{TARGET} is {size} bytes, over {LIMIT_BYTES}")
box = top.dbbox()
print(f"{TARGET}: {size} bytes, {box.width():.1f} x {box.height():.1f} um")
