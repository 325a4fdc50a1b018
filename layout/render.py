"""Generates doc/layout.png, the picture of the drawn core, from build/gds/susmon_core.gds.

Run with KLayout's Python module (make layout-png): every level of the hierarchy is drawn in the kit's
own layer colours (the sky130A.lyp layer properties), the core's box plus 1 um, 800 pixels wide.
"""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/susmon_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height} px, core {box.width():.1f} x {box.height():.1f} um)")
