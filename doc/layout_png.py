# Draws a layout as a PNG with KLayout's Python module: python3 doc/layout_png.py GDS PNG
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: python3 doc/layout_png.py GDS PNG")
gds, png = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 800)
