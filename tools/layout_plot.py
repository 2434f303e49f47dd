#!/usr/bin/env python3
"""Plot a GDS cell to a PNG with the kit's KLayout layer colours."""

import argparse
import os

import klayout.lay as lay

# Implants and markers are left out: they hide the devices and the wiring.
SHOWN = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(kit, "sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        purpose = layer.name.split(" ")[0]
        layer.visible = purpose.endswith(".drawing") and purpose.split(".")[0] in SHOWN
    cell = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * cell.height() / cell.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, cell.enlarged(1.0, 1.0), False)


if __name__ == "__main__":
    main()
