"""Draw a small PNG of a GDS cell with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LONGER_SIDE_PX = 640


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    scale = LONGER_SIDE_PX / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(target, max(100, int(box.width() * scale)), max(100, int(box.height() * scale)))


if __name__ == "__main__":
    main(*sys.argv[1:])
