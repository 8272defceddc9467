#!/usr/bin/env python3
# Layout picture for the README
#
# Writes doc/vtc_core_layout.png from the GDS that make layout leaves, for example
#   $PYTHON_EXE doc/plot_layout.py build/layout/vtc_core.gds doc/vtc_core_layout.png

import sys

import klayout.lay as lay

LAYERS = [
    ("nwell", "64/20", 0x60b060),
    ("diff", "65/20", 0xd0a000),
    ("tap", "65/44", 0xa08000),
    ("poly", "66/20", 0xe02020),
    ("li1", "67/20", 0x9060d0),
    ("met1", "68/20", 0x2060ff),
    ("met2", "69/20", 0xe040e0),
    ("met3", "70/20", 0x20c0c0),
    ("capm", "89/44", 0xc06000),
    ("met4", "71/20", 0x707070),
    ("met5", "72/20", 0xf0c040),
]

gds, png = sys.argv[1], sys.argv[2]
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.select_cell(layout.cell("vtc_core").cell_index(), index)
view.max_hier()

# Draw each layer hatched, so that the lower ones show through
for name, source, colour in LAYERS:
    layer = lay.LayerPropertiesNode()
    layer.source = f"{source}@1"
    layer.name = name
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)

view.zoom_fit()
view.save_image(png, 900, 1100)
print(f"plot_layout: wrote {png}")
