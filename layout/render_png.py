import os
import pya

gds = globals().get("gds", "build/layout/pga_core.gds")
png = globals().get("png", "doc/plots/pga_core_layout.png")
width = int(globals().get("width", "1200"))
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
# top cell with a 2 um margin, aspect kept
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(1, int(round(width * box.height() / box.width())))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
