"""Generates doc/core_layout.png: a picture of the drawn core (elm_core).

Reads build/layout/elm_core.gds (written by `make layout`) and draws it with the
kit's KLayout layer colours, top metals last so the channel and couplers show.
Run from the project root after `make layout`:
    klayout -zz -r tools/core_layout_png.py
"""
import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "elm_core.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
OUT = os.path.join(ROOT, "doc", "core_layout.png")
# (layer, datatype) shown: well, diffusion, poly, li, metals 1-5, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (66, 13)}

if not os.path.isfile(GDS):
    raise SystemExit(f"missing {GDS}: run `make layout` first")
view = pya.LayoutView()
view.load_layout(GDS, 0)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    it.next()
view.zoom_fit()
view.save_image(OUT, 1200, 600)
print(f"wrote {OUT}")
