import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 5:
    sys.exit("usage: layout_picture.py LAYOUT.gds LAYERS.lyp PICTURE.png WIDTH")
layout, layers, picture, width = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(layout, True)
if not view.load_layer_props(layers):
    sys.exit(f"layout_picture.py: cannot read the layer properties {layers}")
view.max_hier()
view.zoom_fit()

# the picture keeps the cell's aspect ratio
box = view.active_cellview().layout().top_cell().dbbox()
if box.empty():
    sys.exit(f"layout_picture.py: {layout} holds an empty top cell")
width = int(width)
height = round(width * box.height() / box.width())
view.save_image(picture, width, height)
