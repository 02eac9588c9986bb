# Draws a PNG of a GDS with the kit's layer colours: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/fp_core.gds")
png = globals().get("png", "doc/fp_core_layout.png")
width = int(globals().get("width", "900"))

view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)
print(f"{png}: {width} x {height} pixels of {os.path.basename(gds)}")
