"""Render a GDS view to PNG with KLayout: render.py GDS PNG LYP [WIDTH HEIGHT]."""
import sys

import klayout.lay as lay

gds, png, lyp = sys.argv[1:4]
width, height = (int(value) for value in sys.argv[4:6]) if len(sys.argv) > 5 else (900, 820)

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
