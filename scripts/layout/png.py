"""Render a GDS cell to a PNG with the kit's layer colours: png.py CELL.gds OUT.png"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image(png, max(200, round(scale * box.width())), max(200, round(scale * box.height())))
