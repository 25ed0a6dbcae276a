# ----------------------------------------------------------------------------------------------------
# plot.py: PNG of the drawn core, all layers, from its GDS
# ----------------------------------------------------------------------------------------------------
import os

import pya

GDS = "build/layout/core.gds"
PNG = "doc/core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 420, 1200)
print(f"plot.py: {PNG}")
