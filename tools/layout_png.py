"""Layout pictures"""
import os

import pya

ROOT = os.getcwd()
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LEAVES = ("core", "bias", "balun")
# (layer, datatype) shown: well, diffusion, poly, li, metals 1-5, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (66, 13)}


def picture(leaf):
    """Draw build/layout/elm_LEAF.gds into doc/LEAF_layout.png, top metals last."""
    gds = os.path.join(ROOT, "build", "layout", f"elm_{leaf}.gds")
    out = os.path.join(ROOT, "doc", f"{leaf}_layout.png")
    if not os.path.isfile(gds):
        raise SystemExit(f"missing {gds}: run `make layout` first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 1200
    height = max(200, min(1200, int(width * box.height() / max(box.width(), 1e-9))))
    view.save_image(out, width, height)
    print(f"wrote {out} ({width} x {height} px)")


for name in LEAVES:
    picture(name)
