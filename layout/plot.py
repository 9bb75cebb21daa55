# Nagsteer switch core layout picture
import os

import pya

GDS = globals().get("gds", "build/extracted/nagsteer_swcore.gds")
PNG = globals().get("png", "build/layout/nagsteer_swcore.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Check the input
if not os.path.isfile(GDS):
    raise SystemExit(f"plot: no layout at {GDS}; run signoff extract signoff/swcore.toml first")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# Write the picture
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 600, 770)
print(f"plot: wrote {PNG}")
