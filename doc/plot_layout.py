# Generates doc/tia_input_layout.png from build/gds/tia_input.gds (make layout first):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py
import os
import sys

import pya

GDS = "build/gds/tia_input.gds"
PNG = "doc/tia_input_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = 900

if not os.path.exists(GDS):
    sys.stderr.write(f"plot_layout.py: {GDS} is missing, run make layout\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
height = round(SIZE * box.height() / box.width())
view.save_image(PNG, SIZE, height)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
