# ------------------------------------------------------------------------------
# layout_png.py   register file picture for the datasheet (KLayout batch)
# ------------------------------------------------------------------------------
import os

import pya

gds = os.environ.get("GDS", "build/gds/zinap_regfile.gds")
png = os.environ.get("PNG", "doc/zinap_regfile_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Plates cover everything below them, so they are drawn as outlines.
shown = {1: "fill", 5: "fill", 8: "fill", 10: "fill", 30: "fill", 50: "fill", 31: "fill",
         36: "outline", 126: "outline", 189: "outline"}
for node in view.each_layer():
    style = shown.get(node.source_layer) if node.source_datatype == 0 else None
    node.visible = style is not None
    node.dither_pattern = 1 if style == "outline" else 0
    node.width = 1

view.zoom_fit()
view.save_image_with_options(png, 1600, 220, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
