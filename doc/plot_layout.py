"""Draw the lna_core layout picture from its GDS."""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 900
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0), (31, 0),
}


def main(gds, png):
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(props):
        sys.exit(f"error: the kit's layer properties {props} are missing")
    view.load_layer_props(props)

    # Show the device and metal layers only, so that the picture stays small
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height_px)
    view.zoom_box(box.enlarged(5.0, 5.0))
    view.set_config("background-color", "#ffffff")
    view.save_image(png, WIDTH_PX, height_px)
    print(f"plot_layout: wrote {png}, {WIDTH_PX} x {height_px} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
