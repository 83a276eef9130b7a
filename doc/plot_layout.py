# SPDX-License-Identifier: Apache-2.0
# Run from the project root after make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plot_layout.py
import os
import sys

import pya

GDS = "build/gds/tia_input.gds"
PNG = "doc/tia_input_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = 1600                # pixels along the longer side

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
box = view.cellview(0).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
scale = SIZE / max(box.width(), box.height())
view.save_image(PNG, round(scale * box.width()), round(scale * box.height()))
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
