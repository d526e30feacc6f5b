import os

import pya

TECH = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(TECH):
    view.load_layer_props(TECH)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 200)
print(f"wrote {png}")
