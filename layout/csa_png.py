# =============================================================================
# csa_png.py  --  picture of the csa layout for the documents
# =============================================================================

import os

import pya

GDS = "build/layout/csa.gds"
PNG = "doc/csa_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HEIGHT = 1400

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = round(HEIGHT * box.width() / box.height())
view.resize(width, HEIGHT)
view.zoom_box(box)
view.save_image(PNG, width, HEIGHT)
