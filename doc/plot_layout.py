# ==================================================================================================
# plot_layout.py    Picture of the drawn error amplifier
# ==================================================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE  = "build/gds/alrivo_ea.gds"
PICTURE = "doc/alrivo_ea_layout.png"
WIDTH   = 900
HIDDEN  = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (129, 0), (51, 0), (63, 0), (40, 0)}   # cuts and markers

if not os.path.exists(SOURCE):
    print(f"error: no {SOURCE}; run make gds first", file=sys.stderr)
    sys.exit(1)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(SOURCE)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# Cuts, markers and pin layers
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0, 25):
        layer.visible = False

view.zoom_fit()
box = view.box()
view.save_image(PICTURE, WIDTH, round(WIDTH * box.height() / box.width()))
print(f"wrote {PICTURE}")
