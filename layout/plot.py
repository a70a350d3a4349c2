import os

import pya

# generates doc/lna_core_layout.png from the drawn core

source = os.environ.get("GDS", "build/gds/lna_core.gds")
target = os.environ.get("PNG", "doc/lna_core_layout.png")
view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1")
view.zoom_fit()
view.save_image(target, 1400, 700)
