import sys

import klayout.db
import klayout.lay

gds, png, layers = sys.argv[1:4]

# picture 800 px wide, as tall as the layout's aspect asks
layout = klayout.db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
width = 800
height = max(200, round(width * box.height() / box.width()))

view = klayout.lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
