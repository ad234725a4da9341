# Draws a GDS as a PNG with the kit's layer colours: layout_png.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# the kit's markers and text layers hide the devices
hidden = {"TEXT", "HeatTrans", "ThickGateOx", "Substrate", "nBuLay"}
for layer in view.each_layer():
    if any(name in layer.name for name in hidden) or layer.source_datatype == 2:
        layer.visible = False
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
