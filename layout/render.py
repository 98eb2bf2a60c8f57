#!/usr/bin/env python3
"""Peak detector core picture"""
import sys

import klayout.lay as lay

# Render the whole cell on white, every level of the hierarchy
gds, png = sys.argv[1], sys.argv[2]
print(f"rendering {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 560)
print(f"wrote {png}")
