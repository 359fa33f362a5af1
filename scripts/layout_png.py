# doc/CELL_layout.png is generated from build/layout/CELL.gds by this script (`make png`, which
# draws the blocks first):
#   $PYTHON_EXE scripts/layout_png.py [in.gds] [out.png]
# The kit's layer colours; wells, implants and cuts hidden, so that the devices, li, the metals and
# the MIM plates read at the datasheet's size.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wendac_opamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/wendac_opamp_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (68, 44), (125, 44),
         (70, 20), (71, 20), (89, 44), (86, 20), (68, 5), (69, 5), (70, 5), (71, 5)}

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
bb = view.active_cellview().layout().top_cell().dbbox()
height = int(min(1200, max(300, 900 * bb.height() / bb.width() + 20)))    # the block's own aspect
view.save_image(png, 900, height)
print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))
