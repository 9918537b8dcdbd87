# Writes doc/layout_CELL.png for each drawn cell named on the command line (all four by default) from build/layout (run after make layout)
import os
import sys

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
hidden = {(93, 44), (94, 20), (95, 20), (81, 4), (81, 23)}  # implants, npc and area markers

for cell in sys.argv[1:] or ("budlin_gm", "budlin_aux", "budlin_quad", "budlin_auxquad"):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", layers, True)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/layout_{cell}.png", 640, 480)
