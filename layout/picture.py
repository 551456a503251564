import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def draw(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "legrim_int1.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "legrim_int1.png")
    draw(gds, png)
