# ==============================================================================
# tile_png.py          Picture of the drawn tile for the documents
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Inputs, given with -rd
# ------------------------------------------------------------------------------
source = globals().get("gds", "build/gds/bitcell_tile.gds")
target = globals().get("png", "doc/bitcell_tile.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(source, True)
if os.path.exists(colours):
    view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Tile is taller than wide, so the picture is too.
view.save_image(target, 600, 760)
print(f"wrote {target}")
