"""Layout pictures for the documentation, drawn from the GDS with KLayout."""

import os
import sys

import klayout.lay as lay
import klayout.db as db

# a 2 x 2 block of cells in the array's lower-left corner, rails, taps and the first pair's 1 um gap included
CORNER_UM = (-0.8, -0.3, 11.0, 7.9)


def plot(gds, png, box_um=None, width=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # frame the whole cell or the given box with a small margin
    if box_um:
        box = db.DBox(*box_um)
    else:
        box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: {png} ({width} x {height} px)")


def main(layout_dir, image_dir):
    os.makedirs(image_dir, exist_ok=True)
    plot(os.path.join(layout_dir, "issra_bitcell.gds"), os.path.join(image_dir, "issra_bitcell.png"))
    plot(os.path.join(layout_dir, "issra_array.gds"), os.path.join(image_dir, "issra_array_corner.png"), CORNER_UM)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT_DIR IMAGE_DIR")
    main(sys.argv[1], sys.argv[2])
