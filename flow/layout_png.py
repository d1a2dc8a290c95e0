# Picture of the routed logic: klayout -b -r flow/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"

# Metal1 to Metal5 only, drawn shapes and pins: the wells, fill and the TopMetal grid
# would hide the routing.
SHOWN = {8, 10, 30, 50, 67}

layout = pya.Layout()
layout.read(gds)  # noqa: F821
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer not in SHOWN or info.datatype not in (0, 2):
        layout.clear_layer(index)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(KIT + "/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)  # noqa: F821
