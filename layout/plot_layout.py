# Draws a PNG of a GDS, one colour for each layer: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/faintpad.gds")
png = globals().get("png", "doc/faintpad_layout.png")
width = int(globals().get("width", "1600"))

# Layer, name, fill colour, dither pattern (0 solid, 1 hollow, others hatched), drawn bottom first
LAYERS = [
    ((31, 0), "NWell", 0xd8e6c8, 0),
    ((1, 0), "Activ", 0x3f9b3f, 3),
    ((14, 0), "pSD", 0xc9a23b, 1),
    ((5, 0), "GatPoly", 0xd62728, 0),
    ((8, 0), "Metal1", 0x2f6fd6, 5),
    ((10, 0), "Metal2", 0x9b59b6, 5),
    ((30, 0), "Metal3", 0xe67e22, 9),
    ((50, 0), "Metal4", 0x16a085, 9),
    ((67, 0), "Metal5", 0xc0392b, 9),
    ((36, 0), "MIM", 0x6d4c41, 12),
    ((126, 0), "TopMetal1", 0xf1c40f, 13),
    ((134, 0), "TopMetal2", 0x7f8c8d, 14),
    ((9, 0), "Passiv", 0x000000, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), name, colour, dither in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
for (layer, datatype), name, colour, _ in LAYERS:
    if layer in (8, 10, 30, 50, 67, 126, 134):
        label = lay.LayerPropertiesNode()
        label.source = f"{layer}/25@1"
        label.name = f"{name} labels"
        label.frame_color = 0x000000
        view.insert_layer(view.end_layers(), label)

view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
legend = ", ".join(name for _, name, _, _ in LAYERS)
print(f"{png}: {width} x {height} pixels of {os.path.basename(gds)}; layers bottom first: {legend}")
