# ==============================================================================
# layout_image.py  PNG of the routed logic, run by klayout -zz
# ==============================================================================
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, 0)
if "lyp" in globals():
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(size), int(size))
