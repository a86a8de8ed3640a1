"""Draw a small PNG of a GDS cell with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 900
HEIGHT_PX = 700   # square and tall cells are drawn smaller, to keep the PNG small


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    width = WIDTH_PX
    height = max(100, int(width * box.height() / box.width()))
    if height > HEIGHT_PX:
        width = max(100, int(width * HEIGHT_PX / height))
        height = HEIGHT_PX
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
