import argparse
import os

import klayout.lay as lay

# drawn layers only: active, poly, poly resistor, metal1-5, topmetal1, mim, nwell; the implants and
# markers would hide the devices
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}


def plot(gds_path, png_path, width_px=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds_path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    box = view.cellview(index).cell.dbbox().enlarged(1, 1)
    height_px = round(width_px * box.height() / box.width())
    view.save_image_with_options(png_path, width_px, height_px, 0, 0, 0, box, False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png)
