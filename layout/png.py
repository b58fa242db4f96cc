# gonlock core layout picture
import os
import pya

# Paths, with -rd out=PATH for another picture
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "gonlock_core.gds")
PNG = globals().get("out") or os.path.join(ROOT, "doc", "gonlock_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout in the kit's colours
view = pya.LayoutView()
view.load_layout(os.path.normpath(GDS), False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Write the picture at the layout's aspect ratio
view.zoom_fit()
box = view.box()
height = 900
view.save_image(os.path.normpath(PNG), max(200, round(height * box.width() / box.height())), height)
print(f"wrote {os.path.normpath(PNG)}")
