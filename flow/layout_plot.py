# usage: $PYTHON_EXE flow/layout_plot.py GDS PNG
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()

# wells to show the rows, then the routing layers
layers = [
    ("nwell", "64/20", 0xe8e8e8),
    ("met1", "68/20", 0x2060ff),
    ("met2", "69/20", 0xe03030),
    ("met3", "70/20", 0x20a040),
    ("met4", "71/20", 0xa040c0),
    ("met5", "72/20", 0xe0a000),
]
for name, source, color in layers:
    properties = lay.LayerProperties()
    properties.name = name
    properties.source = source
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, 600, round(600 * box.height() / box.width()))
