"""Layout picture from a GDS file."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--cell", default=None, help="cell to show (default: the top cell)")
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs to hide")
    args = parser.parse_args()

    # Load the kit's layer colours
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()

    # Show the requested cell whole
    layout = view.cellview(0).layout()
    if args.cell:
        view.cellview(0).cell = layout.cell(args.cell)
    hidden = {tuple(int(v) for v in pair.split("/")) for pair in args.hide.split(",") if pair}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
    # Frame the cell with a small margin and keep its aspect ratio
    box = view.cellview(0).cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    view.zoom_box(box)
    height = max(1, int(args.width * box.height() / box.width()))
    print(f"layout_png: {args.gds} -> {args.png} ({args.width} x {height})")
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
