# PNG of a drawn cell: python3 layout/picture.py CELL.gds CELL.png

import os
import sys

import klayout.lay as lay

WIDTH = 720
MARGIN = 8
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (235, 4)}

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Drawn layers only, implants and markers hidden
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

box = view.active_cellview().cell.dbbox()
height = round((WIDTH - 2 * MARGIN) * box.height() / box.width()) + 2 * MARGIN
view.zoom_box(box.enlarged(box.width() * MARGIN / (WIDTH - 2 * MARGIN)))
view.save_image(png, WIDTH, height)
