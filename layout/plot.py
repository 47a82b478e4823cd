"""Picture of the core layout for the datasheet.

Run by `klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png`.
"""

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build", "gds", "core.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc", "core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# substrate, implant and marker layers hide the devices at this scale
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.cellview(0).layout().top_cell().dbbox().enlarged(5.0, 5.0)
width = 1800
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, width, height)
print(f"wrote {PNG}: {width} x {height}")
