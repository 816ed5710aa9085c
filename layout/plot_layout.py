# Draws doc/layout.png, the picture of the drawn ring core: klayout -zz -r layout/plot_layout.py
import os

import pya

source = os.environ.get("GDS", "build/layout/pearl_core.gds")
target = os.environ.get("PNG", "doc/layout.png")
width = int(os.environ.get("WIDTH", "1000"))
properties = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(properties)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
print(f"{target} written from {source}, {box.width():.1f} x {box.height():.1f} um shown")
