"""Picture of the drawn core for the documents: KLayout in batch, the kit's layer colours.

Usage: python layout_png.py LAYOUT.gds PICTURE.png
KLayout has no Tcl interface, so this one script is Python.
"""
import os
import sys

import klayout.lay as lay

layout_path, picture_path = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(layout_path)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(picture_path, 900, 1100)
