# Layout plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 900  # pixels along the longer side


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    gds, png = sys.argv[1:]

    # Open the layout at its top cell
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    top = view.cellview(index).cell
    box = top.dbbox()
    print(f"plot: cell {top.name}, {box.width():.3f} x {box.height():.3f} um")

    # Color the layers from the kit's table where there is one
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        print(f"plot: layer colors from {properties}")
        view.load_layer_props(properties)
    view.add_missing_layers()

    # Show every level and fit the cell with a small margin
    view.max_hier()
    margin = 0.05 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    scale = SIZE / (max(box.width(), box.height()) + 2 * margin)
    width = max(1, round(scale * (box.width() + 2 * margin)))
    height = max(1, round(scale * (box.height() + 2 * margin)))

    print(f"plot: writing {png} ({width} x {height} px)")
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"plot: done, {os.path.getsize(png) // 1024} KB")


if __name__ == "__main__":
    main()
