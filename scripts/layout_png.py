# doc/wendac_opamp_layout.png is generated from build/layout/wendac_opamp.gds by this script
# (make layout first):
#   $PYTHON_EXE scripts/layout_png.py [in.gds] [out.png]
# The kit's layer colours; wells, implants and cuts hidden, so that the devices, li and the two
# metals read at the datasheet's size.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wendac_opamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/wendac_opamp_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (68, 44), (125, 44),
         (68, 5), (69, 5)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    if (lp.source_layer, lp.source_datatype) == (64, 20):
        lp.dither_pattern = 1                           # the n-well as a faint outline
    it.next()
view.zoom_fit()
view.save_image(png, 900, 690)
print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))
