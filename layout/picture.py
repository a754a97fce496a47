"""Render a drawn cell to a small PNG with the kit's KLayout layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly and the metals; implants and markers only clutter a picture this small
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=640)
    parser.add_argument("--box", help="draw only this part of the cell, x1,y1,x2,y2 in um")
    args = parser.parse_args()

    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (args.gds, layers):
        if not path.is_file():
            sys.exit(f"picture: there is no file {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    layout = view.active_cellview().layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"picture: {args.gds} has no cell {args.cell}")
    view.active_cellview().cell = layout.cell(args.cell)
    view.load_layer_props(str(layers))
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    box = layout.cell(args.cell).dbbox()
    if args.box:
        try:
            box = db.DBox(*(float(value) for value in args.box.split(",")))
        except (TypeError, ValueError):
            sys.exit(f"picture: {args.box} is not x1,y1,x2,y2")
        view.zoom_box(box)
    else:
        view.zoom_fit()

    height = max(1, round(args.pixels * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, height)
    print(f"{args.png}: {args.pixels} x {height} pixels, {args.png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
