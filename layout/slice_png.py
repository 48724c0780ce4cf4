# generates doc/slice_layout.png from build/gds/slice.gds
import os

import klayout.db as db
import klayout.lay as lay

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_props = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.load_layout("build/gds/slice.gds", 0)
if os.path.exists(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()

bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(bbox)
width = 800
height = round(width * bbox.height() / bbox.width())
view.save_image("doc/slice_layout.png", width, height)
