# Render one GDS cell to PNG with the kit's layer view, for looking at a cell by eye.
# Run: klayout -zz -r scripts/png.py -rd gds=build/gds/CELL.gds -rd png=build/png/CELL.png
import os

import klayout.lay as lay

gds_path = gds  # noqa: F821  (set by klayout -rd gds=...)
png_path = png  # noqa: F821  (set by klayout -rd png=...)
layer_view = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(layer_view)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png_path, 900, 900)
print(f"png: {png_path}")
