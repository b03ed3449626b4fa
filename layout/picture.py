"""PNG of drawn blocks side by side in the kit's layer colours, for the datasheet."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# layers drawn; implants, npc and pin shapes would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
         (70, 44), (71, 20), (89, 44)}
GAP_UM = 10.0


def gallery(paths, per_row):
    """One layout with the top cell of each GDS placed in rows, in the order given, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = y = row_height = 0.0
    for index, path in enumerate(paths):
        source = db.Layout()
        source.read(path)
        cells = list(source.top_cells())
        if len(cells) != 1:
            raise ValueError(f"{path} has {len(cells)} top cells, not one")
        target = layout.create_cell(cells[0].name)
        target.copy_tree(cells[0])
        box = target.dbbox()
        if index and index % per_row == 0:
            x, y, row_height = 0.0, y - row_height - GAP_UM, 0.0
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, y - box.top)))
        x += box.width() + GAP_UM
        row_height = max(row_height, box.height())
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--per-row", type=int, default=3)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=900)
    arguments = parser.parse_args(argv)
    if not os.path.isfile(LAYERS):
        sys.exit(f"picture: no layer properties at {LAYERS}")
    for path in arguments.gds:
        if not os.path.isfile(path):
            sys.exit(f"picture: no GDS at {path}")

    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "blocks.gds")
        try:
            gallery(arguments.gds, arguments.per_row).write(combined)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"picture: {error}")
        view = lay.LayoutView()
        view.load_layout(combined)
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
