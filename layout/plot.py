import sys

import klayout.db
import klayout.lay

gds, png, layers = sys.argv[1:4]

view = klayout.lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 560)
