"""Picture of a built layout for the documents: python3 layout/plot.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.lay as lay

# drawing layers only, so labels and implants do not hide the devices
SHOWN = {(64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon",
         (67, 20): "li", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via", (69, 20): "met2"}
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    plot(sys.argv[1], sys.argv[2])
