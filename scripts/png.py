# Render a GDS cell to PNG
import os

import klayout.lay as lay

gds_path = gds  # noqa: F821  (set by klayout -rd gds=...)
png_path = png  # noqa: F821  (set by klayout -rd png=...)
layer_view = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# load the cell with the kit's layer view
view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(layer_view)

# show every level, fitted on white
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# save a 900 px square image
view.save_image(png_path, 900, 900)
print(f"png: {png_path}")
