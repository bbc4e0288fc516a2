#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py    picture of a drawn cell for the documents
# ---------------------------------------------------------------------------
# usage: plot.py GDS PNG
# The PNG it writes is generated; remake it with make core-plot, never edit it.
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 680
HIDDEN = {63, 51, 52, 111, 128, 28, 14, 7, 26, 33, 40}   # markers, text and implants

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")

# markers and implants only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in HIDDEN:
        layer.visible = False

view.zoom_box(view.cellview(0).cell.dbbox().enlarged(2, 2))
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
