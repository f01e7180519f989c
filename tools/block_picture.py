"""Picture of the routed block"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Draw the layers that show placement and routing, and leave the implants out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (235, 4)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block_picture", description="Draw the routed block to a PNG in KLayout.")
    parser.add_argument("gds", help="merged GDS of the block")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=640, help="width in pixels")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A"),
                        help="kit folder with libs.tech/klayout")
    args = parser.parse_args(argv)

    properties = Path(args.kit, "libs.tech/klayout/tech/sky130A.lyp")
    for path in (Path(args.gds), properties):
        if not path.is_file():
            print(f"block_picture: no {path}", file=sys.stderr)
            return 1

    # Load the block with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Hide what is not listed
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
        layers.next()
    if shown == 0:
        print(f"block_picture: none of the drawn layers is in {args.gds}", file=sys.stderr)
        return 1

    # Fit and save
    view.zoom_fit()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    size = Path(args.out).stat().st_size
    print(f"block_picture: {args.out}, {args.width} x {height} pixels, {size} bytes, {shown} layers drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
