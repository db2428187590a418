# ==============================================================================
# picture.py  PNG of the drawn driver for the datasheet
# ==============================================================================
# Runs inside KLayout (klayout -zz -r) with -rd gds=... -rd png=...

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by -rd
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1600
view.save_image(png, width, int(width * box.height() / box.width() * 1.1) + 20)  # noqa: F821, set by -rd
