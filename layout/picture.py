import os
import sys

import klayout.lay as lay

layout, output = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(layout, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# the cap plates would hide the wiring under them, so metal5 and above are drawn as outlines
for layer in view.each_layer():
    if layer.source_layer in (67, 125, 126, 129, 36):
        layer.dither_pattern = 1
view.zoom_fit()
view.save_image(output, 900, 700)
