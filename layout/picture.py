"""PNG of a GDS in the kit's layer colours, for the datasheet."""

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# layers drawn; implants, npc and pin shapes would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1100)
    arguments = parser.parse_args(argv)
    if not os.path.isfile(LAYERS):
        sys.exit(f"picture: no layer properties at {LAYERS}")
    if not os.path.isfile(arguments.gds):
        sys.exit(f"picture: no GDS at {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
