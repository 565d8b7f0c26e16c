"""Draws the built tabrel_dac layout to a small PNG for the datasheet (run by klayout -zz)."""
import os

import pya

GDS = "build/layout/tabrel_dac.gds"
PNG = os.environ.get("PLOT_OUT", "doc/tabrel_dac_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1000, 320)
