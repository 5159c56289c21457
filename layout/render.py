# Block picture

import os

import klayout.lay as lay

CELL = os.environ.get("CELL", "mixer_core")
LAYOUT = f"build/gds/{CELL}.gds"
PICTURE = f"doc/{CELL}_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(LAYOUT):
    raise FileNotFoundError(f"{LAYOUT}: no such layout, run make gds")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(LAYOUT, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# Hide the markers that only cover the picture
hidden = {(51, 0), (52, 0), (40, 0), (63, 0), (189, 0), (111, 0), (28, 0), (32, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

# Keep the picture's shape that of the cell
box = view.active_cellview().cell.dbbox()
width = 640
view.save_image(PICTURE, width, round(width * box.height() / box.width()))
print(f"wrote {PICTURE}: {os.path.getsize(PICTURE)} bytes")
