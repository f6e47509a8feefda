import os

import pya

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
pdk = os.environ.get("PDK", "sky130A")
props = f"{pdk_root}/{pdk}/libs.tech/klayout/tech/{pdk}.lyp"
width = int(globals().get("width", 800))

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# square pixels, with a small margin round the cell
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
