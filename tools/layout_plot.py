# Layout plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

cell = os.environ.get("LAYOUT_CELL", "balun")
gds = os.environ.get("LAYOUT_GDS", f"build/layout/{cell}.gds")
png = os.environ.get("LAYOUT_PNG", f"doc/plots/{cell}_layout.png")
width = int(os.environ.get("LAYOUT_WIDTH", "900"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's layer colours
print(f"plotting {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Draw the whole cell at the requested width
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}, {box.width():.1f} x {box.height():.1f} um)")
