import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 1200
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()

# implants and markers hide the devices
hidden = {"areaid", "text", "pin", "boundary", "npc", "nsdm", "psdm", "hvtp", "lvtn"}
for node in view.each_layer():
    if node.source_layer in (81, 83, 93, 94, 95, 78, 125) or node.name.split(".")[0] in hidden:
        node.visible = False

box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
