# Renders a GDS to a PNG with the kit's KLayout layer colours: makes doc/core_layout.png from the core's layout
# (`make doc/core_layout.png`). Usage: $PYTHON_EXE layout/png.py IN.gds OUT.png [WIDTH HEIGHT]
import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
height = int(sys.argv[4]) if len(sys.argv) > 4 else 820
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(out, width, height)
