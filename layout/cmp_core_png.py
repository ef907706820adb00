"""Generates doc/cmp_core_layout.png, a plot of build/layout/cmp_core.gds.

Run with KLayout's Python module (make layout-png):
    $PYTHON_EXE layout/cmp_core_png.py [GDS] [PNG]
Layer colours from the kit's KLayout layer properties (sg13g2.lyp).
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cmp_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/cmp_core_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1000)
print(f"cmp_core_png: wrote {png}")
