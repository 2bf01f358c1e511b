# Generates doc/fe_core_layout.png (make layout-png) from the core's GDS, and
# doc/seq_layout.png (make flow-png) from the routed sequencer's; an optional
# width and height in pixels follow the two paths.
# Magic's "plot pnm" paints no layers under its null display, so the picture
# is KLayout's, in the kit's layer colours.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 940)
view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
