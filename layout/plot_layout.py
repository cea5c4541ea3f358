# ==============================================================================
# plot_layout.py : PNG of the drawn block's layout
# ==============================================================================

import sys

import klayout.lay as lay

gds, png, layers = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 480)
