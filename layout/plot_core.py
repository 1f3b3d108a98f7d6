import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build", "gds", "gwalock_core.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc", "gwalock_core.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# the capacitors' layers are drawn hollow, so that the devices below them show
HOLLOW = {36, 67, 125, 126, 129}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    if properties.source_layer in HOLLOW:
        properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
    layers.next()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1300
view.save_image(PNG, width, int(width * box.height() / box.width()) + 40)
print(f"{PNG} written")
