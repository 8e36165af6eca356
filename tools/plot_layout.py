#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_layout.py    PNG picture of a drawn GDS
# ----------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 840

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, WIDTH, HEIGHT)
