#!/usr/bin/env python3
"""Routed calibration logic picture"""
import sys

import klayout.lay as lay

# Render the routed block in the platform's colours, every level of the hierarchy
gds, layers, png = sys.argv[1], sys.argv[2], sys.argv[3]
print(f"rendering {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 640)
print(f"wrote {png}")
