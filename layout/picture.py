import os
import pya

view = pya.LayoutView()
view.load_layout(GDS, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1400, 900)
