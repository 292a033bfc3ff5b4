import os

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
SOURCE = os.environ.get("CUTLNA_CORE_GDS", os.path.join("build", "gds", "cutlna_core.gds"))
TARGET = os.environ.get("CUTLNA_CORE_PNG", os.path.join("doc", "cutlna_core_layout.png"))
WIDTH = 1200

# Cuts, thermal markers and the substrate marker only blur the picture at this scale
HIDDEN = {6, 19, 29, 40, 49, 51, 52, 66, 125, 129, 133}

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in HIDDEN:
        node.visible = False
    layers.next()

view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(round(WIDTH * box.height() / box.width())) + 20
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, WIDTH, height)
print(f"wrote {TARGET}")
